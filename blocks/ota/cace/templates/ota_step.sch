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
C {devices/vsource.sym} 600 0 0 0 {name=Vp1 value="PULSE(\{vdd\} 0 5.70n 80p 80p 6.72n 12.5n 9)" savecurrent=false}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 720 0 0 0 {name=Vp1b value="PULSE(0 \{vdd\} 5.70n 80p 80p 6.72n 12.5n 9)" savecurrent=false}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l11 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 720 30 0 0 {name=l12 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 840 0 0 0 {name=Vp2 value="PULSE(0 \{vdd\} 6.18n 80p 80p 5.76n 12.5n 9)" savecurrent=false}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l13 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 840 30 0 0 {name=l14 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 960 0 0 0 {name=Vp2b value="PULSE(\{vdd\} 0 6.18n 80p 80p 5.76n 12.5n 9)" savecurrent=false}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l15 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 960 30 0 0 {name=l16 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 1080 0 0 0 {name=Vrst value="PWL(0n 1 5.7n 1 5.78n 0 12.5n 0 12.58n 1 18.2n 1 18.28n 0 25n 0 25.08n 1 30.7n 1 30.78n 0 37.5n 0 37.58n 1 43.2n 1 43.28n 0 50n 0 50.08n 1 55.7n 1 55.78n 0 62.5n 0 62.58n 1 68.2n 1 68.28n 0 75n 0 75.08n 1 105.7n 1 105.78n 0)" savecurrent=false}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l17 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l18 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 1200 0 0 0 {name=Vbpa value="PWL(0n 0 6.18n 0 6.26n 0.1182795699 12.5n 0.1182795699 12.58n 0 18.68n 0 18.76n 0.1182795699 25n 0.1182795699 25.08n 0 31.18n 0 31.26n 0.1182795699 37.5n 0.1182795699 37.58n 0 43.68n 0 43.76n 0.1182795699 50n 0.1182795699 50.08n 0 56.18n 0 56.26n 0.1182795699 62.5n 0.1182795699 62.58n 0 68.68n 0 68.76n 0.1182795699 75n 0.1182795699 75.08n 0 106.18n 0 106.26n 0.1182795699)" savecurrent=false}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l19 sig_type=std_logic lab=bpa}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l20 sig_type=std_logic lab=vcm}
C {devices/vsource.sym} 1320 0 0 0 {name=Vbpb value="PWL(0n 0 6.18n 0 6.26n -0.1182795699 12.5n -0.1182795699 12.58n 0 18.68n 0 18.76n -0.1182795699 25n -0.1182795699 25.08n 0 31.18n 0 31.26n -0.1182795699 37.5n -0.1182795699 37.58n 0 43.68n 0 43.76n -0.1182795699 50n -0.1182795699 50.08n 0 56.18n 0 56.26n -0.1182795699 62.5n -0.1182795699 62.58n 0 68.68n 0 68.76n -0.1182795699 75n -0.1182795699 75.08n 0 106.18n 0 106.26n -0.1182795699)" savecurrent=false}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=bpb}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l22 sig_type=std_logic lab=vcm}
C {devices/capa.sym} 1440 0 0 0 {name=Cfa value=1.3552p m=1}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l23 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l24 sig_type=std_logic lab=sa}
C {devices/capa.sym} 1560 0 0 0 {name=Cfb value=1.3552p m=1}
C {devices/lab_pin.sym} 1560 -30 0 0 {name=l25 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1560 30 0 0 {name=l26 sig_type=std_logic lab=sb}
C {devices/capa.sym} 1680 0 0 0 {name=Csa value=2.29152p m=1}
C {devices/lab_pin.sym} 1680 -30 0 0 {name=l27 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l28 sig_type=std_logic lab=bpa}
C {devices/capa.sym} 1800 0 0 0 {name=Csb value=2.29152p m=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l29 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l30 sig_type=std_logic lab=bpb}
C {devices/capa.sym} 1920 0 0 0 {name=Cla value=1p m=1}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l31 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l32 sig_type=std_logic lab=GND}
C {devices/capa.sym} 2040 0 0 0 {name=Clb value=1p m=1}
C {devices/lab_pin.sym} 2040 -30 0 0 {name=l33 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2040 30 0 0 {name=l34 sig_type=std_logic lab=GND}
C {devices/switch_ngspice.sym} 2160 0 0 0 {name=Sra model=swr}
C {devices/lab_pin.sym} 2160 -30 0 0 {name=l35 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 2160 30 0 0 {name=l36 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l37 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2120 20 0 0 {name=l38 sig_type=std_logic lab=GND}
C {devices/switch_ngspice.sym} 2280 0 0 0 {name=Srb model=swr}
C {devices/lab_pin.sym} 2280 -30 0 0 {name=l39 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 2280 30 0 0 {name=l40 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2240 0 0 0 {name=l41 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2240 20 0 0 {name=l42 sig_type=std_logic lab=GND}
C {devices/code_shown.sym} 0 -900 0 0 {name=bench only_toplevel=false value="** models, corner and supply (.param vdd), then the DUT netlist picked by the dut condition
.include CACE\{templates\}/corner_CACE\{corner\}.spice
.include CACE\{root\}/CACE\{dut\}
x1 sa sb outp outn vcm ibias p1 p1b p2 p2b vdd vss ota
** the CMFB node's bench-only DC servo, for the operating point only: 1 mS to the SC CMFB's steady-state law (gain 1, kept at or above vss) while time = 0, nothing after
Bsrv_x1 x1.cmfb 0 I = 1e-3*(v(x1.cmfb) - max(v(x1.vbp) + (v(outp)+v(outn))/2 - v(vcm), v(vss)))*(time > 0 ? 0 : 1)
.nodeset v(sa)=\{vdd/2\} v(sb)=\{vdd/2\} v(outp)=\{vdd/2\} v(outn)=\{vdd/2\}
** the bench's reset switches: ideal (Ron 10 Ohm, Roff 1e12 Ohm), closed while rst is high
.model swr sw vt=0.5 vh=0 ron=10 roff=1e12
** a time grid: a breakpoint every 10 ps over the measured step's first 1.5 ns (the ideal equivalent's
** 40 ps loop time constant needs steps well under it; the 50 ps steps elsewhere would shorten its decay by 15 %)
Vtg tgrid 0 PWL(0 0 106.18n 0 106.19n 1 106.2n 0 106.21n 1 106.22n 0 106.23n 1 106.24n 0 106.25n 1 106.26n 0 106.27n 1 106.28n 0 106.29n 1 106.3n 0 106.31n 1 106.32n 0 106.33n 1 106.34n 0 106.35n 1 106.36n 0 106.37n 1 106.38n 0 106.39n 1 106.4n 0 106.41n 1 106.42n 0 106.43n 1 106.44n 0 106.45n 1 106.46n 0 106.47n 1 106.48n 0 106.49n 1 106.5n 0 106.51n 1 106.52n 0 106.53n 1 106.54n 0 106.55n 1 106.56n 0 106.57n 1 106.58n 0 106.59n 1 106.6n 0 106.61n 1 106.62n 0 106.63n 1 106.64n 0 106.65n 1 106.66n 0 106.67n 1 106.68n 0 106.69n 1 106.7n 0 106.71n 1 106.72n 0 106.73n 1 106.74n 0 106.75n 1 106.76n 0 106.77n 1 106.78n 0 106.79n 1 106.8n 0 106.81n 1 106.82n 0 106.83n 1 106.84n 0 106.85n 1 106.86n 0 106.87n 1 106.88n 0 106.89n 1 106.9n 0 106.91n 1 106.92n 0 106.93n 1 106.94n 0 106.95n 1 106.96n 0 106.97n 1 106.98n 0 106.99n 1 107n 0 107.01n 1 107.02n 0 107.03n 1 107.04n 0 107.05n 1 107.06n 0 107.07n 1 107.08n 0 107.09n 1 107.1n 0 107.11n 1 107.12n 0 107.13n 1 107.14n 0 107.15n 1 107.16n 0 107.17n 1 107.18n 0 107.19n 1 107.2n 0 107.21n 1 107.22n 0 107.23n 1 107.24n 0 107.25n 1 107.26n 0 107.27n 1 107.28n 0 107.29n 1 107.3n 0 107.31n 1 107.32n 0 107.33n 1 107.34n 0 107.35n 1 107.36n 0 107.37n 1 107.38n 0 107.39n 1 107.4n 0 107.41n 1 107.42n 0 107.43n 1 107.44n 0 107.45n 1 107.46n 0 107.47n 1 107.48n 0 107.49n 1 107.5n 0 107.51n 1 107.52n 0 107.53n 1 107.54n 0 107.55n 1 107.56n 0 107.57n 1 107.58n 0 107.59n 1 107.6n 0 107.61n 1 107.62n 0 107.63n 1 107.64n 0 107.65n 1 107.66n 0 107.67n 1 107.68n 0)
Rtg tgrid 0 1e6
.control
setseed CACE\{iterations\}
reset
save v(outp) v(outn) v(vdd) i(vdd)
tran 50p 131.2n
set wr_singlescale
let vod = v(outp)-v(outn)
let cm = (v(outp)+v(outn))/2
let idd = -i(vdd)
let vsup = v(vdd)
let it = vod*0+CACE\{iterations\}
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data vod cm idd vsup it
.endc
"}
T {ota step bench: the subfilter accumulator, CMFB clocked; 6 regular transfers of 0.4 V differential,
then the reset held two periods, one more step held 25 ns. rows: t, vod, output CM, supply current, vdd, seed} 0 -1100 0 0 0.3 0.3 {}
C {devices/gnd.sym} -200 400 0 0 {name=l0 lab=GND}
