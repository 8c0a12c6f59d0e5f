# usage: tclsh scripts/records.tcl RECORD, where RECORD is crossings,
# noise-ranking, leakage, linearity, overload, range-change or range-pin
# runs testbenches outside the sign-off and keeps their output in build/records/

set records {crossings noise-ranking leakage linearity overload range-change range-pin}
source [file join [file dirname [file normalize [info script]]] model_bench.tcl]

proc fail {message} {
    puts stderr "records: error: $message"
    exit 1
}

# a finite decimal number, which Tcl's own test would stretch to nan and inf
proc number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# settings of a printed line's label and the figures after it, in one dict
proc figures {line} {
    if {![regexp {^\S+ \S+((?: \w+=[^ :]+)*): (.+)$} $line -> settings values]} {
        error "not a line of figures: $line"
    }
    set result {}
    foreach setting $settings {
        lassign [split $setting =] name value
        dict set result $name $value
    }
    foreach value [split [string map {", " \x1f} $values] \x1f] {
        if {![regexp {^(\w+)=([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)$} $value -> name number]} {
            error "not a figure: $value"
        }
        dict set result $name $number
    }
    return $result
}

# Least-squares line through zero over {field peak} pairs. Each point's
# distance from the line is given in per cent of the line at the largest field.
proc line_through_zero {points} {
    if {[llength $points] < 2} {
        error "a line needs two points or more, got [llength $points]"
    }
    set products 0.0
    set squares 0.0
    set top 0.0
    foreach point $points {
        if {[llength $point] != 2} {
            error "not a field and a peak: $point"
        }
        lassign $point field peak
        if {![number $field] || ![number $peak]} {
            error "not a field and a peak: $point"
        }
        set products [expr {$products + $field*$peak}]
        set squares [expr {$squares + $field*$field}]
        set top [expr {max($top, abs($field))}]
    }
    if {$squares == 0} {
        error "every field is zero"
    }
    set slope [expr {$products/$squares}]
    if {$slope == 0} {
        error "every peak is zero"
    }
    set errors {}
    foreach point $points {
        lassign $point field peak
        lappend errors [expr {100*($peak - $slope*$field)/($slope*$top)}]
    }
    return [dict create slope $slope errors $errors]
}

# the value of largest magnitude, sign kept
proc worst {values} {
    if {[llength $values] == 0} {
        error "no values to pick from"
    }
    set result {}
    foreach value $values {
        if {![number $value]} {
            error "not a number: $value"
        }
        if {$result eq {} || abs($value) > abs($result)} {
            set result $value
        }
    }
    return $result
}

# one value of a model parameter file (name value lines, # comments)
proc parameter {path name} {
    if {![file isfile $path]} {
        error "no parameter file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        set line [string trim [regsub {#.*} $line {}]]
        if {[llength $line] == 2 && [lindex $line 0] eq $name} {
            if {$found ne {}} {
                error "$name given twice in $path"
            }
            set found [lindex $line 1]
        }
    }
    if {$found eq {} || ![number $found]} {
        error "no number for $name in $path"
    }
    return $found
}

# the model's peak against the sensor current times its own resistance, in %
proc model_error {field_kvm rf_ohm peak_v} {
    foreach value [list $field_kvm $rf_ohm $peak_v] {
        if {![number $value]} {
            error "not a number: $value"
        }
    }
    if {$field_kvm <= 0 || $rf_ohm <= 0} {
        error "field and resistance must be positive"
    }
    set expected [expr {3.815e-9*$field_kvm*$rf_ohm}]
    expr {100*($peak_v - $expected)/$expected}
}

# One signoff sim a run. A missed row is part of the record, but a run
# that printed no figures, or an ngspice error, stops the record.
proc simulate {record bench corner options {tag ""}} {
    set out [file join build records $record $bench.$corner$tag]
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

# the crossings of the specification's process, supply, temperature and
# passive ranges that the three sign-off corners leave out
set crossings {
    ss_cold_passives_typical {process ss vdd 1.62 temp -40}
    ff_hot_low_supply        {process ff vdd 1.62 temp 85 res low cap low}
    ss_cold_passives_low     {process ss vdd 1.62 temp -40 res low cap low}
    ff_hot_passives_high     {process ff vdd 1.62 temp 85 res high cap high}
}

# linearity points, kV/m, a range each, and the model's fields between them
set linearity_fields {
    high {high_range 1 fields {0.5 2 5 10 15 20}
          model {1 3 4 6 7 8 9 11 12 13 14 16 17 18 19}}
    low  {high_range 0 fields {5 20 50 100 150 200}
          model {10 30 40 60 70 80 90 110 120 130 140 160 170 180 190}}
}

# RANGE held through 1 kohm, at mid-supply through 10 kohm, and left
# floating behind 1 Gohm of pad leakage to VSS, to mid-supply or to VDD
set range_states {
    driven     {range_level 0,1 range_ohm 1k}
    mid_supply {range_level 0.5 range_ohm 10k}
    floating   {range_level 0,0.5,1 range_ohm 1G}
}

set characterisation {
    overload     benches/characterisation/overload.spice
    range_change benches/characterisation/range_change.spice
    range_pin    benches/characterisation/range_pin.spice
}

proc write_config {} {
    set folder [file join build records]
    file mkdir $folder
    set channel [open [file join $folder records.toml] w]
    puts $channel "# written by scripts/records.tcl"
    puts $channel "include = \"signoff/foul_weather.toml\""
    puts $channel "name = \"records\""
    foreach {name settings} $::crossings {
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
    foreach {name deck} $::characterisation {
        puts $channel "\n\[\[bench\]\]\nname = \"$name\"\ndeck = \"$deck\""
    }
    close $channel
}

proc linearity_table {} {
    # the model's parameters at tt, from the model testbench's block runs
    set results [simulate linearity model tt {}]
    set params [file normalize [file join build records linearity model.tt spec model tt params.txt]]
    set table [list [format "%-11s %-5s %9s %10s %14s %14s" source range field_kvm peak_mv peak_error_pct line_error_pct]]
    foreach {range settings} $::linearity_fields {
        set fields [dict get $settings fields]
        set options [list --samples 0 --at high_range=[dict get $settings high_range] --at field_kvm=[join $fields ,]]
        set lines [simulate linearity field_mill tt $options .$range]
        lappend results {*}$lines

        # transistor points
        set points {}
        foreach line $lines {
            if {[string match "row *" $line]} {
                continue
            }
            if {[catch {figures $line} values]} {
                fail $values
            }
            foreach name {field_kvm peak_mv peak_error_pct} {
                if {![dict exists $values $name]} {
                    fail "field_mill printed no $name: $line"
                }
            }
            lappend points [list [dict get $values field_kvm] [dict get $values peak_mv] [dict get $values peak_error_pct]]
        }
        set points [lsort -real -index 0 $points]
        if {[llength $points] != [llength $fields]} {
            fail "the $range range gave [llength $points] points for [llength $fields] fields"
        }
        if {[catch {line_through_zero [lmap point $points {lrange $point 0 1}]} line]} {
            fail $line
        }
        foreach point $points error [dict get $line errors] {
            lassign $point field peak peak_error
            lappend table [format "%-11s %-5s %9s %10.4f %14.4f %14.4f" transistors $range $field $peak $peak_error $error]
        }
        lappend table [format "%s range: slope %.5f mV per kV/m, worst peak error %.4f%%, worst line error %.4f%% of full scale" \
            $range [dict get $line slope] [worst [lmap point $points {lindex $point 2}]] [worst [dict get $line errors]]]

        # model between the points, on the transistors' line
        set high_range [dict get $settings high_range]
        set resistance [parameter $params [expr {$high_range ? "rf_hi_ohm" : "rf_lo_ohm"}]]
        set folder [file normalize [file join build records linearity model.$range]]
        file mkdir $folder
        foreach field [dict get $settings model] {
            if {[catch {model_bench::model_peak $folder $params $model_bench::model_sources \
                    [list +range=$high_range +field_kvm=$field]} peak]} {
                fail "model at $field kV/m: $peak"
            }
            set peak_mv [expr {$peak*1e3}]
            set line_error [expr {100*($peak_mv - [dict get $line slope]*$field)/([dict get $line slope]*[lindex $points end 0])}]
            lappend table [format "%-11s %-5s %9s %10.4f %14.4f %14.4f" model $range $field $peak_mv \
                [model_error $field $resistance $peak] $line_error]
        }
    }
    return [list {*}$results {} {*}$table]
}

proc main {record} {
    global crossings range_states
    if {[auto_execok signoff] eq ""} {
        fail "signoff is not installed"
    }
    write_config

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
        linearity {
            set results [linearity_table]
        }
        overload {
            lappend results {*}[simulate overload overload tt {--samples 0 --at overload=2,20}]
        }
        range-change {
            lappend results {*}[simulate range-change range_change tt {--samples 0 --at to_high_range=0,1}]
        }
        range-pin {
            foreach corner {tt ff_hot ss_cold} {
                foreach {state settings} $range_states {
                    set options [list --samples 0]
                    dict for {name values} $settings {
                        lappend options --at $name=$values
                    }
                    lappend results {*}[simulate range-pin range_pin $corner $options .$state]
                }
            }
        }
    }

    set text [join $results \n]
    set channel [open [file join build records $record.txt] w]
    puts $channel $text
    close $channel
    puts $text
    puts "records: build/records/$record.txt"
}

# the tests source this file for its measurements alone
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    if {[llength $argv] != 1 || [lindex $argv 0] ni $records} {
        fail "give one record: [join $records {, }]"
    }
    main [lindex $argv 0]
}
