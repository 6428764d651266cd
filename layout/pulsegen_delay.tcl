# Layout of pulsegen_delay, the current-starved delay stage (writes build/gds/pulsegen_delay.gds)

set here [file dirname [file normalize [info script]]]
if {[catch {
    source [file join $here devices.tcl]
    set pg::root [file dirname $here]

    set cell pulsegen_delay
    set ports {clk vctrl vbias vbp trim0 trim1 trim2 trim3 a vdd vss}
    set roles {pullup switch keeper clamp load decap vctrl base trim_unit
               trim_switch sense sense_load inv2_p inv2_n}
    set sz [pg::read_sizing [file join $pg::root sizing pulsegen.json] $cell $roles]

    foreach role $roles {
        set want [expr {[string match *_p $role] || $role in {pullup keeper sense_load} ? "p" : "n"}]
        set model [dict get $sz $role model]
        if {[pg::polarity $model] ne $want} {
            pg::fail "$cell device '$role' must be a ${want}fet, sizing says $model"
        }
        set dev($role) [dict get $sz $role]
        set count($role) [dict get $sz $role count]
    }
    if {$count(base) < 2} {pg::fail "$cell needs at least two base fingers"}

    pg::begin $cell
    proc um {x} {return [pg::i $x]}
    proc max {args} {return [tcl::mathfunc::max {*}$args]}
    proc min {args} {return [tcl::mathfunc::min {*}$args]}

    set gap [um 0.6]
    set colgap [um 1.0]
    set channel [um 0.8]
    set edge [um 0.45]
    set vss_x [um -1.0]
    set vbias_x [um -1.8]

    # column widths
    proc width {role k heads} {
        upvar dev dev
        return [pg::span_width $dev($role) $k $heads]
    }
    set col1 [max [width clamp $count(clamp) top] [width keeper $count(keeper) bottom]]
    set col2 [max [width switch $count(switch) top] [width pullup $count(pullup) bottom]]
    set col3 [width load $count(load) top]
    set col4 [max [width sense $count(sense) top] [width sense_load $count(sense_load) bottom]]
    set col5 [max [width inv2_n $count(inv2_n) top] [width inv2_p $count(inv2_p) bottom]]
    set trims 0
    foreach k {3 2 1 0} {
        set units($k) [expr {(1 << $k) * $count(trim_unit)}]
        set switches($k) [expr {(1 << $k) * $count(trim_switch)}]
        set trimcol($k) [max [width trim_unit $units($k) bottom] \
            [width trim_switch $switches($k) bottom]]
        incr trims [expr {$trimcol($k) + $colgap}]
    }

    # split the base fingers so that both rows on the x bar end together
    set best {}
    for {set upper 1} {$upper < $count(base)} {incr upper} {
        set top_row [expr {[width base $upper top] + [width vctrl $count(vctrl) top] \
            + $col1 + $col2 + 3 * $gap}]
        set bottom_row [expr {$trims + [width base [expr {$count(base) - $upper}] bottom]}]
        set cost [max $top_row $bottom_row]
        if {$best eq {} || $cost < [lindex $best 1]} {set best [list $upper $cost]}
    }
    set upper [lindex $best 0]
    set lower [expr {$count(base) - $upper}]

    # rows on the x bar
    # Every device on x faces one metal1 bar from above or below, and the
    # gates sit on the far sides in li, so x gets no other wire.
    set base_up [pg::place $dev(base) $upper 0 $edge bottom top]
    set vctrl [pg::place $dev(vctrl) $count(vctrl) [expr {[pg::x2 $base_up] + $gap}] \
        $edge bottom top]
    set x 0
    foreach k {3 2 1 0} {
        set colx($k) $x
        set unit($k) [pg::place $dev(trim_unit) $units($k) $x -$edge top bottom]
        incr x [expr {$trimcol($k) + $colgap}]
    }
    set base_down [pg::place $dev(base) $lower $x -$edge top bottom]

    set col1x [expr {[pg::x2 $vctrl] + $gap}]
    set col2x [expr {$col1x + $col1 + $gap}]
    set late [expr {[pg::x2 $base_down] - ($col2x + $col2)}]
    if {$late > 0} {
        incr col1x $late
        incr col2x $late
    }
    set col3x [expr {$col2x + $col2 + $gap}]
    set col4x [expr {$col3x + $col3 + $gap}]
    set col5x [expr {$col4x + $col4 + $gap}]
    set clamp [pg::place $dev(clamp) $count(clamp) $col1x $edge bottom top]
    set switch [pg::place $dev(switch) $count(switch) $col2x $edge bottom top]

    # s, k, n1 and a spine, n devices below and p devices above
    set spine [max [pg::top $clamp] [pg::top $switch]]
    set mid [expr {$spine + [um 0.56]}]
    set prow [expr {$spine + [um 1.25]}]
    set load [pg::place $dev(load) $count(load) $col3x $spine top top]
    set sense [pg::place $dev(sense) $count(sense) $col4x $spine top top]
    set inv2_n [pg::place $dev(inv2_n) $count(inv2_n) [expr {$col5x + $channel}] $spine top top]
    set keeper [pg::place $dev(keeper) $count(keeper) $col1x $prow bottom bottom]
    set pullup [pg::place $dev(pullup) $count(pullup) $col2x $prow bottom bottom]
    set sense_load [pg::place $dev(sense_load) $count(sense_load) $col4x $prow bottom bottom]
    set inv2_p [pg::place $dev(inv2_p) $count(inv2_p) [expr {$col5x + $channel}] $prow bottom bottom]
    set pgroups [list $keeper $pullup $sense_load $inv2_p]

    # trim switches under the tk bars
    set tk_y [expr {[lindex [dict get $unit(3) poly] 1] - [um 0.25]}]
    foreach k {2 1 0} {
        set tk_y [min $tk_y [expr {[lindex [dict get $unit($k) poly] 1] - [um 0.25]}]]
    }
    foreach k {3 2 1 0} {
        set tswitch($k) [pg::place $dev(trim_switch) $switches($k) $colx($k) \
            [expr {$tk_y - $edge}] top bottom]
    }

    # bottom vss bar
    set bottoms [list [lindex [dict get $base_down poly] 1]]
    foreach k {3 2 1 0} {lappend bottoms [lindex [dict get $tswitch($k) poly] 1]}
    set vss_y [expr {[min {*}$bottoms] - [um 0.42]}]
    foreach grp [list $load $sense $inv2_n] {
        set vss_y [min $vss_y [expr {[pg::bottom $grp] - [um 0.5]}]]
    }
    set right [max [pg::x2 $load] [pg::x2 $sense] [pg::x2 $inv2_n] [pg::x2 $inv2_p] \
        [pg::x2 $sense_load]]

    # x bar
    set ends {}
    foreach {grp set} [list $base_up B $vctrl B $clamp A $switch A $base_down B \
            $unit(3) B $unit(2) B $unit(1) B $unit(0) B] {
        pg::reach $grp $set 0
        lappend ends {*}[pg::span $grp $set]
    }
    pg::hbar metal1 [min {*}$ends] [max {*}$ends] 0 [um 0.26]

    # vss and vbias over the upper base
    set upvss_y [expr {[max [lindex [dict get $base_up poly] 3] \
        [lindex [dict get $vctrl poly] 3]] + [um 0.42]}]
    pg::reach $base_up A $upvss_y
    pg::reach $vctrl A $upvss_y
    pg::tap p [pg::x1 $base_up] [pg::x2 $base_up] $upvss_y
    pg::hbar metal1 [expr {$vss_x - [um 0.17]}] [lindex [pg::span $vctrl A] 1] $upvss_y [um 0.34]
    pg::via1 $vss_x $upvss_y
    pg::headbar $base_up $vbias_x
    pg::mcon $vbias_x [pg::head_y $base_up]
    pg::via1 $vbias_x [pg::head_y $base_up]

    # vctrl gate to its pin above the vss bar
    pg::headbar $vctrl
    set gate_x [lindex [dict get $vctrl hx] 0]
    set pin_y [expr {$upvss_y + [um 0.54]}]
    pg::lirise $gate_x [lindex [dict get $vctrl heads] 1] [expr {$pin_y + [um 0.085]}]
    pg::mcon $gate_x $pin_y
    pg::pinc vctrl metal1 $gate_x $pin_y $ports

    # k: clamp drain and gate, keeper drain
    pg::headbar $clamp
    set gate_x [lindex [dict get $clamp hx] 0]
    pg::lirise $gate_x [lindex [dict get $clamp heads] 1] [expr {$mid + [um 0.085]}]
    pg::mcon $gate_x $mid 0
    pg::reach $clamp B $mid
    pg::reach $keeper B $mid
    set xs [list [expr {$gate_x - [um 0.145]}] [expr {$gate_x + [um 0.145]}]]
    lappend xs {*}[pg::span $clamp B] {*}[pg::span $keeper B]
    pg::hbar metal1 [min {*}$xs] [max {*}$xs] $mid [um 0.30]

    # clk: switch, pullup and keeper gates, pin over the load column
    pg::headbar $switch
    set gate_x [lindex [dict get $switch hx] 0]
    set clk_x [expr {$col3x + $col3 / 2}]
    lassign [pg::grow [dict get $keeper heads] [dict get $pullup heads]] hx1 hy1 hx2 hy2
    pg::paintbox locali [min $hx1 [expr {$gate_x - [um 0.085]}]] $hy1 \
        [max $hx2 [expr {$clk_x + [um 0.085]}]] $hy2
    pg::lirise $gate_x [lindex [dict get $switch heads] 1] $hy2
    set pin_y [expr {$prow + [um 0.4]}]
    pg::lirise $clk_x $hy1 [expr {$pin_y + [um 0.085]}]
    pg::mcon $clk_x $pin_y
    pg::pinc clk metal1 $clk_x $pin_y $ports

    # s: switch and pullup drains, load and sense gates
    pg::reach $switch B $mid
    pg::reach $pullup B $mid
    lassign [pg::grow [dict get $load heads] [dict get $sense heads]] hx1 hy1 hx2 hy2
    pg::paintbox locali $hx1 $hy1 $hx2 $hy2
    set gate_x [lindex [dict get $load hx] 0]
    pg::lirise $gate_x $hy1 [expr {$mid + [um 0.085]}]
    pg::mcon $gate_x $mid 0
    set xs [list [expr {$gate_x + [um 0.145]}]]
    lappend xs {*}[pg::span $switch B] {*}[pg::span $pullup B]
    pg::hbar metal1 [min {*}$xs] [max {*}$xs] $mid [um 0.30]
    pg::reach $load A $vss_y
    pg::reach $load B $vss_y

    # vbp: sense load gates, pin over the load
    # The pad sits in the free gate row over the load rather than in a channel
    # of its own, so that the sense gates butt onto the s head bar.
    set vbp_x [expr {$col3x + $col3 - [um 0.2]}]
    pg::headbar $sense_load $vbp_x
    pg::mcon $vbp_x [pg::head_y $sense_load]
    pg::pinc vbp metal1 $vbp_x [pg::head_y $sense_load] $ports

    # n1: sense and sense load drains, inv2 gates
    pg::reach $sense B $mid
    pg::reach $sense_load B $mid
    set link_x [expr {$col5x + $channel / 2}]
    pg::headbar $inv2_n $link_x
    pg::headbar $inv2_p $link_x
    pg::lirise $link_x [lindex [dict get $inv2_n heads] 1] [lindex [dict get $inv2_p heads] 3]
    pg::mcon $link_x $mid 0
    set xs [list [expr {$link_x + [um 0.145]}]]
    lappend xs {*}[pg::span $sense B] {*}[pg::span $sense_load B]
    pg::hbar metal1 [min {*}$xs] [max {*}$xs] $mid [um 0.30]

    # a: inv2 drains
    pg::reach $inv2_n B $mid
    pg::reach $inv2_p B $mid
    set ax1 [min {*}[pg::span $inv2_n B] {*}[pg::span $inv2_p B]]
    set ax2 [max {*}[pg::span $inv2_n B] {*}[pg::span $inv2_p B]]
    pg::hbar metal1 $ax1 $ax2 $mid [um 0.30]
    pg::pin a metal1 $ax1 [expr {$mid - [um 0.15]}] $ax2 [expr {$mid + [um 0.15]}] $ports
    pg::reach $sense A $vss_y
    pg::reach $inv2_n A $vss_y

    # vdd bar and well
    set tops {}
    foreach grp $pgroups {lappend tops [pg::top $grp]}
    set vdd_y [expr {[max {*}$tops] + [um 0.5]}]
    set well {}
    foreach grp $pgroups {
        pg::reach $grp A $vdd_y
        set well [pg::grow $well [dict get $grp nwell]]
    }
    pg::tap n $col1x $right $vdd_y
    pg::pin vdd metal1 $col1x [expr {$vdd_y - [um 0.17]}] $right [expr {$vdd_y + [um 0.17]}] $ports
    set well [pg::grow $well [list [expr {$col1x - [um 0.18]}] [lindex $well 1] \
        [expr {$right + [um 0.18]}] [expr {$vdd_y + [um 0.385]}]]]
    pg::paintbox nwell {*}$well

    # lower row: vbias gates, tk bars, trim switches
    set groups [list $unit(3) $unit(2) $unit(1) $unit(0) $base_down]
    pg::headbar $unit(3) $vbias_x
    pg::mcon $vbias_x [pg::head_y $unit(3)]
    pg::via1 $vbias_x [pg::head_y $unit(3)]
    set vbias_low [pg::head_y $unit(3)]
    for {set n 1} {$n < [llength $groups]} {incr n} {
        set before [lindex $groups [expr {$n - 1}]]
        set after [lindex $groups $n]
        pg::headbar $after
        lassign [dict get $before heads] ax1 ay1 ax2 ay2
        lassign [dict get $after heads] bx1 by1 bx2 by2
        set xm [expr {($ax2 + $bx1) / 2}]
        set hw [expr {[um 0.17] / 2}]
        pg::paintbox locali $ax2 $ay1 [expr {$xm + $hw}] $ay2
        pg::paintbox locali [expr {$xm - $hw}] [min $ay1 $by1] [expr {$xm + $hw}] [max $ay2 $by2]
        pg::paintbox locali [expr {$xm - $hw}] $by1 $bx1 $by2
    }
    pg::reach $base_down A $vss_y
    foreach k {3 2 1 0} {
        pg::reach $unit($k) A $tk_y
        pg::reach $tswitch($k) A $tk_y
        pg::reach $tswitch($k) B $vss_y
        set xs [concat [pg::span $unit($k) A] [pg::span $tswitch($k) A]]
        pg::hbar metal1 [min {*}$xs] [max {*}$xs] $tk_y [um 0.30]
        set pad_x [expr {[pg::x1 $tswitch($k)] - [um 0.35]}]
        pg::headbar $tswitch($k) $pad_x
        pg::mcon $pad_x [pg::head_y $tswitch($k)]
        pg::pinc trim$k metal1 $pad_x [pg::head_y $tswitch($k)] $ports
    }
    pg::tap p 0 $right $vss_y
    pg::hbar metal1 [expr {$vss_x - [um 0.17]}] $right $vss_y [um 0.34]
    pg::via1 $vss_x $vss_y
    pg::pin vss metal1 0 [expr {$vss_y - [um 0.17]}] $right [expr {$vss_y + [um 0.17]}] $ports

    # bias decap, on the upper base when it clears the well
    set below [max [expr {$upvss_y + [um 0.205]}] [expr {$upvss_y + [um 0.71]}]]
    set floor [expr {$below + [um 0.6]}]
    set reach [width decap $count(decap) bottom]
    if {$reach + [um 1.0] > [lindex $well 0]} {
        set below [max $below [expr {$vdd_y + [um 0.205]}] [expr {$prow + [um 0.6]}]]
        set floor [max [expr {$below + [um 0.6]}] [expr {[lindex $well 3] + [um 0.4]}]]
    }
    set decap [pg::place $dev(decap) $count(decap) 0 $floor bottom bottom]
    pg::headbar $decap $vbias_x
    pg::mcon $vbias_x [pg::head_y $decap]
    pg::via1 $vbias_x [pg::head_y $decap]
    set topvss_y [expr {[pg::top $decap] + [um 0.5]}]
    pg::reach $decap A $topvss_y
    pg::reach $decap B $topvss_y
    pg::tap p 0 [pg::x2 $decap] $topvss_y
    pg::hbar metal1 [expr {$vss_x - [um 0.17]}] [pg::x2 $decap] $topvss_y [um 0.34]
    pg::via1 $vss_x $topvss_y

    # straps on the left edge
    pg::strap $vss_x $vss_y $topvss_y
    pg::strap $vbias_x $vbias_low [pg::head_y $decap]
    set hw [expr {[pg::r stub_w] / 2}]
    pg::pin vbias metal2 [expr {$vbias_x - $hw}] $vbias_low [expr {$vbias_x + $hw}] \
        [pg::head_y $decap] $ports

    pg::finish $cell
} err]} {
    puts stderr "ERROR: pulsegen_delay layout failed: $err"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
