source [file join [file dirname [file normalize [info script]]] figures.tcl]

namespace eval model_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable vcm_v 0.5

    variable parameter_names {
        rf_hi_ohm rf_lo_ohm cf_hi_f cf_lo_f c_in_f a0 gbw_hz pole2_hz
        offset_v slew_v_per_s out_low_v out_high_v vcm_v
    }

    # deck in benches/model, and the figures that it must print
    variable decks {
        feedback {rf_hi_ohm rf_lo_ohm cf_hi_f cf_lo_f}
        input {c_node_f}
        amplifier {a0 gbw_hz pole2_hz offset_v}
        output {slew_v_per_s out_low_v out_high_v}
        closed_loop {transistor_peak_v}
    }

    # printed figure, parameter, scale
    variable shown {
        rf_hi_mohm rf_hi_ohm 1e-6
        rf_lo_kohm rf_lo_ohm 1e-3
        cf_hi_pf cf_hi_f 1e12
        cf_lo_pf cf_lo_f 1e12
        c_in_pf c_in_f 1e12
        gbw_mhz gbw_hz 1e-6
        pole2_mhz pole2_hz 1e-6
        offset_uv offset_v 1e6
        slew_v_per_us slew_v_per_s 1e-6
        out_low_v out_low_v 1
        out_high_v out_high_v 1
    }

    variable model_sources {model/fw_tia.sv model/fw_tia_tb.sv}

    # one period from the first rising edge, as closed_loop.spice and the
    # model's testbench both place it
    variable delay_s 0.5e-3
    variable period_s [expr {1.0 / 30.0}]
    variable largest_step_s 2e-6
    variable model_step {+time_step_s=0.5e-6 +wave_every_s=0.5e-6}

    # range, the model's pin and field, the transistor waveform
    variable ranges {
        high {+range=1 +field_kvm=10} closed_loop_high.txt
        low {+range=0 +field_kvm=100} closed_loop_low.txt
    }
}

proc model_bench::is_number {value} {
    printed::is_number $value
}

proc model_bench::figures {text names} {
    printed::figures $text $names
}

proc model_bench::agreement {model transistor} {
    foreach value [list $model $transistor] {
        if {![is_number $value] || $value <= 0} {
            error "peak is not a positive number: '$value'"
        }
    }
    expr {100.0 * ($model - $transistor) / $transistor}
}

# The closed loop adds the feedback capacitance to the node itself, so the
# capacitance measured at IN is handed over without it.
proc model_bench::input_capacitance {node feedback} {
    set input [expr {double($node) - $feedback}]
    if {$input <= 0} {
        error "capacitance at IN ($node F) is not above the feedback capacitance ($feedback F)"
    }
    return $input
}

proc model_bench::parameter_text {parameters corner} {
    variable parameter_names
    foreach name [dict keys $parameters] {
        if {$name ni $parameter_names} {
            error "unknown parameter $name"
        }
    }

    set lines [list "# fw_tia model parameters at $corner, from its block simulations"]
    foreach name $parameter_names {
        if {![dict exists $parameters $name]} {
            error "parameter $name is missing"
        }
        set value [dict get $parameters $name]
        if {![is_number $value]} {
            error "parameter $name is not a number: '$value'"
        }
        lappend lines [format "%s %.9g" $name $value]
    }
    return "[join $lines \n]\n"
}

proc model_bench::write_parameters {path parameters corner} {
    set text [parameter_text $parameters $corner]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc model_bench::shown_figures {parameters} {
    variable shown
    set figures [list a0_db [expr {20.0 * log10([dict get $parameters a0])}]]
    foreach {figure name scale} $shown {
        lappend figures $figure [expr {[dict get $parameters $name] * $scale}]
    }
    return $figures
}

# Runs a command in the folder and keeps its output in a log there.
proc model_bench::run {folder log command} {
    if {[auto_execok [lindex $command 0]] eq ""} {
        error "[lindex $command 0] not found"
    }
    set here [pwd]
    cd $folder
    set status [catch {exec {*}$command < /dev/null 2>@1} output]
    cd $here
    set channel [open [file join $folder $log] w]
    puts $channel $output
    close $channel
    if {$status} {
        set tail [join [lrange [split $output \n] end-5 end] \n]
        error "[lindex $command 0] failed, see [file join $folder $log]:\n$tail"
    }
    return $output
}

proc model_bench::simulate {deck folder} {
    if {![file isfile $deck]} {
        error "deck not found: $deck"
    }
    set name [file rootname [file tail $deck]]
    run $folder $name.log [list ngspice -b [file normalize $deck]]
}

proc model_bench::compile_model {folder sources} {
    variable root
    set paths {}
    foreach source $sources {
        set path [file join $root $source]
        if {![file isfile $path]} {
            error "model source not found: $path"
        }
        lappend paths $path
    }
    set program [file join $folder fw_tia_tb.vvp]
    run $folder iverilog.log [list iverilog -g2012 -o $program {*}$paths]
    return $program
}

proc model_bench::run_model {folder program params arguments {log vvp.log}} {
    set output [run $folder $log [list vvp -n $program +params=$params {*}$arguments]]
    dict get [figures $output model_peak_v] model_peak_v
}

proc model_bench::model_peak {folder params sources arguments} {
    run_model $folder [compile_model $folder $sources] $params $arguments
}

# Reads "time value" lines into a dict of two lists. A missing or empty
# file, a line that is not two finite numbers or a time that does not rise
# fails.
proc model_bench::read_waveform {path} {
    if {![file isfile $path]} {
        error "waveform not found: $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set times {}
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2
                || ![is_number [lindex $line 0]] || ![is_number [lindex $line 1]]} {
            error "$path line $number: expected 'time value', got '[string trim $line]'"
        }
        lassign $line time value
        if {[llength $times] > 0 && $time <= [lindex $times end]} {
            error "$path line $number: time $time does not rise"
        }
        lappend times [expr {double($time)}]
        lappend values [expr {double($value)}]
    }
    if {[llength $times] < 2} {
        error "$path holds no waveform"
    }
    dict create times $times values $values
}

# Largest difference between the model's output and the transistors' over
# start to end, as a share of the transistors' peak (half their swing in
# that window). The model is interpolated linearly onto every transistor
# time point, and nothing is taken out of either waveform.
proc model_bench::waveform_error {model transistor start end {largest_step 2e-6}} {
    if {!($end > $start)} {
        error "the window ends before it starts ($start to $end s)"
    }
    set slack [expr {1e-6 * ($end - $start)}]
    foreach {name wave} [list model $model transistor $transistor] {
        set times [dict get $wave times]
        if {[lindex $times 0] > $start + $slack || [lindex $times end] < $end - $slack} {
            error "the $name waveform ([lindex $times 0] to [lindex $times end] s)\
                does not cover $start to $end s"
        }
        set previous {}
        foreach time $times {
            if {$time >= $start - $slack && $time <= $end + $slack} {
                if {$previous ne "" && $time - $previous > $largest_step + $slack} {
                    error [format "the %s waveform steps %.3g s at %.6g s, more than %.3g s" \
                        $name [expr {$time - $previous}] $time $largest_step]
                }
                set previous $time
            }
        }
    }

    set model_times [dict get $model times]
    set model_values [dict get $model values]
    set last [expr {[llength $model_times] - 2}]
    set index 0
    set largest 0.0
    set worst_time {}
    set worst_difference 0.0
    set low {}
    set high {}
    foreach time [dict get $transistor times] value [dict get $transistor values] {
        if {$time < $start - $slack || $time > $end + $slack} {
            continue
        }

        # model segment around the time point
        while {$index < $last && [lindex $model_times [expr {$index + 1}]] <= $time} {
            incr index
        }
        set t0 [lindex $model_times $index]
        set t1 [lindex $model_times [expr {$index + 1}]]
        set v0 [lindex $model_values $index]
        set v1 [lindex $model_values [expr {$index + 1}]]
        set model_value [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]

        set difference [expr {$model_value - $value}]
        if {$worst_time eq "" || abs($difference) > $largest} {
            set largest [expr {abs($difference)}]
            set worst_difference $difference
            set worst_time $time
        }
        if {$low eq "" || $value < $low} {
            set low $value
        }
        if {$high eq "" || $value > $high} {
            set high $value
        }
    }

    set peak [expr {($high - $low) / 2.0}]
    if {!($peak > 0)} {
        error "the transistor waveform is flat from $start to $end s"
    }
    dict create error_pct [expr {100.0 * $largest / $peak}] difference_v $worst_difference \
        time_s $worst_time peak_v $peak
}

proc model_bench::worst {args} {
    if {[llength $args] == 0} {
        error "no figures to take the worst of"
    }
    set result {}
    foreach value $args {
        if {![is_number $value] || $value < 0} {
            error "not a share of the peak: '$value'"
        }
        if {$result eq "" || $value > $result} {
            set result $value
        }
    }
    return $result
}

proc model_bench::main {} {
    variable root
    variable decks
    variable vcm_v
    variable model_sources
    variable ranges
    variable delay_s
    variable period_s
    variable largest_step_s
    variable model_step

    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unnamed"}]
    set ::env(ROOT) $root

    # Waveforms left from an earlier run in the folder must never be compared.
    foreach {range arguments transistor_wave} $ranges {
        file delete [file join $folder $transistor_wave] [file join $folder model_$range.txt]
    }

    # block runs
    set measured [dict create]
    foreach {deck names} $decks {
        set output [simulate [file join $root benches model $deck.spice] $folder]
        set measured [dict merge $measured [figures $output $names]]
    }

    set parameters [dict remove $measured c_node_f transistor_peak_v]
    dict set parameters c_in_f [input_capacitance [dict get $measured c_node_f] \
        [dict get $measured cf_hi_f]]
    dict set parameters vcm_v $vcm_v
    set params [file join $folder params.txt]
    write_parameters $params $parameters $corner

    # model runs, both ranges
    set program [compile_model $folder $model_sources]
    set start $delay_s
    set end [expr {$delay_s + $period_s}]
    set errors {}
    set waveform_figures {}
    foreach {range arguments transistor_wave} $ranges {
        set model_wave [file join $folder model_$range.txt]
        set peak($range) [run_model $folder $program $params \
            [list {*}$arguments {*}$model_step +wave=$model_wave] vvp_$range.log]
        set result [waveform_error [read_waveform $model_wave] \
            [read_waveform [file join $folder $transistor_wave]] $start $end $largest_step_s]
        lappend errors [dict get $result error_pct]
        lappend waveform_figures waveform_error_${range}_pct [dict get $result error_pct] \
            waveform_worst_${range}_mv [expr {1e3 * [dict get $result difference_v]}] \
            waveform_worst_${range}_ms [expr {1e3 * [dict get $result time_s]}]
    }

    # peak against the transistors at 10 kV/m, high range
    set transistor [dict get $measured transistor_peak_v]
    set figures [list model_peak_v $peak(high) transistor_peak_v $transistor \
        agreement_pct [agreement $peak(high) $transistor]]
    lappend figures {*}$waveform_figures waveform_error_pct [worst {*}$errors]

    lappend figures {*}[shown_figures $parameters]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch model_bench::main figures]} {
        puts stderr "model bench: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
