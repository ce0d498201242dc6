v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=ibias}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=p1}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=p1b}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=p2}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=p2b}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MB0C l=0.3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 220 30 0 0 {name=l2 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 sig_type=std_logic lab=vcna}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MB0 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} 440 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 0 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MB1C l=0.3u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 660 30 0 0 {name=l10 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l11 sig_type=std_logic lab=vcna}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 0 0 0 {name=MB1 l=0.3u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 880 -30 0 0 {name=l13 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 880 30 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 0 0 0 {name=l15 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 880 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MB2C l=0.3u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l17 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l19 sig_type=std_logic lab=vcpb}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MB2 l=0.2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l22 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l23 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 0 0 0 {name=MS1 l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 -30 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 30 0 0 {name=l26 sig_type=std_logic lab=vcna}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l27 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 0 0 0 {name=MS2 l=0.3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1760 -30 0 0 {name=l29 sig_type=std_logic lab=vcna}
C {devices/lab_pin.sym} 1760 30 0 0 {name=l30 sig_type=std_logic lab=sref}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l31 sig_type=std_logic lab=vcna}
C {devices/lab_pin.sym} 1760 0 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 0 0 0 {name=MS3 l=0.3u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 -30 0 0 {name=l33 sig_type=std_logic lab=sref}
C {devices/lab_pin.sym} 1980 30 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l35 sig_type=std_logic lab=vcna}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 0 0 0 {name=MSU1 l=4.0u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l38 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 2160 0 0 0 {name=l39 sig_type=std_logic lab=vcna}
C {devices/lab_pin.sym} 2200 0 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=MSU2 l=0.5u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 210 0 0 {name=l41 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 220 270 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 240 0 0 {name=l43 sig_type=std_logic lab=vcna}
C {devices/lab_pin.sym} 220 240 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 240 0 0 {name=MSU3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 210 0 0 {name=l45 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 440 270 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 240 0 0 {name=l47 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 440 240 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 240 0 0 {name=MS4 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 210 0 0 {name=l49 sig_type=std_logic lab=vcpb}
C {devices/lab_pin.sym} 660 270 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 240 0 0 {name=l51 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 660 240 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 240 0 0 {name=MS5 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 880 210 0 0 {name=l53 sig_type=std_logic lab=fref}
C {devices/lab_pin.sym} 880 270 0 0 {name=l54 sig_type=std_logic lab=vcpb}
C {devices/lab_pin.sym} 840 240 0 0 {name=l55 sig_type=std_logic lab=vcpb}
C {devices/lab_pin.sym} 880 240 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 240 0 0 {name=MS6 l=0.3u w=1.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 210 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l58 sig_type=std_logic lab=fref}
C {devices/lab_pin.sym} 1060 240 0 0 {name=l59 sig_type=std_logic lab=vcpb}
C {devices/lab_pin.sym} 1100 240 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 240 0 0 {name=M0 l=0.3u w=211.6u ng=46 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 210 0 0 {name=l61 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 240 0 0 {name=l63 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1320 240 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 240 0 0 {name=M1A l=0.2u w=158.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 210 0 0 {name=l65 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1540 270 0 0 {name=l66 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1500 240 0 0 {name=l67 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1540 240 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 240 0 0 {name=M1B l=0.2u w=158.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1760 210 0 0 {name=l69 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1760 270 0 0 {name=l70 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1720 240 0 0 {name=l71 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1760 240 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 240 0 0 {name=M3A l=0.2u w=74.0u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 210 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 270 0 0 {name=l74 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1940 240 0 0 {name=l75 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1980 240 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 240 0 0 {name=M3B l=0.2u w=74.0u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2200 210 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2200 270 0 0 {name=l78 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2160 240 0 0 {name=l79 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2200 240 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 480 0 0 {name=M7A l=0.2u w=128.0u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 450 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 510 0 0 {name=l82 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 180 480 0 0 {name=l83 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 220 480 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 480 0 0 {name=M7B l=0.2u w=128.0u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 450 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 510 0 0 {name=l86 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 400 480 0 0 {name=l87 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 440 480 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 480 0 0 {name=M4A l=0.13u w=76.2u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 450 0 0 {name=l89 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 660 510 0 0 {name=l90 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 620 480 0 0 {name=l91 sig_type=std_logic lab=g4a}
C {devices/lab_pin.sym} 660 480 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 480 0 0 {name=M4B l=0.13u w=76.2u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 880 450 0 0 {name=l93 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 880 510 0 0 {name=l94 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 840 480 0 0 {name=l95 sig_type=std_logic lab=g4b}
C {devices/lab_pin.sym} 880 480 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 480 0 0 {name=M5A l=0.13u w=34.2u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 450 0 0 {name=l97 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1100 510 0 0 {name=l98 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1060 480 0 0 {name=l99 sig_type=std_logic lab=g5a}
C {devices/lab_pin.sym} 1100 480 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 480 0 0 {name=M5B l=0.13u w=34.2u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 450 0 0 {name=l101 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1320 510 0 0 {name=l102 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1280 480 0 0 {name=l103 sig_type=std_logic lab=g5b}
C {devices/lab_pin.sym} 1320 480 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 480 0 0 {name=M6A l=0.3u w=70.0u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 450 0 0 {name=l105 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1540 510 0 0 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 480 0 0 {name=l107 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1540 480 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 480 0 0 {name=M6B l=0.3u w=70.0u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1760 450 0 0 {name=l109 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1760 510 0 0 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 480 0 0 {name=l111 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1760 480 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 480 0 0 {name=BAAT l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 450 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 510 0 0 {name=l114 sig_type=std_logic lab=bata}
C {devices/lab_pin.sym} 1940 480 0 0 {name=l115 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1980 480 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 480 0 0 {name=BAA1 l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2200 450 0 0 {name=l117 sig_type=std_logic lab=bata}
C {devices/lab_pin.sym} 2200 510 0 0 {name=l118 sig_type=std_logic lab=baf1a}
C {devices/lab_pin.sym} 2160 480 0 0 {name=l119 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 2200 480 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 720 0 0 {name=BAA2 l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 690 0 0 {name=l121 sig_type=std_logic lab=bata}
C {devices/lab_pin.sym} 220 750 0 0 {name=l122 sig_type=std_logic lab=baf2a}
C {devices/lab_pin.sym} 180 720 0 0 {name=l123 sig_type=std_logic lab=sref}
C {devices/lab_pin.sym} 220 720 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 720 0 0 {name=BAAF1 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 690 0 0 {name=l125 sig_type=std_logic lab=baf1a}
C {devices/lab_pin.sym} 440 750 0 0 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 720 0 0 {name=l127 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 440 720 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 720 0 0 {name=BAAF2 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 690 0 0 {name=l129 sig_type=std_logic lab=baf2a}
C {devices/lab_pin.sym} 660 750 0 0 {name=l130 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 720 0 0 {name=l131 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 660 720 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 720 0 0 {name=BAAC1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 880 690 0 0 {name=l133 sig_type=std_logic lab=g5a}
C {devices/lab_pin.sym} 880 750 0 0 {name=l134 sig_type=std_logic lab=baf1a}
C {devices/lab_pin.sym} 840 720 0 0 {name=l135 sig_type=std_logic lab=vcna}
C {devices/lab_pin.sym} 880 720 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 720 0 0 {name=BAAC2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 690 0 0 {name=l137 sig_type=std_logic lab=bada}
C {devices/lab_pin.sym} 1100 750 0 0 {name=l138 sig_type=std_logic lab=baf2a}
C {devices/lab_pin.sym} 1060 720 0 0 {name=l139 sig_type=std_logic lab=vcna}
C {devices/lab_pin.sym} 1100 720 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 720 0 0 {name=BAAM1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 690 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 750 0 0 {name=l142 sig_type=std_logic lab=g5a}
C {devices/lab_pin.sym} 1280 720 0 0 {name=l143 sig_type=std_logic lab=bada}
C {devices/lab_pin.sym} 1320 720 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 720 0 0 {name=BAAM2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 690 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 750 0 0 {name=l146 sig_type=std_logic lab=bada}
C {devices/lab_pin.sym} 1500 720 0 0 {name=l147 sig_type=std_logic lab=bada}
C {devices/lab_pin.sym} 1540 720 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 720 0 0 {name=BBAT l=0.3u w=6.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1760 690 0 0 {name=l149 sig_type=std_logic lab=bbta}
C {devices/lab_pin.sym} 1760 750 0 0 {name=l150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 720 0 0 {name=l151 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1760 720 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 720 0 0 {name=BBA1 l=0.2u w=3.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 690 0 0 {name=l153 sig_type=std_logic lab=bbf1a}
C {devices/lab_pin.sym} 1980 750 0 0 {name=l154 sig_type=std_logic lab=bbta}
C {devices/lab_pin.sym} 1940 720 0 0 {name=l155 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1980 720 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 720 0 0 {name=BBA2 l=0.2u w=3.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2200 690 0 0 {name=l157 sig_type=std_logic lab=bbf2a}
C {devices/lab_pin.sym} 2200 750 0 0 {name=l158 sig_type=std_logic lab=bbta}
C {devices/lab_pin.sym} 2160 720 0 0 {name=l159 sig_type=std_logic lab=fref}
C {devices/lab_pin.sym} 2200 720 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 960 0 0 {name=BBAF1 l=0.2u w=6.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 930 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 990 0 0 {name=l162 sig_type=std_logic lab=bbf1a}
C {devices/lab_pin.sym} 180 960 0 0 {name=l163 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 220 960 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 960 0 0 {name=BBAF2 l=0.2u w=6.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 930 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 990 0 0 {name=l166 sig_type=std_logic lab=bbf2a}
C {devices/lab_pin.sym} 400 960 0 0 {name=l167 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 440 960 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 960 0 0 {name=BBAC1 l=0.3u w=6.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 930 0 0 {name=l169 sig_type=std_logic lab=bbf1a}
C {devices/lab_pin.sym} 660 990 0 0 {name=l170 sig_type=std_logic lab=g4a}
C {devices/lab_pin.sym} 620 960 0 0 {name=l171 sig_type=std_logic lab=vcpb}
C {devices/lab_pin.sym} 660 960 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 960 0 0 {name=BBAC2 l=0.3u w=6.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 880 930 0 0 {name=l173 sig_type=std_logic lab=bbf2a}
C {devices/lab_pin.sym} 880 990 0 0 {name=l174 sig_type=std_logic lab=bbda}
C {devices/lab_pin.sym} 840 960 0 0 {name=l175 sig_type=std_logic lab=vcpb}
C {devices/lab_pin.sym} 880 960 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 960 0 0 {name=BBAM1 l=0.5u w=1.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 930 0 0 {name=l177 sig_type=std_logic lab=g4a}
C {devices/lab_pin.sym} 1100 990 0 0 {name=l178 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 960 0 0 {name=l179 sig_type=std_logic lab=bbda}
C {devices/lab_pin.sym} 1100 960 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 960 0 0 {name=BBAM2 l=0.5u w=1.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 930 0 0 {name=l181 sig_type=std_logic lab=bbda}
C {devices/lab_pin.sym} 1320 990 0 0 {name=l182 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 960 0 0 {name=l183 sig_type=std_logic lab=bbda}
C {devices/lab_pin.sym} 1320 960 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 960 0 0 {name=BABT l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 930 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 990 0 0 {name=l186 sig_type=std_logic lab=batb}
C {devices/lab_pin.sym} 1500 960 0 0 {name=l187 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1540 960 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 960 0 0 {name=BAB1 l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1760 930 0 0 {name=l189 sig_type=std_logic lab=batb}
C {devices/lab_pin.sym} 1760 990 0 0 {name=l190 sig_type=std_logic lab=baf1b}
C {devices/lab_pin.sym} 1720 960 0 0 {name=l191 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1760 960 0 0 {name=l192 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 960 0 0 {name=BAB2 l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 930 0 0 {name=l193 sig_type=std_logic lab=batb}
C {devices/lab_pin.sym} 1980 990 0 0 {name=l194 sig_type=std_logic lab=baf2b}
C {devices/lab_pin.sym} 1940 960 0 0 {name=l195 sig_type=std_logic lab=sref}
C {devices/lab_pin.sym} 1980 960 0 0 {name=l196 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 960 0 0 {name=BABF1 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2200 930 0 0 {name=l197 sig_type=std_logic lab=baf1b}
C {devices/lab_pin.sym} 2200 990 0 0 {name=l198 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2160 960 0 0 {name=l199 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2200 960 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=BABF2 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l201 sig_type=std_logic lab=baf2b}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l202 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l203 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1200 0 0 {name=BABC1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1170 0 0 {name=l205 sig_type=std_logic lab=g5b}
C {devices/lab_pin.sym} 440 1230 0 0 {name=l206 sig_type=std_logic lab=baf1b}
C {devices/lab_pin.sym} 400 1200 0 0 {name=l207 sig_type=std_logic lab=vcna}
C {devices/lab_pin.sym} 440 1200 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1200 0 0 {name=BABC2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1170 0 0 {name=l209 sig_type=std_logic lab=badb}
C {devices/lab_pin.sym} 660 1230 0 0 {name=l210 sig_type=std_logic lab=baf2b}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l211 sig_type=std_logic lab=vcna}
C {devices/lab_pin.sym} 660 1200 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 1200 0 0 {name=BABM1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 880 1170 0 0 {name=l213 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 1230 0 0 {name=l214 sig_type=std_logic lab=g5b}
C {devices/lab_pin.sym} 840 1200 0 0 {name=l215 sig_type=std_logic lab=badb}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l216 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1200 0 0 {name=BABM2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 1170 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 1230 0 0 {name=l218 sig_type=std_logic lab=badb}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l219 sig_type=std_logic lab=badb}
C {devices/lab_pin.sym} 1100 1200 0 0 {name=l220 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1200 0 0 {name=BBBT l=0.3u w=6.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 1170 0 0 {name=l221 sig_type=std_logic lab=bbtb}
C {devices/lab_pin.sym} 1320 1230 0 0 {name=l222 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l223 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1320 1200 0 0 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 1200 0 0 {name=BBB1 l=0.2u w=3.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 1170 0 0 {name=l225 sig_type=std_logic lab=bbf1b}
C {devices/lab_pin.sym} 1540 1230 0 0 {name=l226 sig_type=std_logic lab=bbtb}
C {devices/lab_pin.sym} 1500 1200 0 0 {name=l227 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1540 1200 0 0 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 1200 0 0 {name=BBB2 l=0.2u w=3.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1760 1170 0 0 {name=l229 sig_type=std_logic lab=bbf2b}
C {devices/lab_pin.sym} 1760 1230 0 0 {name=l230 sig_type=std_logic lab=bbtb}
C {devices/lab_pin.sym} 1720 1200 0 0 {name=l231 sig_type=std_logic lab=fref}
C {devices/lab_pin.sym} 1760 1200 0 0 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 1200 0 0 {name=BBBF1 l=0.2u w=6.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 1170 0 0 {name=l233 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 1230 0 0 {name=l234 sig_type=std_logic lab=bbf1b}
C {devices/lab_pin.sym} 1940 1200 0 0 {name=l235 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l236 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 1200 0 0 {name=BBBF2 l=0.2u w=6.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2200 1170 0 0 {name=l237 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2200 1230 0 0 {name=l238 sig_type=std_logic lab=bbf2b}
C {devices/lab_pin.sym} 2160 1200 0 0 {name=l239 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2200 1200 0 0 {name=l240 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1440 0 0 {name=BBBC1 l=0.3u w=6.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1410 0 0 {name=l241 sig_type=std_logic lab=bbf1b}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l242 sig_type=std_logic lab=g4b}
C {devices/lab_pin.sym} 180 1440 0 0 {name=l243 sig_type=std_logic lab=vcpb}
C {devices/lab_pin.sym} 220 1440 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1440 0 0 {name=BBBC2 l=0.3u w=6.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1410 0 0 {name=l245 sig_type=std_logic lab=bbf2b}
C {devices/lab_pin.sym} 440 1470 0 0 {name=l246 sig_type=std_logic lab=bbdb}
C {devices/lab_pin.sym} 400 1440 0 0 {name=l247 sig_type=std_logic lab=vcpb}
C {devices/lab_pin.sym} 440 1440 0 0 {name=l248 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1440 0 0 {name=BBBM1 l=0.5u w=1.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1410 0 0 {name=l249 sig_type=std_logic lab=g4b}
C {devices/lab_pin.sym} 660 1470 0 0 {name=l250 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1440 0 0 {name=l251 sig_type=std_logic lab=bbdb}
C {devices/lab_pin.sym} 660 1440 0 0 {name=l252 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 1440 0 0 {name=BBBM2 l=0.5u w=1.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 880 1410 0 0 {name=l253 sig_type=std_logic lab=bbdb}
C {devices/lab_pin.sym} 880 1470 0 0 {name=l254 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 1440 0 0 {name=l255 sig_type=std_logic lab=bbdb}
C {devices/lab_pin.sym} 880 1440 0 0 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 1440 0 0 {name=CCP model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1410 0 0 {name=l257 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1080 1470 0 0 {name=l258 sig_type=std_logic lab=cmfb}
C {sg13g2_pr/cap_cmim.sym} 1300 1440 0 0 {name=CSP model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1410 0 0 {name=l259 sig_type=std_logic lab=cstp}
C {devices/lab_pin.sym} 1300 1470 0 0 {name=l260 sig_type=std_logic lab=csbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 1440 0 0 {name=SN1P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 1410 0 0 {name=l261 sig_type=std_logic lab=cstp}
C {devices/lab_pin.sym} 1540 1470 0 0 {name=l262 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1500 1440 0 0 {name=l263 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1540 1440 0 0 {name=l264 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 1440 0 0 {name=SP1P l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1760 1410 0 0 {name=l265 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1760 1470 0 0 {name=l266 sig_type=std_logic lab=cstp}
C {devices/lab_pin.sym} 1720 1440 0 0 {name=l267 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 1760 1440 0 0 {name=l268 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 1440 0 0 {name=SN2P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 1410 0 0 {name=l269 sig_type=std_logic lab=csbp}
C {devices/lab_pin.sym} 1980 1470 0 0 {name=l270 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1940 1440 0 0 {name=l271 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1980 1440 0 0 {name=l272 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 1440 0 0 {name=SP2P l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2200 1410 0 0 {name=l273 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2200 1470 0 0 {name=l274 sig_type=std_logic lab=csbp}
C {devices/lab_pin.sym} 2160 1440 0 0 {name=l275 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 2200 1440 0 0 {name=l276 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1680 0 0 {name=SN3P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1650 0 0 {name=l277 sig_type=std_logic lab=cstp}
C {devices/lab_pin.sym} 220 1710 0 0 {name=l278 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 180 1680 0 0 {name=l279 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 220 1680 0 0 {name=l280 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1680 0 0 {name=SP3P l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1650 0 0 {name=l281 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 440 1710 0 0 {name=l282 sig_type=std_logic lab=cstp}
C {devices/lab_pin.sym} 400 1680 0 0 {name=l283 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 440 1680 0 0 {name=l284 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1680 0 0 {name=SN4P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1650 0 0 {name=l285 sig_type=std_logic lab=csbp}
C {devices/lab_pin.sym} 660 1710 0 0 {name=l286 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 620 1680 0 0 {name=l287 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 660 1680 0 0 {name=l288 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 1680 0 0 {name=SP4P l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 880 1650 0 0 {name=l289 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 880 1710 0 0 {name=l290 sig_type=std_logic lab=csbp}
C {devices/lab_pin.sym} 840 1680 0 0 {name=l291 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 880 1680 0 0 {name=l292 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1080 1680 0 0 {name=CCN model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1650 0 0 {name=l293 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1080 1710 0 0 {name=l294 sig_type=std_logic lab=cmfb}
C {sg13g2_pr/cap_cmim.sym} 1300 1680 0 0 {name=CSN model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1650 0 0 {name=l295 sig_type=std_logic lab=cstn}
C {devices/lab_pin.sym} 1300 1710 0 0 {name=l296 sig_type=std_logic lab=csbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 1680 0 0 {name=SN1N l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 1650 0 0 {name=l297 sig_type=std_logic lab=cstn}
C {devices/lab_pin.sym} 1540 1710 0 0 {name=l298 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1500 1680 0 0 {name=l299 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1540 1680 0 0 {name=l300 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 1680 0 0 {name=SP1N l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1760 1650 0 0 {name=l301 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1760 1710 0 0 {name=l302 sig_type=std_logic lab=cstn}
C {devices/lab_pin.sym} 1720 1680 0 0 {name=l303 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 1760 1680 0 0 {name=l304 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 1680 0 0 {name=SN2N l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 1650 0 0 {name=l305 sig_type=std_logic lab=csbn}
C {devices/lab_pin.sym} 1980 1710 0 0 {name=l306 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1940 1680 0 0 {name=l307 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1980 1680 0 0 {name=l308 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 1680 0 0 {name=SP2N l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2200 1650 0 0 {name=l309 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2200 1710 0 0 {name=l310 sig_type=std_logic lab=csbn}
C {devices/lab_pin.sym} 2160 1680 0 0 {name=l311 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 2200 1680 0 0 {name=l312 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1920 0 0 {name=SN3N l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1890 0 0 {name=l313 sig_type=std_logic lab=cstn}
C {devices/lab_pin.sym} 220 1950 0 0 {name=l314 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 180 1920 0 0 {name=l315 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 220 1920 0 0 {name=l316 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1920 0 0 {name=SP3N l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1890 0 0 {name=l317 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 440 1950 0 0 {name=l318 sig_type=std_logic lab=cstn}
C {devices/lab_pin.sym} 400 1920 0 0 {name=l319 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 440 1920 0 0 {name=l320 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1920 0 0 {name=SN4N l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1890 0 0 {name=l321 sig_type=std_logic lab=csbn}
C {devices/lab_pin.sym} 660 1950 0 0 {name=l322 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 620 1920 0 0 {name=l323 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 660 1920 0 0 {name=l324 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 1920 0 0 {name=SP4N l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 880 1890 0 0 {name=l325 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 880 1950 0 0 {name=l326 sig_type=std_logic lab=csbn}
C {devices/lab_pin.sym} 840 1920 0 0 {name=l327 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 880 1920 0 0 {name=l328 sig_type=std_logic lab=vdd}
T {core OTA: folded cascode, NMOS input, gain-boosted cascodes, SC CMFB (make_ota.py, sizes.yaml)} -400 -120 0 0 0.4 0.4 {}
