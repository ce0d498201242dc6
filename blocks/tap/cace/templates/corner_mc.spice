* corner mc: MOS mos_tt_mismatch, cap cap_typ_mismatch, 27 C
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.temp 27
