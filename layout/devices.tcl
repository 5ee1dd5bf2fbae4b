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

proc np::via2 {x y} {
    variable m2pad
    rect metal2 [expr {$x - $m2pad/2}] [expr {$y - $m2pad/2}] [expr {$x + $m2pad/2}] [expr {$y + $m2pad/2}]
    rect metal3 [expr {$x - $m2pad/2}] [expr {$y - $m2pad/2}] [expr {$x + $m2pad/2}] [expr {$y + $m2pad/2}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# poly contact with its poly pad and a narrow, tall metal1 pad, centred on (x,y)
proc np::pcont {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal1 [expr {$x - 0.105}] [expr {$y - 0.225}] [expr {$x + 0.105}] [expr {$y + 0.225}]
    rect polycont [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# Series stack: `strips` vertical strips of width w side by side, each crossed by the same n
# gates of length l, contacts only at the two ends of each strip. The gates join a poly spine
# at the left or right (or none) with one poly contact at its middle. Lower left corner of the
# first strip at (x,y). Returns a dict: strip pitch, the x centres of the strips, the y of the
# bottom and top metal1 stub ends, the gate contact, the outline.
proc np::stack {x y n w l args} {
    variable cnt
    variable cnt_enc
    variable cnt_gate
    variable poly_sp
    variable endcap
    variable diff_sp
    set o [dict merge {-type nmos -strips 1 -gap 0.21 -spine left -stub 0.3 -gatey mid} $args]
    set type [dict get $o -type]
    set diff [expr {$type eq "nmos" ? "ndiff" : "pdiff"}]
    set diffc [expr {$type eq "nmos" ? "ndiffc" : "pdiffc"}]
    set k [dict get $o -strips]
    set stub [dict get $o -stub]
    # a narrow strip widens to hold its contacts
    set wc [expr {max($w, $cnt + 2*$cnt_enc)}]
    set pitch [expr {$wc + [dict get $o -gap]}]
    # a widened end keeps 0.07 um of diffusion round its contact and 0.07 um from the gate
    set cg [expr {$wc > $w ? 2*$cnt_enc : $cnt_gate}]
    set ends [expr {$cnt_enc + $cnt + $cg}]
    set g0 [expr {$y + $ends}]
    set gt [expr {$g0 + $n*$l + ($n - 1)*$poly_sp}]
    set ytop [expr {$gt + $ends}]
    set xs {}
    for {set i 0} {$i < $k} {incr i} {
        set xc [expr {$x + $wc/2.0 + $i*$pitch}]
        lappend xs $xc
        # strip, widened ends, contacts, metal1 stubs
        rect $diff [expr {$xc - $w/2.0}] $y [expr {$xc + $w/2.0}] $ytop
        rect $diff [expr {$xc - $wc/2.0}] $y [expr {$xc + $wc/2.0}] [expr {$g0 - $cnt_enc}]
        rect $diff [expr {$xc - $wc/2.0}] [expr {$gt + $cnt_enc}] [expr {$xc + $wc/2.0}] $ytop
        set cx1 [expr {$xc - $wc/2.0 + $cnt_enc}]
        set cx2 [expr {$xc + $wc/2.0 - $cnt_enc}]
        rect $diffc $cx1 [expr {$y + $cnt_enc}] $cx2 [expr {$y + $cnt_enc + $cnt}]
        rect $diffc $cx1 [expr {$ytop - $cnt_enc - $cnt}] $cx2 [expr {$ytop - $cnt_enc}]
        rect metal1 $cx1 [expr {$y + $cnt_enc - $stub}] $cx2 [expr {$y + $cnt_enc + $cnt + 0.05}]
        rect metal1 $cx1 [expr {$ytop - $cnt_enc - $cnt - 0.05}] $cx2 [expr {$ytop - $cnt_enc + $stub}]
    }
    # gates across every strip
    set xl [expr {$x + ($wc - $w)/2.0 - $endcap}]
    set xr [expr {[lindex $xs end] + $w/2.0 + $endcap}]
    set spine [dict get $o -spine]
    if {$spine eq "left"} { set xl [expr {$xl - 0.3}] }
    if {$spine eq "right"} { set xr [expr {$xr + 0.3}] }
    for {set i 0} {$i < $n} {incr i} {
        set gy [expr {$g0 + $i*($l + $poly_sp)}]
        rect poly $xl $gy $xr [expr {$gy + $l}]
    }
    set gate {}
    if {$spine ne "none"} {
        set sx [expr {$spine eq "left" ? $xl + 0.15 : $xr - 0.15}]
        set gy [expr {[dict get $o -gatey] eq "mid" ? ($g0 + $gt)/2.0 : [dict get $o -gatey]}]
        rect poly [expr {$sx - 0.15}] [expr {min($g0, $gy - 0.15)}] [expr {$sx + 0.15}] [expr {max($gt, $gy + 0.15)}]
        pcont $sx $gy
        set gate [list $sx $gy]
    }
    return [dict create pitch $pitch xs $xs wc $wc bot [expr {$y + $cnt_enc - $stub}] \
        top [expr {$ytop - $cnt_enc + $stub}] ybot $y ytop $ytop g0 $g0 gt $gt gate $gate \
        xl $xl xr $xr]
}

# Diffusion dummy: a bare strip beside a stack, contacted at both ends
proc np::dummy {x y w h type} {
    variable cnt_enc
    variable cnt
    set diff [expr {$type eq "nmos" ? "ndiff" : "pdiff"}]
    set diffc [expr {$type eq "nmos" ? "ndiffc" : "pdiffc"}]
    set wc [expr {max($w, $cnt + 2*$cnt_enc)}]
    rect $diff $x $y [expr {$x + $wc}] [expr {$y + $h}]
    foreach yc [list [expr {$y + $cnt_enc}] [expr {$y + $h - $cnt_enc - $cnt}]] {
        rect $diffc [expr {$x + $cnt_enc}] $yc [expr {$x + $wc - $cnt_enc}] [expr {$yc + $cnt}]
        rect metal1 [expr {$x + $cnt_enc}] [expr {$yc - 0.05}] [expr {$x + $wc - $cnt_enc}] [expr {$yc + $cnt + 0.05}]
    }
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

# MIM capacitor from the kit's generator, placed with its lower left corner at (x,y)
proc np::mim {name x y w l} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::cap_cmim $name w $w l $l
    select cell $name
    set bb [box values]
    move [expr {[snap $x] - [lindex $bb 0]*0.005}]um [expr {[snap $y] - [lindex $bb 1]*0.005}]um
    select clear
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
