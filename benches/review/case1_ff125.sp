* case 1: fallen-node hold after the spacer, ff, 1.32 V, 125 C, outside our corners
.lib cornerMOSlv.lib mos_ff
.include csa_sum.inc
.temp 125
.param vdd = 1.32
.param tstop = 5u
.include case1.inc
.end
