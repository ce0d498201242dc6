v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/vsource.sym} 120 0 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 30 0 0 {name=l2 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 240 0 0 0 {name=Vss value="0" savecurrent=false}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 30 0 0 {name=l4 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 360 0 0 0 {name=Vcm value="\{vdd/2\}" savecurrent=false}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l5 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 360 30 0 0 {name=l6 sig_type=std_logic lab=GND}
C {devices/isource.sym} 480 0 0 0 {name=Ib value="20u"}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 30 0 0 {name=l8 sig_type=std_logic lab=ibias}
C {devices/vsource.sym} 600 0 0 0 {name=Von value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 720 0 0 0 {name=Voff value="0" savecurrent=false}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l11 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 720 30 0 0 {name=l12 sig_type=std_logic lab=GND}
C {devices/ind.sym} 840 0 0 0 {name=La value=1e9 m=1}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l13 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 840 30 0 0 {name=l14 sig_type=std_logic lab=na}
C {devices/vsource.sym} 960 0 0 0 {name=Voa value="0" savecurrent=false}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l15 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 960 30 0 0 {name=l16 sig_type=std_logic lab=na}
C {devices/ind.sym} 1080 0 0 0 {name=Lb value=1e9 m=1}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l17 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l18 sig_type=std_logic lab=nb}
C {devices/vsource.sym} 1200 0 0 0 {name=Vob value="0" savecurrent=false}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l19 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l20 sig_type=std_logic lab=nb}
C {devices/capa.sym} 1320 0 0 0 {name=Cap value=1 m=1}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l22 sig_type=std_logic lab=ap}
C {devices/capa.sym} 1440 0 0 0 {name=Can value=1 m=1}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l23 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l24 sig_type=std_logic lab=an}
C {devices/vsource.sym} 1560 0 0 0 {name=Vap value="0 ac 0.5" savecurrent=false}
C {devices/lab_pin.sym} 1560 -30 0 0 {name=l25 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1560 30 0 0 {name=l26 sig_type=std_logic lab=vcm}
C {devices/vsource.sym} 1680 0 0 0 {name=Van value="0 ac 0.5 180" savecurrent=false}
C {devices/lab_pin.sym} 1680 -30 0 0 {name=l27 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l28 sig_type=std_logic lab=vcm}
C {devices/capa.sym} 1800 0 0 0 {name=Cla value=1p m=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l29 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l30 sig_type=std_logic lab=GND}
C {devices/capa.sym} 1920 0 0 0 {name=Clb value=1p m=1}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l31 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l32 sig_type=std_logic lab=GND}
C {devices/code_shown.sym} 0 -900 0 0 {name=bench only_toplevel=false value="** models, corner and supply (.param vdd), then the DUT netlist picked by the dut condition
.include CACE\{templates\}/corner_CACE\{corner\}.spice
.include CACE\{root\}/CACE\{dut\}
x1 inp inn outp outn vcm ibias lo hi hi lo vdd vss ota
** the CMFB node's bench-only DC servo: 1e9 H (a short for .op, open for AC) to the SC CMFB's steady-state law, gain 1, kept at or above vss
Lsrv_x1 x1.cmfb srv_x1 1e9
Bsrv_x1 srv_x1 0 V = max(v(x1.vbp) + (v(outp)+v(outn))/2 - v(vcm), v(vss))
.nodeset v(inp)=\{vdd/2\} v(inn)=\{vdd/2\} v(outp)=\{vdd/2\} v(outn)=\{vdd/2\}
.control
setseed CACE\{iterations\}
reset
let den = CACE\{nlev\}-1
if den < 1
  let den = 1
end
let k = 0
while k < CACE\{nlev\}
  let lv = CACE\{vmax\}*(2*k-(CACE\{nlev\}-1))/den
  alter voa dc = lv/2
  alter vob dc = -lv/2
  op
  let vodv = v(outp)-v(outn)
  let cmv = (v(outp)+v(outn))/2
  set vods = \\"$&vodv\\"
  set cms = \\"$&cmv\\"
  ac lin 1 1e3 1e3
  let adb = db(mag((v(outp)-v(outn))/(v(inp)-v(inn))))
  set adbs = \\"$&adb\\"
  setplot const
  destroy all
  echo \\"CACE\{iterations\} $&lv $vods $cms $adbs\\" >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
  let k = k + 1
end
.endc
"}
T {ota swing bench: DC unity loop through 1e9 H, offset sources +-lv/2 in the two arms set vod = lv;
at each level .op and AC at 1 kHz through 1 F at the inputs. rows: seed, lv, vod, output CM, A (dB)} 0 -1100 0 0 0.3 0.3 {}
C {devices/gnd.sym} -200 400 0 0 {name=l0 lab=GND}
