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
C {devices/vsource.sym} 360 0 0 0 {name=Von value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l7 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 360 30 0 0 {name=l8 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 480 0 0 0 {name=Voff value="0" savecurrent=false}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l9 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 480 30 0 0 {name=l10 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 0 200 0 0 {name=Vinp value="0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 0 170 0 0 {name=l11 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 230 0 0 {name=l12 sig_type=std_logic lab=vcm}
C {devices/vsource.sym} 120 200 0 0 {name=Vinn value="0" savecurrent=false}
C {devices/lab_pin.sym} 120 170 0 0 {name=l13 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 120 230 0 0 {name=l14 sig_type=std_logic lab=vcm}
C {devices/vsource.sym} 240 200 0 0 {name=Vcref value="0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 240 170 0 0 {name=l15 sig_type=std_logic lab=cref}
C {devices/lab_pin.sym} 240 230 0 0 {name=l16 sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cmim.sym} 360 200 0 0 {name=Cref model="cap_cmim" w=\{wu\} l=\{wu\} m=\{units\} spiceprefix=X}
C {devices/lab_pin.sym} 360 170 0 0 {name=l17 sig_type=std_logic lab=cref}
C {devices/lab_pin.sym} 360 230 0 0 {name=l18 sig_type=std_logic lab=GND}
C {devices/gnd.sym} -200 400 0 0 {name=l0 lab=GND}
C {devices/code_shown.sym} -200 -700 0 0 {name=bench only_toplevel=false value="** static cases: x1 = phase 1 held on (p1, p1e), x2 = phase 2 held on (p2, outputs at vcm)
** models, corner and supply (.param vdd)
.include CACE\{templates\}/corner_CACE\{corner\}.spice
.param units=CACE\{units\} wu=CACE\{wu\} wn=CACE\{wn\} ngn=CACE\{ngn\} wp=CACE\{wp\} ngp=CACE\{ngp\} lsw=CACE\{lsw\}
.include CACE\{root\}/CACE\{dut\}
x1 inp inn vcm hi lo hi lo lo hi vcm vcm vdd vss tap
x2 vcm vcm vcm lo hi lo hi hi lo vcm vcm vdd vss tap
.control
ac lin 1 1e8 1e8
let cs = mag(i(vcref))/(2*pi*1e8)
set csv = \\"$&cs\\"
** p1 loop resistance: across Cs, H = -1/(1 + j w R C) (bottom plate driven), so R = abs(Im(1/H))/(w C)
let hinv = 1/v(x1.xcsp.1,x1.xp)
let rl = abs(imag(hinv))/(2*pi*1e8*cs)
set rlv = \\"$&rl\\"
noise v(x1.xcsp.1,x1.xp) vinp dec 20 1e6 1e12
setplot noise1
let s = onoise_spectrum[0]^2
set s1v = \\"$&s\\"
setplot noise2
let v = onoise_total^2
set v1v = \\"$&v\\"
noise v(x2.xcsp.1,x2.xp) vinp dec 20 1e6 1e12
setplot noise3
let s = onoise_spectrum[0]^2
set s2v = \\"$&s\\"
setplot noise4
let v = onoise_total^2
set v2v = \\"$&v\\"
echo \\"$s1v $v1v $s2v $v2v $csv $rlv\\" > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
T {tap static .noise bench: noise across Cs (capacitor core) with the phase-1 switches
held on (x1) and the phase-2 switches held on into an ideal virtual ground (x2).
row: S_p1 (V^2/Hz at 1 MHz), var_p1 (V^2, 1 MHz..1 THz), S_p2, var_p2, Cs (F), R_p1 loop (Ohm)} -200 -900 0 0 0.3 0.3 {}
