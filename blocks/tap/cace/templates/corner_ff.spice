* corner ff: MOS mos_ff, cap cap_bcs, -40 C
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.temp -40
