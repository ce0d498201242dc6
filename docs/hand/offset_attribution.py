"""Where the tap's mismatch offset comes from: Monte Carlo of the charge-injection offset with the
kit's mismatch switched on for one switch group at a time (the model's `mm_ok` instance flag), and
with only the threshold or only the length term of the MOS mismatch.

Run: .venv/bin/python docs/hand/offset_attribution.py [--runs 24]   (schematic netlist of blocks/tap,
tt mismatch sections, 27 C, seeds 1..runs; about a minute on 8 cores). Prints the numbers quoted in
docs/hand-analysis.md (T6).

Bench: zero differential input (both inputs at vcm), the tap's charge delivered to an ideal bench
integrator as in the weight bench; offset = transferred differential charge / (units Cunit), i.e. the
input-referred differential offset, read at the end of p2 of the third cycle.
"""
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from knitphase import BUILD, kit  # noqa: E402
from knitphase.netlist import symbol_defaults, xschem_netlist  # noqa: E402

BENCH = """* tap offset attribution: {name}
Vdd vdd 0 1.2
Vss vss 0 0
Vcm vcm 0 0.6
Vp1 p1 0 PULSE(1.2 0 5.70n 80p 80p 6.72n 12.5n)
Vp1b p1b 0 PULSE(0 1.2 5.70n 80p 80p 6.72n 12.5n)
Vp1e p1e 0 PULSE(1.2 0 5.45n 80p 80p 6.97n 12.5n)
Vp1eb p1eb 0 PULSE(0 1.2 5.45n 80p 80p 6.97n 12.5n)
Vp2 p2 0 PULSE(0 1.2 6.18n 80p 80p 5.76n 12.5n)
Vp2b p2b 0 PULSE(1.2 0 6.18n 80p 80p 5.76n 12.5n)
Eop op vcm vcm sp 1e5
XCfp sp op cap_cmim w={{wu}} l={{wu}} m=1 mm_ok=0
Grp sp op CUR=' 0.1/1.2*V(sp,op)*V(p1) '
Eon on vcm vcm sn 1e5
XCfn sn on cap_cmim w={{wu}} l={{wu}} m=1 mm_ok=0
Grn sn on CUR=' 0.1/1.2*V(sn,on)*V(p1) '
Vinp inp 0 0.6
Vinn inn 0 0.6
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.temp 27
.param {params}
.param mm1={m[0]} mm2={m[1]} mm3={m[2]} mm4={m[3]} mmc={m[4]}
{extra}
.include tap_mm.spice
x1 inp inn vcm p1 p1b p1e p1eb p2 p2b sp sn vdd vss tap
.option interp
.control
set num_threads=1
let k = 1
dowhile k <= {runs}
  setseed $&k
  reset
  save v(op) v(on) v(sp) v(sn)
  tran 50p 37.5n
  let is = 2*250+246
  let yv = ((v(op)[is]-v(sp)[is])-(v(on)[is]-v(sn)[is]))/{units}*1000
  echo "RES $&k $&yv"
  destroy all
  let k = k + 1
end
.endc
.end
"""
NO_DL = ".param sg13g2_lv_nmos_dl_mm=0 sg13g2_lv_pmos_dl_mm=0"
NO_VT = (".param sg13g2_lv_nmos_delvto_mm=0 sg13g2_lv_pmos_delvto_mm=0 "
         "sg13g2_lv_nmos_factuo_mm=0 sg13g2_lv_pmos_factuo_mm=0")
CASES = [  # name, mismatch on (S1 S2 S3 S4 caps), extra .param
    ("all devices", (1, 1, 1, 1, 1), ""),
    ("S1 input TG only (p1)", (1, 0, 0, 0, 0), ""),
    ("S2 top-plate TG only (p1e)", (0, 1, 0, 0, 0), ""),
    ("S3 bottom-plate TG only (p2)", (0, 0, 1, 0, 0), ""),
    ("S4 output TG only (p2)", (0, 0, 0, 1, 0), ""),
    ("sampling capacitors only", (0, 0, 0, 0, 1), ""),
    ("all, threshold/mobility terms only (dL = 0)", (1, 1, 1, 1, 1), NO_DL),
    ("all, length term only (dVt = dU0 = 0)", (1, 1, 1, 1, 1), NO_VT),
]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--runs", type=int, default=24)
    a = ap.parse_args()
    env = kit.env()
    root = kit.check()
    out = BUILD / "hand" / "offset"
    out.mkdir(parents=True, exist_ok=True)
    sch = ROOT / "blocks" / "tap" / "xschem" / "tap.sch"
    net = xschem_netlist(sch, out / "netlist", lvs=False).read_text()
    net = re.sub(r"^(XM[NP](\d)[PN] .*)$", r"\1 mm_ok={mm\2}", net, flags=re.M)
    net = re.sub(r"^(XCS[PN] .*)$", r"\1 mm_ok={mmc}", net, flags=re.M)
    (out / "tap_mm.spice").write_text(net)
    (out / ".spiceinit").write_text((ROOT / "blocks/tap/cace/spiceinit").read_text())
    p = symbol_defaults(ROOT / "blocks" / "tap" / "xschem" / "tap.sym")
    params = " ".join(f"{k}={v}" for k, v in p.items())

    def one(i):
        name, m, extra = CASES[i]
        deck = out / f"case{i}.cir"
        deck.write_text(BENCH.format(name=name, params=params, m=m, extra=extra, runs=a.runs,
                                     units=p["units"]))
        r = subprocess.run(["ngspice", "-b", deck.name], cwd=out, env=env, text=True,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        v = np.array([float(l.split()[2]) for l in r.stdout.splitlines() if l.startswith("RES ")])
        if len(v) != a.runs:
            raise SystemExit(f"{name}: {len(v)} of {a.runs} runs\n{r.stdout[-2000:]}")
        return name, v

    import os
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as ex:
        res = list(ex.map(one, range(len(CASES))))
    print(f"tap offset (input-referred, differential), schematic, tt mismatch, {a.runs} seeds; kit {root.name}")
    print(f"  {'mismatch switched on for':46} {'mean mV':>8} {'sigma mV':>9} {'max|x| mV':>10}")
    for name, v in res:
        print(f"  {name:46} {v.mean():8.4f} {v.std(ddof=1):9.4f} {np.abs(v).max():10.4f}")


if __name__ == "__main__":
    main()
