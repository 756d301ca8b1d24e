# core: the loop-filter OTA and the two PWM comparators, drawn for IHP SG13G2 in Magic.
# Run from the project's root in batch:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# It writes build/layout/core.mag and the device cells beside it, and nothing in the source tree.
#
# Floorplan: three columns side by side, comparator A | OTA | comparator B, comparator B the mirror image of
# comparator A about the core's vertical axis (device order and its wiring column reversed), so that the two
# legs see the same wiring. Each column is a stack of device rows; above every row runs a wiring channel.
# Wiring plan, the same for every device: the kit's generator draws the device with its own guard ring (wells
# and substrate tied inside, bulk on the ring); below the device its drain and source fingers are strapped on
# Metal3, its gate on Metal3 across the top; each terminal rises on Metal4 to a Metal3 track of its net in the
# channel above the row. A net that leaves its channel runs on a Metal4 column at the column's inner side
# (the wiring column), and the core's ports run on Metal5 trunks along the top, where they are labelled.
# Device sizes are the schematic's: the generator's w is one finger's, so w = W/ng with nf = ng.

set out build/layout
file mkdir $out
cd $out
set out .
drc off
cellname create core
load core
box values 0 0 0 0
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

# Via stack from metal level a to level b (1..5) at (x, y): one cut per level, 0.5 um metal pads.
# Cut areas of 0.3 um leave the 0.05 um end enclosure on every side.
proc vstack {x y a b} {
    set mets {- metal1 metal2 metal3 metal4 metal5}
    for {set k $a} {$k <= $b} {incr k} { sq [lindex $mets $k] $x $y 0.5 }
    for {set k $a} {$k < $b} {incr k} { sq via$k $x $y 0.3 }
}

# ---- device cells from the kit's generators, and their geometry read back from the written cell ----
set ::cells {}
proc gen {kind args} {
    set name [magic::gencell_makecell sg13g2::$kind {*}$args]
    if {[lsearch $::cells $name] < 0} {
        lappend ::cells $name
        load $name
        save $name
        load core
    }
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
proc place {cell x y} {
    units internal
    box values 0 0 0 0
    getcell $cell child 0 0 parent [i $x] [i $y]
    load core
}

# ---- the wiring record: every escape (net, x, y from which a Metal4 riser starts) per channel ----
# ::esc($chan) is a list of {net x y}; the channel's tracks are drawn once its rows are placed.
proc escape {chan net x y} { lappend ::esc($chan) [list $net $x $y] }

# A MOS unit: the kit's device with its own guard ring, gate contacts at both ends joined in Metal1 (which keeps
# the ring 0.4 um off the gate ends, pSD.i1/j1), its fingers strapped below it on Metal3 (drains lowest, then
# sources), the gate on a Metal3 bar along the top, the ring tied through a via stack at its left side.
# The fingers' Metal2 stops 0.3 um short of the top gate bar (M2.b). Its left ring edge sits at x; yb is the
# row's base. Returns the ring's right edge.
# nets: drain gate source bulk. Even diffusion stripes are drains, odd ones sources.
proc mosgen {kind w l nf} {
    # the ring stands 0.4 um further off the gate contacts than the generator's minimum (0.22 um), room for via1
    return [gen $kind w $w l $l nf $nf guard 1 set_y_to_guard 0.62 topc 1 botc 1 conn_gates 1 full_metal 1 \
                viasrc 0 viadrn 0 viagate 0]
}
proc mos {chan kind x yb w l nf d g s b} {
    set c [mosgen $kind $w $l $nf]
    lassign [fixed_bbox $c] fx0 fy0 fx1 fy1
    set ro [expr {-$fx0 + 0.08}]                 ;# ring outer half-width
    set ry [expr {-$fy0 + 0.08}]
    set cx [expr {$x + $ro}]
    set cy [expr {$yb + 2.0 + $ry}]              ;# 2 um strap zone below the ring
    place $c $cx $cy
    set dc [expr {$kind eq "sg13_hv_pmos" ? "hvpdiffc" : "hvndiffc"}]
    set stripes [lsort -real -index 0 [rects $c $dc]]
    set xl $x; set xr [expr {$x + 2*$ro}]
    # straps: D bar [yb+0.2, yb+0.7], S bar [yb+1.0, yb+1.5], both across the device
    rect metal3 $xl [expr {$yb+0.2}] $xr [expr {$yb+0.7}]
    rect metal3 $xl [expr {$yb+1.0}] $xr [expr {$yb+1.5}]
    set k 0
    foreach st $stripes {
        lassign $st a y0 a2 y1
        set sx [expr {$cx + ($a + $a2)/2.0}]
        set ylo [expr {$cy + $y0}]; set yhi [expr {$cy + $y1 - 0.3}]
        rect via1 [expr {$sx-0.1}] [expr {$ylo+0.05}] [expr {$sx+0.1}] $yhi
        set ybar [expr {$k % 2 == 0 ? $yb + 0.2 : $yb + 1.0}]
        rect metal2 [expr {$sx-0.1}] [expr {$ybar+0.05}] [expr {$sx+0.1}] [expr {$yhi+0.05}]
        rect via2 [expr {$sx-0.1}] [expr {$ybar+0.1}] [expr {$sx+0.1}] [expr {$ybar+0.4}]
        incr k
    }
    # gate: via1 and via2 on the top gate bar over the first finger, Metal3 bar across the device
    set pcs [lsort -real -index 1 [rects $c polycont]]
    lassign [lindex $pcs end] a y0 a2 y1
    set top [expr {$y0}]
    set pc [lindex [lsort -real -index 0 [lmap r $pcs {if {[lindex $r 1] == $top} {set r} else continue}]] 0]
    lassign $pc a y0 a2 y1
    set gx [expr {$cx + ($a + $a2)/2.0}]
    set gy [expr {$cy + ($y0 + $y1)/2.0}]
    # the gate's Metal1 grows up into the room left below the ring, for via1's enclosure
    rect metal1 [expr {$gx-0.2}] [expr {$gy-0.1}] [expr {$gx+0.2}] [expr {$gy+0.35}]
    set gy [expr {$gy + 0.12}]
    sq via1 $gx $gy 0.2
    rect metal2 [expr {$gx-0.4}] [expr {$gy-0.1}] [expr {$gx+0.4}] [expr {$gy+0.1}]
    sq via2 $gx $gy 0.2
    rect metal3 $xl [expr {$gy-0.2}] $xr [expr {$gy+0.2}]
    # bulk: Metal1 tab off the ring's left side, stacked up to Metal4
    set by $cy
    rect metal1 [expr {$xl-0.85}] [expr {$by-0.25}] [expr {$xl+0.16}] [expr {$by+0.25}]
    vstack [expr {$xl-0.6}] $by 1 4
    # risers 0.7 um apart: gate, source, drain over the device, bulk at its left
    set xg [expr {$xl+0.35}]; set xs [expr {$xl+1.05}]; set xd [expr {$xl+1.75}]
    vstack $xg $gy 3 4
    vstack $xs [expr {$yb+1.25}] 3 4
    vstack $xd [expr {$yb+0.45}] 3 4
    escape $chan $g $xg $gy
    escape $chan $s $xs [expr {$yb+1.25}]
    escape $chan $d $xd [expr {$yb+0.45}]
    escape $chan $b [expr {$xl-0.6}] $by
    set ::rowtop($chan) [expr {max($::rowtop($chan), $cy + $ry + 0.7)}]
    return $xr
}

# An rppd resistor of total length L as n straight series segments side by side, joined head to head on
# Metal2 (the chain runs up the first segment, down the second, ...). Returns the right edge.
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
    for {set k 0} {$k < $n} {incr k} {
        set sx [expr {$x + 0.5 + $w/2.0 + $k*$pitch}]
        place $c $sx $cy
        if {$k > 0} {
            set hy [expr {$cy + (($k % 2) ? $ht : $hb)}]
            rect metal2 [expr {$sx - $pitch}] [expr {$hy-0.15}] $sx [expr {$hy+0.15}]
        }
    }
    set x0 [expr {$x + 0.5 + $w/2.0}]
    set xe [expr {$x0 + ($n-1)*$pitch}]
    set ye [expr {$cy + (($n % 2) ? $ht : $hb)}]
    # the far end steps 0.9 um right on Metal2 before it rises, clear of the first segment's riser
    set xf [expr {$xe + $w/2.0 + 0.9}]
    rect metal2 $xe [expr {$ye-0.15}] $xf [expr {$ye+0.15}]
    vstack $x0 [expr {$cy+$hb}] 2 4
    vstack $xf $ye 2 4
    escape $chan $a $x0 [expr {$cy+$hb}]
    escape $chan $bnet $xf $ye
    set ::rowtop($chan) [expr {max($::rowtop($chan), $cy + $ht + 0.5)}]
    return [expr {$xf + 0.5}]
}

# A MIM capacitor: top plate (TopMetal1) and bottom plate (Metal5) both brought out at the top edge.
# nets: top plate first, as the schematic's.
proc cap {chan x yb w top bot} {
    set c [gen cap_cmim w $w l $w]
    lassign [fixed_bbox $c] fx0 fy0 fx1 fy1
    set cx [expr {$x - $fx0}]; set cy [expr {$yb + 0.5 - $fy0}]
    place $c $cx $cy
    set yt [expr {$cy + $fy1}]; set xl $x
    # bottom plate: Metal5 tab up, via4 to the riser
    rect metal5 [expr {$xl+1.0}] [expr {$yt-0.5}] [expr {$xl+1.6}] [expr {$yt+1.3}]
    vstack [expr {$xl+1.3}] [expr {$yt+0.9}] 4 5
    # top plate: TopMetal1 tab up over the plate's edge onto a Metal5 island
    rect metal6 [expr {$xl+3.0}] [expr {$yt-3.0}] [expr {$xl+5.0}] [expr {$yt+4.0}]
    rect metal5 [expr {$xl+3.0}] [expr {$yt+1.5}] [expr {$xl+5.0}] [expr {$yt+4.0}]
    rect via5 [expr {$xl+3.4}] [expr {$yt+2.8}] [expr {$xl+4.6}] [expr {$yt+3.6}]
    vstack [expr {$xl+4.0}] [expr {$yt+2.0}] 4 5
    escape $chan $bot [expr {$xl+1.3}] [expr {$yt+0.9}]
    escape $chan $top [expr {$xl+4.0}] [expr {$yt+2.0}]
    set ::rowtop($chan) [expr {max($::rowtop($chan), $yt + 4.0)}]
    return [expr {$x + $fx1 - $fx0}]
}

# ---- rows and channels ----
# A row is a list of device entries; row draws them left to right from x (or right to left, mirrored),
# returns the row's right (left) end. Gap between devices: 2 um beyond the 1 um bulk tab, which keeps
# the PMOS wells 1.6 um apart.
proc row {chan x yb mirror devs} {
    set ::rowtop($chan) $yb
    set ::esc($chan) {}
    if {$mirror} {
        # the mirror image: the same devices in reverse order, ending at x
        set tot 0.0
        foreach d $devs { set tot [expr {$tot + [devwidth $d] + 3.0}] }
        set cur [expr {$x - $tot}]
        foreach d [lreverse $devs] { set cur [expr {[draw $chan [expr {$cur + 1.0}] $yb $d] + 2.0}] }
        return [expr {$x - $tot}]
    }
    set cur $x
    foreach d $devs { set cur [expr {[draw $chan [expr {$cur + 1.0}] $yb $d] + 2.0}] }
    return $cur
}
proc draw {chan x yb d} {
    set kind [lindex $d 0]
    switch $kind {
        p  { lassign $d k w l nf dn g s b; return [mos $chan sg13_hv_pmos $x $yb $w $l $nf $dn $g $s $b] }
        n  { lassign $d k w l nf dn g s b; return [mos $chan sg13_hv_nmos $x $yb $w $l $nf $dn $g $s $b] }
        r  { lassign $d k w L n a b; return [res $chan $x $yb $w $L $n $a $b] }
        c  { lassign $d k w t b; return [cap $chan $x $yb $w $t $b] }
    }
}
# the drawn width of a device entry (ring, resistor chain or capacitor), without its left tab
proc devwidth {d} {
    set kind [lindex $d 0]
    switch $kind {
        p - n {
            lassign $d k w l nf
            set c [mosgen [expr {$kind eq "p" ? "sg13_hv_pmos" : "sg13_hv_nmos"}] $w $l $nf]
            lassign [fixed_bbox $c] fx0 fy0 fx1 fy1
            return [expr {$fx1 - $fx0 + 0.16}]
        }
        r { lassign $d k w L n; return [expr {1.4 + $w + ($n-1)*($w+1.6) + $w/2.0}] }
        c { lassign $d k w; return [expr {$w + 1.2}] }
    }
}

# The channel above a row: one Metal3 track per net, in order of first use; each riser ends on its net's
# track through a via3. Returns the y where the next row may start.
proc channel {chan} {
    set y0 [expr {$::rowtop($chan) + 0.8}]
    set nets {}
    foreach e $::esc($chan) { set n [lindex $e 0]; if {[lsearch $nets $n] < 0} { lappend nets $n } }
    set k 0
    foreach n $nets {
        set ty [expr {$y0 + 0.35 + 0.7*$k}]
        set ::track($chan,$n) $ty
        set xs {}
        foreach e $::esc($chan) {
            lassign $e nn x y
            if {$nn ne $n} continue
            lappend xs $x
            rect metal4 [expr {$x-0.15}] $y [expr {$x+0.15}] [expr {$ty+0.15}]
            sq via3 $x $ty 0.3
        }
        set ::span($chan,$n) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        incr k
    }
    set ::nets($chan) $nets
    return [expr {$y0 + 0.35 + 0.7*$k + 0.6}]
}

# The wiring column of a block: every net that is in more than one of its channels, or is a port of the
# core (ext), gets a Metal4 column; its tracks run to the column. Columns grow away from the rows (left
# for a mirrored block). Returns {net x} pairs and the column's outer edge.
proc column {chans x mirror ext} {
    set count [dict create]
    foreach ch $chans { foreach n $::nets($ch) { dict incr count $n } }
    set cols {}
    set k 0
    dict for {n cnt} $count {
        if {$cnt < 2 && ![dict exists $ext $n]} continue
        set cxp [expr {$mirror ? $x - 0.5 - 0.8*$k : $x + 0.5 + 0.8*$k}]
        set ylo 1e9; set yhi -1e9
        foreach ch $chans {
            if {![info exists ::track($ch,$n)]} continue
            set ty $::track($ch,$n)
            lassign $::span($ch,$n) a b
            if {$mirror} { rect metal3 [expr {$cxp-0.2}] [expr {$ty-0.15}] [expr {$b+0.15}] [expr {$ty+0.15}]
            } else { rect metal3 [expr {$a-0.15}] [expr {$ty-0.15}] [expr {$cxp+0.2}] [expr {$ty+0.15}] }
            sq via3 $cxp $ty 0.3
            set ylo [expr {min($ylo, $ty)}]; set yhi [expr {max($yhi, $ty)}]
        }
        if {[dict exists $ext $n]} { set yhi [dict get $ext $n]; if {$ylo > $yhi} { set ylo $yhi } }
        rect metal4 [expr {$cxp-0.2}] [expr {$ylo-0.2}] [expr {$cxp+0.2}] [expr {$yhi+0.2}]
        lappend cols $n $cxp
        incr k
    }
    # single-channel nets: the track alone
    foreach ch $chans {
        foreach n $::nets($ch) {
            if {[dict exists $cols $n]} continue
            lassign $::span($ch,$n) a b
            set ty $::track($ch,$n)
            rect metal3 [expr {$a-0.15}] [expr {$ty-0.15}] [expr {$b+0.15}] [expr {$ty+0.15}]
        }
    }
    return [list $cols [expr {$mirror ? $x - 0.8*$k - 0.5 : $x + 0.8*$k + 0.5}]]
}

# ---- blocks ----
# Device entries: p|n  w(one finger) l nf  drain gate source bulk;  r  w L segments  a b;  c  w  top bottom.
# Net names are the schematic's; a block's ports are renamed to the core's nets by its map.
proc block {name x mirror rows map} {
    set yb 0.0; set chans {}; set r 0; set xe $x
    foreach devs $rows {
        set ch $name.$r
        set dd {}
        foreach d $devs {
            set idx [switch [lindex $d 0] { p - n {list 4 5 6 7} r {list 4 5} c {list 2 3} }]
            foreach k $idx {
                set n [lindex $d $k]
                lset d $k [expr {[dict exists $map $n] ? [dict get $map $n] : "$name/$n"}]
            }
            lappend dd $d
        }
        set e [row $ch $x $yb $mirror $dd]
        set xe [expr {$mirror ? min($xe, $e) : max($xe, $e)}]
        set yb [channel $ch]
        lappend chans $ch
        incr r
    }
    return [list $chans $xe $yb]
}

# The comparator, pwmcmp (xschem/pwmcmp.sch). Bottom to top: NMOS second stage and output, PMOS bias and
# tail with dummies, the input pair as ABBA (its dummies at the ends), the rppd loads, hysteresis and clamp.
set cmp_rows {
    {
        {n 8 1 1 VBN VBN AVSS AVSS}
        {n 8 1 8 T2 VBN AVSS AVSS}
        {n 16 1.5 1 PA DA T2 AVSS}
        {n 16 1.5 1 Y DB T2 AVSS}
        {n 4 1 1 VCL VCL VCS AVSS}
        {n 32 1 1 DA VCL DB AVSS}
        {n 1.5 0.45 1 OUT Y AVSS AVSS}
        {n 2 0.45 1 HS OUT AVSS AVSS}
    } {
        {p 8 2 1 IB IB AVDD AVDD}
        {p 1 0.45 1 IB EN AVDD AVDD}
        {p 8 2 1 VBN IB AVDD AVDD}
        {p 8 2 1 VCL IB AVDD AVDD}
        {p 16 2 1 AVDD AVDD AVDD AVDD}
        {p 16 2 8 TAIL IB AVDD AVDD}
        {p 16 2 1 AVDD AVDD AVDD AVDD}
        {p 4 1 1 PA PA AVDD AVDD}
        {p 4 1 1 Y PA AVDD AVDD}
        {p 1 0.45 1 Y EN AVDD AVDD}
        {p 6 0.45 1 OUT Y AVDD AVDD}
    } {
        {p 12.5 1 1 AVDD AVDD AVDD AVDD}
        {p 12.5 1 8 DA INP TAIL TAIL}
        {p 12.5 1 8 DB INN TAIL TAIL}
        {p 12.5 1 8 DB INN TAIL TAIL}
        {p 12.5 1 8 DA INP TAIL TAIL}
        {p 12.5 1 1 AVDD AVDD AVDD AVDD}
    } {
        {r 2 134.4 4 DA HA}
        {r 2 57.6 2 HA AVSS}
        {r 2 183.6 5 DB AVSS}
        {r 1 66 2 HA HS}
        {r 1 620 20 VCS AVSS}
    }
}

# The OTA, ota (xschem/ota.sch). Bottom to top: NMOS bias, clamps, CMFB diodes and reset switches; the
# stage-1 loads (fixed FA FB in the middle, CMFB CA CB outside, so that each side's sum has the same centroid)
# with dummies, and stage 2; PMOS bias, tail with dummies, CMFB and stage-2 sources; the input pair as an
# ABBA/BAAB quad over two rows with dummies at the ends; the clamp PMOS; Rz and the CM sense resistors;
# the Miller and sense capacitors.
set ota_rows {
    {
        {n 8 4 1 VBN VBN AVSS AVSS}
        {n 8 4 1 VBPL VBN AVSS AVSS}
        {n 16 4 1 HT VBN AVSS AVSS}
        {n 20 1 1 AVDD VTH HT AVSS}
        {n 20 1 1 NHA OUTP HT AVSS}
        {n 20 1 1 NHB OUTN HT AVSS}
        {n 12 4 1 NLA VBN AVSS AVSS}
        {n 12 4 1 NLB VBN AVSS AVSS}
        {n 1 1 1 NLA NLA AVSS AVSS}
        {n 1 1 1 NLB NLB AVSS AVSS}
        {n 8 1 2 D1A NLA AVSS AVSS}
        {n 8 1 2 D1B NLB AVSS AVSS}
        {n 8 4 1 VCMFB VCMFB AVSS AVSS}
        {n 8 4 1 CMB CMB AVSS AVSS}
        {n 2 0.45 1 OUTP RST INN AVSS}
        {n 2 0.45 1 OUTN RST INP AVSS}
    } {
        {n 16 4 1 AVSS AVSS AVSS AVSS}
        {n 16 4 1 D1B VCMFB AVSS AVSS}
        {n 16 4 1 D1A VBN AVSS AVSS}
        {n 16 4 1 D1B VBN AVSS AVSS}
        {n 16 4 1 D1A VCMFB AVSS AVSS}
        {n 16 4 1 AVSS AVSS AVSS AVSS}
        {n 10 1 4 OUTP D1A AVSS AVSS}
        {n 10 1 4 OUTN D1B AVSS AVSS}
    } {
        {p 2 2 1 IB IB AVDD AVDD}
        {p 2 2 1 VBN IB AVDD AVDD}
        {p 4 2 2 VBPL VBPL AVDD AVDD}
        {p 8 2 1 AVDD AVDD AVDD AVDD}
        {p 8 2 8 TAIL VBPL AVDD AVDD}
        {p 8 2 1 AVDD AVDD AVDD AVDD}
        {p 8 2 2 TCM VBPL AVDD AVDD}
        {p 8 1 1 VCMFB VCMS TCM TCM}
        {p 8 1 1 CMB VCM TCM TCM}
        {p 8 2 4 OUTP IB AVDD AVDD}
        {p 8 2 4 OUTN IB AVDD AVDD}
    } {
        {p 10 2 2 AVDD AVDD AVDD AVDD}
        {p 10 2 2 D1A INP TAIL TAIL}
        {p 10 2 2 D1B INN TAIL TAIL}
        {p 10 2 2 D1B INN TAIL TAIL}
        {p 10 2 2 D1A INP TAIL TAIL}
        {p 10 2 2 AVDD AVDD AVDD AVDD}
    } {
        {p 10 2 2 AVDD AVDD AVDD AVDD}
        {p 10 2 2 D1B INN TAIL TAIL}
        {p 10 2 2 D1A INP TAIL TAIL}
        {p 10 2 2 D1A INP TAIL TAIL}
        {p 10 2 2 D1B INN TAIL TAIL}
        {p 10 2 2 AVDD AVDD AVDD AVDD}
    } {
        {p 6 2 2 NHA VBPL AVDD AVDD}
        {p 6 2 2 NHB VBPL AVDD AVDD}
        {p 2 1 1 NHA NHA AVDD AVDD}
        {p 2 1 1 NHB NHB AVDD AVDD}
        {p 8 1 4 D1A NHA AVDD AVDD}
        {p 8 1 4 D1B NHB AVDD AVDD}
        {p 8 2 2 LT VBPL AVDD AVDD}
        {p 20 1 1 AVSS VTL LT AVDD}
        {p 20 1 1 NLA OUTP LT AVDD}
        {p 20 1 1 NLB OUTN LT AVDD}
    } {
        {r 1 10 1 ZA D1A}
        {r 1 10 1 ZB D1B}
        {r 0.5 385 11 OUTP VCMS}
        {r 0.5 385 11 OUTN VCMS}
    } {
        {c 37.4 OUTP ZA}
        {c 18 OUTP VCMS}
        {c 18 OUTN VCMS}
        {c 37.4 OUTN ZB}
    }
}

set ports {INP INN OUTP OUTN TRI PWMA PWMB VCM VTH VTL IB_OTA IB_CMPA IB_CMPB RST EN AVDD AVSS}
set mapa {INP TRI INN OUTP OUT PWMA IB IB_CMPA EN EN AVDD AVDD AVSS AVSS}
set mapb {INP TRI INN OUTN OUT PWMB IB IB_CMPB EN EN AVDD AVDD AVSS AVSS}
set mapo {INP INP INN INN OUTP OUTP OUTN OUTN VCM VCM VTH VTH VTL VTL IB IB_OTA RST RST AVDD AVDD AVSS AVSS}

# comparator A at the left edge, its wiring column at its right; then the OTA with its column at its right;
# comparator B, its mirror, with its column at its left.
lassign [block cmpa 0.0 0 $cmp_rows $mapa] cha xa ya
set wa $xa
lassign [block ota [expr {$xa + 40.0}] 0 $ota_rows $mapo] cho xo yo
set xb [expr {$xo + 40.0 + 40.0 + $wa}]
lassign [block cmpb $xb 1 $cmp_rows $mapb] chb xbl yb

# the port trunks on Metal5 along the top, one per port, 1 um apart
set ytop [expr {max($ya, $yo, $yb) + 1.0}]
set ext [dict create]
set k 0
foreach p $ports { dict set ext $p [expr {$ytop + 0.5 + 1.0*$k}]; incr k }
proc trunks {cols ext} {
    foreach {n x} $cols {
        if {![dict exists $ext $n]} continue
        set y [dict get $ext $n]
        vstack $x $y 4 5
        lappend ::tx($n) $x
    }
}
lassign [column $cha $xa 0 $ext] cola ea
lassign [column $cho $xo 0 $ext] colo eo
lassign [column $chb $xbl 1 $ext] colb eb
trunks $cola $ext
trunks $colo $ext
trunks $colb $ext

# each trunk runs from the core's left edge (where its label sits) to its last column
set xl [expr {-2.0}]
foreach p $ports {
    set y [dict get $ext $p]
    set xs [lsort -real $::tx($p)]
    rect metal5 $xl [expr {$y-0.25}] [expr {[lindex $xs end]+0.25}] [expr {$y+0.25}]
    units internal
    box values [i $xl] [i [expr {$y-0.25}]] [i [expr {$xl+0.5}]] [i [expr {$y+0.25}]]
    label $p c metal5
    port make
}

units internal
select top cell
puts "core bbox (um): [lmap v [box values] {expr {$v/200.0}}]"
save core
# the GDS as Magic writes it; layout/extblock.py adds the rppd's EXTBlock, which Magic leaves out
gds write core.magic.gds
quit -noprompt
