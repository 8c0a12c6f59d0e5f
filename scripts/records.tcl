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

# where the pull-down of RANGE is strongest, a corner outside the crossings
set pin_corners {
    ff_cold_high_supply      {process ff vdd 1.98 temp -40}
}

# linearity points, kV/m, a range each, and the model's fields between them
set linearity_fields {
    high {high_range 1 fields {0.5 2 5 10 15 20}
          model {1 3 4 6 7 8 9 11 12 13 14 16 17 18 19}}
    low  {high_range 0 fields {5 20 50 100 150 200}
          model {10 30 40 60 70 80 90 110 120 130 140 160 170 180 190}}
}

# RANGE held from power-up at mid-supply through 10 kohm, and left floating
# behind 1 Gohm of pad leakage to VSS, to mid-supply or to VDD; the staircase
# sweep covers a pin driven through 1 kohm
set range_states {
    mid_supply {range_level 0.5 range_ohm 10k}
    floating   {range_level 0,0.5,1 range_ohm 1G}
}
set range_pin_summary {
    supply_v rising_threshold_v falling_threshold_v hysteresis_mv rising_step_v falling_step_v
    extra_ramp_crossings pin_high_na worst_supply_extra_ua worst_out_pp_mv
    worst_transimpedance_error_pct unclean_steps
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
    foreach {name settings} [concat $::crossings $::pin_corners] {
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

# The figures of every "range_pin KIND: name=value ..." line of a run's log,
# one dict a line.
proc range_pin_rows {text kind} {
    set prefix "range_pin $kind: "
    set rows {}
    foreach line [split $text \n] {
        if {![string match "$prefix*" $line]} {
            continue
        }
        set row {}
        foreach pair [split [string trim [string range $line [string length $prefix] end]]] {
            if {![regexp {^(\w+)=(\S+)$} $pair -> name value] || ![number $value]} {
                error "not a figure: $pair"
            }
            dict set row $name $value
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "no range_pin $kind lines"
    }
    return $rows
}

# the last value printed as "name = value" for each of names
proc printed_figures {text names} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)\s*$} $line -> name value] && $name in $names} {
            dict set result $name $value
        }
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            error "no $name printed"
        }
        if {![number [dict get $result $name]]} {
            error "not a number: $name = [dict get $result $name]"
        }
    }
    return $result
}

# the range that the switch gates select: 1 high, 0 low, 0.5 neither
proc range_name {selected} {
    if {![number $selected]} {
        error "not a selection: $selected"
    }
    switch -- [expr {$selected*2}] {
        2.0 - 2 {return high}
        0.0 - 0 {return low}
        1.0 - 1 {return none}
    }
    error "not a selection: $selected"
}

# One signoff sim of the range_pin testbench, at most two simulations at a
# time. Gives the log of every run it made.
proc range_pin_runs {corner tag options} {
    set out [file join build records range-pin range_pin.$corner.$tag]
    file delete -force $out
    set command [list signoff sim build/records/records.toml range_pin --corner $corner \
        --samples 0 -j 2 --out $out {*}$options]
    set failed [catch {exec {*}$command 2>@1} output]
    set log [open $out.log w]
    puts $log $output
    close $log
    if {$failed || [string match "*ngspice:*" $output] || [string match "*found nothing*" $output]} {
        fail "range_pin at $corner ($tag) did not run (log: $out.log)"
    }
    set texts {}
    foreach path [lsort [glob -nocomplain -directory [file join $out spec range_pin] */run.log]] {
        set channel [open $path]
        lappend texts [read $channel]
        close $channel
    }
    if {[llength $texts] == 0} {
        fail "range_pin at $corner ($tag) left no run log under $out"
    }
    return $texts
}

# the first "held" line of a run, with the name of the range it selected
proc range_pin_held {text} {
    set held [lindex [range_pin_rows $text held] 0]
    dict set held range [range_name [dict get $held selected]]
    return $held
}

proc range_pin_table {} {
    global range_states range_pin_summary
    set table {}
    foreach corner {tt ss_cold ff_hot} {
        set text [lindex [range_pin_runs $corner sweep {--at sweep=1}] 0]
        if {[catch {
            set steps [range_pin_rows $text step]
            set summary [printed_figures $text $range_pin_summary]
        } message]} {
            fail "range_pin sweep at $corner: $message"
        }
        set vdd [dict get $summary supply_v]
        set baseline [dict get [lindex $steps 0] supply_ua]

        lappend table "$corner, [format %.2f $vdd] V: RANGE swept in steps of 25 mV through 1 kohm, then ramped over 40 ms each way"
        lappend table [format "  rising threshold %.3f V (%.2f VDD), falling %.3f V (%.2f VDD), hysteresis %.0f mV" \
            [dict get $summary rising_threshold_v] [expr {[dict get $summary rising_threshold_v]/$vdd}] \
            [dict get $summary falling_threshold_v] [expr {[dict get $summary falling_threshold_v]/$vdd}] \
            [dict get $summary hysteresis_mv]]
        lappend table [format "  staircase selects high from %.3f V up and low from %.3f V down; %d unclean steps; %d extra crossings on the ramp" \
            [dict get $summary rising_step_v] [dict get $summary falling_step_v] \
            [expr {round([dict get $summary unclean_steps])}] [expr {round([dict get $summary extra_ramp_crossings])}]]
        lappend table [format "  pin current with RANGE high %.1f nA; idle supply %.2f uA, at most %.3f uA more; OUT at most %.4f mV peak-to-peak; transimpedance within %.4f %% of its own resistor" \
            [dict get $summary pin_high_na] $baseline [dict get $summary worst_supply_extra_ua] \
            [dict get $summary worst_out_pp_mv] [dict get $summary worst_transimpedance_error_pct]]
        lappend table [format "  %-4s %8s %-5s %10s %10s %9s %9s %10s %8s" \
            way held_v range z_mohm error_pct supply_ua extra_ua out_pp_mv pin_na]
        foreach step $steps {
            if {[catch {range_name [dict get $step selected]} range]} {
                fail "range_pin sweep at $corner: $range"
            }
            lappend table [format "  %-4s %8.4f %-5s %10.5f %10.4f %9.3f %9.3f %10.4f %8.2f" \
                [expr {[dict get $step direction] > 0 ? "up" : "down"}] [dict get $step held_v] $range \
                [dict get $step transimpedance_mohm] [dict get $step transimpedance_error_pct] \
                [dict get $step supply_ua] [dict get $step supply_extra_ua] [dict get $step out_pp_mv] \
                [dict get $step pin_na]]
        }

        lappend table "  held from power-up:"
        lappend table [format "  %-10s %7s %10s %8s %-5s %10s %10s %9s %9s %8s" \
            state level source held_v range z_mohm error_pct supply_ua extra_ua pin_na]
        foreach {state settings} $range_states {
            set options [list --at sweep=0]
            dict for {name values} $settings {
                lappend options --at $name=$values
            }
            foreach text [range_pin_runs $corner $state $options] {
                if {[catch {range_pin_held $text} held]} {
                    fail "range_pin $state at $corner: $held"
                }
                lappend table [format "  %-10s %7.2f %10.3g %8.4f %-5s %10.5f %10.4f %9.3f %9.3f %8.2f" \
                    $state [dict get $held source_level] [dict get $held source_ohm] [dict get $held held_v] \
                    [dict get $held range] \
                    [dict get $held transimpedance_mohm] [dict get $held transimpedance_error_pct] \
                    [dict get $held supply_ua] [expr {[dict get $held supply_ua] - $baseline}] [dict get $held pin_na]]
            }
        }
        lappend table ""
    }

    foreach corner [dict keys $::pin_corners] {
        set text [lindex [range_pin_runs $corner driven_high {--at sweep=0 --at range_level=1 --at range_ohm=1k}] 0]
        if {[catch {range_pin_held $text} held]} {
            fail "range_pin driven high at $corner: $held"
        }
        lappend table [format "%s: RANGE driven high through 1 kohm selects the %s range, pin current %.1f nA" \
            $corner [dict get $held range] [dict get $held pin_na]]
    }
    return $table
}

proc main {record} {
    global crossings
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
            set results [range_pin_table]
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
