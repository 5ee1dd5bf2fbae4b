# np_buf: output buffer
source [file join [file dirname [info script]] devices.tcl]
np::begin np_buf

# bias diode and tail: D T T D, eight 0.5u/0.13u a string, one gate net, spines both sides
set b [np::stack 0 0 8 0.5 0.13 -strips 4 -spine both]
lassign [dict get $b xs] d1 t1 t2 d2
set bh [dict get $b ytop]
np::dummy [expr {[dict get $b xl] - 0.57}] 0 0.5 $bh nmos
np::dummy [expr {[dict get $b xr] + 0.07}] 0 0.5 $bh nmos

# substrate tap under the array, its metal the VSS rail
np::tap ptap [expr {[dict get $b xl] - 0.62}] -0.71 [expr {[dict get $b xr] + 0.62}] -0.21

# ibn: diode tops and both spines on metal2
set yi [expr {$bh + 0.14}]
foreach xd [list $d1 $d2] { np::via1 $xd $yi }
foreach g [dict get $b gate] {
    lassign $g gx gy
    np::wire metal1 $gx $gy $gx $yi 0.21
    np::via1 $gx $yi
}
set gl [lindex [dict get $b gate] 0]
set gr [lindex [dict get $b gate] 1]
np::wire metal2 [lindex $gl 0] $yi [lindex $gr 0] $yi 0.38

# input pair A B B A (A: inp, drain mirror; B: inn, drain out), twelve 0.6u/0.18u each,
# centred over the bias row; the B spines meet in the middle, so that both sides share one
# centroid
set yt [expr {$bh + 0.64}]
set yp [expr {$bh + 0.99}]
set ya [expr {$yp + 0.75}]
set yb [expr {$yp + 2.25}]
set xp [expr {($d1 + $d2)/2 - 2.07}]
set a1 [np::stack $xp $yp 12 0.6 0.18 -spine left -gatey $ya]
set b1 [np::stack [expr {$xp + 1.14}] $yp 12 0.6 0.18 -spine right -gatey $yb]
set b2 [np::stack [expr {$xp + 2.4}] $yp 12 0.6 0.18 -spine left -gatey $yb]
set a2 [np::stack [expr {$xp + 3.54}] $yp 12 0.6 0.18 -spine right -gatey $ya]
set ph [expr {[dict get $a1 ytop] - $yp}]
np::dummy [expr {[dict get $a1 xl] - 0.57}] $yp 0.5 $ph nmos
np::dummy [expr {[dict get $a2 xr] + 0.07}] $yp 0.5 $ph nmos
set xa1 [lindex [dict get $a1 xs] 0]
set xb1 [lindex [dict get $b1 xs] 0]
set xb2 [lindex [dict get $b2 xs] 0]
set xa2 [lindex [dict get $a2 xs] 0]

# tail: tail strips' tops up to a bar under the pair
np::wire metal1 $t1 [dict get $b top] $t1 $yt 0.36
np::wire metal1 $t2 [dict get $b top] $t2 $yt 0.36
np::wire metal1 $xa1 $yt $xa2 $yt 0.3

# inp on metal3 between the A contacts; inn on the B contact
foreach s [list $a1 $a2] {
    lassign [lindex [dict get $s gate] 0] gx gy
    np::via1 $gx $gy
    np::via2 $gx $gy
}
np::wire metal3 [lindex [lindex [dict get $a1 gate] 0] 0] $ya [lindex [lindex [dict get $a2 gate] 0] 0] $ya 0.38
lassign [lindex [dict get $b1 gate] 0] xinn yinn
np::via1 $xinn $yinn
np::via2 $xinn $yinn

# mirror, 2u/10u a strip, A B B A centred over the pair (strips 2.21 apart), gates on mirror
set xc [expr {($xa1 + $xa2)/2}]
set yo [expr {[dict get $a1 ytop] + 0.6}]
set ym [expr {$yo + 0.7}]
set yq [expr {$ym + 0.95}]
set m [np::stack [expr {$xc - 1.5*2.21 - 1}] $yq 1 2 10 -type pmos -strips 4 -spine both -stub 0.5]
lassign [dict get $m xs] xma1 xmb1 xmb2 xma2
set mh [expr {[dict get $m ytop] - $yq}]
np::dummy [expr {[dict get $m xl] - 0.57}] $yq 0.5 $mh pmos
np::dummy [expr {[dict get $m xr] + 0.07}] $yq 0.5 $mh pmos

# drains: the A columns of both rows onto a metal2 bus (mirror), the B columns onto a metal1
# bar (out) below it, which the A columns cross
foreach x [list $xa1 $xa2] {
    np::wire metal1 $x [dict get $a1 top] $x $ym 0.36
    np::via1 $x $ym
}
foreach x [list $xma1 $xma2] {
    np::wire metal1 $x [dict get $m bot] $x $ym 0.36
    np::via1 $x $ym
}
foreach x [list $xb1 $xb2] {
    np::wire metal1 $x [dict get $a1 top] $x $yo 0.36
}
foreach x [list $xmb1 $xmb2] {
    np::wire metal1 $x [dict get $m bot] $x $yo 0.36
}
np::wire metal1 $xmb1 $yo $xmb2 $yo 0.36
np::via1 $xc $yo
foreach g [dict get $m gate] {
    lassign $g gx gy
    np::wire metal1 $gx $gy $gx $ym 0.21
    np::via1 $gx $ym
}
np::wire metal2 [lindex [lindex [dict get $m gate] 0] 0] $ym [lindex [lindex [dict get $m gate] 1] 0] $ym 0.38

# well tap above the mirror, its metal the VDD rail; the well round both
set yn [expr {[dict get $m ytop] + 0.22}]
set xl [expr {[dict get $m xl] - 0.6}]
set xr [expr {[dict get $m xr] + 0.6}]
np::tap ntap $xl $yn $xr [expr {$yn + 1}]
np::nwell [expr {$xl - 0.31}] [expr {$yq - 0.31}] [expr {$xr + 0.31}] [expr {$yn + 1.31}]

# ports in the schematic's order
np::pin VDD metal1 [expr {($xl + $xr)/2}] [expr {$yn + 0.5}]
np::pin VSS metal1 $d1 -0.46
np::pin inp metal3 [expr {($xa1 + $xa2)/2}] $ya
np::pin inn metal3 $xinn $yinn
np::pin out metal2 $xc $yo
np::pin ibn metal2 [expr {($d1 + $d2)/2}] $yi

np::finish np_buf [file join [file dirname [info script]] .. build layout]
quit -noprompt
