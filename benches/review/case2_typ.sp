* case 2: DONE against the loaded result rail, typ_1p20V_25C
.lib cornerMOSlv.lib mos_tt
.include csa_sum.inc
.temp 25
.param vdd = 1.2
.include case2.inc
.end
