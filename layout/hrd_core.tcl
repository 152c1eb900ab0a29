# run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/hrd_core.tcl

drc off
load hrd_core -silent

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    box [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

proc via2 {x y} {
    box [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

proc hbus {layer y x1 x2 {half 0.2}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vline {layer x y1 y2 {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# one kit device drawn by its generator, kept as a cell for every copy
proc generate {type args} {
    box 0 0 0 0
    magic::gencell sky130::$type scratch {*}$args guard 0
    select cell scratch
    set def [lindex [lindex [lindex [what -list] 2] 0] 1]
    delete
    return $def
}

proc place {def name x y {orient ""}} {
    box [um $x] [um $y] [um $x] [um $y]
    if {$orient eq ""} {
        getcell $def child 0 0
    } else {
        getcell $def $orient child 0 0
    }
    identify $name
}

# label on metal, made a port in the schematic's order
proc pin {name index layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
}

# tap ring on a centre-line box, with contacts up to metal 1
proc ring {well x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    if {$well eq "n"} {sky130::nwell_draw} else {sky130::subconn_guard_draw}
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect m1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
        if {$a == $c} {
            rect mcon [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
        } else {
            rect mcon [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
        }
    }
}

set unit [generate sky130_fd_pr__pfet_01v8 w 40 l 0.25 nf 2]
set tail [generate sky130_fd_pr__pfet_01v8 w 10 l 8 nf 1]
set switch [generate sky130_fd_pr__nfet_01v8 w 1.68 l 7 nf 1]
set resistor [generate sky130_fd_pr__res_high_po_1p41 l 225.45]

# floorplan (um)
set pitch 5.0
set yunit 0.0
set ytail 28.0
set ytail2 39.5
set ydiode 51.5
set yres 77.6
set rpitch 1.89
set xmid [expr {17.5 * $pitch}]
set first 1
set last 34
set xwell1 [expr {$xmid - 120.5}]
set xwell2 [expr {$xmid + 120.5}]
set ywell1 [expr {$yunit - 23.0}]
set ywell2 [expr {$yres + 10 * $rpitch + 2.2}]

# input row buses: drains low, sources high, then the two gate buses
set paths {a b c}
set drains {ia_p ia_n ib_p ib_n ic_p ic_n}
set sources {src_a_p src_a_n src_b_p src_b_n src_c_p src_c_n}
for {set i 0} {$i < 6} {incr i} {
    set ybus([lindex $drains $i]) [expr {$yunit - 4.4 + 0.8 * $i}]
    set ybus([lindex $sources $i]) [expr {$yunit + 0.4 + 0.8 * $i}]
}
set ybus(inp) [expr {$yunit + 21.0}]
set ybus(inn) [expr {$yunit + 21.7}]
set ybus(vdd_unit) [expr {$yunit - 21.1}]
set ybus(ibgm) [expr {$ytail - 5.32}]
set ybus(vdd_tail) [expr {$ytail + 1.2}]
set ybus(ibgm2) [expr {$ytail2 - 5.32}]
set ybus(vdd_tail2) [expr {$ytail2 + 1.2}]

# common-centroid order, from the centre outwards on the left half
# the right half mirrors it with the sides swapped, so every path is centred
# and every side lies within a tenth of a pitch of the centre
set half {c+ a+ b+ b+ a+ b- c- b+ c+ a- b- a- c+ b- c- a+ b+}
for {set d 0} {$d < 17} {incr d} {
    set label [lindex $half $d]
    set mirror [string map {+ - - +} $label]
    set role([expr {17 - $d}]) $label
    set role([expr {18 + $d}]) $mirror
}

# a unit on side + has its gate on inp and its drain on the path's - output
proc unit_nets {label} {
    set path [string index $label 0]
    if {[string index $label 1] eq "+"} {
        return [list inp src_${path}_p i${path}_n]
    }
    return [list inn src_${path}_n i${path}_p]
}

# transconductor units, with a dummy at each end
for {set col [expr {$first - 1}]} {$col <= $last + 1} {incr col} {
    set x [expr {$col * $pitch}]
    place $unit unit$col $x $yunit

    # the two gates are joined in poly above the row, so the lower contact is left
    # unused and its pad is widened to the minimum metal 1 area
    rect poly [expr {$x - 0.395}] [expr {$yunit + 20.1}] [expr {$x + 0.435}] [expr {$yunit + 20.485}]
    rect m1 [expr {$x - 0.5}] [expr {$yunit - 20.5}] [expr {$x - 0.04}] [expr {$yunit - 20.205}]
}

# tap columns between the units, which are too tall to reach the ring for latch-up
for {set col [expr {$first - 1}]} {$col <= $last + 2} {incr col} {
    set x [expr {($col - 0.5) * $pitch}]
    rect li [expr {$x - 0.085}] $ywell1 [expr {$x + 0.085}] [expr {$yunit + 21.5}]
    rect nsc [expr {$x - 0.085}] [expr {$ywell1 + 0.3}] [expr {$x + 0.085}] [expr {$yunit + 21.2}]
    rect nsd [expr {$x - 0.085}] $ywell1 [expr {$x + 0.085}] [expr {$yunit + 21.5}]
}

# dummies: drain, gate and source tied to vdd
foreach col [list [expr {$first - 1}] [expr {$last + 1}]] {
    set x [expr {$col * $pitch}]
    rect m1 [expr {$x - 0.655}] [expr {$ybus(vdd_unit) - 0.13}] [expr {$x + 0.655}] [expr {$yunit + 20.435}]
    via1 $x $ybus(vdd_unit)
}

# sources and drains onto their buses
for {set col $first} {$col <= $last} {incr col} {
    set x [expr {$col * $pitch}]
    lassign [unit_nets $role($col)] gate source drain
    via1 [expr {$x - 0.54}] $ybus($source)
    via1 [expr {$x + 0.54}] $ybus($source)
    via1 $x $ybus($drain)
}

# gate contacts
for {set col $first} {$col <= $last} {incr col} {
    set x [expr {$col * $pitch + 0.27}]
    set gate [lindex [unit_nets $role($col)] 0]
    rect m1 [expr {$x - 0.13}] [expr {$yunit + 20.205}] [expr {$x + 0.13}] $ybus($gate)
    via1 $x $ybus($gate)
}

set left [expr {($first - 0.45) * $pitch}]
set right [expr {($last + 0.45) * $pitch}]
foreach net [concat $drains inp inn] {
    hbus m2 $ybus($net) $left $right
}

# source buses reach out to the first tail's drain, left of the first unit
foreach net $sources {
    hbus m2 $ybus($net) [expr {($first - 0.9) * $pitch}] $right
}

# tails: one in every unit's column, even columns in the lower row and odd ones in the
# upper row, since a tail of L 8 is wider than the pitch; a dummy at each end of each row
for {set col [expr {$first - 2}]} {$col <= $last + 2} {incr col} {
    set x [expr {$col * $pitch}]
    if {$col % 2 == 0} {
        set y $ytail
        set gate ibgm
        set supply vdd_tail
    } else {
        set y $ytail2
        set gate ibgm2
        set supply vdd_tail2
    }
    place $tail tail$col $x $y
    if {$col < $first || $col > $last} {
        rect m1 [expr {$x - 4.26}] [expr {$y - 5.435}] [expr {$x + 4.26}] [expr {$y + 5.435}]
        via1 $x $ybus($supply)
        continue
    }
    via1 $x $ybus($gate)
    via1 [expr {$x + 4.145}] $ybus($supply)

    # tail drain straight down to its own unit's source bus
    set source [lindex [unit_nets $role($col)] 1]
    via1 [expr {$x - 4.145}] $y
    via2 [expr {$x - 4.145}] $y
    via2 [expr {$x - 4.145}] $ybus($source)
    vline m3 [expr {$x - 4.145}] $y $ybus($source)
}
foreach net {ibgm ibgm2} {
    hbus m2 $ybus($net) [expr {($first - 1.45) * $pitch}] [expr {($last + 1.45) * $pitch}]
}

# reference diodes: ten in a row under the strings, between dummies
set dpitch 10.0
set ybus(ibgm_diode) [expr {$ydiode - 5.32}]
set ybus(vdd_diode) [expr {$ydiode + 1.2}]
for {set k 0} {$k <= 11} {incr k} {
    set x [expr {$xmid + ($k - 5.5) * $dpitch}]
    place $tail diode$k $x $ydiode
    if {$k == 0 || $k == 11} {
        rect m1 [expr {$x - 4.26}] [expr {$ydiode - 5.435}] [expr {$x + 4.26}] [expr {$ydiode + 5.435}]
        via1 $x $ybus(vdd_diode)
        continue
    }
    via1 $x $ybus(ibgm_diode)
    via1 [expr {$x + 4.145}] $ybus(vdd_diode)
    via1 [expr {$x - 4.145}] $ydiode
    rect m2 [expr {$x - 4.275}] $ybus(ibgm_diode) [expr {$x - 4.015}] [expr {$ydiode + 0.18}]
}
hbus m2 $ybus(ibgm_diode) [expr {$xmid - 4.5 * $dpitch - 4.6}] [expr {$xmid + 4.5 * $dpitch + 0.5}]
hbus m2 $ybus(vdd_diode) $xwell1 $xwell2
via1 $xwell1 $ybus(vdd_diode)
via1 $xwell2 $ybus(vdd_diode)

# diode link up through both tail rows' bias buses, clear of the tail drains
set xlink [expr {$xmid - 0.5}]
foreach net {ibgm ibgm2 ibgm_diode} {
    via2 $xlink $ybus($net)
}
vline m3 $xlink $ybus(ibgm) $ybus(ibgm_diode)

# degeneration strings, lying across the array and interdigitated about its middle
# slots -10 and 10 are dummies; a takes -7 -5 -4 -2 1 8 9 in that order,
# b sits on 0, +-3 and +-6, and c mirrors a
set rhead 113.725
set xtrack 115.365
for {set slot -10} {$slot <= 10} {incr slot} {
    place $resistor res$slot $xmid [expr {$yres + $rpitch * $slot}] 90
}

# series links: path, the two slots, end and track, counted out from the heads
# each string alternates right and left, starting on the right
set links {
    a -7 -5 right 1
    a -5 -4 left  0
    a -4 -2 right 1
    a -2  1 left  1
    a  1  8 right 1
    a  8  9 left  0
    b -6 -3 right 2
    b -3  0 left  0
    b  0  3 right 0
    b  3  6 left  0
    c  5  7 right 0
    c  4  5 left  1
    c  2  4 right 2
    c -1  2 left  2
    c -8 -1 right 0
    c -9 -8 left  0
}
foreach {path from to end track} $links {
    set sign [expr {$end eq "right" ? 1 : -1}]
    set x [expr {$xmid + $sign * ($xtrack + 0.8 * $track)}]
    foreach slot [list $from $to] {
        set y [expr {$yres + $rpitch * $slot}]
        rect m1 [expr {min($x, $xmid + $sign * $rhead)}] [expr {$y - 0.125}] [expr {max($x, $xmid + $sign * $rhead)}] [expr {$y + 0.125}]
        via1 $x $y
    }
    vline m2 $x [expr {$yres + $rpitch * $from}] [expr {$yres + $rpitch * $to}] 0.2
}

# string ends: slot, end, source bus and the x where it drops to that bus,
# inside the heads and between two tail drains
set ends {
    -7 left  src_a_p 22.55
     9 right src_a_n 149.15
    -6 left  src_b_p 23.35
     6 right src_b_n 148.35
     7 left  src_c_p 24.15
    -9 right src_c_n 147.55
}
foreach {slot end bus x} $ends {
    set sign [expr {$end eq "right" ? 1 : -1}]
    set y [expr {$yres + $rpitch * $slot}]
    rect m1 [expr {min($x, $xmid + $sign * $rhead)}] [expr {$y - 0.125}] [expr {max($x, $xmid + $sign * $rhead)}] [expr {$y + 0.125}]
    via1 $x $y
    via2 $x $y
    via2 $x $ybus($bus)
    vline m3 $x $y $ybus($bus)
}

# dummy resistors: both ends shorted, the lower one tied to the diodes' vdd and the upper one to the ring
foreach slot {-10 10} {
    set y [expr {$yres + $rpitch * $slot}]
    rect m1 [expr {$xmid - $rhead}] [expr {$y - 0.125}] [expr {$xmid + $rhead}] [expr {$y + 0.125}]
}
via1 [expr {$xmid + 1.0}] [expr {$yres - 10 * $rpitch}]
vline m2 [expr {$xmid + 1.0}] [expr {$yres - 10 * $rpitch}] $ybus(vdd_diode) 0.13
vline m1 $xmid [expr {$yres + 10 * $rpitch}] $ywell2 0.125

# n-well with its tap ring, vdd buses tied to it at both sides
ring n $xwell1 $ywell1 $xwell2 $ywell2

# tap strip above the tails, which are too far from the ring for latch-up
set ystrip [expr {$ytail2 + 6.0}]
rect li $xwell1 [expr {$ystrip - 0.085}] $xwell2 [expr {$ystrip + 0.085}]
rect nsc [expr {$xwell1 + 0.3}] [expr {$ystrip - 0.085}] [expr {$xwell2 - 0.3}] [expr {$ystrip + 0.085}]
rect nsd $xwell1 [expr {$ystrip - 0.085}] $xwell2 [expr {$ystrip + 0.085}]
foreach net {vdd_unit vdd_tail vdd_tail2} {
    hbus m2 $ybus($net) $xwell1 $xwell2
    via1 $xwell1 $ybus($net)
    via1 $xwell2 $ybus($net)
}

# switching quads: sump devices above the summing buses, sumn devices mirrored below
set qpitch 9.5
set yquad [expr {$yunit - 34.0}]
set ymirror [expr {$yquad - 4.6}]
set ybus(sump) [expr {$yquad - 1.9}]
set ybus(sumn) [expr {$yquad - 2.7}]
set xq1 [expr {$xmid - 2.5 * $qpitch - 6.0}]
set xq2 [expr {$xmid + 2.5 * $qpitch + 6.0}]
set ylo [expr {$ymirror - 10.0}]
for {set i 0} {$i < 6} {incr i} {
    set net [lindex $drains $i]
    set yupper($net) [expr {$yquad + 2.1 + 0.8 * $i}]
    set ylower($net) [expr {$ymirror - 2.1 - 0.8 * $i}]
    hbus m2 $yupper($net) [expr {$xq1 + 1.2}] [expr {$xq2 - 1.2}]
    hbus m2 $ylower($net) [expr {$xq1 + 1.2}] [expr {$xq2 - 1.2}]
}
hbus m2 $ybus(sump) [expr {$xq1 + 3.2}] [expr {$xq2 + 3.0}]
hbus m2 $ybus(sumn) [expr {$xq1 + 3.2}] [expr {$xq2 + 3.0}]

# column k: lo or lob of quad k/2; the upper device feeds sump and the lower one sumn
for {set k 0} {$k < 6} {incr k} {
    set path [lindex $paths [expr {$k / 2}]]
    set x [expr {$xmid + ($k - 2.5) * $qpitch}]
    if {$k % 2 == 0} {
        set drive lo[expr {$k / 2}]
        set upper i${path}_p
        set lower i${path}_n
    } else {
        set drive lob[expr {$k / 2}]
        set upper i${path}_n
        set lower i${path}_p
    }
    place $switch sw${k}p $x $yquad
    place $switch sw${k}n $x $ymirror v
    foreach {y drain sum sign} [list $yquad $yupper($upper) $ybus(sump) 1  $ymirror $ylower($lower) $ybus(sumn) -1] {
        rect m1 [expr {$x - 4.45}] [expr {$y - 0.21}] [expr {$x - 3.53}] [expr {$y + 0.21}]
        vline m1 [expr {$x - 4.335}] $y $drain 0.115
        via1 [expr {$x - 4.335}] $drain
        rect m1 [expr {$x + 3.53}] [expr {$y - 0.21}] [expr {$x + 4.45}] [expr {$y + 0.21}]
        vline m1 [expr {$x + 4.335}] $y $sum 0.115
        via1 [expr {$x + 4.335}] $sum
        set ygate [expr {$y + $sign * 1.115}]
        via1 $x $ygate
        via2 $x $ygate
    }
    vline m3 $x [expr {$yquad + 1.115}] $ylo
    set xport($drive) $x
}

# drain lines from the transconductor row to both bus sets
for {set i 0} {$i < 3} {incr i} {
    set path [lindex $paths $i]
    foreach net [list i${path}_p i${path}_n] x [list [expr {$xq1 + 3.5 - $i}] [expr {$xq2 - 3.5 + $i}]] {
        via2 $x $ybus($net)
        via2 $x $yupper($net)
        via2 $x $ylower($net)
        vline m3 $x $ybus($net) $ylower($net)
    }
}

# p-tap ring around the quads
set yqring1 [expr {$ymirror - 7.3}]
set yqring2 [expr {$yquad + 7.2}]
ring p $xq1 $yqring1 $xq2 $yqring2

# ports, in the schematic's order
pin vdd 1 m1 $xwell1 [expr {$yunit + 35.0}]
pin vss 2 m1 $xq1 [expr {$yquad - 1.6}]
pin inp 3 m2 [expr {$left + 0.3}] $ybus(inp)
pin inn 4 m2 [expr {$left + 0.3}] $ybus(inn)
pin ibgm 5 m2 [expr {($first - 1.45) * $pitch + 0.3}] $ybus(ibgm)
set index 6
foreach net {lo0 lo1 lo2 lob0 lob1 lob2} {
    pin $net $index m3 $xport($net) [expr {$ylo + 0.2}]
    incr index
}
pin sump 12 m2 [expr {$xq2 + 2.7}] $ybus(sump)
pin sumn 13 m2 [expr {$xq2 + 2.7}] $ybus(sumn)

# write
select top cell
file mkdir build/layout
gds write build/layout/hrd_core.gds
puts "hrd_core bbox [box values]"
quit -noprompt
