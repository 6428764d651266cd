# Shared procedures for the pulsegen layouts (Magic, sky130A, internal units of 0.005 um)

package require json

namespace eval pg {
    variable root ""
    variable scratch ""
    variable geo
    array set geo {}
    variable defcache
    array set defcache {}

    # drawing rules in um
    variable R
    array set R {
        bar       0.34
        sbar_top  -0.40
        bar_gap   0.22
        tap_gap   0.22
        col       0.60
        stub_w    0.32
        via1      0.26
        via2      0.28
        mcon      0.17
        track_w   0.34
        track_p   0.70
        chan_pad  0.50
        row_pad   0.20
        seg_gap   0.60
        inst_gap  0.40
        well_ext  0.30
        trunk_gap 0.60
        min_track 2.00
        allc_min  0.26
    }
}

# helpers

proc pg::fail {msg} {
    puts stderr "ERROR: $msg"
    flush stderr
    exit 1
}

# um to internal units
proc pg::i {x} {
    return [expr {int(round($x * 200.0))}]
}

proc pg::r {key} {
    variable R
    return [pg::i $R($key)]
}

proc pg::paintbox {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values ${x1}i ${y1}i ${x2}i ${y2}i
    paint $layer
}

# box centred on xc yc
proc pg::paintc {layer xc yc w h} {
    set hw [expr {$w / 2}]
    set hh [expr {$h / 2}]
    pg::paintbox $layer [expr {$xc - $hw}] [expr {$yc - $hh}] \
        [expr {$xc - $hw + $w}] [expr {$yc - $hh + $h}]
}

# sizing

# role -> {model w l count}, failing on anything missing
proc pg::read_sizing {path cell roles} {
    if {![file exists $path]} {
        pg::fail "sizing file $path is missing"
    }
    if {[catch {
        set fh [open $path r]
        set text [read $fh]
        close $fh
        set data [::json::json2dict $text]
    } err]} {
        pg::fail "cannot read $path as JSON: $err"
    }
    if {![dict exists $data cells $cell devices]} {
        pg::fail "$path has no cells -> $cell -> devices"
    }
    set devs [dict get $data cells $cell devices]
    set out [dict create]
    foreach role $roles {
        if {![dict exists $devs $role]} {
            pg::fail "$path: cell $cell has no device entry '$role'"
        }
        set d [dict get $devs $role]
        foreach key {model w l count} {
            if {![dict exists $d $key]} {
                pg::fail "$path: $cell device '$role' has no '$key'"
            }
        }
        set w [dict get $d w]
        set l [dict get $d l]
        set count [dict get $d count]
        if {![string is double -strict $w] || $w <= 0} {
            pg::fail "$path: $cell device '$role' has a bad w '$w'"
        }
        if {![string is double -strict $l] || $l <= 0} {
            pg::fail "$path: $cell device '$role' has a bad l '$l'"
        }
        if {![string is integer -strict $count] || $count < 1} {
            pg::fail "$path: $cell device '$role' has a bad count '$count'"
        }
        set model [dict get $d model]
        if {![string match sky130_fd_pr__* $model]} {
            set model sky130_fd_pr__$model
        }
        dict set out $role [dict create model $model w $w l $l count $count]
    }
    return $out
}

# n or p
proc pg::polarity {model} {
    if {[regexp {__nfet_} $model]} {return n}
    if {[regexp {__pfet_} $model]} {return p}
    pg::fail "model $model is neither an nfet nor a pfet"
}

# generated devices

# clusters of rectangles that overlap in x, sorted by x
proc pg::xclusters {rects} {
    set rects [lsort -integer -index 0 $rects]
    set out {}
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        if {[llength $out] > 0} {
            lassign [lindex $out end] cx1 cy1 cx2 cy2
            if {$x1 < $cx2} {
                set out [lreplace $out end end [list $cx1 \
                    [expr {min($cy1, $y1)}] [expr {max($cx2, $x2)}] \
                    [expr {max($cy2, $y2)}]]]
                continue
            }
        }
        lappend out $r
    }
    return $out
}

proc pg::overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

# bounding box of the rects overlapping ref
proc pg::covering {rects ref} {
    set bb {}
    foreach r $rects {
        if {![pg::overlaps $r $ref]} continue
        if {$bb eq {}} {
            set bb $r
        } else {
            lassign $bb x1 y1 x2 y2
            lassign $r a1 b1 a2 b2
            set bb [list [expr {min($x1,$a1)}] [expr {min($y1,$b1)}] \
                [expr {max($x2,$a2)}] [expr {max($y2,$b2)}]]
        }
    }
    return $bb
}

# geometry of a saved device cell
proc pg::read_rects {path} {
    set fh [open $path r]
    set lines [split [read $fh] "\n"]
    close $fh
    set layer ""
    set scale 2
    set out [dict create]
    foreach line $lines {
        # Magic drops magscale when every edge is on the 0.01 um grid, and the
        # rects are then in lambda rather than our 0.005 um units.
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set scale [expr {2 * $num / $den}]
            continue
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend out $layer [lmap v [list $a $b $c $d] {expr {$v * $scale}}]
        }
    }
    return $out
}

# rects by layer of a saved cell, in 0.005 um units
proc pg::parse_device {path} {
    array set byl [pg::read_rects $path]
    set all {}
    set diff {}
    foreach {layer rects} [array get byl] {
        if {$layer in {checkpaint properties labels}} continue
        foreach r $rects {lappend all $r}
        if {[regexp {^(n|p)(diff|diffc|mos|moslvt|moshvt|mosmvt)$} $layer]} {
            foreach r $rects {lappend diff $r}
        }
    }
    set contacts {}
    foreach layer {ndiffc pdiffc} {
        if {[info exists byl($layer)]} {set contacts $byl($layer)}
    }
    if {$contacts eq {} || ![info exists byl(polycont)] \
            || ![info exists byl(metal1)]} {
        pg::fail "generated device $path has no contacts to route to"
    }
    # mcon areas carry metal1 too
    set m1 $byl(metal1)
    if {[info exists byl(viali)]} {lappend m1 {*}$byl(viali)}
    set strips {}
    foreach c [pg::xclusters $contacts] {
        lappend strips [dict create cont $c m1 [pg::covering $m1 $c]]
    }
    set li $byl(polycont)
    if {[info exists byl(locali)]} {lappend li {*}$byl(locali)}
    set gates {}
    foreach c [pg::xclusters $byl(polycont)] {
        lassign $c x1 y1 x2 y2
        set grown [list [expr {$x1 - 2}] $y1 [expr {$x2 + 2}] $y2]
        lappend gates [dict create cont $c m1 [pg::covering $m1 $c] \
            li [pg::covering $li $grown]]
    }
    set everything {-1000000 -1000000 1000000 1000000}
    set bb [pg::covering $all $everything]
    set db [pg::covering $diff $everything]
    set pb [pg::covering $byl(poly) $everything]
    set nb {}
    if {[info exists byl(nwell)]} {set nb [pg::covering $byl(nwell) $everything]}
    return [dict create bbox $bb diff $db strips $strips gates $gates \
        poly $pb nwell $nb]
}

# Generate a device cell once; its geometry goes to pg::geo(NAME).  With
# gatevia 0 the gate heads stay in li, so metal1 can cross them.
proc pg::device_def {model w l nf {heads top} {gatevia 100}} {
    variable geo
    variable defcache
    variable scratch
    variable topcell
    set key [list $model $w $l $nf $heads $gatevia]
    if {[info exists defcache($key)]} {return $defcache($key)}
    set topc [expr {$heads eq "top"}]
    set botc [expr {$heads eq "bottom"}]
    set name [magic::gencell_makecell sky130::$model \
        w $w l $l nf $nf m 1 guard 0 topc $topc botc $botc \
        full_metal 1 viasrc 100 viadrn 100 viagate $gatevia \
        diffcov 100 polycov 100 poverlap 0 doverlap 1]
    if {$name eq ""} {pg::fail "the generator made no cell for $model"}
    load $name
    save $name
    load $topcell
    set geo($name) [pg::parse_device [file join $scratch $name.mag]]
    set strips [dict get $geo($name) strips]
    if {[llength $strips] != $nf + 1} {
        pg::fail "generated $name has [llength $strips] source/drain strips, expected [expr {$nf + 1}]"
    }
    set defcache($key) $name
    return $name
}

proc pg::bbox_w {name} {
    variable geo
    lassign [dict get $geo($name) bbox] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

# row planning

# group width from the nf=1 and nf=2 cells
proc pg::short_gate {item} {
    variable R
    return [expr {[dict get $item l] + 1e-6 < $R(allc_min)}]
}

proc pg::group_width {item k} {
    set model [dict get $item model]
    set w [dict get $item w]
    set l [dict get $item l]
    set w1 [pg::bbox_w [pg::device_def $model $w $l 1]]
    if {[pg::short_gate $item]} {
        set width [expr {$k * $w1 + ($k - 1) * [pg::r inst_gap]}]
    } else {
        set w2 [pg::bbox_w [pg::device_def $model $w $l 2]]
        set width [expr {$w1 + ($k - 1) * ($w2 - $w1)}]
    }
    return [expr {max($width, 3 * [pg::r col])}]
}

# Short gates are drawn as single-finger devices side by side, because the
# generator interleaves the gate contacts of their multi-finger cells.
proc pg::group_shape {item k} {
    set model [dict get $item model]
    set w [dict get $item w]
    set l [dict get $item l]
    if {[pg::short_gate $item]} {
        set def [pg::device_def $model $w $l 1]
        set width [expr {$k * [pg::bbox_w $def] + ($k - 1) * [pg::r inst_gap]}]
        set insts [lrepeat $k $def]
    } else {
        set def [pg::device_def $model $w $l $k]
        set width [pg::bbox_w $def]
        set insts [list $def]
    }
    return [list [expr {max($width, 3 * [pg::r col])}] $insts]
}

# rows of groups {item k width insts} no wider than target
proc pg::plan_rows {items target} {
    set rows {}
    set row {}
    set used [expr {[pg::r col] + [pg::r seg_gap]}]
    set start $used
    foreach item $items {
        set left [dict get $item count]
        while {$left > 0} {
            set room [expr {$target - $used}]
            set k 0
            for {set n $left} {$n >= 1} {incr n -1} {
                if {[pg::group_width $item $n] <= $room} {
                    set k $n
                    break
                }
            }
            if {$k == 0} {
                if {[llength $row] > 0} {
                    lappend rows $row
                    set row {}
                    set used $start
                    continue
                }
                set k 1
            }
            lassign [pg::group_shape $item $k] width insts
            lappend row [dict create item $item k $k width $width insts $insts]
            set used [expr {$used + $width + [pg::r seg_gap]}]
            set left [expr {$left - $k}]
        }
    }
    if {[llength $row] > 0} {lappend rows $row}
    return $rows
}

# row width for a roughly square n part
proc pg::row_target {items} {
    set total 0
    set widest 0
    set tallest 0.0
    foreach item $items {
        set tallest [expr {max($tallest, [dict get $item w])}]
        set s1 [pg::group_width $item 1]
        set sn [pg::group_width $item [dict get $item count]]
        set total [expr {$total + $sn + [pg::r seg_gap]}]
        if {$s1 > $widest} {set widest $s1}
    }
    # a row with its bars and channel is about 6 um taller than its device
    set t [expr {int(sqrt(double($total) * [pg::i [expr {6.0 + $tallest}]]))}]
    set t [expr {max($t, [pg::i 12.0])}]
    set t [expr {max($t, $widest + [pg::r col] + 2 * [pg::r seg_gap])}]
    return $t
}

# channel-routed rows

# row with its diffusion bottoms at base; returns stubs, top, bottom, right
proc pg::draw_row {row pol base tapnet} {
    variable geo
    set bar [pg::r bar]
    set sbar_top [expr {$base + [pg::r sbar_top]}]
    set sbar_bot [expr {$sbar_top - $bar}]
    set dbar_top [expr {$sbar_bot - [pg::r bar_gap]}]
    set dbar_bot [expr {$dbar_top - $bar}]
    set tbar_top [expr {$dbar_bot - [pg::r tap_gap]}]
    set tbar_bot [expr {$tbar_top - $bar}]
    set tc [expr {($tbar_top + $tbar_bot) / 2}]
    set dc [expr {($dbar_top + $dbar_bot) / 2}]
    set sc [expr {($sbar_top + $sbar_bot) / 2}]
    set col [pg::r col]
    set mc [pg::r mcon]

    set x0 0
    set stubs [list [list $tapnet [expr {$x0 + $col / 2}] $tc]]
    set x [expr {$x0 + $col + [pg::r seg_gap]}]
    set top $base
    set difftop $base
    set insttop $base
    foreach grp $row {
        set item [dict get $grp item]
        set sx0 $x
        set sx1 [expr {$x + [dict get $grp width]}]
        set gy1 {}
        set ix $x
        foreach def [dict get $grp insts] {
            set g $geo($def)
            lassign [dict get $g bbox] bx1 by1 bx2 by2
            lassign [dict get $g diff] dx1 dy1 dx2 dy2
            set ox [expr {$ix - $bx1}]
            set oy [expr {$base - $dy1}]
            box values ${ox}i ${oy}i ${ox}i ${oy}i
            getcell $def child 0 0
            set difftop [expr {max($difftop, $dy2 + $oy)}]
            set top [expr {max($top, $by2 + $oy)}]
            set insttop [expr {max($insttop, $by2 + $oy)}]
            set n 0
            foreach strip [dict get $g strips] {
                lassign [dict get $strip cont] cx1 cy1 cx2 cy2
                lassign [dict get $strip m1] mx1 my1 mx2 my2
                if {$n % 2 == 1} {
                    # source
                    pg::paintbox metal1 [expr {$mx1 + $ox}] $sbar_bot \
                        [expr {$mx2 + $ox}] [expr {$my1 + $oy + 2}]
                } else {
                    # drain, in li under the source bar
                    pg::paintbox locali [expr {$cx1 + $ox}] [expr {$dc - $mc / 2}] \
                        [expr {$cx2 + $ox}] [expr {$cy1 + $oy + 2}]
                    pg::paintbox mcon [expr {$cx1 + $ox}] [expr {$dc - $mc / 2}] \
                        [expr {$cx2 + $ox}] [expr {$dc - $mc / 2 + $mc}]
                }
                incr n
            }
            foreach gate [dict get $g gates] {
                lassign [dict get $gate m1] mx1 my1 mx2 my2
                set y [expr {$my1 + $oy}]
                if {$gy1 eq "" || $y < $gy1} {set gy1 $y}
            }
            set ix [expr {$ix + $bx2 - $bx1 + [pg::r inst_gap]}]
        }
        # gate, source and drain bars
        set gy2 [expr {$gy1 + $bar}]
        pg::paintbox metal1 $sx0 $gy1 $sx1 $gy2
        pg::paintbox metal1 $sx0 $sbar_bot $sx1 $sbar_top
        pg::paintbox metal1 $sx0 $dbar_bot $sx1 $dbar_top
        set top [expr {max($top, $gy2)}]
        set gc [expr {($gy1 + $gy2) / 2}]
        lappend stubs [list [dict get $item g] [expr {$sx0 + $col / 2}] $gc]
        lappend stubs [list [dict get $item s] [expr {$sx0 + $col / 2 + $col}] $sc]
        lappend stubs [list [dict get $item d] [expr {$sx0 + $col / 2 + 2 * $col}] $dc]
        set x [expr {$sx1 + [pg::r seg_gap]}]
    }
    set right [expr {$x - [pg::r seg_gap]}]

    # tap strip
    set tx1 $x0
    set tx2 $right
    pg::tap [expr {$pol eq "n" ? "p" : "n"}] $tx1 $tx2 $tc
    pg::paintbox metal1 $tx1 $tbar_bot $tx2 $tbar_top
    set bottom [expr {$tc - [pg::i 0.205]}]

    if {$pol eq "p"} {
        # one well over the row
        set we [pg::r well_ext]
        pg::paintbox nwell [expr {$tx1 - $we}] [expr {$bottom - $we}] \
            [expr {$tx2 + $we}] [expr {max($difftop + $we, $insttop)}]
        set bottom [expr {$bottom - $we}]
    }
    return [dict create stubs $stubs top $top bottom $bottom right $right]
}

# metal2 stub from a bar up to a metal3 track
proc pg::draw_stub {x ybar ytrack} {
    set v1 [pg::r via1]
    set v2 [pg::r via2]
    set sw [pg::r stub_w]
    pg::paintc via1 $x $ybar $v1 $v1
    pg::paintc via2 $x $ytrack $v2 $v2
    set ylo [expr {$ybar - $v1 / 2 - [pg::i 0.05]}]
    set yhi [expr {$ytrack + $v2 / 2 + [pg::i 0.06]}]
    pg::paintbox metal2 [expr {$x - $sw / 2}] $ylo [expr {$x - $sw / 2 + $sw}] $yhi
}

# cell of rows with metal3 channels and metal2 trunks
proc pg::begin {cell} {
    variable root
    variable scratch
    variable topcell
    set topcell $cell
    set scratch [file join $root build layout]
    file mkdir [file join $root build gds] $scratch
    file delete -force [file join $scratch $cell.mag]
    # Magic names a cell after the path it is saved to, so we work in the
    # scratch folder to keep every cell's plain name.
    cd $scratch

    load $cell
    units internal
    snap internal
    box values 0 0 0 0
}

proc pg::finish {cell} {
    variable root
    set gds [file join $root build gds $cell.gds]
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    save $cell
    gds write $gds
    puts [format "pulsegen layout: wrote %s (%.3f x %.3f um)" $gds \
        [expr {($bx2 - $bx1) / 200.0}] [expr {($by2 - $by1) / 200.0}]]
}

proc pg::build {cell items ports {last {}}} {
    pg::begin $cell

    set nitems {}
    set pitems {}
    foreach item $items {
        if {[pg::polarity [dict get $item model]] eq "n"} {
            lappend nitems $item
        } else {
            lappend pitems $item
        }
    }
    set target [pg::row_target $nitems]
    set rows {}
    foreach r [pg::plan_rows $nitems $target] {lappend rows [list mos n $r]}
    foreach r [pg::plan_rows $pitems $target] {lappend rows [list mos p $r]}
    pg::build_rows $cell $rows $ports $last
}

# Rows go bottom up, each {mos n|p ROW} from pg::plan_rows or {res n ITEMS}
# for pg::draw_res_row in resistors.tcl, into a cell already begun.  Ports
# are labelled on their first channel, those in last on their last one.
proc pg::build_rows {cell rows ports {last {}}} {
    # rows and channels
    set chans {}
    set tp [pg::r track_p]
    set tw [pg::r track_w]
    set maxright 0
    set ctop 0
    set first 1
    foreach r $rows {
        lassign $r kind pol row
        set tapnet [expr {$pol eq "n" ? "vss" : "vdd"}]
        if {$kind eq "res"} {
            set res [pg::draw_res_row $row $ctop $tapnet]
        } elseif {$first} {
            set res [pg::draw_row $row $pol 0 $tapnet]
        } else {
            set res [pg::draw_row_at $row $pol $ctop $tapnet]
        }
        set first 0
        set stubs [dict get $res stubs]
        set maxright [expr {max($maxright, [dict get $res right])}]
        set nets {}
        foreach s $stubs {
            set net [lindex $s 0]
            if {$net ni $nets} {lappend nets $net}
        }
        set y [expr {[dict get $res top] + [pg::r chan_pad]}]
        set tracks [dict create]
        foreach net $nets {
            dict set tracks $net [expr {$y + $tw / 2}]
            set y [expr {$y + $tp}]
        }
        set ctop [expr {$y - $tp + $tw + [pg::r chan_pad]}]
        foreach s $stubs {
            lassign $s net x yb
            pg::draw_stub $x $yb [dict get $tracks $net]
        }
        lappend chans [dict create tracks $tracks stubs $stubs]
    }

    # trunks
    set count [dict create]
    foreach c $chans {
        foreach net [dict keys [dict get $c tracks]] {dict incr count $net}
    }
    set trunks [dict create]
    set tx [expr {$maxright + [pg::r trunk_gap] + [pg::r col] / 2}]
    foreach net [lsort [dict keys $count]] {
        if {[dict get $count $net] > 1} {
            dict set trunks $net $tx
            set tx [expr {$tx + [pg::r col]}]
        }
    }
    set v2 [pg::r via2]
    set sw [pg::r stub_w]
    dict for {net x} $trunks {
        set ys {}
        foreach c $chans {
            if {[dict exists $c tracks $net]} {
                set yt [dict get $c tracks $net]
                lappend ys $yt
                pg::paintc via2 $x $yt $v2 $v2
            }
        }
        set ylo [expr {[tcl::mathfunc::min {*}$ys] - $v2 / 2 - [pg::i 0.06]}]
        set yhi [expr {[tcl::mathfunc::max {*}$ys] + $v2 / 2 + [pg::i 0.06]}]
        pg::paintbox metal2 [expr {$x - $sw / 2}] $ylo [expr {$x - $sw / 2 + $sw}] $yhi
    }

    # tracks and pins
    set pinchan [dict create]
    set n 0
    foreach c $chans {
        foreach net [dict keys [dict get $c tracks]] {
            if {$net in $last || ![dict exists $pinchan $net]} {dict set pinchan $net $n}
        }
        incr n
    }
    set labelled {}
    set n 0
    foreach c $chans {
        dict for {net yt} [dict get $c tracks] {
            set xs {}
            foreach s [dict get $c stubs] {
                if {[lindex $s 0] eq $net} {lappend xs [lindex $s 1]}
            }
            if {[dict exists $trunks $net]} {lappend xs [dict get $trunks $net]}
            set xl [expr {[tcl::mathfunc::min {*}$xs] - [pg::i 0.25]}]
            set xr [expr {[tcl::mathfunc::max {*}$xs] + [pg::i 0.25]}]
            if {$xr - $xl < [pg::r min_track]} {set xr [expr {$xl + [pg::r min_track]}]}
            set y1 [expr {$yt - $tw / 2}]
            pg::paintbox metal3 $xl $y1 $xr [expr {$y1 + $tw}]
            set idx [lsearch -exact $ports $net]
            if {$idx >= 0 && [dict get $pinchan $net] == $n} {
                box values ${xl}i ${y1}i ${xr}i [expr {$y1 + $tw}]i
                label $net c metal3
                port $net make [expr {$idx + 1}]
                lappend labelled $net
            }
        }
        incr n
    }
    foreach p $ports {
        if {$p ni $labelled} {pg::fail "port $p of $cell has no wire to label"}
    }
    pg::finish $cell
}

# row whose lowest point is one row pad above y
proc pg::draw_row_at {row pol y tapnet} {
    set below [expr {-[pg::r sbar_top] + 3 * [pg::r bar] + [pg::r bar_gap] \
        + [pg::r tap_gap] - [pg::r bar] / 2 + [pg::i 0.205]}]
    if {$pol eq "p"} {set below [expr {$below + [pg::r well_ext]}]}
    set base [expr {$y + [pg::r row_pad] + $below}]
    return [pg::draw_row $row $pol $base $tapnet]
}

# hand-placed groups

proc pg::group_defs {item k heads} {
    set model [dict get $item model]
    set w [dict get $item w]
    set l [dict get $item l]
    if {[pg::short_gate $item]} {
        return [lrepeat $k [pg::device_def $model $w $l 1 $heads 0]]
    }
    return [list [pg::device_def $model $w $l $k $heads 0]]
}

proc pg::span_width {item k heads} {
    set model [dict get $item model]
    set w [dict get $item w]
    set l [dict get $item l]
    set w1 [pg::bbox_w [pg::device_def $model $w $l 1 $heads 0]]
    if {[pg::short_gate $item]} {
        return [expr {$k * $w1 + ($k - 1) * [pg::r inst_gap]}]
    }
    set w2 [pg::bbox_w [pg::device_def $model $w $l 2 $heads 0]]
    return [expr {$w1 + ($k - 1) * ($w2 - $w1)}]
}

proc pg::grow {bb r} {
    if {$bb eq {}} {return $r}
    lassign $bb x1 y1 x2 y2
    lassign $r a1 b1 a2 b2
    return [list [expr {min($x1,$a1)}] [expr {min($y1,$b1)}] \
        [expr {max($x2,$a2)}] [expr {max($y2,$b2)}]]
}

proc pg::shift {r dx dy} {
    lassign $r x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Strips alternate between sets A and B.  Single-finger copies swap the two
# every other copy, so that neighbouring copies face each other with one net.
proc pg::place {item k x y align heads} {
    variable geo
    set ix $x
    set bbox {}
    set diff {}
    set poly {}
    set nwell {}
    set hbox {}
    set hx {}
    set strips {}
    set copy 0
    foreach def [pg::group_defs $item $k $heads] {
        set g $geo($def)
        lassign [dict get $g bbox] bx1 by1 bx2 by2
        lassign [dict get $g diff] dx1 dy1 dx2 dy2
        set ox [expr {$ix - $bx1}]
        set oy [expr {$align eq "bottom" ? $y - $dy1 : $y - $dy2}]
        box values ${ox}i ${oy}i ${ox}i ${oy}i
        getcell $def child 0 0
        set bbox [pg::grow $bbox [pg::shift [dict get $g bbox] $ox $oy]]
        set diff [pg::grow $diff [pg::shift [dict get $g diff] $ox $oy]]
        set poly [pg::grow $poly [pg::shift [dict get $g poly] $ox $oy]]
        if {[dict get $g nwell] ne {}} {
            set nwell [pg::grow $nwell [pg::shift [dict get $g nwell] $ox $oy]]
        }
        set n 0
        foreach strip [dict get $g strips] {
            lassign [dict get $strip m1] mx1 my1 mx2 my2
            lappend strips [list [expr {($n + $copy) % 2 ? "B" : "A"}] \
                [expr {$mx1 + $ox}] [expr {$mx2 + $ox}] \
                [expr {$dy1 + $oy}] [expr {$dy2 + $oy}]]
            incr n
        }
        foreach gate [dict get $g gates] {
            set lb [pg::shift [dict get $gate li] $ox $oy]
            set hbox [pg::grow $hbox $lb]
            lappend hx [expr {([lindex $lb 0] + [lindex $lb 2]) / 2}]
        }
        set ix [expr {$ix + $bx2 - $bx1 + [pg::r inst_gap]}]
        incr copy
    }
    return [dict create bbox $bbox diff $diff poly $poly nwell $nwell \
        heads $hbox hx [lsort -integer $hx] strips $strips]
}

proc pg::x1 {grp} {return [lindex [dict get $grp bbox] 0]}
proc pg::x2 {grp} {return [lindex [dict get $grp bbox] 2]}
proc pg::top {grp} {return [lindex [dict get $grp diff] 3]}
proc pg::bottom {grp} {return [lindex [dict get $grp diff] 1]}

# strips of one set out to y
proc pg::reach {grp set y} {
    foreach s [dict get $grp strips] {
        lassign $s which x1 x2 y1 y2
        if {$which ne $set} continue
        if {$y > $y2} {
            pg::paintbox metal1 $x1 [expr {$y2 - 2}] $x2 $y
        } elseif {$y < $y1} {
            pg::paintbox metal1 $x1 $y $x2 [expr {$y1 + 2}]
        }
    }
}

proc pg::span {grp set} {
    set xs {}
    foreach s [dict get $grp strips] {
        if {[lindex $s 0] eq $set} {lappend xs [lindex $s 1] [lindex $s 2]}
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

proc pg::hbar {layer x1 x2 yc h} {
    set y1 [expr {$yc - $h / 2}]
    pg::paintbox $layer $x1 $y1 $x2 [expr {$y1 + $h}]
}

# li over the gate heads, stretched to x1 x2
proc pg::headbar {grp {x1 {}} {x2 {}}} {
    lassign [dict get $grp heads] hx1 hy1 hx2 hy2
    if {$x1 ne {}} {set hx1 [expr {min($hx1, $x1)}]}
    if {$x2 ne {}} {set hx2 [expr {max($hx2, $x2)}]}
    pg::paintbox locali $hx1 $hy1 $hx2 $hy2
}

proc pg::head_y {grp} {
    lassign [dict get $grp heads] hx1 hy1 hx2 hy2
    return [expr {($hy1 + $hy2) / 2}]
}

proc pg::lirise {x y1 y2} {
    set hw [expr {[pg::i 0.17] / 2}]
    pg::paintbox locali [expr {$x - $hw}] $y1 [expr {$x + $hw}] $y2
}

proc pg::mcon {x y {pad 1}} {
    set c [pg::i 0.17]
    pg::paintc mcon $x $y $c $c
    if {$pad} {pg::paintc metal1 $x $y [pg::i 0.34] [pg::i 0.34]}
}

proc pg::via1 {x y} {
    pg::paintc via1 $x $y [pg::r via1] [pg::r via1]
    pg::paintc metal1 $x $y [pg::i 0.34] [pg::i 0.34]
    pg::paintc metal2 $x $y [pg::r stub_w] [pg::i 0.38]
}

proc pg::via2 {x y} {
    pg::paintc metal2 $x $y [pg::i 0.40] [pg::i 0.40]
    pg::paintc via2 $x $y [pg::r via2] [pg::r via2]
    pg::paintc metal3 $x $y [pg::i 0.44] [pg::i 0.44]
}

# metal1 to metal3
proc pg::stack {x y} {
    pg::via1 $x $y
    pg::via2 $x $y
}

proc pg::strap {x y1 y2} {
    set hw [expr {[pg::r stub_w] / 2}]
    pg::paintbox metal2 [expr {$x - $hw}] [expr {$y1 - [pg::i 0.19]}] \
        [expr {$x + $hw}] [expr {$y2 + [pg::i 0.19]}]
}

# p or n tap under a metal1 bar
proc pg::tap {kind x1 x2 yc} {
    set mc [pg::r mcon]
    if {$kind eq "p"} {
        set sd psubdiff
        set sc psubdiffcont
    } else {
        set sd nsubdiff
        set sc nsubdiffcont
    }
    pg::paintbox $sd $x1 [expr {$yc - [pg::i 0.205]}] $x2 [expr {$yc + [pg::i 0.205]}]
    pg::paintbox $sc [expr {$x1 + [pg::i 0.10]}] [expr {$yc - $mc / 2}] \
        [expr {$x2 - [pg::i 0.10]}] [expr {$yc - $mc / 2 + $mc}]
    pg::paintbox locali [expr {$x1 + [pg::i 0.02]}] [expr {$yc - $mc / 2}] \
        [expr {$x2 - [pg::i 0.02]}] [expr {$yc - $mc / 2 + $mc}]
    pg::paintbox mcon [expr {$x1 + [pg::i 0.20]}] [expr {$yc - $mc / 2}] \
        [expr {$x2 - [pg::i 0.20]}] [expr {$yc - $mc / 2 + $mc}]
    pg::hbar metal1 $x1 $x2 $yc [pg::i 0.34]
}

proc pg::pin {net layer x1 y1 x2 y2 ports} {
    set idx [lsearch -exact $ports $net]
    if {$idx < 0} {pg::fail "$net is not a port"}
    box values ${x1}i ${y1}i ${x2}i ${y2}i
    label $net c $layer
    port $net make [expr {$idx + 1}]
}

proc pg::pinc {net layer x y ports} {
    set h [pg::i 0.15]
    pg::pin $net $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] $ports
}
