# usage: tclsh scripts/plots.tcl
# runs the sign-off testbenches with plot_data set and draws the datasheet's
# plots into doc/ with gnuplot

proc fail {message} {
    puts stderr "plots: error: $message"
    exit 1
}

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
foreach tool {signoff gnuplot} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}

# one signoff sim a testbench and corner; returns the data file of each run
proc simulate {bench corner file} {
    set out [file join build plots $bench.$corner]
    set command [list signoff sim signoff/foul_weather.toml $bench --corner $corner \
        --samples 0 --at plot_data=1 --out $out]
    if {[catch {exec {*}$command 2>@1} output]} {
        fail "$bench at $corner failed:\n$output"
    }
    if {[string match "*ngspice: Error*" $output]} {
        fail "$bench at $corner did not run:\n$output"
    }
    set found [lsort [glob -nocomplain -directory [file join $out spec $bench] */$file]]
    if {[llength $found] == 0} {
        fail "$bench at $corner wrote no $file"
    }
    foreach path $found {
        if {[file size $path] == 0} {
            fail "$path is empty"
        }
    }
    return $found
}

proc draw {script settings} {
    set assignments {}
    dict for {name value} $settings {
        lappend assignments "$name='$value'"
    }
    if {[catch {exec gnuplot -e [join $assignments "; "] [file join scripts plots $script] 2>@1} output]} {
        fail "gnuplot $script: $output"
    }
    set png [dict get $settings out]
    if {![file exists $png] || [file size $png] == 0} {
        fail "gnuplot $script wrote no $png"
    }
    puts "plots: $png ([file size $png] bytes)"
}

# output square wave at full scale, both ranges
lassign [simulate field_mill tt square_wave.txt] low high
draw square_wave.gp [dict create high $high low $low out doc/square_wave.png]

# input noise density at the three corners
set densities {}
foreach corner {tt ss_cold ff_hot} {
    dict set densities $corner [lindex [simulate noise $corner noise_density.txt] 0]
}
draw noise_density.gp [dict create tt [dict get $densities tt] ss [dict get $densities ss_cold] \
    ff [dict get $densities ff_hot] out doc/noise_density.png]

# loop gain and phase, both ranges
lassign [simulate loop tt loop_response.txt] low high
draw loop_response.gp [dict create high $high low $low out doc/loop_response.png]

# linearity error against field, from the linearity record
set record [file join build records linearity.txt]
if {![file isfile $record]} {
    fail "no $record: run make linearity first"
}
set channel [open $record]
set text [read $channel]
close $channel
set data {}
foreach line [split $text \n] {
    if {[regexp {^(transistors|model)\s+(high|low)\s+(\S+)\s+\S+\s+\S+\s+(\S+)$} $line -> source range field error]} {
        dict lappend data $source.$range "$field $error"
    }
}
set files {}
foreach key {transistors.high transistors.low model.high model.low} {
    if {![dict exists $data $key] || [llength [dict get $data $key]] < 5} {
        fail "$record holds fewer than five $key points"
    }
    set path [file join build plots linearity.$key.dat]
    set channel [open $path w]
    puts $channel [join [lsort -real -index 0 [dict get $data $key]] \n]
    close $channel
    dict set files $key $path
}
draw linearity.gp [dict create high [dict get $files transistors.high] low [dict get $files transistors.low] \
    model_high [dict get $files model.high] model_low [dict get $files model.low] out doc/linearity.png]
