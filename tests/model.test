namespace eval fw_model {
    variable sources [list [file join $root model fw_tia.sv] [file join $root model fw_tia_tb.sv]]
    variable cases [file join $tests_dir cases]
    variable work [file join $root build tests model]
    variable vvp_file [file join $work fw_tia_tb.vvp]
    variable built 0
    variable nominal [file join $cases model_nominal.params]
    variable ideal [file join $cases model_ideal.params]
}

proc fw_model::tool {name} {
    if {[auto_execok $name] eq ""} {
        error "$name not found"
    }
    return $name
}

proc fw_model::build {} {
    variable sources
    variable work
    variable vvp_file
    variable built
    if {$built} {
        return $vvp_file
    }
    file mkdir $work
    file delete -force $vvp_file
    set iverilog [tool iverilog]
    if {[catch {exec $iverilog -g2012 -o $vvp_file {*}$sources 2>@1} output]} {
        error "iverilog failed: $output"
    }
    set built 1
    return $vvp_file
}

# Runs the testbench and returns its exit status and output.
proc fw_model::run {args} {
    set vvp_file [build]
    set vvp [tool vvp]
    set status 0
    if {[catch {exec $vvp -n $vvp_file {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "vvp did not run: $output"
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

# Picks the printed figures out of a run that must succeed. A figure
# printed twice or a value that is not a finite number fails.
proc fw_model::figures {args} {
    lassign [run {*}$args] status output
    if {$status != 0} {
        error "vvp exited with $status: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {![regexp {^(model_\w+) = (\S+)$} $line -> name value]} {
            continue
        }
        if {[dict exists $figures $name]} {
            error "$name printed twice"
        }
        if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite]
                || !$finite} {
            error "$name is not a number: '$value'"
        }
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} {
        error "no figures printed: $output"
    }
    return $figures
}

# Returns the exit status and the first FATAL line of a run that must fail.
proc fw_model::failure {args} {
    lassign [run {*}$args] status output
    set message ""
    regexp -line {FATAL: .*$} $output message
    list [expr {$status != 0}] $message
}

proc fw_model::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc fw_model::near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance * abs($target)}
}

# Writes a copy of the nominal parameter file, passed through the command
# prefix edit, and returns its path.
proc fw_model::variant {name edit} {
    variable nominal
    variable work
    file mkdir $work
    set channel [open $nominal]
    set text [read $channel]
    close $channel
    set path [file join $work $name.params]
    set channel [open $path w]
    puts -nonewline $channel [{*}$edit $text]
    close $channel
    return $path
}

proc fw_model::replace {pattern replacement text} {
    set edited [regsub -line $pattern $text $replacement]
    if {$edited eq $text} {
        error "no line matches $pattern"
    }
    return $edited
}

# dc transimpedance

test model_high_range_peak {38.15 nA into 4 Mohm gives 0.1526 V peak} -body {
    set wave [file join $fw_model::work high_range_wave.txt]
    set figures [fw_model::figures +params=$fw_model::nominal +range=1 +field_kvm=10 +wave=$wave]
    puts "model, high range: $figures"
    set lines [split [string trim [fw_model::read_text $wave]] \n]
    lassign [lindex $lines end] last_time
    list [fw_model::near [dict get $figures model_peak_v] 0.1526 0.005] \
        [fw_model::near [dict get $figures model_top_v] [expr {0.5 + 0.1526}] 0.005] \
        [fw_model::near [dict get $figures model_bottom_v] [expr {0.5 - 0.1526}] 0.005] \
        [expr {[llength $lines] == 3384}] [fw_model::near $last_time 0.03383 1e-6]
} -result {1 1 1 1 1}

test model_reversed_field {a negative field swaps the plateaus, not the peak} -body {
    set figures [fw_model::figures +params=$fw_model::nominal +range=1 +field_kvm=-10]
    list [fw_model::near [dict get $figures model_peak_v] 0.1526 0.005] \
        [fw_model::near [dict get $figures model_top_v] [expr {0.5 - 0.1526}] 0.005] \
        [fw_model::near [dict get $figures model_bottom_v] [expr {0.5 + 0.1526}] 0.005]
} -result {1 1 1}

test model_offset_sign {a 10 mV offset raises both plateaus by 10 mV} -body {
    set params [fw_model::variant offset {fw_model::replace {^offset_v .*$} {offset_v 0.01}}]
    set figures [fw_model::figures +params=$params +range=1 +field_kvm=10]
    list [fw_model::near [dict get $figures model_top_v] [expr {0.51 + 0.1526}] 0.002] \
        [fw_model::near [dict get $figures model_bottom_v] [expr {0.51 - 0.1526}] 0.002] \
        [fw_model::near [dict get $figures model_peak_v] 0.1526 0.005]
} -result {1 1 1}

test model_step_sign {current into IN drives OUT down by i times RF} -body {
    set down [fw_model::figures +params=$fw_model::ideal +step_na=50 +stop_s=1e-3]
    set up [fw_model::figures +params=$fw_model::ideal +step_na=-50 +stop_s=1e-3]
    list [fw_model::near [dict get $down model_step_final_v] 0.3 0.001] \
        [fw_model::near [dict get $up model_step_final_v] 0.7 0.001] \
        [fw_model::near [dict get $down model_step_start_v] 0.5 1e-6]
} -result {1 1 1}

# range

test model_low_range_peak {RANGE low uses rf_lo_ohm, a tenth of the peak} -body {
    set figures [fw_model::figures +params=$fw_model::nominal +range=0 +field_kvm=10]
    puts "model, low range: $figures"
    fw_model::near [dict get $figures model_peak_v] 0.01526 0.005
} -result 1

test model_unknown_range_is_low {an unknown or floating RANGE gives the low range} -body {
    set verdicts {}
    foreach level {x z} {
        set figures [fw_model::figures +params=$fw_model::nominal +range=$level +field_kvm=10]
        lappend verdicts [fw_model::near [dict get $figures model_peak_v] 0.01526 0.005]
    }
    set verdicts
} -result {1 1}

# waveform file

test model_wave_every_step {+wave_every_s=1e-6 writes every 1 us step of the period} -body {
    set wave [file join $fw_model::work every_step_wave.txt]
    fw_model::figures +params=$fw_model::nominal +range=1 +wave=$wave +wave_every_s=1e-6
    set lines [split [string trim [fw_model::read_text $wave]] \n]
    lassign [lindex $lines 1] second_time
    lassign [lindex $lines end] last_time
    list [llength $lines] [fw_model::near $second_time 1e-6 1e-9] [fw_model::near $last_time 0.033834 1e-9]
} -result {33835 1 1}

# step time constant

test model_high_range_tau {the 63% time of a step is rf_hi cf_hi, 20 us} -body {
    set figures [fw_model::figures +params=$fw_model::ideal +range=1 +step_na=50 +stop_s=1e-3 \
        +time_step_s=1e-7]
    puts "model, high-range step: $figures"
    fw_model::near [dict get $figures model_step_t63_s] 20e-6 0.02
} -result 1

test model_low_range_tau {the 63% time of a step is rf_lo cf_lo, 6 us} -body {
    set figures [fw_model::figures +params=$fw_model::ideal +range=0 +step_na=-500 +stop_s=1e-3 \
        +time_step_s=1e-7]
    list [fw_model::near [dict get $figures model_step_t63_s] 6e-6 0.02] \
        [fw_model::near [dict get $figures model_step_final_v] 0.7 0.001]
} -result {1 1}

test model_slew_limit {at 1 kV/s a 0.2 V step reaches 63% after 126 us} -body {
    set params [fw_model::variant slow \
        {fw_model::replace {^slew_v_per_s .*$} {slew_v_per_s 1e3}}]
    set figures [fw_model::figures +params=$params +step_na=50 +stop_s=2e-3]
    fw_model::near [dict get $figures model_step_t63_s] 126.4e-6 0.03
} -result 1

test model_flat_step_fails {a step that does not move the output is an error} -body {
    fw_model::failure +params=$fw_model::ideal +step_na=0 +stop_s=1e-3
} -match glob -result {1 {FATAL: *does not move*}}

# clamps

test model_clamps {a 20x overload stops at out_low_v and out_high_v} -body {
    set figures [fw_model::figures +params=$fw_model::nominal +range=1 +field_kvm=200]
    list [fw_model::near [dict get $figures model_top_v] 1.5 1e-6] \
        [fw_model::near [dict get $figures model_bottom_v] 0.1 1e-6] \
        [fw_model::near [dict get $figures model_peak_v] 0.7 1e-6]
} -result {1 1 1}

# missing and garbled input

test model_missing_file_fails {a parameter file that is not there is an error} -body {
    fw_model::failure +params=[file join $fw_model::work no_such.params]
} -match glob -result {1 {FATAL: *can't be opened*}}

test model_no_params_fails {a run without +params is an error} -body {
    fw_model::failure +range=1
} -match glob -result {1 {FATAL: *+params=FILE is required*}}

test model_garbled_line_fails {a line with three fields is an error} -body {
    set params [fw_model::variant garbled \
        {fw_model::replace {^cf_hi_f .*$} {cf_hi_f 5e-12 5e-12}}]
    fw_model::failure +params=$params
} -match glob -result {1 {FATAL: *line 4: expected 'name value'*}}

test model_missing_name_fails {a parameter left out is an error} -body {
    set params [fw_model::variant missing {fw_model::replace {^pole2_hz .*\n} {}}]
    fw_model::failure +params=$params
} -match glob -result {1 {FATAL: *pole2_hz is missing*}}

test model_unknown_name_fails {a name the model does not know is an error} -body {
    set params [fw_model::variant unknown {fw_model::replace {^a0 } {gain }}]
    fw_model::failure +params=$params
} -match glob -result {1 {FATAL: *unknown name gain*}}

test model_repeated_name_fails {a name given twice is an error} -body {
    set params [fw_model::variant repeated {fw_model::replace {^(a0 .*)$} "\\1\na0 1e5"}]
    fw_model::failure +params=$params
} -match glob -result {1 {FATAL: *a0 given twice*}}

test model_spice_suffix_fails {4meg is not an SI number} -body {
    set params [fw_model::variant suffix {fw_model::replace {^rf_hi_ohm .*$} {rf_hi_ohm 4meg}}]
    fw_model::failure +params=$params
} -match glob -result {1 {FATAL: *rf_hi_ohm is not a number: '4meg'*}}

test model_zero_resistance_fails {a zero rf_lo_ohm is an error} -body {
    set params [fw_model::variant zero {fw_model::replace {^rf_lo_ohm .*$} {rf_lo_ohm 0}}]
    fw_model::failure +params=$params
} -match glob -result {1 {FATAL: *rf_lo_ohm must be positive*}}

test model_negative_slew_fails {a negative slew_v_per_s is an error} -body {
    set params [fw_model::variant negative \
        {fw_model::replace {^slew_v_per_s .*$} {slew_v_per_s -1e6}}]
    fw_model::failure +params=$params
} -match glob -result {1 {FATAL: *slew_v_per_s must be positive*}}

test model_garbled_plusarg_fails {a field that is not a number is an error} -body {
    fw_model::failure +params=$fw_model::nominal +field_kvm=ten
} -match glob -result {1 {FATAL: *+field_kvm is not a number*}}

test model_garbled_range_fails {a RANGE other than 0, 1, x or z is an error} -body {
    fw_model::failure +params=$fw_model::nominal +range=high
} -match glob -result {1 {FATAL: *+range must be 0, 1, x or z*}}

test model_garbled_wave_step_fails {a zero +wave_every_s is an error} -body {
    fw_model::failure +params=$fw_model::nominal +wave_every_s=0
} -match glob -result {1 {FATAL: *+wave_every_s must be positive*}}
