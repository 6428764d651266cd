# Layout of pulsegen_delay: the current-starved delay stage of the impulse
# generator.  Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pulsegen_delay.tcl
# Reads device sizes from sizing/pulsegen.json (cells -> pulsegen_delay ->
# devices -> ROLE -> model, w, l, count) and writes build/gds/pulsegen_delay.gds.

set here [file dirname [file normalize [info script]]]
if {[catch {
    source [file join $here devices.tcl]
    set pg::root [file dirname $here]

    set cell pulsegen_delay
    set ports {clk vctrl vbias trim0 trim1 trim2 trim3 a vdd vss}
    set roles {pullup switch keeper clamp load decap vctrl base trim_unit
               trim_switch inv1_p inv1_n inv2_p inv2_n}
    set sz [pg::read_sizing [file join $pg::root sizing pulsegen.json] $cell $roles]

    # One item per drawn role: name, sizing entry, finger count, nets g d s.
    proc item {sz role name count g d s} {
        set e [dict get $sz $role]
        return [dict create name $name model [dict get $e model] \
            w [dict get $e w] l [dict get $e l] count $count g $g d $d s $s]
    }
    proc cnt {sz role} {return [dict get $sz $role count]}

    set items {}
    lappend items [item $sz base base [cnt $sz base] vbias x vss]
    for {set k 0} {$k < 4} {incr k} {
        set mult [expr {1 << $k}]
        lappend items [item $sz trim_unit trim${k}_unit \
            [expr {$mult * [cnt $sz trim_unit]}] vbias x t$k]
        lappend items [item $sz trim_switch trim${k}_switch \
            [expr {$mult * [cnt $sz trim_switch]}] trim$k t$k vss]
    }
    lappend items [item $sz vctrl vctrl [cnt $sz vctrl] vctrl x vss]
    lappend items [item $sz switch switch [cnt $sz switch] clk s x]
    lappend items [item $sz clamp clamp [cnt $sz clamp] k k x]
    lappend items [item $sz load load [cnt $sz load] s vss vss]
    lappend items [item $sz decap decap [cnt $sz decap] vbias vss vss]
    lappend items [item $sz inv1_n inv1_n [cnt $sz inv1_n] s n1 vss]
    lappend items [item $sz inv2_n inv2_n [cnt $sz inv2_n] n1 a vss]
    lappend items [item $sz pullup pullup [cnt $sz pullup] clk s vdd]
    lappend items [item $sz keeper keeper [cnt $sz keeper] clk k vdd]
    lappend items [item $sz inv1_p inv1_p [cnt $sz inv1_p] s n1 vdd]
    lappend items [item $sz inv2_p inv2_p [cnt $sz inv2_p] n1 a vdd]

    # The topology's polarity is fixed; the sizing must agree with it.
    foreach it $items {
        set want [expr {[string match *_p [dict get $it name]] \
            || [dict get $it name] in {pullup keeper} ? "p" : "n"}]
        if {[pg::polarity [dict get $it model]] ne $want} {
            pg::fail "$cell device '[dict get $it name]' must be a ${want}fet, sizing says [dict get $it model]"
        }
    }

    pg::build $cell $items $ports
} err]} {
    puts stderr "ERROR: pulsegen_delay layout failed: $err"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
