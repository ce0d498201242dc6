* corner mc: MOS mos_tt_mismatch, cap cap_typ_mismatch, 27 C, 1.2 V
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.temp 27
.param vdd=1.2
