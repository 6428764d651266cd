# Layout of pulsegen_shaper, the MIM coupling capacitor and hold resistor (writes build/gds/pulsegen_shaper.gds); metal3 pins: out on the bottom edge, mono on the top, vss on the left

set here [file dirname [file normalize [info script]]]
if {[catch {
    source [file join $here devices.tcl]
    source [file join $here resistors.tcl]
    set pg::root [file dirname $here]

    set cell pulsegen_shaper
    set ports {out mono vss}
    set sizing [file join $pg::root sizing pulsegen.json]
    set sz [pg::read_sizing $sizing $cell {cs r_hold}]

    # ports in the sizing must be ours
    set fh [open $sizing r]
    set data [::json::json2dict [read $fh]]
    close $fh
    if {![dict exists $data cells $cell ports] || [dict get $data cells $cell ports] ne $ports} {
        pg::fail "$sizing: $cell ports must be '$ports'"
    }

    set cap [dict get $sz cs]
    set capmodel sky130_fd_pr__cap_mim_m3_1
    if {[dict get $cap model] ne $capmodel} {
        pg::fail "$cell capacitor 'cs' must be a $capmodel, sizing says [dict get $cap model]"
    }
    # The generator clamps a unit's sides to 2 to 30 um without a word.
    foreach key {w l} {
        set side [dict get $cap $key]
        if {$side < 2.0 || $side > 30.0} {
            pg::fail "$cell capacitor 'cs' $key must lie from 2 to 30 um, sizing says $side"
        }
    }

    set res [dict get $sz r_hold]
    set resmodel sky130_fd_pr__res_high_po_0p69
    if {[dict get $res model] ne $resmodel} {
        pg::fail "$cell resistor 'r_hold' must be a $resmodel, sizing says [dict get $res model]"
    }
    if {abs([dict get $res w] - 0.69) > 1e-6} {
        pg::fail "$cell resistor 'r_hold' must be 0.69 um wide, sizing says [dict get $res w]"
    }
    # The generator shortens the body by 0.16 um, and P+poly.1a wants 0.35 um of it.
    if {[dict get $res l] < 0.51} {
        pg::fail "$cell resistor 'r_hold' segments must be at least 0.51 um long, sizing says [dict get $res l]"
    }
    set chain [dict merge $res [dict create name r_hold plus mono minus vss]]

    proc um {x} {return [pg::i $x]}
    proc max {args} {return [tcl::mathfunc::max {*}$args]}
    proc min {args} {return [tcl::mathfunc::min {*}$args]}

    pg::begin $cell

    # capacitor units, as near a square array as the count allows
    set units [dict get $cap count]
    set nx 1
    for {set k 1} {$k * $k <= $units} {incr k} {
        if {$units % $k == 0} {set nx $k}
    }
    set ny [expr {$units / $nx}]
    set capdef [magic::gencell_makecell sky130::$capmodel w [dict get $cap w] \
        l [dict get $cap l] nx $nx ny $ny bconnect 1 tconnect 1 ccov 100]
    if {$capdef eq ""} {pg::fail "the generator made no cell for $capmodel"}
    load $capdef
    save $capdef
    load $cell
    set capgeo [pg::read_rects [file join $pg::scratch $capdef.mag]]
    foreach layer {metal3 mimcapcontact} {
        if {![dict exists $capgeo $layer]} {
            pg::fail "generated capacitor $capdef has no $layer"
        }
    }
    set plate [pg::covering [dict get $capgeo metal3] {-1000000 -1000000 1000000 1000000}]

    # resistor row, drawn once to learn its size
    set resdef [pg::res_def $resmodel 0.69 [dict get $res l] [dict get $res count]]
    lassign [dict get $pg::resgeo($resdef) bbox] rx1 ry1 rx2 ry2
    set resheight [expr {[pg::r row_pad] + [um 0.41] + [pg::r res_tap_gap] + $ry2 - $ry1}]
    set reswidth [pg::res_row_width [list $chain]]

    # capacitor array right of the resistor, over the out strap
    set strap [um 2.5]
    set cx [expr {$reswidth + [um 0.5] - [lindex $plate 0]}]
    set cy [expr {$strap - [lindex $plate 1]}]
    box values ${cx}i ${cy}i ${cx}i ${cy}i
    getcell $capdef child 0 0
    lassign [pg::shift $plate $cx $cy] px1 py1 px2 py2

    # Top plates up to the mono strip in metal4.  Metal3 of another net must
    # keep 1.34 um from the cap layer, which lies 0.2 um inside the plate.
    set mono_lo [expr {$py2 + [um 1.2]}]
    set mono_hi [expr {$mono_lo + [um 1.7]}]
    set tops {}
    foreach top [dict get $capgeo mimcapcontact] {
        set top [pg::shift $top $cx $cy]
        set x [lindex $top 0]
        if {![dict exists $tops $x] || [lindex [dict get $tops $x] 3] < [lindex $top 3]} {
            dict set tops $x $top
        }
    }
    dict for {x top} $tops {
        lassign $top tx1 ty1 tx2 ty2
        pg::paintbox metal4 $tx1 [expr {$ty2 - [um 0.2]}] $tx2 [expr {$mono_hi - [um 0.1]}]
        pg::paintbox via3 [expr {$tx1 + [um 0.2]}] [expr {$mono_lo + [um 0.15]}] \
            [expr {$tx2 - [um 0.2]}] [expr {$mono_hi - [um 0.15]}]
    }

    # Resistor row under the mono strip's top, less the 0.2 um by which the
    # resistor marker outgrows the generated cell.
    set row [pg::draw_res_row [list $chain] [expr {$mono_hi - [um 0.2] - $resheight}] vss]
    foreach stub [dict get $row stubs] {
        lassign $stub net x y
        lappend at($net) [list $x $y]
    }
    # An odd chain starts at the bottom, from its metal1 riser bar.
    lassign [lindex $at(mono) 0] mono_x mono_y
    set track_y [max $mono_y [expr {($mono_lo + $mono_hi) / 2}]]
    pg::draw_stub $mono_x $mono_y $track_y
    pg::paintc metal3 $mono_x $track_y [um 0.44] [um 0.44]

    # The chain's far end meets the tap column on its right in metal1.
    lassign [lindex $at(vss) end] end_x end_y
    set column_x [expr {[dict get $row right] - [pg::r col] / 2}]
    pg::hbar metal1 $end_x [expr {$column_x + [um 0.17]}] $end_y [um 0.34]

    # pins
    pg::paintbox metal3 $px1 0 $px2 $py1
    pg::pin out metal3 $px1 0 $px2 $strap $ports

    set mono_x1 [expr {$mono_x - [um 0.4]}]
    pg::paintbox metal3 $mono_x1 $mono_lo $px2 $mono_hi
    pg::pin mono metal3 $mono_x1 $mono_lo $px2 $mono_hi $ports

    # The tap implant reaches 0.125 um past the left tap column, and so
    # does the vss pin.
    lassign [lindex $at(vss) 0] tap_x tap_y
    set vss_lo [dict get $row bottom]
    set vss_hi [expr {$vss_lo + [um 4.0]}]
    if {$vss_hi > $mono_lo - [um 0.4]} {pg::fail "$cell: the resistor row is too short for the vss pin"}
    set edge [um -0.125]
    pg::paintbox metal3 $edge $vss_lo [um 2.0] $vss_hi
    pg::stack $tap_x [expr {$vss_lo + [um 1.0]}]
    pg::stack $tap_x [expr {$vss_hi - [um 1.0]}]
    pg::pin vss metal3 $edge $vss_lo [um 2.0] $vss_hi $ports

    pg::finish $cell
} err]} {
    puts stderr "ERROR: pulsegen_shaper layout failed: $err"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
