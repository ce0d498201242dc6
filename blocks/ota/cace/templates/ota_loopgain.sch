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
C {devices/isource.sym} 480 0 0 0 {name=Ib1 value="20u"}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 30 0 0 {name=l8 sig_type=std_logic lab=ib1}
C {devices/isource.sym} 600 0 0 0 {name=Ib2 value="20u"}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 sig_type=std_logic lab=ib2}
C {devices/vsource.sym} 720 0 0 0 {name=Von value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l11 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 720 30 0 0 {name=l12 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 840 0 0 0 {name=Voff value="0" savecurrent=false}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l13 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 840 30 0 0 {name=l14 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 960 0 0 0 {name=V1p value="0 ac 0.5" savecurrent=false}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l15 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 960 30 0 0 {name=l16 sig_type=std_logic lab=x1op}
C {devices/vsource.sym} 1080 0 0 0 {name=V1n value="0 ac 0.5 180" savecurrent=false}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l17 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l18 sig_type=std_logic lab=x1on}
C {devices/isource.sym} 1200 0 0 0 {name=I1p value="0 ac 0"}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l19 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l20 sig_type=std_logic lab=o1p}
C {devices/isource.sym} 1320 0 0 0 {name=I1n value="0 ac 0"}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l22 sig_type=std_logic lab=o1n}
C {devices/capa.sym} 1440 0 0 0 {name=Cf1a value=1.3552p m=1}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l23 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l24 sig_type=std_logic lab=s1a}
C {devices/capa.sym} 1560 0 0 0 {name=Cf1b value=1.3552p m=1}
C {devices/lab_pin.sym} 1560 -30 0 0 {name=l25 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 1560 30 0 0 {name=l26 sig_type=std_logic lab=s1b}
C {devices/capa.sym} 1680 0 0 0 {name=Cs1a value=2.29152p m=1}
C {devices/lab_pin.sym} 1680 -30 0 0 {name=l27 sig_type=std_logic lab=s1a}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l28 sig_type=std_logic lab=GND}
C {devices/capa.sym} 1800 0 0 0 {name=Cs1b value=2.29152p m=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l29 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l30 sig_type=std_logic lab=GND}
C {devices/capa.sym} 1920 0 0 0 {name=Cl1a value=1p m=1}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l31 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l32 sig_type=std_logic lab=GND}
C {devices/capa.sym} 2040 0 0 0 {name=Cl1b value=1p m=1}
C {devices/lab_pin.sym} 2040 -30 0 0 {name=l33 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 2040 30 0 0 {name=l34 sig_type=std_logic lab=GND}
C {devices/ind.sym} 2160 0 0 0 {name=L1a value=1e9 m=1}
C {devices/lab_pin.sym} 2160 -30 0 0 {name=l35 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 2160 30 0 0 {name=l36 sig_type=std_logic lab=s1a}
C {devices/ind.sym} 2280 0 0 0 {name=L1b value=1e9 m=1}
C {devices/lab_pin.sym} 2280 -30 0 0 {name=l37 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 2280 30 0 0 {name=l38 sig_type=std_logic lab=s1b}
C {devices/vsource.sym} 2400 0 0 0 {name=V2p value="0 ac 0.5" savecurrent=false}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l39 sig_type=std_logic lab=o2p}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l40 sig_type=std_logic lab=x2op}
C {devices/vsource.sym} 2520 0 0 0 {name=V2n value="0 ac 0.5 180" savecurrent=false}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l41 sig_type=std_logic lab=o2n}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l42 sig_type=std_logic lab=x2on}
C {devices/isource.sym} 2640 0 0 0 {name=I2p value="0 ac 0"}
C {devices/lab_pin.sym} 2640 -30 0 0 {name=l43 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 2640 30 0 0 {name=l44 sig_type=std_logic lab=o2p}
C {devices/isource.sym} 2760 0 0 0 {name=I2n value="0 ac 0"}
C {devices/lab_pin.sym} 2760 -30 0 0 {name=l45 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 2760 30 0 0 {name=l46 sig_type=std_logic lab=o2n}
C {devices/capa.sym} 2880 0 0 0 {name=Cf2a value=1p m=1}
C {devices/lab_pin.sym} 2880 -30 0 0 {name=l47 sig_type=std_logic lab=o2n}
C {devices/lab_pin.sym} 2880 30 0 0 {name=l48 sig_type=std_logic lab=s2a}
C {devices/capa.sym} 3000 0 0 0 {name=Cf2b value=1p m=1}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l49 sig_type=std_logic lab=o2p}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l50 sig_type=std_logic lab=s2b}
C {devices/capa.sym} 3120 0 0 0 {name=Cl2a value=2p m=1}
C {devices/lab_pin.sym} 3120 -30 0 0 {name=l51 sig_type=std_logic lab=o2p}
C {devices/lab_pin.sym} 3120 30 0 0 {name=l52 sig_type=std_logic lab=GND}
C {devices/capa.sym} 3240 0 0 0 {name=Cl2b value=2p m=1}
C {devices/lab_pin.sym} 3240 -30 0 0 {name=l53 sig_type=std_logic lab=o2n}
C {devices/lab_pin.sym} 3240 30 0 0 {name=l54 sig_type=std_logic lab=GND}
C {devices/ind.sym} 3360 0 0 0 {name=L2a value=1e9 m=1}
C {devices/lab_pin.sym} 3360 -30 0 0 {name=l55 sig_type=std_logic lab=o2n}
C {devices/lab_pin.sym} 3360 30 0 0 {name=l56 sig_type=std_logic lab=s2a}
C {devices/ind.sym} 3480 0 0 0 {name=L2b value=1e9 m=1}
C {devices/lab_pin.sym} 3480 -30 0 0 {name=l57 sig_type=std_logic lab=o2p}
C {devices/lab_pin.sym} 3480 30 0 0 {name=l58 sig_type=std_logic lab=s2b}
C {devices/code_shown.sym} 0 -900 0 0 {name=bench only_toplevel=false value="** models, corner and supply (.param vdd), then the DUT netlist picked by the dut condition
.include CACE\{templates\}/corner_CACE\{corner\}.spice
.include CACE\{root\}/CACE\{dut\}
x1 s1a s1b x1op x1on vcm ib1 lo hi hi lo vdd vss ota
x2 s2a s2b x2op x2on vcm ib2 lo hi hi lo vdd vss ota
** the CMFB node's bench-only DC servo: 1e9 H (a short for .op, open for AC) to the SC CMFB's steady-state law, gain 1, kept at or above vss
Lsrv_x1 x1.cmfb srv_x1 1e9
Bsrv_x1 srv_x1 0 V = max(v(x1.vbp) + (v(x1op)+v(x1on))/2 - v(vcm), v(vss))
** the CMFB node's bench-only DC servo: 1e9 H (a short for .op, open for AC) to the SC CMFB's steady-state law, gain 1, kept at or above vss
Lsrv_x2 x2.cmfb srv_x2 1e9
Bsrv_x2 srv_x2 0 V = max(v(x2.vbp) + (v(x2op)+v(x2on))/2 - v(vcm), v(vss))
.nodeset v(s1a)=\{vdd/2\} v(s1b)=\{vdd/2\} v(x1op)=\{vdd/2\} v(x1on)=\{vdd/2\} v(s2a)=\{vdd/2\} v(s2b)=\{vdd/2\} v(x2op)=\{vdd/2\} v(x2on)=\{vdd/2\}
** x1: the sub network, x2: the adb network
.control
set wr_singlescale
** run 1: the series voltage (differential +-0.5 V)
ac dec CACE\{ppd\} 1e3 1e11
let va1 = v(x1op)-v(x1on)
let vb1 = v(o1p)-v(o1n)
let ai1 = v(s1a)-v(s1b)
let va2 = v(x2op)-v(x2on)
let vb2 = v(o2p)-v(o2n)
let ai2 = v(s2a)-v(s2b)
** run 2: the shunt current (differential +-0.5 A), the series sources at 0
alter @v1p[acmag] = 0
alter @v1n[acmag] = 0
alter @v2p[acmag] = 0
alter @v2n[acmag] = 0
alter @i1p[acmag] = 0.5
alter @i1n[acmag] = 0.5
alter @i1n[acphase] = 180
alter @i2p[acmag] = 0.5
alter @i2n[acmag] = 0.5
alter @i2n[acphase] = 180
ac dec CACE\{ppd\} 1e3 1e11
** j: the current from the OTA side into the network through the 0 V source (i(V) flows network -> OTA)
let j1 = -(i(v1p)-i(v1n))/2
let j2 = -(i(v2p)-i(v2n))/2
let va1 = ac1.va1
let vb1 = ac1.vb1
let ai1 = ac1.ai1
let va2 = ac1.va2
let vb2 = ac1.vb2
let ai2 = ac1.ai2
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data va1 vb1 ai1 j1 va2 vb2 ai2 j2
.endc
"}
T {ota loop-gain bench: x1 in the subfilter network, x2 in the ADB flip-around, CMFB held;
Middlebrook double injection at the outputs (differential). rows: f, then re/im of
v_a, v_b, v_in (run 1) and j (run 2) for x1, then for x2} 0 -1100 0 0 0.3 0.3 {}
C {devices/gnd.sym} -200 400 0 0 {name=l0 lab=GND}
