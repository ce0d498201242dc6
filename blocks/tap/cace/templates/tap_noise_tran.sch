v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/vsource.sym} 0 0 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 120 0 0 0 {name=Vss value="0" savecurrent=false}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 30 0 0 {name=l4 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 240 0 0 0 {name=Vcm value="\{vdd/2\}" savecurrent=false}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l5 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 240 30 0 0 {name=l6 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 0 200 0 0 {name=Vp1 value="PULSE(\{vdd\} 0 5.70n 80p 80p 6.72n 12.5n)" savecurrent=false}
C {devices/lab_pin.sym} 0 170 0 0 {name=l7 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 0 230 0 0 {name=l8 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 120 200 0 0 {name=Vp1b value="PULSE(0 \{vdd\} 5.70n 80p 80p 6.72n 12.5n)" savecurrent=false}
C {devices/lab_pin.sym} 120 170 0 0 {name=l9 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 120 230 0 0 {name=l10 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 240 200 0 0 {name=Vp1e value="PULSE(\{vdd\} 0 5.45n 80p 80p 6.97n 12.5n)" savecurrent=false}
C {devices/lab_pin.sym} 240 170 0 0 {name=l11 sig_type=std_logic lab=p1e}
C {devices/lab_pin.sym} 240 230 0 0 {name=l12 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 360 200 0 0 {name=Vp1eb value="PULSE(0 \{vdd\} 5.45n 80p 80p 6.97n 12.5n)" savecurrent=false}
C {devices/lab_pin.sym} 360 170 0 0 {name=l13 sig_type=std_logic lab=p1eb}
C {devices/lab_pin.sym} 360 230 0 0 {name=l14 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 480 200 0 0 {name=Vp2 value="PULSE(0 \{vdd\} 6.18n 80p 80p 5.76n 12.5n)" savecurrent=false}
C {devices/lab_pin.sym} 480 170 0 0 {name=l15 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 480 230 0 0 {name=l16 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 600 200 0 0 {name=Vp2b value="PULSE(\{vdd\} 0 6.18n 80p 80p 5.76n 12.5n)" savecurrent=false}
C {devices/lab_pin.sym} 600 170 0 0 {name=l17 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 600 230 0 0 {name=l18 sig_type=std_logic lab=GND}
C {devices/vccs.sym} 900 0 0 0 {name=Gop value=1e+07}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l19 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 900 30 0 0 {name=l20 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 860 -20 0 0 {name=l21 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 860 20 0 0 {name=l22 sig_type=std_logic lab=sp}
C {devices/vccs.sym} 1020 0 0 0 {name=Glp value=1}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l23 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l24 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 980 -20 0 0 {name=l25 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 980 20 0 0 {name=l26 sig_type=std_logic lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 1140 0 0 0 {name=Cfp model="cap_cmim mm_ok=0" w=\{wu\} l=\{wu\} m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -30 0 0 {name=l27 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1140 30 0 0 {name=l28 sig_type=std_logic lab=op}
C {devices/isource_arith.sym} 1260 0 0 0 {name=Grp CUR="0.1/vdd*V(sp,op)*V(p1)"}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l29 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l30 sig_type=std_logic lab=op}
C {devices/vccs.sym} 1440 0 0 0 {name=Gon value=1e+07}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l31 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l32 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1400 -20 0 0 {name=l33 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1400 20 0 0 {name=l34 sig_type=std_logic lab=sn}
C {devices/vccs.sym} 1560 0 0 0 {name=Gln value=1}
C {devices/lab_pin.sym} 1560 -30 0 0 {name=l35 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1560 30 0 0 {name=l36 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1520 -20 0 0 {name=l37 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1520 20 0 0 {name=l38 sig_type=std_logic lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=Cfn model="cap_cmim mm_ok=0" w=\{wu\} l=\{wu\} m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -30 0 0 {name=l39 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l40 sig_type=std_logic lab=on}
C {devices/isource_arith.sym} 1800 0 0 0 {name=Grn CUR="0.1/vdd*V(sn,on)*V(p1)"}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l41 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l42 sig_type=std_logic lab=on}
C {devices/gnd.sym} -200 400 0 0 {name=l0 lab=GND}
C {devices/vsource.sym} 0 400 0 0 {name=Vinp value="0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 0 370 0 0 {name=l43 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 430 0 0 {name=l44 sig_type=std_logic lab=vcm}
C {devices/vsource.sym} 120 400 0 0 {name=Vinn value="0" savecurrent=false}
C {devices/lab_pin.sym} 120 370 0 0 {name=l45 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 120 430 0 0 {name=l46 sig_type=std_logic lab=vcm}
C {devices/vsource.sym} 240 400 0 0 {name=Vcref value="0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 240 370 0 0 {name=l47 sig_type=std_logic lab=cref}
C {devices/lab_pin.sym} 240 430 0 0 {name=l48 sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cmim.sym} 360 400 0 0 {name=Cref model="cap_cmim" w=\{wu\} l=\{wu\} m=\{units\} spiceprefix=X}
C {devices/lab_pin.sym} 360 370 0 0 {name=l49 sig_type=std_logic lab=cref}
C {devices/lab_pin.sym} 360 430 0 0 {name=l50 sig_type=std_logic lab=GND}
C {devices/code_shown.sym} -200 -900 0 0 {name=bench only_toplevel=false value="** models, corner and supply (.param vdd), then the DUT netlist picked by the dut condition
.include CACE\{templates\}/corner_CACE\{corner\}.spice
.param units=CACE\{units\} wu=CACE\{wu\} wn=CACE\{wn\} ngn=CACE\{ngn\} wp=CACE\{wp\} ngp=CACE\{ngp\} lsw=CACE\{lsw\}
.include CACE\{root\}/CACE\{dut_noise\}
x1 inp inn vcm p1 p1b p1e p1eb p2 p2b sp sn vdd vss tap
.option interp
** the noise variant of the DUT has, per side, a filesource (ns_xcsp.txt, ns_xcsn.txt) in series
** with Cs; zero files first, for the analyses that run before the noise exists
.control
setplot new
let t = vector(2)
let z = t*0
setscale t
set wr_singlescale
wrdata ns_xcsp.txt z
wrdata ns_xcsn.txt z
** 1) .noise at t=0 (p1, p1e on): loop PSD S = S1 + S2 (one-sided, at 1 MHz) and its integral across Cs
noise v(x1.xcsp.1,x1.xp) vinp dec 20 1e6 1e12
setplot noise1
let s1 = onoise_spectrum[0]^2
set s1v = \\"$&s1\\"
setplot noise2
let var1 = onoise_total^2
set var1v = \\"$&var1\\"
** 2) Cs: a replica cap_cmim (wu, m=units) driven by 1 V AC
ac lin 1 1e6 1e6
let cs = mag(i(vcref))/(2*pi*1e6)
set csv = \\"$&cs\\"
** 3) Gaussian samples every NT, NA = sqrt(S/(2 NT)), linear in between (the trnoise waveform), fixed seed
let na = sqrt(noise1.s1/(2*2e-11))
set nav = \\"$&na\\"
setseed CACE\{iterations\}
setplot new
let t = vector(floor(CACE[(CACE\{nskip\}+CACE\{nsamp\})*12.5e-9]/2e-11)+3)*2e-11
let gp = sgauss(t)*$nav
let gn = sgauss(t)*$nav
setscale t
wrdata ns_xcsp.txt gp
wrdata ns_xcsn.txt gn
reset
save v(op) v(on) v(sp) v(sn)
tran 50p CACE[(CACE\{nskip\}+CACE\{nsamp\})*12.5e-9] 0 10p
let n = CACE\{nskip\}
dowhile n < CACE\{nskip\}+CACE\{nsamp\}
  let is = n*250+246
  let yv = (v(op)[is]-v(sp)[is])-(v(on)[is]-v(sn)[is])
  let yh = floor(yv*1e4)
  let yl = (yv*1e4-yh)*1e6
  echo \\"$&yh $&yl $s1v $var1v $csv\\" >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
  let n = n + 1
end
.endc
"}
T {tap transient kT/C noise bench (zero input). DUT = noise variant (knitphase.cace_run): per side a
voltage source in series with Cs carries the loop noise (p1: S1+S2, p2: S3+S4, equal at zero input),
a seeded Gaussian sequence every NT read by XSPICE filesource. rows: y, S_loop, .noise var, Cs} -200 -1100 0 0 0.3 0.3 {}
