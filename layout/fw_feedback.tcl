drc off

source [file join [file dirname [info script]] procs.tcl]

# the kit draws a 0.15 um nfet_01v8_lvt at a wider finger pitch than l + 0.29,
# so the pitch is read back from the placed device
proc pitch {name} {
    expr {([get $name x1] - [get $name x0] - 1.14) / [get $name nf]}
}

# a via1 beside a narrow contact column, kept clear of the ring
proc pad {x y} {via via1 $x $y 2 1}

# from first metal up to fourth
proc tower {x y {nx 1} {ny 2}} {
    via via1 $x $y $nx $ny
    via via2 $x $y $nx $ny
    via via3 $x $y $nx $ny
}

# placement of a generated cell by the lower left corner of its bounding box
proc place {name x y} {
    select cell $name
    lassign [lmap value [box values] {magic::i2u $value}] x0 y0
    set dx [expr {$x - $x0}]
    set dy [expr {$y - $y0}]
    if {$dx != 0} {move [expr {$dx > 0 ? "e" : "w"}] [expr {abs($dx)}]um}
    if {$dy != 0} {move [expr {$dy > 0 ? "n" : "s"}] [expr {abs($dy)}]um}
    select clear
}

# feedback resistors
# 24 strips of one generator call: a dummy, NL and the second RF_LO strip, the
# 20 RF_HI strips from IN up to NH, and a dummy; drawn upright in their own
# cell, with the far ends at the top, and turned onto their side below

set strip 0.83
set strips 24
set far [list {1 2} {3 4} {5 6} {7 8} {9 10} {11 12} {13 14} {15 16} {17 18} {19 20} {21 22}]
set near [list {2 3} {4 5} {6 7} {8 9} {10 11} {12 13} {14 15} {16 17} {18 19} {20 21}]
set terminals {1 NL 2 IN 3 IN 22 NH}

set rf fw_feedback_rf
load $rf
device rf 0 0 res_high_po_0p35 w 0.35 l 200.05 nx $strips
proc stripx {k} {expr {[get rf x1] / 2.0 + ($k - ($::strips - 1) / 2.0) * $::strip}}
set headlow {0.595 2.7}
set headhigh [list [expr {[get rf y1] - 2.7}] [expr {[get rf y1] - 0.595}]]

foreach pair $far {
    lassign $pair a b
    rect m1 [expr {[stripx $a] - 0.125}] [lindex $headhigh 0] [expr {[stripx $b] + 0.125}] [lindex $headhigh 1]
}
foreach pair $near {
    lassign $pair a b
    rect m1 [expr {[stripx $a] - 0.125}] [lindex $headlow 0] [expr {[stripx $b] + 0.125}] [lindex $headlow 1]
}

# both ends of each dummy strip on the ring
foreach k [list 0 [expr {$strips - 1}]] edge [list [get rf x0] [get rf x1]] {
    foreach head [list $headlow $headhigh] {
        rect m1 $edge [lindex $head 0] [stripx $k] [lindex $head 1]
    }
}

select top cell
lassign [lmap value [box values] {magic::i2u $value}] rfx0 rfy0 rfx1 rfy1

# floorplan

set railvss 2.0
# the NL strap lies over the quiet VDD line along the bottom, clear of the
# RANGE lines beside it
set strapnl [list 1.45 2.25]
set mimbottom 2.55
set closide 94.14
set clotall 90.96
set chiside 54.62
set chitall 52.9
set mimtop [expr {$mimbottom + $clotall}]
set instrap [list [expr {$mimtop + 0.3}] [expr {$mimtop + 0.8}]]
set rfbottom [expr {$mimtop + 1.0}]
# the guard strap lies on the resistor's own substrate ring
set ringbottom [expr {$rfbottom - $rfx0}]
set guardstrap [list [expr {$ringbottom - 0.15}] [expr {$ringbottom + 0.15}]]
set rfend [expr {$rfy1 - $rfy0}]
set rfwidth [expr {$rfx1 - $rfx0}]
set ringtop [expr {$rfbottom + [get rf x1] - $rfx0}]
set height [expr {$ringtop + 0.3}]

load fw_feedback
box values 0 [grid $rfbottom]um 0 [grid $rfbottom]um
getcell $rf 270

# a point of the upright resistor cell in the leaf
proc turned {x y} {
    list [expr {$::rfy1 - $y}] [expr {$::rfbottom + $x - $::rfx0}]
}

# channel over the resistor's terminal heads, with IN between two VSS guards
# and, to its left, the sense and force lines of each node, sense first so
# that it leaves the head. AMP_OUT and OUT run in the same column below the
# arrays.
set inline [expr {$rfy1 - 1.9}]
set guards [list [expr {$inline - 1.4}] [expr {$inline + 1.4}]]
set lines [dict create]
set x [expr {$inline - 2.3}]
foreach net {NH_S NH_F NL_S NL_F} {
    dict set lines $net $x
    set x [expr {$x - 0.7}]
}
set amp [expr {[dict get $lines NH_S] + 1.0}]
set out [expr {$amp + 0.8}]
set width $rfend

# capacitors
# cap_mim_m3_1 arrays: CF_LO 3 x 3 of 28.715 um, CF_HI 2 x 2 of 24.85 um, top
# plates joined above the arrays on IN, bottom plates below on NL and NH

set cloleft 48.0
set chileft [expr {$cloleft + $closide + 1.5}]
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 clo w 28.715 l 28.715 nx 3 ny 3
place clo $cloleft $mimbottom
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 chi w 24.85 l 24.85 nx 2 ny 2
place chi $chileft [expr {$mimtop - $chitall}]

# top plate stubs and bottom plate strips of each column, from the array's centre
set arrays [list \
    clo [expr {$cloleft + $closide / 2}] 3 31.78 $mimbottom $mimtop \
    chi [expr {$chileft + $chiside / 2}] 2 27.91 [expr {$mimtop - $chitall}] $mimtop]
set tops {}
foreach {name centre n spacing bottom top} $arrays {
    set plates {}
    for {set c 0} {$c < $n} {incr c} {
        set x [expr {$centre + ($c - ($n - 1) / 2.0) * $spacing}]
        lappend tops [expr {$x - 0.73}]
        lappend plates [expr {$x + $spacing / 2 - 0.86}]
    }
    set bottoms($name) $plates
    set edges($name) [list $bottom $top]
}
foreach x $tops {
    rect m4 [expr {$x - 0.26}] $mimtop [expr {$x + 0.26}] [lindex $instrap 0]
}
rect m4 [expr {[lindex $tops 0] - 0.26}] [lindex $instrap 0] [expr {$inline + 0.4}] [lindex $instrap 1]

set chistrap [list [expr {[lindex $edges(chi) 0] - 1.3}] [expr {[lindex $edges(chi) 0] - 0.3}]]
foreach {name strap reach} [list clo $strapnl NL_F chi $chistrap NH_F] {
    foreach x $bottoms($name) {
        rect m4 [expr {$x - 0.26}] [lindex $strap 1] [expr {$x + 0.26}] [lindex $edges($name) 0]
    }
    set x [dict get $lines $reach]
    rect m4 [expr {[lindex $bottoms($name) 0] - 0.26}] [lindex $strap 0] [expr {$x + 0.3}] [lindex $strap 1]
    via via3 $x [expr {([lindex $strap 0] + [lindex $strap 1]) / 2}] 1 2
}

# IN
# one wire from the heads to the top edge, VSS metal on both sides of it and
# between its strap and the resistor

foreach k [dict keys $terminals] {
    lassign [turned [stripx $k] 1.0] x y
    set heads($k) [list $x $y]
}
foreach k {2 3} {
    lassign $heads($k) x y
    pad $x $y
}
set low [lindex $heads(2) 1]
set high [lindex $heads(3) 1]
rect m2 [expr {$x - 0.32}] [expr {$low - 0.13}] $inline [expr {$high + 0.13}]
via via2 $inline [expr {($low + $high) / 2}] 1 2
via via3 $inline [expr {($low + $high) / 2}] 1 2
rect m4 [expr {$inline - 0.4}] [lindex $instrap 0] [expr {$inline + 0.4}] $height
rect m4 [expr {[lindex $tops 0] - 0.26}] [lindex $guardstrap 0] [expr {[lindex $guards 0] + 0.25}] [lindex $guardstrap 1]
foreach x $guards {
    rect m4 [expr {$x - 0.25}] [lindex $guardstrap 0] [expr {$x + 0.25}] $height
}

# the guards reach VSS on the resistor's ring, and under IN on third metal
set ringx [expr {$rfy1 - [get rf y0]}]
tower $ringx [expr {$rfbottom + $rfwidth / 2}] 1 2
rect m4 [lindex $guards 1] [expr {$rfbottom + $rfwidth / 2 - 0.4}] $ringx [expr {$rfbottom + $rfwidth / 2 + 0.4}]
set y [expr {$ringbottom + 0.3}]
foreach x $guards {via via3 $x $y 1 2}
rect m3 [expr {[lindex $guards 0] - 0.17}] [expr {$y - 0.3}] [expr {[lindex $guards 1] + 0.17}] [expr {$y + 0.3}]

# NH and NL heads to their lines, sense line first
foreach net {NH NL} k {22 1} {
    lassign $heads($k) x y
    pad $x $y
    hwire m2 $y $x [dict get $lines ${net}_F] 0.26
    foreach side {S F} {via via2 [dict get $lines ${net}_$side] $y 1 2}
    set headline($net) $y
}

# switches
# one row for each T-switch: the two p gates of a switch in one row of
# fingers, the two n gates beside it, then the shunt to VCM; tracks for the
# midpoint, the node and the far side at three heights in every row. Each
# row of fingers begins and ends on the midpoint, with a dummy finger on it
# at each end

set rows {
    losense  {NL_S net4 OUT RANGE_BUF RANGE_INV 18 6}
    loforce  {NL_F net3 AMP_OUT RANGE_BUF RANGE_INV 4 2}
    hiforce  {NH_F net1 AMP_OUT RANGE_INV RANGE_BUF 4 2}
    hisense  {NH_S net2 OUT RANGE_INV RANGE_BUF 18 6}
}
set shuntright [expr {[dict get $lines NL_F] - 3.8}]
# VCM, quiet, stands between the gate lines and the node lines
set rightlines [dict create RANGE_BUF [expr {$shuntright + 0.8}] RANGE_INV [expr {$shuntright + 1.8}] \
    VCM [expr {$shuntright + 2.8}]]
set y 3.2
set leftmost $shuntright
foreach {row spec} $rows {
    lassign $spec node mid far pgate ngate pfingers nfingers
    set track [dict create $mid [expr {$y + 1.6}] $node [expr {$y + 3.13}] $far [expr {$y + 4.66}]]

    # from the right: shunt, n fingers, p fingers
    set shunt ${row}s
    set x [expr {$shuntright - 1.58}]
    device $shunt $x $y nfet_01v8 w 1 l 0.15 nf 1 topc 1 botc 0
    set n ${row}n
    set x [expr {$x - 0.5 - 1.14 - (2 * $nfingers + 2) * 0.48}]
    device $n $x $y nfet_01v8_lvt w 5 l 0.15 nf [expr {2 * $nfingers + 2}] topc 1 botc 0
    set p ${row}p
    set x [expr {$x - 1.0 - 1.14 - (2 * $pfingers + 2) * 0.64}]
    device $p $x $y pfet_01v8_lvt w 5 l 0.35 nf [expr {2 * $pfingers + 2}] topc 1 botc 0
    set leftmost [expr {min($leftmost, $x)}]

    foreach name [list $p $n] count [list $pfingers $nfingers] {
        set nets [list $mid]
        foreach half [list $node $far] {
            for {set j 0} {$j < $count / 2} {incr j} {lappend nets $mid $half}
        }
        lappend nets $mid $mid
        straps $name $nets $track 0.5
    }

    # each track runs on through the row; node and far side out to their lines
    set nlast [expr {2 * $nfingers + 2}]
    hwire m2 [dict get $track $mid] [column $p 0] [column $n $nlast] 0.5
    hwire m2 [dict get $track $node] [column $p 2] [dict get $lines $node] 0.5
    via via2 [dict get $lines $node] [dict get $track $node] 1 2
    set line [expr {$far eq "OUT" ? $out : $amp}]
    hwire m2 [dict get $track $far] [column $p [expr {$pfingers + 2}]] $line 0.5
    via via2 $line [dict get $track $far] 1 2

    # the n ring onto the shunt's ring
    rect m1 [get $n x1] [expr {$y - 0.115}] [get $shunt x0] [expr {$y + 0.115}]

    # midpoint onto the shunt's drain
    set sy [expr {$y + 0.975}]
    set x [column $n $nlast]
    via via1 [column $shunt 0] $sy 1 2
    hwire m2 $sy $x [column $shunt 0] 0.26
    vwire m2 $x $sy [dict get $track $mid] 0.26

    # shunt source to VCM, shunt gate to its line on the right
    via via1 [column $shunt 1] $sy 1 2
    hwire m2 $sy [column $shunt 1] [dict get $rightlines VCM] 0.26
    via via2 [dict get $rightlines VCM] $sy 1 2
    set gy [expr {$y + 1.75}]
    pad [finger $shunt 0] $gy
    hwire m2 $gy [finger $shunt 0] [dict get $rightlines $pgate] 0.26
    via via2 [dict get $rightlines $pgate] $gy 1 2

    # p gates along the top, to the left
    set last [expr {2 * $pfingers}]
    set gy [gatebar $p top 1 $last]
    tiesource $p [list 0 [expr {$last + 1}]]
    pad [finger $p 1] $gy
    set gates($row) [list $pgate $gy [finger $p 1]]

    # n gates alternate between the upper and lower edge: both bars, joined
    # over the second finger, then to the right; the dummies' contacts, first
    # on the lower edge and last on the upper, go to their end columns
    set last [expr {2 * $nfingers + 1}]
    set upper [expr {[get $n y1] - 0.51}]
    set lower [expr {[get $n y0] + 0.51}]
    rect m1 [expr {[finger $n 1] - 0.145}] [expr {$upper - 0.115}] [expr {[finger $n [expr {$last - 2}]] + 0.145}] [expr {$upper + 0.115}]
    rect m1 [expr {[finger $n 2] - 0.145}] [expr {$lower - 0.115}] [expr {[finger $n [expr {$last - 1}]] + 0.145}] [expr {$lower + 0.115}]
    foreach k [list 0 $last] j [list 0 $nlast] level [list $lower $upper] {
        set edge [column $n $j]
        rect m1 [expr {min($edge, [finger $n $k]) - 0.115}] [expr {$level - 0.115}] \
            [expr {max($edge, [finger $n $k]) + 0.115}] [expr {$level + 0.115}]
        vwire m1 $edge $level [expr {[get $n y0] + 3}] 0.23
    }
    set x [finger $n 2]
    foreach level [list $upper $lower] {
        pad $x $level
        via via2 $x $level 2 1
    }
    vwire m3 $x $lower $upper 0.3
    hwire m2 $upper $x [dict get $rightlines $ngate] 0.3
    via via2 [dict get $rightlines $ngate] $upper 1 2

    set pring($row) [list $p [expr {$y + 2.4}]]
    set rowtop($row) [get $n y1]
    set rowtrack($row) $track
    set y [expr {[get $n y1] + 1.6}]
}

# lines on the right of the rows
foreach {net from to} [list \
        VCM 0.15 [expr {[dict get $rowtrack(hisense) net2] - 0.6}] \
        RANGE_INV 0.4 [expr {$rowtop(hisense) - 0.5}] \
        RANGE_BUF 1.0 [expr {$rowtop(hisense) - 0.5}]] {
    vwire m3 [dict get $rightlines $net] $from $to 0.3
}
foreach net {NH_S NH_F NL_S NL_F} row {hisense hiforce losense loforce} {
    set low [dict get $rowtrack($row) $net]
    if {$net eq "NL_F"} {set low [lindex $strapnl 0]}
    vwire m3 [dict get $lines $net] $low $headline([string range $net 0 1]) 0.3
}
vwire m3 $amp [dict get $rowtrack(loforce) AMP_OUT] [dict get $rowtrack(hiforce) AMP_OUT] 0.3
vwire m3 $out [dict get $rowtrack(losense) OUT] [dict get $rowtrack(hisense) OUT] 0.3

# lines on the left: VDD onto the p rings, and the p gates
set leftlines [dict create VDD [expr {$leftmost - 3.0}] RANGE_INV [expr {$leftmost - 2.0}] \
    RANGE_BUF [expr {$leftmost - 1.0}]]
foreach row {losense loforce hiforce hisense} {
    lassign $pring($row) p ry
    via via1 [get $p x0] $ry 1 2
    hwire m2 $ry [get $p x0] [dict get $leftlines VDD] 0.26
    via via2 [dict get $leftlines VDD] $ry 1 2
    lassign $gates($row) net gy gx
    hwire m2 $gy $gx [dict get $leftlines $net] 0.26
    via via2 [dict get $leftlines $net] $gy 1 2
}
foreach {net level} {RANGE_INV 0.4 RANGE_BUF 1.0 VDD 1.6} {
    vwire m3 [dict get $leftlines $net] $level [expr {$rowtop(hisense) - 0.5}] 0.3
}

# shunt rings down to VSS
set x [get losenses x1]
rect m1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] [get hisenses y1]

# range input
# pull-down: 40 devices of 0.42/17 in two columns of 20 sharing their rings,
# RANGE in at the top of the left column, VSS out at the top of the right one

set logicleft 9.4
set pdbottom 3.0
set pdpitch 1.68
set pdrows 20
for {set i 0} {$i < $pdrows} {incr i} {
    set y [expr {$pdbottom + ($pdrows - 1 - $i) * $pdpitch}]
    device pd$i $logicleft $y nfet_01v8 w 0.42 l 17 nf 1 topc 1 botc 0
    set y [expr {$pdbottom + $i * $pdpitch}]
    device pd[expr {$i + $pdrows}] [expr {[get pd0 x1] + 0.5}] $y nfet_01v8 w 0.42 l 17 nf 1 topc 1 botc 0
}
set pdright [get pd$pdrows x1]
set pdtop [get pd0 y1]

# ends of a device: the left column and the right column; on a long gate the
# pads lie across the columns, moved off the ring, on a short one along them
proc ends {name} {
    set y [expr {[get $name y0] + 0.475 + [get $name w] / 2.0}]
    set shift [expr {[get $name l] > 1 ? 0.05 : 0}]
    list [expr {[column $name 0] + $shift}] [expr {[column $name 1] - $shift}] $y
}

proc endpad {name x y} {
    if {[get $name l] > 1} {pad $x $y} else {via via1 $x $y 1 2}
}

# each device's drain joins the next one's source at alternate ends
for {set i 0} {$i < 2 * $pdrows - 1} {incr i} {
    set next [expr {$i + 1}]
    lassign [ends pd$i] l0 r0 y0
    lassign [ends pd$next] l1 r1 y1
    set side [expr {$i % 2 == 0 ? "right" : "left"}]
    if {$i == $pdrows - 1} {
        # across the foot of the two columns
        set foot [expr {$pdbottom - 0.6}]
        pad $l0 $y0
        pad $l1 $y1
        vwire m2 $l0 $foot $y0 0.26
        vwire m2 $l1 $foot $y1 0.26
        hwire m2 $foot $l0 $l1 0.26
        continue
    }
    set x0 [expr {$side eq "right" ? $r0 : $l0}]
    set x1 [expr {$side eq "right" ? $r1 : $l1}]
    pad $x0 $y0
    pad $x1 $y1
    vwire m2 $x0 $y0 $y1 0.26
}
set last pd[expr {2 * $pdrows - 1}]
lassign [ends $last] l r y
rect m1 [get $last x0] [expr {$y - 0.21}] [column $last 0] [expr {$y + 0.21}]

# gates on VDD through a second-metal spine in each column
set spine [expr {$pdtop + 0.5}]
foreach first [list 0 $pdrows] {
    set x [finger pd$first 0]
    for {set i $first} {$i < $first + $pdrows} {incr i} {
        pad $x [expr {[get pd$i y1] - 0.51}]
    }
    vwire m2 $x $pdbottom $spine 0.3
}

# rings: the two columns joined and run down to the VSS rail
rect m1 $logicleft 0 $pdright $pdbottom
rect m1 [get pd0 x1] $pdbottom [get pd$pdrows x0] $pdtop

# Schmitt trigger and inverters, stacked by type: name, model, w, l, left end,
# right end, gate
set nstack {
    mstn1 nfet_01v8 0.42 17 VSS net56 RANGE
    mstn2 nfet_01v8 0.42 17 net11 net56 RANGE
    mstn3 nfet_01v8 0.42 2 net11 net8 RANGE
    mstnf1 nfet_01v8 0.42 17 net11 net12 net8
    mstnf2 nfet_01v8 0.42 17 VDD net12 net8
    mbufn nfet_01v8 1 0.15 VSS RANGE_BUF net8
    minvn nfet_01v8 1 0.15 VSS RANGE_INV RANGE_BUF
}
set pstack {
    mstp1 pfet_01v8_lvt 0.42 12 VDD net55 RANGE
    mstp2 pfet_01v8_lvt 0.42 12 net9 net55 RANGE
    mstp3 pfet_01v8_lvt 0.42 2 net9 net8 RANGE
    mstpf1 pfet_01v8_lvt 0.42 17 net9 net10 net8
    mstpf2 pfet_01v8_lvt 0.42 17 VSS net10 net8
    mbufp pfet_01v8 2 0.15 VDD RANGE_BUF net8
    minvp pfet_01v8 2 0.15 VDD RANGE_INV RANGE_BUF
}

# lines 1.2 um apart, so that a stub passing another line clears its via
set west [dict create RANGE 1.0 VSS 2.2 VDD 3.4 net8 4.6 RANGE_BUF 5.8 net11 7.0 net9 8.2]
set east [dict create]
set x [expr {[get pd0 x1] + 1.2}]
foreach net {net56 net8 net12 net55 net10 RANGE_BUF RANGE_INV} {
    dict set east $net $x
    set x [expr {$x + 1.2}]
}
set reach [dict create]
proc reach {side net y} {
    global reach
    dict lappend reach $side.$net $y
}

set y [expr {$pdtop + 1.2}]
foreach stack [list $nstack $pstack] ring {VSS VDD} {
    set first $y
    foreach {name model w l a b g} $stack {
        device $name $logicleft $y $model w $w l $l nf 1 topc 1 botc 0
        lassign [ends $name] xa xb yd
        foreach net [list $a $b] x [list $xa $xb] side {west east} column {0 1} {
            if {$net eq $ring} {
                set edge [get $name [expr {$side eq "west" ? "x0" : "x1"}]]
                rect m1 $edge [expr {$yd - 0.21}] [column $name $column] [expr {$yd + 0.21}]
                continue
            }
            endpad $name $x $yd
            set line [dict get [set $side] $net]
            hwire m2 $yd $x $line 0.26
            reach $side $net $yd
        }
        set gy [expr {[get $name y1] - 0.51}]
        set gx [expr {$l > 1 ? [get $name x0] + 1.2 : [finger $name 0]}]
        pad $gx $gy
        hwire m2 $gy $gx [dict get $west $g] 0.26
        reach west $g $gy
        set y [expr {[get $name y1] + 0.5}]
    }
    # rings joined along their left edges
    rect m1 [expr {$logicleft - 0.115}] $first [expr {$logicleft + 0.115}] [expr {$y - 0.5}]
    set stacktop($ring) [expr {$y - 0.5}]
    set y [expr {$y + 1.5}]
}
set ntop $stacktop(VSS)
set logictop $stacktop(VDD)

# the n rings sit on the pull-down's rings; the p rings reach the VDD line
rect m1 [expr {$logicleft - 0.115}] $pdtop [expr {$logicleft + 0.115}] [expr {$pdtop + 1.2}]
set vy [expr {$logictop + 0.6}]
rect m1 [expr {$logicleft - 0.115}] $logictop [expr {$logicleft + 0.115}] [expr {$vy + 0.4}]
via via1 $logicleft $vy 1 2
hwire m2 $vy $logicleft [dict get $west VDD] 0.26
reach west VDD $vy

# nets on both sides, joined across the gap between the stacks
set gap [expr {$ntop + 0.45}]
foreach net {net8 RANGE_BUF} offset {0 0.6} {
    set gy [expr {$gap + $offset}]
    hwire m2 $gy [dict get $west $net] [dict get $east $net] 0.26
    reach west $net $gy
    reach east $net $gy
}

# pull-down ends and gate spine
lassign [ends pd0] l r y
pad $l $y
hwire m2 $y $l [dict get $west RANGE] 0.26
reach west RANGE $y
hwire m2 $spine [dict get $west VDD] [finger pd$pdrows 0] 0.3
reach west VDD $spine

# lines, with their vias where each stub lands
dict for {key heights} $reach {
    lassign [split $key .] side net
    set x [dict get [set $side] $net]
    foreach h $heights {via via2 $x $h 2 1}
    set low [tcl::mathfunc::min {*}$heights]
    set high [tcl::mathfunc::max {*}$heights]
    vwire m3 $x $low $high 0.3
}

# rails, VDD and VSS lines of the logic, and the lines along the bottom
set top [expr {$height - 1.2}]
rect m1 0 0 $width $railvss
# the VDD rail is second metal because it lies over the resistor's top ring,
# which is on VSS, so it is reached from third metal only
rect m2 0 $top $width $height
vwire m3 [dict get $west VDD] 1.6 [expr {$height - 0.6}] 0.3
via via2 [dict get $west VDD] [expr {$height - 0.6}] 1 2
set ringy [lindex [turned 0 0] 1]
vwire m3 [dict get $west VSS] 0.6 $ringy 0.3
stack [dict get $west VSS] 0.6 1 2
stack [dict get $west VSS] $ringy 2 1

foreach {net level} {RANGE_INV 0.4 RANGE_BUF 1.0 VDD 1.6} {
    set from [expr {$net eq "VDD" ? [dict get $west VDD] : [dict get $east $net]}]
    set to [dict get [expr {$net eq "VDD" ? $leftlines : $rightlines}] $net]
    hwire m2 $level $from $to 0.3
    foreach x [list $from [dict get $leftlines $net]] {via via2 $x $level 2 1}
    if {$net ne "VDD"} {
        via via2 [dict get $rightlines $net] $level 2 1
        vwire m3 [dict get $east $net] $level $gap 0.3
    }
}

# ports
pin VSS m1 0 0 4 $railvss
pin VDD m2 0 $top 4 $height
pin IN m4 [expr {$inline - 0.4}] [expr {$height - 0.8}] [expr {$inline + 0.4}] $height
set y [lindex [ends pd0] 2]
rect m3 0 [expr {$y - 0.165}] [dict get $west RANGE] [expr {$y + 0.165}]
pin RANGE m3 0 [expr {$y - 0.165}] 0.6 [expr {$y + 0.165}]
set y [dict get $rowtrack(loforce) AMP_OUT]
via via3 $amp $y 1 2
hwire m4 $y $amp [expr {$width - 0.3}] 0.6
pin AMP_OUT m4 [expr {$width - 0.6}] [expr {$y - 0.3}] $width [expr {$y + 0.3}]
set y [dict get $rowtrack(losense) OUT]
hwire m3 $y $out [expr {$width - 0.15}] 0.3
pin OUT m3 [expr {$width - 0.6}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
pin VCM m3 [expr {[dict get $rightlines VCM] - 0.15}] 0 [expr {[dict get $rightlines VCM] + 0.15}] 0.6

# inner nets named
foreach net {NH NL} {tag $net m2 [expr {[dict get $lines ${net}_F] + 0.4}] $headline($net)}

gds write build/layout/fw_feedback.gds
quit -noprompt
