# Gm cell, drawn from the kit's device generators and wired with plain paint

# Start from an empty cell, since load would read an older gm.mag
file delete -force gm.mag gm.gds
drc off
load gm -silent
snap internal

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hbar {layer x1 x2 y width} { rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}] }
proc vbar {layer x y1 y2 width} { rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2 }

# Cut with its metals grown along x above and along y below, so either
# wire direction meets the one-direction overlap rules
proc via {type x y} {
    lassign [dict get {via1 {0.13 m1 0.16 m2 0.16} via2 {0.14 m2 0.185 m3 0.165}} $type] half lower grow upper reach
    rect $lower [expr {$x - $half}] [expr {$y - $grow}] [expr {$x + $half}] [expr {$y + $grow}]
    rect $upper [expr {$x - $reach}] [expr {$y - $half}] [expr {$x + $reach}] [expr {$y + $half}]
    if {$type eq "via2"} { rect m3 [expr {$x - $reach}] [expr {$y - $reach}] [expr {$x + $reach}] [expr {$y + $reach}] }
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Devices. The generator draws finger k's contact column at (k - nf/2) pitch,
# drains on even columns and sources on odd ones.
proc device {name type w l nf x y} {
    global cells geometry
    set key "$type $w $l $nf"
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type \
            w $w l $l nf $nf guard 0]
    }
    getcell $cells($key) child 0 0 parent [um $x] [um $y]
    identify $name
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
    }
    set reach [expr {$w / 2.0 + ([string match p* $type] ? 0.32 : 0.275)}]
    set geometry($name) [list $columns $y [expr {$w / 2.0}] $reach]
}

proc columns {name {which all}} {
    global geometry
    set picked {}
    set k 0
    foreach x [lindex $geometry($name) 0] {
        if {$which eq "all" || ($which eq "drain") == ($k % 2 == 0)} { lappend picked $x }
        incr k
    }
    return $picked
}

# m1 strip over the gate contacts on one side (1 top, -1 bottom); returns its y
proc gate {name side} {
    global geometry
    lassign $geometry($name) columns y half reach
    set at [expr {$y + $side * $reach}]
    hbar m1 [expr {[lindex $columns 0] - 0.115}] [expr {[lindex $columns end] + 0.115}] $at 0.23
    return $at
}

# Drain columns joined to the gate strip on that side
proc diode {name side {which drain}} {
    global geometry
    lassign $geometry($name) columns y half reach
    foreach x [columns $name $which] {
        vbar m1 $x [expr {$y + $side * $half}] [expr {$y + $side * $reach}] 0.23
    }
}

# via1 from each picked column onto a strap at y
proc contacts {name which y} {
    foreach x [columns $name $which] { via via1 $x $y }
}

# m1 from a gate strip at y1 to a via1 on the m2 track at y2
proc drop {x y1 y2} {
    vbar m1 $x $y1 [expr {$y2 + ($y2 > $y1 ? 0.18 : -0.18)}] 0.3
    via via1 $x $y2
}

# m2 and m3 joined at one point
proc riser {x y} { via via2 $x $y }

# Tap bar (kind n or p) with li, m1 and a contact row along its long side,
# the row kept clear of the ends by end
proc tap {kind x1 y1 x2 y2 {metal 1} {end 0.3}} {
    rect ${kind}sd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    if {$metal} { rect m1 $x1 $y1 $x2 $y2 }
    if {$x2 - $x1 > $y2 - $y1} {
        set inner [list [expr {$x1 + $end}] [expr {($y1 + $y2) / 2.0 - 0.085}] [expr {$x2 - $end}] [expr {($y1 + $y2) / 2.0 + 0.085}]]
    } else {
        set inner [list [expr {($x1 + $x2) / 2.0 - 0.085}] [expr {$y1 + $end}] [expr {($x1 + $x2) / 2.0 + 0.085}] [expr {$y2 - $end}]]
    }
    rect ${kind}sc {*}$inner
    if {$metal} { rect mcon {*}$inner }
}

# Ring of tap bars 0.5 wide, outer edge given
proc ring {kind x1 y1 x2 y2} {
    tap $kind $x1 $y1 $x2 [expr {$y1 + 0.5}]
    tap $kind $x1 [expr {$y2 - 0.5}] $x2 $y2
    tap $kind $x1 $y1 [expr {$x1 + 0.5}] $y2 1 0.8
    tap $kind [expr {$x2 - 0.5}] $y1 $x2 $y2 1 0.8
}

# Labels
proc pin {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

# Input pair, two rows of eight units (A = vp side, B = vn side) with
# a dummy at each end, in an n-well at vdd inside one guard ring
set pattern {{A B B A A B B A} {B A A B B A A B}}
set rows {0 29.24}
set pitch 23.0
set vp_track 14.02
set vn_track 15.22

foreach row {0 1} {
    set y [lindex $rows $row]
    set count {A 0 B 0}
    for {set i 0} {$i < 8} {incr i} {
        set x [expr {($i - 3.5) * $pitch}]
        set side [lindex $pattern $row $i]
        dict incr count $side
        set name [expr {$side eq "A" ? "xip" : "xin"}][expr {$row * 4 + [dict get $count $side]}]
        device $name pfet_01v8_lvt 25 4 5 $x $y
        set drain_y [expr {$y + ($side eq "A" ? -7 : 7)}]
        contacts $name drain $drain_y
        contacts $name source $y

        # gates meet the vp and vn tracks between the rows
        set strip [gate $name [expr {$row == 0 ? 1 : -1}]]
        set track [expr {$side eq "A" ? $vp_track : $vn_track}]
        drop [expr {$x + ($row == 0 ? -2 : 2)}] $strip $track
    }
    foreach x {-95 95} name [list xdl$row xdr$row] {
        device $name pfet_01v8_lvt 25 4 1 $x $y
        set outer [expr {$x < 0 ? -97.95 : 97.95}]
        set inner [expr {$x < 0 ? -92.74 : 92.74}]
        hbar m1 $inner $outer $y 0.5
        foreach side {1 -1} {
            set strip [gate $name $side]
            hbar m1 [expr {$x - 1.98 * ($x < 0 ? -1 : 1)}] $outer $strip 0.23
        }
    }
    hbar m2 -102.5 102.5 $y 2.0
    hbar m2 -91.5 91.5 [expr {$y - 7}] 1.0
    hbar m2 -91.5 91.5 [expr {$y + 7}] 1.0
    riser -102 $y
    riser 102 $y
    riser -1 [expr {$y - 7}]
    riser 1 [expr {$y + 7}]
}
# vp and vn leave side by side on the left edge
hbar m2 -106 84 $vp_track 0.5
hbar m2 -106 84 $vn_track 0.5

# dp and dn leave the middle of the array with equal lengths
vbar m3 -1 -19.8 36.74 0.6
vbar m3 1 -19.8 36.74 0.6

# Guard ring, and a well tap between the rows for the latch-up distance. The
# tap has no m1 so that the gate drops can cross it.
ring n -98.4 -14.1 98.4 43.34
tap n -97.9 14.385 97.9 14.855 0

# Bias row: PMOS mirror from pb, same n-well
set ya 50.5
device xpcb pfet_01v8 10 2 1 -25.5 $ya
device xpb pfet_01v8 10 2 2 -20.2 $ya
device xpt pfet_01v8 10 2 14 0 $ya
device xpcm pfet_01v8 10 2 2 20.2 $ya

# one pb strip under the whole row, widened downwards for the via to pb
set bottom [expr {$ya - 5.32}]
set left [expr {[lindex [columns xpcb] 0] - 0.115}]
set right [expr {[lindex [columns xpcm] end] + 0.115}]
rect m1 $left [expr {$bottom - 0.615}] $right [expr {$bottom + 0.115}]
hbar m1 $left $right [expr {$ya + 5.32}] 0.23
diode xpb -1

# vdd, tail, cmt and ncas straps
hbar m2 -98.4 98.4 54.0 1.2
foreach name {xpcb xpb xpt xpcm} { contacts $name source 54.0 }
via via1 -98.15 54.0
via via1 98.15 54.0
hbar m2 -102.5 102.5 51.7 1.0
contacts xpt drain 51.7
riser -102 51.7
riser 102 51.7
hbar m2 2.7 22.75 49.3 0.8
contacts xpcm drain 49.3
riser 3 49.3
hbar m2 -26.9 -2.7 47.1 0.8
contacts xpcb drain 47.1
riser -3 47.1

# Bias lines down the block: pb to the NMOS mirror, ncas to the NMOS
# cascodes, cmt to the CMFB, tail to the pair and the level shifter
via via1 0 44.8
vbar m2 0 43.7 45.1 0.5
riser 0 44.0
vbar m3 0 -78.3 44.3 0.6
vbar m3 -3 -37.3 47.4 0.6
vbar m3 3 -27.8 49.6 0.6
vbar m3 -102 -0.3 52.0 0.6
vbar m3 102 -22.3 52.0 0.6

ring n -98.4 42.84 98.4 57.1
rect nwell -98.6 -14.3 98.6 57.3

# PMOS cascodes, each in its own well tied to its source
set yc -22.0
foreach name {xcp xcn} x {-14 14} net_x {-1 1} {
    device $name pfet_01v8_lvt 10 0.5 6 $x $yc
    set sign [expr {$x < 0 ? -1 : 1}]
    tap n [expr {$x - 3.615}] [expr {$yc - 5}] [expr {$x - 3.115}] [expr {$yc + 5}]
    tap n [expr {$x + 3.115}] [expr {$yc - 5}] [expr {$x + 3.615}] [expr {$yc + 5}]
    rect nwell [expr {$x - 3.9}] [expr {$yc - 5.6}] [expr {$x + 3.9}] [expr {$yc + 5.6}]

    # source and well to the array, drain to the output line
    hbar m2 [expr {$x + 3.615 * $sign}] [expr {$net_x - 0.3 * $sign}] [expr {$yc + 2.5}] 0.8
    contacts $name source [expr {$yc + 2.5}]
    via via1 [expr {$x - 3.365}] [expr {$yc + 2.5}]
    via via1 [expr {$x + 3.365}] [expr {$yc + 2.5}]
    riser $net_x [expr {$yc + 2.5}]
    hbar m2 [expr {$x + 2.6 * $sign}] [expr {5.0 * $sign}] [expr {$yc - 2.5}] 0.8
    contacts $name drain [expr {$yc - 2.5}]
    riser $x [expr {$yc - 2.5}]
    vbar m3 $x -41.8 [expr {$yc - 2.2}] 0.6

    drop $x [gate $name 1] -15.0
}

# Level shifter for the cascode gate, in a well at tail
device xls pfet_01v8_lvt 6 1 2 30 $yc
tap n 27.465 [expr {$yc - 3}] 27.965 [expr {$yc + 3}]
tap n 32.035 [expr {$yc - 3}] 32.535 [expr {$yc + 3}]
rect nwell 27.2 [expr {$yc - 3.6}] 32.8 [expr {$yc + 3.6}]
drop 30 [gate xls 1] -15.0
diode xls 1
hbar m2 27.465 102.5 $yc 0.8
contacts xls source $yc
via via1 27.715 $yc
via via1 32.285 $yc
riser 102 $yc

# pcas to the cascode gates and down to its sinks
hbar m2 -14.3 30.3 -15.0 0.5
riser 22 -15.0
vbar m3 22 -80.8 -14.7 0.6

# CMFB sensing pairs in one well at cmt
set ys -30.0
foreach name {xsa1 xsa2 xsb2 xsb1} x {-5.25 -1.75 1.75 5.25} stub {-5.25 -1 1 5.25} {
    device $name pfet_01v8_lvt 8 1 2 $x $ys
    drop $stub [gate $name 1] -24.5
}
tap n -7.8 [expr {$ys - 4}] -7.3 [expr {$ys + 4}]
tap n 7.3 [expr {$ys - 4}] 7.8 [expr {$ys + 4}]
rect nwell -8.1 [expr {$ys - 4.6}] 8.1 [expr {$ys + 4.6}]
# the sensing gates meet vgp, vcmg and vgn on one level
hbar m2 -2.2 2.2 -24.5 0.5
riser 2 -24.5
vbar m3 2 -92.5 -24.2 0.6

# cmt, cmx and cmc straps
hbar m2 -7.8 7.8 -27.5 0.6
foreach name {xsa1 xsa2 xsb2 xsb1} { contacts $name source -27.5 }
via via1 -7.55 -27.5
via via1 7.55 -27.5
riser 3 -27.5
hbar m2 -6.7 6.7 -29.5 0.6
contacts xsa1 drain -29.5
contacts xsb1 drain -29.5
riser 5 -29.5
vbar m3 5 -83.3 -29.2 0.6
hbar m2 -3.2 7.3 -31.5 0.6
contacts xsa2 drain -31.5
contacts xsb2 drain -31.5
riser 7 -31.5
vbar m3 7 -92.5 -31.2 0.6

# NMOS cascodes and their gate diode
set yd -43.5
hbar m2 -14.3 14.3 -37.0 0.5
riser -3 -37.0
foreach name {xncp xncn} x {-14 14} {
    set sign [expr {$x < 0 ? -1 : 1}]
    device $name nfet_01v8 10 0.5 2 $x $yd
    drop $x [gate $name 1] -37.0
    hbar m2 [expr {$x - 1}] [expr {$x + 1}] [expr {$yd + 2}] 0.6
    contacts $name drain [expr {$yd + 2}]
    riser $x [expr {$yd + 2}]
    hbar m2 [expr {$x + 2.8 * $sign}] [expr {$x - 0.2 * $sign}] [expr {$yd - 2}] 0.6
    contacts $name source [expr {$yd - 2}]
    riser [expr {$x + 2.5 * $sign}] [expr {$yd - 2}]
    vbar m3 [expr {$x + 2.5 * $sign}] [expr {$sign < 0 ? -56.3 : -58.3}] [expr {$yd - 1.7}] 0.6
}
device xncb nfet_01v8 1.4 6 1 0 $yd
drop -1.5 [gate xncb 1] -37.0
diode xncb 1
via via1 3.145 $yd
vbar m2 3.145 -50.0 $yd 0.4
via via1 3.145 -50.0

# Substrate taps between the rows keep every n-diffusion near one
tap p -53.0 -50.25 53.0 -49.75
tap p -53.0 -72.25 53.0 -71.75 0

# Sinks: fixed units and CMFB sinks interleaved ABBA, dummies at the ends
set ye -60.0
set sinks {xdm1 xsp1 xsn1 xsn2 xsp2 xcsp xcsn xsn3 xsp3 xsp4 xsn4 xsn5 xsp5 xdm2}
# sp, sn and vss straps; gates drop to the cmg and ib tracks below
hbar m2 -52 52 -56.0 0.8
hbar m2 -52 52 -58.0 0.8
hbar m2 -53.5 53.5 -63.0 1.0
via via1 -53.25 -63.0
via via1 53.25 -63.0
riser -16.5 -56.0
riser 16.5 -58.0
for {set i 0} {$i < 14} {incr i} {
    set name [lindex $sinks $i]
    set x [expr {($i - 6.5) * 7.4}]
    # CMFB sinks at half length in two fingers, on the units' pitch
    if {[string match xcs* $name]} {
        device $name nfet_01v8 17 3 2 $x $ye
    } else {
        device $name nfet_01v8 16 6 1 $x $ye
    }
    set strip [gate $name -1]
    contacts $name source -63.0
    switch -glob $name {
        xdm* { diode $name -1 all; contacts $name drain -63.0 }
        xcs* { drop [expr {$x - 1.5}] $strip -69.5 }
        default { drop [expr {$x - 1.5}] $strip -71.0 }
    }
    switch -glob $name {
        xsp* - xcsp { contacts $name drain -56.0 }
        xsn* - xcsn { contacts $name drain -58.0 }
    }
}
hbar m2 -57 39.5 -71.0 0.5
hbar m2 -12.9 9.3 -69.5 0.5

# cmg down to the bottom edge beside cmc, so that the join above is a short strap
riser 9 -69.5
vbar m3 9 -92.5 -69.2 0.6

# Bias mirror from ib, CMFB load diodes
set yf -81.5
set bias {xdm3 xdx xlss1 xnm1 xnb1 xnb2 xnm2 xlss2 xdc xdm4}
# vss, pb, pcas, cmx and cmc straps
hbar m2 -53.5 53.5 -75.5 0.8
via via1 -53.25 -75.5
via via1 53.25 -75.5
hbar m2 -14.5 8.2 -78.0 0.6
riser 0 -78.0
hbar m2 -21.9 22.3 -80.5 0.6
riser 22 -80.5
hbar m2 -29.5 5.3 -83.0 0.6
riser 5 -83.0
hbar m2 6.7 29.5 -85.5 0.6
riser 7 -85.5
for {set i 0} {$i < 10} {incr i} {
    set name [lindex $bias $i]
    set x [expr {($i - 4.5) * 7.4}]
    # CMFB diodes drawn like the CMFB sinks
    if {$name in {xdx xdc}} {
        device $name nfet_01v8 16 3 2 $x $yf
    } else {
        device $name nfet_01v8 16 6 1 $x $yf
    }
    set strip [gate $name 1]
    contacts $name source -75.5
    switch -glob $name {
        xdm* { diode $name 1 all; contacts $name drain -75.5 }
        xdx { diode $name 1; contacts $name drain -83.0 }
        xdc { diode $name 1; contacts $name drain -85.5 }
        xnb* { diode $name 1; drop [expr {$x + 1.5}] $strip -71.0 }
        xnm* { contacts $name drain -78.0; drop [expr {$x + 1.5}] $strip -71.0 }
        xlss* { contacts $name drain -80.5; drop [expr {$x + 1.5}] $strip -71.0 }
    }
}

ring p -53.5 -91.0 53.5 -35.6

# Ports
pin vdd metal2 -90 54.0
pin vss metal1 0 -90.75
pin ib metal2 -56.5 -71.0
pin vcmg metal3 2 -92.2
pin vp metal2 -105.5 $vp_track
pin vn metal2 -105.5 $vn_track
pin vgp metal3 -14 -33.0
pin vgn metal3 14 -33.0
pin cmc metal3 7 -92.2
pin cmg metal3 9 -92.2

# Inner nets, named as in the schematic so that the extracted netlist keeps
# their names (gm_alone probes sp and dp)
pin sp metal3 -16.5 -50.0
pin sn metal3 16.5 -50.0
pin dp metal3 -1 -10.0
pin dn metal3 1 -10.0
pin tail metal3 -102 30.0
pin pb metal3 0 -45.0
pin pcas metal3 22 -40.0
pin ncas metal3 -3 20.0
pin cmt metal3 3 20.0
pin cmx metal3 5 -40.0

# Write
catch {cellname delete (UNNAMED)}
save gm
writeall force
gds write gm
quit -noprompt
