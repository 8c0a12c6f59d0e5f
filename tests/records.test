source [file join $root scripts records.tcl]

proc within {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}

proc all_within {errors targets tolerance} {
    foreach error $errors target $targets {
        if {![within $error $target $tolerance]} {
            return 0
        }
    }
    return 1
}

# printed lines

test figures_read_label_and_values {settings and figures of one line} -body {
    set values [figures "field_mill tt field_kvm=0.5 high_range=1.0: peak_mv=7.6281, peak_error_pct=-0.0125"]
    list [dict get $values field_kvm] [dict get $values high_range] \
        [dict get $values peak_mv] [dict get $values peak_error_pct]
} -result {0.5 1.0 7.6281 -0.0125}

test figures_without_settings {a line with no settings in its label} -body {
    dict get [figures "overload tt: recovery_ms=0.38, recovered=1"] recovery_ms
} -result 0.38

test figures_reject_an_error {an ngspice error in place of figures fails} -body {
    figures "overload tt overload=20.0: ngspice: Error: could not find a valid modelname"
} -returnCodes error -match glob -result {not a figure: *}

test figures_reject_nan {a figure that is not a number fails} -body {
    figures "field_mill tt: peak_mv=nan, peak_error_pct=0.1"
} -returnCodes error -result {not a figure: peak_mv=nan}

test figures_reject_other_lines {a line that is not figures fails} -body {
    figures "Not a sign-off. Schematic of fw_feedback"
} -returnCodes error -match glob -result {not a line of figures: *}

# line through zero

test exact_line {points on a line give its slope and no error} -body {
    set line [line_through_zero {{0.5 7.625} {5 76.25} {10 152.5} {20 305}}]
    list [within [dict get $line slope] 15.25 1e-12] [all_within [dict get $line errors] {0 0 0 0} 1e-12]
} -result {1 1}

test known_errors {the mid point one unit high} -body {
    # slope (10*101 + 20*200)/(10*10 + 20*20) = 10.02, full scale 200.4
    set line [line_through_zero {{10 101} {20 200}}]
    list [within [dict get $line slope] 10.02 1e-12] \
        [all_within [dict get $line errors] {0.399202 -0.199601} 1e-6]
} -result {1 1}

test zero_field_point {a point at zero field lies on the line} -body {
    set line [line_through_zero {{0 0} {10 101} {20 200}}]
    all_within [dict get $line errors] {0 0.399202 -0.199601} 1e-6
} -result 1

test doubled_point_moves_the_line {a factor of 2 at one point is caught} -body {
    set line [line_through_zero {{5 76.25} {10 305} {20 305}}]
    expr {[worst [dict get $line errors]] > 10}
} -result 1

test inverted_peaks_keep_their_sign {a negative slope gives the same errors} -body {
    set upright [line_through_zero {{10 153} {20 305}}]
    set inverted [line_through_zero {{10 -153} {20 -305}}]
    list [within [dict get $inverted slope] [expr {-[dict get $upright slope]}] 1e-12] \
        [all_within [dict get $inverted errors] [dict get $upright errors] 1e-12]
} -result {1 1}

test one_point_fails {a line needs two points} -body {
    line_through_zero {{20 305}}
} -returnCodes error -result {a line needs two points or more, got 1}

test no_points_fail {no points fail} -body {
    line_through_zero {}
} -returnCodes error -result {a line needs two points or more, got 0}

test zero_fields_fail {every field at zero fails} -body {
    line_through_zero {{0 1} {0 2}}
} -returnCodes error -result {every field is zero}

test zero_peaks_fail {every peak at zero fails} -body {
    line_through_zero {{10 0} {20 0}}
} -returnCodes error -result {every peak is zero}

test garbled_point_fails {a point that is not two numbers fails} -body {
    line_through_zero {{10 153} {20 three}}
} -returnCodes error -result {not a field and a peak: 20 three}

test short_point_fails {a point without its peak fails} -body {
    line_through_zero {{10 153} {20}}
} -returnCodes error -result {not a field and a peak: 20}

# worst of a list

test worst_both_orders {the larger magnitude wins in either order} -body {
    list [worst {0.2 -0.5}] [worst {-0.5 0.2}] [worst {0.5 -0.2}] [worst {-0.2 0.5}]
} -result {-0.5 -0.5 0.5 0.5}

test worst_of_three {the worst is found in the middle too} -body {
    list [worst {0.1 -0.9 0.3}] [worst {0.3 0.9 -0.1}]
} -result {-0.9 0.9}

test worst_of_nothing_fails {an empty list fails} -body {
    worst {}
} -returnCodes error -result {no values to pick from}

test worst_of_garbled_fails {a value that is not a number fails} -body {
    list [catch {worst {0.1 nan}} message] $message [catch {worst {0.1 -Inf}} message] $message \
        [catch {worst {0.1 0.2x}} message] $message
} -result {1 {not a number: nan} 1 {not a number: -Inf} 1 {not a number: 0.2x}}

test infinite_point_fails {a field or peak at infinity fails} -body {
    list [catch {line_through_zero {{10 153} {20 Inf}}} message] $message \
        [catch {line_through_zero {{nan 153} {20 305}}} message] $message
} -result {1 {not a field and a peak: 20 Inf} 1 {not a field and a peak: nan 153}}

# model points

set parameter_file [file join $root build tests records.params]
file mkdir [file dirname $parameter_file]
set channel [open $parameter_file w]
puts $channel "# model parameters\nrf_hi_ohm 3999490\nrf_lo_ohm 399951 # low range\ncf_hi_f 5e-12\nbad_line 1 2\ngarbled_ohm 4meg"
close $channel

test parameter_known_values {values are read by name, comments dropped} -body {
    list [parameter $parameter_file rf_hi_ohm] [parameter $parameter_file rf_lo_ohm]
} -result {3999490 399951}

test parameter_missing_fails {a name that is not in the file fails} -body {
    parameter $parameter_file a0
} -returnCodes error -match glob -result {no number for a0 in *}

test parameter_garbled_fails {a value that is not a number fails} -body {
    parameter $parameter_file garbled_ohm
} -returnCodes error -match glob -result {no number for garbled_ohm in *}

test parameter_file_missing_fails {a missing file fails} -body {
    parameter [file join $root build tests no_such.params] rf_hi_ohm
} -returnCodes error -match glob -result {no parameter file *}

test model_error_known_answer {38.15 nA into 4 Mohm is 0.1526 V} -body {
    list [within [model_error 10 4e6 0.1526] 0 1e-9] \
        [within [model_error 10 4e6 0.3052] 100 1e-9] \
        [within [model_error 10 4e6 0.0763] -50 1e-9] \
        [within [model_error 10 4e6 0.15275260] 0.1 1e-6]
} -result {1 1 1 1}

test model_error_bad_input_fails {a garbled or non-positive input fails} -body {
    list [catch {model_error 10 4e6 nan} message] $message \
        [catch {model_error 0 4e6 0.15} message] $message \
        [catch {model_error 10 -4e6 0.15} message] $message
} -result {1 {not a number: nan} 1 {field and resistance must be positive} 1 {field and resistance must be positive}}

# range-pin record

set range_pin_log {range_pin step: direction=1 held_v=1.09986 selected=0 transimpedance_mohm=0.399953 transimpedance_error_pct=-0.0125425 supply_ua=42.3520 supply_extra_ua=0.36833 out_pp_mv=0 pin_na=140.546
held_v              =  1.124860e+00
range_pin step: direction=-1 held_v=1.12486 selected=1 transimpedance_mohm=3.99958 transimpedance_error_pct=-0.0107081 supply_ua=42.0033 supply_extra_ua=0.01961 out_pp_mv=0.0048 pin_na=140.618
rising_threshold_v  =  1.113736e+00
rising_threshold_v = 1.11374
hysteresis_mv = 402.255
unclean_steps = 0}

test range_pin_rows_known {every step line gives its figures, other lines are skipped} -body {
    set rows [range_pin_rows $range_pin_log step]
    list [llength $rows] [dict get [lindex $rows 0] held_v] [dict get [lindex $rows 1] direction] \
        [dict get [lindex $rows 1] transimpedance_mohm] [dict get [lindex $rows 0] supply_extra_ua]
} -result {2 1.09986 -1 3.99958 0.36833}

test range_pin_rows_other_kind_fails {a log without lines of the kind asked for fails} -body {
    range_pin_rows $range_pin_log held
} -returnCodes error -result {no range_pin held lines}

test range_pin_rows_garbled_fails {a figure that is not a number fails} -body {
    list [catch {range_pin_rows "range_pin step: held_v=1.1 selected=nan" step} message] $message \
        [catch {range_pin_rows "range_pin step: held_v=1.1 selected" step} message] $message
} -result {1 {not a figure: selected=nan} 1 {not a figure: selected}}

test printed_figures_last_wins {the last printing of a name is taken} -body {
    set figures [printed_figures $range_pin_log {rising_threshold_v hysteresis_mv unclean_steps}]
    list [dict get $figures rising_threshold_v] [dict get $figures hysteresis_mv] [dict get $figures unclean_steps]
} -result {1.11374 402.255 0}

test printed_figures_missing_fails {a name that was never printed fails} -body {
    printed_figures $range_pin_log {hysteresis_mv falling_threshold_v}
} -returnCodes error -result {no falling_threshold_v printed}

test printed_figures_garbled_fails {a printed value that is not a number fails} -body {
    printed_figures "hysteresis_mv = 40x2" hysteresis_mv
} -returnCodes error -result {not a number: hysteresis_mv = 40x2}

test range_pin_held_known {a held line gives its figures and the range it selected} -body {
    set held [range_pin_held "range_pin held: held_v=0.8093 selected=1 pin_na=69.36\nrange_pin held: held_v=0 selected=0 pin_na=0"]
    list [dict get $held held_v] [dict get $held range] [dict get $held pin_na]
} -result {0.8093 high 69.36}

test range_pin_held_low {a held line that selected the low range} -body {
    dict get [range_pin_held "range_pin held: held_v=0.0059 selected=0 pin_na=0.89"] range
} -result low

test range_pin_held_missing_fails {a run without a held line, or with a garbled selection, fails} -body {
    list [catch {range_pin_held $range_pin_log} message] $message \
        [catch {range_pin_held "range_pin held: held_v=0.8 selected=2"} message] $message
} -result {1 {no range_pin held lines} 1 {not a selection: 2}}

test range_name_known {the three selections and their names} -body {
    list [range_name 1] [range_name 0] [range_name 0.5] [range_name 1.0]
} -result {high low none high}

test range_name_other_fails {a selection other than 0, 0.5 or 1 fails} -body {
    list [catch {range_name 2} message] $message [catch {range_name -1} message] $message \
        [catch {range_name high} message] $message
} -result {1 {not a selection: 2} 1 {not a selection: -1} 1 {not a selection: high}}
