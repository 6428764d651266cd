# Layout of pulsegen_bias, the bias generator (writes build/gds/pulsegen_bias.gds)

set here [file dirname [file normalize [info script]]]
if {[catch {
    source [file join $here devices.tcl]
    source [file join $here resistors.tcl]
    set pg::root [file dirname $here]

    set cell pulsegen_bias
    set ports {vbias vbp vdd vss}
    set sizing [file join $pg::root sizing pulsegen.json]

    # role -> nets and kind: d g s and polarity, or plus minus for a resistor chain
    set nets {
        r_supply     {vdd vbias res}
        r_share      {r vss res}
        diode        {vbias vbias vss n}
        compare      {g r vss n}
        reference    {h vbias vss n}
        copy         {vbp vbias vss n}
        decap        {vss vbias vss n}
        compare_load {g g vdd p}
        mirror       {h g vdd p}
        drive        {r h vdd p}
        share        {vbias h vdd p}
        hold         {vdd h vdd p}
        pdiode       {vbp vbp vdd p}
        pdecap       {vdd vbp vdd p}
    }
    set sz [pg::read_sizing $sizing $cell [dict keys $nets]]

    # ports in the sizing must be ours
    set fh [open $sizing r]
    set data [::json::json2dict [read $fh]]
    close $fh
    if {![dict exists $data cells $cell ports] || [dict get $data cells $cell ports] ne $ports} {
        pg::fail "$sizing: $cell ports must be '$ports'"
    }

    set resmodel sky130_fd_pr__res_high_po_0p69
    dict for {role spec} $nets {
        set e [dict get $sz $role]
        set model [dict get $e model]
        set item [dict merge $e [dict create name $role]]
        if {[lindex $spec end] eq "res"} {
            if {$model ne $resmodel} {
                pg::fail "$cell resistor '$role' must be a $resmodel, sizing says $model"
            }
            if {abs([dict get $e w] - 0.69) > 1e-6} {
                pg::fail "$cell resistor '$role' must be 0.69 um wide, sizing says [dict get $e w]"
            }
            # The generator shortens the body by 0.16 um, and P+poly.1a wants 0.35 um of it.
            if {[dict get $e l] < 0.51} {
                pg::fail "$cell resistor '$role' segments must be at least 0.51 um long, sizing says [dict get $e l]"
            }
            lassign $spec plus minus
            set dev($role) [dict merge $item [dict create plus $plus minus $minus]]
        } else {
            lassign $spec d g s want
            if {[pg::polarity $model] ne $want} {
                pg::fail "$cell device '$role' must be a ${want}fet, sizing says $model"
            }
            set limits [sky130::${model}_defaults]
            foreach key {w l} {
                if {[dict get $e $key] < [dict get $limits ${key}min] - 1e-6} {
                    pg::fail "$cell device '$role' $model needs $key of at least [dict get $limits ${key}min] um, sizing says [dict get $e $key]"
                }
            }
            set dev($role) [dict merge $item [dict create d $d g $g s $s]]
        }
    }

    # Spread the groups of a matched set evenly through one another, so that
    # all of them see the same gradients.
    proc interleave {items} {
        set units {}
        set rank 0
        foreach item $items {
            set n [dict get $item count]
            for {set k 0} {$k < $n} {incr k} {
                lappend units [list [expr {($k + 0.5) / $n}] $rank]
            }
            incr rank
        }
        set units [lsort -real -index 0 [lsort -integer -index 1 $units]]
        set runs {}
        foreach unit $units {
            set rank [lindex $unit 1]
            if {[llength $runs] > 0 && [lindex $runs end 0] == $rank} {
                lset runs end 1 [expr {[lindex $runs end 1] + 1}]
            } else {
                lappend runs [list $rank 1]
            }
        }
        set out {}
        foreach run $runs {
            lassign $run rank n
            lappend out [dict replace [lindex $items $rank] count $n]
        }
        return $out
    }

    # Rows pg::plan_rows would make for a target width, each as its used
    # width and tallest device, without generating the multi-finger cells.
    proc pack {items target} {
        set start [expr {[pg::r col] + [pg::r seg_gap]}]
        set rows {}
        set used $start
        set tallest 0.0
        foreach item $items {
            set left [dict get $item count]
            while {$left > 0} {
                set k 0
                for {set n $left} {$n >= 1} {incr n -1} {
                    if {[pg::group_width $item $n] <= $target - $used} {
                        set k $n
                        break
                    }
                }
                if {$k == 0} {
                    if {$used > $start} {
                        lappend rows [list $used $tallest]
                        set used $start
                        set tallest 0.0
                        continue
                    }
                    set k 1
                }
                set used [expr {$used + [pg::group_width $item $k] + [pg::r seg_gap]}]
                set tallest [expr {max($tallest, [dict get $item w])}]
                set left [expr {$left - $k}]
            }
        }
        if {$used > $start} {lappend rows [list $used $tallest]}
        return $rows
    }

    # Rough area of the cell for a target width, counted up for an aspect
    # beyond 3, since narrower rows alone would always win.
    proc estimate {nitems pitems target floor height} {
        set width $floor
        foreach row [concat [pack $nitems $target] [pack $pitems $target]] {
            lassign $row used tallest
            set width [expr {max($width, $used)}]
            # a row with its bars and channel is about 6 um taller than its device
            set height [expr {$height + [pg::i [expr {6.0 + $tallest}]]}]
        }
        set width [expr {double($width + [pg::i 3.0])}]
        set aspect [expr {max($width / $height, $height / $width)}]
        return [expr {$width * $height * max(1.0, $aspect / 3.0)}]
    }

    pg::begin $cell

    set matched [interleave [list $dev(diode) $dev(compare) $dev(reference) $dev(copy)]]
    set nitems [concat $matched [list $dev(decap)]]
    set pitems [concat \
        [interleave [list $dev(compare_load) $dev(mirror)]] \
        [interleave [list $dev(drive) $dev(share)]] \
        [list $dev(hold) $dev(pdiode) $dev(pdecap)]]
    set chains [list $dev(r_supply) $dev(r_share)]

    # widths from the resistor row's up to one row of everything
    set floor [pg::res_row_width $chains]
    set reslen 0.0
    foreach chain $chains {set reslen [expr {max($reslen, [dict get $chain l])}]}
    # the resistor row is its segments, their end contacts, a tap and a channel
    set resheight [pg::i [expr {$reslen + 9.0}]]
    set reach [expr {[pg::r col] + [pg::r seg_gap]}]
    foreach item [concat $nitems $pitems] {
        set reach [expr {$reach + [pg::group_width $item [dict get $item count]] + [pg::r seg_gap]}]
    }
    set best {}
    for {set target $floor} {$target <= max($floor, $reach)} {incr target [pg::i 0.5]} {
        set area [estimate $nitems $pitems $target $floor $resheight]
        if {$best eq {} || $area < [lindex $best 0]} {set best [list $area $target]}
    }
    set target [lindex $best 1]

    set rows [list [list res n $chains]]
    foreach row [pg::plan_rows $nitems $target] {lappend rows [list mos n $row]}
    foreach row [pg::plan_rows $pitems $target] {lappend rows [list mos p $row]}

    # vbp and vdd are labelled on the top channel, whose tracks reach the
    # edge that faces the sense stages in the top cell
    pg::build_rows $cell $rows $ports {vbp vdd}
} err]} {
    puts stderr "ERROR: pulsegen_bias layout failed: $err"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
