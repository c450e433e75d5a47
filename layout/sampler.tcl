# SIZES
set ch_unit 22.2          ;# CH unit side in um, four units per CH (set by the 4 x 4 square)
set cr_unit 4.65          ;# CR unit side in um, four units per CR
set plate_contact 2.0     ;# top-plate contact square on every unit
set mixer_finger 8        ;# mixer switch finger width in um
set mixer_fingers 4
set rotation_finger 14    ;# rotation switch finger width in um
set rotation_fingers 2
set short_gate 0.15
set long_gate 1.0

# array pitch
# The column gap holds four m3 tracks, all 1.34 um from every MIM edge (capm.11).
set track_offset 1.34
set track_pitch 2.0
set track_width 0.4
set gap_x [expr {2 * $track_offset + 3 * $track_pitch + $track_width}]
set gap_y 1.2

# bus pitch above and below the device row
set bus_pitch 0.8
set bus_width 0.34
set top_bus_base 15.0
set gate_bus_base -1.6

# phase buses below the row: m4, 1.6 um wide (about 4 ohm end to end over their 130 um at the
# kit's 47 mohm per square of met4), each between 0.4 um m4 vss shields 0.4 um away
set phase_width 1.6
set phase_shield 0.4
set phase_space 0.4
set phase_step [expr {($phase_width + $phase_shield) / 2 + $phase_space}]

set sd 0.29               ;# source and drain strip between gates
set row_top $rotation_finger
set device_gap 0.6

set out [file normalize [lindex $argv end]]

drc off
snap internal
cellname rename (UNNAMED) sampler

proc rect {layer x1 y1 x2 y2} {
    set q {}
    foreach v [list $x1 $y1 $x2 $y2] { lappend q [format %.3fum [expr {round($v * 200) / 200.0}]] }
    box {*}$q
    paint $layer
}

proc plate_contact {x y} {
    global plate_contact
    set half [expr {$plate_contact / 2}]
    rect mimcc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via with its metals stretched along the wire
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.17}] [expr {$x + 0.2}] [expr {$y + 0.17}]
}
proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.17}] [expr {$x + 0.25}] [expr {$y + 0.17}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
}
# via2 and via3 stacked on a via1, with m2 and m3 landings of more than the least area
proc via_stack {x y} {
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# BUSES
# Every net has an m2 bus, reached by vertical m1 from the devices and by m3 from the arrays.
# Levels count up from the row; nets that share a level sit in separate stretches of it (dump
# nets under the dump capacitors, rotating and mixer nets to the right). Buses named shield
# are vss lines between the rotating, history and phase buses.
set top_levels {
    {inp d0ip} {inn d0qp} {shield d0in} {cr0 d0qn} {shield e0ip} {cr1 e0qp} {shield e0in}
    {cr2 e0qn} {shield d1ip} {cr3 d1qp} {shield d1in} {d1qn} {e1ip} {e1qp} {e1in} {e1qn}
    {shield} {ip} {shield} {qp} {shield} {in} {shield} {qn} {shield} {vdd} {vss}
}
set phase_levels {shield ph1 shield ph2 shield ph3 shield ph4 shield}
set gate_levels {
    {bw1} {bw0} {shield} {ip} {shield} {qp} {shield} {in} {shield} {qn}
}
set shields 0
set top_buses {}
set level 0
foreach nets $top_levels {
    foreach net $nets {
        if {$net eq "shield"} { set net shield[incr shields] }
        set top_y($net) [expr {$top_bus_base + $level * $bus_pitch}]
        lappend top_buses $net
    }
    incr level
}
set phase_buses {}
set level 0
foreach net $phase_levels {
    if {$net eq "shield"} { set net shield[incr shields] }
    set phase_y($net) [expr {$gate_bus_base - $level * $phase_step}]
    if {[string match ph* $net]} { set gate_y($net) $phase_y($net) }
    lappend phase_buses $net
    incr level
}
set gate_bus_base [expr {$phase_y($net) - $bus_pitch}]
set gate_buses {}
set level 0
foreach nets $gate_levels {
    foreach net $nets {
        if {$net eq "shield"} { set net shield[incr shields] }
        set gate_y($net) [expr {$gate_bus_base - $level * $bus_pitch}]
        lappend gate_buses $net
    }
    incr level
}
set stub_end [expr {$gate_y(ph4) - 0.3}]

proc top_tap {net x y} {
    global top_y top_span
    lappend top_span($net) $x
    # The strips of the four rotating nodes, and of the two mixer nodes, all rise to the
    # highest bus of their group, so each group sees equal wire.
    set end $top_y($net)
    if {[regexp {^cr.$} $net]} { set end [expr {$top_y(cr3) + 0.2}] }
    if {[regexp {^in[pn]$} $net]} { set end [expr {$top_y(inn) + 0.2}] }
    rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $end
    via1 $x $top_y($net)
}
proc gate_tap {net x y} {
    global gate_y gate_span stub_end
    lappend gate_span($net) $x
    # Every phase stub runs to the same depth, so the four phases carry equal wire, and rises
    # to its m4 bus through a stack of vias.
    if {[string match ph* $net]} {
        rect m1 [expr {$x - 0.13}] $stub_end [expr {$x + 0.13}] $y
        via1 $x $gate_y($net)
        via_stack $x $gate_y($net)
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$gate_y($net) - 0.2}] [expr {$x + 0.13}] $y
        via1 $x $gate_y($net)
    }
}

# DEVICES
# One fingered MOSFET with its diffusion top on the row top, drains and sources strapped up,
# the gate bar and its contact below. Aligning the tops keeps the drain and source strips short.
# With spread set, the outer strips step out to the middle of the device gap just above the
# diffusion, away from the inner drain, and merge with the neighbour's strip of the same node.
proc mos {type x w l nets gate {spread 0}} {
    global sd row_top device_gap
    set nf [expr {[llength $nets] - 1}]
    set width [expr {$nf * $l + ($nf + 1) * $sd}]
    set y [expr {$row_top - $w}]
    if {$type eq "n"} { set diff ndiff; set fet nfetlvt; set contact ndc } else { set diff pdiff; set fet pfetlvt; set contact pdc }
    rect $diff $x $y [expr {$x + $width}] $row_top

    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {$x + $sd + $k * ($l + $sd)}]
        rect $fet $gx $y [expr {$gx + $l}] $row_top
        rect poly $gx $row_top [expr {$gx + $l}] [expr {$row_top + 0.13}]
        rect poly $gx [expr {$y - 0.2}] [expr {$gx + $l}] $y
    }
    set first [expr {$x + $sd}]
    set last [expr {$x + $width - $sd}]
    rect poly [expr {$first - 0.1}] [expr {$y - 0.6}] [expr {$last + 0.1}] [expr {$y - 0.2}]
    rect pc [expr {$first - 0.01}] [expr {$y - 0.485}] [expr {$last + 0.01}] [expr {$y - 0.315}]
    rect li [expr {$first - 0.09}] [expr {$y - 0.485}] [expr {$last + 0.09}] [expr {$y - 0.315}]
    rect mcon [expr {$first - 0.01}] [expr {$y - 0.485}] [expr {$last + 0.01}] [expr {$y - 0.315}]
    rect m1 [expr {$first - 0.07}] [expr {$y - 0.515}] [expr {$last + 0.07}] [expr {$y - 0.285}]
    gate_tap $gate [expr {($first + $last) / 2}] [expr {$y - 0.4}]

    set k 0
    foreach net $nets {
        set sx [expr {$x + $k * ($l + $sd)}]
        rect $contact [expr {$sx + 0.06}] [expr {$y + 0.06}] [expr {$sx + 0.23}] [expr {$row_top - 0.06}]
        rect li [expr {$sx + 0.06}] [expr {$y - 0.02}] [expr {$sx + 0.23}] [expr {$row_top + 0.02}]
        rect mcon [expr {$sx + 0.06}] [expr {$y + 0.06}] [expr {$sx + 0.23}] [expr {$row_top - 0.06}]
        set mx [expr {$sx + 0.145}]
        set to $mx
        if {$spread && $k == 0} { set to [expr {$x - $device_gap / 2}] }
        if {$spread && $k == $nf} { set to [expr {$x + $width + $device_gap / 2}] }
        if {$to == $mx} {
            top_tap $net $mx $y
        } else {
            rect m1 [expr {$mx - 0.13}] $y [expr {$mx + 0.13}] [expr {$row_top + 0.46}]
            rect m1 [expr {min($mx, $to) - 0.13}] [expr {$row_top + 0.2}] [expr {max($mx, $to) + 0.13}] [expr {$row_top + 0.46}]
            top_tap $net $to [expr {$row_top + 0.2}]
        }
        incr k
    }
    return [expr {$x + $width}]
}

# substrate or well tap column
proc tap {kind x} {
    global row_top
    if {$kind eq "substrate"} { set diff psd; set contact psc; set net vss } else { set diff nsd; set contact nsc; set net vdd }
    set y [expr {$row_top - 2.0}]
    rect $diff $x $y [expr {$x + 0.41}] $row_top
    rect $contact [expr {$x + 0.12}] [expr {$y + 0.12}] [expr {$x + 0.29}] [expr {$row_top - 0.12}]
    rect li [expr {$x + 0.12}] [expr {$y + 0.04}] [expr {$x + 0.29}] [expr {$row_top - 0.04}]
    rect mcon [expr {$x + 0.12}] [expr {$y + 0.12}] [expr {$x + 0.29}] [expr {$row_top - 0.12}]
    top_tap $net [expr {$x + 0.205}] $y
    return [expr {$x + 0.41}]
}

# outer and inner strips of a fingered switch, the inner ones being its shared drains
proc fingers {pair count} {
    lassign $pair outer inner
    set strips [list $outer]
    for {set k 0} {$k < $count} {incr k} {
        if {$k % 2 == 0} { lappend strips $inner } else { lappend strips $outer }
    }
    return $strips
}

# ROW
# Dump switches first, under their capacitors, then the common-mode inverters, the rotation
# switches under the CR array and the mixer. Rotation and mixer switches are grouped by
# history node between taps, so no two history nodes run side by side up to their buses.
# Fields: type, finger width, gate length, drain and source strips from left to right, gate.
# Mixer and rotation switches give only their source and shared drain.
set row {
    {ptap}
    {n 9 short {ip e1ip ip e1ip ip} bw1} {n 12 short {ip e0ip ip} bw0} {n 9 short {qp e1qp qp e1qp qp} bw1} {n 12 short {qp e0qp qp} bw0}
    {n 9 short {in e1in in e1in in} bw1} {n 12 short {in e0in in} bw0} {n 9 short {qn e1qn qn e1qn qn} bw1} {n 12 short {qn e0qn qn} bw0}
    {ptap}
    {n 8 short {e1ip d1ip} ph1} {n 8 short {e1ip d1ip} ph3} {n 8 short {e1qp d1qp} ph1} {n 8 short {e1qp d1qp} ph3}
    {n 8 short {e1in d1in} ph1} {n 8 short {e1in d1in} ph3} {n 8 short {e1qn d1qn} ph1} {n 8 short {e1qn d1qn} ph3}
    {n 9 short {d1ip d1in} ph2} {n 9 short {d1ip d1in} ph4} {n 9 short {d1qp d1qn} ph2} {n 9 short {d1qp d1qn} ph4}
    {ptap}
    {n 5 short {e0ip d0ip} ph2} {n 5 short {e0ip d0ip} ph4} {n 5 short {e0qp d0qp} ph2} {n 5 short {e0qp d0qp} ph4}
    {n 5 short {e0in d0in} ph2} {n 5 short {e0in d0in} ph4} {n 5 short {e0qn d0qn} ph2} {n 5 short {e0qn d0qn} ph4}
    {n 3 short {d0ip d0in} ph3} {n 3 short {d0ip d0in} ph1} {n 3 short {d0qp d0qn} ph3} {n 3 short {d0qp d0qn} ph1}
    {ptap}
    {n 5 long {ip vss} ip} {n 5 long {qp vss} qp} {n 5 long {in vss} in} {n 5 long {qn vss} qn}
    {n 5 long {ip vss} in} {n 5 long {in vss} ip} {n 5 long {qp vss} qn} {n 5 long {qn vss} qp}
    {ptap}
    {wellstart}
    {ntap}
    {p 5 long {vdd ip} ip} {p 5 long {vdd qp} qp} {p 5 long {vdd in} in} {p 5 long {vdd qn} qn}
    {p 5 long {vdd ip} in} {p 5 long {vdd in} ip} {p 5 long {vdd qp} qn} {p 5 long {vdd qn} qp}
    {ntap}
    {wellend}
    {ptap}
    {n rotation short {ip cr0} ph4} {n rotation short {ip cr1} ph3} {n rotation short {ip cr2} ph2} {n rotation short {ip cr3} ph1}
    {ptap}
    {n rotation short {qp cr0} ph1} {n rotation short {qp cr1} ph4} {n rotation short {qp cr2} ph3} {n rotation short {qp cr3} ph2}
    {ptap}
    {n rotation short {in cr0} ph2} {n rotation short {in cr1} ph1} {n rotation short {in cr2} ph4} {n rotation short {in cr3} ph3}
    {ptap}
    {n rotation short {qn cr0} ph3} {n rotation short {qn cr1} ph2} {n rotation short {qn cr2} ph1} {n rotation short {qn cr3} ph4}
    {ptap}
    {n mixer short {ip inp} ph1} {n mixer short {ip inn} ph3}
    {ptap}
    {n mixer short {qp inp} ph2} {n mixer short {qp inn} ph4}
    {ptap}
    {n mixer short {in inp} ph3} {n mixer short {in inn} ph1}
    {ptap}
    {n mixer short {qn inp} ph4} {n mixer short {qn inn} ph2}
    {ptap}
}

set row_start 10.0
set x $row_start
foreach item $row {
    switch -- [lindex $item 0] {
        ntap { set x [expr {[tap well $x] + $device_gap}] }
        ptap { set x [expr {[tap substrate $x] + $device_gap}] }
        wellstart {
            set well_start $x
            set x [expr {$x + 0.6}]
        }
        wellend {
            rect nwell $well_start [expr {$row_top - 6.0}] [expr {$x - $device_gap + 0.2}] [expr {$row_top + 0.6}]
            set x [expr {$x + 0.6}]
        }
        default {
            lassign $item type w l nets gate
            set spread 0
            if {$w eq "mixer"} { set w $mixer_finger; set nets [fingers $nets $mixer_fingers] }
            if {$w eq "rotation"} { set w $rotation_finger; set nets [fingers $nets $rotation_fingers]; set spread 1 }
            if {$l eq "long"} { set l $long_gate } else { set l $short_gate }
            set x [expr {[mos $type $x $w $l $nets $gate $spread] + $device_gap}]
        }
    }
}

# history nodes from the drain buses to the gate buses, left of the row, with vss between
set index 0
foreach net {ip qp in qn} {
    set lx [expr {1.0 + $index * 2.0}]
    rect m3 [expr {$lx - 0.2}] [expr {$gate_y($net) - 0.25}] [expr {$lx + 0.2}] [expr {$top_y($net) + 0.25}]
    via2 $lx $top_y($net)
    via2 $lx $gate_y($net)
    lappend top_span($net) $lx
    lappend gate_span($net) $lx
    set sx [expr {$lx + 1.0}]
    rect m3 [expr {$sx - 0.2}] [expr {$gate_y(ip) - 0.25}] [expr {$sx + 0.2}] [expr {$top_y(vss) + 0.25}]
    via2 $sx $top_y(vss)
    incr index
}

# DUMP CAPACITORS
# One row of single units above the dump switches, each with its own bottom-plate stripe and
# its track on the right.
set dump_nets {d1ip d1qp d1in d1qn d0ip d0qp d0in d0qn}
set dump_sizes {2.6 2.6 2.6 2.6 2.55 2.55 2.55 2.55}
set dump_pitch 7.7

proc dump_row {x0 y0} {
    global dump_nets dump_sizes dump_pitch track_offset track_width top_y top_span vss_links bus_floor
    set top [expr {$y0 + [lindex $dump_sizes 0]}]
    foreach net $dump_nets size $dump_sizes {
        set cx $x0
        rect m3 [expr {$cx - 0.14}] [expr {$y0 - 0.14}] [expr {$cx + $size + 0.14}] [expr {$top + 2.5}]
        rect mimcap $cx $y0 [expr {$cx + $size}] [expr {$y0 + $size}]
        set my [expr {$y0 + $size / 2}]
        plate_contact [expr {$cx + $size / 2}] $my
        set tx [expr {$cx + $size + $track_offset + $track_width / 2}]
        rect m4 [expr {$cx + $size / 2}] [expr {$my - 0.25}] [expr {$tx + 0.25}] [expr {$my + 0.25}]
        via3 $tx $my
        rect m3 [expr {$tx - $track_width / 2}] [expr {$top_y($net) - 0.25}] [expr {$tx + $track_width / 2}] [expr {$my + 0.25}]
        via2 $tx $top_y($net)
        lappend top_span($net) $tx
        set x0 [expr {$x0 + $dump_pitch}]
    }
    set last [expr {$x0 - $dump_pitch + [lindex $dump_sizes end]}]
    set first [expr {$x0 - [llength $dump_nets] * $dump_pitch}]
    rect m3 [expr {$first - 0.14}] [expr {$top + 1.5}] [expr {$last + 0.14}] [expr {$top + 2.5}]

    set vx [expr {$first + [lindex $dump_sizes 0] / 2}]
    rect m3 [expr {$vx - 0.5}] $bus_floor [expr {$vx + 0.5}] [expr {$y0 - 0.14}]
    via2 $vx $top_y(vss)
    lappend top_span(vss) $vx
    lappend vss_links $vx
    return [expr {$last + $track_offset + $track_width}]
}

# CAPACITOR ARRAYS
# Four capacitors of four units each in a Latin square, so every row and column holds each
# capacitor once and all four share one centroid, inside a ring of dummies. Bottom plates are
# m3 column stripes on vss. Each unit reaches its own m3 track in the gap on its right, and
# every dummy top plate is shorted to its stripe. The track order turns by one slot from gap
# to gap, so every pair of neighbouring capacitors runs side by side equally often.
set square {{0 1 2 3} {2 3 0 1} {3 2 1 0} {1 0 3 2}}

proc cap_array {ax ay unit nets} {
    global gap_x gap_y track_offset track_pitch track_width square top_y top_span vss_links bus_floor
    set pitch_x [expr {$unit + $gap_x}]
    set pitch_y [expr {$unit + $gap_y}]
    set top [expr {$ay + 5 * $pitch_y + $unit}]
    set bottom [expr {$ay - $gap_y - 0.4}]

    for {set j 0} {$j < 6} {incr j} {
        set cx [expr {$ax + $j * $pitch_x}]
        rect m3 [expr {$cx - 0.14}] $bottom [expr {$cx + $unit + 0.14}] [expr {$top + 2.5}]
        for {set i 0} {$i < 6} {incr i} {
            set cy [expr {$ay + $i * $pitch_y}]
            rect mimcap $cx $cy [expr {$cx + $unit}] [expr {$cy + $unit}]
            set mx [expr {$cx + $unit / 2}]
            set my [expr {$cy + $unit / 2}]
            plate_contact $mx $my
            if {$i == 0 || $i == 5 || $j == 0 || $j == 5} {
                set vy [expr {$cy - $gap_y / 2}]
                rect m4 [expr {$mx - 0.25}] $vy [expr {$mx + 0.25}] $my
                via3 $mx $vy
            } else {
                set k [lindex $square [expr {$i - 1}] [expr {$j - 1}]]
                set slot [expr {($k + $j) % 4}]
                set tx [expr {$cx + $unit + $track_offset + $slot * $track_pitch + $track_width / 2}]
                rect m4 $mx [expr {$my - 0.25}] [expr {$tx + 0.25}] [expr {$my + 0.25}]
                via3 $tx $my
                set net [lindex $nets $k]
                rect m3 [expr {$tx - $track_width / 2}] [expr {$top_y($net) - 0.25}] [expr {$tx + $track_width / 2}] [expr {$my + 0.25}]
                via2 $tx $top_y($net)
                lappend top_span($net) $tx
            }
        }
    }
    rect m3 [expr {$ax - 0.14}] [expr {$top + 1.5}] [expr {$ax + 5 * $pitch_x + $unit + 0.14}] [expr {$top + 2.5}]

    # stripe of the left dummy column down to vss
    set vx [expr {$ax + $unit / 2}]
    rect m3 [expr {$vx - 0.5}] $bus_floor [expr {$vx + 0.5}] $bottom
    via2 $vx $top_y(vss)
    lappend top_span(vss) $vx
    lappend vss_links $vx
    return [expr {$ax + 5 * $pitch_x + $unit}]
}

set vss_links {0}
set bus_floor [expr {$top_y([lindex $top_buses 0]) - 0.25}]
set array_y [expr {$top_y([lindex $top_buses end]) + 1.5 + $gap_y}]
set dump_end [dump_row $row_start $array_y]
set cr_end [cap_array [expr {$dump_end + 3.0}] $array_y $cr_unit {cr0 cr1 cr2 cr3}]
cap_array [expr {$cr_end + 8.0}] $array_y $ch_unit {ip qp in qn}

# BUS WIRES
# The four phase buses share one length, whatever their taps.
set phase_taps {}
foreach net {ph1 ph2 ph3 ph4} { set phase_taps [concat $phase_taps $gate_span($net)] }
foreach net {ph1 ph2 ph3 ph4} { set gate_span($net) $phase_taps }

# Shields take the span of their neighbours and meet vss on the array links above and on
# one link left of the row below.
proc shield_spans {levels y_name span_name base links} {
    upvar #0 $y_name y $span_name span
    global bus_pitch
    foreach net [array names y shield*] {
        set level [expr {round(abs($y($net) - $base) / $bus_pitch)}]
        set xs {}
        foreach side {-1 1} {
            foreach neighbour [lindex $levels [expr {$level + $side}]] {
                if {[regexp {^(cr.|ip|qp|in|qn|ph.)$} $neighbour] && [info exists span($neighbour)]} {
                    set xs [concat $xs $span($neighbour)]
                }
            }
        }
        set xs [lsort -real $xs]
        set low [lindex $xs 0]
        set high [lindex $xs end]
        # reach at least one vss link
        set nearest [lindex $links 0]
        foreach vx $links {
            if {abs($vx - $low) < abs($nearest - $low)} { set nearest $vx }
        }
        lappend span($net) $low $high $nearest
    }
}
shield_spans $top_levels top_y top_span $top_bus_base $vss_links
shield_spans $gate_levels gate_y gate_span $gate_bus_base 0

foreach net $gate_buses { if {[string match shield* $net]} { set lowest_shield $net } }
rect m3 -0.2 [expr {$gate_y($lowest_shield) - 0.25}] 0.2 [expr {$top_y(vss) + 0.25}]
via2 0 $top_y(vss)
lappend top_span(vss) 0
foreach net $top_buses {
    if {![string match shield* $net]} continue
    set xs [lsort -real $top_span($net)]
    foreach vx $vss_links {
        if {$vx >= [lindex $xs 0] && $vx <= [lindex $xs end]} { via2 $vx $top_y($net) }
    }
}
foreach net $gate_buses {
    if {[string match shield* $net]} { via2 0 $gate_y($net) }
}

foreach net $top_buses {
    set xs [lsort -real $top_span($net)]
    set left($net) [expr {[lindex $xs 0] - 0.4}]
    rect m2 $left($net) [expr {$top_y($net) - $bus_width / 2}] [expr {[lindex $xs end] + 0.4}] [expr {$top_y($net) + $bus_width / 2}]
}
foreach net $gate_buses {
    set xs [lsort -real $gate_span($net)]
    set gleft($net) [expr {[lindex $xs 0] - 0.4}]
    rect m2 $gleft($net) [expr {$gate_y($net) - $bus_width / 2}] [expr {[lindex $xs end] + 0.4}] [expr {$gate_y($net) + $bus_width / 2}]
}

# PHASE BUSES
# The four share one span, one width and one feed point, the middle of their switches. The
# shields run from the vss link left of the row to the right end of the phase buses.
set xs [lsort -real $phase_taps]
set phase_left [expr {[lindex $xs 0] - 0.8}]
set phase_right [expr {[lindex $xs end] + 0.8}]
set phase_feed [expr {($phase_left + $phase_right) / 2}]
foreach net $phase_buses {
    if {[string match shield* $net]} {
        rect m4 -0.25 [expr {$phase_y($net) - $phase_shield / 2}] $phase_right [expr {$phase_y($net) + $phase_shield / 2}]
        via3 0 $phase_y($net)
    } else {
        rect m4 $phase_left [expr {$phase_y($net) - $phase_width / 2}] $phase_right [expr {$phase_y($net) + $phase_width / 2}]
    }
}

# PORTS
# Labels sit on the left end of each port bus, and on the feed point of each phase bus.
set number 1
foreach net {inp inn ph1 ph2 ph3 ph4 bw1 bw0 ip qp in qn vdd vss} {
    if {[info exists phase_y($net)]} {
        rect m4 [expr {$phase_feed - 0.15}] [expr {$phase_y($net) - 0.15}] [expr {$phase_feed + 0.15}] [expr {$phase_y($net) + 0.15}]
        label $net c m4
        port make $number
        incr number
        continue
    }
    if {[info exists gate_y($net)] && ![info exists top_y($net)]} {
        set px [expr {$gleft($net) + 0.2}]; set py $gate_y($net)
    } else {
        set px [expr {$left($net) + 0.2}]; set py $top_y($net)
    }
    rect m2 [expr {$px - 0.15}] [expr {$py - 0.15}] [expr {$px + 0.15}] [expr {$py + 0.15}]
    label $net c m2
    port make $number
    incr number
}

select top cell
gds write $out
quit -noprompt
