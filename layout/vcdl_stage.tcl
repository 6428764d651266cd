# Layout of vcdl_stage, one delay-line stage of two starved inverters (writes build/gds/vcdl_stage.gds)

set here [file dirname [file normalize [info script]]]
if {[catch {
    source [file join $here devices.tcl]
    source [file join $here starved.tcl]
    set pg::root [file dirname $here]

    set cell vcdl_stage
    set ports {in out vline vdd vss}
    set roles {pullup switch leg load}
    set sz [pg::read_sizing [file join $pg::root sizing vcdl.json] $cell $roles]
    pg::stage_devices $cell $sz $roles dev count

    pg::begin $cell
    foreach key {gap channel edge} {set $key [pg::spacing $key]}
    set inverters {first second}

    # pullup fingers
    # A wide pullup is drawn as more, narrower fingers, as many as fit over
    # the legs, so that the well above them is not left empty.  Only folds
    # that split w exactly on the 5 nm grid are taken, and LVS merges the
    # fingers back into the sizing's devices.
    set column [max [width leg $count(leg) bottom] [width switch $count(switch) top]]
    set units [pg::i [dict get $dev(pullup) w]]
    set fold 1
    for {set k 2} {$units / $k >= [um 1.0]} {incr k} {
        if {$units % $k != 0} continue
        set item [dict replace $dev(pullup) w [expr {$units / $k / 200.0}]]
        if {[pg::span_width $item [expr {$k * $count(pullup)}] bottom] > $column} break
        set fold $k
    }
    if {$fold > 1} {
        dict set dev(pullup) w [expr {$units / $fold / 200.0}]
        set count(pullup) [expr {$fold * $count(pullup)}]
    }

    # columns
    # Each inverter has its input channel on the left, the switch over its
    # legs on the t bar, the pullup over the switch, and the load on the right.
    set core [max $column [width pullup $count(pullup) bottom]]
    set x 0
    foreach inv $inverters {
        set colx($inv) $x
        set link($inv) [expr {$x + $channel / 2}]
        set loadx($inv) [expr {$x + $channel + $core + $gap}]
        set x [expr {$loadx($inv) + [width load $count(load) top] + $gap}]
    }

    # legs under the t bar, switches over it
    foreach inv $inverters {
        set x1 [expr {$colx($inv) + $channel}]
        set legs($inv) [pg::place $dev(leg) $count(leg) $x1 -$edge top bottom]
        set switch($inv) [pg::place $dev(switch) $count(switch) $x1 $edge bottom top]
    }

    # spine, then the loads under it and the pullups over it
    set spine [pg::top $switch(first)]
    set mid [expr {$spine + [um 0.56]}]
    set prow [expr {$spine + [um 1.25]}]
    foreach inv $inverters {
        set pullup($inv) [pg::place $dev(pullup) $count(pullup) \
            [expr {$colx($inv) + $channel}] $prow bottom bottom]
        set load($inv) [pg::place $dev(load) $count(load) $loadx($inv) $spine top top]
    }
    set right [expr {[pg::x2 $load(second)] + [um 0.3]}]

    set lower {}
    set loads {}
    foreach inv $inverters {
        lappend lower $legs($inv)
        lappend loads $load($inv)
    }
    set vss_y [pg::vss_level $lower $loads]

    foreach inv $inverters next [lrange $inverters 1 end] {
        # t bar
        pg::xbar [list $legs($inv) B $switch($inv) A]

        # legs to vss, vline on their gates
        pg::reach $legs($inv) A $vss_y
        pg::headbar $legs($inv) $link($inv)
        set vline_y [pg::head_y $legs($inv)]
        pg::mcon $link($inv) $vline_y
        pg::via1 $link($inv) $vline_y

        # input on the switch and pullup gates
        pg::headbar $switch($inv) $link($inv)
        pg::headbar $pullup($inv) $link($inv)
        pg::lirise $link($inv) [lindex [dict get $switch($inv) heads] 1] \
            [lindex [dict get $pullup($inv) heads] 3]
        pg::mcon $link($inv) $mid [expr {$inv eq "first"}]

        # output on the drains and the load gates, on to the next input
        pg::reach $switch($inv) B $mid
        pg::reach $pullup($inv) B $mid
        pg::headbar $load($inv)
        set gate_x [lindex [dict get $load($inv) hx] 0]
        pg::lirise $gate_x [lindex [dict get $load($inv) heads] 1] [expr {$mid + [um 0.085]}]
        pg::mcon $gate_x $mid 0
        pg::reach $load($inv) A $vss_y
        pg::reach $load($inv) B $vss_y
        set xs [concat [pg::span $switch($inv) B] [pg::span $pullup($inv) B] \
            [expr {$gate_x + [um 0.145]}]]
        if {$next ne {}} {
            lappend xs [expr {$link($next) + [um 0.145]}]
        } else {
            lappend xs $right
        }
        set ends($inv) [list [min {*}$xs] [max {*}$xs]]
        pg::hbar metal1 {*}$ends($inv) $mid [um 0.30]
    }

    # pins
    pg::pinc in metal1 $link(first) $mid $ports
    set out_x1 [max [lindex $ends(second) 0] [expr {$right - [um 1.0]}]]
    pg::pin out metal1 $out_x1 [expr {$mid - [um 0.15]}] $right [expr {$mid + [um 0.15]}] $ports

    # vline rail in metal2 over the leg gates
    set half [pg::i 0.19]
    pg::paintbox metal2 0 [expr {$vline_y - $half}] $right [expr {$vline_y + $half}]
    pg::pin vline metal2 0 [expr {$vline_y - $half}] $right [expr {$vline_y + $half}] $ports

    # supplies
    pg::vdd_bar [list $pullup(first) $pullup(second)] 0 $right $ports
    pg::tap p 0 $right $vss_y
    pg::pin vss metal1 0 [expr {$vss_y - [um 0.17]}] $right [expr {$vss_y + [um 0.17]}] $ports

    pg::finish $cell
} err]} {
    puts stderr "ERROR: vcdl_stage layout failed: $err"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
