drc off

source [file join [file dirname [info script]] procs.tcl]

load fw_bias

# the cell's lower edge, under the VSS rail, and the end of a riser there
set bottom -0.5
set reach [expr {$bottom + 0.2}]

# width of a row of fingers between the ring's centre lines
proc span {nf l} {expr {$nf * ($l + 0.29) + 1.14}}

# a metal1 to metal3 riser: a stack at the start, a via2 at every landing;
# upright cuts where the start is a column beside a ring
proc riser {x y0 y1 {landings {}} {upright 0}} {
    if {$upright} {stack $x $y0 1 2} else {stack $x $y0}
    set heights [lsort -real [concat $y0 $y1 $landings]]
    vwire m3 $x [lindex $heights 0] [lindex $heights end]
    foreach y [concat $y1 $landings] {via via2 $x $y}
}

# a bias output from a column down to the bottom edge
proc output {x y0 {landings {}}} {
    stack $x $y0 1 2
    vwire m3 $x $::reach [tcl::mathfunc::max $y0 {*}$landings]
    foreach y $landings {via via2 $x $y}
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

# a one-finger device between two end dummies in its own diffusion, columns
# source source drain drain; the source dummy goes to the ring where the ring
# is on the source, the drain dummy is part of a diode's gate bar or else is
# tied to the drain
proc single {name x y type w l {diode 1} {ringsource 1}} {
    set x1 [device $name $x $y $type w $w l $l nf 3 topc 1 botc 0]
    if {$ringsource} {
        ground $name {0 1}
        tiegate $name top 0
    } else {
        tiesource $name 0
    }
    if {$diode} {
        gatebar $name top 1 2
        diode $name 2
        diode $name 3
    } else {
        gatebar $name top 1 1
        tiesource $name 2
    }
    return $x1
}

# long-channel stacks of VBN, VABP and VBPC
# one unit a row, VSS MID DRAIN MID VSS between dummies on VSS, the rows on
# shared ring strips; every gate is on VBN

proc stackrow {name y unit} {
    device $name 0 $y nfet_01v8_lvt w 12 l 20 nf 6 topc 1 botc 0
    set nets [unitnets VSS [list $unit]]
    ground $name [columns $nets VSS]
    gatebar $name top 1 4
    tiegate $name top {0 5}
    set mid [lindex $unit 1]
    straps $name $nets [dict create $mid [expr {$y + 4.2}] [lindex $unit 2] [expr {$y + 8.6}]]
}

set y 0
foreach {name unit} {
    vbn0 {VSS N6 VBN N6 VSS}
    vbn1 {VSS N6 VBN N6 VSS}
    vabp0 {VSS N9 VABP N9 VSS}
    vabp1 {VSS N9 VABP N9 VSS}
    vbpc {VSS N7 VBPC N7 VSS}
} {
    stackrow $name $y $unit
    set y [get $name y1]
}
proc drain {name} {expr {[get $name y0] + 8.6}}
proc mid {name} {expr {[get $name y0] + 4.2}}

# the two rows of one stack have their midpoints joined, so that LVS sees
# the schematic's two series devices
set join 52
foreach {lower upper} {vbn0 vbn1 vabp0 vabp1} {
    vwire m3 $join [mid $lower] [mid $upper]
    foreach name [list $lower $upper] {via via2 $join [mid $name]}
}

set left [expr {[get vbn0 x0] - 0.115}]
set right [expr {[get vbn0 x1] + 0.115}]
# the lower band's NMOS sit on their own rings 0.5 above the stacks; the kit's
# rings around 10 um fingers are 11.26 high for NMOS and 11.30 for PMOS
set nband [expr {[get vbpc y1] + 0.5}]
set pband [expr {$nband + 11.26 + 0.8}]
set top [expr {$pband + 11.30}]

# start-up chain in the top left corner
# MS6 to MS3, four fingers in series, gates on VSS; SX at the right end

set chainy [expr {$top - 1.72}]
set sx [expr {$chainy + 0.685}]
set x [device chain 0 $chainy pfet_01v8 w 0.42 l 15 nf 4 topc 1 botc 0]
gatebar chain top 0 3
rect m1 0 [expr {$chainy + 0.4}] [expr {[column chain 0] + 0.115}] [expr {$chainy + 0.95}]

# MP5 under the chain in its well, MN4 below
single mp5 0 [expr {$chainy - 0.5 - 2.30}] pfet_01v8_lvt 1 4
bridge [get mp5 x0] [get mp5 x1] [get mp5 y1] $chainy
single mn4 0 [expr {[get mp5 y0] - 0.8 - 2.26}] nfet_01v8_lvt 1 20

# upper band: the beta multiplier's mirror centred over the pair, the output
# mirrors and the class-AB replicas at its right

set vabn [expr {$pband + 1.5}]
set vbn [expr {$pband + 3.0}]
set ng [expr {$pband + 4.5}]
set vbp [expr {$pband + 6.0}]
set vbnc [expr {$pband + 7.5}]
set replica $ng

# mirror
# MP2 MP1 MP1 MP2 in 10 um fingers; the row ends on VBP, MP2's drain and gate,
# so the end dummies are shorted on VBP

set mirrornets {VBP VBP VDD NG VDD VBP VBP}
set mirrorleft [expr {$x + 0.5}]
set x [device mirror $mirrorleft $pband pfet_01v8_lvt w 10 l 2 nf 6 topc 1 botc 0]
set mirrorcentre [expr {($mirrorleft + $x) / 2}]
ground mirror [columns $mirrornets VDD]
gatebar mirror top 0 5
foreach net {NG VBP} height [list $ng $vbp] {
    foreach j [columns $mirrornets $net] {via via1 [column mirror $j] $height 1 2}
}
hwire m2 $vbp [column mirror 0] [column mirror 6] 0.4

# output mirrors MP3 and MA6 in one row, MP4 beside it
set outnets {VDD VDD VBN VDD VABN VDD VDD}
set x [device outrow [expr {$x + 0.5}] $pband pfet_01v8_lvt w 10 l 2 nf 6 topc 1 botc 0]
ground outrow [columns $outnets VDD]
gatebar outrow top 1 4
tiegate outrow top {0 5}
foreach net {VBN VABN} height [list $vbn $vabn] {
    via via1 [column outrow [columns $outnets $net]] $height 1 2
}
set x [single mp4 [expr {$x + 0.5}] $pband pfet_01v8_lvt 10 2 0]
foreach j {2 3} {via via1 [column mp4 $j] $vbnc 1 2}
set gates [bar mirror top]
foreach x0 [list [finger outrow 2] [finger mp4 1]] {via via1 $x0 $gates}
hwire m2 $gates [column mirror 5] [finger mp4 1] 0.4

# MA1 hangs from the VDD rail; MA2 stands at the right edge in its own well,
# which is on MA1's drain
set x [single ma1 [expr {$x + 0.5}] [expr {$top - 9.30}] pfet_01v8_lvt 8 2]
set ma2left [expr {[get vbn0 x1] - 0.06 - [span 3 1]}]
single ma2 $ma2left $nband pfet_01v8_lvt 20 1
foreach j {2 3} {via via1 [column ma1 $j] $replica 1 2}
via via1 [column ma2 0] $replica 1 2
hwire m2 $replica [column ma1 2] [column ma2 0] 0.4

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

set betawidth -0.5
foreach run $runs {set betawidth [expr {$betawidth + [span [expr {[lindex $run 1] + 2}] 2] + 0.5}]}
set x [expr {$mirrorcentre - $betawidth / 2}]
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
    set x [device $name $x $nband nfet_01v8 w 10 l 2 nf $nf topc 1 botc 0]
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
foreach {a b} {beta0 beta1 beta1 beta2} {bridge [get $a x1] [get $b x0] $nband [expr {$nband + 1}]}

set n4 [expr {$nband + 3}]
set vbpbeta [expr {$nband + 7}]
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
hwire m2 $ng [lindex $ngrisers 0] [lindex $ngrisers 1] 0.4

# RB left of the pair
# four series strips and a dummy on VSS at each side, joined by metal1 at
# alternating ends; strip 1 takes N4

set rbwidth [expr {2 * 0.74 + 5 * 0.83}]
set rbleft [expr {$betaleft - 0.5 - $rbwidth}]
device rb $rbleft $nband res_high_po_0p35 w 0.35 l 9.775 nx 6
proc strip {s} {expr {$::rbleft + 0.74 + 0.83 * $s}}
set rblow [expr {$nband + 1.65}]
set rbhigh [expr {$nband + 13.4}]
foreach {a b y} [list 1 2 $rbhigh 2 3 $rblow 3 4 $rbhigh 4 5 $rblow] {
    rect m1 [expr {[strip $a] - 0.125}] [expr {$y - 0.5}] [expr {[strip $b] + 0.125}] [expr {$y + 0.5}]
}
foreach y [list $rblow $rbhigh] {
    rect m1 $rbleft [expr {$y - 0.5}] [strip 0] [expr {$y + 0.5}]
    rect m1 [strip 5] [expr {$y - 0.5}] [get rb x1] [expr {$y + 0.5}]
}
via via1 [strip 1] $rblow 1 2
vwire m2 [strip 1] $rblow $n4 0.4
hwire m2 $n4 [strip 1] [column beta0 0] 0.8
bridge [get rb x0] [get rb x1] [get rb y1] [get mn4 y0]

# start-up devices left of RB: MS1 pulls VBP down while the core is off,
# MS2 takes its gate from NG and holds SX down once NG rises
set x [single ms1 [expr {$rbleft - 0.5 - [span 3 1]}] $nband nfet_01v8 1 1 0]
set ms1drain [expr {$nband + 1.13}]
foreach j {2 3} {via via1 [column ms1 $j] $ms1drain 1 2}
hwire m2 $ms1drain [column ms1 2] [column ms1 3] 0.4
vwire m2 [column ms1 3] $ms1drain $vbpbeta 0.4
hwire m2 $vbpbeta [column ms1 3] [column beta0 2] 0.8

set ms2left [expr {[get ms1 x0] - 0.5 - [span 2 1]}]
device ms2 $ms2left $nband nfet_01v8 w 10 l 1 nf 2 topc 1 botc 0
ground ms2 {0 2}
gatebar ms2 top 0 1
via via1 [column ms2 1] $ngbar
hwire m2 $ngbar [column ms2 1] [expr {([get beta2 x0] + [get beta2 x1]) / 2}] 0.4

# SX from the chain's end down to MS2's drain and MS1's gate
set sxtrack [expr {$pband + 1.64}]
set sxdrop [expr {[column chain 4] - 0.06}]
riser $sxdrop $sx $sxtrack
riser [column ms2 1] [expr {$nband + 5}] $sxtrack {} 1
riser [finger ms1 1] [bar ms1 top] $sxtrack
hwire m2 $sxtrack [column ms2 1] $sxdrop 0.4

# class-AB replicas: MA5 and MA4 between the pair and MA2
set x [single ma5 [expr {$ma2left - 0.6 - [span 3 1]}] $nband nfet_01v8_lvt 10 1 1 0]
single ma4 [expr {[get ma5 x0] - 0.5 - [span 3 2]}] $nband nfet_01v8_lvt 2 2
set ma5source [expr {$nband + 1.5}]
foreach name {ma4 ma4 ma5 ma5} j {2 3 0 1} {via via1 [column $name $j] $ma5source 1 2}
hwire m2 $ma5source [column ma4 2] [column ma5 1] 0.4

# one strip joins every ring of the lower band to the stack below it, because
# a strip a device left metal1 notches between neighbours
bridge [get ms2 x0] [get ma5 x1] [get vbpc y1] $nband

# chain gates to MN4's ring, which is on VSS through RB's ring
riser 20 [bar chain top] [get mn4 y1]
via via1 20 [get mn4 y1]

# bias outputs
# VBN through every stack's gate bar, the others from their devices down to
# the bottom edge

set vbnx 96
foreach name {vbn0 vbn1} {hwire m2 [drain $name] [column $name 3] $vbnx 0.8}
hwire m2 [drain vabp0] [column vabp0 3] [expr {$right - 0.4}] 0.8
hwire m2 [drain vabp1] [column vabp1 3] [column ma2 2] 0.8
hwire m2 [drain vbpc] [column mp5 2] [column vbpc 3] 0.8
vwire m3 $vbnx $reach $vbn
foreach y [list [drain vbn0] [drain vbn1] $vbn] {via via2 $vbnx $y}
foreach name {vbn0 vbn1 vabp0 vabp1 vbpc} {stack $vbnx [bar $name top]}
hwire m2 $vbn $vbnx [column outrow 2] 0.4

output [column ma2 2] [expr {$nband + 10}] [list [drain vabp0] [drain vabp1]]
output [column ma5 3] [expr {$nband + 6}] [list $vabn]
hwire m2 $vabn [column outrow 4] [expr {$right - 0.2}] 0.4
output [column mp5 2] [expr {[get mp5 y0] + 0.975}] [list [drain vbpc]]
output [column mn4 2] [expr {[get mn4 y0] + 0.975}]

# VBNC from MP4 across the mirrors to MN4
via via1 [column mn4 3] [expr {[get mn4 y0] + 0.975}] 1 2
vwire m2 [column mn4 3] [expr {[get mn4 y0] + 0.975}] $vbnc 0.4
hwire m2 $vbnc [column mn4 3] [column mp4 3] 0.4

# rails
# VSS under the lowest ring, VDD over the top rings of the upper band

rect m1 $left $bottom $right 0.115
rect m1 $left [expr {$top - 0.115}] $right [expr {$top + 0.5}]

set x 110
pin VSS m1 [expr {$x - 2}] $bottom [expr {$x + 2}] 0.115
pin VDD m1 [expr {$x - 2}] [expr {$top - 0.115}] [expr {$x + 2}] [expr {$top + 0.5}]

# ports
foreach net {VBNC VBPC VBN VABN VBP VABP} x [list [column mn4 2] [column mp5 2] $vbnx [column ma5 3] [lindex $vbprisers 0] [column ma2 2]] {
    pin $net m3 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$bottom + 0.6}]
}
foreach net {VABP VABN} y [list [drain vabp0] $vabn] {
    pin $net m2 [expr {$right - 0.6}] [expr {$y - 0.2}] $right [expr {$y + 0.2}]
}

# inner nets named for the layout checks
tag NG m2 [column mirror 3] $ng

gds write build/layout/fw_bias.gds
quit -noprompt
