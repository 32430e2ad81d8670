set corner $::env(MISSCA_CORNER)
set results $::env(MISSCA_RESULTS)
set reports $::env(MISSCA_REPORTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

set library [dict get {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
    typ  sg13g2_stdcell_typ_1p20V_25C.lib
} $corner]

# wire resistance and capacitance 11% above nominal at the slow corner and below it at the fast one
set wire_scale [dict get {slow 1.11 fast 0.89 typ 1.0} $corner]

# one corner loaded
read_liberty $platform/lib/$library
read_db $results/6_final.odb

# parasitics from the routed layout
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
adjust_rc -res_factor $wire_scale -cc_factor $wire_scale -gndc_factor $wire_scale
write_spef $reports/$corner.spef
read_spef $reports/$corner.spef

set ::clock_tree_built 1
read_sdc $::env(MISSCA_ROOT)/flow/constraint.sdc
set_timing_derate -early 0.95
set_timing_derate -late 1.05
sta::set_recovery_removal_checks_enabled 1

# timing
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3 > $reports/$corner.setup.rpt
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3 > $reports/$corner.hold.rpt
check_setup -verbose > $reports/$corner.check.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $reports/$corner.check.rpt
report_worst_slack -max -digits 4 > $reports/$corner.slack.rpt
report_worst_slack -min -digits 4 >> $reports/$corner.slack.rpt

if {$corner ne "typ"} {
    exit
}

# layout checks and size, once
set antenna_nets [check_antennas -report_file $reports/antenna_nets.rpt]
set report [open $reports/antenna.rpt w]
puts $report "antenna net violations $antenna_nets"
close $report
tee -quiet -file $reports/area.rpt {report_design_area}
tee -quiet -file $reports/cells.rpt {report_cell_usage -verbose}

# power over one row of 1752 counts: the count runs through 1472 of them, gray bit k toggling once
# every 2^(k+1) counts (the top bit every 2^10) and binary bit k once every 2^k; the comparator rises
# once in each of the two conversions, and each captured bit changes on average once a row;
# other inputs switch twice a row
set row_counts 1752
set counting [expr 1472.0 / $row_counts]
create_clock -name cmp -period [expr 10.0 * $row_counts / 2] [get_ports cmp]
create_clock -name opening -period [expr 10.0 * $row_counts / 2] [get_pins rows.opening*/Q]
set_propagated_clock [all_clocks]
set_power_activity -input -activity [expr 2.0 / $row_counts] -clock [get_clocks clock]

# synthesis merges the top gray bit with the top binary bit, which toggle alike
set count_bits {}
foreach cell [all_registers -cells -clock [get_clocks clock]] {
    set name [get_full_name $cell]
    if {[regexp {(^|\.)(gray|binary)\\?\[(\d+)\\?\]} $name -> - kind bit]} {
        set period [expr {$kind eq "gray" && $bit < 10 ? 2 << $bit : 1 << $bit}]
        set_power_activity -pins [get_pins -of_objects $cell -filter "direction == output"] \
            -activity [expr $counting / $period] -clock [get_clocks clock]
        if {$kind eq "gray" || $bit == 10} {
            lappend count_bits $bit
        }
    }
}
# the sequencer's controls change a few times a row, at the edges of its phases; left to propagation, their
# activity came out near the count's and swamped the capture figure. Synthesis merges window into count_enable
# and ramp_reset into count_load
set controls {}
foreach cell [all_registers -cells -clock [get_clocks clock]] {
    if {[regexp {^rows\.(az|plate_supply_n|plate_reference_n|ramp_reset|preset|clear_n|count_enable|count_load|phase|window|opening|readout|row_done)\$} [get_full_name $cell] -> control]} {
        set_power_activity -pins [get_pins -of_objects $cell -filter "direction == output"] \
            -activity [expr 2.0 / $row_counts] -clock [get_clocks clock]
        lappend controls $control
    }
}
foreach control {clear_n phase count_enable opening} {
    if {[lsearch -exact $controls $control] < 0} {
        puts stderr "no sequencer register $control among [lsort $controls]"
        exit 1
    }
}
if {[llength [lsort -unique $count_bits]] != 11} {
    puts stderr "gray count registers found for bits [lsort -integer -unique $count_bits], not 0 to 10"
    exit 1
}

# the column's capture logic: its registers, with the opened_high flag on the opening clock, and the cells in their
# data fan-in short of other registers
set capture [concat [all_registers -cells -clock [get_clocks cmp]] [all_registers -cells -clock [get_clocks opening]]]
set capture_data [concat [all_registers -data_pins -clock [get_clocks cmp]] \
                      [all_registers -data_pins -clock [get_clocks opening]]]
set registers {}
foreach cell [all_registers -cells] {
    dict set registers [get_full_name $cell] 1
}
set capture_logic $capture
# the flag's fan-in reaches the cmp port, which stands for the top instance and is no cell of the column
foreach cell [get_fanin -to $capture_data -only_cells -flat] {
    if {![dict exists $registers [get_full_name $cell]]
        && [llength [get_lib_cells -quiet */[get_property $cell ref_name]]]} {
        lappend capture_logic $cell
    }
}
set capture_area 0.0
foreach cell $capture_logic {
    set capture_area [expr $capture_area + [get_property [get_lib_cells */[get_property $cell ref_name]] area]]
}
set report [open $reports/capture.rpt w]
puts $report "capture registers [llength $capture]"
puts $report "capture cells [llength $capture_logic]"
puts $report "capture area $capture_area"
close $report

set_power_activity -pins [get_pins -of_objects $capture -filter "direction == output"] \
    -activity [expr 1.0 / $row_counts] -clock [get_clocks clock]
report_power -digits 6 > $reports/power.rpt
report_power -instances $capture_logic -digits 6 > $reports/capture_power.rpt
report_power -instances $capture -digits 6 > $reports/capture_registers_power.rpt
