* case 1: fallen-node hold after the spacer, tt, 1.20 V, 125 C, outside our corners
.lib cornerMOSlv.lib mos_tt
.include csa_sum.inc
.temp 125
.param vdd = 1.2
.param tstop = 40u
.include case1.inc
.end
