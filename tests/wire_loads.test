# wire loads live at the levels above the leaves: a drawn leaf's schematic
# carries none of its own, and every net between two leaves has one

namespace eval wire_loads {}

proc wire_loads::text_of {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc wire_loads::capacitors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+\S+} $line -> a b]} {
            lappend found [list $a $b]
        }
    }
    return $found
}

test leaves_carry_no_wire_load {no leaf netlist holds an ideal capacitor} -body {
    set found {}
    foreach cell {fw_bias fw_input_stage fw_output_stage fw_feedback} {
        set text [wire_loads::text_of [file join $::root build netlist $cell.spice]]
        foreach pair [wire_loads::capacitors $text] {lappend found "$cell: $pair"}
    }
    set found
} -result {}

test levels_load_every_wire {each net between two leaves has its load at the level above} -body {
    set missing {}
    foreach {file nets} {
        fw_amplifier.spice {VBP VBPC VBNC VBN VABP VABN GP GN AMP_OUT}
        fw_tia.spice {IN VCM OUT RANGE}
    } {
        set loaded [lmap pair [wire_loads::capacitors [wire_loads::text_of [file join $::root spice $file]]] {
            lindex $pair 0
        }]
        foreach net $nets {
            if {$net ni $loaded} {lappend missing "$file: $net"}
        }
    }
    set missing
} -result {}
