# core: the loop-filter OTA and the two PWM comparators, drawn for IHP SG13G2 in Magic.
# Run from the project's root in batch:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# It writes build/layout/core.mag with its cells, and core.magic.gds, all in build/layout; nothing in the sources.
#
# Floorplan: the OTA in the middle, one comparator cell (cmp) on each side of it, comparator B the mirror image
# of comparator A about the OTA's vertical axis, so that the two legs' wiring is the same to the last via.
# The core's ports run on Metal4 trunks along the top, where they are labelled; each block reaches them on
# Metal5.
# Each block is a stack of device rows, a wiring channel below every row. The wiring is the same for every
# device: the kit's generator draws it with its own guard ring (wells and substrate tied inside, the bulk on
# the ring); below the device its drain and source fingers and its gate are strapped on Metal3; each terminal
# drops on a short Metal4 riser to a Metal3 track of its net in the channel right below. A net in
# more than one channel drops onto a Metal5 column set at the middle of its pins (clear of other risers and
# of the capacitors), so that its tracks stay short.
# Device sizes are the schematic's: the generator's w is one finger's, so w = W/nf, nf being ng or, where one
# finger would be over 10 um wide, more (see the device tables).

set out build/layout
file mkdir $out
cd $out
drc off
snap internal

# ---- units: the script works in um; Magic's internal unit here is 5 nm ----
proc i {u} { return [expr {int(round($u * 200.0))}] }
proc rect {layer x1 y1 x2 y2} {
    units internal
    box values [i [expr {min($x1,$x2)}]] [i [expr {min($y1,$y2)}]] [i [expr {max($x1,$x2)}]] [i [expr {max($y1,$y2)}]]
    paint $layer
}
# a square of side s centred on (x, y)
proc sq {layer x y s} { set h [expr {$s / 2.0}]; rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }

# Via stack from metal level a to level b (1..5) at (x, y): 0.5 um metal pads, 0.3 um cut areas (one cut
# each, with the 0.05 um end enclosure on every side).
proc vstack {x y a b} {
    set mets {- metal1 metal2 metal3 metal4 metal5}
    for {set k $a} {$k <= $b} {incr k} { sq [lindex $mets $k] $x $y 0.5 }
    for {set k $a} {$k < $b} {incr k} { sq via$k $x $y 0.3 }
}

# ---- device cells from the kit's generators, and their geometry read back from the written cell ----
set ::made {}
proc gen {kind args} {
    set name [magic::gencell_makecell sg13g2::$kind {*}$args]
    if {[lsearch $::made $name] < 0} {
        lappend ::made $name
        load $name
        save $name
    }
    load $::cur
    return $name
}
# Rectangles of one layer in a written cell, in um (a cell written without 'magscale 1 2' is in 10 nm units).
proc scale {t} { return [expr {[regexp {magscale 1 2} $t] ? 200.0 : 100.0}] }
proc rects {cell layer} {
    set f [open $cell.mag]; set t [read $f]; close $f
    set u [scale $t]; set sec ""; set r {}
    foreach line [split $t \n] {
        if {[regexp {^<< (\S+) >>} $line -> sec]} continue
        if {$sec eq $layer && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend r [list [expr {$a/$u}] [expr {$b/$u}] [expr {$c/$u}] [expr {$d/$u}]]
        }
    }
    return $r
}
proc fixed_bbox {cell} {
    set f [open $cell.mag]; set t [read $f]; close $f
    set u [scale $t]
    regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $t -> a b c d
    return [list [expr {$a/$u}] [expr {$b/$u}] [expr {$c/$u}] [expr {$d/$u}]]
}
# a cell's origin placed at (x, y), mirrored left-right if flip is "h"
proc place {cell x y {flip ""}} {
    units internal
    box values 0 0 0 0
    if {$flip eq ""} { getcell $cell child 0 0 parent [i $x] [i $y]
    } else { getcell $cell $flip child 0 0 parent [i $x] [i $y] }
}

# ---- the wiring record: every riser (net, x, y where it starts) per channel ----
proc escape {chan net x y} { lappend ::esc($chan) [list $net $x $y] }

# Every device may be drawn mirrored (m = 1), for the B side of a pair: its cell flipped left-right and its
# tab and risers on the other side, so that the B side's wiring is the A side's mirror image. Within a device,
# x positions are offsets from its left edge xl (or, mirrored, from its right edge xr): at {d} gives the x.
proc at {d} { return [expr {$::m ? $::xr - $d : $::xl + $d}] }

# A MOS unit: the kit's device with its own guard ring, its gates contacted at their foot and joined in Metal1,
# the ring held 0.62 um off the gates' ends (pSD.i1/j1 ask 0.4). Below the ring, in a 2.6 um strap zone next to the channel,
# its fingers are strapped on Metal3 (drains lowest, then sources) and its gate, taken from the lower gate bar,
# runs on a Metal3 bar above them; the ring is tied through a via stack at its side, low down. So every riser
# is short. Each finger leaves its Metal1 through via1 at its lower end only: no Metal2 runs along the
# fingers. It spans x .. its right edge, which it returns; yb is the row's base.
# nets: drain gate source bulk. With an even number of fingers the drains are the inner stripes (the drain,
# mostly the high-impedance side, then has the smaller junction and no stripe beside the ring); with an odd
# number, every other stripe from the left.
proc mosgen {kind w l nf} {
    # the ring stands 0.4 um further off the gates than the generator's minimum (0.22 um): room for via1 below
    # the gate contacts, and no contact at the top (less gate wiring)
    return [gen $kind w $w l $l nf $nf guard 1 set_y_to_guard 0.62 topc 0 botc 1 conn_gates 1 full_metal 1 \
                viasrc 0 viadrn 0 viagate 0]
}
proc mos {chan kind x yb w l nf d g s b} {
    set c [mosgen $kind $w $l $nf]
    lassign [fixed_bbox $c] fx0 fy0 fx1 fy1
    set ro [expr {-$fx0 + 0.08}]                 ;# ring outer half-width
    set ry [expr {-$fy0 + 0.08}]
    set cx [expr {$x + $ro}]
    set cy [expr {$yb + 2.6 + $ry}]
    set sg [expr {$::m ? -1.0 : 1.0}]
    place $c $cx $cy [expr {$::m ? "h" : ""}]
    set dc [expr {$kind eq "sg13_hv_pmos" ? "hvpdiffc" : "hvndiffc"}]
    set stripes [lsort -real -index 0 [rects $c $dc]]
    set ::xl $x; set ::xr [expr {$x + 2*$ro}]
    # straps: D bar [yb+0.2, yb+0.7], S bar [yb+1.0, yb+1.5], G bar [yb+1.8, yb+2.2], each only as long as
    # its fingers and its riser need
    set dx [list [at 1.75]]; set sxs {}
    set k 0
    foreach st $stripes {
        lassign $st a y0 a2 y1
        set sx [expr {$cx + $sg*($a + $a2)/2.0}]
        set ylo [expr {$cy + $y0}]; set yhi [expr {min($cy + $y1 - 0.3, $ylo + 0.65)}]
        rect via1 [expr {$sx-0.1}] [expr {$ylo+0.05}] [expr {$sx+0.1}] $yhi
        set isd [expr {$nf % 2 == 0 ? $k % 2 == 1 : $k % 2 == 0}]
        set ybar [expr {$isd ? $yb + 0.2 : $yb + 1.0}]
        rect metal2 [expr {$sx-0.1}] [expr {$ybar+0.05}] [expr {$sx+0.1}] [expr {$yhi+0.05}]
        rect via2 [expr {$sx-0.1}] [expr {$ybar+0.1}] [expr {$sx+0.1}] [expr {$ybar+0.4}]
        if {$isd} { lappend dx $sx } else { lappend sxs $sx }
        incr k
    }
    lappend sxs [at 1.05]
    rect metal3 [expr {[tcl::mathfunc::min {*}$dx]-0.25}] [expr {$yb+0.2}] [expr {[tcl::mathfunc::max {*}$dx]+0.25}] [expr {$yb+0.7}]
    rect metal3 [expr {[tcl::mathfunc::min {*}$sxs]-0.25}] [expr {$yb+1.0}] [expr {[tcl::mathfunc::max {*}$sxs]+0.25}] [expr {$yb+1.5}]
    # gate: on the lower gate bar over the first finger its Metal1 grows down into the room left above the
    # ring, for via1's enclosure; a 0.2 um Metal2 line runs down between the fingers' lines to the G bar
    set pcs [lsort -real -index 1 [rects $c polycont]]
    set bot [lindex $pcs 0 1]
    set pc [lindex [lsort -real -index 0 [lmap r $pcs {if {[lindex $r 1] == $bot} {set r} else continue}]] 0]
    lassign $pc a y0 a2 y1
    set gx [expr {$cx + $sg*($a + $a2)/2.0}]
    set gy [expr {$cy + ($y0 + $y1)/2.0}]
    rect metal1 [expr {$gx-0.2}] [expr {$gy-0.35}] [expr {$gx+0.2}] [expr {$gy+0.1}]
    set gy [expr {$gy - 0.12}]
    sq via1 $gx $gy 0.2
    rect metal2 [expr {$gx-0.1}] [expr {$yb+1.85}] [expr {$gx+0.1}] [expr {$gy+0.15}]
    rect via2 [expr {$gx-0.1}] [expr {$yb+1.9}] [expr {$gx+0.1}] [expr {$yb+2.1}]
    rect metal3 [expr {min($gx, [at 0.35])-0.25}] [expr {$yb+1.8}] [expr {max($gx, [at 0.35])+0.25}] [expr {$yb+2.2}]
    # bulk: Metal1 tab off the ring's side near its foot, stacked up to Metal4
    set by [expr {$yb + 2.6 + 0.5}]
    rect metal1 [at -0.85] [expr {$by-0.25}] [at 0.16] [expr {$by+0.25}]
    vstack [at -0.6] $by 1 4
    # risers 0.7 um apart, down to the channel: gate, source, drain, bulk beside them
    vstack [at 0.35] [expr {$yb+2.0}] 3 4
    vstack [at 1.05] [expr {$yb+1.25}] 3 4
    vstack [at 1.75] [expr {$yb+0.45}] 3 4
    escape $chan $g [at 0.35] [expr {$yb+2.0}]
    escape $chan $s [at 1.05] [expr {$yb+1.25}]
    escape $chan $d [at 1.75] [expr {$yb+0.45}]
    escape $chan $b [at -0.6] $by
    set ::rowtop($chan) [expr {max($::rowtop($chan), $cy + $ry + 0.7)}]
    return $::xr
}

# An rppd resistor of total length L as n straight series segments side by side, joined head to head on
# Metal2 (the chain runs up the first segment, down the second, ...). Segments stay under 37 um (longer ones
# extract 0.5 um short). It spans x .. its right edge, which it returns.
proc reswidth {w n} { return [expr {$w + ($n-1)*($w+1.6) + 1.9}] }
proc res {chan x yb w L n a bnet} {
    set seg [expr {$L / $n}]
    set c [gen rppd w $w l $seg guard 0 bar 0 full_metal 1 vias 1]
    set pcs [lsort -real -index 1 [rects $c polycont]]
    lassign [lindex $pcs 0] p0 q0 p1 q1
    set hb [expr {($q0+$q1)/2.0}]                ;# bottom head, relative
    lassign [lindex $pcs end] p0 q0 p1 q1
    set ht [expr {($q0+$q1)/2.0}]
    set pitch [expr {$w + 1.6}]
    set cy [expr {$yb + 1.0 - $hb}]
    set ::xl $x; set ::xr [expr {$x + [reswidth $w $n]}]
    for {set k 0} {$k < $n} {incr k} {
        set sx [at [expr {0.5 + $w/2.0 + $k*$pitch}]]
        place $c $sx $cy
        if {$k > 0} {
            set hy [expr {$cy + (($k % 2) ? $ht : $hb)}]
            rect metal2 [at [expr {0.5 + $w/2.0 + ($k-1)*$pitch}]] [expr {$hy-0.15}] $sx [expr {$hy+0.15}]
        }
    }
    set d0 [expr {0.5 + $w/2.0}]
    set de [expr {$d0 + ($n-1)*$pitch}]
    set ye [expr {$cy + (($n % 2) ? $ht : $hb)}]
    # the far end steps 0.9 um aside on Metal2 before it rises, clear of the first segment's riser
    set df [expr {$de + $w/2.0 + 0.9}]
    rect metal2 [at $de] [expr {$ye-0.15}] [at $df] [expr {$ye+0.15}]
    vstack [at $d0] [expr {$cy+$hb}] 2 4
    vstack [at $df] $ye 2 4
    escape $chan $a [at $d0] [expr {$cy+$hb}]
    escape $chan $bnet [at $df] $ye
    set ::rowtop($chan) [expr {max($::rowtop($chan), $cy + $ht + 0.5)}]
    return $::xr
}

# A MIM capacitor: top plate (TopMetal1) and bottom plate (Metal5) both brought out at its lower edge.
# nets: top plate first, as the schematic's. No Metal5 column may cross it (::keepout).
proc cap {chan x yb w top bot} {
    set c [gen cap_cmim w $w l $w]
    lassign [fixed_bbox $c] fx0 fy0 fx1 fy1
    set ::xl $x; set ::xr [expr {$x + $fx1 - $fx0}]
    set yp [expr {$yb + 4.8}]                    ;# the plate's lower edge
    set cx [expr {$x - $fx0}]; set cy [expr {$yp - $fy0}]
    place $c $cx $cy
    # bottom plate: Metal5 tab down, via4 to the riser
    rect metal5 [at 1.0] [expr {$yp+0.5}] [at 1.6] [expr {$yp-1.3}]
    vstack [at 1.3] [expr {$yp-0.9}] 4 5
    # top plate: TopMetal1 tab down over the plate's edge onto a Metal5 island
    rect metal6 [at 3.0] [expr {$yp+3.0}] [at 5.0] [expr {$yp-4.0}]
    rect metal5 [at 3.0] [expr {$yp-1.5}] [at 5.0] [expr {$yp-4.0}]
    rect via5 [at 3.4] [expr {$yp-2.8}] [at 4.6] [expr {$yp-3.6}]
    vstack [at 4.0] [expr {$yp-2.0}] 4 5
    escape $chan $bot [at 1.3] [expr {$yp-0.9}]
    escape $chan $top [at 4.0] [expr {$yp-2.0}]
    set ::rowtop($chan) [expr {max($::rowtop($chan), $cy + $fy1 + 0.6)}]
    lappend ::keepout [list [expr {$::xl - 1.0}] [expr {$::xr + 1.0}] [expr {$yb}] [expr {$cy + $fy1 + 1.0}]]
    return $::xr
}

# ---- rows and channels ----
# A row draws its devices left to right, 3 um apart (the 1 um bulk tab and 2 um; the PMOS wells stay 1.6 um
# apart), centred on x = 0. A device entry ending in m is drawn mirrored (its tab on the right); {g w} is a
# gap of w um.
proc devwidth {d} {
    switch [lindex $d 0] {
        p - n { lassign $d k w l nf
                lassign [fixed_bbox [mosgen [expr {$k eq "p" ? "sg13_hv_pmos" : "sg13_hv_nmos"}] $w $l $nf]] a b c e
                return [expr {$c - $a + 0.16}] }
        r { lassign $d k w L n; return [reswidth $w $n] }
        c { lassign $d k w; return [expr {[lindex [fixed_bbox [gen cap_cmim w $w l $w]] 2] * 2.0}] }
        g { return [expr {[lindex $d 1] - 3.0}] }
    }
}
proc row {chan yb devs} {
    set ::rowtop($chan) $yb
    set ::esc($chan) {}
    set tot 0.0
    foreach d $devs { set tot [expr {$tot + [devwidth $d] + 3.0}] }
    set cur [expr {-$tot / 2.0}]
    foreach d $devs {
        set ::m [expr {[lindex $d end] eq "m"}]
        set x1 [expr {$cur + ($::m ? 2.0 : 1.0)}]
        switch [lindex $d 0] {
            p { lassign $d k w l nf dn g s b; set cur [mos $chan sg13_hv_pmos $x1 $yb $w $l $nf $dn $g $s $b] }
            n { lassign $d k w l nf dn g s b; set cur [mos $chan sg13_hv_nmos $x1 $yb $w $l $nf $dn $g $s $b] }
            r { lassign $d k w L n a b; set cur [res $chan $x1 $yb $w $L $n $a $b] }
            c { lassign $d k w t b; set cur [cap $chan $x1 $yb $w $t $b] }
            g { set cur [expr {$cur + [lindex $d 1] - 2.0}] }
        }
        set cur [expr {$cur + ($::m ? 1.0 : 2.0)}]
    }
    return $cur
}

# The channel below a row: one Metal3 track per net, 1 um apart, from y0, in order of first use; each riser
# ends on its net's track through a via3 (the tracks themselves are drawn by wire, once the columns are set).
proc nets_of {devs} {
    set nets {}
    foreach d $devs {
        set idx [switch [lindex $d 0] { p - n {list 4 5 6 7} r {list 4 5} c {list 2 3} default {list} }]
        foreach k $idx { set n [lindex $d $k]; if {[lsearch $nets $n] < 0} { lappend nets $n } }
    }
    return $nets
}
# The high-impedance and signal nets take the tracks nearest the row, the first of ::near nearest: their
# risers are then the shortest and no other riser crosses their tracks.
set ::near {Y PA DA DB OUT D1A D1B OUTP OUTN INP INN ZA ZB TAIL T2}
proc channel {chan y0} {
    set nets {}
    foreach e $::esc($chan) { set n [lindex $e 0]; if {[lsearch $nets $n] < 0} { lappend nets $n } }
    foreach n [lreverse $::near] {
        set i [lsearch -exact $nets $n]
        if {$i >= 0} { set nets [concat [lreplace $nets $i $i] [list $n]] }
    }
    set k 0
    foreach n $nets {
        set ty [expr {$y0 + 0.5 + 1.0*$k}]
        set ::track($chan,$n) $ty
        set ::pins($chan,$n) {}
        foreach e $::esc($chan) {
            lassign $e nn x y
            if {$nn ne $n} continue
            lappend ::pins($chan,$n) $x
            rect metal4 [expr {$x-0.15}] [expr {$ty-0.15}] [expr {$x+0.15}] $y
            sq via3 $x $ty 0.3
        }
        incr k
    }
    set ::nets($chan) $nets
}

# Is x free for a Metal5 column of net n from y0 to y1 that lands on the tracks of the channels chs? Its via
# stacks keep 0.7 um from every riser there, 0.8 um from other columns, and it keeps off the capacitors.
proc freex {x n chs y0 y1} {
    foreach ch $chs {
        foreach e $::esc($ch) { lassign $e nn ex; if {abs($ex - $x) < 0.7} { return 0 } }
    }
    foreach c $::cols { lassign $c cx cy0 cy1; if {abs($cx - $x) < 0.8 && $cy1 > $y0 - 0.5 && $cy0 < $y1 + 0.5} { return 0 } }
    foreach k $::keepout { lassign $k a b c d; if {$x > $a - 0.25 && $x < $b + 0.25 && $y1 > $c && $y0 < $d} { return 0 } }
    return 1
}

# The block's wiring. A net in one channel only is a track between its risers. A net in several channels,
# or one of the block's ports (ext: its top end is wanted), gets a Metal5 column at the middle of its risers,
# stepped sideways to the nearest free place; its tracks run to the column and drop onto it through via3 and
# via4. The two nets of a pair (::pairs) get columns that are mirror images about x = 0. Ports' columns run
# up to the block's top (top), where the core's trunks take them; returns {net x}.
set ::pairs {D1A D1B OUTP OUTN INP INN NHA NHB NLA NLB ZA ZB}
proc track {ch n x0 x1} {
    set ty $::track($ch,$n)
    rect metal3 [expr {$x0-0.15}] [expr {$ty-0.15}] [expr {max($x1+0.15, $x0+0.45)}] [expr {$ty+0.15}]
}
proc drop {n xc} {
    lassign $::need($n) chs y0 y1
    lappend ::cols [list $xc $y0 $y1]
    foreach ch $chs {
        set p [concat $::pins($ch,$n) $xc]
        track $ch $n [tcl::mathfunc::min {*}$p] [tcl::mathfunc::max {*}$p]
        vstack $xc $::track($ch,$n) 3 5
    }
    rect metal5 [expr {$xc-0.2}] [expr {$y0-0.2}] [expr {$xc+0.2}] [expr {$y1+0.2}]
}
proc wire {chans ext top} {
    set ::cols {}
    array unset ::need
    set count [dict create]
    foreach ch $chans { foreach n $::nets($ch) { dict lappend count $n $ch } }
    dict for {n chs} $count {
        set xs {}
        foreach ch $chs { lappend xs {*}$::pins($ch,$n) }
        if {[llength $chs] < 2 && [lsearch $ext $n] < 0} {
            track [lindex $chs 0] $n [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
            continue
        }
        set ys [lmap ch $chs {set ::track($ch,$n)}]
        set y1 [expr {[lsearch $ext $n] >= 0 ? $top : [tcl::mathfunc::max {*}$ys]}]
        set xs [lsort -real $xs]
        set ::need($n) [list $chs [tcl::mathfunc::min {*}$ys] $y1 [lindex $xs [expr {[llength $xs] / 2}]]]
    }
    set ports {}
    # pairs first, then the rest in order of first use
    set order {}
    foreach {a b} $::pairs { if {[info exists ::need($a)] && [info exists ::need($b)]} { lappend order [list $a $b] } }
    foreach n [dict keys $count] {
        if {[info exists ::need($n)] && [lsearch -exact [concat {*}$order] $n] < 0} { lappend order [list $n] }
    }
    foreach grp $order {
        lassign $grp a b
        lassign $::need($a) chs y0 y1 xm
        if {$b ne ""} { lassign $::need($b) chsb y0b y1b }
        set xc ""
        for {set k 0} {$k < 4000 && $xc eq ""} {incr k} {
            # outward first
            set sd [expr {$xm < 0 ? -1.0 : 1.0}]
            foreach x [list [expr {$xm + $sd*0.1*$k}] [expr {$xm - $sd*0.1*$k}]] {
                if {$xc ne "" || ![freex $x $a $chs $y0 $y1]} continue
                if {$b ne "" && (abs($x) < 0.45 || ![freex [expr {-$x}] $b $chsb $y0b $y1b])} continue
                set xc $x
            }
        }
        if {$xc eq ""} { error "no room for the column of $a" }
        drop $a $xc
        if {[lsearch $ext $a] >= 0} { lappend ports $a $xc }
        if {$b ne ""} {
            drop $b [expr {-$xc}]
            if {[lsearch $ext $b] >= 0} { lappend ports $b [expr {-$xc}] }
        }
    }
    return $ports
}

# A block drawn in the current cell from its rows (bottom first), its origin at its lower left.
# Returns {ports top right}: ports as {net x}, the top of its columns and its right end.
proc block {name rows ext} {
    set y 0.0; set chans {}; set r 0; set xe 0.0
    set ::keepout {}
    foreach devs $rows {
        set ch $name.$r
        set yb [expr {$y + 0.5 + 1.0*[llength [nets_of $devs]] + 0.3}]
        set xe [expr {max($xe, [row $ch $yb $devs])}]
        channel $ch $y
        set y [expr {$::rowtop($ch) + 0.8}]
        lappend chans $ch
        incr r
    }
    set top [expr {$y + 1.0}]
    return [list [wire $chans $ext $top] $top $xe]
}

# ---- the blocks ----
# Device entries: p|n  w(one finger) l nf  drain gate source bulk;  r  w L segments  a b;  c  w  top bottom.
# Net names are the schematic's. Fingers stay within 10 um (12.5 um for the comparator's input pair) so that
# the rows, and the risers over them, stay short: a single-gate device of the schematic wider than that is
# drawn as 2 or 4 fingers of the same total W and L (LVS merges them).

# The comparator, pwmcmp (xschem/pwmcmp.sch). Bottom to top: NMOS bias, second-stage tail and the DA-DB
# clamp; the second stage and the output in one row, NMOS and PMOS side by side, so that its high-impedance
# nodes PA and Y (and OUT) stay within one channel, the B side the A side's mirror; PMOS bias and the tail
# between dummies; the input pair as ABBA, its dummies at the ends, the B half the A half's mirror; the rppd
# loads, hysteresis and clamp reference.
set cmp_rows {
    {
        {n 8 1 1 VBN VBN AVSS AVSS}
        {n 8 1 8 T2 VBN AVSS AVSS}
        {n 8 1 4 DA VCL DB AVSS}
        {n 4 1 1 VCL VCL VCS AVSS}
    } {
        {n 8 1.5 2 PA DA T2 AVSS}
        {p 4 1 1 PA PA AVDD AVDD}
        {p 4 1 1 Y PA AVDD AVDD m}
        {n 8 1.5 2 Y DB T2 AVSS m}
        {p 1 0.45 1 Y EN AVDD AVDD}
        {p 6 0.45 1 OUT Y AVDD AVDD}
        {n 1.5 0.45 1 OUT Y AVSS AVSS}
        {n 2 0.45 1 HS OUT AVSS AVSS}
    } {
        {p 8 2 1 IB IB AVDD AVDD}
        {p 1 0.45 1 IB EN AVDD AVDD}
        {p 8 2 1 VBN IB AVDD AVDD}
        {p 8 2 1 VCL IB AVDD AVDD}
        {p 16 2 1 AVDD AVDD AVDD AVDD}
        {p 16 2 8 TAIL IB AVDD AVDD}
        {p 16 2 1 AVDD AVDD AVDD AVDD m}
    } {
        {p 12.5 1 1 AVDD AVDD AVDD AVDD}
        {p 12.5 1 8 DA INP TAIL TAIL}
        {p 12.5 1 8 DB INN TAIL TAIL}
        {p 12.5 1 8 DB INN TAIL TAIL m}
        {p 12.5 1 8 DA INP TAIL TAIL m}
        {p 12.5 1 1 AVDD AVDD AVDD AVDD m}
    } {
        {r 2 134.4 4 DA HA}
        {r 2 57.6 2 HA AVSS}
        {r 1 66 2 HA HS}
        {r 2 183.6 5 DB AVSS m}
        {r 1 620 20 VCS AVSS}
    }
}

# The OTA, ota (xschem/ota.sch), each row's B side the mirror image of its A side about the core's axis.
# Bottom to top: NMOS reset switches, clamp mirrors and bias about the clamp tail and reference; the stage-1
# loads in the order FA CB FB CA (each side's sum, fixed plus CMFB half, has the same centroid) between
# dummies, stage 2 at the ends; PMOS stage-2 sources, CMFB pair, bias and tail between dummies; the input pair
# as an ABBA/BAAB quad over two rows, dummies at the ends; the clamp PMOS; Rz and the CM sense resistors;
# the Miller and sense capacitors, 8 um apart, where the port columns pass between them.
set ota_rows {
    {
        {n 2 0.45 1 OUTP RST INN AVSS}
        {n 8 1 2 D1A NLA AVSS AVSS}
        {n 1 1 1 NLA NLA AVSS AVSS}
        {n 12 4 1 NLA VBN AVSS AVSS}
        {n 10 1 2 NHA OUTP HT AVSS}
        {n 8 4 1 VCMFB VCMFB AVSS AVSS}
        {n 8 4 1 VBN VBN AVSS AVSS}
        {n 8 4 2 HT VBN AVSS AVSS}
        {n 10 1 2 AVDD VTH HT AVSS}
        {n 8 4 1 VBPL VBN AVSS AVSS}
        {n 8 4 1 CMB CMB AVSS AVSS m}
        {n 10 1 2 NHB OUTN HT AVSS m}
        {n 12 4 1 NLB VBN AVSS AVSS m}
        {n 1 1 1 NLB NLB AVSS AVSS m}
        {n 8 1 2 D1B NLB AVSS AVSS m}
        {n 2 0.45 1 OUTN RST INP AVSS m}
    } {
        {n 10 1 4 OUTP D1A AVSS AVSS}
        {n 8 4 2 AVSS AVSS AVSS AVSS}
        {n 8 4 2 D1A VBN AVSS AVSS}
        {n 8 4 2 D1B VCMFB AVSS AVSS}
        {n 8 4 2 D1B VBN AVSS AVSS m}
        {n 8 4 2 D1A VCMFB AVSS AVSS m}
        {n 8 4 2 AVSS AVSS AVSS AVSS m}
        {n 10 1 4 OUTN D1B AVSS AVSS m}
    } {
        {p 8 2 4 OUTP IB AVDD AVDD}
        {p 8 1 1 VCMFB VCMS TCM TCM}
        {p 2 2 1 IB IB AVDD AVDD}
        {p 8 2 1 AVDD AVDD AVDD AVDD}
        {p 8 2 8 TAIL VBPL AVDD AVDD}
        {p 8 2 1 AVDD AVDD AVDD AVDD m}
        {p 2 2 1 VBN IB AVDD AVDD m}
        {p 4 2 2 VBPL VBPL AVDD AVDD m}
        {p 8 2 2 TCM VBPL AVDD AVDD m}
        {p 8 1 1 CMB VCM TCM TCM m}
        {p 8 2 4 OUTN IB AVDD AVDD m}
    } {
        {p 10 2 2 AVDD AVDD AVDD AVDD}
        {p 10 2 2 D1A INP TAIL TAIL}
        {p 10 2 2 D1B INN TAIL TAIL}
        {p 10 2 2 D1B INN TAIL TAIL m}
        {p 10 2 2 D1A INP TAIL TAIL m}
        {p 10 2 2 AVDD AVDD AVDD AVDD m}
    } {
        {p 10 2 2 AVDD AVDD AVDD AVDD}
        {p 10 2 2 D1B INN TAIL TAIL}
        {p 10 2 2 D1A INP TAIL TAIL}
        {p 10 2 2 D1A INP TAIL TAIL m}
        {p 10 2 2 D1B INN TAIL TAIL m}
        {p 10 2 2 AVDD AVDD AVDD AVDD m}
    } {
        {p 6 2 2 NHA VBPL AVDD AVDD}
        {p 2 1 1 NHA NHA AVDD AVDD}
        {p 8 1 4 D1A NHA AVDD AVDD}
        {p 10 1 2 NLA OUTP LT AVDD}
        {p 8 2 2 LT VBPL AVDD AVDD}
        {p 10 1 2 AVSS VTL LT AVDD m}
        {p 10 1 2 NLB OUTN LT AVDD m}
        {p 8 1 4 D1B NHB AVDD AVDD m}
        {p 2 1 1 NHB NHB AVDD AVDD m}
        {p 6 2 2 NHB VBPL AVDD AVDD m}
    } {
        {r 1 10 1 ZA D1A}
        {r 0.5 385 11 OUTP VCMS}
        {r 0.5 385 11 OUTN VCMS m}
        {r 1 10 1 ZB D1B m}
    } {
        {c 37.4 OUTP ZA}
        {g 8}
        {c 18 OUTP VCMS}
        {g 8}
        {c 18 OUTN VCMS m}
        {g 8}
        {c 37.4 OUTN ZB m}
    }
}

proc extent {} { units internal; select top cell; return [lmap v [box values] {expr {$v / 200.0}}] }

# The comparator cell, drawn once and placed twice.
cellname create cmp
set ::cur cmp
load cmp
lassign [block cmp $cmp_rows {INP INN OUT IB EN AVDD AVSS}] cmp_ports cmp_top cmp_w
lassign [extent] cx0 cy0 cx1 cy1

# The core: the OTA about x = 0, comparator A to its left and B, its mirror image, to its right, 20 um clear.
cellname create core
set ::cur core
load core
lassign [block ota $ota_rows {INP INN OUTP OUTN VCM VTH VTL IB RST AVDD AVSS}] ota_ports ota_top ota_w
lassign [extent] ox0 oy0 ox1 oy1
set h [expr {max(-$ox0, $ox1) + 20.0}]
set xa [expr {-$h - $cx1}]
set xb [expr {$h + $cx1}]
place cmp $xa 0.0
place cmp $xb 0.0 h

# The port trunks on Metal4 along the top, 1 um apart; each block's port columns rise on Metal5 to their
# trunk. Which core net each block port is on is given at each rise.
set ports {INP INN OUTP OUTN TRI PWMA PWMB VCM VTH VTL IB_OTA IB_CMPA IB_CMPB RST EN AVDD AVSS}
set ytop [expr {max($ota_top, $cmp_top) + 1.0}]
set k 0
foreach p $ports { set ty($p) [expr {$ytop + 0.5 + 1.0*$k}]; set tx($p) {}; incr k }
proc rise {x y0 net} {
    global ty tx
    rect metal5 [expr {$x-0.2}] $y0 [expr {$x+0.2}] [expr {$ty($net)+0.2}]
    vstack $x $ty($net) 4 5
    lappend tx($net) $x
}
foreach {n x} $ota_ports { rise $x $ota_top [dict get {INP INP INN INN OUTP OUTP OUTN OUTN VCM VCM VTH VTH VTL VTL IB IB_OTA RST RST AVDD AVDD AVSS AVSS} $n] }
foreach {n x} $cmp_ports {
    rise [expr {$xa + $x}] $cmp_top [dict get {INP TRI INN OUTP OUT PWMA IB IB_CMPA EN EN AVDD AVDD AVSS AVSS} $n]
    rise [expr {$xb - $x}] $cmp_top [dict get {INP TRI INN OUTN OUT PWMB IB IB_CMPB EN EN AVDD AVDD AVSS AVSS} $n]
}
# each trunk spans its risers and no further, so that the two legs' ports (PWMA, PWMB; IB_CMPA, IB_CMPB)
# carry the same wire; the label sits at its left end
foreach p $ports {
    set y $ty($p)
    set xs [lsort -real $tx($p)]
    set x0 [expr {[lindex $xs 0] - 0.25}]
    set x1 [expr {max([lindex $xs end], [lindex $xs 0] + 1.0) + 0.25}]
    rect metal4 $x0 [expr {$y-0.25}] $x1 [expr {$y+0.25}]
    units internal
    box values [i $x0] [i [expr {$y-0.25}]] [i [expr {$x0+0.5}]] [i [expr {$y+0.25}]]
    label $p c metal4
    port make
}

units internal
select top cell
puts "core bbox (um): [lmap v [box values] {expr {$v/200.0}}]"
save cmp
save core
# the GDS as Magic writes it; layout/extblock.py adds the rppd's EXTBlock, which Magic leaves out
gds write core.magic.gds
quit -noprompt
