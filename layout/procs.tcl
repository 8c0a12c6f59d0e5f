# Painting procedures that every leaf's layout script sources: wires and vias
# on magic's 5 nm grid, the kit's devices placed by their guard rings, and the
# straps, gate bars and dummy ties of a row of fingers.

# painting on magic's 5 nm grid

proc grid {value} {expr {round($value * 200) / 200.0}}

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

proc hwire {layer y x0 x1 {width 0.4}} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x0 - $half}] [expr {$y - $half}] [expr {$x1 + $half}] [expr {$y + $half}]
}

proc vwire {layer x y0 y1 {width 0.4}} {
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y0 - $half}] [expr {$x + $half}] [expr {$y1 + $half}]
}

# cut size, pitch and border of each via, then the metals below and above with
# their extra enclosure on the sides and on the ends of the row of cuts
set cuts {
    via1 {0.15 0.32 0.055 {m1 0 0.03} {m2 0 0.03}}
    via2 {0.2 0.4 0.04 {m2 0 0.045} {m3 0.025 0.045}}
    via3 {0.2 0.4 0.06 {m3 0 0.03} {m4 0.005 0.035}}
}

# every via is drawn with at least two cuts, along x (nx) or along y (ny)
proc via {layer x y {nx 2} {ny 1}} {
    lassign [dict get $::cuts $layer] size pitch border below above
    set hx [expr {$border + $size / 2.0 + ($nx - 1) * $pitch / 2.0}]
    set hy [expr {$border + $size / 2.0 + ($ny - 1) * $pitch / 2.0}]
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    foreach metal [list $below $above] {
        lassign $metal name side end
        lassign [expr {$nx >= $ny ? [list $end $side] : [list $side $end]}] gx gy
        rect $name [expr {$x - $hx - $gx}] [expr {$y - $hy - $gy}] \
            [expr {$x + $hx + $gx}] [expr {$y + $hy + $gy}]
    }
}

# from first metal up to third
proc stack {x y {nx 2} {ny 1}} {
    via via1 $x $y $nx $ny
    via via2 $x $y $nx $ny
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

proc tag {name layer x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
}

# devices
# a device is placed by the lower left corner of its guard ring's centre line

proc device {name x y type args} {
    global dev
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    # full via coverage on two sides of a ring puts mcon cuts corner to corner
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args guard 1 full_metal 1 \
        viagb 75 viagt 75 viagl 75 viagr 75
    lassign [cellname list property [instance list celldef $name] FIXED_BBOX] x0 y0 x1 y1
    set x1 [expr {$x + [magic::i2u [expr {$x1 - $x0}]]}]
    set y1 [expr {$y + [magic::i2u [expr {$y1 - $y0}]]}]
    set dev($name) [dict create {*}$args x0 $x y0 $y x1 $x1 y1 $y1]

    # ring metal all round, closing the corners that the kit leaves notched
    foreach {a b c d} [list $x $y $x1 $y  $x $y1 $x1 $y1  $x $y $x $y1  $x1 $y $x1 $y1] {
        rect m1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
    }
    return $x1
}

proc get {name key} {dict get $::dev($name) $key}

# the kit's finger pitch is the gate length plus one diffusion contact
proc pitch {name} {expr {[get $name l] + 0.29}}
proc column {name j} {expr {[get $name x0] + 0.57 + $j * [pitch $name]}}
proc finger {name k} {expr {[column $name $k] + [pitch $name] / 2.0}}

# gate contacts sit 0.51 inside the ring; a bar over them leans away from the diffusion
proc bar {name side} {
    expr {$side eq "top" ? [get $name y1] - 0.49 : [get $name y0] + 0.49}
}

proc gatebar {name side first last} {
    set y [bar $name $side]
    set half [expr {[get $name l] / 2.0 - 0.02}]
    rect m1 [expr {[finger $name $first] - $half}] [expr {$y - 0.155}] \
        [expr {[finger $name $last] + $half}] [expr {$y + 0.155}]
    return $y
}

# a dummy's gate goes straight to the ring, which carries the row's source net
proc tiegate {name side fingers} {
    set edge [expr {$side eq "top" ? [get $name y1] : [get $name y0]}]
    foreach k $fingers {vwire m1 [finger $name $k] [bar $name $side] $edge 0.5}
}

# or, where the ring is on another net, to the end column beside it
proc tiesource {name fingers} {
    set y [expr {[get $name y1] - 0.51}]
    foreach k $fingers {
        set j [expr {$k == 0 ? 0 : [get $name nf]}]
        set x [column $name $j]
        rect m1 [expr {$x - 0.115}] [expr {$y - 0.6}] [expr {$x + 0.115}] [expr {$y + 0.13}]
        rect m1 [expr {$x - 0.115}] [expr {$y - 0.13}] [finger $name $k] [expr {$y + 0.13}]
    }
}

# source columns run down to the ring when the device has no lower gate contacts
proc ground {name columns} {
    foreach j $columns {
        rect m1 [expr {[column $name $j] - 0.115}] [get $name y0] \
            [expr {[column $name $j] + 0.115}] [expr {[get $name y0] + 1}]
    }
}

# strap every column of a net at its height; tracks maps net to height
proc straps {name nets tracks {width 0.8}} {
    set first [dict create]
    set last [dict create]
    set j 0
    foreach net $nets {
        if {[dict exists $tracks $net]} {
            via via1 [column $name $j] [dict get $tracks $net] 1 2
            if {![dict exists $first $net]} {dict set first $net [column $name $j]}
            dict set last $net [column $name $j]
        }
        incr j
    }
    dict for {net x0} $first {
        hwire m2 [dict get $tracks $net] $x0 [dict get $last $net] $width
    }
}

# columns of a row of units, each unit beginning and ending on the row's source
proc unitnets {source units} {
    set nets [list $source]
    foreach unit $units {lappend nets {*}[lrange $unit 0 end-1]}
    lappend nets $source $source
    return $nets
}
