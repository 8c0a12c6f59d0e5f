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
        $model_bench::model_arguments]
    model_bench::test::near $peak 0.1526 1e-3
} -result 1

test model_bench_model_missing_source_fails {a model source that is not there is an error} -body {
    set folder [model_bench::test::folder missing_model]
    model_bench::model_peak $folder [file join $folder params.txt] {model/no_such_model.sv} {}
} -returnCodes error -match glob -result {model source not found*}

test model_bench_model_missing_params_fails {a model run without its parameter file is an error} -body {
    set folder [model_bench::test::folder missing_params]
    model_bench::model_peak $folder [file join $folder params.txt] $model_bench::model_sources \
        $model_bench::model_arguments
} -returnCodes error -match glob -result {vvp failed*}

test model_bench_main_without_signoff_fails {a run outside signoff is an error} -body {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    set status [catch model_bench::main message]
    array set ::env $saved
    list $status $message
} -result {1 {SIGNOFF_DIR is not set}}
