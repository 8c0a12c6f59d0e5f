# A drawn leaf keeps its net names but not its device names, so a testbench
# of the whole circuit may read only nets and its own sources.

proc device_probes {text} {
    set found {}
    foreach line [split $text \n] {
        if {[string match {[*]*} [string trimleft $line]]} {
            continue
        }
        foreach probe [regexp -all -inline -nocase {@[a-z][a-z0-9_.]*\.x[a-z0-9_.]*(?:\[[a-z0-9_]+\])?} $line] {
            lappend found $probe
        }
    }
    return $found
}

proc deck_probes {path} {
    if {![file isfile $path]} {
        error "deck not found: $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "deck is empty: $path"
    }
    device_probes $text
}

test probe_of_a_resistor_found {a resistor inside a leaf is a device probe} -body {
    join [device_probes "save v(out) @r.xtia.xfb.xrhi.rbody\[i\]\nlet r = 1"]
} -result {@r.xtia.xfb.xrhi.rbody[i]}

test probe_of_a_transistor_found {a transistor inside a leaf is a device probe} -body {
    join [device_probes "let b = @m.xamp.xbias.xmn1.msky130_fd_pr__nfet_01v8\[id\]*1e6"]
} -result {@m.xamp.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]}

test nets_and_sources_pass {net voltages and the bench's own sources are not probes} -body {
    device_probes "save v(out) v(xtia.xfb.nh) i(vdd)\nlet s = -i(vdd)*1e6\nalter @vprobe\[acmag\]=1"
} -result {}

test comment_ignored {a probe named in a comment is not read} -body {
    device_probes "* @m.xamp.xbias.xmn1\[id\] was read here once\nsave v(out)"
} -result {}

test missing_deck_fails {a deck that is not there fails} -body {
    deck_probes [file join $root benches no_such_deck.spice]
} -returnCodes error -match glob -result {deck not found: *}

# every deck of a row, of the model testbench and of the records; the noise
# ranking is a schematic record of each device's share and stays out
set decks [glob -directory [file join $root benches] *.spice]
lappend decks {*}[glob -directory [file join $root benches model] *.spice]
lappend decks {*}[glob -directory [file join $root benches characterisation] *.spice]
foreach deck [lsort $decks] {
    if {[file tail $deck] eq "noise_ranking.spice"} {
        continue
    }
    test deck_[file rootname [file tail $deck]]_reads_no_device "[file tail $deck] reads nets and sources only" -body {
        deck_probes $deck
    } -result {}
}
