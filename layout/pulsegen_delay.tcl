# Layout of pulsegen_delay, the current-starved delay stage (writes build/gds/pulsegen_delay.gds)

set here [file dirname [file normalize [info script]]]
if {[catch {
    source [file join $here devices.tcl]
    source [file join $here starved.tcl]
    set pg::root [file dirname $here]

    set cell pulsegen_delay
    set ports {clk vctrl vbias vbp trim0 trim1 trim2 trim3 a vdd vss}
    set roles {pullup switch keeper clamp load decap vctrl base trim_unit
               trim_switch sense sense_load inv2_p inv2_n}
    set sz [pg::read_sizing [file join $pg::root sizing pulsegen.json] $cell $roles]
    pg::stage_devices $cell $sz $roles dev count
    if {$count(base) < 2} {pg::fail "$cell needs at least two base fingers"}

    pg::begin $cell
    foreach key {gap colgap channel edge vss_x vbias_x} {set $key [pg::spacing $key]}

    # column widths
    lassign [pg::stage_columns dev count] col1 col2 col3
    set trims 0
    foreach k {3 2 1 0} {
        set units($k) [expr {(1 << $k) * $count(trim_unit)}]
        set switches($k) [expr {(1 << $k) * $count(trim_switch)}]
        set trimcol($k) [max [width trim_unit $units($k) bottom] \
            [width trim_switch $switches($k) bottom]]
        incr trims [expr {$trimcol($k) + $colgap}]
    }
    set above [expr {[width vctrl $count(vctrl) top] + $col1 + $col2 + 3 * $gap}]
    lassign [pg::split_legs $dev(base) $count(base) $above $trims] upper lower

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

    # starved stage, sense stage and inverter
    set starved [pg::place_starved dev count $vctrl $base_down $col1 $col2]
    dict with starved {}
    set chain {sense inv2}
    pg::place_stages dev count $chain [expr {$col3x + $col3 + $gap}] $spine $prow stagex n p
    set ngroups [list $load $n(sense) $n(inv2)]
    set pgroups [list $keeper $pullup $p(sense) $p(inv2)]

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
    set lowest [list $base_down]
    foreach k {3 2 1 0} {lappend lowest $tswitch($k)}
    set vss_y [pg::vss_level $lowest $ngroups]
    set right [max {*}[lmap grp [concat $ngroups $pgroups] {pg::x2 $grp}]]

    pg::xbar [list $base_up B $vctrl B $clamp A $switch A $base_down B \
        $unit(3) B $unit(2) B $unit(1) B $unit(0) B]
    set upvss_y [pg::upper_vss [list $base_up $vctrl]]

    # vctrl gate to its pin above the vss bar
    pg::headbar $vctrl
    set gate_x [lindex [dict get $vctrl hx] 0]
    set pin_y [expr {$upvss_y + [um 0.54]}]
    pg::lirise $gate_x [lindex [dict get $vctrl heads] 1] [expr {$pin_y + [um 0.085]}]
    pg::mcon $gate_x $pin_y
    pg::pinc vctrl metal1 $gate_x $pin_y $ports

    pg::wire_k $clamp $keeper $mid

    # clk pin over the load column
    set clk_x [expr {$col3x + $col3 / 2}]
    set pin_y [pg::wire_clock $switch $keeper $pullup $clk_x $prow]
    pg::pinc clk metal1 $clk_x $pin_y $ports

    pg::wire_s $switch $pullup $load $n(sense) $mid $vss_y
    pg::vbp_pin $p(sense) [expr {$col3x + $col3}] $ports

    # n1 and a
    set ends [pg::wire_stages $chain stagex n p $mid $vss_y]
    lassign [dict get $ends inv2] ax1 ax2
    pg::pin a metal1 $ax1 [expr {$mid - [um 0.15]}] $ax2 [expr {$mid + [um 0.15]}] $ports

    lassign [pg::vdd_bar $pgroups $col1x $right $ports] vdd_y well

    # lower row: vbias gates, tk bars, trim switches
    pg::lower_heads [list $unit(3) $unit(2) $unit(1) $unit(0) $base_down]
    set vbias_low [pg::head_y $unit(3)]
    pg::reach $base_down A $vss_y
    foreach k {3 2 1 0} {
        pg::tbar $unit($k) $tswitch($k) $tk_y $vss_y
        set pad_x [expr {[pg::x1 $tswitch($k)] - [um 0.35]}]
        pg::headbar $tswitch($k) $pad_x
        pg::mcon $pad_x [pg::head_y $tswitch($k)]
        pg::pinc trim$k metal1 $pad_x [pg::head_y $tswitch($k)] $ports
    }
    pg::vss_bar $right $vss_y $ports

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

    pg::left_straps $vss_y $topvss_y $vbias_low [pg::head_y $decap] $ports

    pg::finish $cell
} err]} {
    puts stderr "ERROR: pulsegen_delay layout failed: $err"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
