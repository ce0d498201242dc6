* corner ss_lv: MOS mos_ss, cap cap_wcs, 125 C, 1.14 V
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.temp 125
.param vdd=1.14
