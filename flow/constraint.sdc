set period 10.0
set io_delay [expr 0.2 * $period]

create_clock -name clock -period $period [get_ports clock]

# the capture registers are clocked by the column's comparator edge; one count is taken as the
# shortest time between two edges, so that the registers' own enable paths are timed
create_clock -name cmp -period $period [get_ports cmp]

# the sequencer's opening register pulses through the first count of each window and clocks the column's
# opened_high flag on its fall, a whole count after its rise. Before synthesis names the register there is no
# pin, and an unclocked flag then fails check_setup
set opening [get_pins -quiet rows.opening*/Q]
if {[llength $opening]} {
    create_generated_clock -name opening -source [get_ports clock] -edges {1 3 5} $opening
}

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_max_fanout 8 [current_design]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set asynchronous [get_ports -quiet {cmp_bottom cmp_top}]
set synchronous {}
foreach port [all_inputs -no_clocks] {
    if {[lsearch -exact {cmp_bottom cmp_top} [get_full_name $port]] < 0} {
        lappend synchronous $port
    }
}

set_input_delay $io_delay -clock clock $synchronous
set_output_delay $io_delay -clock clock [all_outputs]

# the comparator edge samples the registered gray count at any moment of a count: the sample resolves to one
# of two neighbouring counts only while every bit arrives within half a count of the others, so the crossing
# is bounded in both directions instead of being cut; hold has no meaning across it
set_max_delay -ignore_clock_latency [expr $period / 2] -from [get_clocks clock] -to [get_clocks cmp]
set_max_delay -ignore_clock_latency $period -from [get_clocks cmp] -to [get_clocks clock]
set_false_path -hold -from [get_clocks clock] -to [get_clocks cmp]
set_false_path -hold -from [get_clocks cmp] -to [get_clocks clock]

# the flag samples the comparator's level as opening falls, asynchronously, and is read only at the readout
if {[llength $opening]} {
    set_max_delay -ignore_clock_latency $period -from [get_clocks cmp] -to [get_clocks opening]
    set_false_path -hold -from [get_clocks cmp] -to [get_clocks opening]
}

# the reference columns' edges are asynchronous and enter through synchronisers; the input delay only
# gives them an arrival for the bound
if {[llength $asynchronous]} {
    set_input_delay 0 -clock clock $asynchronous
    set_max_delay $period -from $asynchronous
    set_false_path -hold -from $asynchronous
}
