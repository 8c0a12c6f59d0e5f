drc off

source [file join [file dirname [info script]] procs.tcl]

# sources of a device whose gate contacts are at the bottom rise to its upper ring
proc roof {name columns} {
    foreach j $columns {
        rect m1 [expr {[column $name $j] - 0.115}] [expr {[get $name y1] - 1}] \
            [expr {[column $name $j] + 0.115}] [get $name y1]
    }
}

# a riser onto a gate bar or a ring: cuts along the bar below, along the riser above
proc drop {x y} {
    via via1 $x $y 2 1
    via via2 $x $y 1 2
}

# the middle of a device's diffusion, which sits away from its gate contacts
proc middle {name} {
    if {[get $name botc]} {
        expr {[get $name y1] - [get $name w] / 2.0 - 0.475}
    } else {
        expr {[get $name y0] + [get $name w] / 2.0 + 0.475}
    }
}

load fw_output_stage

# miller capacitors
# CC1 (A, top plate GP) and CC2 (B, top plate GN) in one 2 x 4 array, ABBA over
# BAAB; every second column is flipped so that two columns share one strip of
# bottom plate contacts

set order {{B A A B} {A B B A}}
set plate 30.3
set columns {0 32.7 64.2 96.9}
set flips {{} h {} h}
set rowgap 2.3
set rows [list 0 [expr {$plate + $rowgap}]]
set arrayright [expr {[lindex $columns end] + $plate}]
set top [expr {2 * $plate + $rowgap}]

box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit w 29.9 l 29.9
set mim [instance list celldef unit]
select cell unit
delete
foreach row $order y $rows r {0 1} {
    foreach unit $row x $columns flip $flips c {0 1 2 3} {
        box values ${x}um ${y}um ${x}um ${y}um
        getcell $mim {*}$flip
        identify cc${unit}_$r$c
    }
}

# bottom plates of the two rows joined through the contact gaps, and the two
# halves of each row across the middle gap
foreach c {0 2} {
    rect m3 [expr {[lindex $columns $c] + $plate}] 0 [lindex $columns [expr {$c + 1}]] $top
}
foreach y $rows {
    rect m3 [expr {[lindex $columns 1] + $plate}] $y [lindex $columns 2] [expr {$y + $plate}]
}

# top plates to GP and GN
# GP runs above GN along the gap between the rows. Each unit drops a tab from its
# plate: to the track beside it, or across that track to the far one, which then
# hops over the tab on metal5 (metal3 must keep 1.34 um from the plates, and the
# gap has no room for that). Upper tabs sit right of their unit's centre and
# lower tabs left of it, so that the array turned through half a circle is
# itself with GP and GN exchanged.
set mid [expr {$plate + $rowgap / 2.0}]
set gp [expr {$mid + 0.545}]
set gn [expr {$mid - 0.545}]
set inset 0.395
set tab 1.0
set skew 4.7
set jump 2.29
set risers [list [expr {$arrayright + 4.3}] [expr {$arrayright + 7.8}]]

set tracks [dict create GP $gp GN $gn]
set plates {A GP B GN}
set hops {GP {} GN {}}
foreach row $order y $rows near {GN GP} side {-1 1} {
    foreach unit $row x $columns {
        set net [dict get $plates $unit]
        set x [expr {$x + $plate / 2.0 + $side * $skew}]
        if {$net ne $near} {dict lappend hops $near $x}
        set reach [expr {[dict get $tracks $net] - $side * 0.2}]
        set edge [expr {$side < 0 ? $plate - $inset - 0.4 : $y + $inset + 0.4}]
        rect m4 [expr {$x - $tab / 2}] $edge [expr {$x + $tab / 2}] $reach
    }
}

# the layout check follows nets through metal4 only, so each piece of a track
# beyond a hop carries its own label
dict set cuts via4 {0.8 1.6 0.19 {m4 0 0} {m5 0.21 0.12}}
dict for {net y} $tracks {
    set from 0.2
    foreach x [lsort -real [dict get $hops $net]] {
        hwire m4 $y $from [expr {$x - $jump}]
        hwire m5 $y [expr {$x - $jump}] [expr {$x + $jump}] 1.6
        via via4 [expr {$x - $jump}] $y
        via via4 [expr {$x + $jump}] $y
        set from [expr {$x + $jump}]
        tag $net m4 [expr {$from + 2.5}] $y
    }
    hwire m4 $y $from [lindex $risers 1]
    pin $net m4 0 [expr {$y - 0.2}] 0.6 [expr {$y + 0.2}]
}

# output devices and class-AB pair
# one column beside the array, MOP in two halves under VDD and MON in two halves
# above VSS, so that GP and GN each reach two gate bars; MFP in its own well on
# GP, MFN below it; every row has a dummy finger at either end

# a ring is w + 1.31 um tall around a PMOS and w + 1.26 um around an NMOS; the
# upper ring of MOP lies inside the VDD rail, and MON's upper gate bar mirrors
# MOP's about the row gap
set left [expr {$arrayright + 0.9}]
set narrow [expr {$left + 2.0}]
set x1 [device mopa $left [expr {$top - 1.085 - 11.31}] pfet_01v8_lvt w 10 l 2 nf 4 topc 0 botc 1]
device mopb $left [expr {[get mopa y0] - 0.7 - 11.31}] pfet_01v8_lvt w 10 l 2 nf 4 topc 0 botc 1
device mfp $narrow [expr {[get mopb y0] - 2.0 - 11.31}] pfet_01v8_lvt w 10 l 1 nf 4 topc 0 botc 1
device mfn $narrow [expr {[get mfp y0] - 1.0 - 6.26}] nfet_01v8_lvt w 5 l 1 nf 4 topc 1 botc 0
device mona $left [expr {2 * $mid - [get mopa y0] - 3.76}] nfet_01v8_lvt w 2.5 l 2 nf 4 topc 1 botc 0
device monb $left [expr {[get mona y1] + 0.7}] nfet_01v8_lvt w 2.5 l 2 nf 4 topc 1 botc 0
set right [expr {$x1 + 0.265}]

foreach x [list [get mopa x0] [get mopa x1]] {
    rect m1 [expr {$x - 0.115}] [get mopb y1] [expr {$x + 0.115}] [get mopa y0]
    rect m1 [expr {$x - 0.115}] [get mona y1] [expr {$x + 0.115}] [get monb y0]
}
rect nwell [expr {[get mopa x0] - 0.265}] [get mopb y1] [expr {[get mopa x1] + 0.265}] [get mopa y0]

# output drains, at two heights in each PMOS half and one in each NMOS half
set drains {}
foreach name {mopa mopb} {
    roof $name {0 1 3 4}
    gatebar $name bottom 1 2
    tiegate $name bottom {0 3}
    foreach offset {-1 1} {lappend drains $name [expr {[middle $name] + $offset}]}
}
foreach name {mona monb} {
    ground $name {0 1 3 4}
    gatebar $name top 1 2
    tiegate $name top {0 3}
    lappend drains $name [middle $name]
}
foreach {name y} $drains {
    set net [expr {[string match mop* $name] ? "VDD" : "VSS"}]
    straps $name [list $net $net AMP_OUT $net $net] [dict create AMP_OUT $y]
}

roof mfp {0 1 3 4}
gatebar mfp bottom 1 2
tiegate mfp bottom {0 3}
set gnstrap [expr {[middle mfp] - 3.1}]
straps mfp {GP GP GN GP GP} [dict create GN $gnstrap]
hwire m2 $gnstrap {*}$risers

gatebar mfn top 1 2
tiesource mfn {0 3}
set gnsource [expr {[middle mfn] + 1.2}]
set gpdrain [expr {[middle mfn] - 1.2}]
straps mfn {GN GN GP GN GN} [dict create GN $gnsource GP $gpdrain]

# AMP_OUT from the drains to the array's bottom plates
set tap [expr {$left + 0.2}]
foreach {name y} $drains {
    hwire m2 $y $tap [column $name 2] 0.8
    via via2 $tap $y 1 2
    hwire m3 $y [expr {$arrayright - 0.2}] $tap 0.8
}

# GP and GN risers, doubled and mirror images about the middle of the row gap
set gpend [bar mopa bottom]
set gnend [bar mona top]
foreach x $risers {
    via via3 $x $gp
    vwire m3 $x $gp $gpend
    foreach y [list [bar mopb bottom] $gpend [get mfp y1]] {drop $x $y}
    set j [expr {$x < [column mfp 2] ? 1 : 3}]
    rect m1 $x [expr {[get mfp y1] - 0.13}] [column mfp $j] [expr {[get mfp y1] + 0.13}]

    via via3 $x $gn
    vwire m3 $x $gn $gnend
    foreach y [list [bar monb top] $gnend] {drop $x $y}
    foreach y [list $gnstrap $gnsource] {via via2 $x $y 1 2}
}

# GP down to the floating NMOS drain; GN has an open stub of the same length
# beside it, turned through half a circle, to keep the two loads equal
set reach [expr {$gp - $gpdrain}]
set x [expr {[column mfn 2] - 0.75}]
hwire m3 $gp [lindex $risers 0] $x
via via3 $x $gp
vwire m3 $x $gp $gpdrain
via via2 $x $gpdrain 1 2
hwire m2 $gpdrain $x [column mfn 2]

set x [expr {[column mfn 2] + 0.75}]
hwire m3 $gn [lindex $risers 1] $x
via via3 $x $gn
vwire m3 $x $gn [expr {$gn + $reach}]

# GN carries a strap along the VSS rail that makes up for the output PMOS's
# wider gate, which loads GP alone
set balance 36
foreach x $risers {
    vwire m3 $x 0.6 $gnend
    via via2 $x 0.6
}
hwire m2 0.6 [expr {[lindex $risers 1] - $balance}] [lindex $risers 1] 0.8

# bias down the right edge, clear of the GP and GN risers, to the floating gates
foreach net {VABP VABN} name {mfp mfn} side {bottom top} x [list [expr {$right + 0.6}] [expr {$right + 1.3}]] {
    set y [bar $name $side]
    via via1 [expr {[column $name 2] + 0.55}] $y
    hwire m2 $y [expr {[column $name 2] + 0.55}] $x 0.4
    via via2 $x $y 1 2
    vwire m3 $x $y [expr {$top - 0.2}]
    pin $net m3 [expr {$x - 0.2}] [expr {$top - 0.6}] [expr {$x + 0.2}] $top
}
set right [expr {$right + 1.5}]

# rings to the rails
foreach x [list [get mona x0] [column mona 2] [get mona x1]] {
    rect m1 [expr {$x - 0.25}] 1.2 [expr {$x + 0.25}] [get mona y0]
}
foreach x [list [get mfn x0] [get mfn x1]] {
    rect m1 [expr {$x - 0.25}] [get monb y1] [expr {$x + 0.25}] [get mfn y0]
}

# rails
rect m1 0 0 $right 1.2
rect m1 0 [expr {$top - 1.2}] $right $top
set x [column mopa 2]
pin VSS m1 [expr {$x - 2}] 0 [expr {$x + 2}] 1.2
pin VDD m1 [expr {$x - 2}] [expr {$top - 1.2}] [expr {$x + 2}] $top

# output at the bottom edge, below the middle of the array
set x [expr {$arrayright / 2.0}]
pin AMP_OUT m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.6

gds write build/layout/fw_output_stage.gds
quit -noprompt
