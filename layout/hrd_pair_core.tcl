# run from the project root after hrd_core.gds is built: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/hrd_pair_core.tcl

drc off
gds read build/layout/hrd_core.gds

proc um {value} {
    return [format %.3fum $value]
}

# every shape of the routing is drawn for the sin core and mirrored about x = 0 for the cos core
proc rect {layer mirror x1 y1 x2 y2} {
    if {$mirror} {
        lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2
    }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc line {layer mirror x1 y1 x2 y2 {half 0.15}} {
    rect $layer $mirror [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# via stack from one metal up to another at one point
set metals {metal1 metal2 metal3 metal4}
set vias {{via1 0.26} {via2 0.28} {via3 0.32}}
proc stack {mirror x y from to} {
    global metals vias
    if {$mirror} {
        set x [expr {-$x}]
    }
    for {set level [lsearch $metals $from]} {$level < [lsearch $metals $to]} {incr level} {
        lassign [lindex $vias $level] via size
        set half [expr {$size / 2.0}]
        box [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
        sky130::${via}_draw
    }
}

proc pin {name index layer mirror x y} {
    if {$mirror} {
        set x [expr {-$x}]
    }
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
}

# the core's outline and labelled ports, as drawn by hrd_core.tcl
load hrd_core
select top cell
lassign [lmap value [box values] {magic::i2u $value}] cx1 cy1 cx2 cy2
set ports {}
for {set index 1} {$index <= [port last]} {incr index} {
    set name [port $index name]
    findlabel $name
    lassign [lmap value [box values] {magic::i2u $value}] x1 y1 x2 y2
    select area labels
    set layer [lindex [lindex [what -list] 1] 0 1]
    select clear
    lappend ports $name [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $layer
}

# where each pin leaves the core: supplies to their tracks, pins on the lower edge straight
# down, the rest sideways to the nearer side, outwards or into the gap and then down
set inner 0
foreach {name x y layer} $ports {
    if {$name in {vdd vss}} {
        set exit($name) supply
    } elseif {$y - $cy1 < 0.5} {
        set exit($name) down
    } elseif {$x < ($cx1 + $cx2) / 2.0} {
        set exit($name) outer
    } else {
        set exit($name) inner
        incr inner
    }
}

# floorplan (um): the sin core left of the centre line and the cos core mirrored right of it,
# with a gap wide enough for both cores' inner drops
set gap [expr {1.8 * ($inner + 1) + 0.6}]
set xshift [expr {-$gap / 2.0 - $cx2}]
set xcore [expr {$cx1 + $xshift}]
set xedge [expr {$xcore - 4.0}]
set track(vdd) [expr {$xcore - 1.2}]
set track(vss) [expr {$xcore - 2.4}]
set yvdd [expr {$cy2 + 2.0}]
set yvss [expr {$cy1 - 2.0}]
set yedge [expr {$cy1 - 4.0}]

load hrd_pair_core -silent
box [um $xshift] [um 0] [um $xshift] [um 0]
getcell hrd_core child 0 0
identify xsin
box [um [expr {-$xshift}]] [um 0] [um [expr {-$xshift}]] [um 0]
getcell hrd_core h child 0 0
identify xcos

# shared supplies: vdd across the top on metal 3, vss across the bottom on metal 4
line metal3 0 $track(vdd) $yvdd [expr {-$track(vdd)}] $yvdd 0.5
line metal4 0 $track(vss) $yvss [expr {-$track(vss)}] $yvss 0.5
pin vdd 1 metal3 0 0 $yvdd
pin vss 2 metal4 0 0 $yvss

# each core's pins; the lower inner pins take the tracks nearer the core, so no drop
# crosses another inner stub
set index 3
foreach channel {sin cos} mirror {0 1} {
    set track(inner) [expr {-$gap / 2.0}]
    foreach {name x y layer} [lsort -stride 4 -index 2 -real $ports] {
        set x [expr {$x + $xshift}]
        switch $exit($name) {
            supply {
                line $layer $mirror $x $y $track($name) $y
                stack $mirror $track($name) $y $layer metal3
                line metal3 $mirror $track($name) $y $track($name) [set y$name]
                if {$name eq "vss"} {
                    stack $mirror $track($name) $yvss metal3 metal4
                }
                continue
            }
            down {
                line $layer $mirror $x $y $x $yedge
                set end [list $x $yedge]
            }
            outer {
                line $layer $mirror $x $y $xedge $y
                set end [list $xedge $y]
            }
            inner {
                set xdrop [expr {$track(inner) + 0.9}]
                set track(inner) $xdrop
                line $layer $mirror $x $y $xdrop $y
                stack $mirror $xdrop $y $layer metal3
                line metal3 $mirror $xdrop $y $xdrop $yedge
                set end [list $xdrop $yedge]
                set layer metal3
            }
        }
        set label($channel,$name) [list $layer $mirror {*}$end]
    }

    # pair ports in the schematic's order
    foreach {name x y layer} $ports {
        if {$name ni {vdd vss}} {
            pin ${channel}_$name $index {*}$label($channel,$name)
            incr index
        }
    }
}

# write
select top cell
file mkdir build/layout
gds write build/layout/hrd_pair_core.gds
puts "hrd_pair_core bbox [box values]"
quit -noprompt
