drc off

source [file join [file dirname [info script]] procs.tcl]

# input pair
# ABBA over BAAB in one n-well on TAIL, drawn in its own cell and placed turned
# through a right angle, so that its rows stand beside the sink rows

# the first and last finger of each run of units of one device in a row
proc pairruns {order device} {
    global pairunit
    set runs {}
    set i 0
    foreach unit $order {
        if {$unit eq $device} {
            set first [expr {1 + $i * $pairunit}]
            set last [expr {($i + 1) * $pairunit}]
            if {[llength $runs] && [lindex $runs end 1] == $first - 1} {
                lset runs end 1 $last
            } else {
                lappend runs [list $first $last]
            }
        }
        incr i
    }
    return $runs
}

# the two fingers of one run nearest to another run, leaving out those in use
proc nearest {run other used} {
    lassign $other first last
    set ranked {}
    for {set k [lindex $run 0]} {$k <= [lindex $run 1]} {incr k} {
        if {$k in $used} continue
        lappend ranked [list $k [expr {$k < $first ? $first - $k : ($k > $last ? $k - $last : 0)}]]
    }
    lmap pick [lrange [lsort -integer -index 1 $ranked] 0 1] {lindex $pick 0}
}

set pair fw_input_stage_pair
load $pair
set pairorder {{M1 M2 M2 M1} {M2 M1 M1 M2}}
set pairunit 16
set pairnf [expr {4 * $pairunit + 2}]
set drain {M1 F1 M2 F2}

# the rows keep their own rings, apart, to hold down the coupling between the
# gate contacts of the two inputs that face each other across the middle
set pairgap 1.0

# M1 takes its gates along the lower edge of each row, M2 along the upper edge
set side {M1 bottom M2 top}

set y 0
foreach order $pairorder r {0 1} {
    device pair$r 0 $y pfet_01v8_lvt w 23.44 l 2 nf $pairnf topc 1 botc 1
    set cy [expr {$y + 12.55}]
    set tracks(pair$r) [dict create F1 [expr {$cy - 6}] TAIL $cy F2 [expr {$cy + 6}]]

    set units {}
    foreach device $order {
        set unit {}
        for {set j 0} {$j < $pairunit} {incr j} {
            lappend unit [expr {$j % 2 ? [dict get $drain $device] : "TAIL"}]
        }
        lappend units [linsert $unit end TAIL]
    }
    dict for {net height} $tracks(pair$r) {
        hwire m2 $height [column pair$r 0] [column pair$r $pairnf] 1.0
    }
    straps pair$r [unitnets TAIL $units] $tracks(pair$r) 1.0
    rect m2 [get pair$r x0] [expr {$cy - 0.5}] [get pair$r x1] [expr {$cy + 0.5}]
    foreach x [list [get pair$r x0] [get pair$r x1]] {via via1 $x $cy 1 2}

    foreach device {M1 M2} {
        foreach run [pairruns $order $device] {
            gatebar pair$r [dict get $side $device] {*}$run
        }
    }
    tiegate pair$r [expr {$r == 0 ? "top" : "bottom"}] [list 0 [expr {$pairnf - 1}]]
    set y [expr {[get pair$r y1] + $pairgap}]
}

foreach x [list [get pair0 x0] [get pair0 x1]] {
    rect m1 [expr {$x - 0.115}] [get pair0 y1] [expr {$x + 0.115}] [get pair1 y0]
}
rect nwell [expr {[get pair0 x0] - 0.265}] [get pair0 y1] [expr {[get pair0 x1] + 0.265}] [get pair1 y0]

# each outer bar reaches the nearest middle bar of its input through two risers,
# INP across the lower row and INN across the upper row; they jog along the gap
# between the rows, clear of the other input's gate contacts
set edges [dict create \
    M1 [list pair0 [bar pair0 bottom] pair1 [bar pair1 bottom] [expr {[get pair0 y1] + 0.8}]] \
    M2 [list pair1 [bar pair1 top] pair0 [bar pair0 top] [expr {[get pair0 y1] + 0.2}]]]
set rows [dict create pair0 [lindex $pairorder 0] pair1 [lindex $pairorder 1]]
set used {}
foreach device {M1 M2} {
    lassign [dict get $edges $device] outer from middle to gap
    foreach run [pairruns [dict get $rows $outer] $device] {
        set target {}
        foreach other [pairruns [dict get $rows $middle] $device] {
            set distance [expr {max([lindex $other 0] - [lindex $run 1], [lindex $run 0] - [lindex $other 1], 0)}]
            if {$target eq {} || $distance < $best} {lassign [list $other $distance] target best}
        }
        set risers [nearest $run $target $used]
        set landings [nearest $target $run {}]
        lappend used {*}$risers
        foreach k $risers {
            set x [finger pair0 $k]
            stack $x $from
            vwire m3 $x $from $gap
            via via2 $x $gap
        }
        set ends [lmap k [concat $risers $landings] {finger pair0 $k}]
        hwire m2 $gap [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] 0.3
        foreach k $landings {
            set x [finger pair0 $k]
            vwire m2 $x $gap $to
            via via1 $x $to
        }
    }
}

# drains of the two rows joined at both ends of the rows, clear of the risers,
# which stand near the unit edges
set rungs {F1 {2 3 63 62} F2 {4 5 61 60}}
dict for {net fingers} $rungs {
    foreach k $fingers {
        set x [finger pair0 $k]
        set low [dict get $tracks(pair0) $net]
        set high [dict get $tracks(pair1) $net]
        vwire m3 $x $low $high
        via via2 $x $low
        via via2 $x $high
    }
}

select top cell
lassign [lmap value [box values] {magic::i2u $value}] pairleft pairbottom

# the pair's rows run along x in its own cell and along y in the core
load fw_input_stage
box values ${pairbottom}um ${pairleft}um ${pairbottom}um ${pairleft}um
getcell $pair 90v
set pairwidth [get pair1 y1]
set pairlength [get pair0 x1]

# folding sinks
# units VSS S F S VSS (two stacks sharing F), two units a row, six rows in a
# checkerboard, a dummy finger on VSS at each end of every row

set sinkorder {{A B} {B A} {A B} {B A} {A B} {B A}}
set sinknets {A {S1 F1} B {S2 F2}}
set sinkleft [expr {$pairwidth + 1.3}]
set y 0
foreach order $sinkorder r {0 1 2 3 4 5} {
    set name sink$r
    device $name $sinkleft $y nfet_01v8_lvt w 20 l 20 nf 10 topc 1 botc 0
    set units {}
    foreach unit $order {
        lassign [dict get $sinknets $unit] s f
        lappend units [list VSS $s $f $s VSS]
    }
    set nets [unitnets VSS $units]

    # the left unit's drain at the bottom, the right unit's drain on top
    set centre [expr {$y + 10.475}]
    lassign [dict get $sinknets [lindex $order 0]] s f
    set tracks($name) [dict create $f [expr {$centre - 7}] $s [expr {$centre - 2.5}]]
    lassign [dict get $sinknets [lindex $order 1]] s f
    dict set tracks($name) $s [expr {$centre + 2.5}]
    dict set tracks($name) $f [expr {$centre + 7}]
    dict for {net height} $tracks($name) {
        hwire m2 $height [column $name 0] [column $name 10] 1.0
    }
    straps $name $nets $tracks($name) 1.0

    set columns {}
    set j 0
    foreach net $nets {
        if {$net eq "VSS"} {lappend columns $j}
        incr j
    }
    ground $name $columns
    gatebar $name top 1 8
    tiegate $name top {0 9}
    set y [get $name y1]
}
set sinkright [get sink0 x1]
set sinktop $y

# drains, midpoints and VBN risers, each matched side doubled
set centre [expr {($sinkleft + $sinkright) / 2}]
foreach net {S1 S2} offsets {{-30 -28} {28 30}} {
    foreach offset $offsets {
        set x [expr {$centre + $offset}]
        set heights {}
        foreach r {0 1 2 3 4 5} {lappend heights [dict get $tracks(sink$r) $net]}
        vwire m3 $x [lindex [lsort -real $heights] 0] [lindex [lsort -real $heights] end]
        foreach height $heights {via via2 $x $height 1 2}
    }
}

# mirror, cascodes, tail source and class-AB replica above the sinks
# PMOS in the VDD well from the tail source on, NMOS just above the sinks at the right

set mirrororder {A B B A}
set mirrornets {A P1 B P2}
set pmosbottom [expr {$sinktop + 1}]
set x [device mt [expr {$pairwidth + 1.9}] $pmosbottom pfet_01v8_lvt w 10 l 2 nf 14 topc 1 botc 0]
set x [device mm [expr {$x + 0.5}] $pmosbottom pfet_01v8_lvt w 12.5 l 10 nf 10 topc 1 botc 0]
device mpc2 [expr {$x + 0.5}] $pmosbottom pfet_01v8_lvt w 10 l 1 nf 4 topc 1 botc 0
set x [expr {$sinkright - 6.3}]
foreach name {mc1 mc2 mrn} {
    device $name $x [expr {$sinktop + 0.5}] nfet_01v8_lvt w 5 l 1 nf 4 topc 1 botc 0
    rect m1 $x $sinktop [expr {$x + 6.3}] [expr {$sinktop + 0.5}]
    set x [expr {$x - 6.3}]
}
device mrp [expr {[get mrn x0] - 7.3}] $pmosbottom pfet_01v8_lvt w 10 l 1 nf 4 topc 1 botc 0
device mpc1 [get mc1 x0] [expr {[get mc1 y1] + 1}] pfet_01v8_lvt w 10 l 1 nf 4 topc 1 botc 0

# band tracks
set ma [expr {$pmosbottom + 2}]
set mb [expr {$pmosbottom + 4}]
set p2 [expr {$pmosbottom + 6}]
set p1 [expr {$pmosbottom + 8.5}]
set local [expr {$sinktop + 1.5}]
set gn [expr {$sinktop + 3.5}]
set gp [expr {[get mpc1 y0] + 6.2}]

set units {}
foreach unit $mirrororder {
    set drain [dict get $mirrornets $unit]
    lappend units [list VDD $drain VDD]
}
set nets [unitnets VDD $units]
straps mm $nets [dict create P1 $p1 P2 $p2]
ground mm {0 1 3 5 7 9 10}

set nets [unitnets VDD [lrepeat 6 {VDD TAIL VDD}]]
set tail [list [expr {$pmosbottom + 3}] [expr {$pmosbottom + 8}]]
foreach height $tail {
    straps mt $nets [dict create TAIL $height]
    hwire m2 $height $pairwidth [column mt 2] 0.8
    via via1 $pairwidth $height 1 2
}
ground mt {0 1 3 5 7 9 11 13 14}

foreach name {mpc2 mpc1 mrp mrn mc2 mc1} source {P2 P1 MA MB F2 F1} drain {MA GP MB MA MB GN} \
        levels [list [dict create P2 $p2 MA $ma] [dict create P1 $p1 GP $gp] \
            [dict create MA $ma MB $mb] [dict create MB $mb MA $ma] \
            [dict create F2 $local MB $mb] [dict create F1 $local GN $gn]] {
    straps $name [list $source $source $drain $source $source] $levels
}

# gates, dummies to their rings
foreach name {mt mm mpc2 mpc1 mrp mrn mc2 mc1} {
    set last [expr {[get $name nf] - 2}]
    gatebar $name top 1 $last
    if {$name in {mt mm mrp}} {
        tiegate $name top [list 0 [expr {$last + 1}]]
    } else {
        tiesource $name [list 0 [expr {$last + 1}]]
    }
}

# MA from the mirror gates down to its track, and the replica's well on MA
set x [expr {[column mm 9] - 2.5}]
stack $x [bar mm top]
vwire m3 $x [bar mm top] $ma
via via2 $x $ma
hwire m2 $ma $x [column mrn 2] 0.8
foreach x [list [get mrp x0] [get mrp x1]] {via via1 $x $ma 1 2}
hwire m2 $mb [column mrp 2] [column mc2 2] 0.8

# sink drains up to the n cascodes, doubled
foreach net {F1 F2} name {mc1 mc2} {
    foreach j {1 3} {
        set x [column $name $j]
        set heights {}
        foreach r {0 1 2 3 4 5} {lappend heights [dict get $tracks(sink$r) $net]}
        vwire m3 $x [lindex [lsort -real $heights] 0] $local
        foreach height [concat $heights $local] {via via2 $x $height 1 2}
    }
}

# the pair's drains reach the first sink row along the rungs at the lower end;
# both rungs start at the outer F1 strap, so that F1 and F2 carry equal lengths
foreach net {F1 F2} {
    set height [dict get $tracks(sink0) $net]
    foreach k [lrange [dict get $rungs $net] 0 1] x {55 56.5} {
        set y [finger pair0 $k]
        hwire m3 $y [dict get $tracks(pair0) F1] $x
        vwire m3 $x $y $height
        via via2 $x $height 1 2
    }
}

hwire m2 $p1 [column mm 8] [column mpc1 0] 0.8
hwire m2 $p2 [column mm 6] [column mpc2 0] 0.8

# rails

set left -0.265
set right [expr {$sinkright + 0.265}]
set bottom -1.6
set top [expr {$pairlength + 1.6}]
rect m1 $left $bottom $right [expr {$bottom + 1.2}]
rect m1 $sinkleft [expr {$bottom + 1.2}] $sinkright 0
rect m1 $left [expr {$top - 1.2}] $right $top
foreach name {mt mm mm mm mpc2 mpc1} share {0.5 0.2 0.5 0.8 0.5 0.5} {
    set x [expr {[get $name x0] + $share * ([get $name x1] - [get $name x0])}]
    rect m1 [expr {$x - 0.25}] [get $name y1] [expr {$x + 0.25}] [expr {$top - 0.6}]
}
set x [expr {($sinkleft + $sinkright) / 2}]
pin VSS m1 [expr {$x - 2}] $bottom [expr {$x + 2}] [expr {$bottom + 1.2}]
pin VDD m1 [expr {$x - 2}] [expr {$top - 1.2}] [expr {$x + 2}] $top

# bias risers to the top edge, VBN clear of the pair

set x [expr {$sinkleft + 21.5}]
foreach r {0 1 2 3 4 5} {stack $x [bar sink$r top]}
set risers [list VBN $x [bar sink0 top]]
foreach net {VBP VBPC VABP VABN VBNC} name {mt mpc2 mrp mrn mc2} k {2 1 1 1 1} {
    set x [finger $name $k]
    stack $x [bar $name top]
    lappend risers $net $x [bar $name top]
}
foreach {net x y} $risers {
    vwire m3 $x $y $top
    pin $net m3 [expr {$x - 0.2}] [expr {$top - 0.6}] [expr {$x + 0.2}] $top
}

set join [expr {$pairlength - 2.5}]
set x [finger mpc1 1]
stack $x [bar mpc1 top]
vwire m3 $x [bar mpc1 top] $join
via via2 $x $join
via via2 [finger mpc2 1] $join
hwire m2 $join [finger mpc2 1] $x

set x [finger mc1 1]
via via1 $x [bar mc1 top]
hwire m2 [bar mc1 top] [finger mc2 1] $x

# inputs at the bottom edge, each from its first outer bar

foreach net {INP INN} v [list [bar pair0 bottom] [bar pair1 top]] {
    set y [finger pair0 1]
    via via1 $v $y 1 2
    vwire m2 $v $bottom $y
    pin $net m2 [expr {$v - 0.2}] $bottom [expr {$v + 0.2}] [expr {$bottom + 0.6}]
}

# outputs at the right edge
# GN runs 8.5 um back past its drain to match GP, whose drain column is twice as long

foreach net {GP GN} name {mpc1 mc1} height [list $gp $gn] stub {0 8.5} {
    hwire m2 $height [expr {[column $name 2] - $stub}] [expr {$right - 0.2}]
    pin $net m2 [expr {$right - 0.6}] [expr {$height - 0.2}] $right [expr {$height + 0.2}]
}

# inner nets named for the layout checks
foreach {net x y} [list \
        F1 [column sink0 3] [dict get $tracks(sink0) F1] \
        F2 [column sink0 7] [dict get $tracks(sink0) F2] \
        S1 [column sink0 2] [dict get $tracks(sink0) S1] \
        S2 [column sink0 6] [dict get $tracks(sink0) S2] \
        TAIL [column mt 2] [lindex $tail 0] \
        P1 [column mm 2] $p1 \
        P2 [column mm 4] $p2 \
        MA [column mpc2 2] $ma \
        MB [column mrn 1] $mb] {
    tag $net m2 [expr {$x + 0.8}] $y
}

gds write build/layout/fw_input_stage.gds
quit -noprompt
