source [file join $tests_dir thermal_noise.tcl]

set cases [file join $tests_dir cases]
set work [file join $root build tests]

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance * abs($target)}
}

proc printed {voltage current temperature noise} {
    format "resistor_voltage = %s\nresistor_current = %s\ntemperature = %s\noutput_noise = %s\n" \
        $voltage $current $temperature $noise
}

# 100 kOhm at 27 C: 4kTR = 1.65761e-15 V^2/Hz, 4.07137e-08 V/rtHz
set exact [printed 0.1 1e-06 27 4.07137e-08]

# deliberate test bug: the copy switches off the noise of both R elements
# inside the kit's res_high_po, so the check must fail on it
proc silence_resistor {text} {
    set quiet "alter @r.xres.rhead\[noisy\]=0\nalter @r.xres.rbody\[noisy\]=0\nnoise "
    set edited [regsub -line {^noise } $text $quiet]
    if {$edited eq $text} {
        error "no noise line to patch"
    }
    return [regsub {\n} $edited "\n* deliberate test bug: resistor noise switched off\n"]
}

# product check

test res_high_po_thermal_noise {a lone res_high_po gives 4kTR at tt} -body {
    set log [thermal_noise::simulate [file join $cases res_high_po_noise.spice] \
        [file join $work res_high_po_noise]]
    set result [thermal_noise::judge [thermal_noise::figures $log]]
    puts "res_high_po: [thermal_noise::summary $result]"
    dict get $result pass
} -result 1

test res_high_po_noiseless_copy_fails {the check fails on a noiseless copy} -body {
    set log [thermal_noise::simulate [file join $cases res_high_po_noise.spice] \
        [file join $work res_high_po_noiseless] silence_resistor]
    set result [thermal_noise::judge [thermal_noise::figures $log]]
    puts "res_high_po, noise off: [thermal_noise::summary $result]"
    list [dict get $result pass] [expr {[dict get $result ratio] < 0.5}]
} -result {0 1}

# known answers

test ideal_resistor_known_answer {100 kOhm at 85 C gives 1.97792e-15 V^2/Hz} -body {
    set log [thermal_noise::simulate [file join $cases ideal_resistor_noise.spice] \
        [file join $work ideal_resistor_noise]]
    set result [thermal_noise::judge [thermal_noise::figures $log]]
    list [near [dict get $result resistance] 1e5 1e-5] \
        [near [dict get $result kelvin] 358.15 1e-9] \
        [near [dict get $result expected] 1.97792e-15 1e-5] \
        [near [dict get $result ratio] 1.0 1e-4] \
        [dict get $result pass]
} -result {1 1 1 1 1}

test exact_density_passes {4kTR typed in passes} -body {
    set result [thermal_noise::judge [thermal_noise::figures $exact]]
    list [near [dict get $result ratio] 1.0 1e-5] [dict get $result pass]
} -result {1 1}

test double_power_fails {twice 4kTR fails} -body {
    set text [printed 0.1 1e-06 27 [expr {4.07137e-08 * sqrt(2)}]]
    dict get [thermal_noise::judge [thermal_noise::figures $text]] pass
} -result 0

test half_power_fails {half of 4kTR fails} -body {
    set text [printed 0.1 1e-06 27 [expr {4.07137e-08 / sqrt(2)}]]
    dict get [thermal_noise::judge [thermal_noise::figures $text]] pass
} -result 0

test tolerance_edges {4.5% passes, 5.5% fails, both ways} -body {
    set verdicts {}
    foreach power {1.045 0.955 1.055 0.945} {
        set text [printed 0.1 1e-06 27 [expr {4.07137e-08 * sqrt($power)}]]
        lappend verdicts [dict get [thermal_noise::judge [thermal_noise::figures $text]] pass]
    }
    set verdicts
} -result {1 1 0 0}

test resistance_from_current {R comes from the printed current} -body {
    set text [printed 0.1 2e-06 27 [expr {4.07137e-08 / sqrt(2)}]]
    set result [thermal_noise::judge [thermal_noise::figures $text]]
    list [near [dict get $result resistance] 5e4 1e-9] [dict get $result pass]
} -result {1 1}

# missing and garbled output

test empty_output_fails {no output is an error} -body {
    thermal_noise::figures ""
} -returnCodes error -match glob -result {*missing from the output}

test truncated_output_fails {a run that stops before .noise is an error} -body {
    thermal_noise::figures [join [lrange [split $exact \n] 0 2] \n]
} -returnCodes error -result {output_noise missing from the output}

test empty_value_fails {an empty value is an error} -body {
    thermal_noise::figures [printed 0.1 1e-06 27 ""]
} -returnCodes error -match glob -result {output_noise is not a number*}

test nan_value_fails {nan is an error} -body {
    thermal_noise::figures [printed 0.1 1e-06 27 nan]
} -returnCodes error -match glob -result {output_noise is not a number*}

test infinite_value_fails {inf is an error} -body {
    thermal_noise::figures [printed 0.1 1e-06 27 inf]
} -returnCodes error -match glob -result {output_noise is not a number*}

test garbled_value_fails {a value with trailing text is an error} -body {
    thermal_noise::figures [printed 0.1 1e-06 27 4.07e-08x]
} -returnCodes error -match glob -result {output_noise is not a number*}

test repeated_figure_fails {a figure printed twice is an error} -body {
    thermal_noise::figures "$exact\noutput_noise = 1e-08\n"
} -returnCodes error -result {output_noise printed twice}

test error_line_fails {an ngspice error line is an error} -body {
    thermal_noise::figures "Error: no such vector onoise_spectrum\n$exact"
} -returnCodes error -match glob -result {reported: Error*}

test reversed_current_fails {a negative resistance is an error} -body {
    thermal_noise::judge [thermal_noise::figures [printed 0.1 -1e-06 27 4.07137e-08]]
} -returnCodes error -match glob -result {resistance is not positive*}

test missing_deck_fails {a deck that is not there is an error} -body {
    thermal_noise::simulate [file join $cases no_such_deck.spice] [file join $work missing]
} -returnCodes error -match glob -result {deck not found*}

test broken_deck_fails {a deck that ngspice can't read is an error} -body {
    set log [thermal_noise::simulate [file join $cases ideal_resistor_noise.spice] \
        [file join $work broken] {string map {".temp 85" ".include no_such_file.spice"}}]
    thermal_noise::figures $log
} -returnCodes error -match glob -result {ngspice failed on*}
