# Layout of pulsegen_ref, the reference starved stage with its clock buffer (writes build/gds/pulsegen_ref.gds)

set here [file dirname [file normalize [info script]]]
if {[catch {
    source [file join $here devices.tcl]
    source [file join $here starved.tcl]
    set pg::root [file dirname $here]

    set cell pulsegen_ref
    set ports {clk vbias vbp clkb b vdd vss}
    set chain {sense inv2 inv3 inv4 inv5}
    set stages [concat $chain {buffer1 buffer2}]
    set roles {pullup switch keeper clamp load legs dummy_unit dummy_switch}
    foreach stage $stages {
        lappend roles [pg::stage_role $stage p] [pg::stage_role $stage n]
    }
    set sz [pg::read_sizing [file join $pg::root sizing pulsegen.json] $cell $roles]
    pg::stage_devices $cell $sz $roles dev count
    if {$count(legs) < 2} {pg::fail "$cell needs at least two legs"}

    pg::begin $cell
    foreach key {gap colgap channel edge vss_x vbias_x} {set $key [pg::spacing $key]}

    # column widths
    lassign [pg::stage_columns dev count] col1 col2 col3
    set dummycol [max [width dummy_unit $count(dummy_unit) bottom] \
        [width dummy_switch $count(dummy_switch) bottom]]
    lassign [pg::split_legs $dev(legs) $count(legs) [expr {$col1 + $col2 + 2 * $gap}] \
        [expr {$dummycol + $colgap}]] upper lower

    # rows on the x bar
    # As in the delay cell, every device on x faces one metal1 bar and its
    # gates sit on the far side in li, so that x and s carry the same wiring.
    set legs_up [pg::place $dev(legs) $upper 0 $edge bottom top]
    set dummy [pg::place $dev(dummy_unit) $count(dummy_unit) 0 -$edge top bottom]
    set legs_down [pg::place $dev(legs) $lower [expr {$dummycol + $colgap}] -$edge top bottom]

    # starved stage, sense stage, inverter chain, then the clock buffer
    # The buffer starts one channel further out, so that the clk pad at its
    # input keeps clear of the b bar.
    set starved [pg::place_starved dev count $legs_up $legs_down $col1 $col2]
    dict with starved {}
    pg::place_stages dev count $stages [expr {$col3x + $col3 + $gap}] $spine $prow \
        stagex n p buffer1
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
    set vss_y [pg::vss_level [list $legs_down $dswitch] $ngroups]
    set right [max {*}[lmap grp [concat $ngroups $pgroups] {pg::x2 $grp}]]

    pg::xbar [list $legs_up B $clamp A $switch A $legs_down B $dummy B]
    set upvss_y [pg::upper_vss [list $legs_up]]
    pg::wire_k $clamp $keeper $mid

    # clkb up to metal2 over the load column
    set clkb_x [expr {$col3x + $col3 / 2}]
    set clkb_y [pg::wire_clock $switch $keeper $pullup $clkb_x $prow]
    pg::via1 $clkb_x $clkb_y

    pg::wire_s $switch $pullup $load $n(sense) $mid $vss_y
    pg::vbp_pin $p(sense) [expr {$col3x + $col3}] $ports

    # chain, then the buffer with the clk pad at its input
    set ends [pg::wire_stages $chain stagex n p $mid $vss_y]
    set ends [dict merge $ends [pg::wire_stages {buffer1 buffer2} stagex n p $mid $vss_y buffer1]]
    pg::pinc clk metal1 [expr {$stagex(buffer1) + $channel / 2}] $mid $ports
    foreach {net stage} {b inv5 clkb buffer2} {
        lassign [dict get $ends $stage] x1 x2
        pg::pin $net metal1 $x1 [expr {$mid - [um 0.15]}] $x2 [expr {$mid + [um 0.15]}] $ports
    }

    # clkb drop beside the buffer
    set out_x [lindex [dict get $ends buffer2] 1]
    set drop_x [expr {$out_x + [um 0.4]}]
    pg::hbar metal1 $out_x $drop_x $mid [um 0.30]
    pg::via1 $drop_x $mid
    set right [max $right [expr {$drop_x + [um 0.17]}]]

    lassign [pg::vdd_bar $pgroups $col1x $right $ports] vdd_y well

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
    pg::lower_heads [list $dummy $legs_down]
    pg::reach $legs_down A $vss_y
    pg::tbar $dummy $dswitch $t_y $vss_y

    # dummy switch gates down to the vss tap in li
    lassign [dict get $dswitch heads] hx1 hy1 hx2 hy2
    pg::paintbox locali $hx1 $vss_y $hx2 $hy2

    pg::vss_bar $right $vss_y $ports
    pg::left_straps $vss_y $upvss_y [pg::head_y $dummy] [pg::head_y $legs_up] $ports

    pg::finish $cell
} err]} {
    puts stderr "ERROR: pulsegen_ref layout failed: $err"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
