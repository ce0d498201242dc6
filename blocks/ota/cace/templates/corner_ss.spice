* corner ss: MOS mos_ss, cap cap_wcs, 125 C, 1.2 V
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.temp 125
.param vdd=1.2
