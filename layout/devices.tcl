# Drawing procedures for the filter's cells (Magic, IHP SG13G2)
#
# Lengths in um, snapped to the 5 nm grid. Stacks are vertical diffusion strips crossed by
# horizontal gates; current flows up the strip.

namespace eval np {
    # rules of the kit's deck used below
    variable cnt 0.16         ;# contact (Cnt.a)
    variable cnt_enc 0.07     ;# diffusion and poly around a contact (Cnt.c, Cnt.d)
    variable cnt_gate 0.11    ;# contact to gate (Cnt.f)
    variable poly_sp 0.18     ;# poly space (Gat.b)
    variable endcap 0.18      ;# gate end cap (Gat.c)
    variable diff_sp 0.21     ;# diffusion space (Act.b)
    variable pad 0.31         ;# square metal1 pad of at least 0.09 um2 (M1.d)
    variable m2pad 0.38       ;# square metal2 pad of at least 0.144 um2 (M2.d)
}

proc np::snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc np::rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# wire from (x1,y1) to (x2,y2), square ends, width w
proc np::wire {layer x1 y1 x2 y2 {w 0.2}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] \
        [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
}

# via1 and via2 with their metal pads, centred on (x,y)
proc np::via1 {x y} {
    variable pad
    variable m2pad
    rect metal1 [expr {$x - $pad/2}] [expr {$y - $pad/2}] [expr {$x + $pad/2}] [expr {$y + $pad/2}]
    rect metal2 [expr {$x - $m2pad/2}] [expr {$y - $m2pad/2}] [expr {$x + $m2pad/2}] [expr {$y + $m2pad/2}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# via2 to via4 between metal n and n+1, with square pads
proc np::via {n x y} {
    variable m2pad
    set h [expr {$m2pad/2}]
    rect metal$n [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect metal[expr {$n + 1}] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc np::via2 {x y} { via 2 $x $y }

# stacked vias from metal `from` up to metal `to` (at most 6: TopVia1 onto TopMetal1)
proc np::vstack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {
        if {$n == 1} {
            via1 $x $y
        } elseif {$n < 5} {
            via $n $x $y
        } else {
            # TopVia1: 0.42 cut in 0.1 of metal5, TopMetal1 pad of its minimum width
            rect metal5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
            rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
            rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        }
    }
}

# poly contact with its poly pad and a narrow, tall metal1 pad, centred on (x,y)
proc np::pcont {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal1 [expr {$x - 0.105}] [expr {$y - 0.225}] [expr {$x + 0.105}] [expr {$y + 0.225}]
    rect polycont [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# Series stack: vertical strips of width w, each crossed by the same n gates of length l,
# contacts only at the two ends of each strip. Lower left corner of the first strip at (x,y).
#   -strips k -gap g   k strips side by side, g apart (or -offsets {x0 x1 ..}: their left edges
#                      from x, for strips placed to match another row)
#   -spine left|right|both|none   poly spine joining the gates beside the strips, with a
#                      poly contact at its middle, or at -gatey Y
#   -type nmos|pmos -stub s       metal1 stubs out of both ends, s long
# Returns a dict: xs (x centres of the strips), wc (strip width at the contacts), bot and top
# (y of the ends of the metal1 stubs), ybot and ytop (diffusion ends), g0 and gt (first gate's
# bottom, last gate's top), gate (list of {x y} of the poly contacts), xl and xr (poly extent).
proc np::stack {x y n w l args} {
    variable cnt
    variable cnt_enc
    variable cnt_gate
    variable poly_sp
    variable endcap
    set o [dict merge {-type nmos -strips 1 -gap 0.21 -offsets {} -spine left -stub 0.3 -gatey mid} $args]
    set type [dict get $o -type]
    set diff [expr {$type eq "nmos" ? "ndiff" : "pdiff"}]
    set diffc [expr {$type eq "nmos" ? "ndiffc" : "pdiffc"}]
    set stub [dict get $o -stub]
    # a narrow strip widens to hold its contacts
    set wc [expr {max($w, $cnt + 2*$cnt_enc)}]
    set offs [dict get $o -offsets]
    if {$offs eq {}} {
        for {set i 0} {$i < [dict get $o -strips]} {incr i} {
            lappend offs [expr {$i*($wc + [dict get $o -gap])}]
        }
    }
    # a widened end keeps 0.07 um of diffusion round its contact and 0.07 um from the gate
    set cg [expr {$wc > $w ? 2*$cnt_enc : $cnt_gate}]
    set ends [expr {$cnt_enc + $cnt + $cg}]
    set g0 [expr {$y + $ends}]
    set gt [expr {$g0 + $n*$l + ($n - 1)*$poly_sp}]
    set ytop [expr {$gt + $ends}]
    set xs {}
    foreach off $offs {
        set xc [expr {$x + $off + $wc/2.0}]
        lappend xs $xc
        # strip, widened ends, contacts, metal1 stubs
        rect $diff [expr {$xc - $w/2.0}] $y [expr {$xc + $w/2.0}] $ytop
        rect $diff [expr {$xc - $wc/2.0}] $y [expr {$xc + $wc/2.0}] [expr {$g0 - $cg + $cnt_enc}]
        rect $diff [expr {$xc - $wc/2.0}] [expr {$gt + $cg - $cnt_enc}] [expr {$xc + $wc/2.0}] $ytop
        set cx1 [expr {$xc - $wc/2.0 + $cnt_enc}]
        set cx2 [expr {$xc + $wc/2.0 - $cnt_enc}]
        rect $diffc $cx1 [expr {$y + $cnt_enc}] $cx2 [expr {$y + $cnt_enc + $cnt}]
        rect $diffc $cx1 [expr {$ytop - $cnt_enc - $cnt}] $cx2 [expr {$ytop - $cnt_enc}]
        rect metal1 $cx1 [expr {$y + $cnt_enc - $stub}] $cx2 [expr {$y + $cnt_enc + $cnt + 0.05}]
        rect metal1 $cx1 [expr {$ytop - $cnt_enc - $cnt - 0.05}] $cx2 [expr {$ytop - $cnt_enc + $stub}]
    }
    # gates across every strip
    set xl [expr {[lindex $xs 0] - $w/2.0 - $endcap}]
    set xr [expr {[lindex $xs end] + $w/2.0 + $endcap}]
    set spine [dict get $o -spine]
    if {$spine in {left both}} { set xl [expr {$xl - 0.3}] }
    if {$spine in {right both}} { set xr [expr {$xr + 0.3}] }
    for {set i 0} {$i < $n} {incr i} {
        set gy [expr {$g0 + $i*($l + $poly_sp)}]
        rect poly $xl $gy $xr [expr {$gy + $l}]
    }
    set gy [expr {[dict get $o -gatey] eq "mid" ? ($g0 + $gt)/2.0 : [dict get $o -gatey]}]
    set sxs {}
    if {$spine in {left both}} { lappend sxs [expr {$xl + 0.15}] }
    if {$spine in {right both}} { lappend sxs [expr {$xr - 0.15}] }
    set gate {}
    foreach sx $sxs {
        rect poly [expr {$sx - 0.15}] [expr {min($g0, $gy - 0.15)}] [expr {$sx + 0.15}] [expr {max($gt, $gy + 0.15)}]
        pcont $sx $gy
        lappend gate [list $sx $gy]
    }
    return [dict create xs $xs wc $wc bot [expr {$y + $cnt_enc - $stub}] \
        top [expr {$ytop - $cnt_enc + $stub}] ybot $y ytop $ytop g0 $g0 gt $gt gate $gate \
        xl $xl xr $xr]
}

# Diffusion dummy: a bare strip at the end of a matched row, keeping the outer strips'
# surroundings like the inner ones'
proc np::dummy {x y w h type} {
    rect [expr {$type eq "nmos" ? "ndiff" : "pdiff"}] $x $y [expr {$x + $w}] [expr {$y + $h}]
}

# Substrate (ptap) or well (ntap) tap, a contacted bar from (x1,y1) to (x2,y2)
proc np::tap {kind x1 y1 x2 y2} {
    variable cnt_enc
    set d [expr {$kind eq "ptap" ? "psubdiff" : "nsubdiff"}]
    set c [expr {$kind eq "ptap" ? "psubdiffcont" : "nsubdiffcont"}]
    rect $d $x1 $y1 $x2 $y2
    rect $c [expr {$x1 + $cnt_enc}] [expr {$y1 + $cnt_enc}] [expr {$x2 - $cnt_enc}] [expr {$y2 - $cnt_enc}]
    rect metal1 [expr {$x1 + $cnt_enc - 0.05}] [expr {$y1 + $cnt_enc - 0.05}] \
        [expr {$x2 - $cnt_enc + 0.05}] [expr {$y2 - $cnt_enc + 0.05}]
}

proc np::nwell {x1 y1 x2 y2} {
    rect nwell $x1 $y1 $x2 $y2
}

# MIM capacitor, cap_cmim w x l with its lower left corner at (x,y): metal5 bottom plate 0.6
# round it (plus `grow` more on the left for via4, which must keep 0.81 from the MIM), top
# plate contact 0.2 inside it, on TopMetal1
proc np::mim {x y w l {grow 0}} {
    rect metal5 [expr {$x - 0.6 - $grow}] [expr {$y - 0.6}] [expr {$x + $w + 0.6}] [expr {$y + $l + 0.6}]
    rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
    rect mimcapcontact [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $w - 0.2}] [expr {$y + $l - 0.2}]
}

# Port label on metal at (x,y); ports are numbered in the order they are made
proc np::pin {name layer x y} {
    box [snap [expr {$x - 0.05}]]um [snap [expr {$y - 0.05}]]um [snap [expr {$x + 0.05}]]um [snap [expr {$y + 0.05}]]um
    label $name c $layer
    port make
}

# Start a cell, and write it as GDS (and .mag) into dir
proc np::begin {cell} {
    drc off
    load $cell -force
    edit
}

proc np::finish {cell dir} {
    select top cell
    file mkdir $dir
    cd $dir
    writeall force
    gds write $cell.gds
}
