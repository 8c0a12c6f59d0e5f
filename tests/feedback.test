# RF_HI and RF_LO as netlisted from the schematic, against the replicas that
# the testbenches use for each resistor's own current

# SPICE lines with their + continuations joined
proc spice_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# a value that a line gives as NAME=value, case ignored
proc setting {line name} {
    if {![regexp -nocase "\\m$name=(\\S+)" $line -> value]} {
        error "no $name in: $line"
    }
    return $value
}

# The res_high_po strips that join two nodes in series, walked from the first
# node, which no other strip may touch, to the second: a list of {width length}.
# A branch or a break fails.
proc strip_chain {text from to} {
    set strips {}
    foreach line [spice_lines $text] {
        if {[regexp -nocase {^x\S+\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_high_po\M} $line -> a b]} {
            lappend strips [list $a $b [setting $line w] [setting $line l]]
        }
    }
    set node $from
    set chain {}
    set used {}
    while {$node ne $to} {
        set next {}
        foreach strip $strips index [lsearch -all $strips *] {
            lassign $strip a b width length
            if {$index in $used || ($a ne $node && $b ne $node)} {
                continue
            }
            lappend next [list $index [expr {$a eq $node ? $b : $a}] $width $length]
        }
        if {[llength $next] != 1} {
            error "[llength $next] strips leave $node on the way from $from to $to"
        }
        lassign [lindex $next 0] index node width length
        lappend used $index
        lappend chain [list $width $length]
    }
    return $chain
}

# A testbench's replica: its strips from PREFIX1 on, each of width
# {strip_width} and length {strip_length} as the deck sets them.
proc replica_chain {text prefix} {
    set parameters {}
    foreach line [spice_lines $text] {
        if {[regexp -nocase {^\.param\s+(strip_width|strip_length)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set parameters [string tolower $name] $value
        }
    }
    foreach name {strip_width strip_length} {
        if {![dict exists $parameters $name] || ![string is double -strict [dict get $parameters $name]]} {
            error "no number for $name"
        }
    }
    set chain {}
    foreach line [spice_lines $text] {
        if {![regexp -nocase "^x${prefix}\\d+\\s" $line]} {
            continue
        }
        if {![regexp -nocase {sky130_fd_pr__res_high_po\M} $line] ||
                [setting $line w] ne "{strip_width}" || [setting $line l] ne "{strip_length}"} {
            error "not a strip of the replica: $line"
        }
        lappend chain [list [dict get $parameters strip_width] [dict get $parameters strip_length]]
    }
    return $chain
}

# 1 when two chains have the same count of strips of the same size
proc same_strips {drawn replica} {
    if {[llength $drawn] != [llength $replica]} {
        error "[llength $drawn] strips against [llength $replica] in the replica"
    }
    foreach strip $drawn copy $replica {
        foreach value $strip other $copy name {W L} {
            if {abs($value - $other) > 1e-9} {
                error "a strip of $name = $value against $other in the replica"
            }
        }
    }
    return 1
}

proc read_text {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set netlist_path [file join $root build netlist fw_feedback.spice]
set benches [list [file join $root benches field_mill.spice] \
    [file join $root benches characterisation range_pin.spice]]

# the product against its testbenches

test netlist_strips {RF_HI is 20 and RF_LO 2 equal strips of 0.35 um} -body {
    set text [read_text $netlist_path]
    set high [strip_chain $text NH IN]
    set low [strip_chain $text NL IN]
    list [llength $high] [llength $low] [lsort -unique [concat $high $low]]
} -result {20 2 {{0.35 200.05}}}

test replicas_match_the_netlist {every testbench's replica has the schematic's strips} -body {
    set text [read_text $netlist_path]
    set result {}
    foreach bench $benches {
        set deck [read_text $bench]
        lappend result [same_strips [strip_chain $text NH IN] [replica_chain $deck replica_hi]] \
            [same_strips [strip_chain $text NL IN] [replica_chain $deck replica_lo]]
    }
    set result
} -result {1 1 1 1}

# known cases

set three "XR1 IN n1 VSS sky130_fd_pr__res_high_po W=0.35 L=200.05 mult=1 m=1
XR2 n1 n2 VSS sky130_fd_pr__res_high_po
+ W=0.35 L=200.05 mult=1 m=1
XR3 NH n2 VSS sky130_fd_pr__res_high_po W=0.35 L=200.05 mult=1 m=1
XRX IN NL VSS sky130_fd_pr__res_high_po W=0.35 L=100 mult=1 m=1
XM1 n1 G VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1"

set deck ".param strip_width=0.35
.param strip_length=200.05
xreplica_hi1 a b 0 sky130_fd_pr__res_high_po w={strip_width} l={strip_length}
xreplica_hi2 b c 0 sky130_fd_pr__res_high_po w={strip_width} l={strip_length}
xreplica_hi3 c d 0 sky130_fd_pr__res_high_po w={strip_width} l={strip_length}
xreplica_lo1 a e 0 sky130_fd_pr__res_high_po w={strip_width} l={strip_length}"

test chain_known {a chain of three is walked to IN, its neighbour left out} -body {
    list [strip_chain $three NH IN] [strip_chain $three NL IN]
} -result {{{0.35 200.05} {0.35 200.05} {0.35 200.05}} {{0.35 100}}}

test shared_end_fails {a walk that starts on a node of both chains fails} -body {
    strip_chain $three IN NH
} -returnCodes error -result {2 strips leave IN on the way from IN to NH}

test chain_matches_replica {three strips against a replica of three} -body {
    list [same_strips [strip_chain $three NH IN] [replica_chain $deck replica_hi]] \
        [llength [replica_chain $deck replica_lo]]
} -result {1 1}

test wrong_count_fails {a replica one strip short fails, in either order} -body {
    set short [string map {"xreplica_hi3 c d" "* xreplica_hi3 c d"} $deck]
    list [catch {same_strips [strip_chain $three NH IN] [replica_chain $short replica_hi]} message] $message \
        [catch {same_strips [replica_chain $short replica_hi] [strip_chain $three NH IN]} message] $message
} -result {1 {3 strips against 2 in the replica} 1 {2 strips against 3 in the replica}}

test wrong_length_fails {a replica of another strip length fails} -body {
    set long [string map {strip_length=200.05 strip_length=201} $deck]
    same_strips [strip_chain $three NH IN] [replica_chain $long replica_hi]
} -returnCodes error -result {a strip of L = 200.05 against 201 in the replica}

test wrong_width_fails {a drawn strip of another width fails} -body {
    set wide [string map {"XR2 n1 n2 VSS sky130_fd_pr__res_high_po\n+ W=0.35" "XR2 n1 n2 VSS sky130_fd_pr__res_high_po\n+ W=0.69"} $three]
    same_strips [strip_chain $wide NH IN] [replica_chain $deck replica_hi]
} -returnCodes error -result {a strip of W = 0.69 against 0.35 in the replica}

test broken_chain_fails {a chain with a break or a branch fails} -body {
    set broken [string map {"XR3 NH n2" "XR3 NH n3"} $three]
    set branched "$three\nXR4 n1 n5 VSS sky130_fd_pr__res_high_po W=0.35 L=200.05"
    list [catch {strip_chain $broken NH IN} message] $message \
        [catch {strip_chain $branched NH IN} message] $message
} -result {1 {0 strips leave n3 on the way from NH to IN} 1 {2 strips leave n1 on the way from NH to IN}}

test replica_not_parametric_fails {a replica strip with its own size, or no parameter, fails} -body {
    set fixed [string map {"xreplica_hi2 b c 0 sky130_fd_pr__res_high_po w={strip_width}" "xreplica_hi2 b c 0 sky130_fd_pr__res_high_po w=0.35"} $deck]
    set bare [string map {".param strip_length=200.05" ""} $deck]
    list [catch {replica_chain $fixed replica_hi} message] [string match "not a strip of the replica: *" $message] \
        [catch {replica_chain $bare replica_hi} message] $message
} -result {1 1 1 {no number for strip_length}}

test missing_netlist_fails {a netlist that was never written fails} -body {
    read_text [file join $root build netlist no_such_cell.spice]
} -returnCodes error -match glob -result {no file *}
