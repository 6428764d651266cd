# Layout of pulsegen, the generator's top cell (writes build/gds/pulsegen.gds)

set here [file dirname [file normalize [info script]]]
if {[catch {
    source [file join $here devices.tcl]
    source [file join $here starved.tcl]
    set pg::root [file dirname $here]

    namespace eval top {
        variable placed
        array set placed {}
    }
    upvar 0 top::placed placed

    # geometry in um

    proc top::u {v} {return [pg::i $v]}

    proc top::rect {layer x1 y1 x2 y2} {
        pg::paintbox $layer [u $x1] [u $y1] [u $x2] [u $y2]
    }

    # centred on the grid, so that a cut keeps its exact width
    proc top::square {layer x y w} {
        set cx [u $x]
        set cy [u $y]
        set h [expr {int(round($w * 100.0))}]
        pg::paintbox $layer [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
    }

    # wire of width w between two points on one axis, ends squared off
    proc top::wire {layer x1 y1 x2 y2 w} {
        set h [expr {$w / 2.0}]
        rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }

    # wire through a list of points
    proc top::path {layer w args} {
        foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
            if {$x2 eq {}} break
            wire $layer $x1 $y1 $x2 $y2 $w
        }
    }

    proc top::length {args} {
        set total 0.0
        foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
            if {$x2 eq {}} break
            set total [expr {$total + abs($x2 - $x1) + abs($y2 - $y1)}]
        }
        return $total
    }

    # Vias from metal lo up to metal hi at x y, each metal below metal5
    # with its pad.  A via4 lands in a strap, and the metal4 pad under it
    # grows to the via's size.  A bare stack lands on a subcell's track
    # and adds no pad to it, which would narrow the gap to the next track.
    proc top::stack {x y lo hi {bare 0}} {
        set pads {1 0.34 2 0.38 3 0.50 4 0.50}
        set cuts {1 0.26 2 0.28 3 0.32 4 1.18}
        for {set m [expr {$lo + $bare}]} {$m <= min($hi, 4)} {incr m} {
            set w [dict get $pads $m]
            if {$m == 4 && $hi == 5} {set w 1.18}
            square metal$m $x $y $w
        }
        for {set m $lo} {$m < $hi} {incr m} {
            square via$m $x $y [dict get $cuts $m]
        }
    }

    # saved cells

    # labels, rects and subcell uses of a cell saved in build/layout, in um
    proc top::read_mag {name} {
        set path [file join $pg::scratch $name.mag]
        if {![file exists $path]} {pg::fail "$path is missing, make gds draws it"}
        set fh [open $path r]
        set lines [split [read $fh] "\n"]
        close $fh
        set scale 1.0
        set layer ""
        set labels [dict create]
        set rects [dict create]
        set uses {}
        foreach line $lines {
            if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
                set scale [expr {2.0 * $num / $den}]
                continue
            }
            if {[regexp {^<< (\S+) >>} $line -> layer]} continue
            if {[regexp {^use (\S+)} $line -> child]} continue
            if {[regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line \
                    -> a b c d e f]} {
                lappend uses [list $child $a $b [expr {$c * $scale / 200.0}] \
                    $d $e [expr {$f * $scale / 200.0}]]
                continue
            }
            if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
                dict lappend rects $layer [lmap v [list $a $b $c $d] {expr {$v * $scale / 200.0}}]
                continue
            }
            set fields [regexp -all -inline {\S+} $line]
            switch -- [lindex $fields 0] {
                rlabel {set coords [lrange $fields 2 5]}
                flabel {set coords [lrange $fields 3 6]}
                default {continue}
            }
            dict set labels [lindex $fields end] [concat [lindex $fields 1] \
                [lmap v $coords {expr {$v * $scale / 200.0}}]]
        }
        return [dict create labels $labels rects $rects uses $uses]
    }

    # orientation -> a b d e of x' = a x + b y, y' = d x + e y
    proc top::matrix {orient} {
        return [dict get {0 {1 0 0 1} v {1 0 0 -1} 90 {0 1 -1 0} 90v {0 1 1 0}} $orient]
    }

    proc top::put {name orient x y} {
        box values [u $x]i [u $y]i [u $x]i [u $y]i
        if {$orient eq "0"} {
            getcell $name child 0 0
        } else {
            getcell $name child 0 0 $orient
        }
    }

    # extent of a cell in an orientation, placed with its origin at 0 0
    proc top::extent {name orient} {
        put $name $orient 0 0
        set bb [lmap v [box values] {expr {$v / 200.0}}]
        delete
        return $bb
    }

    # instance id of cell name with its origin at x y
    proc top::place {name id orient x y} {
        variable placed
        put $name $orient $x $y
        identify $id
        set bb [lmap v [box values] {expr {$v / 200.0}}]
        set placed($id) [dict merge [read_mag $name] \
            [dict create t [concat [matrix $orient] $x $y] bbox $bb]]
        return $bb
    }

    proc top::map {id x y} {
        variable placed
        lassign [dict get $placed($id) t] a b d e ox oy
        return [list [expr {$a * $x + $b * $y + $ox}] [expr {$d * $x + $e * $y + $oy}]]
    }

    proc top::mapbox {id box} {
        lassign $box x1 y1 x2 y2
        lassign [map $id $x1 $y1] a1 b1
        lassign [map $id $x2 $y2] a2 b2
        return [list [expr {min($a1, $a2)}] [expr {min($b1, $b2)}] \
            [expr {max($a1, $a2)}] [expr {max($b1, $b2)}]]
    }

    # a pin of an instance as {layer x1 y1 x2 y2} in the top cell
    proc top::pin {id net} {
        variable placed
        if {![dict exists $placed($id) labels $net]} {
            pg::fail "[lindex [split $id] 0] has no pin $net"
        }
        set lab [dict get $placed($id) labels $net]
        return [concat [lindex $lab 0] [mapbox $id [lrange $lab 1 4]]]
    }

    proc top::centre {pin} {
        lassign $pin layer x1 y1 x2 y2
        return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }

    # true when a box of layer in an instance covers x1 y1 x2 y2
    proc top::covered {id layer x1 y1 x2 y2} {
        variable placed
        if {![dict exists $placed($id) rects $layer]} {return 0}
        foreach r [dict get $placed($id) rects $layer] {
            lassign [mapbox $id $r] a1 b1 a2 b2
            if {$a1 <= $x1 && $b1 <= $y1 && $a2 >= $x2 && $b2 >= $y2} {return 1}
        }
        return 0
    }

    # boxes of a layer in an instance and in its own subcells, in the top cell
    proc top::shapes {id layer} {
        variable placed
        set out {}
        if {[dict exists $placed($id) rects $layer]} {
            foreach r [dict get $placed($id) rects $layer] {lappend out [mapbox $id $r]}
        }
        foreach use [dict get $placed($id) uses] {
            lassign $use child a b c d e f
            set geo [read_mag $child]
            if {![dict exists $geo rects $layer]} continue
            foreach r [dict get $geo rects $layer] {
                lassign $r x1 y1 x2 y2
                set p1 [list [expr {$a * $x1 + $b * $y1 + $c}] [expr {$d * $x1 + $e * $y1 + $f}]]
                set p2 [list [expr {$a * $x2 + $b * $y2 + $c}] [expr {$d * $x2 + $e * $y2 + $f}]]
                lappend out [mapbox $id [list {*}$p1 {*}$p2]]
            }
        }
        return $out
    }

    # ends of the longest vertical metal2 strap of an instance at x
    proc top::strap {id x} {
        variable placed
        set best {}
        foreach r [dict get $placed($id) rects metal2] {
            lassign [mapbox $id $r] a1 b1 a2 b2
            if {$a1 > $x - 0.14 || $a2 < $x + 0.14} continue
            if {$best eq {} || $b2 - $b1 > [lindex $best 1] - [lindex $best 0]} {
                set best [list $b1 $b2]
            }
        }
        if {$best eq {}} {pg::fail "$id has no metal2 strap at [format %.3f $x]"}
        return $best
    }

    proc top::inside {v lo hi what} {
        if {$v < $lo || $v > $hi} {
            pg::fail [format "%s at %.3f is outside %.3f to %.3f" $what $v $lo $hi]
        }
    }

    # x positions from x1 to x2 at a step, clear of every x in busy
    proc top::spots {x1 x2 step busy} {
        set out {}
        for {set x [expr {$x1 + 0.8}]} {$x <= $x2 - 0.8} {set x [expr {$x + $step}]} {
            set free 1
            foreach b $busy {
                if {abs($x - $b) < 1.6} {set free 0}
            }
            if {$free} {lappend out $x}
        }
        return $out
    }

    # bar at y up to a strap at ys
    proc top::drop {x y ys lo {bare 0}} {
        stack $x $y $lo 4 $bare
        if {abs($ys - $y) > 1e-6} {wire metal4 $x $y $x $ys 0.5}
        stack $x $ys 4 5
    }

    # Cuts of one kind in rows and columns over a box, leaving out any that
    # would overlap a box in avoid.
    proc top::cuts {layer size pitch x1 y1 x2 y2 {avoid {}}} {
        set nx [expr {max(1, int(($x2 - $x1 - $size) / $pitch) + 1)}]
        set ny [expr {max(1, int(($y2 - $y1 - $size) / $pitch) + 1)}]
        set sx [expr {($x1 + $x2 - ($nx - 1) * $pitch) / 2.0}]
        set sy [expr {($y1 + $y2 - ($ny - 1) * $pitch) / 2.0}]
        for {set i 0} {$i < $nx} {incr i} {
            for {set j 0} {$j < $ny} {incr j} {
                set x [expr {$sx + $i * $pitch}]
                set y [expr {$sy + $j * $pitch}]
                set h [expr {$size / 2.0}]
                set clear 1
                foreach r $avoid {
                    lassign $r a1 b1 a2 b2
                    if {$x + $h > $a1 && $x - $h < $a2 && $y + $h > $b1 && $y - $h < $b2} {set clear 0}
                }
                if {$clear} {square $layer $x $y $size}
            }
        }
    }

    # Metal3 pin up to a metal5 strap over x1 y1 x2 y2.  Every via3 sits
    # wholly inside a via4, since Magic splits a via3 that a via4 edge
    # crosses into slivers.
    proc top::tie {x1 y1 x2 y2} {
        rect metal4 $x1 $y1 $x2 $y2
        set n [expr {max(1, int(($y2 - $y1 - 1.18) / 1.6) + 1)}]
        set x [expr {($x1 + $x2) / 2.0}]
        set y0 [expr {($y1 + $y2 - ($n - 1) * 1.6) / 2.0}]
        for {set k 0} {$k < $n} {incr k} {
            set y [expr {$y0 + $k * 1.6}]
            square via4 $x $y 1.18
            foreach dx {-0.3 0.3} {
                foreach dy {-0.3 0.3} {square via3 [expr {$x + $dx}] [expr {$y + $dy}] 0.32}
            }
        }
    }

    set cell pulsegen
    set ports {clk vctrl trim0 trim1 trim2 trim3 out mono vdd vss}
    pg::begin $cell
    set gap 1.0

    # floorplan
    # The reference sits upside down on the delay cell, so that the two
    # share their vdd bars and their sense stages line up.  The NOR goes in
    # the corner the delay cell leaves under the reference, with the driver
    # beside it, and the shaper hangs upside down under the driver so that
    # their out pins meet.  The bias lies on its side under the delay cell.
    set delay [top::place pulsegen_delay xdelay 0 0 0]
    lassign $delay dx1 dy1 dx2 dy2
    lassign [top::extent pulsegen_ref v] - ry1 - -
    set ref [top::place pulsegen_ref xref v 0 [expr {$dy2 - $ry1}]]
    lassign $ref - - right top
    # The NOR's top lines up with the delay cell's, or it sits lower where
    # the delay cell's a pin lies below the NOR's a track.
    lassign [top::extent pulsegen_nor 90v] nx1 - - ny2
    set lab [dict get [top::read_mag pulsegen_nor] labels a]
    set a_pin_y [lindex [top::centre [top::pin xdelay a]] 1]
    set nor_y [expr {min($dy2 - $ny2, $a_pin_y - [lindex $lab 1] - 1.4)}]
    set nor [top::place pulsegen_nor xnor 90v [expr {$dx2 + $gap - $nx1}] $nor_y]
    lassign $nor - - nor_x2 -
    lassign [top::extent pulsegen_bias 90] bx1 - - by2
    set bias [top::place pulsegen_bias xbias 90 [expr {$dx1 - $bx1}] [expr {$dy1 - $gap - $by2}]]
    lassign $bias - bottom - bias_top

    # The driver's well keeps the well spacing from the reference's, and the
    # driver comes down further where its c pin would lie above the NOR's.
    lassign [top::extent pulsegen_driver 0] vx1 - - vy2
    lassign [top::pin xnor c] - - nc_y1 - nc_y2
    set lab [dict get [top::read_mag pulsegen_driver] labels c]
    set drv_y [expr {min($dy2 - 1.35 - $vy2, ($nc_y1 + $nc_y2 - [lindex $lab 2] - [lindex $lab 4]) / 2.0)}]
    set driver [top::place pulsegen_driver xdriver 0 [expr {$nor_x2 + 1.5 - $vx1}] $drv_y]
    lassign $driver drv_x1 drv_y1 drv_x2 -
    # The shaper goes as far right as it can with its vss pin under the NOR's,
    # so that the NOR's vss drop runs straight down to it.
    lassign [top::extent pulsegen_shaper v] - - hx2 hy2
    lassign [top::pin xnor vss] - nvss_x1 - nvss_x2 -
    set lab [dict get [top::read_mag pulsegen_shaper] labels vss]
    set shaper_x [expr {min($right - $hx2, ($nvss_x1 + $nvss_x2 - [lindex $lab 1] - [lindex $lab 3]) / 2.0)}]
    set shaper [top::place pulsegen_shaper xshaper v $shaper_x [expr {$drv_y1 - $hy2}]]
    if {$drv_x2 > $right} {pg::fail "the driver reaches past the reference"}
    if {[lindex $shaper 0] < [lindex $bias 2] + $gap} {pg::fail "the shaper runs into the bias"}
    if {[lindex $shaper 1] < $bottom} {pg::fail "the shaper reaches below the bias"}

    set left $dx1
    foreach id {xdelay xref xnor xbias xdriver xshaper} bb [list $delay $ref $nor $bias $driver $shaper] {
        puts [format "pulsegen place: %s %.3f %.3f %.3f %.3f" $id {*}$bb]
    }

    # pins of the subcells
    foreach net {a clk vbp vctrl trim0 trim1 trim2 trim3} {
        set at(delay,$net) [top::centre [top::pin xdelay $net]]
    }
    foreach net {b clk vbp} {
        set at(ref,$net) [top::centre [top::pin xref $net]]
    }
    lassign [top::pin xref vss] - ref_vss_x1 ref_vss_lo ref_vss_x2 ref_vss_hi
    lassign [top::pin xdelay vss] - vss_x1 delay_vss_lo vss_x2 delay_vss_hi
    lassign [top::pin xdelay vdd] - dvdd_x1 dvdd_lo dvdd_x2 dvdd_hi
    lassign [top::pin xref vdd] - rvdd_x1 rvdd_lo rvdd_x2 rvdd_hi
    set ref_vss_y [expr {($ref_vss_lo + $ref_vss_hi) / 2.0}]
    set delay_vss_y [expr {($delay_vss_lo + $delay_vss_hi) / 2.0}]
    set delay_vdd_y [expr {($dvdd_lo + $dvdd_hi) / 2.0}]
    set ref_vdd_y [expr {($rvdd_lo + $rvdd_hi) / 2.0}]
    lassign [top::pin xdriver vss] - dvss_x1 dvss_y1 dvss_x2 dvss_y2
    lassign [top::pin xdriver vdd] - dvdd2_x1 dvdd2_y1 dvdd2_x2 dvdd2_y2
    lassign [top::centre [top::pin xdriver c]] c_x c_y

    # supply straps on metal5
    # vss runs along the reference's top and under the delay cell, joined on
    # the left edge, and up over the driver's vss pin; vdd runs between the
    # delay cell and the reference and down the right edge over the driver's
    # vdd pin.  The driver's straps are 4 um wide and reach the ports on the
    # right edge within a few um.
    set s1 [list $left [expr {$top - 1.6}] $right $top]
    set s2 [list $left [expr {$bias_top - 1.6}] $right [expr {$delay_vss_y + 0.75}]]
    set d1 [list [expr {$rvdd_x1 - 0.5}] [expr {$delay_vdd_y - 0.75}] $right [expr {$ref_vdd_y + 0.9}]]
    set l1 [list $left [lindex $s2 1] [expr {$left + 1.7}] $top]
    set dvss_x [expr {($dvss_x1 + $dvss_x2) / 2.0}]
    set s3 [list [expr {$dvss_x - 2.0}] [lindex $s2 1] [expr {$dvss_x + 2.0}] [expr {[lindex $d1 1] - 1.6}]]
    set r1 [list [expr {min($right - 4.0, $dvdd2_x1)}] [expr {[lindex $s2 3] + 1.6}] $right [lindex $d1 3]]
    if {[lindex $r1 0] < [lindex $s3 2] + 1.6} {pg::fail "the driver's vdd and vss straps come too close"}
    foreach strap [list $s1 $s2 $s3 $d1 $l1 $r1] {top::rect metal5 {*}$strap}
    set s1_y [expr {([lindex $s1 1] + [lindex $s1 3]) / 2.0}]
    set s2_y [expr {([lindex $s2 1] + [lindex $s2 3]) / 2.0}]
    set d1_y [expr {([lindex $d1 1] + [lindex $d1 3]) / 2.0}]

    # x positions the supply vias on the bars keep clear of
    lassign $at(delay,vctrl) vctrl_x vctrl_y
    lassign [top::centre [top::pin xbias vbp]] vbp_x -
    set busy [list $vctrl_x $vbp_x [lindex $at(ref,clk) 0] [lindex $at(delay,clk) 0]]
    foreach net {vss vdd vbias} {lappend busy [lindex [top::centre [top::pin xbias $net]] 0]}
    foreach k {0 1 2 3} {lappend busy [lindex $at(delay,trim$k) 0]}

    # vss of the delay cell and the reference
    foreach x [top::spots $vss_x1 $vss_x2 6.0 $busy] {
        top::stack $x $delay_vss_y 1 5
    }
    foreach x [top::spots $ref_vss_x1 [expr {$ref_vss_x2 - 0.6}] 6.0 [concat $busy [lindex $at(ref,clk) 0]]] {
        top::drop $x $ref_vss_y $s1_y 1
    }
    set strap_x [expr {[pg::spacing vss_x] / 200.0}]
    foreach id {xdelay xref} {
        lassign [top::strap $id $strap_x] y1 y2
        top::stack $strap_x [expr {($y1 + $y2) / 2.0}] 2 5
    }

    # vdd of the delay cell and the reference
    # The two vdd bars are joined in metal1 where they face each other.
    # The reference's is covered by its clkb return in metal2 from there on,
    # so its own vias stop short of it.
    top::rect metal1 [expr {max($dvdd_x1, $rvdd_x1)}] $dvdd_lo [expr {min($dvdd_x2, $rvdd_x2)}] $rvdd_hi
    foreach x [top::spots $dvdd_x1 $dvdd_x2 3.0 $busy] {
        top::stack $x $delay_vdd_y 1 5
    }
    set return_x [expr {$rvdd_x2}]
    foreach r [dict get $placed(xref) rects metal2] {
        lassign [top::mapbox xref $r] a1 b1 a2 b2
        if {$b1 < $ref_vdd_y && $b2 > $ref_vdd_y && $a1 > $rvdd_x1} {
            set return_x [expr {min($return_x, $a1)}]
        }
    }
    foreach x [top::spots $rvdd_x1 [expr {$return_x - 0.6}] 3.0 $busy] {
        top::stack $x $ref_vdd_y 1 5
    }

    # bias supplies
    # vss from the first channel's track under the delay cell, vdd from the
    # top channel's track up past the sense stages in metal4; the bias draws
    # only its bias currents, so its vdd wire is narrow enough to pass the
    # vctrl wire beside it.
    lassign [top::pin xbias vss] - bvss_x1 - bvss_x2 bvss_y2
    top::drop [expr {($bvss_x1 + $bvss_x2) / 2.0}] [expr {$bvss_y2 - 0.35}] $s2_y 3 1
    lassign [top::pin xbias vdd] - bvdd_x1 - bvdd_x2 bvdd_y2
    set x [expr {($bvdd_x1 + $bvdd_x2) / 2.0}]
    top::stack $x [expr {$bvdd_y2 - 0.35}] 3 4 1
    top::wire metal4 $x [expr {$bvdd_y2 - 0.35}] $x $d1_y 0.6
    top::stack $x $d1_y 4 5

    # NOR supplies, and the shaper's vss below it
    lassign [top::pin xnor vss] - nvss_x1 nvss_y1 nvss_x2 -
    set x [expr {($nvss_x1 + $nvss_x2) / 2.0}]
    top::drop $x [expr {$nvss_y1 + 0.3}] $s2_y 3 1
    lassign [top::pin xshaper vss] - svss_x1 svss_y1 svss_x2 svss_y2
    set y [expr {($svss_y1 + $svss_y2) / 2.0}]
    top::inside $x [expr {$svss_x1 + 0.3}] [expr {$svss_x2 - 0.3}] "the shaper's vss drop"
    top::wire metal4 $x $s2_y $x $y 0.5
    top::stack $x $y 3 4 1
    lassign [top::pin xnor vdd] - nvdd_x1 - nvdd_x2 nvdd_y2
    top::drop [expr {($nvdd_x1 + $nvdd_x2) / 2.0}] [expr {$nvdd_y2 - 0.3}] $d1_y 3 1

    # driver supplies, under the c wire
    top::tie $dvss_x1 [expr {max($dvss_y1, [lindex $s3 1])}] $dvss_x2 \
        [expr {min($dvss_y2, [lindex $s3 3] - 0.1, $c_y - 0.5)}]
    top::tie $dvdd2_x1 [expr {max($dvdd2_y1, [lindex $r1 1])}] $dvdd2_x2 $dvdd2_y2

    # out
    # The driver's and the shaper's out pins meet, and a metal4 bar over
    # both carries the pulse current on to the port on the right edge.  The
    # bar keeps the wide metal4 spacing from the capacitor's plates, and its
    # via3s keep off the driver's via2s.
    lassign [top::pin xdriver out] - dout_x1 dout_y1 dout_x2 dout_y2
    lassign [top::pin xshaper out] - sout_x1 sout_y1 sout_x2 sout_y2
    set bar_y1 $sout_y1
    foreach r [top::shapes xshaper metal4] {
        set bar_y1 [expr {max($bar_y1, [lindex $r 3] + 0.4)}]
    }
    set out_bar [list $dout_x1 $bar_y1 $right [expr {$dout_y2 - 0.1}]]
    top::rect metal4 {*}$out_bar
    top::cuts via3 0.32 0.6 [expr {$dout_x1 + 0.1}] [lindex $out_bar 1] \
        [expr {min($dout_x2, $sout_x2) - 0.1}] [lindex $out_bar 3] [top::shapes xdriver via2]
    pg::pin out metal4 [top::u [expr {$right - 0.4}]] [top::u [lindex $out_bar 1]] \
        [top::u $right] [top::u [lindex $out_bar 3]] $ports
    set width(out) [expr {[lindex $out_bar 3] - [lindex $out_bar 1]}]

    # mono, on the shaper's strip at the right edge, joined to the
    # capacitor's top plate fingers
    lassign [top::pin xshaper mono] - - mono_y1 mono_x2 mono_y2
    top::rect metal4 [expr {$mono_x2 - 3.5}] $mono_y1 $right $mono_y2
    top::cuts via3 0.32 0.6 [expr {$mono_x2 - 1.5}] $mono_y1 [expr {$mono_x2 - 0.1}] $mono_y2
    pg::pin mono metal4 [top::u [expr {$right - 0.4}]] [top::u $mono_y1] \
        [top::u $right] [top::u $mono_y2] $ports

    # c, from the NOR's p-side track to the driver
    lassign [top::pin xnor c] - nc_x1 nc_y1 nc_x2 nc_y2
    set nc_x [expr {($nc_x1 + $nc_x2) / 2.0}]
    top::inside $c_y [expr {$nc_y1 + 0.3}] [expr {$nc_y2 - 0.3}] "c out of the NOR"
    top::stack $nc_x $c_y 3 4 1
    top::path metal4 0.4 $nc_x $c_y $c_x $c_y
    top::stack $c_x $c_y 3 4 1
    set length(c) [expr {abs($c_x - $nc_x)}]

    # vbias
    # Up the left edge in metal3, which the delay cell and the reference
    # leave free, to both straps, and across the bias in metal4.
    lassign [top::pin xbias vbias] - bv_x1 - bv_x2 bv_y2
    set bv_x [expr {($bv_x1 + $bv_x2) / 2.0}]
    set bv_y [expr {$bv_y2 - 0.35}]
    lassign [top::pin xdelay vbias] - sv_x1 sv_y1 sv_x2 sv_y2
    set sv_x [expr {($sv_x1 + $sv_x2) / 2.0}]
    set dv_y [expr {($sv_y1 + $sv_y2) / 2.0}]
    lassign [top::pin xref vbias] - - rv_y1 - rv_y2
    set rv_y [expr {($rv_y1 + $rv_y2) / 2.0}]
    top::stack $bv_x $bv_y 3 4 1
    top::path metal4 0.4 $bv_x $bv_y $sv_x $bv_y
    top::stack $sv_x $bv_y 3 4
    top::path metal3 0.4 $sv_x $bv_y $sv_x $rv_y
    top::stack $sv_x $dv_y 2 3 1
    top::stack $sv_x $rv_y 2 3 1
    set length(vbias) [top::length $bv_x $bv_y $sv_x $bv_y $sv_x $rv_y]

    # vbp
    # From the bias's top track, which runs along its edge under the sense
    # stages, straight up to both sense loads in metal4.  The delay cell's
    # branch comes up from 2 um below its pad, clear of the clk pad beside
    # it.
    lassign [top::pin xbias vbp] - - - - vbp_y2
    set vbp_y [expr {$vbp_y2 - 0.35}]
    lassign $at(delay,vbp) dvbp_x dvbp_y
    lassign $at(ref,vbp) rvbp_x rvbp_y
    set branch_y [expr {$dvbp_y - 2.0}]
    top::stack $vbp_x $vbp_y 3 4 1
    top::path metal4 0.4 $vbp_x $vbp_y $vbp_x $rvbp_y $rvbp_x $rvbp_y
    top::path metal4 0.4 $vbp_x $branch_y $dvbp_x $branch_y $dvbp_x $dvbp_y
    top::stack $dvbp_x $dvbp_y 1 4
    top::stack $rvbp_x $rvbp_y 1 4
    set length(vbp) [expr {[top::length $vbp_x $vbp_y $vbp_x $rvbp_y $rvbp_x $rvbp_y] \
        + [top::length $vbp_x $branch_y $dvbp_x $branch_y $dvbp_x $dvbp_y]}]

    # clkb, from the reference's return over its vdd bar down to the delay cell
    lassign $at(delay,clk) clkb_x clkb_y
    if {![top::covered xref metal2 [expr {$clkb_x - 0.2}] [expr {$ref_vdd_y - 0.14}] \
            [expr {$clkb_x + 0.2}] [expr {$ref_vdd_y + 0.14}]]} {
        pg::fail "the reference's clkb return does not pass over the delay cell's clk pin"
    }
    top::stack $clkb_x $ref_vdd_y 2 3 1
    top::path metal3 0.4 $clkb_x $ref_vdd_y $clkb_x $clkb_y
    top::stack $clkb_x $clkb_y 1 3
    set length(clkb) [expr {$ref_vdd_y - $clkb_y}]

    # clk, from the top edge down to the reference's buffer
    lassign $at(ref,clk) x y
    top::stack $x $y 1 4
    top::path metal4 0.4 $x $y $x [expr {$top - 0.2}]
    pg::pin clk metal4 [top::u [expr {$x - 0.2}]] [top::u [expr {$top - 0.4}]] \
        [top::u [expr {$x + 0.2}]] [top::u $top] $ports
    set length(clk) [expr {$top - $y}]

    # vctrl, from the bottom edge up to the delay cell
    top::stack $vctrl_x $vctrl_y 1 4
    top::path metal4 0.4 $vctrl_x $vctrl_y $vctrl_x [expr {$bottom + 0.2}]
    pg::pin vctrl metal4 [top::u [expr {$vctrl_x - 0.2}]] [top::u $bottom] \
        [top::u [expr {$vctrl_x + 0.2}]] [top::u [expr {$bottom + 0.4}]] $ports

    # trims, from the left edge over the delay cell's tail
    set y [lindex $at(delay,trim3) 1]
    foreach k {3 2 1 0} {
        lassign $at(delay,trim$k) x ty
        top::stack $x $ty 1 4
        top::path metal4 0.4 $x $ty $x $y [expr {$left + 0.2}] $y
        pg::pin trim$k metal4 [top::u $left] [top::u [expr {$y - 0.2}]] \
            [top::u [expr {$left + 0.4}]] [top::u [expr {$y + 0.2}]] $ports
        set y [expr {$y + 0.75}]
    }

    # a and b into the NOR
    # Both run in metal4 over the NOR to their tracks.  b comes down from
    # the reference's last inverter and crosses the reference's clkb return
    # rather than running along it.  a crosses the NOR's vss track, and to
    # match b it leaves its bar further in and lands further down its own
    # track.
    lassign [top::pin xdelay a] - a_x1 - a_x2 -
    set a_y [lindex $at(delay,a) 1]
    lassign [top::pin xref b] - - - b_x2 -
    set b_x [expr {$b_x2 - 0.25}]
    set b_y [lindex $at(ref,b) 1]
    lassign [top::pin xnor a] - na_x1 na_y1 na_x2 na_y2
    lassign [top::pin xnor b] - nb_x1 - nb_x2 nb_y2
    set na_x [expr {($na_x1 + $na_x2) / 2.0}]
    set nb_x [expr {($nb_x1 + $nb_x2) / 2.0}]
    top::inside $a_y [expr {$na_y1 + 0.3}] [expr {$na_y2 - 0.3}] "a into the NOR"

    set b_land [expr {$nb_y2 - 0.3}]
    set b_path [list $b_x $b_y $b_x $b_land $nb_x $b_land]
    set length(b) [top::length {*}$b_path]
    top::stack $b_x $b_y 1 4
    top::path metal4 0.4 {*}$b_path
    top::stack $nb_x $b_land 3 4 1

    set a_x [expr {$a_x2 - 0.25}]
    set drop [expr {max(0.0, $length(b) - ($na_x - $a_x))}]
    # A drop under 0.8 um would leave a metal4 notch between the bar and the
    # via stack, so the bar then runs straight in.
    if {$drop < 0.8} {set drop 0.0}
    set a_land [expr {max($a_y - $drop, $na_y1 + 0.3)}]
    if {$a_land > $a_y - 0.8} {set a_land $a_y}
    set short [expr {$length(b) - ($na_x - $a_x) - ($a_y - $a_land)}]
    set a_x [expr {max($a_x1 + 0.25, $a_x - max(0.0, $short))}]
    set a_path [list $a_x $a_y $na_x $a_y]
    if {$a_land < $a_y} {lappend a_path $na_x $a_land}
    set length(a) [top::length {*}$a_path]
    top::stack $a_x $a_y 1 4
    top::path metal4 0.4 {*}$a_path
    top::stack $na_x $a_land 3 4 1

    # ports of the supplies, on the right edge by the driver
    pg::pin vss metal5 [top::u [expr {$right - 1.6}]] [top::u [lindex $s2 1]] \
        [top::u $right] [top::u [lindex $s2 3]] $ports
    pg::pin vdd metal5 [top::u [expr {$right - 1.6}]] [top::u [lindex $r1 1]] \
        [top::u $right] [top::u [lindex $r1 3]] $ports

    foreach net {a b c clkb clk vbias vbp} {
        puts [format "pulsegen wire: %s %.2f um" $net $length($net)]
    }
    puts [format "pulsegen wire: out bar %.2f um wide" $width(out)]

    pg::finish $cell
} err]} {
    puts stderr "ERROR: pulsegen layout failed: $err"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
