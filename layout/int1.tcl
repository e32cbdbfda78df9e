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
# capacitors, the Cint array on top with the input pair and the reset switches
# in a column on the centre line. Every p-side net on the left is the mirror
# of its n-side net on the right, about xmid.
set xmid 51.6
proc mx {x} { global xmid; expr {2 * $xmid - $x} }
set yA 6.0
set yB 22.0
set yC 43.0

# NMOS bias, loads and CMFB mirrors, one unit is two fingers of w = 4
# units: dummy nb nm lp ln lcp lcn dx dy lcn lcp ln lp nm nb dummy
mos nrow $xmid $yA nfet_01v8 4 2 32

# PMOS sources on pb, one unit is two fingers of w = 10
# units: qp qn qp qn qp qn t t pb cmt t t qn qp qn qp qn qp
mos prow $xmid $yB pfet_01v8 10 1 36

# second stage, one half a side
mos m2p 10.9 $yA nfet_01v8 5 0.3 4
mos m2n [mx 10.9] $yA nfet_01v8 5 0.3 4

# CMFB sensing pairs, one half a side, each in its own well on cmt
# units: sa1 sa2 on the left, sb2 sb1 on the right
mos sensep 4.7 $yA pfet_01v8_lvt 0.5 1 4 viagr 50
mos sensen [mx 4.7] $yA pfet_01v8_lvt 0.5 1 4 viagl 50

# input pair in its well on tail, dummy A B B A dummy
set yP 40.5
mos pair $xmid $yP pfet_01v8_lvt 10 0.5 10 botc 1 viagb 0 viagl 100 viagr 100

# reset switches above the pair, gate pads facing each other
set yG 49.8
set yR 55.9
place xrg 0 $xmid $yG nfet_01v8_lvt w 4 l 0.15 nf 1 guard 1 topc 1 botc 0
place xry v $xmid $yR nfet_01v8_lvt w 4 l 0.15 nf 1 guard 1 topc 1 botc 0

# nulling resistors
set xrzp 24.5
set xrzn [mx $xrzp]
place xrzp 0 $xrzp $yB res_high_po_0p35 l 2
place xrzn 0 $xrzn $yB res_high_po_0p35 l 2

# Miller capacitors, bottom plate contacts toward the middle
set xccp 11.2
set xccn [mx $xccp]
place xccp 0 $xccp $yB cap_mim_m3_1 w 14 l 14
place xccn h $xccn $yB cap_mim_m3_1 w 14 l 14

# Cint units P P on the left and N N on the right. A Cint mismatch only scales
# the integrator, so the array is split by side to keep vgp and vgn mirrored.
foreach name {xcip1 xcip2 xcin2 xcin1} x [list [expr {$xmid - 34.5}] [expr {$xmid - 15.5}] [expr {$xmid + 15.5}] [expr {$xmid + 34.5}]] orient {0 0 h h} {
    set xcap($name) $x
    place $name $orient $x $yC cap_mim_m3_1 w 15.56 l 15.56
}

# NMOS row
set n nrow
sources $n {1 31}
foreach {i j} {0 1 2 9 10 15 16 17 18 21 22 29 30 31} { gates $n $i $j }
foreach k {1 3 15 17 29 31} { diode $n $k }
set yo1p [expr {[get $n bottom] + 0.65}]
set ypb [expr {[get $n bottom] + 2.0}]
set yo1n [expr {[get $n top] - 0.65}]
track $n $yo1p {7 11 21 25} [col $n 7] [col $n 25]
track $n $yo1n {9 13 19 23} [col $n 7] [col $n 25]
track $n $ypb {5 27} [col $n 4] [col $n 28]

# Channel between the NMOS and PMOS rows
set yib 9.4
set ycmx 10.2
set ycmy 11.0
set ycmt 11.8
set yvcm 12.6
set yo1 13.4
set xo1 1.6
foreach i {7 24} { riser $n $i $yib }
hwire m2 $yib [fin $n 7] [fin $n 24]
foreach i {12 19} { riser $n $i $ycmx }
riser $n 16 $ycmy

# PMOS row: op and on tracks straddle the middle of the fingers
set p prow
sources $p
gates $p 0 35
diode $p 17
set ytail [expr {[get $p bottom] + 1.2}]
set yop [expr {$yB - 0.6}]
set yon [expr {$yB + 0.6}]
set ycmtp [expr {[get $p bottom] + 8.7}]
set xopcap 18.8
track $p $yop {1 5 9 27 31 35} $xopcap [col $p 35]
track $p $yon {3 7 11 25 29 33} [col $p 1] [mx $xopcap]
via2 $xopcap $yop
via2 [mx $xopcap] $yon
track $p $ytail {13 15 21 23} [col $p 13] [col $p 23]

# pb, from the nm drains up to the gate pads; cmt, from its unit down to the channel
set xpb [expr {$xmid - 2.6}]
set ypbtop [expr {[get $p pad] + 0.6}]
via1 $xpb [get $p pad]
vwire m2 $xpb [get $p pad] $ypbtop
trunk $xpb $ypb $ypbtop [list $ypb $ypbtop]
set xcmt [mx $xpb]
track $p $ycmtp {19} [col $p 18] $xcmt
trunk $xcmt $ycmt $ycmtp [list $ycmt $ycmtp]

# Mirrored halves: second stage, sensing pair and Miller path.
# side is -1 on the left (p nets) and 1 on the right (n nets).
foreach side {-1 1} s2 {m2p m2n} c {sensep sensen} {
    set outer [expr {$side < 0 ? 0 : 3}]
    set inner [expr {3 - $outer}]

    # second stage: drains to the Miller capacitor's bottom plate, gates to o1
    sources $s2
    gates $s2 0 3
    set yd [expr {[get $s2 bottom] + 1.0}]
    track $s2 $yd {1 3} [col $s2 0] [col $s2 4]
    set x2 [get $s2 x]
    trunk $x2 $yd [expr {$yB - 7.0}] $yd
    riser $s2 $outer $yo1

    # ring to the NMOS row's ring
    rect m1 [expr {$x2 - $side * 1.05}] 2.76 [expr {$xmid + $side * ([get $n ringx] - 0.4)}] 3.48

    # sensing pair: outer unit senses y1, inner unit vcm
    sources $c
    gates $c [expr {min($outer, $outer - $side)}] [expr {max($outer, $outer - $side)}]
    gates $c [expr {min($inner, $inner + $side)}] [expr {max($inner, $inner + $side)}]
    set ycx [expr {([get $c bottom] + [get $c top]) / 2.0}]
    set ycy $ycx
    set kx [expr {$side < 0 ? 1 : 3}]
    set ky [expr {4 - $kx}]
    track $c $ycx $kx [expr {[col $c $kx] - 0.3}] [expr {[col $c $kx] + 0.3}]
    track $c $ycy $ky [expr {[col $c $ky] - 0.3}] [expr {[col $c $ky] + 0.3}]
    trunk [col $c $kx] $ycx $ycmx [list $ycx $ycmx]
    trunk [col $c $ky] $ycy $ycmy [list $ycy $ycmy]
    riser $c $inner $yvcm

    # sensing well and sources to cmt
    set xring [expr {[get $c x] - $side * [get $c ringx]}]
    set xup [expr {$xring - $side * 0.55}]
    via1 $xring $yA
    hwire m2 $yA $xring $xup
    trunk $xup $yA $ycmt [list $yA $ycmt]

    # o1 to the nulling resistor
    set xrz [expr {$side < 0 ? $xrzp : $xrzn}]
    vwire m2 $xrz $yo1 [expr {$yB - 2.5}]
    via1 $xrz [expr {$yB - 2.5}]

    # z, from the resistor's top over to the Miller capacitor's top plate
    set xcc [expr {$side < 0 ? $xccp : $xccn}]
    via1 $xrz [expr {$yB + 2.5}]
    vwire m2 $xrz [expr {$yB + 2.5}] [expr {$yB + 3.2}]
    trunk $xrz [expr {$yB + 3.2}] 30.3 [expr {$yB + 3.2}]
    via3 $xrz 30.3
    rect m4 [expr {$xcc + $side * 1.73}] 27.0 [expr {$xcc - $side * 0.27}] 30.6
    hwire m4 30.3 [expr {$xcc + $side * 1.73}] [expr {$xrz - $side * 0.2}] 0.6
}

# Channel tracks, each the same length on both sides of the centre line
hwire m2 $ycmx [col sensep 1] [col sensen 3]
hwire m2 $ycmy [col sensep 3] [col sensen 1]
hwire m2 $ycmt [expr {[get sensep x] + [get sensep ringx] + 0.55}] [expr {[get sensen x] - [get sensen ringx] - 0.55}]
hwire m2 $yvcm [fin sensep 3] [fin sensen 0]
hwire m2 $yo1 [fin m2p 0] [expr {$xmid - $xo1}]
hwire m2 $yo1 [expr {$xmid + $xo1}] [fin m2n 3]

# input pair: tail track across the middle, o1p below and o1n above
set a pair
set yo1pp [expr {$yP - 2.5}]
set yo1np [expr {$yP + 2.5}]
set xringa [get $a ringx]
track $a $yP {0 1 3 5 7 9 10} [expr {$xmid - $xringa}] [expr {$xmid + $xringa}]
via1 [expr {$xmid - $xringa}] $yP
via1 [expr {$xmid + $xringa}] $yP
track $a $yo1pp {4 6} [col $a 2] [col $a 8]
track $a $yo1np {2 8} [col $a 2] [col $a 8]

# dummy gates to the tail
foreach {i k} {0 0 9 10} {
    vwire m1 [col $a $k] [expr {[get $a top] - 0.1}] [get $a pad] 0.23
    hwire m1 [get $a pad] [col $a $k] [fin $a $i] 0.23
}

# o1p, tail and o1n leave the pair on the centre line; both o1 trunks run
# the same length, down to the NMOS row
trunk [expr {$xmid - $xo1}] $yo1p $yo1np [list $yo1p $yo1 $yo1pp]
trunk $xmid $ytail $yP [list $ytail $yP]
trunk [expr {$xmid + $xo1}] $yo1p $yo1np [list $yo1n $yo1 $yo1np]

# vgp on the bottom pads of A, vgn on the top pads of B, each strap from
# its own side's riser across the pair. The bottom strap sees more of the
# tail ring and the substrate, so the vgn strap runs 2.5 um further to match.
set xvgp [expr {$xmid - 5.75}]
set xvgn [mx $xvgp]
gates $a 1 2 padb
gates $a 7 8 padb
gates $a 3 6
foreach i {1 8} { via1 [fin $a $i] [get $a padb] }
foreach i {3 6} { via1 [fin $a $i] [get $a pad] }
hwire m2 [get $a padb] $xvgp [fin $a 8]
hwire m2 [get $a pad] [expr {[fin $a 1] - 2.5}] $xvgn

# Cint plates: vgp and vgn on metal4 below the array, y1p and y1n on metal3 above
set yvg 33.4
set yy1 $yR
foreach name {xcip1 xcip2 xcin2 xcin1} {
    set side [expr {[string match xcip* $name] ? -1 : 1}]
    set xplate [expr {$xcap($name) + $side * 0.73}]
    rect m4 [expr {$xplate - 1}] $yvg [expr {$xplate + 1}] [expr {$yC - 7.0}]
    rect m3 [expr {$xplate - 1}] [expr {$yC + 7.9}] [expr {$xplate + 1}] $yy1
}
foreach side {-1 1} xv [list $xvgp $xvgn] {
    set xfar [expr {$xmid + $side * 36.23}]
    hwire m4 $yvg $xfar $xv 0.6
    via3 $xv $yvg
    trunk $xv $yvg [expr {$yG - 0.4}] [list [expr {$side < 0 ? [get $a padb] : [get $a pad]}] [expr {$yG - 0.4}]]
    hwire m2 [expr {$yG - 0.4}] $xv [expr {$xmid + $side * 0.22}]
    via1 [expr {$xmid + $side * 0.22}] [expr {$yG - 0.4}] v
}

# y1 from the array to xry and down the outer edge to the sensing gate
set xedge 0.5
foreach side {-1 1} c {sensep sensen} {
    set xe [expr {$side < 0 ? $xedge : [mx $xedge]}]
    set xin [expr {$xmid + $side * 1.0}]
    hwire m3 $yy1 $xe $xin 0.6
    via2 $xin $yy1
    hwire m2 $yy1 $xin [expr {$xmid + $side * 0.22}]
    via1 [expr {$xmid + $side * 0.22}] $yy1 v
    via3 $xe $yy1
    set ysg [expr {[get $c pad] + 0.9}]
    vwire m4 $xe $ysg $yy1 0.6
    via3 $xe $ysg
    via2 $xe $ysg
    rect m3 [expr {$xe - 0.3}] [expr {$ysg - 0.25}] [expr {$xe + 0.3}] [expr {$ysg + 0.25}]
    set kg [expr {$side < 0 ? 0 : 3}]
    hwire m2 $ysg $xe [fin $c $kg]
    riser $c $kg $ysg
}

# rst: the two gate pads joined on the centre line, out to both sides and up
set yrg [expr {($yG + 2.12 + $yR - 2.12) / 2.0}]
vwire m1 $xmid [expr {$yG + 2.0}] [expr {$yR - 2.0}] 0.29
hwire m1 $yrg [expr {$xmid - 3.0}] [expr {$xmid + 3.0}] 0.23
set yrst [expr {$yR + 3.6}]
foreach side {-1 1} {
    set xr [expr {$xmid + $side * 3.0}]
    via1 $xr $yrg
    vwire m2 $xr $yrg $yrst
}
hwire m2 $yrst [expr {$xmid - 3.0}] [expr {$xmid + 3.0}]

# op and y1p leave side by side on the left edge, on and y1n on the right,
# so that the loop is closed by two equal straps at the level above
set ypo [expr {$yB - 1.0}]
set ypy [expr {$yB + 1.0}]
foreach side {-1 1} {
    set xe [expr {$side < 0 ? $xedge : [mx $xedge]}]
    set xbound [expr {$side < 0 ? 0.0 : [mx 0.0]}]
    set xplate [expr {$side < 0 ? $xccp - 7.6 : $xccn + 7.6}]
    hwire m3 $ypo $xbound $xplate 0.4
    via3 $xe $ypy
    hwire m3 $ypy $xbound $xe 0.4
}

# ports, in the order of the subcircuit
pin vdd m1 [col $p 0] [expr {[get $p ring] - 0.1}] [col $p 2] [expr {[get $p ring] + 0.1}]
pin vss m1 [col $n 0] [expr {[get $n ring] - 0.1}] [col $n 2] [expr {[get $n ring] + 0.1}]
pin ib m2 [fin $n 8] [expr {$yib - 0.1}] [fin $n 9] [expr {$yib + 0.1}]
pin vcm m2 [expr {$xmid - 0.5}] [expr {$yvcm - 0.1}] [expr {$xmid + 0.5}] [expr {$yvcm + 0.1}]
pin vgp m4 [expr {$xmid - 9.0}] [expr {$yvg - 0.2}] [expr {$xmid - 8.0}] [expr {$yvg + 0.2}]
pin vgn m4 [expr {$xmid + 8.0}] [expr {$yvg - 0.2}] [expr {$xmid + 9.0}] [expr {$yvg + 0.2}]
pin op m3 0.0 [expr {$ypo - 0.2}] 0.3 [expr {$ypo + 0.2}]
pin on m3 [mx 0.3] [expr {$ypo - 0.2}] [mx 0.0] [expr {$ypo + 0.2}]
pin y1p m3 0.0 [expr {$ypy - 0.2}] 0.3 [expr {$ypy + 0.2}]
pin y1n m3 [mx 0.3] [expr {$ypy - 0.2}] [mx 0.0] [expr {$ypy + 0.2}]
pin rst m2 [expr {$xmid - 0.5}] [expr {$yrst - 0.1}] [expr {$xmid + 0.5}] [expr {$yrst + 0.1}]

# inner nets, labelled with their schematic names for the extracted netlist
proc inner {net x y} {
    box [g [expr {$x - 0.1}]] [g [expr {$y - 0.1}]] [g [expr {$x + 0.1}]] [g [expr {$y + 0.1}]]
    label $net c m3
}
inner tail $xmid [expr {($ytail + $yP) / 2.0}]
inner o1p [expr {$xmid - $xo1}] [expr {($yo1p + $yo1np) / 2.0}]
inner o1n [expr {$xmid + $xo1}] [expr {($yo1p + $yo1np) / 2.0}]
inner pb $xpb $ypbtop
inner cmx [col sensep 1] $ycmx
inner cmy [col sensep 3] $ycmy
inner cmt $xcmt [expr {($ycmt + $ycmtp) / 2.0}]
inner zp $xrzp [expr {$yB + 3.2}]
inner zn $xrzn [expr {$yB + 3.2}]

writeall force
gds write int1
quit -noprompt
