drc off

source [file join [file dirname [info script]] procs.tcl]

load fw_bias

# the cell's lower edge, under the VSS rail, and the end of a riser there
set bottom -0.6
set reach [expr {$bottom + 0.2}]

# a metal1 to metal3 riser: a stack at the start, a via2 at every landing;
# upright cuts where the start is a column beside a ring
proc riser {x y0 y1 {landings {}} {upright 0}} {
    if {$upright} {stack $x $y0 1 2} else {stack $x $y0}
    set heights [lsort -real [concat $y0 $y1 $landings]]
    vwire m3 $x [lindex $heights 0] [lindex $heights end]
    foreach y [concat $y1 $landings] {via via2 $x $y}
}

# a drain column tied up to its own gate bar
proc diode {name j} {
    set x [column $name $j]
    set y [bar $name top]
    rect m1 [expr {$x - 0.115}] [expr {[get $name y1] - 1.5}] [expr {$x + 0.115}] $y
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.155}] [expr {$x + 0.2}] [expr {$y + 0.155}]
}

# columns of a net, by their nets in order
proc columns {nets net} {
    set found {}
    set j 0
    foreach name $nets {
        if {$name eq $net} {lappend found $j}
        incr j
    }
    return $found
}

# ring metal joining two devices across the gap between them
proc bridge {x0 x1 y0 y1} {rect m1 $x0 $y0 $x1 $y1}

# long-channel stacks of VBN, VABP and VBPC
# units VSS MID DRAIN MID VSS, a dummy finger on VSS at each end of the row;
# every gate is on VBN

proc stackrow {name x y units} {
    set nf [expr {4 * [llength $units] + 2}]
    device $name $x $y nfet_01v8_lvt w 12 l 20 nf $nf topc 1 botc 0
    set nets [unitnets VSS $units]
    ground $name [columns $nets VSS]
    gatebar $name top 1 [expr {$nf - 2}]
    tiegate $name top [list 0 [expr {$nf - 1}]]
    return $nets
}

set rowA [stackrow stackvbn 0 0 {{VSS N6 VBN N6 VSS} {VSS N6 VBN N6 VSS}}]
set rowB [stackrow stackvabp 0 [get stackvbn y1] {{VSS N9 VABP N9 VSS} {VSS N9 VABP N9 VSS}}]
set yC [expr {[get stackvabp y1] + 0.5}]
set rowC [stackrow stackvbpc 0 $yC {{VSS N7 VBPC N7 VSS}}]
bridge 0 [get stackvbpc x1] [get stackvabp y1] $yC

foreach name {stackvbn stackvabp stackvbpc} nets [list $rowA $rowB $rowC] {
    set y [get $name y0]
    set mid [lindex $nets 2]
    set drain [lindex $nets 3]
    straps $name $nets [dict create $mid [expr {$y + 4.2}] $drain [expr {$y + 8.6}]]
}

# beta multiplier pair
# one row of 10 um fingers in three diffusions, MN1 in the middle; MN2's
# dummies are tied to its source, MN1's to the ring

set betaorder {MN2 MN2 MN2 MN2 MN2 MN2 MN2 MN2 MN1 MN1 MN2 MN2 MN2 MN2 MN2 MN2 MN2 MN2}
set betasource {MN1 VSS MN2 N4}
set betadrain {MN1 NG MN2 VBP}

set runs {}
foreach unit $betaorder {
    if {[llength $runs] && [lindex $runs end 0] eq $unit} {
        lset runs end 1 [expr {[lindex $runs end 1] + 1}]
    } else {
        lappend runs [list $unit 1]
    }
}

set x [expr {[get stackvbpc x1] + 0.5}]
set betaleft $x
set betanames {}
foreach run $runs r {0 1 2} {
    lassign $run unit count
    set name beta$r
    lappend betanames $name
    set source [dict get $betasource $unit]
    set drain [dict get $betadrain $unit]
    set units [lrepeat [expr {$count / 2}] [list $source $drain $source]]
    set nets [unitnets $source $units]
    set betanets($name) $nets
    set nf [expr {$count + 2}]
    set x [device $name $x $yC nfet_01v8 w 10 l 2 nf $nf topc 1 botc 0]
    bridge [get $name x0] [get $name x1] [get stackvabp y1] $yC
    gatebar $name top 1 $count
    if {$unit eq "MN1"} {
        ground $name [columns $nets VSS]
        tiegate $name top [list 0 [expr {$nf - 1}]]
        diode $name 2
    } else {
        tiesource $name [list 0 [expr {$nf - 1}]]
    }
    set x [expr {$x + 0.5}]
}
set betaright [expr {$x - 0.5}]
set betacentre [expr {($betaleft + $betaright) / 2}]
foreach {a b} {beta0 beta1 beta1 beta2} {bridge [get $a x1] [get $b x0] $yC [expr {$yC + 1}]}

set n4 [expr {$yC + 3}]
set vbpbeta [expr {$yC + 7}]
set ngbar [bar beta0 top]
foreach name {beta0 beta2} {
    straps $name $betanets($name) [dict create N4 $n4 VBP $vbpbeta]
}
hwire m2 $n4 [column beta0 0] [column beta2 10] 0.8
hwire m2 $vbpbeta [column beta0 2] [column beta2 8] 0.8
foreach name $betanames {
    set middle [expr {([get $name x0] + [get $name x1]) / 2}]
    via via1 $middle $ngbar
}
hwire m2 $ngbar [expr {([get beta0 x0] + [get beta0 x1]) / 2}] [expr {([get beta2 x0] + [get beta2 x1]) / 2}] 0.4

# RB
# four series strips and a dummy on VSS at each side, joined by metal1 at
# alternating ends

set rbleft [expr {$betaright + 0.5}]
device rb $rbleft $yC res_high_po_0p35 w 0.35 l 9.775 nx 6
bridge $betaright $rbleft $yC [expr {$yC + 1}]
bridge $rbleft [get rb x1] [get stackvabp y1] $yC
proc strip {s} {expr {$::rbleft + 0.74 + 0.83 * $s}}
set rblow [expr {$yC + 1.65}]
set rbhigh [expr {$yC + 13.4}]
foreach {a b y} [list 1 2 $rbhigh 2 3 $rblow 3 4 $rbhigh 4 5 $rblow] {
    rect m1 [expr {[strip $a] - 0.125}] [expr {$y - 0.5}] [expr {[strip $b] + 0.125}] [expr {$y + 0.5}]
}
foreach y [list $rblow $rbhigh] {
    rect m1 $rbleft [expr {$y - 0.5}] [strip 0] [expr {$y + 0.5}]
    rect m1 [strip 5] [expr {$y - 0.5}] [get rb x1] [expr {$y + 0.5}]
}
via via1 [strip 1] $rblow 1 2
vwire m2 [strip 1] $rblow $n4 0.4
hwire m2 $n4 [column beta2 10] [strip 1] 0.8

# upper band: start-up chain in the top left corner, the beta multiplier's
# mirror above the pair, the output branches beside them

set yD [expr {$yC + [get stackvbpc y1] - [get stackvbpc y0] + 0.8}]
set vabn [expr {$yD + 1.5}]
set vbn [expr {$yD + 3.0}]
set ng [expr {$yD + 4.5}]
set vbp [expr {$yD + 6.0}]
set vbnc [expr {$yD + 7.5}]

# mirror
# MP2 MP1 MP1 MP2 in 10 um fingers; the row ends on VBP, MP2's drain and gate,
# so the end dummies are shorted on VBP

set mirrornets {VBP VBP VDD NG VDD VBP VBP}
set mirrorwidth [expr {1.14 + 6 * 2.29}]
set mirrorleft [expr {$betacentre - $mirrorwidth / 2}]
device mirror $mirrorleft $yD pfet_01v8_lvt w 10 l 2 nf 6 topc 1 botc 0
ground mirror [columns $mirrornets VDD]
gatebar mirror top 0 5
foreach net {NG VBP} height [list $ng $vbp] {
    foreach j [columns $mirrornets $net] {via via1 [column mirror $j] $height 1 2}
}
hwire m2 $vbp [column mirror 0] [column mirror 6] 0.4

# VBP and NG between the pair and the mirror, each doubled in mirror image;
# the VBP risers also close the mirror's diode and reach the bottom edge
set vbprisers [list [column mirror 1] [column mirror 5]]
set ngrisers [list [finger mirror 2] [finger mirror 3]]
foreach x $vbprisers {
    stack $x [bar mirror top]
    vwire m3 $x $reach [bar mirror top]
    foreach y [list $vbp $vbpbeta] {via via2 $x $y}
}
foreach x $ngrisers {
    vwire m3 $x $ngbar $ng
    foreach y [list $ngbar $ng] {via via2 $x $y}
}

# output mirrors MP3 and MA6 in one row, MP4 beside it
set outnets {VDD VDD VBN VDD VABN VDD VDD}
set x [device outrow [expr {[get mirror x1] + 0.5}] $yD pfet_01v8_lvt w 10 l 2 nf 6 topc 1 botc 0]
ground outrow [columns $outnets VDD]
gatebar outrow top 1 4
tiegate outrow top {0 5}
foreach net {VBN VABN} height [list $vbn $vabn] {
    via via1 [column outrow [columns $outnets $net]] $height 1 2
}
device mp4 [expr {$x + 0.5}] $yD pfet_01v8_lvt w 10 l 2 nf 1 topc 1 botc 0
ground mp4 0
via via1 [column mp4 1] $vbnc 1 2
set gates [bar mirror top]
foreach x [list [finger outrow 2] [finger mp4 0]] {via via1 $x $gates}
hwire m2 $gates [column mirror 5] [finger mp4 0] 0.4

# start-up chain MS6 to MS3, four fingers in series, gates on VSS
set chainy [expr {$yD + 11.31 - 1.73}]
set sx [expr {$chainy + 0.685}]
device chain 0 $chainy pfet_01v8 w 0.42 l 15 nf 4 topc 1 botc 0
gatebar chain top 0 3
rect m1 0 [expr {$chainy + 0.4}] [expr {[column chain 0] + 0.115}] [expr {$chainy + 0.95}]
# the cuts lean away from the ring beside the last column
via via1 [expr {[column chain 4] - 0.06}] $sx

# small devices under the chain
set x [device mn4 0 $yD nfet_01v8_lvt w 1 l 20 nf 1 topc 1 botc 0]
ground mn4 0
diode mn4 1
device mp5 [expr {$x + 5}] $yD pfet_01v8_lvt w 1 l 4 nf 1 topc 1 botc 0
ground mp5 0
diode mp5 1
device ms1 57 $yD nfet_01v8 w 1 l 1 nf 1 topc 1 botc 0
ground ms1 0
set x [expr {([get mp5 x0] + [get mp5 x1]) / 2}]
rect m1 [expr {$x - 0.25}] [get mp5 y1] [expr {$x + 0.25}] $chainy

# MS2 beside the chain
device ms2 63 $yD nfet_01v8 w 10 l 1 nf 2 topc 1 botc 0
ground ms2 {0 2}
gatebar ms2 top 0 1

foreach name {mn4 ms1 ms2} {
    bridge [get $name x0] [get $name x1] [get stackvbpc y1] $yD
}

# class-AB replicas at the right end: MA1 above RB, MA2 in its own well on
# net8, MA5 and MA4 beside it
device ma1 [get rb x0] [expr {$yD + 2}] pfet_01v8_lvt w 8 l 2 nf 1 topc 1 botc 0
ground ma1 0
diode ma1 1
set x [device ma2 [expr {[get rb x1] + 0.5}] $yC pfet_01v8_lvt w 20 l 1 nf 1 topc 1 botc 0]
ground ma2 0
diode ma2 1
set x [device ma5 [expr {$x + 0.6}] $yC nfet_01v8_lvt w 10 l 1 nf 1 topc 1 botc 0]
diode ma5 1
set x [device ma4 [expr {$x + 0.5}] $yC nfet_01v8_lvt w 2 l 2 nf 1 topc 1 botc 0]
ground ma4 0
diode ma4 1
bridge [get ma5 x1] [get ma4 x0] $yC [expr {$yC + 1}]
foreach name {ma5 ma4} {bridge [get $name x0] [get $name x1] [get stackvabp y1] $yC}

set net8 [expr {$yD + 5}]
via via1 [column ma1 1] $net8 1 2
via via1 [column ma2 0] $net8 1 2
hwire m2 $net8 [column ma1 1] [column ma2 0] 0.4
set n5 [expr {$yC + 1.5}]
foreach name {ma5 ma4} j {0 1} {via via1 [column $name $j] $n5 1 2}
hwire m2 $n5 [column ma5 0] [column ma4 1] 0.4
riser [column ma5 1] [expr {$yC + 6}] $vabn {} 1

# upper band wiring
# one metal2 track a net, from the branch that the net meets to the mirrors

set vbnx 96.5
set vabnx 103
set pulldown 60.8
hwire m2 $vabn $vabnx [expr {[get stackvbn x1] - 0.085}] 0.4
hwire m2 $vbn $vbnx [column outrow 2] 0.4
hwire m2 $ng [finger ms2 1] [column mirror 3] 0.4
hwire m2 $vbp $pulldown [column mirror 0] 0.4
hwire m2 $vbnc [column mn4 1] [column mp4 1] 0.4

# start-up: SX from the chain to MS2 and MS1's gate, MS1 pulls VBP down,
# MS2 takes its gate from NG, the chain's gates go to MN4's ring
via via1 [column ms2 1] $sx
hwire m2 $sx [finger ms1 0] [column ms2 1] 0.3
riser [finger ms1 0] [bar ms1 top] $sx
via via1 [column ms1 1] [expr {$yD + 0.975}] 1 2
hwire m2 [expr {$yD + 0.975}] [column ms1 1] $pulldown 0.4
riser $pulldown [expr {$yD + 0.975}] $vbp
riser [finger ms2 1] [bar ms2 top] $ng
riser 10 [bar chain top] [get mn4 y1]
via via1 10 [get mn4 y1]

# bias outputs down to the bottom edge
riser [column mn4 1] [expr {$yD + 0.975}] $reach [list $vbnc] 1
riser [column mp5 1] [expr {$yD + 0.975}] $reach [list [expr {$yC + 8.6}]] 1
riser [column ma2 1] [expr {$yC + 10}] $reach [list [expr {[get stackvabp y0] + 8.6}]] 1
vwire m3 $vbnx $reach $vbn
foreach y [list $vbn [expr {[get stackvbn y0] + 8.6}]] {via via2 $vbnx $y}
foreach name {stackvbn stackvabp stackvbpc} {stack $vbnx [bar $name top]}
vwire m3 $vabnx $reach $vabn
via via2 $vabnx $vabn

hwire m2 [expr {$yC + 8.6}] [column mp5 1] [column stackvbpc 3] 0.8
hwire m2 [expr {[get stackvabp y0] + 8.6}] [column stackvabp 7] [expr {[get stackvbn x1] - 0.285}] 0.8

# rails
# VSS over the lowest ring, VDD above the upper band; the PMOS rings reach up to it

set left [expr {[get stackvbn x0] - 0.115}]
set right [expr {[get stackvbn x1] + 0.115}]
set top [expr {$yD + 12.81}]
rect m1 $left $bottom $right 0.115
rect m1 $left [expr {$top - 1.0}] $right $top
foreach name {chain mirror outrow mp4 ma1} {
    foreach share {0.25 0.75} {
        set x [expr {[get $name x0] + $share * ([get $name x1] - [get $name x0])}]
        rect m1 [expr {$x - 0.25}] [get $name y1] [expr {$x + 0.25}] [expr {$top - 0.5}]
    }
}

set x 120
pin VSS m1 [expr {$x - 2}] $bottom [expr {$x + 2}] 0.115
pin VDD m1 [expr {$x - 2}] [expr {$top - 1.0}] [expr {$x + 2}] $top

# ports
foreach net {VBNC VBPC VBN VABN VBP VABP} x [list [column mn4 1] [column mp5 1] $vbnx $vabnx [lindex $vbprisers 0] [column ma2 1]] {
    pin $net m3 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$bottom + 0.6}]
}
foreach net {VABP VABN} y [list [expr {[get stackvabp y0] + 8.6}] $vabn] {
    pin $net m2 [expr {$right - 0.6}] [expr {$y - 0.2}] $right [expr {$y + 0.2}]
}

# inner nets named for the layout checks
tag NG m2 [expr {[column mirror 3] - 0.8}] $ng

gds write build/layout/fw_bias.gds
quit -noprompt
