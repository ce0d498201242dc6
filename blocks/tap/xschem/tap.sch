v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -600 0 0 {name=MN1P l=\{lsw\} w=\{wn\} ng=\{ngn\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l2 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l3 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -480 0 0 {name=MP1P l=\{lsw\} w=\{wp\} ng=\{ngp\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -510 0 0 {name=l5 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 180 -480 0 0 {name=l6 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 220 -450 0 0 {name=l7 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 220 -480 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -600 0 0 {name=MN2P l=\{lsw\} w=\{wn\} ng=\{ngn\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -630 0 0 {name=l9 sig_type=std_logic lab=yp}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l10 sig_type=std_logic lab=p1e}
C {devices/lab_pin.sym} 520 -570 0 0 {name=l11 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 520 -600 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -480 0 0 {name=MP2P l=\{lsw\} w=\{wp\} ng=\{ngp\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -510 0 0 {name=l13 sig_type=std_logic lab=yp}
C {devices/lab_pin.sym} 480 -480 0 0 {name=l14 sig_type=std_logic lab=p1eb}
C {devices/lab_pin.sym} 520 -450 0 0 {name=l15 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 520 -480 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -600 0 0 {name=MN3P l=\{lsw\} w=\{wn\} ng=\{ngn\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l17 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l18 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l19 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -480 0 0 {name=MP3P l=\{lsw\} w=\{wp\} ng=\{ngp\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -510 0 0 {name=l21 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 780 -480 0 0 {name=l22 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 820 -450 0 0 {name=l23 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 820 -480 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -600 0 0 {name=MN4P l=\{lsw\} w=\{wn\} ng=\{ngn\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -630 0 0 {name=l25 sig_type=std_logic lab=yp}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l26 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1120 -570 0 0 {name=l27 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -480 0 0 {name=MP4P l=\{lsw\} w=\{wp\} ng=\{ngp\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -510 0 0 {name=l29 sig_type=std_logic lab=yp}
C {devices/lab_pin.sym} 1080 -480 0 0 {name=l30 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 1120 -450 0 0 {name=l31 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1120 -480 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MN1N l=\{lsw\} w=\{wn\} ng=\{ngn\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l33 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l34 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l35 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -80 0 0 {name=MP1N l=\{lsw\} w=\{wp\} ng=\{ngp\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -110 0 0 {name=l37 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 180 -80 0 0 {name=l38 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l39 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=MN2N l=\{lsw\} w=\{wn\} ng=\{ngn\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l41 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l42 sig_type=std_logic lab=p1e}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l43 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -80 0 0 {name=MP2N l=\{lsw\} w=\{wp\} ng=\{ngp\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -110 0 0 {name=l45 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 480 -80 0 0 {name=l46 sig_type=std_logic lab=p1eb}
C {devices/lab_pin.sym} 520 -50 0 0 {name=l47 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 520 -80 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MN3N l=\{lsw\} w=\{wn\} ng=\{ngn\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l49 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l50 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l51 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -80 0 0 {name=MP3N l=\{lsw\} w=\{wp\} ng=\{ngp\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -110 0 0 {name=l53 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 780 -80 0 0 {name=l54 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 820 -50 0 0 {name=l55 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 820 -80 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=MN4N l=\{lsw\} w=\{wn\} ng=\{ngn\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -230 0 0 {name=l57 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l58 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1120 -170 0 0 {name=l59 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1120 -200 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -80 0 0 {name=MP4N l=\{lsw\} w=\{wp\} ng=\{ngp\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -110 0 0 {name=l61 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 1080 -80 0 0 {name=l62 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 1120 -50 0 0 {name=l63 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1120 -80 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1500 -500 0 0 {name=CSP model=cap_cmim w=\{wu\} l=\{wu\} m=\{units\} spiceprefix=X}
C {devices/lab_pin.sym} 1500 -530 0 0 {name=l65 sig_type=std_logic lab=yp}
C {devices/lab_pin.sym} 1500 -470 0 0 {name=l66 sig_type=std_logic lab=xp}
C {sg13g2_pr/cap_cmim.sym} 1500 -200 0 0 {name=CSN model=cap_cmim w=\{wu\} l=\{wu\} m=\{units\} spiceprefix=X}
C {devices/lab_pin.sym} 1500 -230 0 0 {name=l67 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 1500 -170 0 0 {name=l68 sig_type=std_logic lab=xn}
C {devices/ipin.sym} -200 -800 0 0 {name=p0 lab=inp}
C {devices/ipin.sym} -200 -760 0 0 {name=p1 lab=inn}
C {devices/iopin.sym} -200 -720 0 0 {name=p2 lab=outp}
C {devices/iopin.sym} -200 -680 0 0 {name=p3 lab=outn}
C {devices/iopin.sym} -200 -640 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} -200 -600 0 0 {name=p5 lab=p1}
C {devices/ipin.sym} -200 -560 0 0 {name=p6 lab=p1b}
C {devices/ipin.sym} -200 -520 0 0 {name=p7 lab=p1e}
C {devices/ipin.sym} -200 -480 0 0 {name=p8 lab=p1eb}
C {devices/ipin.sym} -200 -440 0 0 {name=p9 lab=p2}
C {devices/ipin.sym} -200 -400 0 0 {name=p10 lab=p2b}
C {devices/iopin.sym} -200 -360 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -200 -320 0 0 {name=p12 lab=vss}
T {Fully differential SC tap branch: per side Cs = units x cap_cmim(wu x wu), bottom-plate sampling.
phase p1: in -> Cs bottom plate (M5), top plate (TM1) to vcm via S2 (p1e opens first).
phase p2: bottom plate to vcm, top plate charge delivered to out (summing node).
All switches are transmission gates (see docs/port-report.md).} -200 -1000 0 0 0.3 0.3 {}
