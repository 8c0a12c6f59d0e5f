namespace eval layout::test {
    variable python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    variable check [file join $::root scripts layout_check.py]
    variable work [file join $::root build tests layout]
    variable cases [file join $work cases]
}

# the exit status and everything printed by one run of the check
proc layout::test::run {args} {
    variable python
    variable check
    set status [catch {exec $python $check {*}$args 2>@1} output options]
    if {$status == 0} {
        return [list 0 $output]
    }
    lassign [dict get $options -errorcode] kind pid code
    if {$kind ne "CHILDSTATUS"} {
        error "layout_check did not run: $output"
    }
    return [list $code $output]
}

proc layout::test::apart {output group} {
    if {![regexp -line "^$group: .* apart (\\S+) um$" $output -> distance]} {
        error "no distance for $group in: $output"
    }
    return $distance
}

proc layout::test::cases {} {
    variable python
    variable cases
    file delete -force $cases
    exec $python [file join $::tests_dir cases layout_cases.py] $cases
}

# draws a leaf from a copy of its script, with a patch applied if one is given
proc layout::test::draw {name {patch {}} {cell fw_input_stage}} {
    variable work
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir [file join $folder layout] [file join $folder build layout]
    foreach script [list $cell procs] {
        file copy [file join $::root layout $script.tcl] [file join $folder layout]
    }
    if {$patch ne {}} {
        exec patch -s -p1 -d $folder -i [file join $::tests_dir faults $patch]
    }
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    exec sh -c "cd '$folder' && magic -dnull -noconsole -rcfile '$rc' layout/$cell.tcl" \
        </dev/null >/dev/null 2>@1
    set gds [file join $folder build layout $cell.gds]
    if {![file exists $gds]} {
        error "magic wrote no layout for $name"
    }
    return $gds
}

layout::test::cases

# known answers

test centroid_known_distance {INP and INN 3 um apart read 3 um in either order} -body {
    set one [layout::test::run centroid [file join $layout::test::cases pair_apart.gds] pair]
    set two [layout::test::run centroid [file join $layout::test::cases pair_apart_swapped.gds] pair]
    list [lindex $one 0] [layout::test::apart [lindex $one 1] pair] \
        [lindex $two 0] [layout::test::apart [lindex $two 1] pair]
} -result {1 3.000 1 3.000}

test centroid_weighted_by_area {a wider unit pulls its side's centroid} -body {
    lassign [layout::test::run centroid [file join $layout::test::cases pair_weighted.gds] pair] code output
    list $code [regexp {INP \(4\.000, 1\.667\) 3\.0 um2} $output] [layout::test::apart $output pair]
} -result {1 1 1.202}

test centroid_common_passes {ABBA puts both centroids at one point} -body {
    lassign [layout::test::run centroid [file join $layout::test::cases pair_common.gds] pair] code output
    list $code [layout::test::apart $output pair]
} -result {0 0.000}

test centroid_missing_group_fails {a group with no device cannot pass} -body {
    lindex [layout::test::run centroid [file join $layout::test::cases pair_common.gds] mirror] 0
} -result 2

test centroid_beta_pair_by_drain {one gate net: the sides are read from the drains, in either order} -body {
    set one [layout::test::run centroid [file join $layout::test::cases beta_apart.gds] "beta pair"]
    set two [layout::test::run centroid [file join $layout::test::cases beta_apart_swapped.gds] "beta pair"]
    list [lindex $one 0] [layout::test::apart [lindex $one 1] "beta pair"] \
        [lindex $two 0] [layout::test::apart [lindex $two 1] "beta pair"]
} -result {1 3.000 1 3.000}

test centroid_shorted_dummy_left_out {a dummy with source and drain on one net is no member of its side} -body {
    lassign [layout::test::run centroid [file join $layout::test::cases beta_dummy.gds] "beta pair"] code output
    list $code [layout::test::apart $output "beta pair"]
} -result {1 3.000}

test centroid_mim_plates_apart {top plates 6 um apart read 6 um in either order, over one bottom plate} -body {
    set one [layout::test::run centroid [file join $layout::test::cases mim_apart.gds] miller]
    set two [layout::test::run centroid [file join $layout::test::cases mim_apart_swapped.gds] miller]
    list [lindex $one 0] [layout::test::apart [lindex $one 1] miller] \
        [lindex $two 0] [layout::test::apart [lindex $two 1] miller]
} -result {1 6.000 1 6.000}

test centroid_mim_common_passes {ABBA plates share one centroid} -body {
    lassign [layout::test::run centroid [file join $layout::test::cases mim_common.gds] miller] code output
    list $code [regexp {GP \(9\.500, 2\.000\) 32\.0 um2} $output] [layout::test::apart $output miller]
} -result {0 1 0.000}

test centroid_no_mim_fails {a layout without top plates cannot pass the Miller group} -body {
    lindex [layout::test::run centroid [file join $layout::test::cases pair_common.gds] miller] 0
} -result 2

test centroid_unknown_cell_fails {a cell with no group of its own cannot pass by default} -body {
    lindex [layout::test::run centroid [file join $layout::test::cases pair_common.gds]] 0
} -result 2

test cuts_paired_pass {cuts 0.17 and 0.45 um apart are not alone} -body {
    lassign [layout::test::run cuts [file join $layout::test::cases cuts_paired.gds]] code output
    list $code [regexp -line {^lone cuts = 0$} $output]
} -result {0 1}

test cuts_lone_fails {one via1 cut alone is found where it lies} -body {
    lassign [layout::test::run cuts [file join $layout::test::cases cuts_lone.gds]] code output
    list $code [regexp -line {^lone cuts = 1$} $output] \
        [regexp -line {^lone via1 at \(5\.075, 5\.075\)$} $output]
} -result {1 1 1}

test cuts_upper_layers {paired via3 and via4 cuts pass and a lone via4 cut is found where it lies} -body {
    lassign [layout::test::run cuts [file join $layout::test::cases cuts_upper.gds]] code output
    list $code [regexp -line {^via4 cuts = 3$} $output] [regexp -line {^lone cuts = 1$} $output] \
        [regexp -line {^lone via4 at \(10\.400, 10\.400\)$} $output]
} -result {1 1 1 1}

test cuts_far_fail {two via2 cuts 0.55 um apart are both alone} -body {
    lassign [layout::test::run cuts [file join $layout::test::cases cuts_far.gds]] code output
    list $code [regexp -line {^lone cuts = 2$} $output]
} -result {1 1}

# unreadable input

test missing_gds_fails {a missing GDS cannot pass either check} -body {
    set missing [file join $layout::test::work no_such.gds]
    list [lindex [layout::test::run cuts $missing] 0] [lindex [layout::test::run centroid $missing] 0]
} -result {2 2}

test garbled_gds_fails {a garbled GDS cannot pass either check} -body {
    set garbled [file join $layout::test::work garbled.gds]
    set channel [open $garbled w]
    puts $channel "not a stream file"
    close $channel
    list [lindex [layout::test::run cuts $garbled] 0] [lindex [layout::test::run centroid $garbled] 0]
} -result {2 2}

# the drawn core

test core_passes {the core has no lone cut and every group shares its centroid} -body {
    set gds [layout::test::draw core]
    lassign [layout::test::run cuts $gds] cuts_code cuts_output
    lassign [layout::test::run centroid $gds] centroid_code centroid_output
    puts $cuts_output
    puts $centroid_output
    list $cuts_code $centroid_code
} -result {0 0}

test core_order_swapped_fails {the planted patch M1 M1 M2 M2 fails the centroid check} -body {
    set gds [layout::test::draw order_swapped pair_order_swapped.patch]
    lassign [layout::test::run centroid $gds] code output
    puts $output
    list $code [expr {[layout::test::apart $output pair] > 0.5}] \
        [expr {[layout::test::apart $output "sinks upper"] <= 0.5}]
} -result {1 1 1}

# the drawn output stage

test output_stage_passes {the output stage has no lone cut and the Miller capacitors share their centroid} -body {
    set gds [layout::test::draw output_stage {} fw_output_stage]
    lassign [layout::test::run cuts $gds] cuts_code cuts_output
    lassign [layout::test::run centroid $gds] centroid_code centroid_output
    puts $cuts_output
    puts $centroid_output
    list $cuts_code $centroid_code [expr {[layout::test::apart $centroid_output miller] <= 0.5}]
} -result {0 0 1}

test output_stage_order_swapped_fails {the planted patch CC2 CC1 CC2 CC1 fails the centroid check} -body {
    set gds [layout::test::draw miller_swapped miller_order_swapped.patch fw_output_stage]
    lassign [layout::test::run centroid $gds] code output
    puts $output
    list $code [expr {[layout::test::apart $output miller] > 0.5}]
} -result {1 1}

# the drawn feedback network, which has no matched group of its own

test feedback_passes {the feedback network has no lone cut} -body {
    set gds [layout::test::draw feedback {} fw_feedback]
    lassign [layout::test::run cuts $gds] code output
    puts $output
    list $code [regexp -line {^lone cuts = 0$} $output]
} -result {0 1}

# the drawn bias

test bias_passes {the bias has no lone cut and both halves of the beta multiplier share their centroids} -body {
    set gds [layout::test::draw bias {} fw_bias]
    lassign [layout::test::run cuts $gds] cuts_code cuts_output
    lassign [layout::test::run centroid $gds] centroid_code centroid_output
    puts $cuts_output
    puts $centroid_output
    list $cuts_code $centroid_code [expr {[layout::test::apart $centroid_output "beta pair"] <= 0.5}] \
        [expr {[layout::test::apart $centroid_output "beta mirror"] <= 0.5}]
} -result {0 0 1 1}

test bias_order_swapped_fails {the planted patch that moves MN1 off the middle fails the centroid check} -body {
    set gds [layout::test::draw beta_swapped beta_order_swapped.patch fw_bias]
    lassign [layout::test::run centroid $gds] code output
    puts $output
    list $code [expr {[layout::test::apart $output "beta pair"] > 0.5}] \
        [expr {[layout::test::apart $output "beta mirror"] <= 0.5}]
} -result {1 1 1}
