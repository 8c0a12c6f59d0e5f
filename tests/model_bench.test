source [file join $root scripts model_bench.tcl]

namespace eval model_bench::test {
    variable work [file join $::root build tests model_bench]

    # a parameter set near the tt design point
    variable nominal {
        rf_hi_ohm 4e6 rf_lo_ohm 400e3 cf_hi_f 5e-12 cf_lo_f 15e-12 c_in_f 105e-12
        a0 3e5 gbw_hz 1.7e6 pole2_hz 5e6 offset_v 0 slew_v_per_s 1e6
        out_low_v 0.1 out_high_v 1.5 vcm_v 0.5
    }

    # lines as ngspice prints them, with a measure's own line left in
    variable printed [join {
        {Doing analysis at TEMP = 27.000000 and TNOM = 27.000000}
        {rf_hi_ohm = 3.99949E+06}
        {out_max_v           =  6.525408e-01 at=  5.093000e-02}
        {cf_hi_f = 4.99996E-12}
        {offset_v = -9.53992E-06}
    } \n]
}

proc model_bench::test::near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance * abs($target)}
}

proc model_bench::test::folder {name} {
    variable work
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc model_bench::test::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc model_bench::test::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# figure reader

test model_bench_figures_known_answer {the named figures are read, others ignored} -body {
    model_bench::figures $model_bench::test::printed {rf_hi_ohm cf_hi_f offset_v}
} -result {rf_hi_ohm 3.99949E+06 cf_hi_f 4.99996E-12 offset_v -9.53992E-06}

test model_bench_figures_missing_fails {a figure that is not printed is an error} -body {
    model_bench::figures $model_bench::test::printed {rf_hi_ohm rf_lo_ohm}
} -returnCodes error -result {rf_lo_ohm missing from the output}

test model_bench_figures_empty_fails {an empty value, as from a failed let, is an error} -body {
    model_bench::figures "rf_hi_ohm = \n" rf_hi_ohm
} -returnCodes error -result {rf_hi_ohm is not a number: ''}

test model_bench_figures_trailing_text_fails {a measure line under a wanted name is an error} -body {
    model_bench::figures $model_bench::test::printed out_max_v
} -returnCodes error -match glob -result {out_max_v is not a number: '6.525408e-01 at=*}

test model_bench_figures_vector_fails {two values under one name are an error} -body {
    model_bench::figures "a0 = 288217 288300\n" a0
} -returnCodes error -match glob -result {a0 is not a number*}

test model_bench_figures_not_finite_fails {nan and inf are errors} -body {
    set verdicts {}
    foreach value {nan inf -inf} {
        lappend verdicts [catch {model_bench::figures "a0 = $value\n" a0}]
    }
    set verdicts
} -result {1 1 1}

test model_bench_figures_repeated_fails {a figure printed twice is an error} -body {
    model_bench::figures "$model_bench::test::printed\ncf_hi_f = 5e-12\n" cf_hi_f
} -returnCodes error -result {cf_hi_f printed twice}

test model_bench_figures_error_line_fails {an ngspice error line is an error} -body {
    model_bench::figures "Error: no such vector v(xfb.nh)\n$model_bench::test::printed" rf_hi_ohm
} -returnCodes error -match glob -result {reported: Error*}

test model_bench_figures_fatal_line_fails {a fatal line from the model is an error} -body {
    model_bench::figures "FATAL: fw_tia_tb.sv:120: a0 is missing\nmodel_peak_v = 0.15\n" model_peak_v
} -returnCodes error -match glob -result {reported: FATAL*}

# agreement

test model_bench_agreement_model_high {a model 2% high gives +2} -body {
    model_bench::test::near [model_bench::agreement 0.153 0.150] 2.0 1e-9
} -result 1

test model_bench_agreement_model_low {the same values swapped give -1.96} -body {
    model_bench::test::near [model_bench::agreement 0.150 0.153] -1.9607843 1e-6
} -result 1

test model_bench_agreement_zero_peak_fails {a flat transistor output is an error} -body {
    model_bench::agreement 0.15 0
} -returnCodes error -result {peak is not a positive number: '0'}

test model_bench_agreement_negative_peak_fails {a negative peak is an error} -body {
    model_bench::agreement -0.15 0.15
} -returnCodes error -result {peak is not a positive number: '-0.15'}

test model_bench_agreement_garbled_fails {a peak that is not a number is an error} -body {
    model_bench::agreement 0.15 0.15V
} -returnCodes error -result {peak is not a positive number: '0.15V'}

# capacitance at IN

test model_bench_input_capacitance {108.7 pF at IN less 5 pF of feedback is 103.7 pF} -body {
    model_bench::test::near [model_bench::input_capacitance 108.7e-12 5e-12] 103.7e-12 1e-9
} -result 1

test model_bench_input_capacitance_swapped_fails {feedback above the node total is an error} -body {
    model_bench::input_capacitance 5e-12 108.7e-12
} -returnCodes error -match glob -result {capacitance at IN*is not above*}

# parameter file

test model_bench_parameter_text_complete {every name once, in order, after one comment} -body {
    set lines [split [string trimright [model_bench::parameter_text $model_bench::test::nominal tt] \n] \n]
    set names {}
    set values {}
    foreach line [lrange $lines 1 end] {
        lassign $line name value
        lappend names $name
        lappend values [expr {$value == [dict get $model_bench::test::nominal $name]}]
    }
    list [string match {#*tt*} [lindex $lines 0]] [expr {$names eq [list {*}$model_bench::parameter_names]}] \
        [lsort -unique $values] [llength $lines]
} -result {1 1 1 14}

test model_bench_parameter_missing_fails {a parameter left out is an error} -body {
    model_bench::parameter_text [dict remove $model_bench::test::nominal pole2_hz] tt
} -returnCodes error -result {parameter pole2_hz is missing}

test model_bench_parameter_garbled_fails {a value that is not a number is an error} -body {
    model_bench::parameter_text [dict replace $model_bench::test::nominal a0 {}] tt
} -returnCodes error -result {parameter a0 is not a number: ''}

test model_bench_parameter_unknown_fails {a name the model does not read is an error} -body {
    model_bench::parameter_text [dict replace $model_bench::test::nominal rf_ohm 4e6] tt
} -returnCodes error -result {unknown parameter rf_ohm}

test model_bench_parameter_file {the file holds exactly the text} -body {
    set path [file join [model_bench::test::folder parameters] params.txt]
    model_bench::write_parameters $path $model_bench::test::nominal ss_cold
    expr {[model_bench::test::read_text $path] eq [model_bench::parameter_text $model_bench::test::nominal ss_cold]}
} -result 1

# printed parameters

test model_bench_shown_figures {units of the printed parameters} -body {
    set figures [model_bench::shown_figures [dict replace $model_bench::test::nominal \
        a0 1e5 c_in_f 103.7e-12 offset_v -2e-5]]
    set verdicts {}
    foreach {name target} {a0_db 100 rf_hi_mohm 4 rf_lo_kohm 400 cf_hi_pf 5 c_in_pf 103.7
            gbw_mhz 1.7 pole2_mhz 5 offset_uv -20 slew_v_per_us 1 out_high_v 1.5} {
        lappend verdicts [model_bench::test::near [dict get $figures $name] $target 1e-9]
    }
    lsort -unique $verdicts
} -result 1

# tool runs

test model_bench_simulate_known_answer {a divider deck gives its figure} -body {
    set folder [model_bench::test::folder divider]
    set deck [file join $folder divider.spice]
    model_bench::test::write_text $deck "divider\nv1 a 0 1\nr1 a b 3k\nr2 b 0 1k\n.control\nop\nlet ratio = v(b)\necho \"ratio = \$&ratio\"\n.endc\n.end\n"
    dict get [model_bench::figures [model_bench::simulate $deck $folder] ratio] ratio
} -result 0.25

test model_bench_simulate_missing_deck_fails {a deck that is not there is an error} -body {
    model_bench::simulate [file join $model_bench::test::work no_such_deck.spice] $model_bench::test::work
} -returnCodes error -match glob -result {deck not found*}

test model_bench_simulate_quit_fails {a deck that rejects its operating point is an error} -body {
    set folder [model_bench::test::folder rejected]
    set deck [file join $folder rejected.spice]
    model_bench::test::write_text $deck "rejected\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"operating point rejected\"\nquit 1\n.endc\n.end\n"
    model_bench::simulate $deck $folder
} -returnCodes error -match glob -result {ngspice failed*}

test model_bench_model_known_answer {38.15 nA into 4 Mohm gives a 0.1526 V peak} -body {
    set folder [model_bench::test::folder model]
    set params [file join $folder params.txt]
    model_bench::write_parameters $params $model_bench::test::nominal tt
    set peak [model_bench::model_peak $folder $params $model_bench::model_sources \
        {+range=1 +field_kvm=10}]
    model_bench::test::near $peak 0.1526 1e-3
} -result 1

test model_bench_model_missing_source_fails {a model source that is not there is an error} -body {
    set folder [model_bench::test::folder missing_model]
    model_bench::model_peak $folder [file join $folder params.txt] {model/no_such_model.sv} {}
} -returnCodes error -match glob -result {model source not found*}

test model_bench_model_missing_params_fails {a model run without its parameter file is an error} -body {
    set folder [model_bench::test::folder missing_params]
    model_bench::model_peak $folder [file join $folder params.txt] $model_bench::model_sources \
        {+range=1 +field_kvm=10}
} -returnCodes error -match glob -result {vvp failed*}

test model_bench_main_without_signoff_fails {a run outside signoff is an error} -body {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    set status [catch model_bench::main message]
    array set ::env $saved
    list $status $message
} -result {1 {SIGNOFF_DIR is not set}}

# waveform comparison

namespace eval model_bench::test {
    variable cases [file join $::root tests cases]
    variable window {0.1e-3 1.1e-3}
}

# a 1 kHz sine of 0.15 V around 0.5 V, plus a difference given by its
# corners (time value ...), linear between them and zero outside
proc model_bench::test::wave {step stop {shift 0} {corners {}}} {
    set times {}
    set values {}
    set count [expr {int(round($stop / $step))}]
    for {set k 0} {$k <= $count} {incr k} {
        set time [expr {$k * $step}]
        lappend times $time
        lappend values [expr {0.5 + 0.15 * sin(2.0 * acos(-1) * 1e3 * ($time - $shift))
            + [difference $corners $time]}]
    }
    dict create times $times values $values
}

proc model_bench::test::difference {corners time} {
    set previous_time {}
    foreach {corner value} $corners {
        if {$time <= $corner} {
            if {$previous_time eq ""} {
                return 0.0
            }
            return [expr {$previous_value
                + ($value - $previous_value) * ($time - $previous_time) / ($corner - $previous_time)}]
        }
        set previous_time $corner
        set previous_value $value
    }
    return 0.0
}

# a flat-topped bump of the given height centred on a time
proc model_bench::test::bump {centre height} {
    list [expr {$centre - 15e-6}] 0.0 [expr {$centre - 5e-6}] $height \
        [expr {$centre + 5e-6}] $height [expr {$centre + 15e-6}] 0.0
}

proc model_bench::test::compare {model transistor} {
    variable window
    model_bench::waveform_error $model $transistor {*}$window
}

test model_bench_waveform_known_answer {a 3 mV dip on a 0.15 V peak is 2% and -3 mV} -body {
    set transistor [model_bench::test::wave 1.3e-6 1.2e-3]
    set model [model_bench::test::wave 0.5e-6 1.2e-3 0 \
        [list 0.2e-3 1.5e-3 0.585e-3 1.5e-3 {*}[model_bench::test::bump 0.6e-3 -3e-3] \
            0.615e-3 1.5e-3 1.0e-3 1.5e-3]]
    set result [model_bench::test::compare $model $transistor]
    list [model_bench::test::near [dict get $result error_pct] 2.0 1e-3] \
        [model_bench::test::near [dict get $result difference_v] -3e-3 1e-3] \
        [expr {abs([dict get $result time_s] - 0.6e-3) <= 5e-6}] \
        [model_bench::test::near [dict get $result peak_v] 0.15 1e-4]
} -result {1 1 1 1}

test model_bench_waveform_equal {a model equal to the transistors is 0%} -body {
    set result [model_bench::test::compare [model_bench::test::wave 0.5e-6 1.2e-3] \
        [model_bench::test::wave 1.3e-6 1.2e-3]]
    expr {[dict get $result error_pct] < 1e-3}
} -result 1

test model_bench_waveform_worst_both_orders {the largest difference wins before or after a smaller one} -body {
    set transistor [model_bench::test::wave 1.3e-6 1.2e-3]
    set verdicts {}
    foreach {first second expected at} {3e-3 -2e-3 3e-3 0.3e-3  -2e-3 3e-3 3e-3 0.8e-3
            -3e-3 2e-3 -3e-3 0.3e-3  2e-3 -3e-3 -3e-3 0.8e-3} {
        set model [model_bench::test::wave 0.5e-6 1.2e-3 0 [concat \
            [model_bench::test::bump 0.3e-3 $first] [model_bench::test::bump 0.8e-3 $second]]]
        set result [model_bench::test::compare $model $transistor]
        lappend verdicts [model_bench::test::near [dict get $result error_pct] 2.0 1e-3] \
            [model_bench::test::near [dict get $result difference_v] $expected 1e-3] \
            [expr {abs([dict get $result time_s] - $at) <= 5e-6}]
    }
    lsort -unique $verdicts
} -result 1

test model_bench_waveform_time_shift {a model 10 us late or early is 6.28% off} -body {
    set transistor [model_bench::test::wave 1.3e-6 1.2e-3]
    set verdicts {}
    foreach shift {10e-6 -10e-6} {
        set result [model_bench::test::compare [model_bench::test::wave 0.5e-6 1.2e-3 $shift] \
            $transistor]
        lappend verdicts [model_bench::test::near [dict get $result error_pct] \
            [expr {200.0 * sin(acos(-1) * 1e-2)}] 1e-3]
    }
    set verdicts
} -result {1 1}

test model_bench_waveform_short_model_fails {a model that stops inside the window is an error} -body {
    model_bench::test::compare [model_bench::test::wave 0.5e-6 1.0e-3] \
        [model_bench::test::wave 1.3e-6 1.2e-3]
} -returnCodes error -match glob -result {the model waveform * does not cover *}

test model_bench_waveform_late_transistor_fails {transistors that start inside the window are an error} -body {
    set transistor [model_bench::test::wave 1.3e-6 1.2e-3]
    dict set transistor times [lmap time [dict get $transistor times] {expr {$time + 0.2e-3}}]
    model_bench::test::compare [model_bench::test::wave 0.5e-6 1.2e-3] $transistor
} -returnCodes error -match glob -result {the transistor waveform * does not cover *}

test model_bench_waveform_coarse_fails {a step of 5 us cannot resolve an edge and is an error} -body {
    model_bench::test::compare [model_bench::test::wave 0.5e-6 1.2e-3] \
        [model_bench::test::wave 5e-6 1.2e-3]
} -returnCodes error -result {the transistor waveform steps 5e-06 s at 0.000105 s, more than 2e-06 s}

test model_bench_waveform_flat_fails {a flat transistor output is an error} -body {
    set transistor [model_bench::test::wave 1.3e-6 1.2e-3]
    dict set transistor values [lmap value [dict get $transistor values] {expr {0.5}}]
    model_bench::test::compare [model_bench::test::wave 0.5e-6 1.2e-3] $transistor
} -returnCodes error -match glob -result {the transistor waveform is flat*}

test model_bench_waveform_reversed_window_fails {a window that ends before it starts is an error} -body {
    model_bench::waveform_error [model_bench::test::wave 0.5e-6 1.2e-3] \
        [model_bench::test::wave 1.3e-6 1.2e-3] 1.1e-3 0.1e-3
} -returnCodes error -match glob -result {the window ends before it starts*}

# worst of the ranges

test model_bench_worst_both_orders {the larger share wins in either order} -body {
    list [model_bench::worst 0.3 0.7] [model_bench::worst 0.7 0.3]
} -result {0.7 0.7}

test model_bench_worst_garbled_fails {a share that is not a number is an error} -body {
    model_bench::worst 0.3 {}
} -returnCodes error -result {not a share of the peak: ''}

test model_bench_worst_negative_fails {a negative share is an error} -body {
    model_bench::worst 0.3 -0.7
} -returnCodes error -result {not a share of the peak: '-0.7'}

# waveform files

test model_bench_read_waveform_wrdata {ngspice's wrdata lines are read} -body {
    set path [file join [model_bench::test::folder waves] wrdata.txt]
    model_bench::test::write_text $path \
        " 0.000000000e+00  5.152263243e-01 \n 1.000000000e-08  5.152264596e-01 \n"
    set wave [model_bench::read_waveform $path]
    list [lmap time [dict get $wave times] {expr {$time * 1e9}}] [dict get $wave values]
} -result {{0.0 10.0} {0.5152263243 0.5152264596}}

test model_bench_read_waveform_missing_fails {a waveform file that is not there is an error} -body {
    model_bench::read_waveform [file join $model_bench::test::work no_such_wave.txt]
} -returnCodes error -match glob -result {waveform not found*}

test model_bench_read_waveform_empty_fails {an empty waveform file is an error} -body {
    set path [file join [model_bench::test::folder waves] empty.txt]
    model_bench::test::write_text $path "\n"
    model_bench::read_waveform $path
} -returnCodes error -match glob -result {*empty.txt holds no waveform}

test model_bench_read_waveform_garbled_fails {lines that are not two numbers are errors} -body {
    set folder [model_bench::test::folder waves]
    set messages {}
    foreach line {{1e-6 0.5 0.5} {1e-6 half} {1e-6 nan} {1e-6} "\{1e-6 0.5"} {
        set path [file join $folder garbled.txt]
        model_bench::test::write_text $path "0 0.5\n$line\n2e-6 0.5\n"
        catch {model_bench::read_waveform $path} message
        lappend messages [string match {*line 2: expected 'time value'*} $message]
    }
    set messages
} -result {1 1 1 1 1}

test model_bench_read_waveform_time_fails {a time that does not rise is an error} -body {
    set path [file join [model_bench::test::folder waves] repeated.txt]
    model_bench::test::write_text $path "0 0.5\n1e-6 0.5\n1e-6 0.6\n"
    model_bench::read_waveform $path
} -returnCodes error -match glob -result {*line 3: time 1e-6 does not rise}

# decks against ideal leaves

proc model_bench::test::with_ideal_leaves {folder bias script} {
    variable cases
    set header [read_text [file join $cases model_ideal_header.spice]]
    set edited [regsub -line {^\.param ideal_bias=1$} $header ".param ideal_bias=$bias"]
    if {$bias != 1 && $edited eq $header} {
        error "no ideal_bias line in the header"
    }
    write_text [file join $folder header.spice] $edited

    set saved [array get ::env]
    set ::env(SIGNOFF_HEADER) [file join $folder header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $cases model_ideal_leaves.spice]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_CORNER) ideal
    set ::env(ROOT) $::root
    set status [catch {uplevel 1 $script} result options]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER ROOT} {
        unset -nocomplain ::env($name)
    }
    array set ::env $saved
    return -options $options $result
}

proc model_bench::test::deck {name names {bias 1}} {
    set folder [folder deck_$name]
    with_ideal_leaves $folder $bias {
        model_bench::figures [model_bench::simulate \
            [file join $::root benches model $name.spice] $folder] $names
    }
}

test model_bench_deck_feedback {the feedback deck gives back 4 Mohm || 5 pF and 400 kohm || 15 pF} -body {
    set figures [model_bench::test::deck feedback {rf_hi_ohm rf_lo_ohm cf_hi_f cf_lo_f}]
    puts "feedback deck, ideal leaves: $figures"
    set verdicts {}
    foreach {name target} {rf_hi_ohm 4e6 rf_lo_ohm 400e3 cf_hi_f 5e-12 cf_lo_f 15e-12} {
        lappend verdicts [model_bench::test::near [dict get $figures $name] $target 1e-4]
    }
    set verdicts
} -result {1 1 1 1}

test model_bench_deck_input {the input deck gives back 100 + 3 + 5 pF at IN} -body {
    set figures [model_bench::test::deck input c_node_f]
    puts "input deck, ideal leaves: $figures"
    model_bench::test::near [dict get $figures c_node_f] 108e-12 1e-3
} -result 1

# The wire loads of spice/fw_amplifier.spice (tens of fF) stay in with the
# ideal leaves and move GBW and the slew rate by about 0.1%.
test model_bench_deck_amplifier {the amplifier deck gives back A0, GBW, the pole and the offset} -body {
    set figures [model_bench::test::deck amplifier {a0 gbw_hz pole2_hz offset_v}]
    puts "amplifier deck, ideal leaves: $figures"
    set verdicts {}
    foreach {name target} [list a0 1e5 gbw_hz [expr {100e-6 / (2 * acos(-1) * 5e-12)}] \
            pole2_hz 2e6 offset_v 1e-3] {
        lappend verdicts [model_bench::test::near [dict get $figures $name] $target 5e-3]
    }
    set verdicts
} -result {1 1 1 1}

test model_bench_deck_output {the output deck gives back 1 V/us and the clamps} -body {
    set figures [model_bench::test::deck output {slew_v_per_s out_low_v out_high_v}]
    puts "output deck, ideal leaves: $figures"
    set verdicts {}
    foreach {name target} {slew_v_per_s 1e6 out_low_v 0.095 out_high_v 1.705} {
        lappend verdicts [model_bench::test::near [dict get $figures $name] $target 5e-3]
    }
    set verdicts
} -result {1 1 1}

test model_bench_deck_dead_bias_fails {every deck with an amplifier rejects a dead bias core} -body {
    set verdicts {}
    foreach {name figure} {input c_node_f amplifier a0 output slew_v_per_s} {
        set status [catch {model_bench::test::deck $name $figure 0} message]
        lappend verdicts $status [string match {ngspice failed*operating point rejected*} $message]
    }
    set verdicts
} -result {1 1 1 1 1 1}

test model_bench_deck_closed_loop {the closed-loop deck gives back 38.15 nA x 4 Mohm and 381.5 nA x 400 kohm} -body {
    set folder [model_bench::test::folder deck_closed_loop]
    set figures [model_bench::test::with_ideal_leaves $folder 1 {
        model_bench::figures [model_bench::simulate \
            [file join $::root benches model closed_loop.spice] $folder] transistor_peak_v
    }]
    set start $model_bench::delay_s
    set end [expr {$start + $model_bench::period_s}]
    set verdicts [model_bench::test::near [dict get $figures transistor_peak_v] 0.1526 1e-4]
    foreach range {high low} {
        set wave [model_bench::read_waveform [file join $folder closed_loop_$range.txt]]
        set result [model_bench::waveform_error $wave $wave $start $end]
        lappend verdicts [model_bench::test::near [dict get $result peak_v] 0.1526 1e-4] \
            [expr {[dict get $result error_pct] == 0}]
    }
    set verdicts
} -result {1 1 1 1 1}

test model_bench_main_ideal_leaves {the model follows ideal leaves within 0.05% in both ranges} -body {
    set folder [model_bench::test::folder main_ideal]
    set figures [model_bench::test::with_ideal_leaves $folder 1 model_bench::main]
    puts "model bench, ideal leaves: $figures"
    list [expr {abs([dict get $figures agreement_pct]) < 0.01}] \
        [expr {[dict get $figures waveform_error_high_pct] < 0.05}] \
        [expr {[dict get $figures waveform_error_low_pct] < 0.05}] \
        [expr {[dict get $figures waveform_error_pct] == max([dict get $figures waveform_error_high_pct],
            [dict get $figures waveform_error_low_pct])}] \
        [model_bench::test::near [dict get $figures c_in_pf] 103 1e-3]
} -result {1 1 1 1 1}
