# Series poly resistor rows, routed with the device rows by pg::build_rows

namespace eval pg {
    variable resgeo
    array set resgeo {}

    # resistor ends to the tap strip, riser to the first segment
    variable R
    set R(res_tap_gap) 0.60
    set R(riser_gap)   0.20
}

# generated resistors

# segments of a saved resistor cell, left to right, each with its two ends
proc pg::parse_res {path nx} {
    array set byl [pg::read_rects $path]
    if {![info exists byl(xpolycontact)] || ![info exists byl(metal1)]} {
        pg::fail "generated resistor $path has no end contacts"
    }
    set conts [lsort -integer -index 0 [lsort -integer -index 1 $byl(xpolycontact)]]
    if {[llength $conts] != 2 * $nx} {
        pg::fail "generated resistor $path has [llength $conts] end contacts, expected [expr {2 * $nx}]"
    }
    set m1 $byl(metal1)
    if {[info exists byl(viali)]} {lappend m1 {*}$byl(viali)}

    set segs {}
    foreach {bottom top} $conts {
        set ends [dict create]
        foreach side {bottom top} cont [list $bottom $top] {
            set pad [pg::covering $m1 $cont]
            if {$pad eq {}} {pg::fail "generated resistor $path has an end without metal1"}
            dict set ends $side $pad
        }
        lassign $bottom x1 y1 x2 y2
        lappend segs [dict create x [expr {($x1 + $x2) / 2}] ends $ends]
    }

    set all {}
    foreach {layer rects} [array get byl] {
        if {$layer in {checkpaint properties labels}} continue
        lappend all {*}$rects
    }
    set bbox [pg::covering $all {-1000000 -1000000 1000000 1000000}]
    return [dict create bbox $bbox segs $segs]
}

# one cell of nx side-by-side segments, not yet joined
proc pg::res_def {model w l nx} {
    variable resgeo
    variable defcache
    variable scratch
    variable topcell
    set key [list res $model $w $l $nx]
    if {[info exists defcache($key)]} {return $defcache($key)}
    set name [magic::gencell_makecell sky130::$model \
        w $w l $l nx $nx m 1 guard 0 snake 0 full_metal 1 vias 1]
    if {$name eq ""} {pg::fail "the generator made no cell for $model"}
    load $name
    save $name
    load $topcell
    set resgeo($name) [pg::parse_res [file join $scratch $name.mag] $nx]
    set defcache($key) $name
    return $name
}

# Chains with an odd number of segments start at the bottom and need a
# metal2 riser on their left.
proc pg::res_width {item} {
    variable resgeo
    set n [dict get $item count]
    set def [pg::res_def [dict get $item model] [dict get $item w] [dict get $item l] $n]
    lassign [dict get $resgeo($def) bbox] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    if {$n % 2} {set width [expr {$width + [pg::r col] + [pg::r riser_gap]}]}
    return $width
}

proc pg::res_row_width {items} {
    set width 0
    foreach item $items {
        set width [expr {$width + [pg::r col] + [pg::r seg_gap] + [pg::res_width $item] + [pg::r seg_gap]}]
    }
    return [expr {$width + [pg::r col]}]
}

proc pg::other_end {side} {
    return [expr {$side eq "top" ? "bottom" : "top"}]
}

# substrate tap standing on a row's tap strip, centred on x
proc pg::vtap {x y1 y2} {
    set mc [pg::r mcon]
    set hw [pg::i 0.205]
    pg::paintbox psubdiff [expr {$x - $hw}] $y1 [expr {$x + $hw}] $y2
    pg::paintbox psubdiffcont [expr {$x - $mc / 2}] [expr {$y1 + [pg::i 0.10]}] \
        [expr {$x - $mc / 2 + $mc}] [expr {$y2 - [pg::i 0.10]}]
    pg::paintbox locali [expr {$x - $mc / 2}] [expr {$y1 + [pg::i 0.02]}] \
        [expr {$x - $mc / 2 + $mc}] [expr {$y2 - [pg::i 0.02]}]
    pg::paintbox mcon [expr {$x - $mc / 2}] [expr {$y1 + [pg::i 0.20]}] \
        [expr {$x - $mc / 2 + $mc}] [expr {$y2 - [pg::i 0.20]}]
    pg::paintc metal1 $x [expr {($y1 + $y2) / 2}] [pg::i 0.34] [expr {$y2 - $y1}]
}

# Row of series chains above y, with a tap strip under them and tap columns
# between them, so that long segments stay near a tap.  An item's plus net
# is the free end of its first segment, its minus net the top of its last.
proc pg::draw_res_row {items y tapnet} {
    variable resgeo
    set col [pg::r col]
    set bar [pg::r bar]
    set tc [expr {$y + [pg::r row_pad] + [pg::i 0.205]}]
    set floor [expr {$tc + [pg::i 0.205] + [pg::r res_tap_gap]}]
    set stubs [list [list $tapnet [expr {$col / 2}] $tc]]
    set columns {}
    set x 0
    set top $floor

    foreach item $items {
        lappend columns [expr {$x + $col / 2}]
        set x [expr {$x + $col + [pg::r seg_gap]}]
        set n [dict get $item count]
        set def [pg::res_def [dict get $item model] [dict get $item w] [dict get $item l] $n]
        set g $resgeo($def)
        lassign [dict get $g bbox] bx1 by1 bx2 by2
        set start [expr {$n % 2 ? "bottom" : "top"}]
        if {$n % 2} {
            set riser [expr {$x + $col / 2}]
            set x [expr {$x + $col + [pg::r riser_gap]}]
        }
        set ox [expr {$x - $bx1}]
        set oy [expr {$floor - $by1}]
        box values ${ox}i ${oy}i ${ox}i ${oy}i
        getcell $def child 0 0
        set top [expr {max($top, $by2 + $oy)}]
        set segs [dict get $g segs]

        # series jumpers
        set entry $start
        for {set k 0} {$k < $n - 1} {incr k} {
            set side [pg::other_end $entry]
            lassign [pg::shift [dict get [lindex $segs $k] ends $side] $ox $oy] ax1 ay1 ax2 ay2
            lassign [pg::shift [dict get [lindex $segs [expr {$k + 1}]] ends $side] $ox $oy] \
                cx1 cy1 cx2 cy2
            pg::paintbox metal1 $ax1 [expr {max($ay1, $cy1)}] $cx2 [expr {min($ay2, $cy2)}]
            set entry $side
        }

        # ends
        set first [lindex $segs 0]
        lassign [pg::shift [dict get $first ends $start] $ox $oy] ex1 ey1 ex2 ey2
        set ey [expr {($ey1 + $ey2) / 2}]
        if {$start eq "bottom"} {
            pg::hbar metal1 [expr {$riser - $bar / 2}] [expr {$ex1 + $bar}] $ey $bar
            lappend stubs [list [dict get $item plus] $riser $ey]
        } else {
            lappend stubs [list [dict get $item plus] [expr {[dict get $first x] + $ox}] $ey]
        }
        set last [lindex $segs end]
        lassign [pg::shift [dict get $last ends top] $ox $oy] ex1 ey1 ex2 ey2
        lappend stubs [list [dict get $item minus] [expr {[dict get $last x] + $ox}] \
            [expr {($ey1 + $ey2) / 2}]]

        set x [expr {$bx2 + $ox + [pg::r seg_gap]}]
    }
    lappend columns [expr {$x + $col / 2}]
    set right [expr {$x + $col}]
    pg::tap p 0 $right $tc
    foreach cx $columns {
        pg::vtap $cx [expr {$tc - [pg::i 0.205]}] $top
    }
    return [dict create stubs $stubs top $top bottom [expr {$y + [pg::r row_pad]}] right $right]
}
