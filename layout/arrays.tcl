# Rows of matched unit stacks and their wiring (Magic, IHP SG13G2)
#
# Builds on devices.tcl. A row is a line of identical series stacks, one a pattern entry, each
# with its own poly spine on the left; entry D is a dummy with its gate and both ends tied.

source [file join [file dirname [info script]] devices.tcl]

namespace eval np {
    # vias waiting for np::vias, which merges neighbours on one bus
    variable pending {}
}

# Via1 or via2 at (x,y), drawn later by np::vias
proc np::v {kind x y} {
    variable pending
    lappend pending [list $kind [snap $x] [snap $y]]
}

# Draw the pending vias. Pads closer than a metal space on one bus are joined, and cuts
# closer than a cut space share one cut.
proc np::vias {} {
    variable pending
    set pads {via1 {metal1 0.31 metal2 0.38} via2 {metal2 0.38 metal3 0.38}}
    set byx [lsort -index 1 -real $pending]
    # cuts
    set cuts {}
    foreach p $byx {
        lassign $p kind x y
        if {[dict exists $cuts $kind,$y] && $x - [dict get $cuts $kind,$y] < 0.45} { continue }
        dict set cuts $kind,$y $x
        set h 0.1
        rect $kind [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    # pads, joined to the last pad on the same layer and height
    set last {}
    foreach p $byx {
        lassign $p kind x y
        foreach {layer a} [dict get $pads $kind] {
            set a2 [expr {$a/2}]
            set x1 [expr {$x - $a2}]
            if {[dict exists $last $layer,$y] && $x - [dict get $last $layer,$y] < 0.6} {
                set x1 [dict get $last $layer,$y]
            }
            rect $layer $x1 [expr {$y - $a2}] [expr {$x + $a2}] [expr {$y + $a2}]
            dict set last $layer,$y $x
        }
    }
    set pending {}
}

# Outline of one unit stack: strip width at the contacts, height, middle of the gates
proc np::unit {n w l} {
    variable cnt
    variable cnt_enc
    variable cnt_gate
    variable poly_sp
    set wc [expr {max($w, $cnt + 2*$cnt_enc)}]
    set cg [expr {$wc > $w ? 2*$cnt_enc : $cnt_gate}]
    set ends [expr {$cnt_enc + $cnt + $cg}]
    set h [expr {2*$ends + $n*$l + ($n - 1)*$poly_sp}]
    return [dict create wc $wc ends $ends h $h gmid [expr {$ends + ($n*$l + ($n - 1)*$poly_sp)/2.0}]]
}

# Common-centroid pattern: half of it interleaved from the outside in, then mirrored.
# counts is a list of group and count (every count even).
proc np::mirrored {counts} {
    set left {}
    set more 1
    while {$more} {
        set more 0
        foreach {g k} $counts {
            set have [llength [lsearch -all -exact $left $g]]
            if {$have < $k/2} {
                lappend left $g
                set more 1
            }
        }
    }
    return [concat $left [lreverse $left]]
}

# Plan of a row from x (left poly edge): a dummy D at each end, and neighbouring entries on
# one gate net (-gate maps groups to nets; by default each entry has its own) in one run under
# shared gates, with its spine(s) by -spine. Returns a dict: runs (each a list of entry
# indices), xcs (strip centres), spines (of each run), width.
proc np::plan {x pattern n w l args} {
    variable endcap
    variable poly_sp
    set o [dict merge {-gate {} -spine left -gap 0.21} $args]
    set wc [dict get [unit $n $w $l] wc]
    set entries [concat D $pattern D]
    set runs {}
    set i 0
    set last {}
    foreach g $entries {
        set net "$g#$i"
        if {$g ne "D" && [dict exists [dict get $o -gate] $g]} { set net [dict get [dict get $o -gate] $g] }
        if {$net eq $last} {
            lset runs end [concat [lindex $runs end] $i]
        } else {
            lappend runs [list $i]
        }
        set last $net
        incr i
    }
    set xcs {}
    set spines {}
    set xcur $x
    foreach r $runs {
        set sp [expr {[lindex $entries [lindex $r 0]] eq "D" ? "left" : [dict get $o -spine]}]
        lappend spines $sp
        set pl [expr {$endcap + ($sp in {left both} ? 0.3 : 0)}]
        set pr [expr {$endcap + ($sp in {right both} ? 0.3 : 0)}]
        # a long dummy is as wide as the unit's contacts all along
        set wr $w
        if {[lindex $entries [lindex $r 0]] eq "D" && $n*$l + ($n - 1)*$poly_sp > 10} { set wr $wc }
        set xc [expr {$xcur + $pl + $wr/2.0}]
        foreach e $r {
            lappend xcs $xc
            set xc [expr {$xc + $wc + [dict get $o -gap]}]
        }
        set xcur [expr {[lindex $xcs end] + $wr/2.0 + $pr + $poly_sp}]
    }
    return [dict create runs $runs xcs $xcs spines $spines width [expr {$xcur - $poly_sp - $x}]]
}

# A row of stacks at y (bottom of the strips) as planned by np::plan with the same options, or
# on the strip centres -centres of another row's plan. A dummy is the same strip under one long
# gate, tied with both ends. -gatey maps groups to the height of their run's gate contact
# (default the middle). Returns a list of dicts, one an entry: grp, xc (strip centre), bot, top
# (stub ends), gx, gy (first gate contact of its run), gates (all of them), xl, xr (run's poly).
proc np::row {x y pattern n w l args} {
    set o [dict merge {-type nmos -gatey {} -centres {} -gate {} -spine left -gap 0.21} $args]
    set p [plan $x $pattern $n $w $l -gate [dict get $o -gate] -spine [dict get $o -spine] -gap [dict get $o -gap]]
    set xcs [dict get $p xcs]
    if {[dict get $o -centres] ne {}} { set xcs [dict get $o -centres] }
    set wc [dict get [unit $n $w $l] wc]
    set entries [concat D $pattern D]
    set units {}
    foreach r [dict get $p runs] sp [dict get $p spines] {
        set g [lindex $entries [lindex $r 0]]
        set x0 [lindex $xcs [lindex $r 0]]
        set offs {}
        foreach e $r { lappend offs [expr {[lindex $xcs $e] - $x0}] }
        set sx [expr {$x0 - $wc/2.0}]
        if {$g eq "D"} {
            set s [dummyunit $sx $y $n $w $l [dict get $o -type]]
        } else {
            set gy mid
            if {[dict exists [dict get $o -gatey] $g]} { set gy [dict get [dict get $o -gatey] $g] }
            set s [stack $sx $y $n $w $l -type [dict get $o -type] -offsets $offs -spine $sp -gatey $gy]
        }
        lassign [lindex [dict get $s gate] 0] gx gy
        foreach e $r xc [dict get $s xs] {
            lappend units [dict create grp [lindex $entries $e] xc $xc bot [dict get $s bot] \
                top [dict get $s top] gx $gx gy $gy gates [dict get $s gate] \
                xl [dict get $s xl] xr [dict get $s xr]]
        }
        if {$g eq "D"} {
            # gate and both ends tied along the spine
            set xc [lindex [dict get $s xs] 0]
            wire metal1 $gx [dict get $s bot] $gx [dict get $s top] 0.2
            wire metal1 $gx [expr {[dict get $s bot] + 0.1}] $xc [expr {[dict get $s bot] + 0.1}] 0.2
            wire metal1 $gx [expr {[dict get $s top] - 0.1}] $xc [expr {[dict get $s top] - 0.1}] 0.2
        }
    }
    return $units
}

# Dummy of a unit stack at (x,y), the same outline, every device in it shorted so that LVS drops
# it: one gate over the whole strip while that stays within the model's 10 um, else the unit's n
# gates shortened to leave room for a contact between each two, the strip wide enough for them
proc np::dummyunit {x y n w l type} {
    variable poly_sp
    set u [unit $n $w $l]
    set lt [expr {$n*$l + ($n - 1)*$poly_sp}]
    if {$lt <= 10} {
        return [stack $x $y 1 $w $lt -type $type -spine left]
    }
    set wd [dict get $u wc]
    set gap 0.4
    set ld [format %.3f [expr {floor(([dict get $u h] - 2*0.34 - ($n - 1)*$gap)/$n/0.005 + 1e-6)*0.005}]]
    set keep $poly_sp
    set poly_sp $gap
    set s [stack $x $y $n $wd $ld -type $type -spine left]
    set poly_sp $keep
    set xc [lindex [dict get $s xs] 0]
    set diffc [expr {$type eq "nmos" ? "ndiffc" : "pdiffc"}]
    for {set i 1} {$i < $n} {incr i} {
        set yg [expr {[dict get $s g0] + $i*($ld + $gap) - $gap/2}]
        rect $diffc [expr {$xc - 0.08}] [expr {$yg - 0.08}] [expr {$xc + 0.08}] [expr {$yg + 0.08}]
    }
    rect metal1 [expr {$xc - 0.08}] [dict get $s bot] [expr {$xc + 0.08}] [dict get $s top]
    return $s
}

# Units of a row in the given groups
proc np::pick {units groups} {
    set r {}
    foreach d $units {
        if {[dict get $d grp] in $groups} { lappend r $d }
    }
    return $r
}

# Stub end at (x,y1) down or up to a metal2 bus at y2: metal1, then via1
proc np::drop1 {x y1 y2} {
    rect metal1 [expr {$x - 0.08}] [expr {min($y1,$y2)}] [expr {$x + 0.08}] [expr {max($y1,$y2)}]
    v via1 $x $y2
}

# Stub end at (x,y1) to a metal2 bus at y2 in metal3, over other metal2
proc np::drop3 {x y1 y2} {
    v via1 $x $y1
    v via2 $x $y1
    wire metal3 $x $y1 $x $y2 0.2
    v via2 $x $y2
}

# metal2 at (x,y1) to metal2 at (x,y2) through metal3
proc np::jog {x y1 y2} {
    v via2 $x $y1
    wire metal3 $x $y1 $x $y2 0.2
    v via2 $x $y2
}

# Stub end at (x,y1) to a metal1 rail at y2
proc np::tie {x y1 y2} {
    rect metal1 [expr {$x - 0.08}] [expr {min($y1,$y2)}] [expr {$x + 0.08}] [expr {max($y1,$y2)}]
}

# Horizontal bus
proc np::hbus {layer y x1 x2 {w 0.2}} {
    wire $layer $x1 $y $x2 $y $w
}

# Gate contacts of units onto a metal2 gate bus at their contact height
proc np::gates {units} {
    foreach d $units {
        v via1 [dict get $d gx] [dict get $d gy]
    }
}

# x extent of a list of units' strips and gate contacts
proc np::span {units} {
    set xs {}
    foreach d $units { lappend xs [dict get $d xc] [dict get $d gx] }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# Strip centre of the unit nearest to x
proc np::nearest {units x} {
    set best {}
    foreach d $units {
        set xc [dict get $d xc]
        if {$best eq {} || abs($xc - $x) < abs($best - $x)} { set best $xc }
    }
    return $best
}
