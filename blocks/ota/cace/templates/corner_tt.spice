* corner tt: MOS mos_tt, cap cap_typ, 27 C, 1.2 V
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
