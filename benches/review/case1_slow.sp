* case 1: fallen-node hold after the spacer, slow_1p08V_125C
.lib cornerMOSlv.lib mos_ss
.include csa_sum.inc
.temp 125
.param vdd = 1.08
.param tstop = 200u
.include case1.inc
.end
