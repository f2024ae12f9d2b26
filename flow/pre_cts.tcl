# ==============================================================================
# pre_cts.tcl   Clock tree of the logic, placed by hand
# ==============================================================================

# The clock tree is built here and the tree builder is given no net, because
# the shape of the tree sets both the control window and the clock power.
#
#   in[0]           slot count, reset and output gates, and the root buffer
#   root buffer     the six other gates
#   control gates   one buffer for every eight control registers or fewer
#   capture gates   one buffer for every eight capture registers or fewer
#   other gates     their registers directly
#
# The slot count is clocked ahead of the gates, so that it reaches their
# enables within the period at the slow corner. The reset gate sits there
# too, so that the release reaches the count in time, and so does the output
# gate, so that DOUT and DVALID leave early enough for the host. The buffers
# behind the control gates give all 24 control registers the same sharp edge.

proc clock_loads {net} {
    return [get_pins -of_objects $net -filter "direction == input"]
}

# Mean position of the cells of the pins, in microns
proc centre {pins} {
    set micron [[ord::get_db_block] getDbUnitsPerMicron]
    set x 0.0
    set y 0.0
    foreach pin $pins {
        lassign [[sta::sta_to_db_inst [get_cells -of_objects $pin]] getLocation] inst_x inst_y
        set x [expr {$x + $inst_x}]
        set y [expr {$y + $inst_y}]
    }
    set count [llength $pins]
    return [list [expr {$x / $count / $micron}] [expr {$y / $count / $micron}]]
}

proc gate_net {gate} {
    return [get_nets -of_objects [get_pins "sequencer.$gate.gate_cell/GCLK"]]
}

# Loads of a gate in groups of eight or fewer, of nearly equal size, split
# in order of x position
proc split_loads {pins} {
    set count [llength $pins]
    set groups [expr {($count + 7) / 8}]
    set placed {}
    foreach pin $pins {
        lappend placed [list [lindex [centre [list $pin]] 0] $pin]
    }
    set placed [lsort -real -index 0 $placed]
    set result {}
    for {set group 0} {$group < $groups} {incr group} {
        set first [expr {$group * $count / $groups}]
        set last  [expr {($group + 1) * $count / $groups - 1}]
        set members {}
        foreach entry [lrange $placed $first $last] {
            lappend members [lindex $entry 1]
        }
        lappend result $members
    }
    return $result
}

# ------------------------------------------------------------------------------
# Root
# ------------------------------------------------------------------------------

set clock_net [get_nets -of_objects [get_pins sequencer.reset_gate.gate_cell/CLK]]
set root_loads {}
foreach pin [clock_loads $clock_net] {
    if {[string match {sequencer.*_gate.gate_cell/CLK} [get_full_name $pin]]
            && [get_full_name $pin] ni {sequencer.reset_gate.gate_cell/CLK
                                        sequencer.output_gate.gate_cell/CLK}} {
        lappend root_loads $pin
    }
}
insert_buffer -net $clock_net -buffer_cell sg13g2_buf_4 -load_pins $root_loads \
    -buffer_name clock_root -net_name clock_root_net -location [centre $root_loads]
set skipped [list [get_full_name $clock_net] clock_root_net]

# ------------------------------------------------------------------------------
# Gated clocks
# ------------------------------------------------------------------------------

foreach gate {sampling_gate holding_gate comparator_gate fine_gate coarse_gate} {
    set net [gate_net $gate]
    set side 0
    foreach loads [split_loads [clock_loads $net]] {
        insert_buffer -net $net -buffer_cell sg13g2_buf_4 -load_pins $loads \
            -buffer_name ${gate}_buffer_$side -net_name ${gate}_net_$side -location [centre $loads]
        lappend skipped ${gate}_net_$side
        incr side
    }
    lappend skipped [get_full_name $net]
}

# Gates that drive their registers alone
foreach gate {reset_gate house_gate output_gate} {
    lappend skipped [get_full_name [gate_net $gate]]
}

puts "Clock nets built by hand: $skipped"
set_cts_config -skip_nets $skipped
