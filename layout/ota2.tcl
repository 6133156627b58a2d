# OTA2 layout for Magic with the IHP SG13G2 tech (run from the output folder)

# devices: name, kind, drain gate source body, total width, length, fingers.
# Sizes are those of the OTA2 schematic, and LVS holds the two equal. Fingers are
# the layout's choice: a matched group needs equal finger widths and lengths.
# Resistors give one rhigh unit and, as fingers, R's units in series or the units
# in parallel in each of an R_k half's two series groups; CMID gives its plate.
set devices {
    MBIAS        n IB    IB    VSS   VSS   20   4    2
    MBIASP       n BIASP IB    VSS   VSS   10   4    1
    MCASPSINK    n CASP  IB    VSS   VSS   5    4    1
    MCASN        n CASN  CASN  VSS   VSS   1    3    1
    MSINK        n MID   IB    VSS   VSS   140  4    14
    MCASCIN      n NIN   CASN  NS    VSS   8    0.5  4
    MMIRRORIN    n NS    NIN   VSS   VSS   8    1.5  4
    MMIRROROUT   n NO    NIN   VSS   VSS   8    1.5  4
    MCASCOUT     n OUT   CASN  NO    VSS   8    0.5  4
    MBOOTA       n BOOTA BOOTA FA    FA    1    4    1
    MCASFA       n GA    BOOTA DA    FA    10   1    2
    MFOLLOWA     n DA    O1    FA    FA    40   1    8
    MFOLLOWB     n DB    X     FB    FB    40   1    8
    MCASFB       n GB    BOOTB DB    FB    10   1    2
    MBOOTB       n BOOTB BOOTB FB    FB    1    4    1
    MDIODEP      p BIASP BIASP VDD   VDD   10   2    2
    MCASP        p CASP  CASP  VDD   VDD   2    6    1
    MCASNSOURCE  p CASN  BIASP VDD   VDD   5    2    1
    MBOOTSOURCEA p BOOTA BIASP VDD   VDD   4    2    1
    MBOOTSOURCEB p BOOTB BIASP VDD   VDD   4    2    1
    MLOADA       p GA    BIASP VDD   VDD   40   2    8
    MLOADB       p GB    BIASP VDD   VDD   40   2    8
    MSHUNTCASCA  p FA    CASP  SA    VDD   8    0.3  4
    MSHUNTA      p SA    GA    VDD   VDD   12   0.4  4
    MCOPYA       p PA    GA    VDD   VDD   12   0.4  4
    MCOPYB       p PB    GB    VDD   VDD   12   0.4  4
    MSHUNTB      p SB    GB    VDD   VDD   12   0.4  4
    MSHUNTCASCB  p FB    CASP  SB    VDD   8    0.3  4
    MCASCA       p OUT   CASP  PA    VDD   8    0.3  4
    MCASCB       p NIN   CASP  PB    VDD   8    0.3  4
    RMAIN        r O1    -     X     VSS   1    4.26 30
    RKA          r FA    -     MID   VSS   1    4.26 6
    RKB          r FB    -     MID   VSS   1    4.26 6
    CMID         c MID   -     VSS   VSS   57.7 57.7 1
}

# transistor rows from the bottom, above the resistor array, one kind to a row.
# single: one device; match: devices with one source on one diffusion in common
# centroid; islands: a diffusion for each finger pair, in common centroid; wells
# (first in its row): isolated p-wells, a device listed in two is split between them
set rows {
    {single MSINK single MBIAS}
    {match {MMIRRORIN MMIRROROUT} islands {MCASCIN MCASCOUT} single MBIASP single MCASPSINK}
    {match {MSHUNTA MCOPYA MSHUNTB MCOPYB} islands {MSHUNTCASCA MCASCA MSHUNTCASCB MCASCB}}
    {match {MLOADA MLOADB} single MDIODEP single MCASP single MCASNSOURCE single MBOOTSOURCEA single MBOOTSOURCEB}
    {wells {{MCASFA MBOOTA} MFOLLOWA MFOLLOWB MFOLLOWB MFOLLOWA {MBOOTB MCASFB}} single MCASN}
}

# resistor array dummies at each end, and the ports in the schematic's order
set dummies 3
set ports {VDD VSS IB O1 X OUT}

# rule values used below (um)
set unit_pitch 1.9
set pin_pitch 0.7
set track_pitch 0.7
set column_pitch 0.8
set group_gap 1.2
set row_gap 1.0
set cap_gap 2.0

# shapes: the first pass only measures, so rect and place draw nothing until drawing is set
set drawing 0

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {type x1 y1 x2 y2} {
    if {!$::drawing} { return }
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $type
}

proc square {type x y h} {
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via_pad {below cut above x y} {
    square $below $x $y 0.15
    square $above $x $y 0.15
    square $cut $x $y 0.1
}

proc via1_pad {x y} { via_pad m1 via1 m2 $x $y }
proc via2_pad {x y} { via_pad m2 via2 m3 $x $y }
proc via3_pad {x y} { via_pad m3 via3 m4 $x $y }

proc via_stack_m3_m5 {x y} {
    foreach type {m3 m4 m5} { square $type $x $y 0.3 }
    foreach cut {via3 via4} { square $cut $x $y 0.1 }
}

proc place {cell x y} {
    if {!$::drawing} { return }
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
}

# pins: points on metal1 (or metal2, metal3) wired to their net's track in the current channel
set pins {}
set channel 0
proc pin {net x y {layer m1}} {
    lappend ::pins [list $net [snap $x] [snap $y] $layer $::channel]
}

# strip: diffusion segments, each {column gate column ... gate column} by net.
# Every column is a pin; each gate net gets a poly bar level of its own and a
# metal1 line to a pin right of the strip.
proc strip {kind x0 y0 w l segments} {
    if {$kind eq "n"} {
        set diff ndiff; set contact ndiffc
    } else {
        set diff pdiff; set contact pdiffc
    }
    set y1 [expr {$y0 + $w}]
    set pitch [expr {max($l + 0.4, $::pin_pitch)}]
    set x $x0
    set fingers {}
    foreach segment $segments {
        set n [expr {[llength $segment] / 2}]
        set right [expr {$x + 0.3 + $n * $pitch}]
        rect $diff $x $y0 $right $y1
        for {set j 0} {$j <= $n} {incr j} {
            set cx [expr {$x + 0.15 + $j * $pitch}]
            rect $contact [expr {$cx - 0.08}] [expr {$y0 + 0.07}] [expr {$cx + 0.08}] [expr {$y1 - 0.07}]
            rect m1 [expr {$cx - 0.08}] [expr {$y0 + 0.02}] [expr {$cx + 0.08}] [expr {$y1 - 0.02}]
            pin [lindex $segment [expr {2 * $j}]] $cx [expr {$y1 - 0.15}]
        }
        for {set i 0} {$i < $n} {incr i} {
            lappend fingers [lindex $segment [expr {2 * $i + 1}]] [expr {$x + 0.15 + ($pitch - $l) / 2 + $i * $pitch}]
        }
        set x [expr {$right + 0.4}]
    }
    set right [expr {$x - 0.4}]

    # gate levels and runs
    set levels {}
    set runs {}
    foreach {net gx} $fingers {
        if {$net ni $levels} { lappend levels $net }
        if {[llength $runs] && [lindex $runs end 0] eq $net} {
            lset runs end 2 [expr {$gx + $l}]
        } else {
            lappend runs [list $net $gx [expr {$gx + $l}]]
        }
    }
    foreach {net gx} $fingers {
        set bar [expr {$y1 + 0.45 + [lsearch $levels $net] * 0.7}]
        rect poly $gx [expr {$y0 - 0.18}] [expr {$gx + $l}] [expr {$bar + 0.3}]
    }

    # poly bars and gate lines
    set pin_x [expr {$right + 0.6}]
    foreach net $levels {
        set bar [expr {$y1 + 0.45 + [lsearch $levels $net] * 0.7}]
        set first {}
        foreach run $runs {
            lassign $run run_net left run_right
            if {$run_net ne $net} { continue }
            set cx [expr {($left + $run_right) / 2}]
            rect poly [expr {min($left, $cx - 0.15)}] $bar [expr {max($run_right, $cx + 0.15)}] [expr {$bar + 0.3}]
            rect pc [expr {$cx - 0.08}] [expr {$bar + 0.07}] [expr {$cx + 0.08}] [expr {$bar + 0.23}]
            if {$first eq {}} { set first [expr {$cx - 0.15}] }
        }
        rect m1 $first [expr {$bar + 0.01}] [expr {$pin_x + 0.15}] [expr {$bar + 0.29}]
        pin $net $pin_x [expr {$bar + 0.15}]
        set pin_x [expr {$pin_x + 0.7}]
    }
    return [list [expr {$pin_x - 0.55}] [expr {$y1 + 0.45 + [llength $levels] * 0.7 - 0.4}]]
}

# common-centroid order: half of each device's units spread evenly, then mirrored
proc centroid_order {names counts} {
    set half {}
    set middle {}
    foreach name $names count $counts {
        lappend half [expr {$count / 2}]
        if {$count % 2} { lappend middle $name }
    }
    set used [lrepeat [llength $names] 0]
    set first {}
    for {set k 0} {$k < [tcl::mathop::+ {*}$half]} {incr k} {
        set best -1
        set most -1.0
        for {set i 0} {$i < [llength $names]} {incr i} {
            set h [lindex $half $i]
            if {$h == 0} { continue }
            set left [expr {double($h - [lindex $used $i]) / $h}]
            if {$left > $most} { set most $left; set best $i }
        }
        lappend first [lindex $names $best]
        lset used $best [expr {[lindex $used $best] + 1}]
    }
    return [concat $first $middle [lreverse $first]]
}

# units of two fingers about a drain
proc finger_units {names share} {
    global device
    lassign $device([lindex $names 0]) kind drain gate source body w l nf
    set finger [expr {double($w) / $nf}]
    set counts {}
    foreach name $names {
        lassign [lrange $device($name) 5 7] w2 l2 nf2
        if {abs(double($w2) / $nf2 - $finger) > 1e-6 || $l2 != $l} { error "$names: unequal fingers" }
        if {$nf2 % (2 * $share)} { error "$name: $nf2 fingers do not make units of two in $share parts" }
        lappend counts [expr {$nf2 / 2 / $share}]
    }
    return [list $kind $body $finger $l $counts]
}

# one group at x0, diffusions from y0
proc group {type names x0 y0 {share 1}} {
    global device placed
    foreach name $names { set placed($name) [expr {$placed($name) + 1.0 / $share}] }
    if {$type eq "single"} {
        lassign $device($names) kind drain gate source body w l nf
        set items [list $source]
        for {set i 0} {$i < $nf} {incr i} {
            lappend items $gate [expr {$i % 2 ? $source : $drain}]
        }
        return [strip $kind $x0 $y0 [expr {double($w) / $nf}] $l [list $items]]
    }
    lassign [finger_units $names $share] kind body finger l counts
    set order [centroid_order $names $counts]
    if {$type eq "match"} {
        set source [lindex $device([lindex $names 0]) 3]
        set items [list $source $body]
        foreach name $order {
            lassign [lrange $device($name) 1 3] drain gate source2
            if {$source2 ne $source} { error "$names: match needs one source" }
            lappend items $source $gate $drain $gate
        }
        lappend items $source $body $source
        return [strip $kind $x0 $y0 $finger $l [list $items]]
    }

    # islands, neighbours of one device merged
    set segments [list [list $body $body $body]]
    set previous {}
    foreach name $order {
        lassign [lrange $device($name) 1 3] drain gate source
        if {$name eq $previous} {
            lset segments end [concat [lindex $segments end] [list $gate $drain $gate $source]]
        } else {
            lappend segments [list $source $gate $drain $gate $source]
        }
        set previous $name
    }
    lappend segments [list $body $body $body]
    return [strip $kind $x0 $y0 $finger $l $segments]
}

# tap strip
proc tap {kind x0 x1 y net} {
    if {$kind eq "p"} {
        set diff psd; set contact psc
    } else {
        set diff nsd; set contact nsc
    }
    rect $diff $x0 $y $x1 [expr {$y + 0.30}]
    rect $contact [expr {$x0 + 0.07}] [expr {$y + 0.07}] [expr {$x1 - 0.07}] [expr {$y + 0.23}]
    rect m1 [expr {$x0 + 0.02}] [expr {$y + 0.01}] [expr {$x1 - 0.02}] [expr {$y + 0.29}]
    pin $net [expr {$x0 + 0.3}] [expr {$y + 0.15}]
}

# transistor row
proc transistor_row {groups y} {
    global device group_gap
    set x 1.0
    set tap_left 0
    set kind {}
    set top 0
    foreach {type names} $groups {
        if {$type eq "wells"} {
            lassign [well_row $names [expr {$x - 1.0}] $y] right height
            set tap_left [expr {$right + 1.5}]
            set x [expr {$tap_left + 1.0}]
        } else {
            set this [lindex $device([lindex $names 0]) 0]
            if {$kind ne {} && $this ne $kind} { error "row of $names mixes n and p groups" }
            set kind $this
            lassign [group $type $names $x [expr {$y + 1.0}]] right height
            set x [expr {$right + $group_gap}]
        }
        set top [expr {max($top, $height)}]
    }
    if {$kind eq "p"} {
        tap n $tap_left $right $y VDD
        rect nwell [expr {$tap_left - 0.5}] [expr {$y - 0.5}] [expr {$right + 0.5}] [expr {$top + 0.3}]
    } elseif {$kind eq "n"} {
        tap p $tap_left $right $y VSS
    }
    return [list [expr {$right + 0.5}] [expr {$top + 0.3}]]
}

# isolated p-wells over one nBuLay, in an n-well ring on VDD
proc well_row {wells x0 y} {
    global device group_gap
    foreach well $wells {
        foreach name $well { incr share($name) }
    }
    set left [expr {$x0 + 1.5}]
    set y0 [expr {$y + 2.8}]
    set top $y0
    set edges {}
    foreach well $wells {
        set x [expr {$left + 1.35}]
        foreach name $well {
            set type [expr {$share($name) > 1 ? "match" : "single"}]
            lassign [group $type $name $x $y0 $share($name)] right height
            set x [expr {$right + $group_gap}]
            set top [expr {max($top, $height)}]
        }
        set right [expr {$x - $group_gap + 0.5}]
        lappend edges $left $right [lindex $device([lindex $well 0]) 4]
        set left [expr {$right + 1.2}]
    }
    set right [expr {$left - 1.2 + 1.0}]
    set pwell_top [expr {$top + 0.5}]
    rect dnwell [expr {$x0 + 0.5}] [expr {$y + 0.5}] $right [expr {$pwell_top + 1.0}]
    rect nwell $x0 $y [expr {$right + 0.5}] [expr {$pwell_top + 1.5}]
    foreach {left island_right body} $edges {
        rect pwell $left [expr {$y + 1.5}] $island_right $pwell_top
        tap p [expr {$left + 0.45}] [expr {$island_right - 0.45}] [expr {$y + 1.95}] $body
    }
    tap n [expr {$x0 + 0.7}] [expr {$right - 0.2}] [expr {$y + 0.6}] VDD
    return [list [expr {$right + 0.5}] [expr {$pwell_top + 1.5}]]
}

# resistor array: one row of rhigh units. Each R_k group has half its units
# left of the centre slot and their mirror images right of it, so R and every
# R_k group share one centroid.
proc resistor_row {y} {
    global r_units rk_parallel dummies unit_pitch unit_l device
    set slots [expr {$r_units + 4 * $rk_parallel}]
    if {$rk_parallel % 2} { error "rk_parallel must be even to split each R_k group about the centre" }
    set side [expr {2 * $rk_parallel}]
    for {set j 0} {$j < $side} {incr j} {
        set slot [expr {int(($j + 0.5) * ($slots / 2) / $side)}]
        set role [lindex {outer_a outer_b inner_a inner_b} [expr {$j % 4}]]
        set roles($slot) $role
        set roles([expr {$slots - 1 - $slot}]) $role
    }

    set pad_y [expr {$unit_l / 2.0 + 0.24}]
    set jumper [expr {$pad_y + 0.60}]
    set array_y [expr {$y + $jumper + 1.45}]
    set up [expr {$array_y + $pad_y}]
    set down [expr {$array_y - $pad_y}]
    set lane(a) [expr {$y + 0.85}]
    set lane(b) [expr {$y + 0.15}]
    set centre_lane [expr {$array_y + $jumper + 0.75}]
    set chain {}
    set inner {}
    for {set slot -$dummies} {$slot < $slots + $dummies} {incr slot} {
        set cx [expr {0.5 + ($slot + $dummies + 0.5) * $unit_pitch}]
        place ota2_runit $cx $array_y
        if {$slot < 0 || $slot >= $slots} {
            via1_pad $cx $down
            via1_pad $cx $up
            rect m2 [expr {$cx - 0.15}] $down [expr {$cx + 0.15}] $up
            pin VSS $cx $up
            continue
        }
        if {![info exists roles($slot)]} {
            lappend chain $cx
            continue
        }

        # R_k unit
        lassign [split $roles($slot) _] position half
        via1_pad $cx $down
        rect m2 [expr {$cx - 0.15}] $lane($half) [expr {$cx + 0.15}] $down
        via2_pad $cx $lane($half)
        lappend lane_x($half) $cx
        if {$position eq "outer"} {
            pin [lindex $device([string toupper RK$half]) 1] $cx $up
        } else {
            via1_pad $cx $up
            rect m2 [expr {$cx - 0.15}] $up [expr {$cx + 0.15}] $centre_lane
            via2_pad $cx $centre_lane
            lappend inner $cx
        }
    }
    if {[llength $chain] != $r_units} { error "R has [llength $chain] units, expected $r_units" }
    foreach half {a b} {
        set xs [lsort -real $lane_x($half)]
        rect m3 [expr {[lindex $xs 0] - 0.15}] [expr {$lane($half) - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$lane($half) + 0.15}]
    }

    # R_k centre lane, joined to MID once
    set inner [lsort -real $inner]
    set tap_x [expr {[lindex $inner end] + $unit_pitch / 2}]
    rect m3 [expr {[lindex $inner 0] - 0.15}] [expr {$centre_lane - 0.15}] [expr {$tap_x + 0.15}] [expr {$centre_lane + 0.15}]
    via2_pad $tap_x $centre_lane
    pin [lindex $device(RKA) 3] $tap_x $centre_lane m2

    # R in series
    for {set i 0} {$i < $r_units - 1} {incr i} {
        set a [lindex $chain $i]
        set b [lindex $chain [expr {$i + 1}]]
        if {$i % 2 == 0} {
            set y0 $up; set y1 [expr {$array_y + $jumper}]
        } else {
            set y0 $down; set y1 [expr {$array_y - $jumper}]
        }
        set lo [expr {min($y0, $y1)}]; set hi [expr {max($y0, $y1)}]
        rect m1 [expr {$a - 0.14}] [expr {$lo - 0.14}] [expr {$a + 0.14}] [expr {$hi + 0.14}]
        rect m1 [expr {$b - 0.14}] [expr {$lo - 0.14}] [expr {$b + 0.14}] [expr {$hi + 0.14}]
        rect m1 [expr {$a - 0.14}] [expr {$y1 - 0.14}] [expr {$b + 0.14}] [expr {$y1 + 0.14}]
    }
    lassign $device(RMAIN) - first - last
    pin $first [lindex $chain 0] $down
    pin $last [lindex $chain end] [expr {$r_units % 2 ? $up : $down}]
    set right [expr {0.5 + ($slots + 2 * $dummies) * $unit_pitch + 0.5}]
    return [list $right [expr {$centre_lane + 0.15}]]
}

# MID capacitor, plate corner at (x, y); its pins drop into channel 0
proc capacitor {x y pin_y vss_x mid_x} {
    global device
    lassign $device(CMID) - top - bottom - cap_w cap_l
    set cx [expr {$x + $cap_w / 2 + 0.6}]
    set cy [expr {$y + $cap_l / 2 + 0.6}]
    place ota2_cmid $cx $cy
    set half_w [expr {$cap_w / 2 - 0.36}]
    set half_l [expr {$cap_l / 2 - 0.36}]
    rect m6 [expr {$cx - $half_w}] [expr {$cy - $half_l}] [expr {$cx + $half_w}] [expr {$cy + $half_l}]
    via_stack_m3_m5 $vss_x $pin_y
    rect m5 [expr {$vss_x - 0.5}] [expr {$pin_y - 0.5}] [expr {$vss_x + 0.5}] [expr {$y + 1.0}]
    via_stack_m3_m5 $mid_x $pin_y
    rect m5 [expr {$mid_x - 1.0}] [expr {$pin_y - 1.0}] [expr {$mid_x + 1.0}] [expr {$pin_y + 1.0}]
    rect via5 [expr {$mid_x - 0.45}] [expr {$pin_y - 0.45}] [expr {$mid_x + 0.45}] [expr {$pin_y + 0.45}]
    rect m6 [expr {$mid_x - 1.3}] [expr {$pin_y - 1.3}] [expr {$mid_x + 1.3}] [expr {$cy - $half_l + 1.0}]
    set ::channel 0
    pin $bottom $vss_x $pin_y m3
    pin $top $mid_x $pin_y m3
}

# all rows
proc draw_rows {} {
    global rows row_y row_right row_top
    set ::pins {}
    set ::channel 0
    lassign [resistor_row $row_y(0)] row_right(0) row_top(0)
    set index 1
    foreach groups $rows {
        set ::channel $index
        lassign [transistor_row $groups $row_y($index)] row_right($index) row_top($index)
        incr index
    }
}

# load the device table
foreach {name kind drain gate source body w l nf} $devices {
    set device($name) [list $kind $drain $gate $source $body $w $l $nf]
    if {$kind in {n p}} { set placed($name) 0 }
}
lassign [lrange $device(RMAIN) 5 7] unit_w unit_l r_units
set rk_parallel [lindex $device(RKA) 7]
foreach name {RKA RKB} {
    if {[lrange $device($name) 5 7] ne [list $unit_w $unit_l $rk_parallel]} { error "R_k halves must be equal, of R's unit" }
}
lassign [lrange $device(CMID) 5 6] cap_w cap_l

# kit cells
load ota2_runit -silent
sg13g2::rhigh_draw [dict merge [sg13g2::rhigh_defaults] \
    [list w $unit_w l $unit_l guard 0 bar 0 vias 0 doports 0]]
save ota2_runit
load ota2_cmid -silent
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $cap_w l $cap_l doports 0]]
save ota2_cmid
load ota2 -silent

# first pass
for {set index 0} {$index <= [llength $rows]} {incr index} { set row_y($index) 0 }
draw_rows
foreach name [array names placed] {
    if {abs($placed($name) - 1) > 1e-9} { error "$name is placed $placed($name) times" }
}

# capacitor pins, between resistor columns
set cap_left [expr {$row_right(0) - $cap_w - 1.2}]
set vss_x [expr {0.5 + 2 * $unit_pitch * ceil(($cap_left + 1.0 - 0.5) / (2 * $unit_pitch))}]
set mid_x [expr {$vss_x + 2 * $unit_pitch}]
capacitor $cap_left 0 0 $vss_x $mid_x

# metal4 columns for nets in several channels
foreach entry $pins {
    lassign $entry net x y layer c
    lappend reach($c,$net) $x
    lappend all_x($net) $x
    if {![info exists channels($net)] || $c ni $channels($net)} { lappend channels($net) $c }
}
set taken {}
foreach net [lsort [array names channels]] {
    if {[llength $channels($net)] < 2} { continue }
    set xs [lsort -real $all_x($net)]
    set want [lindex $xs [expr {[llength $xs] / 2}]]
    set best {}
    for {set x 0.5} {$x < $cap_left - 2.0} {set x [expr {$x + 0.1}]} {
        if {[lsearch -exact [lmap other $taken {expr {abs($other - $x) < $column_pitch}}] 1] >= 0} { continue }
        if {$best eq {} || abs($x - $want) < abs($best - $want)} { set best $x }
    }
    if {$best eq {}} { error "no room for the $net column" }
    set column($net) [snap $best]
    lappend taken $column($net)
}

# tracks, shared by spans apart
for {set c 0} {$c <= [llength $rows]} {incr c} {
    set spans {}
    foreach key [array names reach $c,*] {
        set net [lindex [split $key ,] 1]
        set xs $reach($key)
        if {[info exists column($net)]} { lappend xs $column($net) }
        set xs [lsort -real $xs]
        lappend spans [list $net [lindex $xs 0] [expr {max([lindex $xs end], [lindex $xs 0] + 0.25)}]]
    }
    set ends {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net lo hi
        set found -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + $pin_pitch <= $lo} { set found $t; break }
        }
        if {$found < 0} { set found [llength $ends]; lappend ends $hi } else { lset ends $found $hi }
        set track($c,$net) $found
        set span_of($c,$net) [list $lo $hi]
    }
    set track_count($c) [llength $ends]
}

# heights: rows too wide for the capacitor's side go above it, after the others
set beside {0}
set above {}
for {set c 1} {$c <= [llength $rows]} {incr c} {
    if {$row_right($c) > $cap_left - $cap_gap} { lappend above $c } else { lappend beside $c }
}
set y 0
set cap_top 0
foreach c [concat $beside $above] {
    if {$c > 0 && $row_right($c) > $cap_left - $cap_gap && $y < $cap_top + $row_gap} {
        set y [expr {$cap_top + $row_gap}]
    }
    set row_y($c) $y
    set channel_y($c) [expr {$y + $row_top($c) + $row_gap}]
    set y [expr {$channel_y($c) + $track_count($c) * $track_pitch + $row_gap}]
    if {$c == 0} {
        set cap_pin_y [expr {$y + 0.3}]
        set cap_bottom [expr {$cap_pin_y + 2.2}]
        set cap_top [expr {$cap_bottom + $cap_l + 1.2}]
    }
}

proc track_y {c net} {
    return [expr {$::channel_y($c) + 0.15 + $::track($c,$net) * $::track_pitch}]
}

# second pass
set drawing 1
draw_rows
capacitor $cap_left $cap_bottom $cap_pin_y $vss_x $mid_x

# pin stubs
set pins [lsort -real -index 1 $pins]
foreach entry $pins {
    lassign $entry net x y layer c
    set previous [lindex [array get last_x $c] 1]
    if {$previous ne {} && $x - $previous < $pin_pitch - 0.001} { error "pins closer than $pin_pitch um at x = $x in channel $c" }
    set last_x($c) $x
    set ty [track_y $c $net]
    if {$layer eq "m1"} { via1_pad $x $y } elseif {$layer eq "m3"} { via2_pad $x $y }
    rect m2 [expr {$x - 0.15}] [expr {min($y, $ty)}] [expr {$x + 0.15}] [expr {max($y, $ty)}]
    via2_pad $x $ty
}

# tracks and columns
foreach key [array names track] {
    lassign [split $key ,] c net
    lassign $span_of($key) lo hi
    set ty [track_y $c $net]
    rect m3 [expr {$lo - 0.15}] [expr {$ty - 0.15}] [expr {$hi + 0.15}] [expr {$ty + 0.15}]
    lappend track_y($net) $ty
}
foreach net [array names column] {
    set ys [lsort -real $track_y($net)]
    set x $column($net)
    rect m4 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.15}]
    foreach ty $ys { via3_pad $x $ty }
}

# ports
set index 1
foreach net $ports {
    set c [lindex [lsort -integer $channels($net)] 0]
    set ty [track_y $c $net]
    set x [lindex $span_of($c,$net) 0]
    box values [snap [expr {$x - 0.15}]]um [snap [expr {$ty - 0.15}]]um [snap [expr {$x + 0.15}]]um [snap [expr {$ty + 0.15}]]um
    label $net c m3
    port make $index
    incr index
}

select top cell
save ota2
gds write ota2_magic.gds
quit -noprompt
