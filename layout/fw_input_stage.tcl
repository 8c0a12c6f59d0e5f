drc off
cellname create fw_input_stage
load fw_input_stage

# gap between neighbouring guard rings, small enough for their wells to merge
set sep 0.5

# drawing helpers

# magic's internal grid is 5 nm
proc ongrid {value} {expr {round($value * 200) / 200.0}}

proc rect {layer x0 y0 x1 y1} {
    box values [ongrid $x0]um [ongrid $y0]um [ongrid $x1]um [ongrid $y1]um
    paint $layer
}

# via1 on a vertical (v) or horizontal (h) strip of metal1
proc via1 {x y {along v}} {
    lassign [expr {$along eq "v" ? {0.13 0.18} : {0.18 0.13}}] dx dy
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect m2 [expr {$x - $dy}] [expr {$y - $dx}] [expr {$x + $dy}] [expr {$y + $dx}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    foreach layer {m2 m3} {
        rect $layer [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    }
}

proc strap {y x0 x1 {width 0.5}} {
    rect m2 $x0 [expr {$y - $width / 2}] $x1 [expr {$y + $width / 2}]
}

# vertical metal3 with a via2 at every height listed, optionally carried on to the top edge
proc rise {x heights {edge {}}} {
    set heights [lsort -real $heights]
    set end [expr {$edge eq {} ? [lindex $heights end] + 0.19 : $edge}]
    rect m3 [expr {$x - 0.2}] [expr {[lindex $heights 0] - 0.19}] [expr {$x + 0.2}] $end
    foreach y $heights {via2 $x $y}
}

# metal1 along guard ring centre lines, or across the gap between two rings of one net
proc bridge {x0 y0 x1 y1} {
    rect m1 [expr {$x0 - 0.115}] [expr {$y0 - 0.115}] [expr {$x1 + 0.115}] [expr {$y1 + 0.115}]
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# devices, placed by the lower left corner of their guard ring's centre line

proc place {name x y device args} {
    global cell
    set x [ongrid $x]
    set y [ongrid $y]
    box values ${x}um ${y}um ${x}um ${y}um
    # full via coverage on two sides of a ring puts mcon cuts corner to corner
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args guard 1 full_metal 1 \
        viagb 75 viagt 75 viagl 75 viagr 75
    lassign [cellname list property [instance list celldef $name] FIXED_BBOX] x0 y0 x1 y1
    set width [magic::i2u [expr {$x1 - $x0}]]
    set height [magic::i2u [expr {$y1 - $y0}]]
    # gate contacts sit this far from the device centre
    set reach [expr {[dict get $args w] / 2.0 + ([string match p* $device] ? 0.32 : 0.275)}]
    set cell($name) [dict create {*}$args reach $reach x0 $x x1 [expr {$x + $width}] \
        cx [expr {$x + $width / 2}] height $height]
    hang $name [expr {$y + $height}]
    return [expr {$x + $width}]
}

proc hang {name top} {
    global cell
    set top [ongrid $top]
    if {[dict exists $cell($name) y1]} {
        set dy [ongrid [expr {$top - [get $name y1]}]]
        select cell $name
        if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
    }
    set height [get $name height]
    dict set cell($name) y0 [expr {$top - $height}]
    dict set cell($name) y1 $top
    dict set cell($name) cy [expr {$top - $height / 2}]
}

proc get {name key} {
    global cell
    dict get $cell($name) $key
}

# the kit's finger pitch is the gate length plus one diffusion contact
proc column {name j} {
    expr {[get $name cx] + ($j - [get $name nf] / 2.0) * ([get $name l] + 0.29)}
}

proc finger {name k} {column $name [expr {$k + 0.5}]}

proc gatebar {name side first last} {
    set y [expr {[get $name cy] + ($side eq "top" ? 1 : -1) * [get $name reach]}]
    set half [expr {[get $name l] / 2.0 - 0.02}]
    rect m1 [expr {[finger $name $first] - $half}] [expr {$y - 0.115}] \
        [expr {[finger $name $last] + $half}] [expr {$y + 0.115}]
    for {set k $first} {$k <= $last} {incr k} {via1 [finger $name $k] $y h}
    return $y
}

# dummy gates go straight up to their guard ring
proc tiegate {name fingers} {
    set half [expr {[get $name l] / 2.0 - 0.02}]
    foreach k $fingers {
        set x [finger $name $k]
        rect m1 [expr {$x - $half}] [expr {[get $name cy] + [get $name reach] - 0.115}] \
            [expr {$x + $half}] [expr {[get $name y1] + 0.115}]
    }
}

# nets gives one net a diffusion column, tracks the height of each strapped net,
# and ring the net whose strap also lands on both sides of the guard ring
proc tie {name nets tracks {ring {}}} {
    set j 0
    foreach net $nets {
        if {[dict exists $tracks $net]} {via1 [column $name $j] [dict get $tracks $net]}
        incr j
    }
    if {$ring ne {}} {
        foreach x [list [get $name x0] [get $name x1]] {via1 $x [dict get $tracks $ring]}
    }
}

# folding sinks
# four rows of two-finger stacks, point symmetric about the centre, dummies at both ends

set sinknets {
    {F1 S1 VSS S2 F2 S2 VSS S1 F1 S1 VSS}
    {F2 S2 VSS S1 F1 S1 VSS S2 F2 S2 VSS}
    {VSS S2 F2 S2 VSS S1 F1 S1 VSS S2 F2}
    {VSS S1 F1 S1 VSS S2 F2 S2 VSS S1 F1}
}
set sink {nfet_01v8_lvt w 24 l 20}
set y 0
for {set r 0} {$r < 4} {incr r} {
    set x [place sink${r}l 0 $y {*}$sink nf 1]
    set x [place sink$r [expr {$x + $sep}] $y {*}$sink nf 10]
    place sink${r}r [expr {$x + $sep}] $y {*}$sink nf 1
    set cy [get sink$r cy]
    set tracks($r) [dict create F1 [expr {$cy + 9}] S1 [expr {$cy + 4.5}] VSS $cy \
        S2 [expr {$cy - 4.5}] F2 [expr {$cy - 9}]]
    tie sink$r [lindex $sinknets $r] $tracks($r) VSS
    foreach dummy [list sink${r}l sink${r}r] {
        tie $dummy {VSS VSS} $tracks($r) VSS
        tiegate $dummy 0
    }
    dict for {net height} $tracks($r) {strap $height -0.3 [expr {[get sink${r}r x1] + 0.3}] 1.0}
    lappend vbn [gatebar sink$r top 0 9]
    strap [lindex $vbn end] [column sink$r 0.5] [column sink$r 9.5] 0.4
    foreach a [list sink${r}l sink$r] b [list sink$r sink${r}r] {
        bridge [get $a x1] [get $a y0] [get $b x0] [get $a y1]
    }
    if {$r > 0} {bridge [get sink${r}l x0] [get sink[expr {$r - 1}] y1] [get sink${r}r x1] [get sink$r y0]}
    set y [expr {[get sink$r y1] + $sep}]
}
set sinktop [get sink3 y1]
set xmid [get sink0 cx]
set xleft -1
set xright [expr {[get sink0r x1] + 1}]

# every midpoint of a side joined into one net
foreach net {S1 S2} side {-1 1} {
    set heights {}
    for {set r 0} {$r < 4} {incr r} {lappend heights [dict get $tracks($r) $net]}
    rise [expr {$xmid + $side * 1.5 * 20.29}] $heights
}

# input pair
# ABBA over BAAB in one well tied to TAIL, drains at the outer ends of each row

set unit {pfet_01v8_lvt w 25 l 2}
# a guard ring is nf (l + 0.29) + 1.14 wide
set pairleft [expr {$xmid - (1 * 2.29 + 1.14) - 2 * (15 * 2.29 + 1.14) - 2.5 * $sep}]
set y [expr {$sinktop + 2}]
foreach r {0 1} order {{M1 M2 M2 M1} {M2 M1 M1 M2}} {
    set row [list pair${r}l]
    set x [place pair${r}l $pairleft $y {*}$unit nf 1]
    set cy [get pair${r}l cy]
    if {$r == 0} {
        set tracks(p$r) [dict create F1 [expr {$cy + 6}] TAIL $cy F2 [expr {$cy - 6}]]
    } else {
        set tracks(p$r) [dict create F2 [expr {$cy + 6}] TAIL $cy F1 [expr {$cy - 6}]]
    }
    # M1 takes its gates from the channel between the rows, M2 from the outer edges
    set inner [expr {$r == 0 ? "top" : "bottom"}]
    set outer [expr {$r == 0 ? "bottom" : "top"}]
    foreach device $order i {0 1 2 3} {
        set name pair$r$i
        set x [place $name [expr {$x + $sep}] $y {*}$unit nf 15]
        lappend row $name
        set drain [expr {$device eq "M1" ? "F1" : "F2"}]
        set nets {}
        for {set j 0} {$j <= 15} {incr j} {
            lappend nets [expr {($j + ($i >= 2)) % 2 ? "TAIL" : $drain}]
        }
        tie $name $nets $tracks(p$r) TAIL
        gatebar $name [expr {$device eq "M1" ? $inner : $outer}] 0 14
    }
    place pair${r}r [expr {$x + $sep}] $y {*}$unit nf 1
    lappend row pair${r}r
    foreach dummy [list pair${r}l pair${r}r] {
        tie $dummy {TAIL TAIL} $tracks(p$r) TAIL
        tiegate $dummy 0
    }
    foreach a [lrange $row 0 end-1] b [lrange $row 1 end] {
        bridge [get $a x1] [get $a y0] [get $b x0] [get $a y1]
    }
    if {$r == 1} {bridge $pairleft [get pair0l y1] [get pair1r x1] [get pair1l y0]}
    dict for {net height} $tracks(p$r) {
        strap $height [expr {$pairleft - 0.3}] [expr {[get pair${r}r x1] + 0.3}]
    }
    set y [expr {[get pair${r}l y1] + $sep}]
}
set pairright [get pair1r x1]
set pairtop [get pair1l y1]

set inp0 [expr {[get pair00 cy] + [get pair00 reach]}]
set inp1 [expr {[get pair10 cy] - [get pair10 reach]}]
rect m2 $xleft [expr {$inp0 - 0.2}] $pairright [expr {$inp1 + 0.2}]
set inn0 [expr {[get pair00 cy] - [get pair00 reach]}]
set inn1 [expr {[get pair10 cy] + [get pair10 reach]}]
set xinn [expr {$pairleft - 1.2}]
strap $inn0 $xleft $pairright 0.4
strap $inn1 [expr {$xinn - 0.3}] $pairright 0.4
rise $xinn [list $inn0 $inn1]

foreach net {F1 F2} dummy {pair0l pair0r} {
    set heights [list [dict get $tracks(p0) $net] [dict get $tracks(p1) $net]]
    for {set r 0} {$r < 4} {incr r} {lappend heights [dict get $tracks($r) $net]}
    rise [get $dummy cx] $heights
}

# mirror and p cascodes in the VDD well
# mirror fingers AABBBBAA between dummies, cascodes ABBA

place mm 10 [expr {$pairtop + 2.5}] pfet_01v8_lvt w 12.5 l 10 nf 10
set ceiling [get mm y1]
set x [get mm x1]
foreach name {mpc1a mpc2a mpc2b mpc1b} {
    set x [place $name [expr {$x + $sep}] [get mm y0] pfet_01v8_lvt w 10 l 1 nf 1]
    hang $name $ceiling
}
set cy [get mpc1a cy]
set track [dict create VDD [expr {$cy + 4.2}] P1 [expr {$cy + 2.8}] P2 [expr {$cy + 1.4}] \
    GP $cy MA [expr {$cy - 1.4}] MB [expr {$cy - 3.8}]]

tie mm {VDD VDD P1 VDD P2 VDD P2 VDD P1 VDD VDD} $track VDD
tiegate mm {0 9}
strap [dict get $track VDD] [expr {[get mm x0] - 0.3}] [expr {[get mm x1] + 0.3}]
foreach net {P1 P2} {
    strap [dict get $track $net] [expr {[get mm x0] - 0.3}] [expr {[get mpc1b x1] + 0.3}]
}
foreach name {mpc1a mpc2a mpc2b mpc1b} nets {{GP P1} {MA P2} {P2 MA} {P1 GP}} {
    tie $name $nets $track
    set vbpc [gatebar $name top 0 0]
}
foreach a {mm mpc1a mpc2a mpc2b} b {mpc1a mpc2a mpc2b mpc1b} {
    bridge [get $a x1] [get $b y0] [get $b x0] $ceiling
}
set xvbpc [expr {([get mpc1a x1] + [get mpc2a x0]) / 2}]
strap $vbpc [column mpc1a 0.5] [column mpc1b 0.5] 0.4
strap [dict get $track GP] [expr {[get mpc1a x0] - 0.3}] $xright

set ma [gatebar mm bottom 1 8]
set xma [expr {([get mpc2a x1] + [get mpc2b x0]) / 2}]
strap $ma [column mm 1.5] [expr {$xma + 0.3}] 0.4
rise $xma [list $ma [dict get $track MA]]

# tail source beside the pair, in the same VDD well

set x [expr {$pairleft - 3.5 - (12 * 2.29 + 1.14)}]
place mt $x [get mm y0] pfet_01v8_lvt w 10 l 2 nf 12
hang mt [expr {[get mm y0] - $sep}]
bridge [get mt x0] [get mt y1] [get mt x1] [get mm y0]
set cy [get mt cy]
set nets {}
for {set j 0} {$j <= 12} {incr j} {lappend nets [expr {$j % 2 ? "TAIL" : "VDD"}]}
tie mt $nets [dict create VDD [expr {$cy + 2.5}] TAIL [expr {$cy - 2.5}]] VDD
strap [expr {$cy + 2.5}] [expr {$x - 0.3}] [expr {[get mt x1] + 0.3}]
# TAIL enters through the pair's guard ring, which carries it to every row
strap [expr {$cy - 2.5}] [expr {$x - 0.3}] [expr {$pairleft + 0.3}]
via1 $pairleft [expr {$cy - 2.5}]
set vbp [gatebar mt bottom 0 11]
strap $vbp [column mt 0.5] [column mt 11.5] 0.4

# class-AB replica, the p device in its own well on MA

set x [place mrp [expr {[get mpc1b x1] + 2.25}] [get mm y0] pfet_01v8_lvt w 10 l 1 nf 2]
hang mrp [expr {$ceiling - 1}]
place mrn [expr {$x + 2.3}] [get mm y0] nfet_01v8_lvt w 10 l 1 nf 1
hang mrn [expr {$ceiling - 1}]
tie mrp {MA MB MA} $track MA
tie mrn {MA MB} $track
strap [dict get $track MA] [expr {[get mpc1a x0] - 0.3}] [expr {[get mrn x1] + 0.3}]
set vabp [gatebar mrp top 0 1]
strap $vabp [column mrp 0.5] [column mrp 1.5] 0.4
set vabn [gatebar mrn top 0 0]
strap $vabn [column mrn 0.5] [column mrn 1] 0.4

# mrn's ring down to the sinks' VSS strap
set vss [expr {[get mrn cy] - 4.6}]
set xvss [expr {([get mrp x1] + [get mrn x0]) / 2}]
via1 [get mrn x0] $vss
strap $vss [expr {$xvss - 0.2}] [get mrn x0] 0.38
rise $xvss [list $vss [dict get $tracks(3) VSS]]

# n cascodes on the sinks

set x [place mc2 [expr {$pairright + 8}] [expr {$sinktop + $sep}] nfet_01v8_lvt w 10 l 1 nf 1]
place mc1 [expr {$x + 8}] [expr {$sinktop + $sep}] nfet_01v8_lvt w 10 l 1 nf 1
foreach name {mc2 mc1} {bridge [get $name x0] $sinktop [get $name x1] [get $name y0]}
set cy [get mc2 cy]
set drain [expr {$cy + 2.5}]
set source [expr {$cy - 2.5}]
tie mc2 {MB F2} [dict create MB $drain F2 $source]
tie mc1 {GN F1} [dict create GN $drain F1 $source]
set xmb [expr {[get mc2 x1] + 2}]
set xvbnc [expr {[get mc2 x1] + 4}]
set xf2 [expr {[get mc2 x0] - 2}]
set xf1 [expr {[get mc1 x1] + 2}]
strap $drain [expr {[get mc2 x0] - 0.3}] [expr {$xmb + 0.3}]
strap $source [expr {$xf2 - 0.3}] [expr {[get mc2 x1] + 0.3}]
strap $source [expr {[get mc1 x0] - 0.3}] [expr {$xf1 + 0.3}]
strap $drain [expr {[get mc1 x0] - 0.3}] $xright
rise $xmb [list $drain [dict get $track MB]]
rise $xf2 [list $source [dict get $tracks(3) F2]]
rise $xf1 [list $source [dict get $tracks(3) F1]]
strap [dict get $track MB] [expr {[get mrp x0] - 0.3}] [expr {$xmb + 0.3}]
set vbnc [gatebar mc2 top 0 0]
gatebar mc1 top 0 0
strap $vbnc [column mc2 0.5] [column mc1 0.5] 0.4

# ring metal, closing the corners that the kit leaves notched

foreach name [array names cell] {
    lassign [list [get $name x0] [get $name y0] [get $name x1] [get $name y1]] x0 y0 x1 y1
    foreach {a b c d} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        bridge $a $b $c $d
    }
}

# rails and ports

set ytop [expr {$ceiling + 2}]
rect m1 $xleft -2 $xright 0.115
rect m1 $xleft [expr {$ceiling - 0.115}] $xright $ytop
pin VSS m1 $xleft -2 [expr {$xleft + 4}] 0.115
pin VDD m1 $xleft [expr {$ceiling - 0.115}] [expr {$xleft + 4}] $ytop
pin INP m2 $xleft [expr {$inp0 - 0.2}] [expr {$xleft + 1}] [expr {$inp1 + 0.2}]
pin INN m2 $xleft [expr {$inn0 - 0.2}] [expr {$xleft + 1}] [expr {$inn0 + 0.2}]
set gp [dict get $track GP]
pin GP m2 [expr {$xright - 1}] [expr {$gp - 0.25}] $xright [expr {$gp + 0.25}]
pin GN m2 [expr {$xright - 1}] [expr {$drain - 0.25}] $xright [expr {$drain + 0.25}]

foreach name {VBP VBPC VBN VABP VABN VBNC} \
        x [list [get mt cx] $xvbpc $xmid [column mrp 1] [column mrn 1] $xvbnc] \
        heights [list $vbp $vbpc $vbn $vabp $vabn $vbnc] {
    rise $x $heights $ytop
    pin $name m3 [expr {$x - 0.2}] [expr {$ytop - 1}] [expr {$x + 0.2}] $ytop
}

gds write build/layout/fw_input_stage.gds
quit -noprompt
