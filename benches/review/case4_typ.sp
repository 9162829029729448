* case 4: droop after PRE rises with operands valid against the ring order, typ_1p20V_25C
.lib cornerMOSlv.lib mos_tt
.include csa_sum.inc
.temp 25
.param vdd = 1.2
.param tr = 0.1n

Vdd vdd 0 {vdd}

* SWITCHING POINTS
Vsweep sweep 0 0
xinv sweep swept_inv vdd 0 INV
xnand sweep sweep swept_nand vdd 0 NAND2

* ORDER A: PRE RISES WITH OPERANDS VALID
* Word one is S = 1, C = 1, D = 0 (XF falls), word two S = 1, C = 1, D = 1,
* so XF must hold while S and C open it onto m1 and d0.
Vpca pca 0 pwl(0 0 1n 0 {1n+tr} {vdd} 4n {vdd} {4n+tr} 0 6n 0 {6n+tr} {vdd})
Vsta sta 0 pwl(0 0 2n 0 {2n+tr} {vdd} 5n {vdd} {5n+tr} 0 7n 0 {7n+tr} {vdd})
Vcta cta 0 pwl(0 0 2n 0 {2n+tr} {vdd} 5n {vdd} {5n+tr} 0 7n 0 {7n+tr} {vdd})
Vdfa dfa 0 pwl(0 0 2n 0 {2n+tr} {vdd} 5n {vdd} {5n+tr} 0)
Vdta dta 0 pwl(0 0 9.8n 0 {9.8n+tr} {vdd})
xa sta 0 cta 0 dta dfa pca xta xfa foota yta yfa donea vdd 0 CSA_SUM_CORE

* ORDER B: SPACER, THEN A PRE PULSE
Vpcb pcb 0 pwl(0 0 1n 0 {1n+tr} {vdd} 5n {vdd} {5n+tr} 0 6n 0 {6n+tr} {vdd})
Vstb stb 0 pwl(0 0 2n 0 {2n+tr} {vdd} 4n {vdd} {4n+tr} 0 7n 0 {7n+tr} {vdd})
Vctb ctb 0 pwl(0 0 2n 0 {2n+tr} {vdd} 4n {vdd} {4n+tr} 0 7n 0 {7n+tr} {vdd})
Vdfb dfb 0 pwl(0 0 2n 0 {2n+tr} {vdd} 4n {vdd} {4n+tr} 0)
Vdtb dtb 0 pwl(0 0 9.8n 0 {9.8n+tr} {vdd})
xb stb 0 ctb 0 dtb dfb pcb xtb xfb footb ytb yfb doneb vdd 0 CSA_SUM_CORE

.control
set num_threads = 1
set noinit
dc Vsweep 0 1.2 0.0005
meas dc vm_inv when v(swept_inv)=v(sweep)
meas dc vm_nand when v(swept_nand)=v(sweep)

tran 2p 12n

* INNER NODES BEFORE WORD TWO
meas tran a_m1 find v(xa.m1) at=6.95n
meas tran a_d0 find v(xa.d0) at=6.95n
meas tran a_m0 find v(xa.m0) at=6.95n
meas tran a_d1 find v(xa.d1) at=6.95n
meas tran a_foot find v(foota) at=6.95n
meas tran b_m1 find v(xb.m1) at=6.95n
meas tran b_d0 find v(xb.d0) at=6.95n
meas tran b_m0 find v(xb.m0) at=6.95n
meas tran b_d1 find v(xb.d1) at=6.95n
meas tran b_foot find v(footb) at=6.95n

* WORD TWO
meas tran a_xf_min min v(xfa) from=7n to=12n
meas tran b_xf_min min v(xfb) from=7n to=12n
meas tran a_done_delay trig v(dta) val=0.6 rise=1 targ v(donea) val=0.6 rise=2
meas tran b_done_delay trig v(dtb) val=0.6 rise=1 targ v(doneb) val=0.6 rise=2
meas tran a_yt find v(yta) at=12n
meas tran a_yf find v(yfa) at=12n
meas tran b_yt find v(ytb) at=12n
meas tran b_yf find v(yfb) at=12n
let a_droop = 1.2 - a_xf_min
let b_droop = 1.2 - b_xf_min
print a_droop b_droop
.endc
.end
