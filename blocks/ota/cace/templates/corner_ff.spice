* corner ff: MOS mos_ff, cap cap_bcs, -40 C, 1.2 V
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.temp -40
.param vdd=1.2
