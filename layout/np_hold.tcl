# np_hold: hold buffer
source [file join [file dirname [info script]] devices.tcl]
np::begin np_hold

# bias diode, tail and sink, twelve 0.75u/0.13u a string, one gate net:
# S S S D T S S T D S S S shares one centroid
set b [np::stack 0 0 12 0.75 0.13 -strips 12 -spine both]
set xs [dict get $b xs]
set bh [dict get $b ytop]
np::dummy [expr {[dict get $b xl] - 0.82}] 0 0.75 $bh nmos
np::dummy [expr {[dict get $b xr] + 0.07}] 0 0.75 $bh nmos
set role {s s s d t s s t d s s s}

# substrate tap under the array, its metal the VSS rail
np::tap ptap [expr {[dict get $b xl] - 0.87}] -0.71 [expr {[dict get $b xr] + 0.87}] -0.21

# ibn on metal2: diode tops and both spines
set yi [expr {$bh + 0.14}]
foreach g [dict get $b gate] {
    lassign $g gx gy
    np::wire metal1 $gx $gy $gx $yi 0.21
    np::via1 $gx $yi
}
np::wire metal2 [lindex [lindex [dict get $b gate] 0] 0] $yi [lindex [lindex [dict get $b gate] 1] 0] $yi 0.38

# out on metal2 from the sink tops, tail on metal1 from the tail tops
set yo [expr {$yi + 0.6}]
set yt [expr {$yo + 0.55}]
foreach x $xs r $role {
    switch $r {
        d { np::via1 $x $yi }
        s { np::wire metal1 $x [dict get $b top] $x $yo 0.36; np::via1 $x $yo }
        t { np::wire metal1 $x [dict get $b top] $x $yt 0.36 }
    }
}

# input pair A B B A, 2u/4u units (A: inn, drain mirror; B: inp, drain stage), centred on the
# bias array; the B spines meet in the middle
set x0 [expr {([lindex $xs 0] + [lindex $xs end])/2 - 4.87}]
set yp [expr {$yt + 0.35}]
set ya [expr {$yp + 1.1}]
set yb [expr {$yp + 3.5}]
set a1 [np::stack $x0 $yp 1 2 4 -spine left -gatey $ya]
set b1 [np::stack [expr {$x0 + 2.54}] $yp 1 2 4 -spine right -gatey $yb]
set b2 [np::stack [expr {$x0 + 5.2}] $yp 1 2 4 -spine left -gatey $yb]
set a2 [np::stack [expr {$x0 + 7.74}] $yp 1 2 4 -spine right -gatey $ya]
set ph [expr {[dict get $a1 ytop] - $yp}]
np::dummy [expr {[dict get $a1 xl] - 2.07}] $yp 2 $ph nmos
np::dummy [expr {[dict get $a2 xr] + 0.07}] $yp 2 $ph nmos
set cols {}
foreach s [list $a1 $b1 $b2 $a2] { lappend cols [lindex [dict get $s xs] 0] }
lassign $cols xa1 xb1 xb2 xa2
np::wire metal1 $xa1 $yt $xa2 $yt 0.3

# inn on metal3 between the A contacts, inp on the B contact
foreach s [list $a1 $a2] {
    lassign [lindex [dict get $s gate] 0] gx gy
    np::vstack $gx $gy 1 3
}
np::wire metal3 [lindex [lindex [dict get $a1 gate] 0] 0] $ya [lindex [lindex [dict get $a2 gate] 0] 0] $ya 0.38
lassign [lindex [dict get $b1 gate] 0] xinp yinp
np::vstack $xinp $yinp 1 3

# mirror, 1u/4u units over the pair's columns, gates on mirror
set yq [expr {[dict get $a1 ytop] + 0.62}]
set offs {}
foreach c $cols { lappend offs [expr {$c - 0.5}] }
set m [np::stack 0 $yq 1 1 4 -type pmos -offsets $offs -spine both -stub 0.35]
set mh [expr {[dict get $m ytop] - $yq}]
np::dummy [expr {[dict get $m xl] - 1.07}] $yq 1 $mh pmos
np::dummy [expr {[dict get $m xr] + 0.07}] $yq 1 $mh pmos

# drains straight down onto the pair's drains; mirror and stage tracks on metal2
set ym [expr {[dict get $a1 ytop] + 0.32}]
set ys [expr {$ym + 0.6}]
foreach c $cols { np::wire metal1 $c [dict get $a1 top] $c [dict get $m bot] 0.86 }
np::via1 $xa1 $ym
np::via1 $xa2 $ym
np::via1 $xb1 $ys
np::via1 $xb2 $ys
foreach g [dict get $m gate] {
    lassign $g gx gy
    np::wire metal1 $gx $gy $gx $ym 0.21
    np::via1 $gx $ym
}
np::wire metal2 [lindex [lindex [dict get $m gate] 0] 0] $ym [lindex [lindex [dict get $m gate] 1] 0] $ym 0.38

# output device 2u/0.5u beside the mirror, gate on stage
set xo [expr {[dict get $m xr] + 1.07 + 0.07 + 0.48}]
set o [np::stack $xo $yq 1 2 0.5 -type pmos -spine left -stub 0.35]
set xoc [lindex [dict get $o xs] 0]
lassign [lindex [dict get $o gate] 0] xg yg
np::via1 $xg $yg

# Miller capacitor over the devices: bottom plate out, top plate stage
set xc 1.3
set yc 1.3
set cc 14
np::mim $xc $yc $cc $cc 1.3
set xl [expr {$xc + $cc + 0.6 + 0.8 + 0.31}]
set yl [expr {$yc + $cc - 0.2 - 0.82}]
np::vstack $xl $yl 2 6
np::rect metal6 [expr {$xc + $cc - 1}] [expr {$yl - 0.82}] [expr {$xl + 0.82}] [expr {$yl + 0.82}]
np::wire metal2 $xb1 $ys $xl $ys 0.38
np::wire metal2 $xl $yl $xl $ys 0.38
np::vstack 0.2 $yo 2 5

# out: sink tops, output drain and the bottom plate
set xd [expr {$xoc + 0.5}]
set yd [expr {$yq - 0.45}]
np::wire metal1 $xd [dict get $o bot] $xd $yd 0.36
np::vstack $xd $yd 1 3
np::via2 $xd $yo
np::wire metal3 $xd $yo $xd $yd 0.38
np::wire metal2 0.2 $yo $xd $yo 0.38

# well tap above the mirror and the output device, its metal the VDD rail; the well round them
set yn [expr {[dict get $m ytop] + 0.22}]
set x1 [expr {[dict get $m xl] - 1.3}]
set x2 [expr {$xoc + 1.3}]
np::tap ntap $x1 $yn $x2 [expr {$yn + 1}]
np::wire metal1 [expr {$xoc - 0.3}] [dict get $o top] [expr {$xoc - 0.3}] [expr {$yn + 0.1}] 0.6
np::nwell [expr {$x1 - 0.31}] [expr {$yq - 0.31}] [expr {$x2 + 0.31}] [expr {$yn + 1.31}]

# ports in the schematic's order
np::pin VDD metal1 [expr {($x1 + $x2)/2}] [expr {$yn + 0.5}]
np::pin VSS metal1 [lindex $xs 0] -0.46
np::pin inp metal3 $xinp $yinp
np::pin inn metal3 [expr {($xa1 + $xa2)/2}] $ya
np::pin out metal2 [expr {$xd - 1}] $yo
np::pin ibn metal2 [expr {([lindex $xs 3] + [lindex $xs 8])/2}] $yi

np::finish np_hold [file join [file dirname [info script]] .. build layout]
quit -noprompt
