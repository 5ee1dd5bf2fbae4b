# np_gm: multi-tanh doublet transconductor
source [file join [file dirname [info script]] arrays.tcl]
np::begin np_gm

# unit stacks: series count, W, L
set dn 8;   set dw 0.25; set dl 10          ;# doublet
set pn 8;   set pw 0.3;  set pl 10          ;# PMOS mirrors
set sbn 8;  set sbw 1;   set sbl 10         ;# sink bottoms
set stn 10; set stw 0.5; set stl 0.13       ;# sink tops
set tbn 16; set tbw 1;   set tbl 10         ;# tail bottoms
set ttn 10; set ttw 0.5; set ttl 0.13       ;# tail tops

# units a device
set pk {PDN 2 PON 2 PDP 2 POP 2}            ;# diodes on drain_n and drain_p and their copies
set sk {I 2 O 2}                            ;# sink input (diode) and output columns
set tk {i 2 a 2 b 2}                        ;# ibn diode, tail A and tail B columns

# doublet: pair A is 10 on inp (Ap) and 2 on inn (An), pair B 2 on inp (Bp) and 10 on inn (Bn).
# Neighbours on one gate share it. The half gives the 5:1 sides near equal second moments;
# the whole is mirrored.
set half {Ap Ap Bn Bn An Bn Bp Ap Bn Bn Ap Ap}
set dpat [concat $half [lreverse $half]]
set dgate {Ap inp Bp inp An inn Bn inn}
# out's devices at the middle of the PMOS row keep its wire short
set ppat [np::mirrored $pk]
set pgate {PDP drain_p POP drain_p PDN drain_n PON drain_n}
# each cascode column: bottom from VSS, top above it; diode columns at the ends, by the spines
set spat [np::mirrored $sk]
set tpat [np::mirrored $tk]
set one {I g O g i g a g b g}

# geometry
set bp 0.65                                 ;# bus pitch
set dh [dict get [np::unit $dn $dw $dl] h]
set ph [dict get [np::unit $pn $pw $pl] h]
set sbh [dict get [np::unit $sbn $sbw $sbl] h]
set sth [dict get [np::unit $stn $stw $stl] h]
set tbh [dict get [np::unit $tbn $tbw $tbl] h]
set tth [dict get [np::unit $ttn $ttw $ttl] h]
set wd [dict get [np::plan 0 $dpat $dn $dw $dl -gate $dgate] width]
set wp [dict get [np::plan 0 $ppat $pn $pw $pl -gate $pgate] width]
set ws [dict get [np::plan 0 $spat $sbn $sbw $sbl -gate $one -spine both] width]
set wt [dict get [np::plan 0 $tpat $tbn $tbw $tbl -gate $one -spine both] width]

# x: doublet below PMOS and sink, tail columns on the right, ptap bars between
set xd 1.0
set xp 1.5
set xntr [expr {$xp + $wp + 0.8}]
set xs [expr {$xntr + 1.0 + 1.1}]
set xm [expr {max($xd + $wd, $xs + $ws) + 0.5}]
set xt [expr {$xm + 1.0}]
set wcell [expr {$xt + $wt + 0.9}]

# y: ptap rail, tail buses, doublet and tail tops, mirror buses, PMOS and sink tops
set y_ibn 1.0
set y_tb [expr {$y_ibn + $bp}]
set y_ta [expr {$y_tb + $bp}]
set yb [expr {$y_ta + 0.73}]
set d1 [expr {$yb + $dh + 0.23}]
set y_dn [expr {$d1 + 0.6}]
set y_dp [expr {$y_dn + $bp}]
set y_sg [expr {$y_dp + $bp}]
set y_out [expr {$y_sg + $bp + 0.5}]
set yp [expr {$y_out + 0.73}]
# the bottoms of each cascode sit 1.5 over its tops, room for the mid nodes' buses
set ysb [expr {$yp + $sth + 1.5}]
set ytb [expr {$yb + $tth + 1.5}]
set ytop [expr {max($yp + $ph + 1.91, $ysb + $sbh + 0.9, $ytb + $tbh + 0.9)}]

# gate bus heights
set dg [expr {$yb + [dict get [np::unit $dn $dw $dl] gmid]}]
set y_inp [expr {$dg - $bp/2}]
set y_inn [expr {$dg + $bp/2}]
set pg [expr {$yp + [dict get [np::unit $pn $pw $pl] gmid]}]
set y_gp [expr {$pg - $bp/2}]
set y_gn [expr {$pg + $bp/2}]

# devices
set D [np::row $xd $yb $dpat $dn $dw $dl -gate $dgate \
    -gatey [dict create Ap $y_inp Bp $y_inp An $y_inn Bn $y_inn]]
set P [np::row $xp $yp $ppat $pn $pw $pl -type pmos -gate $pgate \
    -gatey [dict create PDP $y_gp POP $y_gp PDN $y_gn PON $y_gn]]
set sc [dict get [np::plan $xs $spat $sbn $sbw $sbl -gate $one -spine both] xcs]
set SB [np::row $xs $ysb $spat $sbn $sbw $sbl -gate $one -spine both -gatey [list I [expr {$ysb + 0.54}]] -centres $sc]
set ST [np::row $xs $yp $spat $stn $stw $stl -gate $one -spine both -centres $sc]
set tc [dict get [np::plan $xt $tpat $tbn $tbw $tbl -gate $one -spine both] xcs]
set TB [np::row $xt $ytb $tpat $tbn $tbw $tbl -gate $one -spine both -gatey [list i [expr {$ytb + 0.54}]] -centres $tc]
set TT [np::row $xt $yb $tpat $ttn $ttw $ttl -gate $one -spine both -centres $tc]

# substrate: bottom rail, bars left of the doublet, between the parts and on the right, top
# rail over the sink and the tails
np::tap ptap 0 0 $wcell 0.4
np::tap ptap 0 0 0.4 $d1
np::tap ptap $xm 0 [expr {$xm + 0.4}] $ytop
np::tap ptap [expr {$wcell - 0.4}] 0 $wcell $ytop
np::tap ptap [expr {$xs - 0.3}] [expr {$ytop - 0.4}] $wcell $ytop

# PMOS well with its taps on both sides and on top
set ynt [expr {$yp + $ph + 0.6}]
np::tap ntap 0.31 $yp 1.31 [expr {$ynt + 1.0}]
np::tap ntap $xntr $yp [expr {$xntr + 1.0}] [expr {$ynt + 1.0}]
np::tap ntap 0.31 $ynt [expr {$xntr + 1.0}] [expr {$ynt + 1.0}]
np::nwell 0 [expr {$yp - 0.31}] [expr {$xntr + 1.31}] [expr {$ynt + 1.31}]

# cascode columns: bottoms' tops to the VSS rail, bottoms onto tops, the mid nodes of each
# other group joined on metal2, and each diode column's nodes onto the gates beside it (spine
# contacts at the bottoms' lowest gate and the tops' middle)
proc cascode {B T ytop} {
    foreach b $B t $T {
        np::tie [dict get $b xc] [dict get $b top] [expr {$ytop - 0.2}]
        np::wire metal1 [dict get $b xc] [dict get $t top] [dict get $b xc] [dict get $b bot] 0.36
    }
    set ym [expr {[dict get [lindex $T 0] top] + 0.27}]
    set yd [expr {[dict get [lindex $T 0] bot] + 0.1}]
    set diode [dict get [lindex $B 1] grp]
    set k 0
    foreach g [lsort -unique [lmap b $B {dict get $b grp}]] {
        if {$g in [list D $diode]} { continue }
        set y [expr {$ym + $k*0.6}]
        set cols [np::pick $B $g]
        foreach c $cols { np::v via1 [dict get $c xc] $y }
        set xs [lmap c $cols {dict get $c xc}]
        np::hbus metal2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        incr k
    }
    foreach gb [dict get [lindex $B 1] gates] gt [dict get [lindex $T 1] gates] \
            d [list [lindex $B 1] [lindex $B end-1]] {
        set x [dict get $d xc]
        lassign $gb gx gy
        np::wire metal1 $gx $gy $gx $ym 0.21
        np::wire metal1 $gx $ym $x $ym 0.2
        lassign $gt gx gy
        np::wire metal1 $gx $gy $gx $yd 0.21
        np::wire metal1 $gx $yd $x $yd 0.2
    }
}
cascode $SB $ST $ytop
cascode $TB $TT $ytop

# tails: tops' drains down to their buses
foreach d $TT {
    switch [dict get $d grp] {
        i { np::drop1 [dict get $d xc] [dict get $d bot] $y_ibn }
        a { np::drop1 [dict get $d xc] [dict get $d bot] $y_ta }
        b { np::drop1 [dict get $d xc] [dict get $d bot] $y_tb }
    }
}
np::hbus metal2 $y_ibn [lindex [np::span [np::pick $TT i]] 0] [expr {$wcell - 0.2}]

# doublet: sources down to the tail buses, drains up to drain_p (metal3) and drain_n (metal1)
foreach d $D {
    set x [dict get $d xc]
    switch [dict get $d grp] {
        Ap { np::drop1 $x [dict get $d bot] $y_ta; np::drop3 $x [dict get $d top] $y_dp }
        An { np::drop1 $x [dict get $d bot] $y_ta; np::drop1 $x [dict get $d top] $y_dn }
        Bp { np::drop1 $x [dict get $d bot] $y_tb; np::drop3 $x [dict get $d top] $y_dp }
        Bn { np::drop1 $x [dict get $d bot] $y_tb; np::drop1 $x [dict get $d top] $y_dn }
    }
}
np::gates [np::pick $D {Ap An Bp Bn}]
np::hbus metal2 $y_inp 0 [lindex [np::span $D] 1]
np::hbus metal2 $y_inn 0 [lindex [np::span $D] 1]
set xa1 [lindex [np::span $D] 0]
set xa2 [lindex [np::span [np::pick $TT {a b}]] 1]
np::hbus metal2 $y_ta $xa1 $xa2
np::hbus metal2 $y_tb $xa1 $xa2
# dummies to the bars beside them
np::wire metal1 0.2 $dg [dict get [lindex $D 0] gx] $dg 0.2
np::wire metal1 [dict get [lindex $D end] gx] $dg [expr {$xm + 0.2}] $dg 0.2

# PMOS: sources up to the well tap, drains down; gates to their diodes
foreach d $P {
    set x [dict get $d xc]
    np::tie $x [dict get $d top] [expr {$ynt + 0.5}]
    switch [dict get $d grp] {
        PDP { np::drop1 $x [dict get $d bot] $y_dp }
        POP { np::drop1 $x [dict get $d bot] $y_out }
        PDN { np::drop1 $x [dict get $d bot] $y_dn }
        PON { np::drop1 $x [dict get $d bot] $y_sg }
    }
}
np::gates [np::pick $P {PDP POP PDN PON}]
# each diode's gate bus drops in metal3 onto a doublet column of its own net
set xpc [expr {$xp + $wp/2}]
set xgp [np::nearest [np::pick $D {Ap Bp}] $xpc]
set xgn [np::nearest [np::pick $D {An Bn}] $xpc]
np::hbus metal2 $y_gp [tcl::mathfunc::min [lindex [np::span $P] 0] $xgp] [tcl::mathfunc::max [lindex [np::span $P] 1] $xgp]
np::hbus metal2 $y_gn [tcl::mathfunc::min [lindex [np::span $P] 0] $xgn] [tcl::mathfunc::max [lindex [np::span $P] 1] $xgn]
np::jog $xgp $y_gp $y_dp
np::jog $xgn $y_gn $y_dn

# sink: tops' drains down to out and sink_gate
foreach d $ST {
    switch [dict get $d grp] {
        I { np::drop1 [dict get $d xc] [dict get $d bot] $y_sg }
        O { np::drop1 [dict get $d xc] [dict get $d bot] $y_out }
    }
}

# mirror buses
set lx [concat [np::span [np::pick $D {Ap Bp}]] [np::span [np::pick $P PDP]] $xgp]
np::hbus metal2 $y_dp [tcl::mathfunc::min {*}$lx] [tcl::mathfunc::max {*}$lx]
set rx [concat [np::span [np::pick $D {An Bn}]] [np::span [np::pick $P PDN]] $xgn]
np::hbus metal2 $y_dn [tcl::mathfunc::min {*}$rx] [tcl::mathfunc::max {*}$rx]
set sgx [concat [np::span [np::pick $P PON]] [np::span [np::pick $ST I]]]
np::hbus metal2 $y_sg [tcl::mathfunc::min {*}$sgx] [tcl::mathfunc::max {*}$sgx]
set ox [concat [np::span [np::pick $P POP]] [np::span [np::pick $ST O]]]
set xo2 [tcl::mathfunc::max {*}$ox]
np::hbus metal2 $y_out [tcl::mathfunc::min {*}$ox] $xo2

np::vias

# ports in the schematic's order
np::pin VDD metal1 0.8 [expr {$ynt + 0.5}]
np::pin VSS metal1 [expr {$wcell/2}] 0.2
np::pin inp metal2 0.3 $y_inp
np::pin inn metal2 0.3 $y_inn
np::pin out metal2 $xo2 $y_out
np::pin ibn metal2 [expr {$wcell - 0.3}] $y_ibn

np::finish np_gm [file join [file dirname [info script]] .. build layout]
quit -noprompt
