# Layout of vcdl, the eight-tap delay line (writes build/gds/vcdl.gds)

set here [file dirname [file normalize [info script]]]
if {[catch {
    source [file join $here devices.tcl]
    source [file join $here starved.tcl]
    set pg::root [file dirname $here]

    # pins of a cell saved in build/layout, as name -> {layer x1 y1 x2 y2}
    proc pins {name} {
        set path [file join $pg::scratch $name.mag]
        if {![file exists $path]} {pg::fail "$path is missing, its own script draws it first"}
        set fh [open $path r]
        set lines [split [read $fh] "\n"]
        close $fh
        set scale 2
        set out [dict create]
        foreach line $lines {
            if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
                set scale [expr {2 * $num / $den}]
                continue
            }
            if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $line \
                    -> layer x1 y1 x2 y2 net]} {
                dict set out $net [concat $layer [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $scale}}]]
            }
        }
        return $out
    }

    proc centre_y {pin} {
        lassign $pin layer x1 y1 x2 y2
        return [expr {($y1 + $y2) / 2}]
    }

    # centred square
    proc square {layer x y w} {
        pg::paintc $layer $x $y $w $w
    }

    # vias from metal lo up to metal hi, each metal with its pad
    proc stack {x y lo hi} {
        set pads {1 0.34 2 0.38 3 0.50 4 0.50}
        set cuts {1 0.26 2 0.28 3 0.32}
        for {set m $lo} {$m <= $hi} {incr m} {square metal$m $x $y [um [dict get $pads $m]]}
        for {set m $lo} {$m < $hi} {incr m} {square via$m $x $y [um [dict get $cuts $m]]}
    }

    # tap count from the sizing
    set cell vcdl
    set path [file join $pg::root sizing vcdl.json]
    if {![file exists $path]} {pg::fail "sizing file $path is missing"}
    set fh [open $path r]
    set data [::json::json2dict [read $fh]]
    close $fh
    if {![dict exists $data taps]} {pg::fail "$path has no taps"}
    set taps [dict get $data taps]
    if {![string is integer -strict $taps] || $taps < 1} {pg::fail "$path has a bad taps '$taps'"}
    set ports {in vline}
    for {set k 0} {$k <= $taps} {incr k} {lappend ports tap$k}
    lappend ports vdd vss
    if {[dict exists $data cells $cell ports] && [dict get $data cells $cell ports] ne $ports} {
        pg::fail "$path gives $cell the ports [dict get $data cells $cell ports], the layout draws $ports"
    }

    pg::begin $cell
    set pin [pins vcdl_stage]
    foreach net {in out vline vdd vss} {
        if {![dict exists $pin $net]} {pg::fail "vcdl_stage has no pin $net"}
    }

    # row of stages at one pitch
    # Every stage drives the same link and tap wire into the next stage's
    # input, and the line's input comes in on a copy of that wire, so that
    # every tap spacing sees the same wiring.
    box values 0 0 0 0
    getcell vcdl_stage child 0 0
    lassign [box values] bx1 by1 bx2 by2
    delete
    set gap [um 1.0]
    set pitch [expr {$bx2 - $bx1 + $gap}]
    set stages xreplica
    for {set k 1} {$k <= $taps} {incr k} {lappend stages xstage$k}
    lappend stages xdummy
    lassign [dict get $pin out] - - - out_x2 -
    set left 0
    set origin [expr {$left + [um 0.3] + $pitch - $out_x2}]
    set n 0
    foreach id $stages {
        set x($id) [expr {$origin + $n * $pitch}]
        box values $x($id)i 0 $x($id)i 0
        getcell vcdl_stage child 0 0
        identify $id
        incr n
    }
    set right [expr {$x(xdummy) + $bx2}]

    # stage geometry
    lassign [dict get $pin in] - in_x1 - in_x2 -
    set in_x [expr {($in_x1 + $in_x2) / 2}]
    set mid [centre_y [dict get $pin in]]
    set vdd_y [centre_y [dict get $pin vdd]]
    set vss_y [centre_y [dict get $pin vss]]
    if {[centre_y [dict get $pin out]] != $mid} {pg::fail "vcdl_stage has in and out at different heights"}
    set top [expr {$by2 + [um 1.0]}]

    # links and taps
    # Each tap rises in metal3 from the middle of its link to the top edge.
    set hw [um 0.2]
    set n 0
    foreach id $stages {
        set from [expr {$x($id) - $pitch + $out_x2}]
        set to [expr {$x($id) + $in_x + [um 0.145]}]
        pg::hbar metal1 $from $to $mid [um 0.30]
        set tap_x [expr {($from + $to - [um 0.145]) / 2}]
        stack $tap_x $mid 1 3
        pg::paintbox metal3 [expr {$tap_x - $hw}] $mid [expr {$tap_x + $hw}] $top
        set net in
        if {$n > 0} {set net tap[expr {$n - 1}]}
        pg::pin $net metal3 [expr {$tap_x - $hw}] [expr {$top - [um 0.4]}] \
            [expr {$tap_x + $hw}] $top $ports
        set link [expr {($to - $from) / 200.0}]
        set rise [expr {($top - $mid) / 200.0}]
        incr n
    }

    # vline and the supply bars across the gaps, wells joined
    lassign [dict get $pin vline] - - vy1 - vy2
    pg::paintbox metal2 $left $vy1 [expr {$x(xdummy) + [lindex [dict get $pin vline] 3]}] $vy2
    pg::pin vline metal2 $left $vy1 [expr {$left + [um 0.4]}] $vy2 $ports
    foreach net {vdd vss} {
        lassign [dict get $pin $net] - px1 py1 px2 py2
        foreach id [lrange $stages 1 end] {
            pg::paintbox metal1 [expr {$x($id) - $pitch + $px2}] $py1 [expr {$x($id) + $px1}] $py2
        }
    }
    set well {}
    foreach r [dict get [pg::read_rects [file join $pg::scratch vcdl_stage.mag]] nwell] {
        set well [pg::grow $well $r]
    }
    lassign $well wx1 wy1 wx2 wy2
    pg::paintbox nwell [expr {$x(xreplica) + $wx1}] $wy1 [expr {$x(xdummy) + $wx2}] $wy2

    # supply straps in metal4, with vias down to the bars in every stage
    # The vias keep 1 um from the stage edges, clear of the tap wires.
    set strap [um 1.6]
    set step [um 3.0]
    foreach net {vdd vss} y [list $vdd_y $vss_y] {
        pg::hbar metal4 $left $right $y $strap
        foreach id $stages {
            for {set v [expr {$x($id) + [um 1.0]}]} {$v <= $x($id) + $out_x2 - [um 1.0]} {incr v $step} {
                stack $v $y 1 4
            }
        }
        pg::pin $net metal4 $left [expr {$y - $strap / 2}] [expr {$left + [um 1.0]}] \
            [expr {$y + $strap / 2}] $ports
    }

    puts [format "vcdl layout: pitch %.3f um, link %.3f um, tap rise %.3f um" \
        [expr {$pitch / 200.0}] $link $rise]
    pg::finish $cell
} err]} {
    puts stderr "ERROR: vcdl layout failed: $err"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
