# np_core: transconductor, buffers and switches
source [file join [file dirname [info script]] devices.tcl]
set here [file dirname [info script]]
set built [file normalize [file join $here .. build layout]]
addpath $built

# Read each cell's outline and port labels from its built .mag
proc cell_pins {cell} {
    global built
    load $cell -silent
    select top cell
    set outline [box values]
    set pins {}
    set handle [open [file join $built $cell.mag]]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer x1 y1 x2 y2 name]} {
            dict set pins $name [list [expr {($x1 + $x2) * 0.0025}] [expr {($y1 + $y2) * 0.0025}] $layer]
        }
    }
    close $handle
    return [list $outline $pins]
}

set level {metal1 1 metal2 2 metal3 3 metal4 4}
foreach cell {np_gm np_buf np_hold np_tg} {
    lassign [cell_pins $cell] outline($cell) pins($cell)
}
select clear

file delete [file join $built np_core.mag]
np::begin np_core

# Place an instance with its origin at (x,y); its ports join the table of pins to wire
proc place {inst cell x y} {
    global pins placed
    box [np::snap $x]um [np::snap $y]um [np::snap $x]um [np::snap $y]um
    getcell $cell child 0 0
    select clear
    dict for {name pin} $pins($cell) {
        lassign $pin px py layer
        dict set placed $inst $name [list [expr {$x + $px}] [expr {$y + $py}] $layer]
    }
}

# Floorplan: the transconductor on the right; the buffers and switches stacked on its left with
# the wiring channel between them. The switches sit level with the transconductor's output so
# that ota stays short.
set gap 1.5
set pitch 0.8
set nets {VDD VSS in out cap ota hold phi phi_n phib phib_n ibn_gm ibn_out ibn_hold}
set column 0
foreach cell {np_buf np_hold np_tg} {
    lassign $outline($cell) x1 y1 x2 y2
    set column [expr {max($column, $x2 - $x1)}]
}
set channel [expr {$column + $gap}]
set xgm [expr {$channel + [llength $nets] * $pitch + $gap - [lindex $outline(np_gm) 0]}]
place xgm np_gm $xgm [expr {-[lindex $outline(np_gm) 1]}]

lassign [dict get $placed xgm out] - yota
proc left_of {cell} {
    global outline
    return [expr {-[lindex $outline($cell) 0]}]
}
proc height {cell} {
    global outline
    return [expr {[lindex $outline($cell) 3] - [lindex $outline($cell) 1]}]
}
place xb1 np_buf [left_of np_buf] [expr {-[lindex $outline(np_buf) 1]}]
# B2 sits above B1. The transconductor's input stubs cross the channel to the in and out tracks,
# so where one of B2's signal port rows would come within 1 um of them, B2 moves up until all
# clear (its supply stubs end on the VDD and VSS tracks, short of those stubs).
lassign [dict get $placed xgm inp] - yin1
lassign [dict get $placed xgm inn] - yin2
set below [expr {min($yin1, $yin2) - 1}]
set above [expr {max($yin1, $yin2) + 1}]
set yb2 [expr {[height np_buf] + 3 - [lindex $outline(np_hold) 1]}]
set lowest {}
set clash 0
dict for {name pin} $pins(np_hold) {
    if {$name in {VDD VSS}} { continue }
    set y [expr {$yb2 + [lindex $pin 1]}]
    if {$y > $below && $y < $above} { set clash 1 }
    lappend lowest [lindex $pin 1]
}
if {$clash} {
    set yb2 [expr {$above - [tcl::mathfunc::min {*}$lowest]}]
}
place xb2 np_hold [left_of np_hold] $yb2
place xs2 np_tg [left_of np_tg] [expr {$yota - [height np_tg] - 4 - [lindex $outline(np_tg) 1]}]
place xs1 np_tg [left_of np_tg] [expr {$yota + 4 - [lindex $outline(np_tg) 1]}]

# Netlist of the core: each net and the instance ports on it
set wiring {
    VDD {xgm VDD xb1 VDD xb2 VDD xs1 VDD xs2 VDD}
    VSS {xgm VSS xb1 VSS xb2 VSS xs1 VSS xs2 VSS}
    in {xgm inp}
    out {xgm inn xb1 inn xb1 out}
    cap {xs1 b xb2 inp xb1 inp}
    ota {xgm out xs1 a xs2 b}
    hold {xb2 inn xb2 out xs2 a}
    phi {xs1 en}
    phi_n {xs1 en_n}
    phib {xs2 en}
    phib_n {xs2 en_n}
    ibn_gm {xgm ibn}
    ibn_out {xb1 ibn}
    ibn_hold {xb2 ibn}
}

# The switches' ports share rows, so each leaves its cell on metal3 first, to a row of its own.
# ota's stubs (xs1 a, xs2 b) run beside a supply stub and the phase stubs beside cap and hold:
# a phase stub beside ota put about 1 fF of one phase, and 0.2 fF of its complement, onto ota,
# a charge that the switch's state splits unequally between the edges and d*gm turns into offset.
set jogs {
    xs1 {en {0 -0.9} en_n {0 -1.7} VSS {0 0.9} VDD {0 1.7} a {0 2.5} b {0 -2.5}}
    xs2 {en {0 0.9} en_n {0 1.7} VSS {0 -0.9} VDD {0 -1.7} a {0 2.5} b {0 -2.5}}
}

# From a port up to metal3. A metal1 port gets a narrow tall via pad, as the gate contacts
# have, to keep clear of the stubs beside it.
proc port_stack {x y layer} {
    global level
    if {$layer eq "metal1"} {
        np::rect metal1 [expr {$x - 0.105}] [expr {$y - 0.225}] [expr {$x + 0.105}] [expr {$y + 0.225}]
        np::rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        np::rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
        np::vstack $x $y 2 3
    } else {
        np::vstack $x $y [dict get $level $layer] 3
    }
}

# Wire each net: a vertical metal3 track in the channel, and from each port a via stack to
# metal3, an optional metal3 jog, and a metal4 stub across to the track
set k 0
foreach net $nets {
    set xt [expr {$channel + $pitch * ($k + 0.5)}]
    set ys {}
    foreach {inst port} [dict get $wiring $net] {
        lassign [dict get $placed $inst $port] x y layer
        port_stack $x $y $layer
        if {[dict exists $jogs $inst $port]} {
            lassign [dict get $jogs $inst $port] dx dy
            np::wire metal3 $x $y [expr {$x + $dx}] [expr {$y + $dy}] 0.3
            set x [expr {$x + $dx}]
            set y [expr {$y + $dy}]
        }
        np::vstack $x $y 3 4
        np::wire metal4 $x $y $xt $y 0.3
        np::vstack $xt $y 3 4
        lappend ys $y
    }
    set ybot [tcl::mathfunc::min {*}$ys]
    set ytop [tcl::mathfunc::max {*}$ys]
    if {[llength $ys] == 1} { set ytop [expr {$ybot + 1}] }
    np::wire metal3 $xt $ybot $xt $ytop 0.3
    # The supplies are labelled on taps of the core's own, which tie the substrate and a well
    if {$net eq "VSS"} {
        set yt [expr {$ybot - 3}]
        np::tap ptap [expr {$xt - 0.5}] [expr {$yt - 0.5}] [expr {$xt + 0.5}] [expr {$yt + 0.5}]
        np::wire metal1 $xt $yt $xt $ybot 0.3
        np::rect metal1 [expr {$xt - 0.2}] [expr {$ybot - 0.2}] [expr {$xt + 0.2}] [expr {$ybot + 0.2}]
        port_stack $xt $ybot metal1
        np::pin $net metal1 $xt [expr {$yt - 0.2}]
    } elseif {$net eq "VDD"} {
        set yt [expr {$ytop + 3}]
        np::tap ntap [expr {$xt - 0.5}] [expr {$yt - 0.5}] [expr {$xt + 0.5}] [expr {$yt + 0.5}]
        np::nwell [expr {$xt - 0.81}] [expr {$yt - 0.81}] [expr {$xt + 0.81}] [expr {$yt + 0.81}]
        np::wire metal1 $xt $yt $xt $ytop 0.3
        np::rect metal1 [expr {$xt - 0.2}] [expr {$ytop - 0.2}] [expr {$xt + 0.2}] [expr {$ytop + 0.2}]
        port_stack $xt $ytop metal1
        np::pin $net metal1 $xt [expr {$yt + 0.2}]
    } elseif {$net ne "hold"} {
        np::pin $net metal3 $xt [expr {($ybot + $ytop) / 2}]
    }
    incr k
}

# Write the core alone; its cells keep their own files
select top cell
cd $built
save np_core
gds write np_core.gds
quit -noprompt
