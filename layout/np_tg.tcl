# np_tg: transmission gate
source [file join [file dirname [info script]] devices.tcl]
np::begin np_tg

# NMOS, gate en on the left; PMOS in its well, gate en_n on the right
set n [np::stack 0 0 1 0.15 0.13 -type nmos -spine left]
set p [np::stack 0.92 0 1 0.15 0.13 -type pmos -spine right]
set xn [lindex [dict get $n xs] 0]
set xp [lindex [dict get $p xs] 0]
set ytop [dict get $n ytop]

# a across the tops, b across the bottoms
set ya [expr {[dict get $n top] - 0.1}]
set yb [expr {[dict get $n bot] + 0.1}]
np::wire metal1 $xn $ya $xp $ya 0.2
np::wire metal1 $xn $yb $xp $yb 0.2

# substrate tap; well and its tap, 1 um wide
np::tap ptap -1.3 0 -0.8 $ytop
np::tap ntap 1.85 -0.1 2.85 [expr {$ytop + 0.1}]
np::nwell 0.61 -0.41 3.16 [expr {$ytop + 0.41}]

# ports in the schematic's order
np::pin a metal1 [expr {($xn + $xp)/2}] $ya
np::pin b metal1 [expr {($xn + $xp)/2}] $yb
np::pin en metal1 {*}[lindex [dict get $n gate] 0]
np::pin en_n metal1 {*}[lindex [dict get $p gate] 0]
np::pin VDD metal1 2.35 [expr {$ytop/2}]
np::pin VSS metal1 -1.05 [expr {$ytop/2}]

np::finish np_tg [file join [file dirname [info script]] .. build layout]
quit -noprompt
