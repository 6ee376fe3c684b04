# kloslope integrator layout

# Device sizes, as in the schematics
# Each instance is drawn as units of fingers, so a finger is w / (units * fingers) wide.
# Columns: model, w, l (um), instances, units per instance, fingers per unit
array set size {
    MT   {pfet 50     1      6  1 4}
    MT7  {pfet 50     1      2  1 4}
    MV   {pfet 80     0.15   1  8 1}
    MI2  {pfet 2      0.15   1  1 1}
    MA   {pfet 75     0.75   7  2 3}
    MB   {pfet 75     0.75   7  2 3}
    MLA  {pfet 6      1      1  2 1}
    MLB  {pfet 6      1      1  2 1}
    MPA  {pfet 24     1      1  2 2}
    MPB  {pfet 24     1      1  2 2}
    MCA  {nfet 40     0.5    1  2 2}
    MCB  {nfet 40     0.5    1  2 2}
    MSA  {nfet 20     1      4  1 2}
    MSB  {nfet 20     1      4  1 2}
    RSA  {res  1.41   42.2   4  1 1}
    RSB  {res  1.41   42.2   4  1 1}
    MXA  {nfet 20     1      1  1 2}
    MXB  {nfet 20     1      1  1 2}
    RXA  {res  1.41   42.2   1  1 1}
    RXB  {res  1.41   42.2   1  1 1}
    MWA  {nfet 20     0.15   1  2 1}
    MWB  {nfet 20     0.15   1  2 1}
    MI1  {nfet 1      0.15   1  1 1}
    MS   {nfet 10     0.5    1  1 2}
    MR   {nfet 24     1      1  1 12}
    R    {res  1.41   200.15 10 1 1}
    C    {mim  35.2   35.2   4  1 1}
    CL   {mim  24.9   24.9   2  1 1}
}

# Terminals: drain, gate and source, or the upper and lower end of a resistor
# %d stands for the instance number.
array set nets {
    MT   {tail VBP_TAIL VDDA}
    MT7  {tail VBP_BOOST boostt}
    MV   {boostt boostn VDDA}
    MI2  {boostn BOOST VDDA}
    MA   {folda INN tail}
    MB   {foldb INP tail}
    MLA  {loada mirror VDDA}
    MLB  {loadb mirror VDDA}
    MPA  {OUT VBP_CASC loada}
    MPB  {mirror VBP_CASC loadb}
    MCA  {OUT VBN_CASC folda}
    MCB  {mirror VBN_CASC foldb}
    MSA  {folda VBN_SINK sa%d}
    MSB  {foldb VBN_SINK sb%d}
    RSA  {sa%d VSS}
    RSB  {sb%d VSS}
    MXA  {folda VBN_BOOST xa%d}
    MXB  {foldb VBN_BOOST xb%d}
    RXA  {xa%d boosta}
    RXB  {xb%d boostb}
    MWA  {boosta BOOST VSS}
    MWB  {boostb BOOST VSS}
    MI1  {boostn BOOST VSS}
    MS   {RAMP RAMP_RST INN}
    MR   {RAMP BOOST INP}
}

# Trunks, left to right
# Nets not named here go between the two lists.
set trunk_first {VDDA VBP_TAIL VBP_BOOST VBP_CASC boostt boostn BOOST tail loada loadb mirror
    OUT folda foldb boosta boostb VBN_CASC VBN_SINK VBN_BOOST}
set trunk_last {VSS INP INN RAMP RAMP_RST}
set trunk_pitch 1.1
set trunk_width 0.6
set ota_ports {VDDA VSS INP INN OUT VBP_TAIL VBP_CASC VBN_SINK VBN_CASC VBP_BOOST VBN_BOOST BOOST}
set top_ports {VDDA VDDA VSS VSS VREF INP OUT OUT BOOST BOOST VBN_SINK VBN_SINK VBN_CASC VBN_CASC
    VBP_TAIL VBP_TAIL VBP_CASC VBP_CASC VBP_BOOST VBP_BOOST VBN_BOOST VBN_BOOST}

# Geometry, in um on the 5 nm grid
proc um {v} { return [expr {int(round($v * 200.0))}] }
proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Climb from a metal1 pad at y to metal4 at y + 0.6
proc stack {x y} {
    via1 $x [expr {$y - 0.6}]
    rect m2 [expr {$x - 0.4}] [expr {$y - 0.9}] [expr {$x + 0.4}] [expr {$y + 0.3}]
    via2 $x $y
    rect m3 [expr {$x - 0.45}] [expr {$y - 0.3}] [expr {$x + 0.45}] [expr {$y + 0.95}]
    via3 $x [expr {$y + 0.6}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Centre a generated cell on (x, y)
proc place {name x y} {
    select cell $name
    lassign [box values] llx lly urx ury
    move to [expr {[um $x] - ($urx - $llx) / 2}] [expr {[um $y] - ($ury - $lly) / 2}]
    select clear
}

proc cell_width {name} {
    select cell $name
    lassign [box values] llx lly urx ury
    select clear
    return [expr {($urx - $llx) / 200.0}]
}

proc extent {shapes} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach shape $shapes {
        lassign $shape a b c d
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# Units: KEY.N is a unit of instance N, -KEY an end dummy
proc unit_key {unit} { return [lindex [split [string trimleft $unit -] .] 0] }

proc terminals {unit} {
    global nets
    set number [lindex [split $unit .] 1]
    if {$number eq ""} { set number 1 }
    return [lmap net $nets([unit_key $unit]) {format $net $number}]
}

proc instances {key} {
    global size
    lassign $size($key) model w l count per
    set result {}
    for {set i 1} {$i <= $count} {incr i} {
        for {set j 0} {$j < $per} {incr j} { lappend result $key.$i }
    }
    return $result
}

proc sources {a b} {
    return [lsort -unique [lmap unit [concat [instances $a] [instances $b]] {lindex [terminals $unit] 2}]]
}

# Interleave two matched devices between end dummies
# An even count of units goes in ABBA groups, an odd one alternates.
proc matched {a b} {
    set units_a [instances $a]
    set units_b [instances $b]
    set count [llength $units_a]
    set result [list -$a]
    for {set i 0} {$i < $count} {incr i} {
        if {$count % 2 == 0 && $i % 2 == 1} {
            lappend result [lindex $units_b $i] [lindex $units_a $i]
        } else {
            lappend result [lindex $units_a $i] [lindex $units_b $i]
        }
    }
    lappend result -$a
    return $result
}

# Lay out a matched pair in two rows, ABBA over BAAB, between end dummies
# Each row holds as many A units as B units, so both centroids meet.
proc centroid {a b} {
    set units_a [instances $a]
    set units_b [instances $b]
    set count [llength $units_a]
    if {$count % 2} { error "$a needs an even number of units for a common centroid" }
    set upper [list -$a]
    set lower [list -$b]
    for {set i 0} {$i < $count} {incr i} {
        set first [expr {$i % 4 == 0 || $i % 4 == 3}]
        lappend upper [expr {$first ? [lindex $units_a $i] : [lindex $units_b $i]}]
        lappend lower [expr {$first ? [lindex $units_b $i] : [lindex $units_a $i]}]
    }
    lappend upper -$a
    lappend lower -$b
    return [list $upper $lower]
}

# Draw one row of transistor units centred on (xc, yc), or from x if xc is {left x}
# Source and drain buses run over the diffusion in the order given. A unit's gate joins the
# bus above the row if it is the top gate, else the one below. An end dummy has one finger,
# and every terminal on the dummy net.
proc row {tag units buses topgate bottomgate dummynet xc yc} {
    global size pending
    lassign $size([unit_key [lsearch -inline -not -glob $units -*]]) model w l count per nf
    set wf [expr {round(100.0 * $w / ($per * $nf)) / 100.0}]
    set pitch [expr {$l + 0.29}]
    set gate_gap [expr {$model eq "pfet" ? 0.205 : 0.16}]
    set pad [expr {max($l - 0.04, 0.29) / 2.0}]

    # generate the units
    # Identical cells may not land on one another, so each starts at its own spot.
    set widths {}
    set index 0
    foreach unit $units {
        set key [unit_key $unit]
        lassign $size($key) unit_model unit_w unit_l unit_count unit_per unit_nf
        if {round(100.0 * $unit_w / ($unit_per * $unit_nf)) / 100.0 != $wf || $unit_l != $l || $unit_model ne $model} {
            error "row $tag mixes unit shapes"
        }
        set fingers [expr {[string match -* $unit] ? 1 : $unit_nf}]
        box values [um [expr {100.0 * $index}]] [um 1000.0] [um [expr {100.0 * $index}]] [um 1000.0]
        magic::gencell sky130::sky130_fd_pr__${model}_01v8 ${tag}_$index w $wf l $l nf $fingers guard 0
        lappend widths [cell_width ${tag}_$index]
        incr index
    }
    set gap 0.6
    set total [expr {[tcl::mathop::+ {*}$widths] + $gap * ([llength $units] - 1)}]
    set left [grid [expr {[lindex $xc 0] eq "left" ? [lindex $xc 1] : $xc - $total / 2.0}]]

    # spread the buses over the diffusion
    set count [llength $buses]
    set span [expr {$wf - 0.1}]
    set height [expr {floor(100.0 * min(0.8, ($span - 0.2 * ($count - 1)) / $count)) / 100.0}]
    if {$height < 0.32} { error "row $tag has no room for $count buses" }
    set step [expr {$count > 1 ? ($span - $height) / ($count - 1) : 0}]
    array set bus_y {}
    set i 0
    foreach net $buses {
        set bus_y($net) [expr {$count > 1 ? [grid [expr {$yc - ($span - $height) / 2.0 + $i * $step}]] : $yc}]
        incr i
    }
    set top_y [expr {$yc + $wf / 2.0 + $gate_gap}]
    set bottom_y [expr {$yc - $wf / 2.0 - $gate_gap - 0.4}]

    # place the units and tap their stripes
    set x $left
    set index 0
    foreach unit $units width $widths {
        set dummy [string match -* $unit]
        set fingers [expr {$dummy ? 1 : [lindex $size([unit_key $unit]) 5]}]
        set ux [grid [expr {$x + $width / 2.0}]]
        place ${tag}_$index $ux $yc
        lassign [expr {$dummy ? [list $dummynet $dummynet $dummynet] : [terminals $unit]}] drain gate source
        for {set k 0} {$k <= $fingers} {incr k} {
            set net [expr {$k % 2 ? $drain : $source}]
            if {![info exists bus_y($net)]} { error "row $tag has no bus for $net" }
            via1 [expr {$ux + ($k - $fingers / 2.0) * $pitch}] $bus_y($net)
        }

        # bar the poly contacts on both sides
        # The unused side is barred too, because its contacts alone are under the metal1 minimum area.
        set g0 [expr {$ux + (0.5 - $fingers / 2.0) * $pitch - $pad}]
        set g1 [expr {$ux + ($fingers / 2.0 - 0.5) * $pitch + $pad}]
        set top [expr {$dummy || $gate eq $topgate}]
        set used [expr {$top ? $top_y : $bottom_y}]
        set unused [expr {$top ? $bottom_y : $top_y}]
        rect m1 $g0 $unused $g1 [expr {$unused + 0.4}]
        if {$dummy} {
            set stripe [expr {$ux - $fingers / 2.0 * $pitch}]
            rect m1 [expr {$stripe - 0.115}] $used $g1 [expr {$used + 0.4}]
            rect m1 [expr {$stripe - 0.115}] [expr {$yc + $wf / 2.0 - 0.1}] [expr {$stripe + 0.115}] $used
        } else {
            rect m1 $g0 $used $g1 [expr {$used + 0.4}]
            rect via1 [expr {$ux - 0.13}] [expr {$used + 0.07}] [expr {$ux + 0.13}] [expr {$used + 0.33}]
        }
        set x [expr {$x + $width + $gap}]
        incr index
    }
    set right [expr {$x - $gap}]

    # record the buses for the trunks
    foreach net $buses {
        lappend pending [list $net [expr {$bus_y($net) - $height / 2.0}] [expr {$bus_y($net) + $height / 2.0}] $left $right]
    }
    if {$topgate ne ""} {
        lappend pending [list $topgate $top_y [expr {$top_y + 0.4}] $left $right]
    }
    if {$bottomgate ne ""} {
        lappend pending [list $bottomgate $bottom_y [expr {$bottom_y + 0.4}] $left $right]
    }
    return [list $left $bottom_y $right [expr {$top_y + 0.4}] [array get bus_y]]
}

proc row_height {key} {
    global size
    lassign $size($key) model w l count per nf
    return [expr {$w / ($per * $nf) + 1.3}]
}

# Draw a block of resistors side by side, from x0 and centred on yc
# Each end has a metal1 strap to its net's bus, in a field above top or below bottom.
# Dummies go to VSS.
proc resistor_block {tag units x0 yc top bottom} {
    global size pending
    lassign $size([unit_key [lsearch -inline -not -glob $units -*]]) model w l
    set count [llength $units]
    set pitch [expr {$w + 0.48}]
    set ends {}
    set top_nets {}
    set bottom_nets {}
    foreach unit $units {
        set pair [expr {[string match -* $unit] ? {VSS VSS} : [terminals $unit]}]
        lappend ends $pair
        if {[lindex $pair 0] ni $top_nets} { lappend top_nets [lindex $pair 0] }
        if {[lindex $pair 1] ni $bottom_nets} { lappend bottom_nets [lindex $pair 1] }
    }

    # place the bodies, and the bus fields clear of the pads
    set top_pad [expr {$yc + $l / 2.0 + 1.0}]
    set bottom_pad [expr {$yc - $l / 2.0 - 1.0}]
    set top [expr {max($top, $top_pad + 1.65)}]
    set bottom [expr {min($bottom, $bottom_pad - 1.65)}]
    set left [grid $x0]
    set right [grid [expr {$x0 + $count * $pitch}]]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]] $tag \
        w $w l $l nx $count guard 0
    place $tag [expr {($left + $right) / 2.0}] $yc
    set bus_pitch 0.7
    array set bus_y {}
    set i 0
    foreach net $top_nets {
        set bus_y(top,$net) [grid [expr {$top + $bus_pitch * $i + 0.35}]]
        lappend pending [list $net [expr {$bus_y(top,$net) - 0.2}] [expr {$bus_y(top,$net) + 0.2}] $left $right]
        incr i
    }
    set i 0
    foreach net $bottom_nets {
        set bus_y(bottom,$net) [grid [expr {$bottom - $bus_pitch * $i - 0.35}]]
        lappend pending [list $net [expr {$bus_y(bottom,$net) - 0.2}] [expr {$bus_y(bottom,$net) + 0.2}] $left $right]
        incr i
    }

    # strap the ends to their buses
    set k 0
    foreach pair $ends {
        set x [grid [expr {$left + ($k + 0.5) * $pitch}]]
        set y $bus_y(top,[lindex $pair 0])
        rect m1 [expr {$x - 0.25}] $top_pad [expr {$x + 0.25}] [expr {$y + 0.2}]
        via1 $x $y
        set y $bus_y(bottom,[lindex $pair 1])
        rect m1 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] $bottom_pad
        via1 $x $y
        incr k
    }
    return [list $left [expr {$bottom - $bus_pitch * [llength $bottom_nets]}] $right \
        [expr {$top + $bus_pitch * [llength $top_nets]}]]
}

# Draw a tap ring 0.6 um wide outside the given edges
# Strips across the ring keep every diffusion within 15 um of a tap. A strip may start
# inside the ring at its own x, and then joins the right side only.
proc ring {kind x1 y1 x2 y2 {strips {}}} {
    set a [expr {$x1 - 0.6}]
    set b [expr {$y1 - 0.6}]
    set c [expr {$x2 + 0.6}]
    set d [expr {$y2 + 0.6}]
    set diff [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    set cont [expr {$kind eq "n" ? "nsubdiffcont" : "psubdiffcont"}]
    foreach {layer inset} [list $diff 0 li 0.135 m1 0.1] {
        rect $layer [expr {$a + $inset}] [expr {$b + $inset}] [expr {$x1 - $inset}] [expr {$d - $inset}]
        rect $layer [expr {$x2 + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
        rect $layer [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$y1 - $inset}]
        rect $layer [expr {$a + $inset}] [expr {$y2 + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
    }
    foreach layer [list $cont viali] {
        rect $layer [expr {$a + 0.215}] [expr {$b + 0.6}] [expr {$x1 - 0.215}] [expr {$d - 0.6}]
        rect $layer [expr {$x2 + 0.215}] [expr {$b + 0.6}] [expr {$c - 0.215}] [expr {$d - 0.6}]
        rect $layer [expr {$a + 0.6}] [expr {$b + 0.215}] [expr {$c - 0.6}] [expr {$y1 - 0.215}]
        rect $layer [expr {$a + 0.6}] [expr {$y2 + 0.215}] [expr {$c - 0.6}] [expr {$d - 0.215}]
    }
    foreach strip $strips {
        lassign $strip y start
        set start [expr {$start eq "" ? $x1 : $start}]
        set outer [expr {$start == $x1 ? $a : $start}]
        rect $diff $start [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        rect li [expr {$outer + 0.135}] [expr {$y - 0.165}] [expr {$c - 0.135}] [expr {$y + 0.165}]
        rect m1 [expr {$outer + 0.1}] [expr {$y - 0.2}] [expr {$c - 0.1}] [expr {$y + 0.2}]
        rect $cont [expr {$start + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
        rect viali [expr {$start + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    }
    if {$kind eq "n"} {
        rect nwell [expr {$a - 0.4}] [expr {$b - 0.4}] [expr {$c + 0.4}] [expr {$d + 0.4}]
    }
    return [list $a $b $c $d]
}

# Join the buses of the ring's net to the sides they cross
proc ring_taps {outer net xto} {
    global pending
    lassign $outer a b c d
    foreach item $pending {
        lassign $item bus y0 y1 left right
        if {$bus ne $net || $y0 < $b || $y1 > $d} continue
        foreach side [list [expr {$a + 0.3}] [expr {$c - 0.3}]] {
            if {$side > min($left, $xto) && $side < max($right, $xto)} {
                via1 $side [expr {($y0 + $y1) / 2.0}]
            }
        }
    }
}

# Paint the recorded buses out to xto and drop them onto their trunks
proc buses {xto} {
    global pending trunk_x
    foreach item $pending {
        lassign $item net y0 y1 left right
        rect m2 [expr {min($left, $xto)}] $y0 [expr {max($right, $xto)}] $y1
        via2 $trunk_x($net) [expr {($y0 + $y1) / 2.0}]
    }
}

proc trunk_spans {} {
    global pending
    array set span {}
    foreach item $pending {
        lassign $item net y0 y1
        if {[info exists span($net)]} {
            lassign $span($net) low high
            set span($net) [list [expr {min($low, $y0)}] [expr {max($high, $y1)}]]
        } else {
            set span($net) [list $y0 $y1]
        }
    }
    return [array get span]
}

proc trunk {net low high} {
    global trunk_x trunk_width
    set x $trunk_x($net)
    rect m3 [expr {$x - $trunk_width / 2.0}] $low [expr {$x + $trunk_width / 2.0}] $high
}

# Step down to the centre of the next row, leaving a tap strip below it
proc next_row {key} {
    global y row_gap strips
    set height [row_height $key]
    set centre [grid [expr {$y - $height / 2.0}]]
    set y [expr {$y - $height - $row_gap}]
    lappend strips [grid [expr {$y + $row_gap / 2.0}]]
    return $centre
}

# Close a region: the strip below its last row is dropped, since the ring is there
proc region_strips {} {
    global strips
    set inner [lrange $strips 0 end-1]
    set strips {}
    return $inner
}

proc res_pad {k side} {
    global res_x res_y res_n res_pitch res_l
    return [list [expr {$res_x + ($k - ($res_n - 1) / 2.0) * $res_pitch}] [expr {$res_y + $side * ($res_l / 2.0 + 1.0)}]]
}

units internal
snap internal
drc off
undo disable

# Start from an empty folder, since load would read the last run's cells back
file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain *.mag *.gds]

# OTA cell
puts "drawing kloslope_ota"
load kloslope_ota -force
set pending {}
set row_gap 2.0
set strips {}
set xc 0.0
set y 0.0

# PMOS on VDDA
set p_rows {}
lappend p_rows [row i2 {MI2} {boostn VDDA} BOOST "" VDDA $xc [next_row MI2]]
lappend p_rows [row v [instances MV] {boostt VDDA} boostn "" VDDA $xc [next_row MV]]
lappend p_rows [row t7 [list -MT7 {*}[instances MT7] -MT7] {tail boostt VDDA} VBP_BOOST "" VDDA $xc [next_row MT7]]
lappend p_rows [row t [list -MT {*}[instances MT] -MT] {tail VDDA} VBP_TAIL "" VDDA $xc [next_row MT]]
lappend p_rows [row p [matched MPA MPB] {OUT loada VDDA loadb mirror} VBP_CASC "" VDDA $xc [next_row MPA]]
lappend p_rows [row l [matched MLA MLB] {loada VDDA loadb} mirror "" VDDA $xc [next_row MLA]]
set p_strips [region_strips]

# input pair, common centroid in its own well
set y [expr {$y - 6.0}]
set a_rows {}
lassign [centroid MA MB] upper lower
lappend a_rows [row a1 $upper {folda tail foldb} INN INP tail $xc [next_row MA]]
lappend a_rows [row a2 $lower {folda tail foldb} INN INP tail $xc [next_row MA]]
set a_strips [region_strips]

# NMOS, with the sinks' degeneration resistors at their left
# The resistors' buses run above and below the transistors, so the two never cross.
set y [expr {$y - 6.0}]
set degeneration [concat [lrange [matched RSA RSB] 0 end-1] [lrange [matched RXA RXB] 1 end]]
set res_left [lindex [extent $a_rows] 0]
set res_right [expr {$res_left + [llength $degeneration] * ([lindex $size(RSA) 1] + 0.48)}]
set mos_left [list left [expr {$res_right + 2.0}]]
set y [expr {$y - 0.7 * [llength [lsort -unique [lmap unit $degeneration {lindex [terminals $unit] 0}]]] - 1.0}]
set n_rows {}
lappend n_rows [row c [matched MCA MCB] {OUT folda VSS foldb mirror} VBN_CASC "" VSS $mos_left [next_row MCA]]
lappend n_rows [row s [matched MSA MSB] [list folda foldb VSS {*}[sources MSA MSB]] VBN_SINK "" VSS $mos_left [next_row MSA]]
lappend n_rows [row x [matched MXA MXB] [list folda foldb VSS {*}[sources MXA MXB]] VBN_BOOST "" VSS $mos_left [next_row MXA]]
lappend n_rows [row w [matched MWA MWB] {boosta VSS boostb} BOOST "" VSS $mos_left [next_row MWA]]
lappend n_rows [row i1 {MI1} {boostn VSS} BOOST "" VSS $mos_left [next_row MI1]]
set n_strips [lmap strip [region_strips] {list $strip [expr {$res_right + 1.0}]}]
lassign [extent $n_rows] x0 y0 x1 y1
lappend n_rows [resistor_block rdeg $degeneration $res_left [expr {($y0 + $y1) / 2.0}] [expr {$y1 + 1.0}] [expr {$y0 - 1.0}]]

# wells and rings
set all [extent [concat $p_rows $a_rows $n_rows]]
set left [expr {[lindex $all 0] - 1.0}]
set right [expr {[lindex $all 2] + 1.0}]
lassign [extent $p_rows] x0 y0 x1 y1
set p_ring [ring n $left [expr {$y0 - 1.0}] $right [expr {$y1 + 1.0}] $p_strips]
lassign [extent $a_rows] x0 y0 x1 y1
set a_ring [ring n $left [expr {$y0 - 1.0}] $right [expr {$y1 + 1.0}] $a_strips]
lassign [extent $n_rows] x0 y0 x1 y1
set n_ring [ring p $left [expr {$y0 - 1.0}] $right [expr {$y1 + 1.0}] $n_strips]

# trunk column
set column [expr {[lindex $p_ring 2] + 2.0}]
set trunk_nets $trunk_first
foreach item $pending {
    set net [lindex $item 0]
    if {$net ni $trunk_nets && $net ni $trunk_last} { lappend trunk_nets $net }
}
lappend trunk_nets {*}$trunk_last
set i 0
foreach net $trunk_nets {
    set trunk_x($net) [grid [expr {$column + $trunk_pitch * $i + $trunk_width / 2.0}]]
    incr i
}
set xto [grid [expr {$column + $trunk_pitch * [llength $trunk_nets]}]]
buses $xto
ring_taps $p_ring VDDA $xto
ring_taps $a_ring tail $xto
ring_taps $n_ring VSS $xto

# trunks, with the ports at their tops
set ota_top [expr {[lindex $p_ring 3] + 1.0}]
set ota_bottom [lindex $n_ring 1]
array set ota_span [trunk_spans]
foreach net [array names ota_span] {
    lassign $ota_span($net) low high
    if {$net in $ota_ports} { set high $ota_top }
    set ota_span($net) [list [expr {$low - 0.3}] $high]
    trunk $net {*}$ota_span($net)
}
foreach net $ota_ports {
    set x $trunk_x($net)
    pin $net m3 [expr {$x - 0.3}] [expr {$ota_top - 1.0}] [expr {$x + 0.3}] $ota_top
}
select top cell
lassign [box values] ota_llx ota_lly

# Integrator cell
puts "drawing kloslope_integrator"
load kloslope_integrator -force
set pending {}

# place the OTA at its own coordinates
# getcell puts the cell's corner on the box, so the cell is moved back.
box values 0 0 0 0
getcell kloslope_ota
select cell kloslope_ota_0
move to $ota_llx $ota_lly
select clear

# reset switch under the MIM, right of the trunks
set sw_x [expr {$xto + 8.0}]
set sw_y [expr {$ota_bottom - 10.0}]
lassign [row sw {MS} {INN RAMP VSS} RAMP_RST "" VSS $sw_x $sw_y] sx0 sy0 sx1 sy1 sw_buses
set sw_ring [ring p [expr {$sx0 - 1.0}] [expr {$sy0 - 1.0}] [expr {$sx1 + 1.0}] [expr {$sy1 + 1.0}]]

# MIM units, 2 x 2
# The generator caps a side at 30 um, so its limits are raised to the unit's own size.
lassign $size(C) model cap_w cap_l
set inn_bar [expr {[lindex $sw_ring 3] + 1.0}]
set cap_px [expr {$cap_w + 3.5}]
set cap_py [expr {$cap_l + 3.5}]
set cap_x0 [grid [expr {$xto + 3.0 + $cap_w / 2.0 + 0.93}]]
set cap_y0 [grid [expr {$inn_bar + 2.0 + $cap_l / 2.0}]]
set index 0
foreach dx {0 1} {
    foreach dy {0 1} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cint_$index w $cap_w l $cap_l wmax $cap_w lmax $cap_l
        place cint_$index [grid [expr {$cap_x0 + $dx * $cap_px}]] [grid [expr {$cap_y0 + $dy * $cap_py}]]
        incr index
    }
}

# strap the top plates down to the inverting node, and the bottom plates up to RAMP beside them
set ramp_bar [expr {$cap_y0 + $cap_py + $cap_l / 2.0 + 1.0}]
foreach dx {0 1} {
    set cx [expr {$cap_x0 + $dx * $cap_px}]
    set plate [expr {$cx - 0.73}]
    rect m4 [expr {$plate - 1.0}] $inn_bar [expr {$plate + 1.0}] [expr {$cap_y0 + $cap_py}]
    set strap [expr {$cx + $cap_w / 2.0 + 0.43}]
    rect m4 $strap [expr {$cap_y0 - $cap_l / 2.0 - 0.14}] [expr {$strap + 0.48}] [expr {$ramp_bar + 1.0}]
}

# load units above the array, between a VSS bar below and an OUT bar above
lassign $size(CL) model load_w load_l load_count
set load_px [expr {$load_w + 3.5}]
set load_x0 [grid [expr {$cap_x0 - $cap_w / 2.0 + $load_w / 2.0}]]
set vss_bar [expr {$ramp_bar + 2.0}]
set load_y [grid [expr {$vss_bar + 2.0 + $load_l / 2.0}]]
set out_bar [grid [expr {$load_y + $load_l / 2.0 + 1.2}]]
for {set index 0} {$index < $load_count} {incr index} {
    set cx [grid [expr {$load_x0 + $index * $load_px}]]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cload_$index w $load_w l $load_l
    place cload_$index $cx $load_y

    # strap the whole plate up to the OUT bar, and the bottom plate contact down to VSS
    set plate [expr {$cx - 0.73}]
    rect m4 [expr {$plate - $load_w / 2.0 + 1.0}] [expr {$load_y + $load_l / 2.0 - 2.0}] \
        [expr {$plate + $load_w / 2.0 - 1.0}] $out_bar
    set strap [expr {$cx + $load_w / 2.0 + 0.43}]
    rect m4 $strap $vss_bar [expr {$strap + 0.48}] [expr {$load_y - $load_l / 2.0}]
}
set load_right [expr {$load_x0 + ($load_count - 1) * $load_px + $load_w / 2.0 + 0.91}]

# run both bars to their trunks
rect m4 [expr {$trunk_x(OUT) - 0.5}] $out_bar $load_right [expr {$out_bar + 3.0}]
rect via3 [expr {$trunk_x(OUT) - 0.16}] [expr {$out_bar + 0.1}] [expr {$trunk_x(OUT) + 0.16}] [expr {$out_bar + 2.9}]
rect m4 [expr {$trunk_x(VSS) - 0.5}] $vss_bar $load_right [expr {$vss_bar + 1.0}]
rect via3 [expr {$trunk_x(VSS) - 0.16}] [expr {$vss_bar + 0.1}] [expr {$trunk_x(VSS) + 0.16}] [expr {$vss_bar + 0.9}]

# slope resistor, with a dummy at each end
puts "drawing the slope resistor"
lassign $size(R) model res_w res_l res_segments
set res_n [expr {$res_segments + 2}]
set res_pitch [expr {$res_w + 0.48}]
set res_x [grid [expr {$cap_x0 + $cap_px + $cap_w / 2.0 + 6.0 + $res_n * $res_pitch / 2.0}]]
set res_y [grid [expr {$inn_bar - 0.1 + $res_l / 2.0 + 1.0}]]
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $res_w]] rslope \
    w $res_w l $res_l nx $res_n guard 0
place rslope $res_x $res_y

# join the segments in series, top and bottom in turn
set half [expr {($res_w - 0.1) / 2.0}]
for {set k 1} {$k < $res_segments} {incr k} {
    set side [expr {$k % 2 ? 1 : -1}]
    lassign [res_pad $k $side] xa ya
    lassign [res_pad [expr {$k + 1}] $side] xb
    rect m1 [expr {$xa - $half}] [expr {$ya - 0.6}] [expr {$xb + $half}] [expr {$ya + 0.6}]
}

# ring the string and tie the dummies to it
set res_ring [ring p [expr {$res_x - $res_n * $res_pitch / 2.0 - 1.5}] [expr {$sw_y - 1.5}] \
    [expr {$res_x + $res_n * $res_pitch / 2.0 + 1.5}] [expr {$res_y + $res_l / 2.0 + 3.5}]]
foreach k [list 0 [expr {$res_n - 1}]] {
    set edge [expr {$k == 0 ? [lindex $res_ring 0] + 0.3 : [lindex $res_ring 2] - 0.3}]
    foreach side {1 -1} {
        lassign [res_pad $k $side] x y
        rect m1 [expr {min($x, $edge)}] [expr {$y - 0.6}] [expr {max($x, $edge)}] [expr {$y + 0.6}]
    }
}

# bring the first segment up to the inverting node, and label the last one's free end
lassign [res_pad 1 -1] r1_x r1_y
stack $r1_x $r1_y
lassign [res_pad $res_segments -1] rlow_x rlow_y
pin RLOW m1 [expr {$rlow_x - 0.5}] [expr {$rlow_y - 0.5}] [expr {$rlow_x + 0.5}] [expr {$rlow_y + 0.5}]

# run the inverting node and RAMP bars to their trunks
set inn_y [expr {$r1_y + 0.6}]
rect m4 [expr {$trunk_x(INN) - 0.5}] [expr {$inn_y - 0.5}] [expr {$r1_x + 0.5}] [expr {$inn_y + 0.5}]
via3 $trunk_x(INN) $inn_y
rect m4 [expr {$trunk_x(RAMP) - 0.5}] $ramp_bar [expr {$cap_x0 + $cap_px + $cap_w / 2.0 + 0.91}] [expr {$ramp_bar + 1.0}]
via3 $trunk_x(RAMP) [expr {$ramp_bar + 0.5}]

# carry the switch's VSS bus on to the resistor ring
foreach item $pending {
    lassign $item net y0 y1
    if {$net eq "VSS"} {
        rect m2 $sx1 $y0 [expr {[lindex $res_ring 0] + 0.6}] $y1
        via1 [expr {[lindex $res_ring 0] + 0.3}] [expr {($y0 + $y1) / 2.0}]
    }
}

# switch buses and trunk extensions
set column_left [expr {$column - 0.3}]
buses $column_left
ring_taps $sw_ring VSS $column_left
array set top_span [trunk_spans]
foreach net {INN VSS} {
    trunk $net [expr {[lindex $top_span($net) 0] - 0.3}] [lindex $ota_span($net) 0]
}
trunk RAMP [expr {[lindex $top_span(RAMP) 0] - 0.3}] [expr {$ramp_bar + 1.0}]
lassign $top_span(RAMP_RST) low high
trunk RAMP_RST [expr {$low - 0.3}] [expr {$high + 3.0}]

# place the reset assist below the OTA, left of the trunks
# Its buses cross the column to the RAMP and VREF trunks, so it sits above the switch's buses.
# The cell is nf gate pitches and one contact wide, which puts its ring flush with the OTA rings.
lassign $size(MR) model assist_w assist_l assist_count assist_per assist_nf
set assist_width [expr {$assist_nf * ($assist_l + 0.29) + 0.29}]
set assist_x [expr {$column - 2.0 - 1.6 - $assist_width}]
set assist_y [grid [expr {$sy1 + 1.0 + ($assist_w / $assist_nf - 0.1) / 2.0}]]
set pending {}
lassign [row mr {MR} {RAMP INP VSS} BOOST "" VSS [list left $assist_x] $assist_y] mx0 my0 mx1 my1
set assist_ring [ring p [expr {$mx0 - 1.0}] [expr {$my0 - 1.0}] [expr {$mx1 + 1.0}] [expr {$my1 + 1.0}]]
buses $xto
ring_taps $assist_ring VSS $xto

# extend the VREF and BOOST trunks down to its buses
array set assist_span [trunk_spans]
foreach net {INP BOOST} {
    trunk $net [expr {[lindex $assist_span($net) 0] - 0.3}] [lindex $ota_span($net) 0]
}

# ports
foreach {port net} $top_ports {
    set x $trunk_x($net)
    pin $port m3 [expr {$x - 0.3}] [expr {$ota_top - 1.0}] [expr {$x + 0.3}] $ota_top
}
set x $trunk_x(RAMP)
pin RAMP m3 [expr {$x - 0.3}] $ramp_bar [expr {$x + 0.3}] [expr {$ramp_bar + 1.0}]
set x $trunk_x(RAMP_RST)
pin RAMP_RST m3 [expr {$x - 0.3}] [expr {$high + 2.0}] [expr {$x + 0.3}] [expr {$high + 3.0}]

# save
select top cell
lassign [box values] llx lly urx ury
puts [format "core %.2f x %.2f um" [expr {($urx - $llx) / 200.0}] [expr {($ury - $lly) / 200.0}]]
# drop the empty start-up cell, which writeall cannot name
cellname delete (UNNAMED)
writeall force
gds write kloslope_integrator.gds
puts "wrote build/layout/kloslope_integrator.mag and .gds"
quit -noprompt
