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

load fw_output_stage

# miller capacitors
# CC1 (A, top plate GP) and CC2 (B, top plate GN) in one 2 x 4 array, ABBA over
# BAAB; every second column is flipped so that the bottom plate contacts of two
# columns share one strip and the middle gap stays clear for the top plates

set order {{B A A B} {A B B A}}
set plate 30.3
set columns {0 32.7 64.2 96.9}
set flips {{} h {} h}
set rowgap 2.3
set rows [list 0 [expr {$plate + $rowgap}]]
set arrayright [expr {[lindex $columns end] + $plate}]
set top [expr {2 * $plate + $rowgap}]
set centre [expr {$arrayright / 2.0}]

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
# GP runs above GN along the gap between the rows; the array is point-symmetric
# about its centre, which maps every piece of GP onto the same piece of GN
set mid [expr {$plate + $rowgap / 2.0}]
set gp [expr {$mid + 0.545}]
set gn [expr {$mid - 0.545}]
set inset 0.395
set tab 1.0
set skew 4.7
set jump 2.29

# the middle units of each row share one top plate across the middle gap
foreach y0 [list [expr {$plate - $inset - 4}] [expr {$plate + $rowgap + $inset}]] {
    rect m4 [expr {[lindex $columns 1] + $plate - $inset - 0.1}] $y0 \
        [expr {[lindex $columns 2] + $inset + 0.1}] [expr {$y0 + 4}]
}

# the outer units reach the track beside them
foreach x [list [expr {$plate / 2.0}] [expr {$arrayright - $plate / 2.0}]] {
    rect m4 [expr {$x - $tab / 2}] [expr {$plate - $inset - 0.4}] [expr {$x + $tab / 2}] [expr {$gn + 0.2}]
    rect m4 [expr {$x - $tab / 2}] [expr {$gp - 0.2}] [expr {$x + $tab / 2}] [expr {$plate + $rowgap + $inset + 0.4}]
}

set risers [list [expr {$arrayright + 4.3}] [expr {$arrayright + 7.8}]]

# the middle units cross the other track, which steps up to metal5 over them;
# metal3 is kept 1.34 um from the plates, which leaves no room for it in the gap
dict set cuts via4 {0.8 1.6 0.19 {m4 0 0} {m5 0.21 0.12}}
foreach y [list $gp $gn] cross [list [expr {$centre + $skew}] [expr {$centre - $skew}]] {
    hwire m4 $y 0.2 [expr {$cross - $jump}]
    hwire m4 $y [expr {$cross + $jump}] [lindex $risers 1]
    hwire m5 $y [expr {$cross - $jump}] [expr {$cross + $jump}] 1.6
    via via4 [expr {$cross - $jump}] $y
    via via4 [expr {$cross + $jump}] $y
}
set x [expr {$centre - $skew}]
rect m4 [expr {$x - $tab / 2}] [expr {$plate - $inset - 0.4}] [expr {$x + $tab / 2}] [expr {$gp + 0.2}]
set x [expr {$centre + $skew}]
rect m4 [expr {$x - $tab / 2}] [expr {$gn - 0.2}] [expr {$x + $tab / 2}] [expr {$plate + $rowgap + $inset + 0.4}]

# the layout check follows nets through metal4 only, so the track beyond each
# jumper carries its own label
foreach net {GP GN} y [list $gp $gn] {
    pin $net m4 0 [expr {$y - 0.2}] 0.6 [expr {$y + 0.2}]
    tag $net m4 [expr {$arrayright + 1}] $y
}

# output devices and class-AB pair
# one column beside the array: MOP in two halves under VDD, MFP in its own well
# on GP, MFN and MON above VSS; each row has a dummy finger at either end

set left [expr {$arrayright + 0.9}]
set narrow [expr {$left + 2.0}]
set x1 [device mopa $left [expr {$top - 1.085 - 11.31}] pfet_01v8_lvt w 10 l 2 nf 4 topc 0 botc 1]
device mopb $left [expr {[get mopa y0] - 0.7 - 11.31}] pfet_01v8_lvt w 10 l 2 nf 4 topc 0 botc 1
device mfp $narrow [expr {[get mopb y0] - 2.0 - 11.31}] pfet_01v8_lvt w 10 l 1 nf 4 topc 1 botc 0
device mfn $narrow [expr {[get mfp y0] - 1.0 - 6.26}] nfet_01v8_lvt w 5 l 1 nf 4 topc 1 botc 0
device mon $left [expr {2 * $mid - [get mopa y0] - 0.49 - 6.26 + 0.49}] nfet_01v8_lvt w 5 l 2 nf 4 topc 1 botc 0
set right [expr {$x1 + 0.265}]

foreach x [list [get mopa x0] [get mopa x1]] {
    rect m1 [expr {$x - 0.115}] [get mopb y1] [expr {$x + 0.115}] [get mopa y0]
}
rect nwell [expr {[get mopa x0] - 0.265}] [get mopb y1] [expr {[get mopa x1] + 0.265}] [get mopa y0]

# each output drain leaves at two heights
proc middle {name} {
    if {[get $name botc]} {
        expr {[get $name y1] - [get $name w] / 2.0 - 0.475}
    } else {
        expr {[get $name y0] + [get $name w] / 2.0 + 0.475}
    }
}

foreach name {mopa mopb} {
    roof $name {0 1 3 4}
    gatebar $name bottom 1 2
    tiegate $name bottom {0 3}
    foreach offset {-1 1} {
        set y [expr {[middle $name] + $offset}]
        straps $name {VDD VDD AMP_OUT VDD VDD} [dict create AMP_OUT $y]
    }
}
ground mon {0 1 3 4}
gatebar mon top 1 2
tiegate mon top {0 3}
foreach offset {-1 1} {
    straps mon {VSS VSS AMP_OUT VSS VSS} [dict create AMP_OUT [expr {[middle mon] + $offset}]]
}

ground mfp {0 1 3 4}
gatebar mfp top 1 2
tiegate mfp top {0 3}
set gnstrap [expr {[middle mfp] - 2.75}]
straps mfp {GP GP GN GP GP} [dict create GN $gnstrap]
hwire m2 $gnstrap {*}$risers

gatebar mfn top 1 2
tiesource mfn {0 3}
set gnsource [expr {[middle mfn] + 1.2}]
set gpdrain [expr {[middle mfn] - 1.2}]
straps mfn {GN GN GP GN GN} [dict create GN $gnsource GP $gpdrain]

# AMP_OUT from the drains to the array's bottom plates
set tap [expr {$left + 0.2}]
foreach name {mopa mopb mon} {
    foreach offset {-1 1} {
        set y [expr {[middle $name] + $offset}]
        hwire m2 $y $tap [column $name 2] 0.8
        via via2 $tap $y 1 2
        hwire m3 $y [expr {$arrayright - 0.2}] $tap 0.8
    }
}

# GP and GN risers, doubled and mirror images about the middle of the row gap
set gpend [bar mopa bottom]
set gnend [bar mon top]
foreach x $risers {
    via via3 $x $gp
    vwire m3 $x $gp $gpend
    foreach y [list [bar mopb bottom] $gpend [get mfp y1]] {drop $x $y}

    via via3 $x $gn
    vwire m3 $x $gn $gnend
    drop $x $gnend
    foreach y [list $gnstrap $gnsource] {via via2 $x $y 1 2}
}

# GP down to the floating NMOS drain
set x [expr {[column mfn 2] - 0.75}]
hwire m3 $gp [lindex $risers 0] $x
via via3 $x $gp
vwire m3 $x $gp $gpdrain
via via2 $x $gpdrain 1 2
hwire m2 $gpdrain $x [column mfn 2]

# bias from the top edge to the floating gates
foreach net {VABP VABN} name {mfp mfn} x [list [column mfp 2] [expr {[column mfp 2] + 0.75}]] {
    set y [bar $name top]
    drop $x $y
    vwire m3 $x $y $top
    pin $net m3 [expr {$x - 0.2}] [expr {$top - 0.6}] [expr {$x + 0.2}] $top
}

# rings to the rails
foreach x [list [get mon x0] [column mon 2] [get mon x1]] {
    rect m1 [expr {$x - 0.25}] 1.2 [expr {$x + 0.25}] [get mon y0]
}
foreach x [list [get mfn x0] [get mfn x1]] {
    rect m1 [expr {$x - 0.25}] [get mon y1] [expr {$x + 0.25}] [get mfn y0]
}

# rails
rect m1 0 0 $right 1.2
rect m1 0 [expr {$top - 1.2}] $right $top
set x [column mopa 2]
pin VSS m1 [expr {$x - 2}] 0 [expr {$x + 2}] 1.2
pin VDD m1 [expr {$x - 2}] [expr {$top - 1.2}] [expr {$x + 2}] $top

# output at the bottom edge, beside the device column
set x [expr {$arrayright - 2}]
pin AMP_OUT m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.6

gds write build/layout/fw_output_stage.gds
quit -noprompt
