# OTA2 layout for Magic with the IHP SG13G2 tech (run from the output folder)

# devices: name, kind, drain gate source body, total width, length, fingers.
# Sizes are those of the OTA2 schematic, and LVS holds the two equal.
set devices {
    MBIAS        n IB    IB    VSS   VSS   20   4    2
    MBIASP       n BIASP IB    VSS   VSS   10   4    1
    MCASPSINK    n CASP  IB    VSS   VSS   5    4    1
    MCASN        n CASN  CASN  VSS   VSS   1    12   1
    MSINKA       n FA    IB    VSS   VSS   70   4    7
    MSINKB       n FB    IB    VSS   VSS   70   4    7
    MCASCIN      n NIN   CASN  NS    VSS   6    0.5  1
    MMIRRORIN    n NS    NIN   VSS   VSS   6    1    1
    MMIRROROUT   n NO    NIN   VSS   VSS   6    1    1
    MCASCOUT     n OUT   CASN  NO    VSS   6    0.5  1
    MBOOTA       n BOOTA BOOTA FA    FA    1    7    1
    MCASFA       n GA    BOOTA DA    FA    10   1    1
    MFOLLOWA     n DA    O1    FA    FA    40   1    4
    MFOLLOWB     n DB    X     FB    FB    40   1    4
    MCASFB       n GB    BOOTB DB    FB    10   1    1
    MBOOTB       n BOOTB BOOTB FB    FB    1    7    1
    MDIODEP      p BIASP BIASP VDD   VDD   5    2    1
    MCASP        p CASP  CASP  VDD   VDD   1    6    1
    MCASNSOURCE  p CASN  BIASP VDD   VDD   2.5  2    1
    MBOOTSOURCEA p BOOTA BIASP VDD   VDD   2    2    1
    MBOOTSOURCEB p BOOTB BIASP VDD   VDD   2    2    1
    MLOADA       p GA    BIASP VDD   VDD   20   2    4
    MLOADB       p GB    BIASP VDD   VDD   20   2    4
    MSHUNTCASCA  p FA    CASP  SA    VDD   8    0.3  2
    MSHUNTA      p SA    GA    VDD   VDD   12   0.4  3
    MCOPYA       p PA    GA    VDD   VDD   12   0.4  3
    MCOPYB       p PB    GB    VDD   VDD   12   0.4  3
    MSHUNTB      p SB    GB    VDD   VDD   12   0.4  3
    MSHUNTCASCB  p FB    CASP  SB    VDD   8    0.3  2
    MCASCA       p OUT   CASP  PA    VDD   8    0.3  2
    MCASCB       p NIN   CASP  PB    VDD   8    0.3  2
}

# placement groups in row order; the two follower wells are isolated p-wells
set groups {
    substrate {MBIAS MBIASP MCASPSINK MCASN MSINKA MSINKB MCASCIN MMIRRORIN MMIRROROUT MCASCOUT}
    wella     {MBOOTA MCASFA MFOLLOWA}
    wellb     {MFOLLOWB MCASFB MBOOTB}
    nwell     {MDIODEP MCASP MCASNSOURCE MBOOTSOURCEA MBOOTSOURCEB MLOADA MLOADB MSHUNTCASCA MSHUNTA
               MCOPYA MCOPYB MSHUNTB MSHUNTCASCB MCASCA MCASCB}
}

# resistor array: R in series from O1 to X, R_k halves from FA and FB to MID
set unit_w 1
set unit_l 4.26
set r_units 31
set rk_units 3
set dummies 2
set unit_pitch 2.0
# R_k slots pair up about the centre slot, so R and R_k share one centroid; even entries go to FA
set rk_slots {4 32 11 25 15 21}

# MID capacitor, and the ports in the schematic's order
set cap_side 57.7
set ports {VDD VSS IB O1 X OUT}

# rule values used below (um)
set device_gap 3.0
set pin_pitch 0.7
set track_pitch 0.8
set wire 0.28
set pad 0.30

# shapes

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {type x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $type
}

proc square {type x y h} {
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via_pad {below cut above x y} {
    global pad
    square $below $x $y [expr {$pad / 2}]
    square $above $x $y [expr {$pad / 2}]
    square $cut $x $y 0.1
}

proc via1_pad {x y} { via_pad m1 via1 m2 $x $y }
proc via2_pad {x y} { via_pad m2 via2 m3 $x $y }

proc via_stack_m3_m5 {x y} {
    foreach type {m3 m4 m5} { square $type $x $y 0.3 }
    foreach cut {via3 via4} { square $cut $x $y 0.1 }
}

# a pin is a point on metal1 (or metal3) that is wired up to its net's track
set pins {}
proc pin {net x y {layer m1}} {
    global pins
    lappend pins [list $net [snap $x] [snap $y] $layer]
}

# transistor: gate fingers over one diffusion, sources to a bus below,
# drains to a bus above, gates joined by a poly bar on top
proc transistor {kind x0 y0 w l nf nets} {
    global wire
    lassign $nets drain gate source
    if {$kind eq "n"} {
        set diff ndiff; set contact ndiffc
    } else {
        set diff pdiff; set contact pdiffc
    }
    set finger [expr {double($w) / $nf}]
    set end 0.35
    set inner 0.40
    set x1 [expr {$x0 + 2 * $end + $nf * $l + ($nf - 1) * $inner}]
    set y1 [expr {$y0 + $finger}]
    rect $diff $x0 $y0 $x1 $y1

    # contact columns, even ones are sources
    set columns {}
    for {set j 0} {$j <= $nf} {incr j} {
        if {$j == 0} {
            set cx [expr {$x0 + 0.15}]
        } else {
            set cx [expr {$x0 + $end + $j * $l + ($j - 1) * $inner + 0.20}]
        }
        if {$j == $nf} { set cx [expr {$x1 - 0.15}] }
        lappend columns $cx
    }

    # gates and poly bar
    set bar [expr {$y1 + 0.80}]
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {$x0 + $end + $i * ($l + $inner)}]
        rect poly $gx [expr {$y0 - 0.18}] [expr {$gx + $l}] [expr {$bar + 0.30}]
    }
    set gate_left [expr {$x0 + $end}]
    set gate_right [expr {$x1 - $end}]
    rect poly $gate_left $bar $gate_right [expr {$bar + 0.30}]
    set gate_x [expr {($gate_left + $gate_right) / 2}]
    rect pc [expr {$gate_x - 0.08}] [expr {$bar + 0.07}] [expr {$gate_x + 0.08}] [expr {$bar + 0.23}]
    rect m1 [expr {$gate_x - 0.15}] $bar [expr {$gate_x + 0.15}] [expr {$bar + 0.30}]

    # source and drain columns and buses
    set source_bus [expr {$y0 - 0.60}]
    set drain_bus [expr {$y1 + 0.30}]
    set j 0
    foreach cx $columns {
        rect $contact [expr {$cx - 0.08}] [expr {$y0 + 0.07}] [expr {$cx + 0.08}] [expr {$y1 - 0.07}]
        if {$j % 2 == 0} {
            rect m1 [expr {$cx - 0.08}] $source_bus [expr {$cx + 0.08}] [expr {$y1 - 0.02}]
        } else {
            rect m1 [expr {$cx - 0.08}] [expr {$y0 + 0.02}] [expr {$cx + 0.08}] [expr {$drain_bus + $wire}]
        }
        incr j
    }
    rect m1 [expr {$x0 - 1.15}] $source_bus [lindex $columns end-[expr {$nf % 2}]] [expr {$source_bus + $wire}]
    rect m1 [lindex $columns 1] $drain_bus [expr {$x1 + 1.15}] [expr {$drain_bus + $wire}]

    pin $source [expr {$x0 - 1.0}] [expr {$source_bus + $wire / 2}]
    pin $drain [expr {$x1 + 1.0}] [expr {$drain_bus + $wire / 2}]
    pin $gate $gate_x [expr {$bar + 0.15}]
    return [list $x1 [expr {$bar + 0.30}]]
}

# tap strip: p+ in the substrate or an isolated well, n+ in an n-well
proc tap {kind x0 x1 y net} {
    if {$kind eq "p"} {
        set diff psd; set contact psc
    } else {
        set diff nsd; set contact nsc
    }
    rect $diff $x0 $y [expr {$x1}] [expr {$y + 0.30}]
    rect $contact [expr {$x0 + 0.07}] [expr {$y + 0.07}] [expr {$x1 - 0.07}] [expr {$y + 0.23}]
    rect m1 [expr {$x0 + 0.02}] [expr {$y + 0.01}] [expr {$x1 - 0.02}] [expr {$y + 0.29}]
    pin $net [expr {$x0 + 0.40}] [expr {$y + 0.15}]
}

# load the device table
foreach {name kind drain gate source body w l nf} $devices {
    set device($name) [list $kind $drain $gate $source $body $w $l $nf]
}

# kit generators draw at the origin, so each goes into a cell of its own
load ota2_runit -silent
sg13g2::rhigh_draw [dict merge [sg13g2::rhigh_defaults] \
    [list w $unit_w l $unit_l guard 0 bar 0 vias 0 doports 0]]
save ota2_runit
load ota2_cmid -silent
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $cap_side l $cap_side doports 0]]
save ota2_cmid

proc place {cell x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
}

load ota2 -silent

# transistor row
set x 0.0
set top 0.0
set well_edges {}
foreach {group names} $groups {
    set group_left $x
    set tap_net VSS
    set tap_kind p
    if {$group eq "nwell"} { set tap_net VDD; set tap_kind n }
    if {$group in {wella wellb}} {
        set tap_net [lindex $device([lindex $names 0]) 4]
        set x [expr {$x + 4.0}]
        set group_left $x
    }
    set x [expr {$x + 1.5}]
    foreach name $names {
        lassign $device($name) kind drain gate source body w l nf
        lassign [transistor $kind $x 0.0 $w $l $nf [list $drain $gate $source]] right height
        if {$height > $top} { set top $height }
        set x [expr {$right + $device_gap}]
    }
    set group_right [expr {$x - $device_gap + 1.5}]
    tap $tap_kind [expr {$group_left - 0.8}] $group_right -1.60 $tap_net
    lappend well_edges $group $group_left $group_right
    set x [expr {$group_right + 2.0}]
    if {$group in {wella wellb}} { set x [expr {$x + 4.0}] }
}

# wells: isolated p-wells over nBuLay inside an n-well ring tied to VDD
foreach {group left right} $well_edges {
    if {$group eq "nwell"} {
        rect nwell [expr {$left - 1.6}] -2.4 [expr {$right + 0.6}] [expr {$top + 1.0}]
    }
    if {$group in {wella wellb}} {
        set l0 [expr {$left - 2.4}]; set r0 [expr {$right + 1.6}]
        set b0 -3.2; set t0 [expr {$top + 1.6}]
        rect dnwell $l0 $b0 $r0 $t0
        rect nwell [expr {$l0 - 0.5}] [expr {$b0 - 0.5}] [expr {$r0 + 0.5}] [expr {$t0 + 0.5}]
        rect pwell [expr {$l0 + 1.0}] [expr {$b0 + 1.0}] [expr {$r0 - 1.0}] [expr {$t0 - 1.0}]
        tap n [expr {$l0 + 0.2}] [expr {$r0 - 0.2}] [expr {$b0 + 0.1}] VDD
    }
}

# resistor array: one row of identical rhigh units, dummies at both ends
set slots [expr {$r_units + 2 * $rk_units}]
if {[llength $rk_slots] != 2 * $rk_units} { error "rk_slots names [llength $rk_slots] slots for [expr {2 * $rk_units}] R_k units" }
if {2 * [tcl::mathop::+ {*}$rk_slots] != [llength $rk_slots] * ($slots - 1)} { error "R_k slots are off the array's centre" }
set array_left [expr {$x + 4.0}]
set pad_y [expr {$unit_l / 2.0 + 0.24}]
set array_y [expr {$top - $unit_l / 2.0 - 0.5}]
set jumper [expr {$pad_y + 0.60}]
set mid_lane [expr {$array_y - $pad_y - 1.60}]
set chain {}
for {set slot -$dummies} {$slot < $slots + $dummies} {incr slot} {
    set cx [expr {$array_left + ($slot + $dummies + 0.5) * $unit_pitch}]
    place ota2_runit $cx $array_y
    set up [expr {$array_y + $pad_y}]
    set down [expr {$array_y - $pad_y}]
    if {$slot < 0 || $slot >= $slots} {
        via1_pad $cx $down
        via1_pad $cx $up
        rect m2 [expr {$cx - 0.15}] $down [expr {$cx + 0.15}] $up
        pin VSS $cx $up
        continue
    }
    set rk [lsearch $rk_slots $slot]
    if {$rk >= 0} {
        set side [expr {$rk % 2 == 0 ? "FA" : "FB"}]
        pin $side $cx $up
        via1_pad $cx $down
        rect m2 [expr {$cx - 0.15}] [expr {$mid_lane - 0.15}] [expr {$cx + 0.15}] $down
        via2_pad $cx $mid_lane
        lappend mid_stubs $cx
        continue
    }
    lappend chain $cx
}
if {[llength $chain] != $r_units} { error "R has [llength $chain] units, expected $r_units" }

# R in series: jumpers alternate between the top and bottom ends
set ends {}
for {set i 0} {$i < $r_units - 1} {incr i} {
    set a [lindex $chain $i]
    set b [lindex $chain [expr {$i + 1}]]
    if {$i % 2 == 0} {
        set y0 [expr {$array_y + $pad_y}]; set y1 [expr {$array_y + $jumper}]
    } else {
        set y0 [expr {$array_y - $pad_y}]; set y1 [expr {$array_y - $jumper}]
    }
    set lo [expr {min($y0, $y1)}]; set hi [expr {max($y0, $y1)}]
    rect m1 [expr {$a - 0.14}] [expr {$lo - 0.14}] [expr {$a + 0.14}] [expr {$hi + 0.14}]
    rect m1 [expr {$b - 0.14}] [expr {$lo - 0.14}] [expr {$b + 0.14}] [expr {$hi + 0.14}]
    rect m1 [expr {$a - 0.14}] [expr {$y1 - 0.14}] [expr {$b + 0.14}] [expr {$y1 + 0.14}]
}
pin O1 [lindex $chain 0] [expr {$array_y - $pad_y}]
set last [lindex $chain end]
if {$r_units % 2 == 1} {
    pin X $last [expr {$array_y + $pad_y}]
} else {
    pin X $last [expr {$array_y - $pad_y}]
}
set array_right [expr {$array_left + ($slots + 2 * $dummies) * $unit_pitch}]
rect m3 [expr {[lindex $mid_stubs 0] - 0.15}] [expr {$mid_lane - 0.15}] [expr {$array_right + 1.0}] [expr {$mid_lane + 0.15}]
pin MID [expr {$array_right + 0.85}] $mid_lane m3

# channel: one metal3 track per net above the row, metal2 stubs from the pins
set nets {}
foreach entry $pins {
    set net [lindex $entry 0]
    if {$net ni $nets} { lappend nets $net }
}
set nets [lsort $nets]
set nets [concat VSS [lsearch -all -inline -not -exact $nets VSS]]
set nets [lsearch -all -inline -not -exact $nets MID]
lappend nets MID
set channel [expr {$top + 4.0}]
set index 0
foreach net $nets {
    set track($net) [expr {$channel + $index * $track_pitch}]
    incr index
}
set pins [lsort -real -index 1 $pins]
set previous -1e9
foreach entry $pins {
    lassign $entry net x y layer
    if {$x - $previous < $pin_pitch} { error "pins closer than $pin_pitch um at x = $x" }
    set previous $x
    if {$layer eq "m1"} { via1_pad $x $y } else { via2_pad $x $y }
    rect m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $track($net)
    via2_pad $x $track($net)
    lappend reach($net) $x
}
set cap_left [expr {$array_right + 12.0}]
foreach net $nets {
    set xs [lsort -real $reach($net)]
    set left [expr {[lindex $xs 0] - 0.15}]
    set right [expr {[lindex $xs end] + 0.15}]
    if {$net in {VSS MID}} { set right [expr {$cap_left + 1.0}] }
    rect m3 $left [expr {$track($net) - 0.15}] $right [expr {$track($net) + 0.15}]
}

# MID capacitor: bottom plate on VSS, top plate to MID through a metal5 island
set cap_bottom [expr {$track(VSS) - 4.0}]
set cap_x [expr {$cap_left + 4.0 + $cap_side / 2}]
set cap_y [expr {$cap_bottom + $cap_side / 2 + 0.6}]
place ota2_cmid $cap_x $cap_y
set plate_left [expr {$cap_x - $cap_side / 2 - 0.6}]
set plate_inner [expr {$cap_side / 2 - 0.36}]
rect m6 [expr {$cap_x - $plate_inner}] [expr {$cap_y - $plate_inner}] [expr {$cap_x + $plate_inner}] [expr {$cap_y + $plate_inner}]
rect m5 [expr {$cap_left + 0.5}] [expr {$track(VSS) - 0.5}] [expr {$plate_left + 0.1}] [expr {$track(VSS) + 0.5}]
via_stack_m3_m5 [expr {$cap_left + 0.8}] $track(VSS)
set island [expr {$cap_left - 3.0}]
rect m3 [expr {$island - 0.5}] [expr {$track(MID) - 0.15}] [expr {$cap_left + 1.0}] [expr {$track(MID) + 0.15}]
via_stack_m3_m5 $island $track(MID)
rect m5 [expr {$island - 1.0}] [expr {$track(MID) - 1.0}] [expr {$island + 1.0}] [expr {$track(MID) + 1.0}]
rect via5 [expr {$island - 0.45}] [expr {$track(MID) - 0.45}] [expr {$island + 0.45}] [expr {$track(MID) + 0.45}]
rect m6 [expr {$island - 1.3}] [expr {$track(MID) - 1.3}] [expr {$cap_x - $plate_inner + 1.0}] [expr {$track(MID) + 1.3}]

# ports, labelled on their tracks
set index 1
foreach net $ports {
    set x [lindex [lsort -real $reach($net)] 0]
    box values [snap [expr {$x - 0.15}]]um [snap [expr {$track($net) - 0.15}]]um [snap [expr {$x + 0.15}]]um [snap [expr {$track($net) + 0.15}]]um
    label $net c m3
    port make $index
    incr index
}

select top cell
save ota2
gds write ota2_magic.gds
quit -noprompt
