# Layout of pulsegen_ref, the reference starved stage with its clock buffer (writes build/gds/pulsegen_ref.gds)

set here [file dirname [file normalize [info script]]]
if {[catch {
    source [file join $here devices.tcl]
    set pg::root [file dirname $here]

    set cell pulsegen_ref
    set ports {clk vbias vbp clkb b vdd vss}
    set chain {sense inv2 inv3 inv4 inv5}
    set stages [concat $chain {buffer1 buffer2}]
    foreach stage $stages {
        set nrole($stage) ${stage}_n
        set prole($stage) ${stage}_p
    }
    set nrole(sense) sense
    set prole(sense) sense_load
    set roles {pullup switch keeper clamp load legs dummy_unit dummy_switch}
    foreach stage $stages {lappend roles $prole($stage) $nrole($stage)}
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
    if {$count(legs) < 2} {pg::fail "$cell needs at least two legs"}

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
    proc stage_width {stage} {
        upvar dev dev count count nrole nrole prole prole
        return [max [width $nrole($stage) $count($nrole($stage)) top] \
            [width $prole($stage) $count($prole($stage)) bottom]]
    }
    set col1 [max [width clamp $count(clamp) top] [width keeper $count(keeper) bottom]]
    set col2 [max [width switch $count(switch) top] [width pullup $count(pullup) bottom]]
    set col3 [width load $count(load) top]
    set dummycol [max [width dummy_unit $count(dummy_unit) bottom] \
        [width dummy_switch $count(dummy_switch) bottom]]

    # split the legs so that both rows on the x bar end together
    set best {}
    for {set upper 1} {$upper < $count(legs)} {incr upper} {
        set top_row [expr {[width legs $upper top] + $col1 + $col2 + 2 * $gap}]
        set bottom_row [expr {$dummycol + $colgap \
            + [width legs [expr {$count(legs) - $upper}] bottom]}]
        set cost [max $top_row $bottom_row]
        if {$best eq {} || $cost < [lindex $best 1]} {set best [list $upper $cost]}
    }
    set upper [lindex $best 0]
    set lower [expr {$count(legs) - $upper}]

    # rows on the x bar
    # As in the delay cell, every device on x faces one metal1 bar and its
    # gates sit on the far side in li, so that x and s carry the same wiring.
    set legs_up [pg::place $dev(legs) $upper 0 $edge bottom top]
    set dummy [pg::place $dev(dummy_unit) $count(dummy_unit) 0 -$edge top bottom]
    set legs_down [pg::place $dev(legs) $lower [expr {$dummycol + $colgap}] -$edge top bottom]

    set col1x [expr {[pg::x2 $legs_up] + $gap}]
    set col2x [expr {$col1x + $col1 + $gap}]
    set late [expr {[pg::x2 $legs_down] - ($col2x + $col2)}]
    if {$late > 0} {
        incr col1x $late
        incr col2x $late
    }
    set col3x [expr {$col2x + $col2 + $gap}]
    set clamp [pg::place $dev(clamp) $count(clamp) $col1x $edge bottom top]
    set switch [pg::place $dev(switch) $count(switch) $col2x $edge bottom top]

    # spine, n devices below and p devices above
    set spine [max [pg::top $clamp] [pg::top $switch]]
    set mid [expr {$spine + [um 0.56]}]
    set prow [expr {$spine + [um 1.25]}]
    set load [pg::place $dev(load) $count(load) $col3x $spine top top]
    set keeper [pg::place $dev(keeper) $count(keeper) $col1x $prow bottom bottom]
    set pullup [pg::place $dev(pullup) $count(pullup) $col2x $prow bottom bottom]

    # sense stage, inverter chain, then the clock buffer
    # As in the delay cell, the sense stage has no input channel and its gates
    # butt onto the s head bar. The buffer starts one channel further out, so
    # that the clk pad at its input keeps clear of the b bar.
    set x [expr {$col3x + $col3 + $gap}]
    foreach stage $stages {
        if {$stage eq "buffer1"} {incr x $channel}
        set colx($stage) $x
        set x1 [expr {$stage eq "sense" ? $x : $x + $channel}]
        set n($stage) [pg::place $dev($nrole($stage)) $count($nrole($stage)) $x1 $spine top top]
        set p($stage) [pg::place $dev($prole($stage)) $count($prole($stage)) $x1 $prow bottom bottom]
        set x [expr {$x + [stage_width $stage] + $gap}]
    }
    set pgroups [list $keeper $pullup]
    set ngroups [list $load]
    foreach stage $stages {
        lappend pgroups $p($stage)
        lappend ngroups $n($stage)
    }

    # dummy switches under the t bar
    set t_y [expr {[lindex [dict get $dummy poly] 1] - [um 0.25]}]
    set dswitch [pg::place $dev(dummy_switch) $count(dummy_switch) 0 \
        [expr {$t_y - $edge}] top bottom]

    # bottom vss bar
    set vss_y [expr {[min [lindex [dict get $legs_down poly] 1] \
        [lindex [dict get $dswitch poly] 1]] - [um 0.42]}]
    set right 0
    foreach grp $ngroups {
        set vss_y [min $vss_y [expr {[pg::bottom $grp] - [um 0.5]}]]
        set right [max $right [pg::x2 $grp]]
    }
    foreach grp $pgroups {set right [max $right [pg::x2 $grp]]}

    # x bar
    set ends {}
    foreach {grp set} [list $legs_up B $clamp A $switch A $legs_down B $dummy B] {
        pg::reach $grp $set 0
        lappend ends {*}[pg::span $grp $set]
    }
    pg::hbar metal1 [min {*}$ends] [max {*}$ends] 0 [um 0.26]

    # vss and vbias over the upper legs
    set upvss_y [expr {[lindex [dict get $legs_up poly] 3] + [um 0.42]}]
    pg::reach $legs_up A $upvss_y
    pg::tap p [pg::x1 $legs_up] [pg::x2 $legs_up] $upvss_y
    pg::hbar metal1 [expr {$vss_x - [um 0.17]}] [lindex [pg::span $legs_up A] 1] $upvss_y [um 0.34]
    pg::via1 $vss_x $upvss_y
    pg::headbar $legs_up $vbias_x
    pg::mcon $vbias_x [pg::head_y $legs_up]
    pg::via1 $vbias_x [pg::head_y $legs_up]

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

    # clkb: switch, pullup and keeper gates, up to metal2 over the load column
    pg::headbar $switch
    set gate_x [lindex [dict get $switch hx] 0]
    set clkb_x [expr {$col3x + $col3 / 2}]
    lassign [pg::grow [dict get $keeper heads] [dict get $pullup heads]] hx1 hy1 hx2 hy2
    pg::paintbox locali [min $hx1 [expr {$gate_x - [um 0.085]}]] $hy1 \
        [max $hx2 [expr {$clkb_x + [um 0.085]}]] $hy2
    pg::lirise $gate_x [lindex [dict get $switch heads] 1] $hy2
    set clkb_y [expr {$prow + [um 0.4]}]
    pg::lirise $clkb_x $hy1 [expr {$clkb_y + [um 0.085]}]
    pg::mcon $clkb_x $clkb_y
    pg::via1 $clkb_x $clkb_y

    # s: switch and pullup drains, load and sense gates
    pg::reach $switch B $mid
    pg::reach $pullup B $mid
    lassign [pg::grow [dict get $load heads] [dict get $n(sense) heads]] hx1 hy1 hx2 hy2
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
    set vbp_x [expr {$col3x + $col3 - [um 0.2]}]
    pg::headbar $p(sense) $vbp_x
    pg::mcon $vbp_x [pg::head_y $p(sense)]
    pg::pinc vbp metal1 $vbp_x [pg::head_y $p(sense)] $ports

    # stage inputs: gate link in the channel on the left
    foreach stage [lrange $stages 1 end] {
        set link_x [expr {$colx($stage) + $channel / 2}]
        set link($stage) $link_x
        pg::headbar $n($stage) $link_x
        pg::headbar $p($stage) $link_x
        pg::lirise $link_x [lindex [dict get $n($stage) heads] 1] \
            [lindex [dict get $p($stage) heads] 3]
        pg::mcon $link_x $mid [expr {$stage eq "buffer1"}]
    }
    pg::pinc clk metal1 $link(buffer1) $mid $ports

    # stage outputs: drains joined at the spine, on to the next input
    set next [dict create sense inv2 inv2 inv3 inv3 inv4 inv4 inv5 buffer1 buffer2]
    foreach stage $stages {
        pg::reach $n($stage) B $mid
        pg::reach $p($stage) B $mid
        pg::reach $n($stage) A $vss_y
        set xs [concat [pg::span $n($stage) B] [pg::span $p($stage) B]]
        if {[dict exists $next $stage]} {
            lappend xs [expr {$link([dict get $next $stage]) + [um 0.145]}]
        }
        set dx1($stage) [min {*}$xs]
        set dx2($stage) [max {*}$xs]
        pg::hbar metal1 $dx1($stage) $dx2($stage) $mid [um 0.30]
    }
    pg::pin b metal1 $dx1(inv5) [expr {$mid - [um 0.15]}] $dx2(inv5) \
        [expr {$mid + [um 0.15]}] $ports
    pg::pin clkb metal1 $dx1(buffer2) [expr {$mid - [um 0.15]}] $dx2(buffer2) \
        [expr {$mid + [um 0.15]}] $ports

    # clkb drop beside the buffer
    set drop_x [expr {$dx2(buffer2) + [um 0.4]}]
    pg::hbar metal1 $dx2(buffer2) $drop_x $mid [um 0.30]
    pg::via1 $drop_x $mid
    set right [max $right [expr {$drop_x + [um 0.17]}]]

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

    # clkb back to the starved stage
    # The metal2 return runs over the vdd bar rather than across the inverter
    # gates, so that s couples to clkb no more than it does to clk in the
    # delay cell.
    set hw [expr {[pg::r stub_w] / 2}]
    foreach {rise_x rise_y} [list $clkb_x $clkb_y $drop_x $mid] {
        pg::paintbox metal2 [expr {$rise_x - $hw}] [expr {$rise_y - [um 0.19]}] \
            [expr {$rise_x + $hw}] [expr {$vdd_y + $hw}]
    }
    pg::hbar metal2 [expr {$clkb_x - $hw}] [expr {$drop_x + $hw}] $vdd_y [pg::r stub_w]

    # lower row: vbias gates and the t bar
    pg::headbar $dummy $vbias_x
    pg::mcon $vbias_x [pg::head_y $dummy]
    pg::via1 $vbias_x [pg::head_y $dummy]
    pg::headbar $legs_down
    lassign [dict get $dummy heads] ax1 ay1 ax2 ay2
    lassign [dict get $legs_down heads] bx1 by1 bx2 by2
    set xm [expr {($ax2 + $bx1) / 2}]
    set hw [expr {[um 0.17] / 2}]
    pg::paintbox locali $ax2 $ay1 [expr {$xm + $hw}] $ay2
    pg::paintbox locali [expr {$xm - $hw}] [min $ay1 $by1] [expr {$xm + $hw}] [max $ay2 $by2]
    pg::paintbox locali [expr {$xm - $hw}] $by1 $bx1 $by2
    pg::reach $legs_down A $vss_y
    pg::reach $dummy A $t_y
    pg::reach $dswitch A $t_y
    pg::reach $dswitch B $vss_y
    set xs [concat [pg::span $dummy A] [pg::span $dswitch A]]
    pg::hbar metal1 [min {*}$xs] [max {*}$xs] $t_y [um 0.30]

    # dummy switch gates down to the vss tap in li
    lassign [dict get $dswitch heads] hx1 hy1 hx2 hy2
    pg::paintbox locali $hx1 $vss_y $hx2 $hy2

    pg::tap p 0 $right $vss_y
    pg::hbar metal1 [expr {$vss_x - [um 0.17]}] $right $vss_y [um 0.34]
    pg::via1 $vss_x $vss_y
    pg::pin vss metal1 0 [expr {$vss_y - [um 0.17]}] $right [expr {$vss_y + [um 0.17]}] $ports

    # straps on the left edge
    pg::strap $vss_x $vss_y $upvss_y
    pg::strap $vbias_x [pg::head_y $dummy] [pg::head_y $legs_up]
    set hw [expr {[pg::r stub_w] / 2}]
    pg::pin vbias metal2 [expr {$vbias_x - $hw}] [pg::head_y $dummy] [expr {$vbias_x + $hw}] \
        [pg::head_y $legs_up] $ports

    pg::finish $cell
} err]} {
    puts stderr "ERROR: pulsegen_ref layout failed: $err"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
