* corner tt: MOS mos_tt, cap cap_typ, 27 C
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
