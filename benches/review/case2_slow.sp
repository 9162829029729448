* case 2: DONE against the loaded result rail, slow_1p08V_125C
.lib cornerMOSlv.lib mos_ss
.include csa_sum.inc
.temp 125
.param vdd = 1.08
.include case2.inc
.end
