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
C {devices/vsource.sym} 960 0 0 0 {name=Vn1 value="0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l15 sig_type=std_logic lab=i1p}
C {devices/lab_pin.sym} 960 30 0 0 {name=l16 sig_type=std_logic lab=s1a}
C {devices/capa.sym} 1080 0 0 0 {name=Cf1a value=1p m=1}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l17 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l18 sig_type=std_logic lab=s1a}
C {devices/capa.sym} 1200 0 0 0 {name=Cf1b value=1p m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l19 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l20 sig_type=std_logic lab=s1b}
C {devices/capa.sym} 1320 0 0 0 {name=Cl1a value=2p m=1}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l22 sig_type=std_logic lab=GND}
C {devices/capa.sym} 1440 0 0 0 {name=Cl1b value=2p m=1}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l23 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l24 sig_type=std_logic lab=GND}
C {devices/ind.sym} 1560 0 0 0 {name=L1a value=1e9 m=1}
C {devices/lab_pin.sym} 1560 -30 0 0 {name=l25 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 1560 30 0 0 {name=l26 sig_type=std_logic lab=s1a}
C {devices/ind.sym} 1680 0 0 0 {name=L1b value=1e9 m=1}
C {devices/lab_pin.sym} 1680 -30 0 0 {name=l27 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l28 sig_type=std_logic lab=s1b}
C {devices/ind.sym} 1800 0 0 0 {name=L2a value=1e9 m=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l29 sig_type=std_logic lab=o2n}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l30 sig_type=std_logic lab=i2p}
C {devices/ind.sym} 1920 0 0 0 {name=L2b value=1e9 m=1}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l31 sig_type=std_logic lab=o2p}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l32 sig_type=std_logic lab=i2n}
C {devices/capa.sym} 2040 0 0 0 {name=C2a value=1 m=1}
C {devices/lab_pin.sym} 2040 -30 0 0 {name=l33 sig_type=std_logic lab=i2p}
C {devices/lab_pin.sym} 2040 30 0 0 {name=l34 sig_type=std_logic lab=a2}
C {devices/vsource.sym} 2160 0 0 0 {name=Vin2 value="0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 2160 -30 0 0 {name=l35 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 2160 30 0 0 {name=l36 sig_type=std_logic lab=vcm}
C {devices/capa.sym} 2280 0 0 0 {name=C2b value=1 m=1}
C {devices/lab_pin.sym} 2280 -30 0 0 {name=l37 sig_type=std_logic lab=i2n}
C {devices/lab_pin.sym} 2280 30 0 0 {name=l38 sig_type=std_logic lab=vcm}
C {devices/capa.sym} 2400 0 0 0 {name=Cl2a value=2p m=1}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l39 sig_type=std_logic lab=o2p}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l40 sig_type=std_logic lab=GND}
C {devices/capa.sym} 2520 0 0 0 {name=Cl2b value=2p m=1}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l41 sig_type=std_logic lab=o2n}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l42 sig_type=std_logic lab=GND}
C {devices/code_shown.sym} 0 -900 0 0 {name=bench only_toplevel=false value="** models, corner and supply (.param vdd), then the DUT netlist picked by the dut condition
.include CACE\{templates\}/corner_CACE\{corner\}.spice
.include CACE\{root\}/CACE\{dut\}
x1 i1p s1b o1p o1n vcm ib1 lo hi hi lo vdd vss ota
x2 i2p i2n o2p o2n vcm ib2 lo hi hi lo vdd vss ota
** the CMFB node's bench-only DC servo: 1e9 H (a short for .op, open for AC) to the SC CMFB's steady-state law, gain 1, kept at or above vss
Lsrv_x1 x1.cmfb srv_x1 1e9
Bsrv_x1 srv_x1 0 V = max(v(x1.vbp) + (v(o1p)+v(o1n))/2 - v(vcm), v(vss))
** the CMFB node's bench-only DC servo: 1e9 H (a short for .op, open for AC) to the SC CMFB's steady-state law, gain 1, kept at or above vss
Lsrv_x2 x2.cmfb srv_x2 1e9
Bsrv_x2 srv_x2 0 V = max(v(x2.vbp) + (v(o2p)+v(o2n))/2 - v(vcm), v(vss))
.nodeset v(i1p)=\{vdd/2\} v(s1b)=\{vdd/2\} v(o1p)=\{vdd/2\} v(o1n)=\{vdd/2\} v(i2p)=\{vdd/2\} v(i2n)=\{vdd/2\} v(o2p)=\{vdd/2\} v(o2n)=\{vdd/2\}
.control
set wr_singlescale
** x1: the differential output noise in the ADB network, 1 kHz..20 GHz
noise v(o1p,o1n) vn1 dec 20 1e3 20e9
** x2: the input-referred differential density (output noise over the open-loop gain from the input)
noise v(o2p,o2n) vin2 dec 20 1e3 20e9
setplot noise3
let on1 = noise1.onoise_spectrum
let ot = inoise_spectrum*0+noise2.onoise_total
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data inoise_spectrum on1 ot
.endc
"}
T {ota noise bench, CMFB held: x1 in the ADB flip-around (.noise of its differential output, 1 kHz..20 GHz),
x2 driven at its inputs (input-referred density). rows: f, x2's input-referred density, x1's output density,
x1's integrated output noise (V rms)} 0 -1100 0 0 0.3 0.3 {}
C {devices/gnd.sym} -200 400 0 0 {name=l0 lab=GND}
