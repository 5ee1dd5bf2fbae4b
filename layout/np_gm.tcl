# np_gm: multi-tanh doublet transconductor
source [file join [file dirname [info script]] arrays.tcl]
np::begin np_gm

# unit sizes: series count, W, L; units per device
set dn 4;  set dw 0.15; set dl 10                 ;# doublet unit
set tn 4;  set tw 0.5;  set tl 10               ;# tails and their bias diode
set pn 4;  set pw 1.0;  set pl 10               ;# PMOS mirrors
set nn 4;  set nw 1.0;  set nl 10               ;# NMOS mirror on out
set tk {a 2 b 2 i 2}                            ;# tail_a, tail_b, bias diode
set pk {L 2 R 2 Lo 2 Ro 2}                      ;# diodes on left and right, their copies
set nk {Nd 2 No 2}                              ;# diode and copy on out

# doublet: pair A is 10 on inp (Ap) and 2 on inn (An), pair B 2 on inp (Bp) and 10 on inn (Bn).
# The half is chosen for equal second moments of the 5:1 sides; the whole is mirrored.
set half {Ap Bn Ap Bn An Bp Bn Ap Bn Ap Bn Ap}
set dpat [concat $half [lreverse $half]]
set tpat [np::mirrored $tk]
# out's devices at the middle of each mirror row keep its wire short
set ppat [np::mirrored $pk]
set npat [np::mirrored $nk]

# geometry
set bp 0.65                                       ;# bus pitch
set du [np::unit $dn $dw $dl]
set tu [np::unit $tn $tw $tl]
set pu [np::unit $pn $pw $pl]
set nu [np::unit $nn $nw $nl]
set wd [np::rowwidth [llength $dpat] $dn $dw $dl]
set wt [np::rowwidth [llength $tpat] $tn $tw $tl]
set wp [np::rowwidth [llength $ppat] $pn $pw $pl]
set wn [np::rowwidth [llength $npat] $nn $nw $nl]

# bottom row: ptap bar, doublet, ptap bar, tails, ptap bar
set xd 1.0
set xm [expr {$xd + $wd + 0.5}]
set xt [expr {$xm + 1.0}]
set xi [expr {$xt + $wt + 0.35}]
# top row: ntap, PMOS, ntap, NMOS mirror, ptap
set xp 1.5
set xntr [expr {$xp + $wp + 0.8}]
set xn [expr {$xntr + 1.0 + 1.1}]
set xgn [expr {$xn + $wn + 0.3}]
set wcell [expr {max($xi, $xgn) + 0.95}]

# from the bottom: ptap rail, tail buses, doublet and tails, mirror buses, mirrors
set y_ibn 1.0
set y_tb [expr {$y_ibn + $bp}]
set y_ta [expr {$y_tb + $bp}]
set yb [expr {$y_ta + 0.5 + 0.23}]
set d1 [expr {$yb + [dict get $du h] + 0.23}]
set ytb [expr {$yb + [dict get $tu h] + 0.6}]
set y_r [expr {max($d1, $ytb + 0.4) + 0.6}]
set y_l [expr {$y_r + $bp}]
set y_nd [expr {$y_l + $bp}]
set y_out [expr {$y_nd + $bp + 0.5}]
set yp [expr {$y_out + 0.5 + 0.23}]
set hp [expr {max([dict get $pu h], [dict get $nu h])}]
set ytop [expr {$yp + $hp + 1.91}]

# gate bus heights
set dg [expr {$yb + [dict get $du gmid]}]
set y_inp [expr {$dg - $bp/2}]
set y_inn [expr {$dg + $bp/2}]
set pg [expr {$yp + [dict get $pu gmid]}]
set y_gl [expr {$pg - $bp/2}]
set y_gr [expr {$pg + $bp/2}]
set y_gnd [expr {$yp + [dict get $nu gmid]}]
set y_gibn [expr {$yb + [dict get $tu gmid]}]

# devices
set T [np::row $xt $yb $tpat $tn $tw $tl -type nmos]
set D [np::row $xd $yb $dpat $dn $dw $dl -type nmos \
    -gatey [dict create Ap $y_inp Bp $y_inp An $y_inn Bn $y_inn]]
set P [np::row $xp $yp $ppat $pn $pw $pl -type pmos \
    -gatey [dict create L $y_gl Lo $y_gl R $y_gr Ro $y_gr]]
set N [np::row $xn $yp $npat $nn $nw $nl -type nmos]

# substrate: bottom rail, bars beside the doublet and the tails, rails over the tails and the
# NMOS mirror
np::tap ptap 0 0 $wcell 0.4
np::tap ptap 0 0 0.4 $d1
np::tap ptap $xm 0 [expr {$xm + 0.4}] [expr {$ytb + 0.4}]
np::tap ptap $xm $ytb $wcell [expr {$ytb + 0.4}]
np::tap ptap [expr {$wcell - 0.4}] 0 $wcell $ytop
np::tap ptap [expr {$xn - 0.3}] [expr {$ytop - 0.4}] $wcell $ytop

# PMOS well with its taps on both sides and on top
set xnw2 [expr {$xntr + 1.0 + 0.31}]
np::tap ntap 0.31 $yp 1.31 [expr {$ytop - 0.31}]
np::tap ntap $xntr $yp [expr {$xntr + 1.0}] [expr {$ytop - 0.31}]
np::tap ntap 0.31 [expr {$ytop - 1.31}] [expr {$xntr + 1.0}] [expr {$ytop - 0.31}]
np::nwell 0 [expr {$yp - 0.31}] $xnw2 $ytop

# tails: sources up to their rail, drains down to their buses
foreach d $T {
    np::tie [dict get $d xc] [dict get $d top] [expr {$ytb + 0.2}]
    switch [dict get $d grp] {
        i { np::drop1 [dict get $d xc] [dict get $d bot] $y_ibn }
        a { np::drop1 [dict get $d xc] [dict get $d bot] $y_ta }
        b { np::drop1 [dict get $d xc] [dict get $d bot] $y_tb }
    }
}
np::gates [np::pick $T {a b i}]
np::hbus metal2 $y_gibn [lindex [np::span $T] 0] [expr {$wcell - 0.2}]
np::hbus metal2 $y_ibn [lindex [np::span $T] 0] $xi
np::jog $xi $y_gibn $y_ibn

# doublet: sources down to the tail buses, drains up to left (metal3) and right (metal1)
foreach d $D {
    set x [dict get $d xc]
    switch [dict get $d grp] {
        Ap { np::drop1 $x [dict get $d bot] $y_ta; np::drop3 $x [dict get $d top] $y_l }
        An { np::drop1 $x [dict get $d bot] $y_ta; np::drop1 $x [dict get $d top] $y_r }
        Bp { np::drop1 $x [dict get $d bot] $y_tb; np::drop3 $x [dict get $d top] $y_l }
        Bn { np::drop1 $x [dict get $d bot] $y_tb; np::drop1 $x [dict get $d top] $y_r }
    }
}
np::gates [np::pick $D {Ap An Bp Bn}]
np::hbus metal2 $y_inp 0 [lindex [np::span $D] 1]
np::hbus metal2 $y_inn 0 [lindex [np::span $D] 1]
set xa1 [lindex [np::span $D] 0]
set xa2 [lindex [np::span $T] 1]
np::hbus metal2 $y_ta $xa1 $xa2
np::hbus metal2 $y_tb $xa1 $xa2
# dummies to the bars beside them
np::wire metal1 0.2 $dg [dict get [lindex $D 0] gx] $dg 0.2
np::wire metal1 [dict get [lindex $D end] gx] $dg [expr {$xm + 0.2}] $dg 0.2

# PMOS: sources up to the well tap, drains down; gates to their diodes
foreach d $P {
    set x [dict get $d xc]
    np::tie $x [dict get $d top] [expr {$ytop - 0.8}]
    switch [dict get $d grp] {
        L  { np::drop1 $x [dict get $d bot] $y_l }
        Lo { np::drop1 $x [dict get $d bot] $y_out }
        R  { np::drop1 $x [dict get $d bot] $y_r }
        Ro { np::drop1 $x [dict get $d bot] $y_nd }
    }
}
np::gates [np::pick $P {L Lo R Ro}]
# each diode's gate bus drops in metal3 over a doublet column of its own net
set xpc [expr {$xp + $wp/2}]
set xgl [np::nearest [np::pick $D {Ap Bp}] $xpc]
set xgr [np::nearest [np::pick $D {An Bn}] $xpc]
np::hbus metal2 $y_gl {*}[np::span $P]
np::hbus metal2 $y_gr {*}[np::span $P]
np::jog $xgl $y_gl $y_l
np::jog $xgr $y_gr $y_r

# NMOS mirror: sources up to the rail, drains down; gates to the diode
foreach d $N {
    set x [dict get $d xc]
    np::tie $x [dict get $d top] [expr {$ytop - 0.2}]
    switch [dict get $d grp] {
        No { np::drop1 $x [dict get $d bot] $y_out }
        Nd { np::drop1 $x [dict get $d bot] $y_nd }
    }
}
np::gates [np::pick $N {No Nd}]
np::hbus metal2 $y_gnd [lindex [np::span $N] 0] $xgn
np::jog $xgn $y_gnd $y_nd

# mirror buses
set lx [concat [np::span [np::pick $D {Ap Bp}]] [np::span [np::pick $P L]] $xgl]
np::hbus metal2 $y_l [tcl::mathfunc::min {*}$lx] [tcl::mathfunc::max {*}$lx]
set rx [concat [np::span [np::pick $D {An Bn}]] [np::span [np::pick $P R]] $xgr]
np::hbus metal2 $y_r [tcl::mathfunc::min {*}$rx] [tcl::mathfunc::max {*}$rx]
set ndx [concat [np::span [np::pick $P Ro]] [np::span [np::pick $N Nd]] $xgn]
np::hbus metal2 $y_nd [tcl::mathfunc::min {*}$ndx] [tcl::mathfunc::max {*}$ndx]
set ox [concat [np::span [np::pick $P Lo]] [np::span [np::pick $N No]]]
set xo2 [tcl::mathfunc::max {*}$ox]
np::hbus metal2 $y_out [tcl::mathfunc::min {*}$ox] $xo2

np::vias

# ports in the schematic's order
np::pin VDD metal1 0.8 [expr {$ytop - 0.8}]
np::pin VSS metal1 [expr {$wcell/2}] 0.2
np::pin inp metal2 0.3 $y_inp
np::pin inn metal2 0.3 $y_inn
np::pin out metal2 $xo2 $y_out
np::pin ibn metal2 [expr {$wcell - 0.3}] $y_gibn

np::finish np_gm [file join [file dirname [info script]] .. build layout]
quit -noprompt
