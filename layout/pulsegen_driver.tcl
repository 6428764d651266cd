# Layout of pulsegen_driver, the pre-driver and output follower (writes build/gds/pulsegen_driver.gds); metal3 pins: c on the top edge, out on the bottom, vdd on the right, vss on the left

set here [file dirname [file normalize [info script]]]
if {[catch {
    source [file join $here devices.tcl]
    set pg::root [file dirname $here]

    set cell pulsegen_driver
    set ports {c out vdd vss}
    set polarity {pre1_n n pre1_p p pre2_n n pre2_p p follower n}
    set sizing [file join $pg::root sizing pulsegen.json]
    set sz [pg::read_sizing $sizing $cell [dict keys $polarity]]

    # ports in the sizing must be ours
    set fh [open $sizing r]
    set data [::json::json2dict [read $fh]]
    close $fh
    if {![dict exists $data cells $cell ports] || [dict get $data cells $cell ports] ne $ports} {
        pg::fail "$sizing: $cell ports must be '$ports'"
    }
    dict for {role want} $polarity {
        set model [dict get $sz $role model]
        if {[pg::polarity $model] ne $want} {
            pg::fail "$cell device '$role' must be a ${want}fet, sizing says $model"
        }
        set dev($role) [dict merge [dict get $sz $role] [dict create name $role]]
        set count($role) [dict get $sz $role count]
    }
    foreach role {pre1_n pre1_p} {
        if {$count($role) != 1} {
            pg::fail "$cell device '$role' must be a single device, sizing says $count($role)"
        }
    }
    set fw [dict get $dev(follower) w]
    if {$fw < 2.0} {pg::fail "$cell follower fingers must be at least 2 um wide for the two strap bands, sizing says $fw"}

    proc um {x} {return [pg::i $x]}
    proc max {args} {return [tcl::mathfunc::max {*}$args]}
    proc min {args} {return [tcl::mathfunc::min {*}$args]}

    pg::begin $cell

    # follower
    # The generator alternates the gate heads of short multi-finger devices
    # between top and bottom, so the follower gets a gate bar on both sides.
    set fdef [pg::device_def [dict get $dev(follower) model] $fw \
        [dict get $dev(follower) l] $count(follower) top 0]
    set fgeo $pg::geo($fdef)
    lassign [dict get $fgeo bbox] bx1 by1 bx2 by2
    lassign [dict get $fgeo diff] dx1 dy1 dx2 dy2
    set xf [um 1.0]
    set yf [um 1.1]
    set ox [expr {$xf - $bx1}]
    set oy [expr {$yf - $dy1}]
    box values ${ox}i ${oy}i ${ox}i ${oy}i
    getcell $fdef child 0 0
    set xfr [expr {$bx2 + $ox}]
    set yft [expr {$dy2 + $oy}]
    set ymid [expr {($yf + $yft) / 2}]

    set strips {}
    foreach strip [dict get $fgeo strips] {
        lassign [dict get $strip cont] cx1 cy1 cx2 cy2
        lappend strips [expr {($cx1 + $cx2) / 2 + $ox}]
    }
    set heads {top {} bottom {}}
    foreach gate [dict get $fgeo gates] {
        set cont [pg::shift [dict get $gate cont] $ox $oy]
        set li [pg::shift [dict get $gate li] $ox $oy]
        set side [expr {[lindex $cont 1] > $ymid ? "top" : "bottom"}]
        dict lappend heads $side [list $cont $li]
    }

    # strap bands: sources (out) below the middle, drains (vdd) above
    set band_lo [list $yf [expr {$ymid - [um 0.2]}]]
    set band_hi [list [expr {$ymid + [um 0.2]}] $yft]
    set via_lo [list [expr {$yf + [um 0.15]}] [expr {$ymid - [um 0.3]}]]
    set via_hi [list [expr {$ymid + [um 0.3]}] [expr {$yft - [um 0.15]}]]
    set n 0
    foreach x $strips {
        lassign [expr {$n % 2 ? $via_hi : $via_lo}] v1 v2
        pg::paintbox metal1 [expr {$x - [um 0.16]}] [expr {$v1 - [um 0.06]}] \
            [expr {$x + [um 0.16]}] [expr {$v2 + [um 0.06]}]
        pg::paintbox via1 [expr {$x - [um 0.13]}] $v1 [expr {$x + [um 0.13]}] $v2
        incr n
    }
    set sx1 [expr {[lindex $strips 0] - [um 0.2]}]
    set sx2 [expr {[lindex $strips end] + [um 0.2]}]
    foreach band [list $band_lo $band_hi] {
        lassign $band y1 y2
        pg::paintbox metal2 $sx1 $y1 $sx2 $y2
        pg::paintbox metal3 $sx1 $y1 $sx2 $y2
        pg::paintbox via2 [lindex $strips 0] [expr {$y1 + [um 0.1]}] \
            [lindex $strips end] [expr {$y2 - [um 0.1]}]
    }

    # gate bars and their links round the follower
    set link_l [list [um 0.515] [um 0.815]]
    set link_r [list [expr {$xfr + [um 0.2]}] [expr {$xfr + [um 0.5]}]]
    set gbar_lo [list [um 0.515] [expr {$yf - [um 0.16]}]]
    set gbar_hi [list [expr {$yft + [um 0.16]}] [expr {$yft + [um 0.66]}]]
    foreach group [dict values $heads] {
        if {$group eq {}} continue
        set li {}
        foreach head $group {
            lassign $head cont box
            set li [pg::grow $li $box]
            pg::paintbox mcon {*}$cont
        }
        pg::paintbox locali {*}$li
    }
    if {[dict get $heads bottom] ne {}} {
        pg::paintbox metal1 [lindex $link_l 0] [lindex $gbar_lo 0] [lindex $link_r 1] [lindex $gbar_lo 1]
        foreach link [list $link_l $link_r] {
            pg::paintbox metal1 [lindex $link 0] [lindex $gbar_lo 0] [lindex $link 1] [lindex $gbar_hi 1]
        }
    }

    # body tap under the follower
    set tap_x [um 0.205]
    pg::tap p 0 $xfr $tap_x

    # pre-driver row
    # Every diffusion starts at yb.  The first inverter has its gate heads
    # below (c), the second above (d1); sources run up to the tap bars and
    # the second inverter's drains down to the follower's gate bar.
    set yb [expr {[lindex $gbar_hi 1] + [um 0.61]}]
    set gap [um 0.6]
    set wellgap [um 1.0]
    set pre2_n [pg::place $dev(pre2_n) $count(pre2_n) $xf $yb bottom top]
    set pre1_n [pg::place $dev(pre1_n) 1 [expr {[pg::x2 $pre2_n] + $gap}] $yb bottom bottom]
    set pre1_p [pg::place $dev(pre1_p) 1 [expr {[pg::x2 $pre1_n] + $wellgap}] $yb bottom bottom]
    set pre2_p [pg::place $dev(pre2_p) $count(pre2_p) [expr {[pg::x2 $pre1_p] + $gap}] $yb bottom top]
    foreach {first second} [list $pre1_n $pre2_n $pre1_p $pre2_p] {
        if {[pg::top $first] + [um 0.19] > [lindex [dict get $second heads] 1]} {
            pg::fail "$cell: the first inverter must be no wider than the second, whose gate bar runs over it"
        }
    }
    # Strip sets are pre2_n A g B vss, pre1_n A vss B d1, pre1_p A d1 B vdd
    # and pre2_p A g B vdd.

    # g down to the gate bar
    set gy [expr {([lindex $gbar_hi 0] + [lindex $gbar_hi 1]) / 2}]
    pg::reach $pre2_n A $gy
    pg::reach $pre2_p A $gy
    set gx1 [min [lindex $link_l 0] [lindex [pg::span $pre2_n A] 0]]
    set gx2 [max [lindex $link_r 1] [lindex [pg::span $pre2_p A] 1]]
    pg::paintbox metal1 $gx1 [lindex $gbar_hi 0] $gx2 [lindex $gbar_hi 1]

    # d1 from both first-stage drains to the second-stage gate bars
    lassign [pg::span $pre1_n B] dn1 dn2
    lassign [pg::span $pre1_p A] dp1 dp2
    set dn [expr {($dn1 + $dn2) / 2}]
    set dp [expr {($dp1 + $dp2) / 2}]
    set hyn [pg::head_y $pre2_n]
    set hyp [pg::head_y $pre2_p]
    pg::headbar $pre2_n {} [expr {$dn + [um 0.085]}]
    pg::headbar $pre2_p [expr {$dp - [um 0.085]}]
    pg::paintbox metal1 [expr {$dn - [um 0.17]}] [expr {[pg::top $pre1_n] - [um 0.1]}] \
        [expr {$dn + [um 0.17]}] $hyn
    pg::paintbox metal1 [expr {$dp - [um 0.17]}] [expr {[pg::top $pre1_p] - [um 0.1]}] \
        [expr {$dp + [um 0.17]}] $hyp
    pg::mcon $dn $hyn
    pg::mcon $dp $hyp
    pg::paintbox metal1 [expr {$dn - [um 0.17]}] [expr {$hyn - [um 0.15]}] $dp2 [expr {$hyn + [um 0.15]}]

    # c on the first-stage gate heads, up to its pin in metal2
    set heads_c [pg::grow [dict get $pre1_n heads] [dict get $pre1_p heads]]
    pg::paintbox locali {*}$heads_c
    set cy [expr {([lindex $heads_c 1] + [lindex $heads_c 3]) / 2}]
    set cx [expr {([pg::x2 $pre1_n] + [pg::x1 $pre1_p]) / 2}]
    pg::mcon $cx $cy 0
    pg::via1 $cx $cy

    # vss bar over the n side
    set vss_y [expr {$hyn + [um 0.55]}]
    pg::reach $pre2_n B $vss_y
    pg::reach $pre1_n A $vss_y
    pg::tap p 0 [pg::x2 $pre1_n] $vss_y

    # Tap column between the two tap strips.  Its contacts stop short of
    # theirs, because Magic splits overlapping contact areas into slivers.
    set x1 [expr {$tap_x - [um 0.085]}]
    set x2 [expr {$tap_x + [um 0.085]}]
    pg::paintbox psubdiff 0 0 [um 0.41] [expr {$vss_y + [um 0.205]}]
    pg::paintbox psubdiffcont $x1 [expr {$tap_x + [um 0.255]}] $x2 [expr {$vss_y - [um 0.255]}]
    pg::paintbox locali $x1 $tap_x $x2 $vss_y
    pg::paintbox mcon $x1 [expr {$tap_x + [um 0.275]}] $x2 [expr {$vss_y - [um 0.275]}]
    pg::paintbox metal1 [expr {$tap_x - [um 0.17]}] $tap_x [expr {$tap_x + [um 0.17]}] $vss_y

    # vdd bar and well over the p side
    set right [max [expr {[lindex $link_r 1] + [um 0.3]}] [expr {[pg::x2 $pre2_p] + [um 0.3]}]]
    set vdd_y [expr {$hyp + [um 0.55]}]
    pg::reach $pre1_p B $vdd_y
    pg::reach $pre2_p B $vdd_y
    pg::tap n [pg::x1 $pre1_p] [expr {$right - [um 0.2]}] $vdd_y
    set top [expr {$vdd_y + [um 0.385]}]
    set well [pg::grow [dict get $pre1_p nwell] [dict get $pre2_p nwell]]
    set well_x1 [min [lindex $well 0] [expr {[pg::x1 $pre1_p] - [um 0.18]}]]
    if {$well_x1 < [lindex [dict get $pre1_n diff] 2] + [um 0.34]} {
        pg::fail "$cell: the well comes too close to pre1_n"
    }
    if {[lindex $well 1] < $yft + [um 0.34]} {
        pg::fail "$cell: the well comes too close to the follower"
    }
    pg::paintbox nwell $well_x1 [lindex $well 1] $right $top

    # pins
    set strap [um 2.0]
    set vss_lo [expr {$yft + [um 0.4]}]
    set pin_x1 [expr {$cx - [um 1.0]}]
    set pin_x2 [expr {$cx + [um 1.0]}]
    if {$top - $vss_lo < [um 4.0]} {pg::fail "$cell: the vss pin would be under 4 um long"}
    if {$pin_x1 < $strap + [um 0.4] || $pin_x2 > $right - $strap - [um 0.4]} {
        pg::fail "$cell: the c pin has no room between the vss and vdd straps"
    }

    # The tap implants reach 0.125 um past the left and bottom taps, so the
    # outline and the pins on those edges start there.
    set edge [um -0.125]
    pg::paintbox metal3 $edge $edge $right [lindex $band_lo 1]
    pg::pin out metal3 $edge $edge $right [lindex $band_lo 1] $ports

    pg::paintbox metal3 $sx1 [lindex $band_hi 0] $right [lindex $band_hi 1]
    pg::paintbox metal3 [expr {$right - $strap}] [lindex $band_hi 0] $right $top
    pg::stack [expr {$right - [um 1.0]}] $vdd_y
    pg::pin vdd metal3 [expr {$right - $strap}] [lindex $band_hi 0] $right $top $ports

    pg::paintbox metal3 $edge $vss_lo $strap $top
    pg::stack $tap_x $vss_y
    pg::stack $tap_x [expr {($vss_lo + $vss_y) / 2}]
    pg::pin vss metal3 $edge $vss_lo $strap $top $ports

    set pin_y [expr {$top - [um 1.0]}]
    pg::strap $cx $cy $pin_y
    pg::via2 $cx $pin_y
    pg::paintbox metal3 $pin_x1 [expr {$top - $strap}] $pin_x2 $top
    pg::pin c metal3 $pin_x1 [expr {$top - $strap}] $pin_x2 $top $ports

    pg::finish $cell
} err]} {
    puts stderr "ERROR: pulsegen_driver layout failed: $err"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
