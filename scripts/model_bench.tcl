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
    variable model_arguments {+range=1 +field_kvm=10}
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

proc model_bench::model_peak {folder params sources arguments} {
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
    set output [run $folder vvp.log [list vvp -n $program +params=$params {*}$arguments]]
    dict get [figures $output model_peak_v] model_peak_v
}

proc model_bench::main {} {
    variable root
    variable decks
    variable vcm_v
    variable model_sources
    variable model_arguments

    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unnamed"}]
    set ::env(ROOT) $root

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

    # model against the transistors
    set model [model_peak $folder $params $model_sources $model_arguments]
    set transistor [dict get $measured transistor_peak_v]
    set figures [list model_peak_v $model transistor_peak_v $transistor \
        agreement_pct [agreement $model $transistor]]
    lappend figures {*}[shown_figures $parameters]
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch model_bench::main message]} {
        puts stderr "model bench: $message"
        exit 1
    }
}
