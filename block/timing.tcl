# Worst path of the routed block at one corner.
# Run from the project's root: CORNER=typ_1p20V_25C sta -exit -no_init block/timing.tcl

set corner $::env(CORNER)
set out build/block

read_liberty build/lib/stageslice_$corner.lib
read_verilog $out/6_final.v
link_design divisor_select16
read_spef $out/6_final.spef
read_sdc block/divisor_select16.sdc

report_checks -path_delay max -group_path_count 1 -digits 4 \
    -fields {capacitance slew input_pins fanout}
report_check_types -max_slew -max_capacitance -violators
