* corner ss: MOS mos_ss, cap cap_wcs, 125 C
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.temp 125
