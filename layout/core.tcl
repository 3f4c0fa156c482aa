# core.tcl: the drawn core of the Gm-locked modulator, from the kit's device generators.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# (env LAYOUT_OUT: output folder, default build/layout; env LAYOUT_CELLS: cells to draw, default all).
#
# Wiring scheme (fixed, no router): devices stand in rows; every terminal is strapped by a
# vertical metal2 stub to a horizontal metal3 track of its net beside the row (drain, source
# and body above the row, gate and resistor lower ends below it). A net used in more than
# one channel, or a port, has a vertical metal4 riser left of the rows, joined to each of its
# tracks by via3. MIM capacitors stand below the rows; their plates rise on metal4 spines to
# metal5 lanes that run left to the risers. nfets with body on source stand in isolated
# p-wells of a deep n-well row. The core places the blocks as cells in tiers and wires their
# ports by the same scheme one level up (metal4 stubs, metal3 tracks, metal4 risers).
# Units are Magic's internal grid (5 nm).

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cd $out
# a fresh build: Magic would otherwise read last run's cells and draw over them
foreach f [glob -nocomplain *.mag *.gds] { file delete $f }
snap internal

# ---------------------------------------------------------------- geometry helpers
proc um {v} { return [format %.3fum [expr {$v * 0.005}]] }
proc P {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}
# via1 (0.26 sq) at centre x, y, with metal1 and metal2 0.03 beyond it above and below
proc via1 {x y} {
    P m1 [expr {$x-26}] [expr {$y-32}] [expr {$x+26}] [expr {$y+32}]
    P m2 [expr {$x-26}] [expr {$y-32}] [expr {$x+26}] [expr {$y+32}]
    P via1 [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}]
}
proc via2 {x y} {
    P m2 [expr {$x-28}] [expr {$y-37}] [expr {$x+28}] [expr {$y+37}]
    P via2 [expr {$x-28}] [expr {$y-28}] [expr {$x+28}] [expr {$y+28}]
}
proc via3 {x y} {
    P m3 [expr {$x-38}] [expr {$y-32}] [expr {$x+38}] [expr {$y+32}]
    P via3 [expr {$x-32}] [expr {$y-32}] [expr {$x+32}] [expr {$y+32}]
}
proc via4 {x y} {
    P m4 [expr {$x-118}] [expr {$y-118}] [expr {$x+118}] [expr {$y+118}]
    P m5 [expr {$x-160}] [expr {$y-160}] [expr {$x+160}] [expr {$y+160}]
    P via4 [expr {$x-118}] [expr {$y-118}] [expr {$x+118}] [expr {$y+118}]
}

# ---------------------------------------------------------------- device generation
# Each distinct device is generated once; its .mag is read back for the terminal geometry.
array set GEN {}
proc readmag {file} {
    set f [open $file]; set txt [read $f]; close $f
    set layers [dict create]; set cur ""
    foreach line [split $txt \n] {
        if {[regexp {^<< (\S+) >>} $line -> cur]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend layers $cur [list $a $b $c $d]
        }
        if {[regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict set layers FIXED_BBOX [list $a $b $c $d]
        }
    }
    return $layers
}
# merge touching rectangles into features (bounding boxes)
proc features {rects} {
    set feats {}
    foreach r $rects {
        lassign $r a b c d
        set merged 1
        while {$merged} {
            set merged 0; set keep {}
            foreach f $feats {
                lassign $f e g h k
                if {$a <= $h && $e <= $c && $b <= $k && $g <= $d} {
                    set a [expr {min($a,$e)}]; set b [expr {min($b,$g)}]
                    set c [expr {max($c,$h)}]; set d [expr {max($d,$k)}]
                    set merged 1
                } else { lappend keep $f }
            }
            set feats $keep
        }
        lappend feats [list $a $b $c $d]
    }
    return $feats
}
proc gen {type params} {
    global GEN
    set key "$type $params"
    if {[info exists GEN($key)]} { return $GEN($key) }
    load _gen -quiet
    box values 0 0 0 0
    magic::gencell sky130::$type gtmp {*}$params
    set def [instance list celldef gtmp]
    select cell gtmp; delete
    writeall force $def
    set GEN($key) [list $def [readmag $def.mag]]
    return $GEN($key)
}
# the device box: the generator's, grown to hold its n-well (which reaches past it)
proc bbox_of {geo} {
    if {[dict exists $geo FIXED_BBOX]} { set bb [dict get $geo FIXED_BBOX] } else { set bb [lindex [dict get $geo checkpaint] 0] }
    lassign $bb a b c d
    if {[dict exists $geo nwell]} {
        foreach r [dict get $geo nwell] { lassign $r e f g h
            set a [expr {min($a,$e)}]; set b [expr {min($b,$f)}]; set c [expr {max($c,$g)}]; set d [expr {max($d,$h)}] }
    }
    return [list $a $b $c $d]
}

# Terminal sites of a device (device coordinates): list of {role x y side}.
# role: d s (alternate stripes, s first), g, b (guard ring), or t<k>/u<k> (resistor top and
# bottom ends, k = unit from the left). side: n (stub up) or s (stub down).
proc mos_sites {geo} {
    set diff {}
    foreach l {ndiff pdiff} { if {[dict exists $geo $l]} { set diff [concat $diff [dict get $geo $l]] } }
    lassign [lindex [features $diff] 0] dx0 dy0 dx1 dy1
    foreach f [features $diff] { lassign $f a b c d
        set dx0 [expr {min($dx0,$a)}]; set dy0 [expr {min($dy0,$b)}]
        set dx1 [expr {max($dx1,$c)}]; set dy1 [expr {max($dy1,$d)}] }
    set sd {}; set gates {}; set guard {}
    foreach f [features [dict get $geo metal1]] {
        lassign $f a b c d
        if {$b < $dy1 && $d > $dy0 && $a >= $dx0 - 40 && $c <= $dx1 + 40} { lappend sd $f
        } elseif {$d <= $dy0} { lappend gates $f
        } elseif {$d - $b > $dy1 - $dy0} { lappend guard $f }
    }
    set sites {}
    set i 0
    foreach f [lsort -integer -index 0 $sd] {
        lassign $f a b c d
        lappend sites [list [expr {$i % 2 ? "d" : "s"}] [expr {($a+$c)/2}] [expr {$d-32}] n]
        incr i
    }
    # gate: join all fingers' contacts at the bottom into one bar, one via1 at the middle
    if {[llength $gates]} {
        set gx0 1e9; set gx1 -1e9; set gy0 1e9; set gy1 -1e9
        foreach f $gates { lassign $f a b c d
            set gx0 [expr {min($gx0,$a)}]; set gx1 [expr {max($gx1,$c)}]
            set gy0 [expr {min($gy0,$b)}]; set gy1 [expr {max($gy1,$d)}] }
        set bar [list m1 $gx0 $gy0 $gx1 $gy1]
        set strap {}
    } else {
        set pcs {}
        foreach r [dict get $geo polycont] { lassign $r a b c d; if {$d <= $dy0} { lappend pcs $r } }
        set gx0 1e9; set gx1 -1e9; set gy0 1e9; set gy1 -1e9
        foreach f $pcs { lassign $f a b c d
            set gx0 [expr {min($gx0,$a)}]; set gx1 [expr {max($gx1,$c)}]
            set gy0 [expr {min($gy0,$b)}]; set gy1 [expr {max($gy1,$d)}] }
        set bar [list m1 [expr {$gx0-12}] [expr {$gy0-12}] [expr {$gx1+12}] [expr {$gy1+12}]]
        set strap [list [list li $gx0 $gy0 $gx1 $gy1] [list mcon $gx0 $gy0 $gx1 $gy1]]
    }
    set xg [expr {(int([lindex $bar 1]) + int([lindex $bar 3]))/2}]
    lappend sites [list g $xg [expr {int([lindex $bar 2]) - 32}] s]
    set paint [concat [list $bar] $strap]
    lappend paint [list m1 [expr {$xg-26}] [expr {int([lindex $bar 2])-64}] [expr {$xg+26}] [lindex $bar 4]]
    if {[llength $guard]} {
        lassign [lindex [lsort -integer -index 0 $guard] 0] a b c d
        lappend sites [list b [expr {($a+$c)/2}] [expr {$d-32}] n]
        lappend paint [list m1 [expr {($a+$c)/2-26}] [expr {$d-64}] [expr {($a+$c)/2+26}] $d]
    }
    return [list $sites $paint]
}
proc res_sites {geo} {
    set pads {}; set guard {}
    lassign [bbox_of $geo] bx0 by0 bx1 by1
    foreach f [features [dict get $geo metal1]] {
        lassign $f a b c d
        if {$d - $b > ($by1 - $by0) / 2} { lappend guard $f } else { lappend pads $f }
    }
    set sites {}; set paint {}
    if {![llength $pads]} {
        # a snake's ends carry no metal: add mcon and metal1 on each end contact
        foreach f [features [dict get $geo xpolycontact]] { lassign $f a b c d
            set x [expr {($a+$c)/2}]
            lappend paint [list mcon [expr {$x-17}] [expr {$b+20}] [expr {$x+17}] [expr {$d-20}]]
            lappend paint [list m1 [expr {$x-26}] [expr {$b+8}] [expr {$x+26}] [expr {$d-8}]]
            lappend pads [list [expr {$x-26}] [expr {$b+8}] [expr {$x+26}] [expr {$d-8}]] }
    }
    set top {}; set bot {}
    foreach f $pads { if {[lindex $f 1] > 0} { lappend top $f } else { lappend bot $f } }
    set k 0
    foreach f [lsort -integer -index 0 $top] { lassign $f a b c d
        set x [expr {($a+$c)/2}]
        lappend sites [list t$k $x [expr {$d-32}] n]
        lappend paint [list m1 [expr {$x-26}] [expr {$d-64}] [expr {$x+26}] $d]
        incr k }
    set k 0
    foreach f [lsort -integer -index 0 $bot] { lassign $f a b c d
        set x [expr {($a+$c)/2}]
        lappend sites [list u$k $x [expr {$b+32}] s]
        lappend paint [list m1 [expr {$x-26}] $b [expr {$x+26}] [expr {$b+64}]]
        incr k }
    if {[llength $guard]} {
        lassign [lindex [lsort -integer -index 0 $guard] 0] a b c d
        lappend sites [list b [expr {($a+$c)/2}] [expr {$d-32}] n]
        lappend paint [list m1 [expr {($a+$c)/2-26}] [expr {$d-64}] [expr {($a+$c)/2+26}] $d]
    }
    return [list $sites $paint]
}

# ---------------------------------------------------------------- rows, channels, risers
# A block: rows of devices. A device: {name type params netmap}, netmap role -> net.
# MOS roles d g s b; resistor array roles t<k> u<k> (unit k's upper and lower end) and b.
set LANE 170          ;# track pitch: 0.5 um metal3 + 0.35 um space
set TRACKW 100
set RISER 300         ;# riser pitch 1.5 um (0.6 um metal4; via4 fits between)
set GAP 300           ;# 1.5 um between device boxes in a row

proc net_of {netmap role} {
    if {[dict exists $netmap $role]} { return [dict get $netmap $role] }
    if {[regexp {^[tu]\d+$} $role] && [dict exists $netmap *]} { return [dict get $netmap *] }
    error "no net for terminal $role in {$netmap}"
}

# Deep n-well rows: nfets whose body is their source (a row given as {dnw:NET dev dev ...})
# stand each in its own isolated p-well (the device box grown by DNM) inside one deep n-well;
# n-well strips DNS wide part the p-wells, an n-well ring (1.03 um inside the deep n-well's
# edge, 0.4 um outside) with an n-tap ring holds it at NET, and the row keeps DNK clear above
# and below (no other n-well within 4.5 um of a deep n-well).
set DNM 70            ;# 0.35 um of p-well past a device box (the generator's reaches 0.27 um)
set DNS 200           ;# 1.0 um n-well strip between two p-wells
set DNK 900           ;# 4.5 um deep n-well to n-well
proc dnw_wells {boxes wnet} {
    global DNM
    set X0 1e9; set Y0 1e9; set X1 -1e9; set Y1 -1e9
    foreach b $boxes { lassign $b a c e f
        set X0 [expr {min($X0,$a-$DNM)}]; set Y0 [expr {min($Y0,$c-$DNM)}]
        set X1 [expr {max($X1,$e+$DNM)}]; set Y1 [expr {max($Y1,$f+$DNM)}] }
    P dnwell [expr {$X0-206}] [expr {$Y0-206}] [expr {$X1+206}] [expr {$Y1+206}]
    P nwell [expr {$X0-286}] [expr {$Y0-286}] [expr {$X1+286}] [expr {$Y1+286}]
    foreach b $boxes { lassign $b a c e f
        P pwell [expr {$a-$DNM}] [expr {$c-$DNM}] [expr {$e+$DNM}] [expr {$f+$DNM}] }
    # n-tap ring on the centre line of the n-well ring (0.715 um in from its outer edge)
    set l [expr {$X0-143}]; set r [expr {$X1+143}]; set b [expr {$Y0-143}]; set t [expr {$Y1+143}]
    foreach {lay w e} {nsd 37 0 li 17 0 nsc 17 60} {
        P $lay [expr {$l-$w}] [expr {$b-$w+$e}] [expr {$l+$w}] [expr {$t+$w-$e}]
        P $lay [expr {$r-$w}] [expr {$b-$w+$e}] [expr {$r+$w}] [expr {$t+$w-$e}]
        P $lay [expr {$l-$w+$e}] [expr {$b-$w}] [expr {$r+$w-$e}] [expr {$b+$w}]
        P $lay [expr {$l-$w+$e}] [expr {$t-$w}] [expr {$r+$w-$e}] [expr {$t+$w}]
    }
    # the well net's terminal: the ring's top-left corner, left of every device
    set x [expr {$l + 60}]
    P mcon [expr {$x-17}] [expr {$t-17}] [expr {$x+17}] [expr {$t+17}]
    return [list $x $t]
}

# place the rows of a block in the edit cell; returns nothing, fills ::TERMS (channel -> list
# of {net x y}), ::CHAN (channel -> {base dir}), and the extent
proc place_rows {rows} {
    global GAP LANE DNM DNS DNK
    set ::TERMS [dict create]; set ::CHAN [dict create]
    set y 0; set ci 0; set ::XMAX 0; set ::OYS {}
    foreach row $rows {
        set wnet ""
        if {[string match dnw:* [lindex $row 0]]} {
            set wnet [string range [lindex $row 0] 4 end]; set row [lrange $row 1 end] }
        # generate and measure
        set items {}; set top -1e9; set bot 1e9
        foreach dev $row {
            lassign $dev name type params netmap
            lassign [gen $type $params] def geo
            lassign [bbox_of $geo] x0 y0 x1 y1
            set top [expr {max($top,$y1)}]; set bot [expr {min($bot,$y0)}]
            lappend items [list $name $def $geo $netmap $x0 $x1 $type $y0 $y1]
        }
        if {$wnet eq ""} { set gap $GAP; set x 0 } else {
            set gap [expr {2 * $DNM + $DNS}]; set x [expr {$DNM + 286 + 40}]
            set top [expr {$top + $DNM + 206 + $DNK}]; set bot [expr {$bot - $DNM - 206 - $DNK}] }
        set placed {}
        foreach it $items {
            lassign $it name def geo netmap x0 x1 type
            set ox [expr {$x - $x0}]
            lappend placed [list $name $def $geo $netmap $ox $type [lindex $it 7] [lindex $it 8] $x0 $x1]
            set x [expr {$ox + $x1 + $gap}]
        }
        if {$wnet ne ""} { set x [expr {$x - $gap + $DNM + 286 + 300}] }
        set ::XMAX [expr {max($::XMAX, $x)}]
        # count nets per side to size the south channel
        set sn {}; set nn [expr {$wnet eq "" ? {} : [list $wnet]}]
        foreach p $placed {
            lassign $p name def geo netmap ox type
            if {[string match *fet* $type]} { lassign [mos_sites $geo] sites paint } else { lassign [res_sites $geo] sites paint }
            foreach s $sites { lassign $s role sx sy side
                set net [net_of $netmap $role]
                if {$side eq "s"} { lappend sn $net } else { lappend nn $net } }
        }
        set ns [llength [lsort -unique $sn]]
        set oy [expr {$y + 200 + $ns * $LANE - $bot}]
        # a dummy copy keeps its original's row heights (::FIXY: {row origins, top})
        if {[llength $::FIXY]} { set oy [lindex $::FIXY 0 $ci] }
        lappend ::OYS $oy
        dict set ::CHAN s$ci [list [expr {$oy + $bot - 150}] -1]
        dict set ::CHAN n$ci [list [expr {$oy + $top + 150}] 1]
        set boxes {}
        foreach p $placed {
            lassign $p name def geo netmap ox type y0 y1 x0 x1
            lappend boxes [list [expr {$ox+$x0}] [expr {$oy+$y0}] [expr {$ox+$x1}] [expr {$oy+$y1}]]
            box values [um $ox] [um $oy] [um $ox] [um $oy]
            getcell $def child 0 0
            identify $name
            if {[string match *fet* $type]} { lassign [mos_sites $geo] sites paint } else { lassign [res_sites $geo] sites paint }
            foreach pr $paint { lassign $pr l a b c d
                P $l [expr {$ox+$a}] [expr {$oy+$b}] [expr {$ox+$c}] [expr {$oy+$d}] }
            foreach s $sites { lassign $s role sx sy side
                set net [net_of $netmap $role]
                set X [expr {$ox+$sx}]; set Y [expr {$oy+$sy}]
                via1 $X $Y
                dict lappend ::TERMS [expr {$side eq "s" ? "s$ci" : "n$ci"}] [list $net $X $Y] }
        }
        if {$wnet ne ""} {
            lassign [dnw_wells $boxes $wnet] X Y
            via1 $X $Y
            dict lappend ::TERMS n$ci [list $wnet $X $Y]
        }
        set nnn [llength [lsort -unique $nn]]
        set y [expr {$oy + $top + 200 + $nnn * $LANE}]
        incr ci
    }
    set ::YMAX [expr {[llength $::FIXY] ? max($y, [lindex $::FIXY 1]) : $y}]
}
set FIXY {}

# tracks and risers. ports: list of port nets (each gets a riser and a label).
set STUB m2
proc wire {ports} {
    global LANE TRACKW RISER
    set ::PORTPOS [dict create]
    # nets needing a riser: ports, and nets in more than one channel
    set seen [dict create]
    dict for {ch terms} $::TERMS { foreach t $terms { dict set seen [lindex $t 0] $ch 1 } }
    set risers $ports
    dict for {net chs} $seen { if {[dict size $chs] > 1 && [lsearch $risers $net] < 0} { lappend risers $net } }
    set extra [expr {[info exists ::EXTRA] ? $::EXTRA : {}}]
    foreach e $extra { if {[lsearch $risers [lindex $e 0]] < 0} { lappend risers [lindex $e 0] } }
    set ::RX [dict create]
    set k 0
    foreach net $risers { dict set ::RX $net [expr {-400 - $k * $RISER}]; incr k }
    set ::XMIN [expr {-400 - $k * $RISER}]
    set ry [dict create]
    dict for {ch terms} $::TERMS {
        lassign [dict get $::CHAN $ch] base dir
        # one interval per net
        set iv [dict create]
        foreach t $terms { lassign $t net x y
            if {[dict exists $iv $net]} { lassign [dict get $iv $net] a b
                dict set iv $net [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
            } else { dict set iv $net [list $x $x] } }
        set lst {}
        dict for {net ab} $iv { lassign $ab a b
            if {[dict exists $::RX $net]} { set a [dict get $::RX $net] }
            lappend lst [list $net [expr {$a - 60}] [expr {max($b + 60, $a + 120)}]] }
        set lanes {}; set laneof [dict create]
        foreach it [lsort -integer -index 1 $lst] { lassign $it net a b
            set li 0; set ok 0
            foreach end $lanes { if {$end + 80 < $a} { set ok 1; break }; incr li }
            if {$ok} { lset lanes $li $b } else { lappend lanes $b }
            set yt [expr {$base + $dir * ($li * $LANE + $TRACKW/2)}]
            dict set laneof $net $yt
            P m3 $a [expr {$yt - $TRACKW/2}] $b [expr {$yt + $TRACKW/2}]
            if {[dict exists $::RX $net]} {
                set rx [dict get $::RX $net]
                via3 $rx $yt
                dict lappend ry $net $yt
            } }
        foreach t $terms { lassign $t net x y
            set yt [dict get $laneof $net]
            if {$::STUB eq "m2"} {
                P m2 [expr {$x-26}] [expr {min($y,$yt)}] [expr {$x+26}] [expr {max($y,$yt)}]
                via2 $x $yt
            } else {
                # a block's port: its metal4 riser goes on up to the track
                P m4 [expr {$x-60}] [expr {$y-120}] [expr {$x+60}] [expr {$yt+60}]
                via3 $x $yt
            } }
    }
    foreach e $extra { lassign $e net y; dict lappend ry $net $y }
    foreach net $risers {
        set rx [dict get $::RX $net]
        if {[dict exists $ry $net]} { set ys [dict get $ry $net] } elseif {[lsearch $ports $net] >= 0} {
            # a port that no device of the block uses (vbgen's vtune): a riser stub, labelled
            set ys [list $::YMAX]
        } else { error "riser $net joins nothing" }
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - 80}]; set y1 [expr {[tcl::mathfunc::max {*}$ys] + 80}]
        if {[lsearch $ports $net] >= 0} { set y1 [expr {max($y1, $::YMAX + 200)}]
            dict set ::PORTPOS $net [list $rx $y1] }
        P m4 [expr {$rx-60}] $y0 [expr {$rx+60}] $y1
        if {[lsearch $ports $net] >= 0} {
            box values [um [expr {$rx-60}]] [um [expr {$y1-120}]] [um [expr {$rx+60}]] [um $y1]
            label $net n metal4
            port make
        }
    }
}

# MIM array below the rows: columns of units, each column {topnet botnet}; a column or row
# of "D" is a dummy (plates shorted; LVS drops it); the ring's dummies are tied to vss. Within a column the top
# plates (metal4 squares) and the bottom plates (the metal4 strips on the units' right edges)
# are joined by metal4; each rises on a metal4 spine in the gaps beside the column (top plate
# left, bottom plate right, so that no jog crosses a spine), past the
# dummy row, to a metal5 lane; the lanes run left to the risers. ring = 1 adds the dummy ring.
set CGAP 1000        ;# 5 um between unit columns (two spines), 2 um between rows
proc caparray {type params cols nrows ring} {
    global CGAP
    lassign [gen $type $params] def geo
    lassign [bbox_of $geo] x0 y0 x1 y1
    set m4 [lsort -integer -decreasing -index 4 [lmap f [features [dict get $geo metal4]] {
        lassign $f a b c d; list $a $b $c $d [expr {($c-$a)*($d-$b)}] }]]
    lassign [lindex $m4 0] tx0 ty0 tx1 ty1
    lassign [lindex $m4 1] sx0 sy0 sx1 sy1
    set pw [expr {$x1 - $x0 + $CGAP}]; set ph [expr {$y1 - $y0 + 400}]
    if {$ring} { set cols [concat [list D] $cols [list D]]; set nr [expr {$nrows + 2}] } else { set nr $nrows }
    set lanes [llength [lsearch -all -not $cols D]]
    # lanes: two a real column, 700 apart, below y = -300
    set ytop [expr {-300 - 2 * $lanes * 700 - 400}]
    set spines {}; set dum {}
    set c 0; set li 0
    foreach col $cols {
        set ox [expr {$c * $pw - $x0 + $CGAP}]
        for {set r 0} {$r < $nr} {incr r} {
            set oy [expr {$ytop - $y1 - $r * $ph}]
            box values [um $ox] [um $oy] [um $ox] [um $oy]
            getcell $def child 0 0
            identify xc_${c}_$r
            set dummy [expr {$col eq "D" || ($ring && ($r == 0 || $r == $nr - 1))}]
            if {$dummy} {
                set ym [expr {$oy + ($ty0 + $ty1) / 2}]
                P m4 [expr {$ox + $tx1 - 40}] [expr {$ym - 100}] [expr {$ox + $sx0 + 20}] [expr {$ym + 100}]
            } elseif {$r > ($ring ? 1 : 0)} {
                # join to the unit above: square to square, strip to strip
                set xm [expr {$ox + ($tx0 + $tx1) / 2}]
                P m4 [expr {$xm - 120}] [expr {$oy + $ty1 - 20}] [expr {$xm + 120}] [expr {$oy + $ph + $ty0 + 20}]
                P m4 [expr {$ox + $sx0}] [expr {$oy + $sy1 - 20}] [expr {$ox + $sx1}] [expr {$oy + $ph + $sy0 + 20}]
            }
        }
        if {$ring} {
            # the dummies' centres, for the vss ring on metal5
            for {set r 0} {$r < $nr} {incr r} {
                if {$col eq "D" || $r == $nr - 1} {
                    lappend dum [list $c $r [expr {$ox + ($tx0 + $tx1) / 2}] [expr {$ytop - $y1 - $r * $ph + ($ty0 + $ty1) / 2}]] } }
        }
        if {$col ne "D"} {
            lassign $col tnet bnet
            set r0 [expr {$ring ? 1 : 0}]
            set oy [expr {$ytop - $y1 - $r0 * $ph}]
            set yt [expr {-300 - (2 * $li) * 700}]
            set yb [expr {-300 - (2 * $li + 1) * 700}]
            # top plate: a jog left into the gap, then up
            set gx [expr {$ox + $x0 - 180}]
            set ym [expr {$oy + ($ty0 + $ty1) / 2}]
            P m4 [expr {$gx - 120}] [expr {$ym - 120}] [expr {$ox + $tx0 + 40}] [expr {$ym + 120}]
            P m4 [expr {$gx - 120}] [expr {$ym - 120}] [expr {$gx + 120}] [expr {$yt + 160}]
            via4 $gx $yt
            # bottom plate: the strip, a jog right into the gap, then up
            set hx [expr {$ox + $x1 + 180}]
            P m4 [expr {$ox + $sx0}] [expr {$ym - 120}] [expr {$hx + 120}] [expr {$ym + 120}]
            P m4 [expr {$hx - 120}] [expr {$ym - 120}] [expr {$hx + 120}] [expr {$yb + 160}]
            via4 $hx $yb
            lappend spines [list $tnet $yt $gx] [list $bnet $yb $hx]
            incr li
        }
        incr c
    }
    if {$ring} {
        # the dummies on vss (floating, they left nodes with no DC path and the extracted
        # core's operating point failed): a via4 on the top plate of each dummy of the side
        # columns and the bottom row, metal5 through them (a U), and a lane from its top left
        # to the vss riser. The top row's dummies are on their column's bottom-plate net
        # already (its spine touches their plate strips).
        set xs [lsort -integer -unique [lmap d $dum { lindex $d 2 }]]
        set ys [lsort -integer -unique [lmap d $dum { lindex $d 3 }]]
        set xl [lindex $xs 0]; set xr [lindex $xs end]; set yt [lindex $ys end]; set yb [lindex $ys 0]
        foreach d $dum { via4 [lindex $d 2] [lindex $d 3] }
        P m5 [expr {$xl - 160}] [expr {$yb - 160}] [expr {$xr + 160}] [expr {$yb + 160}]
        foreach x [list $xl $xr] { P m5 [expr {$x - 160}] [expr {$yb - 160}] [expr {$x + 160}] [expr {$yt + 160}] }
        lappend spines [list vss $yt $xl]
    }
    return $spines
}
proc lanes {spines} {
    foreach sp $spines { lassign $sp net y x
        set rx [dict get $::RX $net]
        via4 $rx $y
        P m5 [expr {min($rx,$x) - 160}] [expr {$y - 160}] [expr {max($rx,$x) + 160}] [expr {$y + 160}] }
}

# ---------------------------------------------------------------- blocks
proc block {name rows ports {caps {}}} {
    foreach row $rows { foreach dev $row { if {![string match dnw:* $dev]} { gen [lindex $dev 1] [lindex $dev 2] } } }
    foreach cp $caps { gen [lindex $cp 0] [lindex $cp 1] }
    load $name -quiet
    place_rows $rows
    set ::ROWY($name) [list $::OYS $::YMAX]
    set spines {}
    foreach cp $caps { set spines [concat $spines [caparray {*}$cp]] }
    set ::EXTRA [lmap sp $spines { lrange $sp 0 1 }]
    wire $ports
    lanes $spines
    # port order as in the schematic
    set i 1
    foreach p $ports { port $p index $i; incr i }
    save
    # for the core: each port's riser (x, top) and the cell's box
    set ::CELLPORTS($name) [lmap p $ports { list $p {*}[dict get $::PORTPOS $p] }]
    select top cell
    set ::CELLBOX($name) [lmap v [box values] { expr {int(round($v))} }]
}

# ---------------------------------------------------------------- core assembly
# The blocks stand as cells in tiers, bottom tier first; the tops of a tier's blocks (where
# their port risers end) are aligned, with BGAP between blocks. Above each tier runs a
# channel of metal3 tracks; each block port's metal4 riser rises on to its net's track
# (via3); nets in more than one channel and the core's ports get metal4 risers left of the
# tiers, as in a block. tiers: list of tiers, a tier a list of {instance cell {port net ...}}.
set BGAP 2000         ;# 10 um between blocks of a tier
proc core {name tiers ports {order {}}} {
    global BGAP LANE
    load $name -quiet
    set ::TERMS [dict create]; set ::CHAN [dict create]
    set y 0; set ti 0; set ::XMAX 0
    foreach tier $tiers {
        # the tier's depth below and height above its port tops
        set below 0; set above 0
        foreach b $tier { lassign $b inst cell nets
            lassign $::CELLBOX($cell) x0 y0 x1 y1
            set pt [lindex $::CELLPORTS($cell) 0 2]
            set below [expr {max($below, $pt - $y0)}]; set above [expr {max($above, $y1 - $pt)}] }
        set T [expr {$y + 200 + $below}]
        set x 0; set nets {}
        foreach b $tier { lassign $b inst cell nmap
            lassign $::CELLBOX($cell) x0 y0 x1 y1
            set pt [lindex $::CELLPORTS($cell) 0 2]
            set tx [expr {$x - $x0}]; set ty [expr {$T - $pt}]
            box values [um $tx] [um $ty] [um $tx] [um $ty]
            getcell $cell child 0 0
            identify $inst
            foreach pp $::CELLPORTS($cell) { lassign $pp p px py
                if {![dict exists $nmap $p]} { error "$inst: port $p joins no net" }
                set net [dict get $nmap $p]
                lappend nets $net
                dict lappend ::TERMS n$ti [list $net [expr {$tx + $px}] [expr {$ty + $py}]] }
            set x [expr {$tx + $x1 + $BGAP}]
        }
        set ::XMAX [expr {max($::XMAX, $x)}]
        dict set ::CHAN n$ti [list [expr {$T + $above + 150}] 1]
        set y [expr {$T + $above + 200 + [llength [lsort -unique $nets]] * $LANE}]
        incr ti
    }
    set ::YMAX $y
    set ::EXTRA {}
    set ::STUB m4
    # risers (and so the lanes of the port tracks) in the order given, else the ports'
    wire [expr {[llength $order] ? $order : $ports}]
    set ::STUB m2
    set i 1
    foreach p $ports { port $p index $i; incr i }
    save
}

# nfet/pfet helper: {name type w_total l nf {d g s b}} -> device (w per finger for the PCell)
proc mos {name type w l nf d g s b {extra {}}} {
    set wf [expr {double($w) / $nf}]
    set pr [list w $wf l $l nf $nf guard 1 topc 0 botc 1 viagl 100 {*}$extra]
    return [list $name sky130_fd_pr__$type $pr [dict create d $d g $g s $s b $b]]
}

# ---------------------------------------------------------------- erramp_n
# Input pairs: each device split into its four fingers (W=8 L=8), both pairs in one row,
# common-centroid (1a 1b 1b 1a 2a 2b 2b 2a 2a 2b 2b 2a 1a 1b 1b 1a: every device centred on
# the row's middle); the follower mfc (the input devices' size) split likewise, two fingers at
# each end of the row, dummies at both ends. The tails t1 t2 and mtc (the same device) side by
# side. COUT: the plate net of the output capacitor's lower plate.
set COUT_LOW vdd
proc erramp_rows {} {
    set n nfet_01v8; set nl nfet_01v8_lvt; set pl pfet_01v8_lvt
    set r0 [list [mos xmnd $n 4 4 1 nb nb vss vss] [mos xmt1 $n 4 4 1 s1 nb vss vss] \
                [mos xmt2 $n 4 4 1 s2 nb vss vss] [mos xmtc $n 4 4 1 sc nb vss vss] \
                [mos xmcb $n 1 2 1 vbn vbn sc vss]]
    lassign [mosf xmfc $nl 32 8 4 vdd inp1 sc vss] f0 f1 f2 f3
    array set pin {1a {xa inp1 s1} 1b {xb inn1 s1} 2a {xb inp2 s2} 2b {xa inn2 s2}}
    set r1 [list [mos xdl $nl 8 8 1 vss vss vss vss] $f0 $f1]
    set k 0
    foreach u {1a 1b 1b 1a 2a 2b 2b 2a 2a 2b 2b 2a 1a 1b 1b 1a} {
        lassign $pin($u) d g s
        lappend r1 [mos xm${u}_$k $nl 8 8 1 $d $g $s vss]
        incr k
    }
    lappend r1 $f2 $f3 [mos xdr $nl 8 8 1 vss vss vss vss]
    set r2 [list [mos xmca $nl 8 4 1 ya vbn xa vss] [mos xmcb2 $nl 8 4 1 out vbn xb vss]]
    # the ib mirror: the copy mbm (half) between the diode mbd and the copy mbr
    set r3 [list [mos xmbd $pl 32 4 4 ib ib sbd vdd] [mos xmbm $pl 16 4 2 vbn ib sbm vdd] \
                [mos xmbr $pl 32 4 4 nb ib sbr vdd] [mos xmla $pl 32 8 4 da pa vdd vdd] \
                [mos xmpa $pl 64 4 8 pa ya da vdd] [mos xmlb $pl 32 8 4 db pa vdd vdd] \
                [mos xmpb $pl 64 4 8 out ya db vdd]]
    # bias degenerations in 50 um units (one array, end dummies), xrsb in two units
    set r4 [list [rgroup xra 50 {xrbd 1 vdd sbd xrbm 2 vdd sbm xrbr 1 vdd sbr}] \
        [rgroup xrb 36 {xrsb 2 pa ya}]]
    return [list $r0 $r1 $r2 $r3 $r4]
}

# a device of several fingers as nf one-finger devices side by side (LVS merges them): at short
# channel, where the generator alternates gate contacts between the two ends, or to split it
proc mosf {name type w l nf d g s b} {
    set devs {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend devs [mos ${name}_$i $type [expr {double($w) / $nf}] $l 1 $d $g $s $b]
    }
    return $devs
}

# ---------------------------------------------------------------- capbank_c1
# Switches and inverters in two rows; the 32 MIM units in eight columns of four (two columns
# a bank: base p/n, then a1/b1, a2/b2, a3/b3) inside a ring of dummy units.
proc capbank_rows {} {
    set n nfet_01v8; set p pfet_01v8; set nl nfet_01v8_lvt; set pl pfet_01v8_lvt
    set r0 [list [mos xinm_n $n 0.5 0.15 1 mode_b mode vss vss] [mos xinr_n $n 0.5 0.15 1 rst rst_n vss vss] \
                [mos xrsn $nl 4 0.15 1 p rst n vss]]
    set r1 [list [mos xinm_p $p 1 0.15 1 mode_b mode vdd vdd] [mos xinr_p $p 1 0.15 1 rst rst_n vdd vdd] \
                [mos xrsp $pl 8 0.35 1 p rst_n n vdd]]
    foreach k {1 2 3} {
        lappend r0 {*}[mosf xs${k}pn $nl 40 0.15 4 p mode a$k vss] {*}[mosf xs${k}nn $nl 40 0.15 4 n mode b$k vss]
        lappend r1 [mos xs${k}pp $pl 80 0.35 8 p mode_b a$k vdd] [mos xs${k}np $pl 80 0.35 8 n mode_b b$k vdd]
    }
    return [list $r0 $r1]
}
proc capbank_caps {} {
    set cols {}
    foreach pair {{p n} {a1 b1} {a2 b2} {a3 b3}} { lappend cols $pair $pair }
    return [list [list sky130_fd_pr__cap_mim_m3_1 {w 27.46 l 27.46} $cols 4 1]]
}

# ---------------------------------------------------------------- bridge
# Arms common-centroid per type. R1 (generic_po w = 1, 3 + 3 units of 409.7 um): one row of 9
# with end dummies and a dummy at the centre; A at positions 1 5 6 and B at 2 3 7 (equal sums
# and equal second moments: 3 + 3 units have no exact 1-D common-centroid order without the
# centre dummy). R2 (high_po w = 1.41, 12 + 12 units of 39.7 um): ABBA x 6 between end
# dummies. Each arm's units are chained in position order, joints alternating above and
# below the row.
proc chain {pattern arm from to prefix} {
    # returns netmap entries for the units of `arm` in `pattern` (a list of A B D)
    set pos {}
    set k 0
    foreach c $pattern { if {$c eq $arm} { lappend pos $k }; incr k }
    set n [llength $pos]
    set m [dict create]
    for {set i 0} {$i < $n} {incr i} {
        set p [lindex $pos $i]
        # unit i runs from node i to node i+1; node 0 = from, node n = to
        set lo [expr {$i == 0 ? $from : "${prefix}_$i"}]
        set hi [expr {$i == $n-1 ? $to : "${prefix}_[expr {$i+1}]"}]
        # even units enter at the lower end, odd ones at the upper end
        if {$i % 2 == 0} { dict set m u$p $lo; dict set m t$p $hi } else { dict set m t$p $lo; dict set m u$p $hi }
    }
    return $m
}
proc dummies {pattern net} {
    set m [dict create]; set k 0
    foreach c $pattern { if {$c eq "D"} { dict set m t$k $net; dict set m u$k $net }; incr k }
    return $m
}
proc bridge_rows {} {
    set p1 {D A B B D A A B D}
    set p2 {D}
    for {set i 0} {$i < 6} {incr i} { lappend p2 A B B A }
    lappend p2 D
    set m1 [dict merge [chain $p1 A a m1 r1a] [chain $p1 B m2 b r1b] [dummies $p1 vss] [dict create b vss]]
    set m2 [dict merge [chain $p2 A m1 b r2a] [chain $p2 B a m2 r2b] [dummies $p2 vss] [dict create b vss]]
    set r1 [list xr1 sky130_fd_pr__res_generic_po [list w 1 l 409.7 nx [llength $p1] guard 1 viagl 100] $m1]
    set r2 [list xr2 sky130_fd_pr__res_high_po_1p41 [list w 1.41 l 39.7 nx [llength $p2] guard 1 viagl 100] $m2]
    return [list [list $r2] [list $r1]]
}

# ---------------------------------------------------------------- resistor arrays
# res_high_po 0.35 units of one length l in one array. pattern: a resistor name or D (a dummy,
# both ends on vss) for each unit; ends: name -> {from to}. A resistor's units are chained in
# series in position order (joints alternating above and below the row), so a resistor of
# k units is k series units of l in the schematic (named in that order). Units stand straight:
# Magic extracted the PCell's folded snakes 0.9 to 4.3 % short of their l.
proc rarr {name l pattern ends {w 0.35}} {
    set m [dict merge [dummies $pattern vss] [dict create b vss]]
    dict for {r ft} $ends { lassign $ft f t; set m [dict merge $m [chain $pattern $r $f $t $r]] }
    return [list $name {*}[rtype $w] [list w $w l $l nx [llength $pattern] guard 1 viagl 100 wmax $w] $m]
}
# the kit's generator for a res_high_po width: its own fixed width, or the nearest one below
# with its wmax raised (Magic extracts a width between the fixed ones as res_high_po w=W)
proc rtype {w} {
    foreach {k t} {5.73 5p73 2.85 2p85 1.41 1p41 0.69 0p69 0.35 0p35} {
        if {$w >= $k - 1e-6} { return sky130_fd_pr__res_high_po_$t } }
    error "res_high_po w=$w is under the kit's 0.35 um"
}
# a pattern from {name count ...}, with a dummy unit at each end
proc units {spec} {
    set p {D}
    foreach {r k} $spec { for {set i 0} {$i < $k} {incr i} { lappend p $r } }
    lappend p D
    return $p
}
# an array from {name count from to ...}: the pattern in the order given
proc rgroup {name l spec {w 0.35}} {
    set cnt {}; set ends [dict create]
    foreach {r k f t} $spec { lappend cnt $r $k; dict set ends $r [list $f $t] }
    return [rarr $name $l [units $cnt] $ends $w]
}
# a dummy copy of a block: every terminal tied off (pMOS to vdd, nMOS and resistors to vss;
# a deep n-well row keeps its well net). LVS drops such shorted devices.
proc tieoff {rows} {
    set out {}
    foreach row $rows {
        set nr {}
        foreach dev $row {
            if {[string match dnw:* $dev]} { lappend nr $dev; continue }
            lassign $dev name type params netmap
            set rail [expr {[string match *pfet* $type] ? "vdd" : "vss"}]
            set m [dict create]
            dict for {k v} $netmap { dict set m $k $rail }
            lappend nr [list $name $type $params $m]
        }
        lappend out $nr
    }
    return $out
}

# ---------------------------------------------------------------- gm_unit
# Side p left, side n right, in every row; matched rows end in dummies. The input followers
# xm1p, xm1n (body on source) in the deep n-well row. Resistors in arrays of one unit length
# and width, a resistor's units chained in series (the schematic's units, in order).
proc gm_unit_rows {} {
    set n nfet_01v8; set nl nfet_01v8_lvt; set pl pfet_01v8_lvt
    # the shunts M2 and their copies M3 (2p 3p 3n 2n), L=3 as the schematic's; end dummies alike
    set r0 [list [mos xdn0 $n 40 3 4 vss vss vss vss] [mos xm2p $n 40 3 4 xp d1p s2p vss] \
        [mos xm3p $n 40 3 4 yp d1p s3p vss] [mos xm3n $n 40 3 4 yn d1n s3n vss] \
        [mos xm2n $n 40 3 4 xn d1n s2n vss] [mos xdn1 $n 40 3 4 vss vss vss vss]]
    # the tuning pairs on yp, yn (ap dp | dn an)
    set r1 [list [mos xdn2 $n 40 2 4 vss vss vss vss] [mos xmap $n 40 2 4 zap vtune yp vss] \
        [mos xmdp $n 40 2 4 zdp vb yp vss] [mos xmdn $n 40 2 4 zdn vb yn vss] \
        [mos xman $n 40 2 4 zan vtune yn vss] [mos xdn3 $n 40 2 4 vss vss vss vss]]
    # their cascodes (zap zdp | zdn zan)
    set r2 [list [mos xdl2 $nl 40 1 4 vss vss vss vss] [mos xmzap $nl 40 1 4 outp vz zap vss] \
        [mos xmzdp $nl 40 1 4 outn vz zdp vss] [mos xmzdn $nl 40 1 4 outp vz zdn vss] \
        [mos xmzan $nl 40 1 4 outn vz zan vss] [mos xdl3 $nl 40 1 4 vss vss vss vss]]
    # the sinks of the followers' drains and the cmfb's tails
    set r3 [list [mos xdn4 $n 4 4 1 vss vss vss vss] [mos xmtp $n 2 2 1 outp cmc stp vss] \
        [mos xmn1p $n 4 4 1 d1p nb sn1p vss] [mos xmn1n $n 4 4 1 d1n nb sn1n vss] \
        [mos xmtn $n 2 2 1 outn cmc stn vss] [mos xdn5 $n 4 4 1 vss vss vss vss]]
    set r4 [list dnw:vdd [mos xdl0 $nl 40 2 4 vss vss vss vss] [mos xm1p $nl 40 2 4 fp inp xp xp] \
        [mos xm1n $nl 40 2 4 fn inn xn xn] [mos xdl1 $nl 40 2 4 vss vss vss vss]]
    # the followers' and inputs' sources (sf, pp) and the folds (f)
    set r5 [list [mos xdp0 $pl 32 4 4 vdd vdd vdd vdd] [mos xmsfp $pl 32 4 4 fp pb ssfp vdd] \
        [mos xmpp $pl 64 4 8 xp pb spp vdd] [mos xmpn $pl 64 4 8 xn pb spn vdd] \
        [mos xmsfn $pl 32 4 4 fn pb ssfn vdd] [mos xdp1 $pl 32 4 4 vdd vdd vdd vdd]]
    set r6 [list [mos xdp2 $pl 8 1 2 vdd vdd vdd vdd] [mos xmfp $pl 8 1 2 d1p vf fp vdd] \
        [mos xmop $pl 88 4 8 outp pa sop vdd] [mos xmon $pl 88 4 8 outn pa son vdd] \
        [mos xmfn $pl 8 1 2 d1n vf fn vdd] [mos xdp3 $pl 8 1 2 vdd vdd vdd vdd]]
    set r7 [list [rgroup xra 49.3 {xrsfp 3 vdd ssfp xrn1p 2 sn1p vss xrtp 2 stp vss \
                                    xrtn 2 stn vss xrn1n 2 sn1n vss xrsfn 3 vdd ssfn}] \
        [rgroup xrb 23.9 {xrpp 3 vdd spp xrpn 3 vdd spn}]]
    set r8 [list [rgroup xrc 38.96 {xrdp 2 xp xm xrdn 2 xm xn} 0.7] \
        [rgroup xrd 38.6 {xrop 3 vdd sop xron 3 vdd son} 0.7] \
        [rgroup xre 41.9 {xrs2p 1 s2p vss xrs3p 1 s3p vss xrs3n 1 s3n vss xrs2n 1 s2n vss} 1]]
    return [list $r0 $r1 $r2 $r3 $r4 $r5 $r6 $r7 $r8]
}

# ---------------------------------------------------------------- vbgen
# The bias generator: the mirror copies p0..p3 and pa (pb's gate) in one row between dummies
# with their degenerations in one array; the amplifier's input pair (body on source) in a
# deep n-well row; the reference resistor r0 and the sinks' degenerations in a second array;
# Cc a 50 um MIM.
proc vbgen_rows {} {
    set n nfet_01v8; set nl nfet_01v8_lvt; set pl pfet_01v8_lvt
    set r0 [list [mos xmbd $pl 8 2 2 ib ib sbd vdd] [mos xmbt $pl 4 2 1 ntr ib sbt vdd] \
        [mos xmla $pl 4 4 1 da da vdd vdd] [mos xmlb $pl 4 4 1 pb da vdd vdd] \
        [mos xmfr $pl 8 1 2 vf vf fr vdd]]
    set r1 [list [mos xdp0 $pl 16 4 2 vdd vdd vdd vdd] [mos xmp0 $pl 16 4 2 s pb sp0 vdd] \
        [mos xmp1 $pl 16 4 2 nb pb sp1 vdd] [mos xmp2 $pl 16 4 2 vb pb sp2 vdd] \
        [mos xmp3 $pl 16 4 2 vz pb sp3 vdd] [mos xmpa $pl 16 4 2 pa pa spa vdd] \
        [mos xdp1 $pl 16 4 2 vdd vdd vdd vdd]]
    set r2 [list [mos xmtr $n 2 4 1 ntr ntr vss vss] [mos xmta $n 2 4 1 sta ntr vss vss] \
        [mos xmnr $n 4 4 1 nb nb snr vss] [mos xmvfs $n 4 4 1 vf nb svfs vss] \
        [mos xmys $n 4 4 1 pa nb sys vss] [mos xmbr $n 53.3 2 4 vb vb br vss] \
        [mos xmzr $nl 9.4 1 2 vz vz zr vss]]
    set r3 [list dnw:vdd [mos xdl0 $nl 8 4 2 vss vss vss vss] [mos xmi1 $nl 8 4 2 da s sta sta] \
        [mos xmi2 $nl 8 4 2 pb vr sta sta] [mos xdl1 $nl 8 4 2 vss vss vss vss]]
    set r4 [list [rgroup xra 49.3 {xrbd 3 vdd sbd xrbt 6 vdd sbt xrd0 6 vdd sp0 xrd1 6 vdd sp1 \
                                    xrd2 6 vdd sp2 xrd3 6 vdd sp3 xrpa 6 vdd spa}]]
    set r5 [list [rgroup xrb 49.3 {xr0 18 s vss xrnr 2 snr vss xrvf 11 vdd fr xrvfs 2 svfs vss \
                                    xrzr 10 zr vss xrys 2 sys vss}] \
        [rgroup xrc 46 {xrbr 7 br vss}]]
    return [list $r0 $r1 $r2 $r3 $r4 $r5]
}

# ---------------------------------------------------------------- repbuf
# The replica's buffer: the current sources bp, bn (a, rn) as a pair between dummies with the
# bias copies between them; the cascodes and the gate-drive diodes; the sinks sp, sn as a pair
# with the mirror between them; the nMOS with body on source in a deep n-well row; Cz a MIM.
proc repbuf_rows {} {
    set n nfet_01v8; set nl nfet_01v8_lvt; set pl pfet_01v8_lvt
    set r0 [list [mos xdp0 $pl 48 4 6 vdd vdd vdd vdd] [mos xmbp $pl 48 4 6 a ib sbp vdd] \
        [mos xmbd $pl 16 4 2 ib ib sbd vdd] [mos xmbr $pl 16 4 2 nr ib sbr vdd] \
        [mos xmgq $pl 4 4 1 gb ib sgq vdd] [mos xmbn $pl 48 4 6 rn ib sbn vdd] \
        [mos xdp1 $pl 48 4 6 vdd vdd vdd vdd]]
    # Mgt's gate diode mgd beside Mgt; the follower's mirror
    set r1 [list [mos xmcp $pl 20 1 4 b gp rn rn] [mos xmdp $pl 10 1 2 gp gp z z] \
        [mos xmgd $pl 16 4 2 gt gt sgd vdd] [mos xmgt $pl 32 4 4 gn gt sgt vdd] \
        [mos xmfd $pl 2 2 1 fd fd vdd vdd] [mos xmfo $pl 2 2 1 z fd vdd vdd]]
    # the nr copies, then gb's diode mgbd among its copies (mgs, Mgb, the follower's tail)
    set r2 [list [mos xdn0 $n 12 4 3 vss vss vss vss] [mos xmsp $n 12 4 3 rp nr ssp vss] \
        [mos xmnr $n 4 4 1 nr nr snr vss] [mos xmno $n 4 4 1 ibo nr sno vss] \
        [mos xmns $n 2 4 1 ibs nr sns vss] [mos xmgs $n 2 4 1 gt gb sgs vss] \
        [mos xmgbd $n 2 4 1 gb gb sgbd vss] [mos xmgb $n 4 4 1 gp gb sgb vss] \
        [mos xmft $n 4 4 1 ft gb sft vss] [mos xmsn $n 12 4 3 b nr ssn vss] \
        [mos xdn1 $n 12 4 3 vss vss vss vss]]
    set r3 [list dnw:vdd [mos xmcn $nl 10 1 2 a gn rp rp] [mos xmdn $nl 5 1 1 gn gn z z]]
    set r5 [list [mos xdl0 $nl 4 2 1 vss vss vss vss] [mos xmf1 $nl 4 2 1 fd vcm ft vss] \
        [mos xmf2 $nl 4 2 1 z z ft vss] [mos xdl1 $nl 4 2 1 vss vss vss vss]]
    set r4 [list [rgroup xra 50 {xrbd 2 vdd sbd xrbr 2 vdd sbr xrgq 8 vdd sgq xrnr 2 snr vss \
                                  xrno 2 sno vss xrns 4 sns vss}] \
        [rgroup xrb 33.3 {xrbp 1 vdd sbp xrsp 1 ssp vss xrsn 1 ssn vss xrbn 1 vdd sbn}]]
    set r6 [list [rgroup xrc 50 {xrgd 2 vdd sgd xrgt 1 vdd sgt xrgs 2 sgs vss xrgbd 2 sgbd vss \
                                  xrgb 1 sgb vss xrft 1 sft vss}]]
    return [list $r0 $r1 $r5 $r2 $r3 $r4 $r6]
}

# ---------------------------------------------------------------- tunestart
# The nb copies (reference, tails, inverter sink, servo tail), Mcv and the switch Mts; the
# sensing pairs a1 a2 b1 b2 between dummies; the pMOS bias, mirror and inverter; the servo
# pair Ms2:Ms1 in its fingers (10 and 4 um) common-centroid between dummies; the servo mirror
# Mm1, Mm2 in halves ABBA between dummies.
proc tunestart_rows {} {
    set n nfet_01v8; set nl nfet_01v8_lvt; set p pfet_01v8; set pl pfet_01v8_lvt
    set r0 [list [mos xmnd $n 2 4 1 nb nb vss vss] [mos xmta $n 1 4 1 tq nb vss vss] \
        [mos xmtb $n 1 4 1 tb nb vss vss] [mos xmin $n 1 4 1 en nb vss vss] \
        [mos xmtt $n 16 4 4 tt nb vss vss] [mos xmcv $nl 16 0.5 4 ta cmcr tq vss] \
        [mos xmts $n 4 0.5 1 st en tt vss]]
    set r1 [list [mos xdl0 $nl 4 2 1 vss vss vss vss] [mos xma1 $nl 4 2 1 xa m1 ta vss] \
        [mos xma2 $nl 4 2 1 xb m2 ta vss] [mos xmb1 $nl 4 2 1 xa vcm tb vss] \
        [mos xmb2 $nl 4 2 1 xb vtp tb vss] [mos xdl1 $nl 4 2 1 vss vss vss vss]]
    set r2 [list [mos xmbd $pl 4 4 1 ib ib sbd vdd] [mos xmbn $pl 4 4 1 nb ib sbn vdd] \
        [mos xmla $pl 2 2 1 xa xa vdd vdd] [mos xmlb $pl 2 2 1 xb xa vdd vdd] \
        [mos xmip $pl 1 2 1 en xb vdd vdd]]
    lassign [mosf xms1 $n 8 2 2 vtune vtune st vss] a0 a1
    lassign [mosf xms2 $n 40 2 4 dm vb st vss] b0 b1 b2 b3
    set r3 [list [mos xdn0 $n 10 2 1 vss vss vss vss] $b0 $a0 $b1 $b2 $a1 $b3 \
        [mos xdn1 $n 10 2 1 vss vss vss vss]]
    set r4 [list [mos xdp0 $p 4 0.5 1 vdd vdd vdd vdd] [mos xmm1_0 $p 16 0.5 4 dm dm vdd vdd] \
        [mos xmm2_0 $p 16 0.5 4 vtune dm vdd vdd] [mos xmm2_1 $p 16 0.5 4 vtune dm vdd vdd] \
        [mos xmm1_1 $p 16 0.5 4 dm dm vdd vdd] [mos xdp1 $p 4 0.5 1 vdd vdd vdd vdd]]
    set r5 [list [rgroup xra 50 {xrbd 4 vdd sbd xrbn 4 vdd sbn}]]
    return [list $r0 $r1 $r2 $r3 $r4 $r5]
}

# ---------------------------------------------------------------- cmfb
# Tails and the sensing pairs in the order A Ar Br B (each pair centred), the sensing pairs
# (body on source) in the deep n-well row; bias and degeneration resistors in 50 um units,
# Rz in three units; Cc five MIM units in one column.
proc cmfb_rows {} {
    set n nfet_01v8; set nl nfet_01v8_lvt; set pl pfet_01v8_lvt
    set r0 [list [mos xdn0 $n 1 4 1 vss vss vss vss] [mos xmta $n 1 4 1 sa nbias vss vss] \
        [mos xmtar $n 1 4 1 ra nbias vss vss] [mos xmnr $n 2 4 1 nbias nbias vss vss] \
        [mos xmtbr $n 1 4 1 rb nbias vss vss] [mos xmtb $n 1 4 1 sb nbias vss vss] \
        [mos xdn1 $n 1 4 1 vss vss vss vss] [mos xmn2 $n 2 2 1 dn dn vss vss] \
        [mos xmn3 $n 2 2 1 cmc dn vss vss]]
    set r1 [list dnw:vdd [mos xdl0 $nl 4 2 1 vss vss vss vss] [mos xmsa $nl 4 2 1 ds outp sa sa] \
        [mos xmra $nl 4 2 1 dr vcm ra ra] [mos xmrb $nl 4 2 1 dr vcm rb rb] \
        [mos xmsb $nl 4 2 1 ds outn sb sb] [mos xdl1 $nl 4 2 1 vss vss vss vss]]
    set r2 [list [mos xdp0 $pl 2 2 1 vdd vdd vdd vdd] [mos xmbd $pl 8 2 2 ib ib sbd vdd] \
        [mos xmbn $pl 2 2 1 nbias ib sbn vdd] [mos xmds $pl 2 2 1 ds ds vdd vdd] \
        [mos xmdr $pl 2 2 1 dr dr vdd vdd] [mos xmp1 $pl 2 2 1 cmc ds vdd vdd] \
        [mos xmp2 $pl 2 2 1 dn dr vdd vdd] [mos xdp1 $pl 2 2 1 vdd vdd vdd vdd]]
    set r3 [list [rgroup xra 50 {xrbd 3 vdd sbd xrbn 12 vdd sbn}] \
        [rgroup xrb 50 {xrda 16 sa ra xrdb 16 sb rb}] [rgroup xrc 36.67 {xrz 3 cmc cz}]]
    return [list $r0 $r1 $r2 $r3]
}

# ---------------------------------------------------------------- core
# Top tier: the four gm_units A R R A (xgm1a xrep1 xrep2 xgm1b; A: integrator 1's, R: the
# replica's) between two dummy units; bottom tier: integrator 1's cmfb and capacitor bank, the
# shared generator, the replica's cmfb, its buffer, the bridge, the error amplifier and the
# start-up. Ports as the core's subcircuit.
set CORE_PORTS {vdd vss inp inn o1p o1n vcm v1p v1n vtp vtn vtune mode rst_n ibg ibc ibr ibe pb nb vb vz vf pa}
# riser order: vss between integrator 1's inputs and outputs (their tracks ran side by side:
# 119 fF from inn to o1p alone, extracted)
set CORE_ORDER {vdd inp inn vss o1p o1n vcm v1p v1n vtp vtn vtune mode rst_n ibg ibc ibr ibe pb nb vb vz vf pa}
proc core_tiers {} {
    set g {vdd vdd vss vss vtune vtune pb pb nb nb vb vb vz vz vf vf pa pa}
    set a [concat $g {inp inp inn inn outp o1p outn o1n cmc cmc1}]
    set r [concat $g {inp v1p inn v1n outp rp outn rn cmc cmcr}]
    set bottom [list \
        [list xcmfb1 cmfb {vdd vdd vss vss outp o1p outn o1n vcm vcm cmc cmc1 ib ibc}] \
        [list xc1 capbank_c1 {vdd vdd vss vss p o1p n o1n mode mode rst_n rst_n}] \
        [list xvbg vbgen {vdd vdd vss vss vr vcm vtune vtune ib ibg pb pb nb nb vb vb vz vz vf vf pa pa}] \
        [list xrcm cmfb {vdd vdd vss vss outp m1 outn m2 vcm vcm cmc cmcr ib ibcr}] \
        [list xbuf repbuf {vdd vdd vss vss rp rp rn rn a a b b vcm vcm ib ibr ibo ibcr ibs ibs}] \
        [list xbr bridge {a a b b m1 m1 m2 m2 vss vss}] \
        [list xea erramp_n {vdd vdd vss vss inp1 vtp inn1 m1 inp2 vtn inn2 m2 out vtune ib ibe}] \
        [list xst tunestart {vdd vdd vss vss m1 m1 m2 m2 vtp vtp vcm vcm vb vb cmcr cmcr vtune vtune ib ibs}]]
    set top [list [list xgd0 gm_dummy {vdd vdd vss vss}] \
        [list xgm1a gm_unit $a] [list xrep1 gm_unit $r] [list xrep2 gm_unit $r] [list xgm1b gm_unit $a] \
        [list xgd1 gm_dummy {vdd vdd vss vss}]]
    # xrep2 and xgm1b face the other way (inputs and outputs both swapped: the same transfer),
    # so that a linear gradient along the row cancels within each pair instead of adding (set
    # here: the list above stays as the planted layout fault's patch quotes it)
    lset top 3 2 [concat $g {inp v1n inn v1p outp rn outn rp cmc cmcr}]
    lset top 4 2 [concat $g {inp inn inn inp outp o1n outn o1p cmc cmc1}]
    return [list $bottom $top]
}

set cells [expr {[info exists env(LAYOUT_CELLS)] ? $env(LAYOUT_CELLS) : "bridge erramp_n capbank_c1 gm_unit gm_dummy cmfb vbgen repbuf tunestart core"}]
set MIM sky130_fd_pr__cap_mim_m3_1
foreach c $cells {
    switch $c {
        bridge { block bridge [bridge_rows] {a b m1 m2 vss} }
        capbank_c1 { block capbank_c1 [capbank_rows] {vdd vss p n mode rst_n} [capbank_caps] }
        core { core core [core_tiers] $CORE_PORTS $CORE_ORDER }
        gm_unit { block gm_unit [gm_unit_rows] {vdd vss inp inn outp outn vtune cmc pb nb vb vz vf pa} }
        gm_dummy {
            # the dummy unit: gm_unit's devices where gm_unit has them, all tied off
            if {![info exists ROWY(gm_unit)]} { error "gm_dummy is drawn after gm_unit" }
            set FIXY $ROWY(gm_unit)
            block gm_dummy [tieoff [gm_unit_rows]] {vdd vss}
            set FIXY {} }
        cmfb { block cmfb [cmfb_rows] {vdd vss outp outn vcm cmc ib} \
            [list [list $MIM {w 28.37 l 28.37} [list [list cz vss]] 5 0]] }
        erramp_n { block erramp_n [erramp_rows] {vdd vss inp1 inn1 inp2 inn2 out ib} \
            [list [list $MIM {w 28.87 l 28.87} [list [list out $COUT_LOW] [list out $COUT_LOW]] 3 0]] }
        vbgen {
            # vtune: a port that no device of vbgen uses (a labelled riser stub)
            block vbgen [vbgen_rows] {vdd vss vr vtune ib pb nb vb vz vf pa} \
            [list [list $MIM {w 50 l 50 wmax 50 lmax 50} [list [list pb vdd]] 1 0]] }
        repbuf { block repbuf [repbuf_rows] {vdd vss rp rn a b vcm ib ibo ibs} \
            [list [list $MIM {w 15.8 l 15.8} [list [list z vss]] 1 0]] }
        tunestart { block tunestart [tunestart_rows] {vdd vss m1 m2 vtp vcm vb cmcr vtune ib} }
    }
}
# Each GDS from a fresh Magic: a second `gds write` in one session drops the layers that
# bloat-all makes in cells it wrote before (the resistor implant RPM: res_high_po then
# extracts as res_generic_po).
set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
foreach c $cells {
    set f [open _gds.tcl w]; puts $f "load $c\ngds write $c.gds\nquit -noprompt"; close $f
    exec magic -dnull -noconsole -rcfile $rc _gds.tcl > _gds.log 2>@1
}
file delete _gds.tcl _gds.log
quit -noprompt
