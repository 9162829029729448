* case 1: fallen-node hold after the spacer, typ_1p20V_25C
.lib cornerMOSlv.lib mos_tt
.include csa_sum.inc
.temp 25
.param vdd = 1.2
.param tstop = 1m
.include case1.inc
.end
