# usage: tclsh scripts/records.tcl crossings|noise-ranking|leakage
# runs testbenches outside the sign-off and keeps their output in build/records/

proc fail {message} {
    puts stderr "records: error: $message"
    exit 1
}

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {[llength $argv] != 1} {
    fail "give one record: crossings, noise-ranking or leakage"
}
set record [lindex $argv 0]
if {[auto_execok signoff] eq ""} {
    fail "signoff is not installed"
}

# the crossings of the specification's process, supply, temperature and
# passive ranges that the three sign-off corners leave out
set crossings {
    ss_cold_passives_typical {process ss vdd 1.62 temp -40}
    ff_hot_low_supply        {process ff vdd 1.62 temp 85 res low cap low}
    ss_cold_passives_low     {process ss vdd 1.62 temp -40 res low cap low}
    ff_hot_passives_high     {process ff vdd 1.62 temp 85 res high cap high}
}

set folder [file join build records]
file mkdir $folder
set config [file join $folder records.toml]
set channel [open $config w]
puts $channel "# written by scripts/records.tcl"
puts $channel "include = \"signoff/foul_weather.toml\""
puts $channel "name = \"records\""
foreach {name settings} $crossings {
    puts $channel "\n\[\[corner\]\]\nname = \"$name\""
    dict for {key value} $settings {
        if {[string is double -strict $value]} {
            puts $channel "$key = $value"
        } else {
            puts $channel "$key = \"$value\""
        }
    }
}
puts $channel "\n\[\[bench\]\]\nname = \"noise_ranking\"\ndeck = \"benches/noise_ranking.spice\""
close $channel

# One signoff sim a run. A missed row is part of the record, but a run
# that printed no figures, or an ngspice error, stops the record.
proc simulate {record bench corner options} {
    set out [file join build records $record $bench.$corner]
    set command [list signoff sim build/records/records.toml $bench --corner $corner --out $out {*}$options]
    catch {exec {*}$command 2>@1} output
    set log [open $out.log w]
    puts $log $output
    close $log

    set figures 0
    set lines {}
    foreach line [split $output \n] {
        if {[string match "$bench $corner*:*" $line]} {
            set values [string range $line [expr {[string first ": " $line] + 2}] end]
            foreach value [split [string map {", " \x1f} $values] \x1f] {
                if {![regexp {^\w+=[-+]?[0-9.]+(e[-+]?[0-9]+)?$} $value]} {
                    fail "$bench at $corner did not run: $line"
                }
            }
            incr figures
            lappend lines $line
        } elseif {[string match "row *" $line]} {
            lappend lines $line
        }
    }
    if {$figures == 0} {
        fail "$bench at $corner printed no figures (log: $out.log)"
    }
    return $lines
}

set results {}
switch -- $record {
    crossings {
        foreach {corner settings} $crossings {
            foreach bench {noise current_noise loop field_mill startup} {
                lappend results {*}[simulate crossings $bench $corner {--samples 0}]
            }
        }
    }
    noise-ranking {
        foreach corner {tt ss_cold ff_hot} {
            lappend results {*}[simulate noise-ranking noise_ranking $corner --schematic]
        }
    }
    leakage {
        lappend results {*}[simulate leakage field_mill ff_hot {--samples 0 --at high_range=1 --at field_kvm=10}]
    }
    default {
        fail "unknown record $record (crossings, noise-ranking or leakage)"
    }
}

set text [join $results \n]
set channel [open [file join $folder $record.txt] w]
puts $channel $text
close $channel
puts $text
puts "records: build/records/$record.txt"
