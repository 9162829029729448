* CSA_CARRY_X1: hold, DONE after the rails, charge-sharing droop
.param vdd=1.2
.param tr=0.1n
.param tspacer=12n
.param thold=100u
.param cload=23.4f
.csparam vdd = {vdd}
.csparam tspacer = {tspacer}
.csparam tstop = {tspacer+tr+thold}

Vvdd vdd 0 {vdd}

* SWITCHING POINTS
* Stand-ins with the cell's own sizes: the output inverter, and the
* completion NAND2 with XT on the device next to DONE
Vsweep sweep 0 0
xinv_n inv_out sweep 0 0 sg13_lv_nmos w=0.68u l=0.13u ng=1 m=1
xinv_p inv_out sweep vdd vdd sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
xnand_nt nand_out sweep nand_mid 0 sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
xnand_nf nand_mid sweep 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
xnand_pt nand_out sweep vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
xnand_pf nand_out sweep vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1

* RING
* Word one at 2 ns with D at 3 ns, the spacer at 5 ns, precharge from 6 to
* 8 ns, word two at 9 ns with D at 10 ns, then the spacer at 12 ns with
* PC_N held high to the end
Vpc pc_n 0 pwl(0 0 1n 0 {1n+tr} {vdd} 6n {vdd} {6n+tr} 0 8n 0 {8n+tr} {vdd})
Vboth both 0 pwl(0 0 2n 0 {2n+tr} {vdd} 5n {vdd} {5n+tr} 0 9n 0 {9n+tr} {vdd} {tspacer} {vdd} {tspacer+tr} 0)
Vearly1 early1 0 pwl(0 0 2n 0 {2n+tr} {vdd} 5n {vdd} {5n+tr} 0)
Vearly2 early2 0 pwl(0 0 9n 0 {9n+tr} {vdd} {tspacer} {vdd} {tspacer+tr} 0)
Vlate1 late1 0 pwl(0 0 3n 0 {3n+tr} {vdd} 5n {vdd} {5n+tr} 0)
Vlate2 late2 0 pwl(0 0 10n 0 {10n+tr} {vdd} {tspacer} {vdd} {tspacer+tr} 0)

* XF CASE
* Word one S=0 C=0 D=0 raises Y_F and leaves M1, M0 and D0 low. Word two
* S=0 C=1 D=1 opens XF onto them a nanosecond before D_T drops XT, which
* is then held.
xdut_f 0 both early2 early1 late2 late1 pc_n yt_f yf_f done_f vdd 0 CSA_CARRY_X1
Cyt_f yt_f 0 {cload}
Cyf_f yf_f 0 {cload}
xnand_f done_f vdd vdd vdd nand4_f vdd 0 NAND4_X1
xnor_f nand4_f 0 0 0 ready_f vdd 0 NOR4_X1
xnext_f ready_f next_f vdd 0 INV_X1

* XT CASE
* The mirror: word one S=1 C=1 D=1 raises Y_T, and word two S=1 C=0 D=0
* opens XT onto M2, M1 and D1 before D_F drops XF.
xdut_t both 0 early1 early2 late1 late2 pc_n yt_t yf_t done_t vdd 0 CSA_CARRY_X1
Cyt_t yt_t 0 {cload}
Cyf_t yf_t 0 {cload}
xnand_t done_t vdd vdd vdd nand4_t vdd 0 NAND4_X1
xnor_t nand4_t 0 0 0 ready_t vdd 0 NOR4_X1
xnext_t ready_t next_t vdd 0 INV_X1

.control
set num_threads=1
let half = vdd / 2

* The log's "name = number" lines are the bench's figures, so the
* measures that only feed them print nowhere. A measure that fails leaves
* its name undefined, and the let that reads it is then an ngspice error.

* SWITCHING POINTS
dc vsweep 0 $&vdd 5m
meas dc vm_inv_v when v(inv_out)=v(sweep)
meas dc vm_nand_v when v(nand_out)=v(sweep)
let vm_low = (vm_inv_v + vm_nand_v - abs(vm_inv_v - vm_nand_v)) / 2
let vm_high = (vm_inv_v + vm_nand_v + abs(vm_inv_v - vm_nand_v)) / 2
set vm_low = "$&vm_low"
set vm_high = "$&vm_high"

* DONE AFTER THE RAILS AND DROOP
tran 10p 12n 0 10p
meas tran rail_rise_f when v(yf_f)=$&half rise=1 > /dev/null
meas tran ready_rise_f when v(ready_f)=$&half rise=1 > /dev/null
meas tran rail_fall_f when v(yf_f)=$&half fall=1 > /dev/null
meas tran ready_fall_f when v(ready_f)=$&half fall=1 > /dev/null
meas tran rail_rise_t when v(yt_t)=$&half rise=1 > /dev/null
meas tran ready_rise_t when v(ready_t)=$&half rise=1 > /dev/null
meas tran rail_fall_t when v(yt_t)=$&half fall=1 > /dev/null
meas tran ready_fall_t when v(ready_t)=$&half fall=1 > /dev/null
meas tran low_f min v(xdut_f.xf) from=9n to=12n > /dev/null
meas tran low_t min v(xdut_t.xt) from=9n to=12n > /dev/null
let rise_f = ready_rise_f - rail_rise_f
let rise_t = ready_rise_t - rail_rise_t
let fall_f = ready_fall_f - rail_fall_f
let fall_t = ready_fall_t - rail_fall_t
let done_after_rail_rise_ps = 1e12 * (rise_f + rise_t - abs(rise_f - rise_t)) / 2
let done_after_rail_fall_ps = 1e12 * (fall_f + fall_t - abs(fall_f - fall_t)) / 2
let droop_v = (low_f + low_t - abs(low_f - low_t)) / 2
let droop_margin_mv = 1e3 * (droop_v - $vm_high)
print done_after_rail_rise_ps done_after_rail_fall_ps droop_margin_mv droop_v

* HOLD
* Nothing switches after the spacer, so the step may grow to a
* five-hundredth of the run. With such steps the trapezoidal rule rings by
* tens of uV on the held node, against a level of a few uV, so this run
* takes Gear's.
option method=gear
let tmax = tstop / 500
let tafter = tspacer + 1.1e-9
set tafter = "$&tafter"
tran 10p $&tstop 0 $&tmax
meas tran high_f max v(xdut_f.xt) from=$tafter to=$&tstop > /dev/null
meas tran high_t max v(xdut_t.xf) from=$tafter to=$&tstop > /dev/null
let hold_v = (high_f + high_t + abs(high_f - high_t)) / 2
let hold_margin_mv = 1e3 * ($vm_low - hold_v)

print hold_margin_mv hold_v
.endc
.end
