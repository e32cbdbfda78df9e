# First integrator, drawn from the sky130A device generators

# Coordinates are in um, snapped to the 5 nm grid
proc g {v} { return [format %.3fum [expr {round($v * 200) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [g [expr {min($x1, $x2)}]] [g [expr {min($y1, $y2)}]] [g [expr {max($x1, $x2)}]] [g [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.28}} { rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}] }
proc vwire {layer x y1 y2 {width 0.28}} { rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2 }

# vias with their metal enclosures
proc via1 {x y {dir h}} {
    if {$dir eq "h"} {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# A vertical metal3 wire with a via2 down to metal2 at each of the given heights
proc trunk {x y1 y2 {taps {}}} {
    vwire m3 $x $y1 $y2 0.4
    foreach y $taps { via2 $x $y }
}

proc pin {name layer x1 y1 x2 y2} {
    global portnum
    box [g $x1] [g $y1] [g $x2] [g $y2]
    label $name c $layer
    port make [incr portnum]
}

# Place a generated cell with its origin at (x, y)
proc place {name orient x y device args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [g $x] [g $y]
    identify $name
}

# A MOS row from one generator call, gate pads on top, guard ring with metal on
# its bottom side. The generator shifts the fingers down when there are no
# bottom pads, and we repeat its arithmetic here to find columns and pads.
proc mos {name x y device w l nf args} {
    global row
    set gtp [expr {[string match pfet* $device] ? 0.32 : 0.275}]
    set botc [expr {[dict exists $args botc] ? [dict get $args botc] : 0}]
    set shift [expr {$botc ? 0 : round(-($gtp + 0.035) * 100) / 200.0}]
    set height [expr {$botc ? $w + 2 * ($gtp + 0.165) : $w + $gtp + 0.295}]
    set p [expr {$l + 0.29}]
    place $name 0 $x $y $device w $w l $l nf $nf guard 1 topc 1 botc 0 viagb 100 {*}$args
    set row($name) [dict create x $x p $p nf $nf l $l \
        bottom [expr {$y + $shift - $w / 2.0}] top [expr {$y + $shift + $w / 2.0}] \
        pad [expr {$y + $shift + $w / 2.0 + $gtp}] padb [expr {$y + $shift - $w / 2.0 - $gtp}] \
        ring [expr {$y - ($height + 0.69) / 2.0}] \
        ringx [expr {(($nf - 1) * $p + $l + 0.58 + 0.85) / 2.0}]]
}
proc get {name key} { global row; return [dict get $row($name) $key] }
proc col {name k} { expr {[get $name x] + ($k - [get $name nf] / 2.0) * [get $name p]} }
proc fin {name i} { expr {[get $name x] + ($i - ([get $name nf] - 1) / 2.0) * [get $name p]} }

# Join the gate pads of fingers i..j
proc gates {name i j {side pad}} {
    set half [expr {max([get $name l] / 2.0 - 0.02, 0.145)}]
    hwire m1 [get $name $side] [expr {[fin $name $i] - $half}] [expr {[fin $name $j] + $half}] 0.23
}

# Tie a drain column to the gate pads above it
proc diode {name k} {
    vwire m1 [col $name $k] [expr {[get $name top] - 0.1}] [get $name pad] 0.23
}

# Run the source columns, and any others given, down to the guard ring
proc sources {name {more {}}} {
    for {set k 0} {$k <= [get $name nf]} {incr k 2} { lappend more $k }
    foreach k $more {
        vwire m1 [col $name $k] [get $name ring] [expr {[get $name bottom] + 0.1}] 0.23
    }
}

# A metal2 track across the fingers, with vias on the given columns
proc track {name y columns x1 x2} {
    hwire m2 $y $x1 $x2
    foreach k $columns { via1 [col $name $k] $y }
}

# A metal1 stub from the gate pad of finger i up to metal2 at y
proc riser {name i y} {
    vwire m1 [fin $name $i] [get $name pad] [expr {$y + 0.13}] 0.26
    via1 [fin $name $i] $y
}

cellname rename (UNNAMED) int1
set portnum 0

# Floorplan: NMOS rows at the bottom, the PMOS row between the Miller
# capacitors, and the input pair beside the Cint array at the top. Everything
# but the pair and the Cint array is mirrored about xmid.
set yA 6.0
set yB 22.0
set yC 43.0
set xmid 51.6

# NMOS bias, loads and CMFB mirrors, one unit is two fingers of w = 4
# units: dummy nb nm lp ln lcp lcn dx dy lcn lcp ln lp nm nb dummy
mos nrow $xmid $yA nfet_01v8 4 2 32

# PMOS sources on pb, one unit is two fingers of w = 10
# units: qp qn qp qn qp qn t t pb cmt t t qn qp qn qp qn qp
mos prow $xmid $yB pfet_01v8 10 1 36

# second stage, units p n n p
mos stage2 9.6 $yA nfet_01v8 5 0.3 8

# CMFB sensing pairs in their own well on cmt, units sa1 sa2 sb2 sb1
mos sense 96.8 $yA pfet_01v8_lvt 2 1 8 viagr 50

# input pair in its well on tail, dummy A B B A dummy
mos pair 14.0 $yC pfet_01v8_lvt 10 0.5 10 botc 1 viagb 0 viagr 100

# reset switches, turned so that the gate faces outward
set xrg 4.8
set xry 102.0
place xrg 270 $xrg $yC nfet_01v8_lvt w 4 l 0.15 nf 1 guard 1 topc 1 botc 0
place xry 90 $xry $yC nfet_01v8_lvt w 4 l 0.15 nf 1 guard 1 topc 1 botc 0

# nulling resistors
set xrzp 24.5
set xrzn [expr {2 * $xmid - $xrzp}]
place xrzp 0 $xrzp $yB res_high_po_0p35 l 2
place xrzn 0 $xrzn $yB res_high_po_0p35 l 2

# Miller capacitors, bottom plate contacts toward the middle
set xccp 11.2
set xccn [expr {2 * $xmid - $xccp}]
place xccp 0 $xccp $yB cap_mim_m3_1 w 14 l 14
place xccn h $xccn $yB cap_mim_m3_1 w 14 l 14

# Cint units P N N P, the right half mirrored
foreach i {0 1 2 3} name {xcip1 xcin1 xcin2 xcip2} orient {0 0 h h} {
    set xcap($i) [expr {32.7 + 19.0 * $i}]
    place $name $orient $xcap($i) $yC cap_mim_m3_1 w 15.56 l 15.56
}

# NMOS row
set n nrow
sources $n {1 31}
foreach {i j} {0 1 2 9 10 15 16 17 18 21 22 29 30 31} { gates $n $i $j }
foreach k {1 3 15 17 29 31} { diode $n $k }
set yo1p [expr {[get $n bottom] + 0.65}]
set ypb [expr {[get $n bottom] + 2.0}]
set yo1n [expr {[get $n top] - 0.65}]
track $n $yo1p {7 11 21 25} 22.2 [col $n 26]
track $n $yo1n {9 13 19 23} 21.1 81.4
track $n $ypb {5 27} [col $n 4] [col $n 28]
foreach i {7 24} { riser $n $i 9.4 }
hwire m2 9.4 [fin $n 7] [fin $n 24]
foreach i {12 19} { riser $n $i 10.2 }
hwire m2 10.2 [fin $n 12] 89.6
riser $n 16 11.0
hwire m2 11.0 [fin $n 16] 90.6
rect m1 12.3 2.76 14.8 3.48

# PMOS row
set p prow
sources $p
gates $p 0 35
diode $p 17
set yop [expr {[get $p bottom] + 1.2}]
set yon [expr {[get $p bottom] + 3.7}]
set ytail [expr {[get $p bottom] + 6.2}]
set ycmt [expr {[get $p bottom] + 8.7}]
track $p $yop {1 5 9 27 31 35} 18.8 [col $p 36]
track $p $yon {3 7 11 25 29 33} 26.5 85.0
track $p $ytail {13 15 21 23} 20.0 [col $p 24]
track $p $ycmt {19} [col $p 18] 76.7

# pb, from the nm drains up to the gate pads
set xpb [fin $p 16]
set ypbtop [expr {[get $p pad] + 0.6}]
via1 $xpb [get $p pad]
vwire m2 $xpb [get $p pad] $ypbtop
trunk $xpb $ypb $ypbtop [list $ypb $ypbtop]

# second stage
set s stage2
sources $s
foreach {i j} {0 1 2 5 6 7} { gates $s $i $j }
set ys2op [expr {[get $s bottom] + 1.0}]
set ys2on [expr {[get $s top] - 1.5}]
track $s $ys2op {1 7} 5.4 [col $s 8]
track $s $ys2on {3 5} [col $s 0] 13.4
foreach i {0 7} { riser $s $i 10.2 }
hwire m2 10.2 [fin $s 0] 22.6
riser $s 4 11.0
hwire m2 11.0 [fin $s 4] 21.5

# op, into the Ccp bottom plate
trunk 5.6 $ys2op 16.0 $ys2op
via2 18.8 $yop

# on, round the NMOS row to the PMOS row and the Ccn bottom plate
trunk 13.4 $ys2on 11.8 [list $ys2on 11.8]
hwire m2 11.8 13.4 26.5
trunk 26.5 11.8 $yon [list 11.8 $yon]
via2 85.0 $yon

# sensing pairs
set c sense
sources $c
foreach {i j} {0 1 2 5 6 7} { gates $c $i $j }
set ycmx [expr {[get $c bottom] + 0.5}]
set ycmy [expr {[get $c top] - 0.5}]
track $c $ycmx {1 7} 89.4 [col $c 7]
track $c $ycmy {3 5} 90.4 [col $c 5]
trunk 89.4 $ycmx 10.2 [list $ycmx 10.2]
trunk 90.4 $ycmy 11.0 [list $ycmy 11.0]

# cmt, from the PMOS row to the ring of the sensing well
set xcmt [expr {[get $c x] + [get $c ringx]}]
trunk 76.7 11.8 $ycmt [list 11.8 $ycmt]
hwire m2 11.8 76.7 $xcmt
vwire m2 $xcmt $yA 11.8
via1 $xcmt $yA

# y1 to the sensing gates
riser $c 0 12.6
riser $c 7 13.4
hwire m2 12.6 [fin $c 0] 106.0
hwire m2 13.4 [fin $c 7] 107.2

# input pair, o1p and o1n tracks mirrored about the tail track
set a pair
set ytailp $yC
set yo1pp [expr {$yC - 2.5}]
set yo1np [expr {$yC + 2.5}]
track $a $ytailp {0 1 3 5 7 9 10} [col $a 0] 20.0
via1 [expr {[get $a x] + [get $a ringx]}] $ytailp
track $a $yo1pp {4 6} [col $a 4] 22.4
track $a $yo1np {2 8} [col $a 2] 21.3

# dummy gates to the tail
foreach {i k} {0 0 9 10} {
    vwire m1 [col $a $k] [expr {[get $a top] - 0.1}] [get $a pad] 0.23
    hwire m1 [get $a pad] [col $a $k] [fin $a $i] 0.23
}

# vgp on the top pads of A, vgn on the bottom pads of B
gates $a 1 2
gates $a 7 8
gates $a 3 6 padb
foreach i {1 2 7 8} { via1 [fin $a $i] [get $a pad] }
hwire m2 [get $a pad] [expr {$xrg + 0.67}] [fin $a 8]
via1 [get $a x] [get $a padb]
hwire m2 [get $a padb] [expr {$xrg - 0.93}] [get $a x]

# tail, o1n and o1p down past the Miller capacitor
set yrz [expr {$yB - 2.5}]
trunk 20.0 $ytail $ytailp [list $ytail $ytailp]
trunk 21.3 $yo1n $yo1np [list $yo1n 11.0 $yo1np]
trunk 22.4 $yo1p $yo1pp [list $yo1p 10.2 $yrz $yo1pp]

# o1p to rzp, zp to the top plate of Ccp
hwire m2 $yrz 22.4 $xrzp
via1 $xrzp $yrz
via1 $xrzp [expr {$yB + 2.5}]
vwire m2 $xrzp [expr {$yB + 2.5}] [expr {$yB + 3.2}]
trunk $xrzp [expr {$yB + 3.2}] 30.3 [expr {$yB + 3.2}]
via3 $xrzp 30.3
rect m4 [expr {$xccp - 1.73}] 27.0 [expr {$xccp + 0.27}] 30.6
hwire m4 30.3 [expr {$xccp - 1.73}] [expr {$xrzp + 0.2}] 0.6

# o1n to rzn, zn to the top plate of Ccn
trunk 81.2 $yo1n $yrz [list $yo1n $yrz]
hwire m2 $yrz $xrzn 81.2
via1 $xrzn $yrz
via1 $xrzn [expr {$yB + 2.5}]
vwire m2 $xrzn [expr {$yB + 2.5}] [expr {$yB + 3.2}]
trunk $xrzn [expr {$yB + 3.2}] 30.3 [expr {$yB + 3.2}]
via3 $xrzn 30.3
rect m4 [expr {$xccn - 0.27}] 27.0 [expr {$xccn + 1.73}] 30.6
hwire m4 30.3 [expr {$xrzn - 0.2}] [expr {$xccn + 1.73}] 0.6

# Cint plates, vgp and y1n above the array, vgn and y1p below
set top [expr {$yC + 8.8}]
set bottom [expr {$yC - 8.8}]
set y1nbar [expr {$yC + 10.3}]
set y1pbar [expr {$yC - 10.3}]
foreach i {0 1 2 3} {
    set xplate [expr {$xcap($i) + ($i < 2 ? -0.73 : 0.73)}]
    if {$i == 0 || $i == 3} {
        rect m4 [expr {$xplate - 1}] [expr {$yC + 7.0}] [expr {$xplate + 1}] $top
        rect m3 [expr {$xplate - 1}] [expr {$yC - 7.9}] [expr {$xplate + 1}] $y1pbar
    } else {
        rect m4 [expr {$xplate - 1}] [expr {$yC - 7.0}] [expr {$xplate + 1}] $bottom
        rect m3 [expr {$xplate - 1}] [expr {$yC + 7.9}] [expr {$xplate + 1}] $y1nbar
    }
}
hwire m4 $top [get $a x] [expr {$xcap(3) + 1.73}] 0.6
hwire m4 $bottom [get $a x] [expr {$xcap(2) + 1.73}] 0.6
hwire m3 $y1nbar [expr {$xcap(1) - 1.73}] 107.4 0.6
hwire m3 $y1pbar [expr {$xcap(0) - 1.73}] 106.2 0.6

# vgp and vgn from the plates down to the pair
vwire m2 [get $a x] [get $a pad] [expr {$top - 0.8}]
trunk [get $a x] [expr {$top - 0.8}] $top [expr {$top - 0.8}]
via3 [get $a x] $top
vwire m2 [get $a x] [expr {$bottom + 0.8}] [get $a padb]
trunk [get $a x] $bottom [expr {$bottom + 0.8}] [expr {$bottom + 0.8}]
via3 [get $a x] $bottom

# xrg, drain and source strips at y +-0.22, gate pad on the left
set yrst 55.0
via1 [expr {$xrg - 0.8}] [expr {$yC - 0.22}]
via1 [expr {$xrg + 0.8}] [expr {$yC + 0.22}]
vwire m2 [expr {$xrg - 0.8}] [get $a padb] [expr {$yC - 0.22}]
vwire m2 [expr {$xrg + 0.8}] [expr {$yC + 0.22}] [get $a pad]
via1 [expr {$xrg - 2.12}] $yC v
vwire m2 [expr {$xrg - 2.12}] $yC $yrst
hwire m2 $yrst [expr {$xrg - 2.12}] [expr {$xry + 2.12}]

# xry, gate pad on the right
via1 [expr {$xry - 0.8}] [expr {$yC - 0.22}]
via1 [expr {$xry + 0.8}] [expr {$yC + 0.22}]
vwire m2 [expr {$xry - 0.8}] $y1pbar [expr {$yC - 0.22}]
via2 [expr {$xry - 0.8}] $y1pbar
vwire m2 [expr {$xry + 0.8}] [expr {$yC + 0.22}] $y1nbar
via2 [expr {$xry + 0.8}] $y1nbar
via1 [expr {$xry + 2.12}] $yC v
vwire m2 [expr {$xry + 2.12}] $yC $yrst

# y1 down the right edge to the sensing gates
trunk 106.0 12.6 $y1pbar 12.6
trunk 107.2 13.4 $y1nbar 13.4

# ports, in the order of the subcircuit
pin vdd m1 [col $p 0] [expr {[get $p ring] - 0.1}] [col $p 2] [expr {[get $p ring] + 0.1}]
pin vss m1 [col $n 0] [expr {[get $n ring] - 0.1}] [col $n 2] [expr {[get $n ring] + 0.1}]
pin ib m2 [fin $n 8] 9.3 [fin $n 9] 9.5
pin vcm m1 [fin $c 3] [expr {[get $c pad] - 0.1}] [fin $c 4] [expr {[get $c pad] + 0.1}]
pin vgp m2 [fin $a 3] [expr {[get $a pad] - 0.1}] [fin $a 6] [expr {[get $a pad] + 0.1}]
pin vgn m2 [fin $a 0] [expr {[get $a padb] - 0.1}] [fin $a 2] [expr {[get $a padb] + 0.1}]
pin op m2 19.0 [expr {$yop - 0.1}] 20.0 [expr {$yop + 0.1}]
pin on m2 82.0 [expr {$yon - 0.1}] 83.0 [expr {$yon + 0.1}]
pin y1p m3 100.0 [expr {$y1pbar - 0.2}] 101.0 [expr {$y1pbar + 0.2}]
pin y1n m3 104.0 [expr {$y1nbar - 0.2}] 105.0 [expr {$y1nbar + 0.2}]
pin rst m2 50.0 [expr {$yrst - 0.1}] 51.0 [expr {$yrst + 0.1}]

# inner nets, labelled with their schematic names for the extracted netlist
proc inner {net x y} {
    box [g [expr {$x - 0.1}]] [g [expr {$y - 0.1}]] [g [expr {$x + 0.1}]] [g [expr {$y + 0.1}]]
    label $net c m3
}
inner tail 20.0 $ytailp
inner o1n 21.3 $yo1np
inner o1p 22.4 $yo1pp
inner pb $xpb $ypbtop
inner cmx 89.4 10.2
inner cmy 90.4 11.0
inner cmt 76.7 $ycmt
inner zp $xrzp [expr {$yB + 3.2}]
inner zn $xrzn [expr {$yB + 3.2}]

writeall force
gds write int1
quit -noprompt
