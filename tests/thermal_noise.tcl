source [file join [file dirname [file dirname [file normalize [info script]]]] scripts figures.tcl]

namespace eval thermal_noise {
    variable boltzmann 1.380649e-23
    variable tolerance 0.05
    variable names {resistor_voltage resistor_current temperature output_noise}

    # kit model files at tt
    variable corner_tt {
        continuous/parameters_fet_tt.spice
        continuous/parameters_res_nom.spice
        continuous/parameters_cap_nom.spice
        continuous/models_global.spice
        continuous/models_fet.spice
        continuous/models_bjt.spice
        continuous/models_diodes.spice
        continuous/models_resistors.spice
        continuous/models_capacitors.spice
        corners/tt.spice
        corners/tt/specialized_cells.spice
        rescap/res_typical__cap_typical.spice
        rescap/res_typical__cap_typical__lin.spice
    }
}

proc thermal_noise::setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

proc thermal_noise::corner_header {} {
    variable corner_tt
    set combined [file join [setting PDK_ROOT /opt/pdk] [setting PDK sky130A] \
        libs.tech combined]

    set lines {}
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $name=0"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $name=1"
    }
    foreach file $corner_tt {
        set path [file join $combined $file]
        if {![file isfile $path]} {
            error "kit model file not found: $path"
        }
        lappend lines ".include $path"
    }
    lappend lines ".temp 27"
    return "[join $lines \n]\n"
}

proc thermal_noise::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc thermal_noise::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Runs a copy of the deck in its own folder, after passing its text through
# the command prefix edit when one is given, and returns ngspice's output.
proc thermal_noise::simulate {deck folder {edit {}}} {
    set ngspice [setting NGSPICE ngspice]
    if {[auto_execok $ngspice] eq ""} {
        error "ngspice not found ($ngspice)"
    }
    if {![file isfile $deck]} {
        error "deck not found: $deck"
    }

    set text [read_file $deck]
    if {[llength $edit] > 0} {
        set text [{*}$edit $text]
    }
    file delete -force $folder
    file mkdir $folder
    write_file [file join $folder [file tail $deck]] $text
    write_file [file join $folder corner_tt.spice] [corner_header]

    set here [pwd]
    cd $folder
    set status [catch {
        exec $ngspice -b [file tail $deck] < /dev/null 2>@1
    } output]
    cd $here
    write_file [file join $folder ngspice.log] $output
    if {$status} {
        error "ngspice failed on [file tail $deck]: $output"
    }
    return $output
}

proc thermal_noise::figures {log} {
    variable names
    printed::figures $log $names
}

# Holds the output noise density to 4kTR, with R taken from the resistor's
# own DC voltage and current and T from the run's temperature.
proc thermal_noise::judge {figures} {
    variable boltzmann
    variable tolerance
    dict with figures {}

    if {$resistor_current == 0} {
        error "no DC current through the resistor"
    }
    set resistance [expr {double($resistor_voltage) / $resistor_current}]
    if {$resistance <= 0} {
        error "resistance is not positive: $resistance ohm"
    }
    set kelvin [expr {$temperature + 273.15}]
    if {$kelvin <= 0} {
        error "temperature below absolute zero: $temperature C"
    }
    if {$output_noise < 0} {
        error "negative noise density: $output_noise"
    }

    set expected [expr {4.0 * $boltzmann * $kelvin * $resistance}]
    set measured [expr {double($output_noise) ** 2}]
    set ratio [expr {$measured / $expected}]
    return [dict create resistance $resistance kelvin $kelvin \
        expected $expected measured $measured ratio $ratio \
        pass [expr {abs($ratio - 1.0) <= $tolerance}]]
}

proc thermal_noise::summary {result} {
    dict with result {}
    format "R %.4g ohm at %.2f K, noise %.4g V^2/Hz, 4kTR %.4g V^2/Hz, ratio %.4f" \
        $resistance $kelvin $measured $expected $ratio
}
