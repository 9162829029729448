* rail leakage of the cells with no logic
Vtap tap 0 {vdd}
xtap tap 0 TAP
Vfill1 fill1 0 {vdd}
xfill1 fill1 0 FILL1
Vfill2 fill2 0 {vdd}
xfill2 fill2 0 FILL2
Vfill4 fill4 0 {vdd}
xfill4 fill4 0 FILL4

.control
op
let tap_leakage_pa = -i(vtap) * 1e12
let fill1_leakage_pa = -i(vfill1) * 1e12
let fill2_leakage_pa = -i(vfill2) * 1e12
let fill4_leakage_pa = -i(vfill4) * 1e12
print tap_leakage_pa fill1_leakage_pa fill2_leakage_pa fill4_leakage_pa
.endc
.end
