# Starved stage drawn by pulsegen_delay and pulsegen_ref

namespace eval pg {
    # stage spacing in um
    variable stage
    array set stage {
        gap      0.6
        colgap   1.0
        channel  0.8
        edge     0.45
        vss_x    -1.0
        vbias_x  -1.8
    }
}

proc pg::spacing {key} {
    variable stage
    return [pg::i $stage($key)]
}

# shorthands for the cell scripts
proc um {x} {return [pg::i $x]}
proc max {args} {return [tcl::mathfunc::max {*}$args]}
proc min {args} {return [tcl::mathfunc::min {*}$args]}

# span of k devices of a role, from the caller's dev array
proc width {role k heads} {
    upvar dev dev
    return [pg::span_width $dev($role) $k $heads]
}

# devices

# sense stage roles are sense and sense_load, the others STAGE_n and STAGE_p
proc pg::stage_role {stage pol} {
    if {$stage eq "sense"} {
        return [expr {$pol eq "n" ? "sense" : "sense_load"}]
    }
    return ${stage}_$pol
}

# fills the caller's arrays of devices and counts by role
proc pg::stage_devices {cell sz roles devname countname} {
    upvar $devname dev $countname count
    foreach role $roles {
        set want [expr {[string match *_p $role] || $role in {pullup keeper sense_load} ? "p" : "n"}]
        set model [dict get $sz $role model]
        if {[pg::polarity $model] ne $want} {
            pg::fail "$cell device '$role' must be a ${want}fet, sizing says $model"
        }
        set dev($role) [dict get $sz $role]
        set count($role) [dict get $sz $role count]
    }
}

# widths of the clamp, switch and load columns
proc pg::stage_columns {devname countname} {
    upvar $devname dev $countname count
    return [list \
        [max [width clamp $count(clamp) top] [width keeper $count(keeper) bottom]] \
        [max [width switch $count(switch) top] [width pullup $count(pullup) bottom]] \
        [width load $count(load) top]]
}

# Splits the leg fingers over the two rows on the x bar so that both rows
# end together.  The upper row adds above to its legs, the lower row below.
proc pg::split_legs {item total above below} {
    set best {}
    for {set upper 1} {$upper < $total} {incr upper} {
        set top_row [expr {[pg::span_width $item $upper top] + $above}]
        set bottom_row [expr {$below + [pg::span_width $item [expr {$total - $upper}] bottom]}]
        set cost [max $top_row $bottom_row]
        if {$best eq {} || $cost < [lindex $best 1]} {set best [list $upper $cost]}
    }
    set upper [lindex $best 0]
    return [list $upper [expr {$total - $upper}]]
}

# placement

# The clamp and switch columns follow the upper row and end no earlier than
# the lower one.  The spine above them has the n devices below it and the p
# devices above.
proc pg::place_starved {devname countname upper lower col1 col2} {
    upvar $devname dev $countname count
    set gap [pg::spacing gap]
    set edge [pg::spacing edge]
    set col1x [expr {[pg::x2 $upper] + $gap}]
    set col2x [expr {$col1x + $col1 + $gap}]
    set late [expr {[pg::x2 $lower] - ($col2x + $col2)}]
    if {$late > 0} {
        incr col1x $late
        incr col2x $late
    }
    set col3x [expr {$col2x + $col2 + $gap}]
    set clamp [pg::place $dev(clamp) $count(clamp) $col1x $edge bottom top]
    set switch [pg::place $dev(switch) $count(switch) $col2x $edge bottom top]

    # spine
    set spine [max [pg::top $clamp] [pg::top $switch]]
    set mid [expr {$spine + [um 0.56]}]
    set prow [expr {$spine + [um 1.25]}]
    set load [pg::place $dev(load) $count(load) $col3x $spine top top]
    set keeper [pg::place $dev(keeper) $count(keeper) $col1x $prow bottom bottom]
    set pullup [pg::place $dev(pullup) $count(pullup) $col2x $prow bottom bottom]
    return [dict create col1x $col1x col2x $col2x col3x $col3x spine $spine \
        mid $mid prow $prow clamp $clamp switch $switch load $load \
        keeper $keeper pullup $pullup]
}

# Inverting stages from x on, each with its n group under the spine and its
# p group over it, into the caller's arrays of columns and groups.  The
# sense stage has no input channel and its gates butt onto the s head bar.
# Stages in spaced start one channel further out.
proc pg::place_stages {devname countname stages x spine prow colname nname pname {spaced {}}} {
    upvar $devname dev $countname count $colname colx $nname n $pname p
    set channel [pg::spacing channel]
    foreach stage $stages {
        if {$stage in $spaced} {incr x $channel}
        set colx($stage) $x
        set x1 [expr {$stage eq "sense" ? $x : $x + $channel}]
        set nrole [pg::stage_role $stage n]
        set prole [pg::stage_role $stage p]
        set n($stage) [pg::place $dev($nrole) $count($nrole) $x1 $spine top top]
        set p($stage) [pg::place $dev($prole) $count($prole) $x1 $prow bottom bottom]
        set x [expr {$x + [max [width $nrole $count($nrole) top] \
            [width $prole $count($prole) bottom]] + [pg::spacing gap]}]
    }
}

# vss bar under the lower row and the n groups
proc pg::vss_level {lower ngroups} {
    set bottoms {}
    foreach grp $lower {lappend bottoms [lindex [dict get $grp poly] 1]}
    set y [expr {[min {*}$bottoms] - [um 0.42]}]
    foreach grp $ngroups {
        set y [min $y [expr {[pg::bottom $grp] - [um 0.5]}]]
    }
    return $y
}

# wiring

# pairs of a group and its strip set facing x
proc pg::xbar {pairs} {
    set ends {}
    foreach {grp set} $pairs {
        pg::reach $grp $set 0
        lappend ends {*}[pg::span $grp $set]
    }
    pg::hbar metal1 [min {*}$ends] [max {*}$ends] 0 [um 0.26]
}

# vss over the upper row and vbias on the first group's gates
proc pg::upper_vss {groups} {
    set vss_x [pg::spacing vss_x]
    set vbias_x [pg::spacing vbias_x]
    set tops {}
    foreach grp $groups {lappend tops [lindex [dict get $grp poly] 3]}
    set y [expr {[max {*}$tops] + [um 0.42]}]
    foreach grp $groups {pg::reach $grp A $y}
    set first [lindex $groups 0]
    pg::tap p [pg::x1 $first] [pg::x2 $first] $y
    pg::hbar metal1 [expr {$vss_x - [um 0.17]}] [lindex [pg::span [lindex $groups end] A] 1] \
        $y [um 0.34]
    pg::via1 $vss_x $y
    pg::headbar $first $vbias_x
    pg::mcon $vbias_x [pg::head_y $first]
    pg::via1 $vbias_x [pg::head_y $first]
    return $y
}

# k: clamp drain and gate, keeper drain
proc pg::wire_k {clamp keeper mid} {
    pg::headbar $clamp
    set gate_x [lindex [dict get $clamp hx] 0]
    pg::lirise $gate_x [lindex [dict get $clamp heads] 1] [expr {$mid + [um 0.085]}]
    pg::mcon $gate_x $mid 0
    pg::reach $clamp B $mid
    pg::reach $keeper B $mid
    set xs [list [expr {$gate_x - [um 0.145]}] [expr {$gate_x + [um 0.145]}]]
    lappend xs {*}[pg::span $clamp B] {*}[pg::span $keeper B]
    pg::hbar metal1 [min {*}$xs] [max {*}$xs] $mid [um 0.30]
}

# switch, pullup and keeper gates up to a pad at x, returning its y
proc pg::wire_clock {switch keeper pullup x prow} {
    pg::headbar $switch
    set gate_x [lindex [dict get $switch hx] 0]
    lassign [pg::grow [dict get $keeper heads] [dict get $pullup heads]] hx1 hy1 hx2 hy2
    pg::paintbox locali [min $hx1 [expr {$gate_x - [um 0.085]}]] $hy1 \
        [max $hx2 [expr {$x + [um 0.085]}]] $hy2
    pg::lirise $gate_x [lindex [dict get $switch heads] 1] $hy2
    set y [expr {$prow + [um 0.4]}]
    pg::lirise $x $hy1 [expr {$y + [um 0.085]}]
    pg::mcon $x $y
    return $y
}

# s: switch and pullup drains, load and sense gates
proc pg::wire_s {switch pullup load sense mid vss_y} {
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
}

# The vbp pad sits in the free gate row over the load, which ends at
# load_x2, rather than in a channel of its own, so that the sense gates
# butt onto the s head bar.
proc pg::vbp_pin {sense_load load_x2 ports} {
    set x [expr {$load_x2 - [um 0.2]}]
    pg::headbar $sense_load $x
    pg::mcon $x [pg::head_y $sense_load]
    pg::pinc vbp metal1 $x [pg::head_y $sense_load] $ports
}

# Every input except the sense stage's joins its gates in the channel on the
# left, with a metal1 pad for stages in padded.  Outputs join their drains at
# the spine and run on to the next stage in the list.  Returns the ends of
# each output bar.
proc pg::wire_stages {stages colname nname pname mid vss_y {padded {}}} {
    upvar $colname colx $nname n $pname p
    set channel [pg::spacing channel]
    foreach stage $stages {
        if {$stage eq "sense"} continue
        set link_x [expr {$colx($stage) + $channel / 2}]
        set link($stage) $link_x
        pg::headbar $n($stage) $link_x
        pg::headbar $p($stage) $link_x
        pg::lirise $link_x [lindex [dict get $n($stage) heads] 1] \
            [lindex [dict get $p($stage) heads] 3]
        pg::mcon $link_x $mid [expr {$stage in $padded}]
    }

    set ends [dict create]
    foreach stage $stages next [lrange $stages 1 end] {
        pg::reach $n($stage) B $mid
        pg::reach $p($stage) B $mid
        pg::reach $n($stage) A $vss_y
        set xs [concat [pg::span $n($stage) B] [pg::span $p($stage) B]]
        if {$next ne {}} {lappend xs [expr {$link($next) + [um 0.145]}]}
        set x1 [min {*}$xs]
        set x2 [max {*}$xs]
        pg::hbar metal1 $x1 $x2 $mid [um 0.30]
        dict set ends $stage [list $x1 $x2]
    }
    return $ends
}

# vdd bar over the p groups from x1 to right and the well under it,
# returning the bar's y and the well
proc pg::vdd_bar {pgroups x1 right ports} {
    set tops {}
    foreach grp $pgroups {lappend tops [pg::top $grp]}
    set y [expr {[max {*}$tops] + [um 0.5]}]
    set well {}
    foreach grp $pgroups {
        pg::reach $grp A $y
        set well [pg::grow $well [dict get $grp nwell]]
    }
    pg::tap n $x1 $right $y
    pg::pin vdd metal1 $x1 [expr {$y - [um 0.17]}] $right [expr {$y + [um 0.17]}] $ports
    set well [pg::grow $well [list [expr {$x1 - [um 0.18]}] [lindex $well 1] \
        [expr {$right + [um 0.18]}] [expr {$y + [um 0.385]}]]]
    pg::paintbox nwell {*}$well
    return [list $y $well]
}

# vbias on the first group's gates, li jogs between neighbouring head bars
proc pg::lower_heads {groups} {
    set vbias_x [pg::spacing vbias_x]
    set first [lindex $groups 0]
    pg::headbar $first $vbias_x
    pg::mcon $vbias_x [pg::head_y $first]
    pg::via1 $vbias_x [pg::head_y $first]
    set hw [expr {[um 0.17] / 2}]
    foreach before [lrange $groups 0 end-1] after [lrange $groups 1 end] {
        pg::headbar $after
        lassign [dict get $before heads] ax1 ay1 ax2 ay2
        lassign [dict get $after heads] bx1 by1 bx2 by2
        set xm [expr {($ax2 + $bx1) / 2}]
        pg::paintbox locali $ax2 $ay1 [expr {$xm + $hw}] $ay2
        pg::paintbox locali [expr {$xm - $hw}] [min $ay1 $by1] [expr {$xm + $hw}] [max $ay2 $by2]
        pg::paintbox locali [expr {$xm - $hw}] $by1 $bx1 $by2
    }
}

# bar at y from a unit's sources to its switch, switch sources to vss
proc pg::tbar {unit switch y vss_y} {
    pg::reach $unit A $y
    pg::reach $switch A $y
    pg::reach $switch B $vss_y
    set xs [concat [pg::span $unit A] [pg::span $switch A]]
    pg::hbar metal1 [min {*}$xs] [max {*}$xs] $y [um 0.30]
}

proc pg::vss_bar {right vss_y ports} {
    set vss_x [pg::spacing vss_x]
    pg::tap p 0 $right $vss_y
    pg::hbar metal1 [expr {$vss_x - [um 0.17]}] $right $vss_y [um 0.34]
    pg::via1 $vss_x $vss_y
    pg::pin vss metal1 0 [expr {$vss_y - [um 0.17]}] $right [expr {$vss_y + [um 0.17]}] $ports
}

# vss and vbias straps on the left edge, vbias pin on its strap
proc pg::left_straps {vss_lo vss_hi vbias_lo vbias_hi ports} {
    set vss_x [pg::spacing vss_x]
    set vbias_x [pg::spacing vbias_x]
    pg::strap $vss_x $vss_lo $vss_hi
    pg::strap $vbias_x $vbias_lo $vbias_hi
    set hw [expr {[pg::r stub_w] / 2}]
    pg::pin vbias metal2 [expr {$vbias_x - $hw}] $vbias_lo [expr {$vbias_x + $hw}] \
        $vbias_hi $ports
}
