# Shared procedures for the pulsegen layout scripts (Magic, sky130A).
#
# A cell is drawn as rows of transistors made by Magic's sky130 device
# generators.  n rows come first (bottom), p rows above them.  In each row
# every device group (one role, or one chunk of a role) has three horizontal
# metal1 bars:
#   gate bar    above the devices, over the top poly contacts
#   source bar  below the devices, fed by the metal1 source strips
#   drain bar   below the source bar, fed by locali drain strips that pass
#               under the source bar
# and a tap strip (p-tap in n rows, n-tap inside the nwell in p rows) runs
# under the whole row.  Each bar rises on a metal2 stub of its own column to a
# metal3 track of its net in the channel above the row.  A net that has tracks
# in more than one channel is joined by a vertical metal2 trunk to the right
# of the rows.  Ports are labelled on a metal3 track.
#
# All coordinates are Magic internal units (0.005 um, "magscale 1 2").

package require json

namespace eval pg {
    variable root ""
    variable scratch ""
    variable geo
    array set geo {}
    variable defcache
    array set defcache {}

    # Drawing rules in um (sky130 minimum values plus margin).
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

# -- small helpers -----------------------------------------------------------

proc pg::fail {msg} {
    puts stderr "ERROR: $msg"
    flush stderr
    exit 1
}

# um -> internal units (0.005 um grid)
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

# A box of size w x h (internal units) centred on (xc, yc).
proc pg::paintc {layer xc yc w h} {
    set hw [expr {$w / 2}]
    set hh [expr {$h / 2}]
    pg::paintbox $layer [expr {$xc - $hw}] [expr {$yc - $hh}] \
        [expr {$xc - $hw + $w}] [expr {$yc - $hh + $h}]
}

# -- sizing ------------------------------------------------------------------

# Read sizing/pulsegen.json and return a dict role -> {model w l count}
# for the roles named.  Any missing file, cell, role or key is fatal.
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

# The polarity ("n" or "p") of a device model name.
proc pg::polarity {model} {
    if {[regexp {__nfet_} $model]} {return n}
    if {[regexp {__pfet_} $model]} {return p}
    pg::fail "model $model is neither an nfet nor a pfet"
}

# -- generated devices ---------------------------------------------------------

# Merge rectangles that overlap in x into clusters; return a list of
# {x1 y1 x2 y2} bounding boxes sorted by x.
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

# Union bounding box of the rectangles in rects that overlap box ref.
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

# Read the geometry of a saved generated device back from its .mag file.
proc pg::parse_device {path} {
    set fh [open $path r]
    set lines [split [read $fh] "\n"]
    close $fh
    set layer ""
    array set byl {}
    foreach line $lines {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend byl($layer) [list $a $b $c $d]
        }
    }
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
    # metal1 includes the mcon (viali) areas, which carry it
    set m1 $byl(metal1)
    if {[info exists byl(viali)]} {lappend m1 {*}$byl(viali)}
    set strips {}
    foreach c [pg::xclusters $contacts] {
        lappend strips [dict create cont $c m1 [pg::covering $m1 $c]]
    }
    set gates {}
    foreach c [pg::xclusters $byl(polycont)] {
        lappend gates [dict create cont $c m1 [pg::covering $m1 $c]]
    }
    set bb [pg::covering $all {-1000000 -1000000 1000000 1000000}]
    set db [pg::covering $diff {-1000000 -1000000 1000000 1000000}]
    return [dict create bbox $bb diff $db strips $strips gates $gates]
}

# Generate (once) a device cell of nf fingers, gate contacts on top only,
# no guard ring; save it under the scratch folder and read its geometry.
# Returns the cell (def) name; its geometry is in pg::geo(NAME).
proc pg::device_def {model w l nf} {
    variable geo
    variable defcache
    variable scratch
    variable topcell
    set key [list $model $w $l $nf]
    if {[info exists defcache($key)]} {return $defcache($key)}
    set name [magic::gencell_makecell sky130::$model \
        w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 \
        full_metal 1 viasrc 100 viadrn 100 viagate 100 \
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

# -- planning --------------------------------------------------------------

# The width (internal units) of a group of k fingers of a role, from the
# generator's nf=1 and nf=2 cells (device width grows by one pitch a finger).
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

# The instances (cell names) of a group of k fingers and its real width.
# Short gates: the generator interleaves the gate contacts of multi-finger
# devices, so those are drawn as single-finger devices side by side.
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

# Split the items of one polarity into rows no wider than target (each row
# holds at least one finger).  An item is a dict with keys name model w l
# count g d s.  Returns a list of rows, each a list of groups
# {item k width insts}.
proc pg::plan_rows {items target} {
    set rows {}
    set row {}
    set used [expr {[pg::r col] + [pg::r seg_gap]}]
    set start $used
    foreach item $items {
        set left [dict get $item count]
        while {$left > 0} {
            set room [expr {$target - $used}]
            # the most fingers that fit in the room left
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

# A row width target that makes the n part of the cell about square.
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
    # a row with its bars and channel is about 6 um higher than its widest
    # device
    set t [expr {int(sqrt(double($total) * [pg::i [expr {6.0 + $tallest}]]))}]
    set t [expr {max($t, [pg::i 12.0])}]
    set t [expr {max($t, $widest + [pg::r col] + 2 * [pg::r seg_gap])}]
    return $t
}

# -- drawing ---------------------------------------------------------------

# Draw one row with its diffusion bottoms at y = base.  Returns a dict with
# stubs (list of {net x ybar}), top (highest drawn y), bottom, right.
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
                    # source: metal1 strip down to the source bar
                    pg::paintbox metal1 [expr {$mx1 + $ox}] $sbar_bot \
                        [expr {$mx2 + $ox}] [expr {$my1 + $oy + 2}]
                } else {
                    # drain: locali strip down to the drain bar, mcon there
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
        # the three bars of the group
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

    # tap strip under the whole row
    if {$pol eq "n"} {
        set sd psubdiff
        set sc_t psubdiffcont
    } else {
        set sd nsubdiff
        set sc_t nsubdiffcont
    }
    set tx1 $x0
    set tx2 $right
    pg::paintbox $sd $tx1 [expr {$tc - [pg::i 0.205]}] $tx2 [expr {$tc + [pg::i 0.205]}]
    pg::paintbox $sc_t [expr {$tx1 + [pg::i 0.10]}] [expr {$tc - $mc / 2}] \
        [expr {$tx2 - [pg::i 0.10]}] [expr {$tc - $mc / 2 + $mc}]
    pg::paintbox locali [expr {$tx1 + [pg::i 0.02]}] [expr {$tc - $mc / 2}] \
        [expr {$tx2 - [pg::i 0.02]}] [expr {$tc - $mc / 2 + $mc}]
    pg::paintbox mcon [expr {$tx1 + [pg::i 0.20]}] [expr {$tc - $mc / 2}] \
        [expr {$tx2 - [pg::i 0.20]}] [expr {$tc - $mc / 2 + $mc}]
    pg::paintbox metal1 $tx1 $tbar_bot $tx2 $tbar_top
    set bottom [expr {$tc - [pg::i 0.205]}]

    if {$pol eq "p"} {
        # one nwell over the row, covering the wells the generator drew
        set we [pg::r well_ext]
        pg::paintbox nwell [expr {$tx1 - $we}] [expr {$bottom - $we}] \
            [expr {$tx2 + $we}] [expr {max($difftop + $we, $insttop)}]
        set bottom [expr {$bottom - $we}]
    }
    return [dict create stubs $stubs top $top bottom $bottom right $right]
}

# Draw a metal2 stub at x from a metal1 bar at ybar up to the metal3 track
# centred at ytrack, with its via1 and via2.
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

# Build the whole cell.  items: list of item dicts (see plan_rows);
# ports: port names in order.  Writes the GDS and a scratch .mag.
proc pg::build {cell items ports} {
    variable root
    variable scratch
    variable topcell
    set topcell $cell
    set gdsdir [file join $root build gds]
    set scratch [file join $root build layout]
    file mkdir $gdsdir $scratch
    file delete -force [file join $scratch $cell.mag]
    # Magic names a cell after the path it is saved to: work in the scratch
    # folder so that every cell keeps its plain name.
    cd $scratch

    load $cell
    units internal
    snap internal
    box values 0 0 0 0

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
    foreach r [pg::plan_rows $nitems $target] {lappend rows [list n $r]}
    foreach r [pg::plan_rows $pitems $target] {lappend rows [list p $r]}

    # rows and their channels, bottom up
    set chans {}
    set ybase 0
    set tp [pg::r track_p]
    set tw [pg::r track_w]
    set maxright 0
    set first 1
    foreach r $rows {
        lassign $r pol row
        set tapnet [expr {$pol eq "n" ? "vss" : "vdd"}]
        if {$first} {
            set res [pg::draw_row $row $pol $ybase $tapnet]
            set first 0
        } else {
            # find the base that puts the row's bottom just above the channel
            set res [pg::draw_row_at $row $pol $ctop $tapnet]
        }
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

    # trunks for nets with tracks in more than one channel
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

    # metal3 tracks; ports labelled on the first track of their net
    set labelled {}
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
            if {$idx >= 0 && $net ni $labelled} {
                box values ${xl}i ${y1}i ${xr}i [expr {$y1 + $tw}]i
                label $net c metal3
                port $net make [expr {$idx + 1}]
                lappend labelled $net
            }
        }
    }
    foreach p $ports {
        if {$p ni $labelled} {pg::fail "port $p of $cell has no wire to label"}
    }

    select top cell
    lassign [box values] bx1 by1 bx2 by2
    save $cell
    gds write [file join $gdsdir $cell.gds]
    puts [format "pulsegen layout: wrote %s (%.3f x %.3f um)" \
        [file join $gdsdir $cell.gds] [expr {($bx2 - $bx1) / 200.0}] \
        [expr {($by2 - $by1) / 200.0}]]
}

# Draw a row so that its lowest point lies one row pad above y.
proc pg::draw_row_at {row pol y tapnet} {
    # distance from the diffusion bottom to the row's bottom, as draw_row
    # lays it out (tap strip half height plus the bars and gaps)
    set below [expr {-[pg::r sbar_top] + 3 * [pg::r bar] + [pg::r bar_gap] \
        + [pg::r tap_gap] - [pg::r bar] / 2 + [pg::i 0.205]}]
    if {$pol eq "p"} {set below [expr {$below + [pg::r well_ext]}]}
    set base [expr {$y + [pg::r row_pad] + $below}]
    return [pg::draw_row $row $pol $base $tapnet]
}
