# int1_core layout: the first integrator's drawn core, from the kit's device generators
# Run by make layout (Magic under -dnull, writing build/layout/int1_core.gds).
#
# Left stack, bottom up: ota1's NMOS row, its PMOS row, its rhigh and MIM row, the core's
# NMOS and PMOS switches, then CI1 and the four CS1 halves. Matched pairs of ota1 are split
# into units in ABBA order (the input pair ABBAABBA) with a dummy at each end, the CS1 halves
# sit in the order PA NA NB PB about one centre, and CI1's two capacitors side by side.
# Right stack: RF and the cancel and VSS arrays of twice RF in three P/N pairs, interdigitated
# piece by piece and switch by switch, with their bypass switches in one row below the resistors.
# Every net runs on Metal3 tracks in the channel beside its row, joined across channels by
# Metal4 spines; the summing nodes and the outputs take the outer tracks of each channel.

set out_dir build/layout
file mkdir $out_dir
cd $out_dir

# start from an empty cell, since load would read an earlier build
foreach old [glob -nocomplain *.mag int1_core.gds] { file delete $old }
load int1_core
snap internal
units internal

# pitches and widths, um
set track_pitch 0.7
set track_width 0.3
set riser_width 0.2
set m4_width 0.3
set spine_pitch 0.8

# coordinates go to Magic in internal units of 5 nm, because a value in um can
# land one unit off and shrink a via below its cut
proc g {value} {
    return [expr {round($value / 0.005)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via n joins metal n to metal n+1
proc via {n x y} {
    square m$n $x $y 0.38
    square m[expr {$n + 1}] $x $y 0.38
    square via$n $x $y 0.2
}

proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} { via $n $x $y }
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# ---------------------------------------------------------------------------
# Plan: devices, their pins and channels
# ---------------------------------------------------------------------------
# Devices are placed in rows, in a left stack (ota1, CI1, CS1 and the core switches) and
# a right stack (the RF arrays and their bypass switches). Every pin rises on Metal2, or
# drops on Metal4 from a resistor head or a capacitor plate, to a Metal3 track of its net
# in the channel next to its row. Metal4 spines join a net's tracks in different channels.
# A device record holds row, name, kind, parameters and the lower left corner of its
# bounding box (y within the row). A pin record holds channel, net, x, y, kind and row.

set devices {}
set pins {}

proc add_pin {row channel net x y kind} {
    global pins
    lappend pins [list $channel $net $x $y $kind $row]
}

# MOS geometry from the generator: finger pitch l + 0.38, bbox of nf pitches plus
# 0.3 um (NMOS) or 0.92 um (PMOS, with its well), height w + 0.74
proc mos_size {type w l nf} {
    set pitch [expr {$l + 0.38}]
    set extra [expr {$type eq "n" ? 0.3 : 0.92}]
    return [list [expr {$nf * $pitch + $extra}] [expr {$w / $nf + 0.74}]]
}

# place a MOS in a slot: gate riser at the slot's left, device 1 um in
proc mos {row slot_x name type w l nf d g s} {
    global devices tap_slots
    lassign [mos_size $type $w $l $nf] width height
    set x0 [expr {$slot_x + 1.0}]
    set cx [expr {$x0 + $width / 2.0}]
    set cy [expr {$height / 2.0}]
    set finger [expr {double($w) / $nf}]
    set pitch [expr {$l + 0.38}]
    lappend devices [list $row $name mos [list $type $finger $l $nf] $x0 0]
    set channel [dict get [row_info $row] up]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        if {$k % 2 == 0} { set net $d } else { set net $s }
        add_pin $row $channel $net $x $cy [expr {$finger < 0.6 ? "upvia" : "up"}]
    }
    set gate_y [expr {$cy + $finger / 2.0 + 0.22}]
    if {$finger < 0.6} {
        # narrow fingers widen their contacts, so the gate is taken up from its own head
        add_pin $row $channel $g $cx $gate_y gatehead
    } else {
        add_pin $row $channel $g [expr {$slot_x + 0.3}] $gate_y gate:$cx
    }
    if {$nf == 1} {
        add_pin $row $channel $g $cx [expr {$cy - $finger / 2.0 - 0.22}] gatefoot
    }
    dict lappend tap_slots $row [expr {$x0 + $width + 0.4}]
    return [expr {$x0 + $width + 0.8}]
}

# rppd or rhigh piece, both heads dropped on Metal4 into the channel below
proc piece {row x0 name kind w l bottom top} {
    global devices
    set cx [expr {$x0 + $w / 2.0}]
    set height [expr {$l + 0.86}]
    lappend devices [list $row $name $kind [list $w $l] $x0 0]
    set channel [dict get [row_info $row] down]
    set side [expr {max(1.0, $w / 2.0 + 0.5)}]
    add_pin $row $channel $bottom [expr {$cx - $side}] 0.19 head:$cx
    add_pin $row $channel $top [expr {$cx + $side}] [expr {$height - 0.19}] head:$cx
}

# MIM capacitor, plates dropped on Metal4 into the channel below
proc cap {row x0 name w top bottom} {
    global devices
    set plate [expr {$w + 1.2}]
    lappend devices [list $row $name cap [list $w] $x0 4.0]
    set channel [dict get [row_info $row] down]
    add_pin $row $channel $bottom [expr {$x0 + 1.5}] 2.5 plate
    add_pin $row $channel $top [expr {$x0 + $plate - 1.82}] 1.3 topplate
    return [expr {$x0 + $plate + 4.0}]
}

# tap strip over a row of MOS, tied up into the row's channel at every few slot gaps
set tap_slots {}
proc taps {row type x1 x2 net} {
    global devices tap_slots
    set top 0
    foreach device $devices {
        if {[lindex $device 0] eq $row && [lindex $device 2] eq "mos"} {
            lassign [lindex $device 3] dtype finger
            set top [expr {max($top, $finger + 0.74)}]
        }
    }
    set y [expr {$top + ($type eq "n" ? 0.8 : 1.1)}]
    lappend devices [list $row tap$row tap [list $type $x2] $x1 $y]
    set channel [dict get [row_info $row] up]
    set count 0
    foreach x [dict get $tap_slots $row] {
        if {$count % 3 == 0} { add_pin $row $channel $net $x $y tap }
        incr count
    }
}

# rows: name, which channel its up pins and down pins use
set row_table {}
proc define_row {name up down} {
    global row_table
    dict set row_table $name [dict create up $up down $down]
}
proc row_info {name} {
    global row_table
    return [dict get $row_table $name]
}

# ---------------------------------------------------------------------------
# RF arrays and their bypass switches (right stack)
# ---------------------------------------------------------------------------
# Each pair of arrays is interdigitated piece by piece and switch by switch, the
# P copy first.

define_row switches rc1 {}
define_row resistors {} rc1

# Each array names the nets of its ends A and B; in rf_array and rf2_array the fixed part's end
# F is N6. forward puts A at the left, reverse puts B there. Every summing-node end lies at the
# left of its pair, so the summing nodes' tracks stay short. The cancel pair's switches sit at
# its summing-node end and the VSS pair's at VSS, as in the schematic.
set pairs {
    {RFP {A HP B SP}  RFN {A HN B SN}  reverse rf}
    {RCP {A CX B SP}  RCN {A CX B SN}  reverse rf2}
    {RGP {A SP B VSS} RGN {A SN B VSS} forward rf2}
}
# rppd at w = 2 um: a 32-LSB piece is 138.46 um, so each carries its own heads
set piece_width 2.0
set long 138.46
dict set pieces_of rf [list \
    $long A j1  $long j1 j2  $long j2 j3  $long j3 j4  $long j4 j5  $long j5 j6  $long j6 j7 \
    4.07 j7 F  $long N6 j8  $long j8 N5 \
    $long N5 N4  69.10 N4 N3  34.41 N3 N2  17.07 N2 N1  8.40 N1 N0  4.07 N0 B]
set fixed2 {}
set previous A
for {set k 1} {$k <= 14} {incr k} {
    lappend fixed2 $long $previous j$k
    set previous j$k
}
dict set pieces_of rf2 [concat $fixed2 [list \
    8.40 j14 F  $long N6 j15  $long j15 j16  $long j16 j17  $long j17 N5 \
    $long N5 j18  $long j18 N4  $long N4 N3  69.10 N3 N2  34.41 N2 N1  17.07 N1 N0  8.40 N0 B]]
set rf_switches {6 N6 N5  5 N5 N4  4 N4 N3  3 N3 N2  2 N2 N1  1 N1 N0  0 N0 B}
# bypass switch width and fingers of each array
dict set switch_of rf {110 22}
dict set switch_of rf2 {20 4}

proc reverse_triples {items} {
    set triples {}
    foreach {first second third} $items { lappend triples [list $first $second $third] }
    return [concat {*}[lreverse $triples]]
}

proc array_net {array node ends} {
    if {[dict exists $ends $node]} { return [dict get $ends $node] }
    if {$node eq "F"} { return [array_net $array N6 $ends] }
    return ${array}_$node
}

# the switches of a pair sit below its trim segments, at its B end
set piece_pitch [expr {$piece_width + 4.83}]
set right_x 0.0
foreach pair $pairs {
    lassign $pair p p_ends n n_ends order kind
    set pieces [dict get $pieces_of $kind]
    set bits $rf_switches
    lassign [dict get $switch_of $kind] switch_w switch_nf
    set switch_slot [expr {[lindex [mos_size n $switch_w 0.13 $switch_nf] 0] + 1.8}]
    set switches_width [expr {2 * [llength $bits] / 3 * $switch_slot}]
    set pieces_width [expr {2.0 + 2 * [llength $pieces] / 3 * $piece_pitch}]
    set pair_width [expr {max($switches_width, $pieces_width)}]
    if {$order eq "reverse"} {
        set pieces [reverse_triples $pieces]
        set bits [reverse_triples $bits]
        set slot $right_x
    } else {
        set slot [expr {$right_x + $pair_width - $switches_width}]
    }
    set index 0
    foreach {length from to} $pieces {
        foreach array [list $p $n] ends [list $p_ends $n_ends] {
            set x [expr {round(($right_x + 2.0 + $index * $piece_pitch) / 0.01) * 0.01}]
            piece resistors $x R${array}_$index rppd $piece_width $length \
                [array_net $array $from $ends] [array_net $array $to $ends]
            incr index
        }
    }
    foreach {bit d s} $bits {
        foreach array [list $p $n] ends [list $p_ends $n_ends] {
            mos switches $slot S${array}_$bit n $switch_w 0.13 $switch_nf \
                [array_net $array $d $ends] S$bit [array_net $array $s $ends]
            set slot [expr {$slot + $switch_slot}]
        }
    }
    set right_x [expr {$right_x + $pair_width}]
}
taps switches n 0 $right_x VSS
set right_width $right_x

# ---------------------------------------------------------------------------
# Core switches and capacitors (left stack, upper rows)
# ---------------------------------------------------------------------------

define_row cnmos lc4 {}
define_row cpmos lc5 {}
define_row caps {} lc5

set x 2.0
foreach {name d g s w} {
    RS SP RST SN 2  ROUTN Y1P RST Y1N 2
    S1TP TP P1E VSS 2  S1TN TN P1E VSS 2  S2TP TP P2E SP 4  S2TN TN P2E SN 4
    S1GPA LPA GPA VSS 2  S1GPB LPB GPB VSS 2  S1GNA LNA GNA VSS 2  S1GNB LNB GNB VSS 2
} {
    set x [mos cnmos $x $name n $w 0.13 1 $d $g $s]
}
taps cnmos n 0 $x VSS
set left_width $x

set x 2.0
foreach {name d g s} {
    ROUTP Y1P RSTB Y1N
    S1RPA LPA RPA VREF  S1RPB LPB RPB VREF  S1RNA LNA RNA VREF  S1RNB LNB RNB VREF
    S2PA LPA P2B VREF  S2PB LPB P2B VREF  S2NA LNA P2B VREF  S2NB LNB P2B VREF
} {
    set x [mos cpmos $x $name p 4 0.13 1 $d $g $s]
}
taps cpmos p 0 $x VDD
set left_width [expr {max($left_width, $x)}]

# CI1 side by side, CS1 halves in the order PA NA NB PB about a common centre
set x 2.0
foreach {name w top bottom} {
    CIP 73 SP FBP  CIN 73 SN FBN
    CPA 18.26 TP LPA  CNA 18.26 TN LNA  CNB 18.26 TN LNB  CPB 18.26 TP LPB
} {
    set x [cap caps $x $name $w $top $bottom]
}
set left_width [expr {max($left_width, $x)}]

# ---------------------------------------------------------------------------
# ota1 (left stack, lower rows)
# ---------------------------------------------------------------------------
# Sizes as in the ota1 netlist: type, total w, l, fingers. Matched pairs are split
# into units placed in the order given, with dummies at the ends of each group.

set ota1_sizes {
    MB0 {n 2 1 1}  MB1 {n 1 1 1}  MTC {n 2 1 1}
    MC  {n 8 0.5 2}  M3 {n 12 3 4}  M4 {n 0.4 3 1}  M5 {n 75 1.5 20}
    MBP {p 2 0.5 1}  MT1 {p 12 0.5 3}  MTF {p 104 0.5 26}
    M1  {p 200 0.75 40}  MF {p 72 0.3 12}  M6 {p 7.2 0.3 4}  MD {p 1.2 0.3 1}
    RXA {77 1}  RXB {77 1}  RSA {77 1}  RSB {77 1}  RSU {113 2}
}
set ota1_order {MC ABBA M3 ABBA M5 ABBA M1 ABBAABBA MF ABBA M6 ABBA}

# ota1 ports as wired in int1_core: INP = SN, INN = SP, OUTP = Y1P, OUTN = Y1N
set ota1_nets {
    MB0 {IB IB VSS}  MB1 {ota_PB IB VSS}  MTC {ota_CT IB VSS}
    MCA {CMO VCM ota_CT}  MCB {ota_CMD ota_CMS ota_CT}
    M3A {ota_XA ota_XM VSS}  M3B {ota_XB ota_XM VSS}
    M4A {ota_XA ota_XB VSS}  M4B {ota_XB ota_XA VSS}
    M5A {Y1P ota_XA VSS}  M5B {Y1N ota_XB VSS}
    MBP {ota_PB ota_PB VDD}  MT1 {ota_T1 ota_PB VDD}  MTF {ota_TF ota_PB VDD}
    M1A {ota_XA SN ota_T1}  M1B {ota_XB SP ota_T1}
    MFA {Y1P SP ota_TF}  MFB {Y1N SN ota_TF}
    M6A {Y1P CMC VDD}  M6B {Y1N CMC VDD}
    MDA {CMO CMO VDD}  MDB {ota_CMD ota_CMD VDD}
}

define_row onmos lc1 {}
define_row opmos lc2 {}
define_row ohigh {} lc2

proc ota_single {row x name} {
    global ota1_sizes ota1_nets
    lassign [dict get $ota1_sizes $name] type w l nf
    lassign [dict get $ota1_nets $name] d g s
    return [mos $row $x O$name $type $w $l $nf $d $g $s]
}

proc ota_pair {row x name} {
    global ota1_sizes ota1_nets ota1_order
    lassign [dict get $ota1_sizes $name] type w l nf
    set order [dict get $ota1_order $name]
    set units [expr {[string length $order] / 2}]
    set rail [expr {$type eq "n" ? "VSS" : "VDD"}]
    set finger [expr {double($w) / $nf}]
    set x [mos $row $x O${name}dl $type $finger $l 1 $rail $rail $rail]
    set count 0
    foreach side [split $order ""] {
        lassign [dict get $ota1_nets $name$side] d g s
        set x [mos $row $x O$name$side$count $type [expr {double($w) / $units}] $l \
            [expr {$nf / $units}] $d $g $s]
        incr count
    }
    return [mos $row $x O${name}dr $type $finger $l 1 $rail $rail $rail]
}

# common-mode loop at the left end of each row, so that its nodes stay short
set x 2.0
set x [ota_single onmos $x MTC]
set x [ota_pair onmos $x MC]
foreach name {MB0 MB1} { set x [ota_single onmos $x $name] }
set x [ota_pair onmos $x M3]
foreach name {M4A M4B} {
    lassign [dict get $ota1_sizes M4] type w l nf
    lassign [dict get $ota1_nets $name] d g s
    set x [mos onmos $x O$name $type $w $l $nf $d $g $s]
}
set x [ota_pair onmos $x M5]
taps onmos n 0 $x VSS
set left_width [expr {max($left_width, $x)}]

set x 2.0
foreach name {MDA MDB} {
    lassign [dict get $ota1_sizes MD] type w l nf
    lassign [dict get $ota1_nets $name] d g s
    set x [mos opmos $x O$name $type $w $l $nf $d $g $s]
}
set x [ota_pair opmos $x M6]
foreach name {MBP MT1 MTF} { set x [ota_single opmos $x $name] }
foreach name {M1 MF} { set x [ota_pair opmos $x $name] }
taps opmos p 0 $x VDD
set left_width [expr {max($left_width, $x)}]

# rhigh loads, sense and level-shift resistors, long ones in equal pieces, and the
# capacitors of ota1 beside them
set x 2.0
foreach {name from to} {
    RSA Y1P ota_CMS  RSB Y1N ota_CMS  RSU VDD ota_CMS  RXA ota_XA ota_XM  RXB ota_XB ota_XM
} {
    lassign [dict get $ota1_sizes $name] length count
    set piece_length [expr {double($length) / $count}]
    for {set i 0} {$i < $count} {incr i} {
        set a [expr {$i == 0 ? $from : "ota_${name}_$i"}]
        set b [expr {$i == $count - 1 ? $to : "ota_${name}_[expr {$i + 1}]"}]
        piece ohigh $x O${name}$i rhigh 0.5 $piece_length $a $b
        set x [expr {$x + 3.0}]
    }
}
foreach {name w top bottom} {
    OCSA 5.77 Y1P ota_CMS  OCSB 5.77 Y1N ota_CMS  OCNA 11.55 SN ota_XB  OCNB 11.55 SP ota_XA
} {
    set x [cap ohigh $x $name $w $top $bottom]
}
set left_width [expr {max($left_width, $x)}]

# ---------------------------------------------------------------------------
# Tracks, spines and row positions
# ---------------------------------------------------------------------------

set stacks {
    left  {onmos lc1 opmos lc2 ohigh gap cnmos lc4 cpmos lc5 caps}
    right {switches rc1 resistors}
}
set channel_stack {lc1 left lc2 left lc4 left lc5 left rc1 right}

# channels of each net
set net_channels {}
foreach pin $pins {
    lassign $pin channel net
    if {![dict exists $net_channels $net] || [lsearch [dict get $net_channels $net] $channel] < 0} {
        dict lappend net_channels $net $channel
    }
}
# Nets of the left stack alone get their spine near their own pins, clear of every
# Metal4 riser that drops from a resistor or capacitor and of the spines placed before.
# Nets of both stacks get theirs in the column between the stacks.
set left_order [dict get $stacks left]
set obstacles {}
foreach pin $pins {
    lassign $pin channel net x y kind row
    if {[dict get $channel_stack $channel] eq "left" && [string match {[hpt]*} $kind] && $kind ne "tap"} {
        lappend obstacles [list $x [lsearch $left_order $channel] [lsearch $left_order $row]]
    }
}

# the two sides of a differential net keep their spines 5 um apart
set partner {Y1P Y1N Y1N Y1P ota_XA ota_XB ota_XB ota_XA}
proc spine_free {net x low high} {
    global obstacles partner
    set mate [expr {[dict exists $partner $net] ? [dict get $partner $net] : ""}]
    foreach obstacle $obstacles {
        lassign $obstacle ox olow ohigh onet
        set clearance [expr {$onet eq $mate ? 5.0 : 0.8}]
        if {abs($ox - $x) < $clearance && $olow <= $high && $ohigh >= $low} { return 0 }
    }
    return 1
}

set spine_x {}
set spine_left [expr {$left_width + 3.0}]
set count 0
set spine_order [lsort [dict keys $net_channels]]
set spine_order [concat SP [lsearch -all -inline -not -regexp $spine_order {^S[PN]$}] SN]
foreach net $spine_order {
    set channels [dict get $net_channels $net]
    if {[llength $channels] < 2} continue
    set local 1
    set indices {}
    foreach channel $channels {
        if {[dict get $channel_stack $channel] ne "left"} { set local 0 }
        lappend indices [lsearch $left_order $channel]
    }
    if {!$local} {
        dict set spine_x $net [expr {$spine_left + $count * $spine_pitch}]
        incr count
        continue
    }
    set xs {}
    foreach pin $pins {
        if {[lindex $pin 1] eq $net} { lappend xs [lindex $pin 2] }
    }
    set xs [lsort -real $xs]
    set centre [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / 0.1) * 0.1}]
    set low [tcl::mathfunc::min {*}$indices]
    set high [tcl::mathfunc::max {*}$indices]
    for {set step 0} {1} {incr step} {
        set x [expr {$centre + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * $spine_pitch}]
        if {$x > 1.0 && $x < $left_width && [spine_free $net $x $low $high]} break
    }
    dict set spine_x $net $x
    lappend obstacles [list $x $low $high $net]
}
set right_offset [expr {$spine_left + $count * $spine_pitch + 3.0}]
set stack_offset [dict create left 0.0 right $right_offset]

# track intervals, packed from the left edge
set spans {}
foreach pin $pins {
    lassign $pin channel net x
    set x [expr {$x + [dict get $stack_offset [dict get $channel_stack $channel]]}]
    set key [list $channel $net]
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] x1 x2
        dict set spans $key [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        dict set spans $key [list $x $x]
    }
}
foreach key [dict keys $spans] {
    lassign $key channel net
    lassign [dict get $spans $key] x1 x2
    if {[dict exists $spine_x $net]} {
        set sx [dict get $spine_x $net]
        set x1 [expr {min($x1, $sx)}]
        set x2 [expr {max($x2, $sx)}]
    }
    dict set spans $key [list [expr {$x1 - 0.4}] [expr {$x2 + 0.4}]]
}

# CS1's top plates charge their wiring from the summing nodes once a clock, and its bottom
# plates' wiring couples into the top plates, so a difference between the P and N sides is a
# differential current, which the loop carries to its output (design note on the output
# offset from CS1's plate wiring). Each P net and its N partner run over the same span in
# every channel.
foreach channel [dict keys $channel_stack] {
    foreach {pnet nnet} {TP TN LPA LNA LPB LNB Y1P Y1N SP SN} {
        set p [list $channel $pnet]
        set n [list $channel $nnet]
        if {[dict exists $spans $p] && [dict exists $spans $n]} {
            lassign [dict get $spans $p] p1 p2
            lassign [dict get $spans $n] n1 n2
            set union [list [expr {min($p1, $n1)}] [expr {max($p2, $n2)}]]
            dict set spans $p $union
            dict set spans $n $union
        }
    }
}

# The summing nodes, the outputs and CS1's plates take the outer tracks of each channel, P at
# the bottom and N at the top in mirrored order, with an empty track beside each top plate's,
# so that no long run couples one side of the loop to the other and each side's neighbours match.
set low_edge {SP Y1P TP LPB LPA}
set high_edge {LNA LNB TN Y1N SN}
set track_of {}
set track_count {}
foreach channel [dict keys $channel_stack] {
    set ends {}
    set items {}
    set edges {}
    dict for {key span} $spans {
        lassign $key key_channel net
        if {$key_channel ne $channel} continue
        if {$net in $low_edge || $net in $high_edge} {
            lappend edges $net
        } else {
            lappend items [list $net {*}$span]
        }
    }
    set first 0
    foreach net $low_edge {
        if {$net in $edges} {
            dict set track_of [list $channel $net] $first
            incr first
            # an empty track on the inner side of each top plate's track
            if {$net eq "TP"} { incr first }
        }
    }
    foreach item [lsort -real -index 1 $items] {
        lassign $item net x1 x2
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + 0.8 > $x1} { incr track }
        if {$track == [llength $ends]} { lappend ends $x2 } else { lset ends $track $x2 }
        dict set track_of [list $channel $net] [expr {$first + $track}]
    }
    set last [expr {$first + [llength $ends]}]
    foreach net $high_edge {
        if {$net in $edges} {
            if {$net eq "TN"} { incr last }
            dict set track_of [list $channel $net] $last
            incr last
        }
    }
    dict set track_count $channel $last
}

# stack the rows and channels
proc row_height {row} {
    global devices
    set top 0.0
    foreach device $devices {
        lassign $device drow name kind params x0 y0
        if {$drow ne $row} continue
        switch $kind {
            mos { set h [expr {[lindex $params 1] + 0.74}] }
            rppd - rhigh { set h [expr {[lindex $params 1] + 1.22}] }
            cap { set h [expr {$y0 + [lindex $params 0] + 1.2}] }
            tap { set h [expr {$y0 + 1.3}] }
        }
        set top [expr {max($top, $h)}]
    }
    return $top
}

set base {}
foreach {stack order} $stacks {
    # the right stack's channel sits beside the rhigh row, clear of every left channel,
    # because both stacks' tracks reach into the spine column
    set y [expr {$stack eq "right" ? [dict get $base ohigh] : 0.0}]
    foreach item $order {
        if {[dict exists $channel_stack $item]} {
            dict set base $item $y
            set y [expr {$y + max(3.0, 1.6 + [dict get $track_count $item] * $track_pitch)}]
        } elseif {$item eq "gap"} {
            set y [expr {$y + 4.0}]
        } else {
            dict set base $item [expr {$y + 0.5}]
            set y [expr {$y + 1.0 + [row_height $item]}]
        }
    }
    dict set stack_top $stack $y
}

proc track_y {channel net} {
    global base track_of track_pitch
    return [expr {[dict get $base $channel] + 0.8 + [dict get $track_of [list $channel $net]] * $track_pitch}]
}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

set row_offset {}
foreach {stack order} $stacks {
    foreach item $order { dict set row_offset $item [dict get $stack_offset $stack] }
}

# place the devices, taps and wells
foreach device $devices {
    lassign $device row name kind params x0 y0
    set x [expr {$x0 + [dict get $row_offset $row]}]
    set y [expr {$y0 + [dict get $base $row]}]
    box values [g $x] [g $y] [g $x] [g $y]
    switch $kind {
        mos {
            lassign $params type finger l nf
            set gates [expr {$nf > 1 ? 1 : 0}]
            magic::gencell sg13g2::sg13_lv_${type}mos $name w $finger l $l nf $nf \
                conn_gates $gates viagate 0
        }
        rppd - rhigh {
            lassign $params w l
            magic::gencell sg13g2::$kind $name w $w l $l bar 0 guard 0
        }
        cap {
            set w [lindex $params 0]
            magic::gencell sg13g2::cap_cmim $name w $w l $w wmax 75 lmax 75
        }
        tap {
            lassign $params type x2
            set x2 [expr {$x2 + [dict get $row_offset $row]}]
            if {$type eq "n"} {
                rect m1 [expr {$x + 0.25}] [expr {$y - 0.2}] [expr {$x2 - 0.25}] [expr {$y + 0.2}]
                rect psd [expr {$x + 0.23}] [expr {$y - 0.22}] [expr {$x2 - 0.23}] [expr {$y + 0.22}]
                rect psc [expr {$x + 0.3}] [expr {$y - 0.15}] [expr {$x2 - 0.3}] [expr {$y + 0.15}]
            } else {
                rect m1 [expr {$x + 0.25}] [expr {$y - 0.45}] [expr {$x2 - 0.25}] [expr {$y + 0.45}]
                rect nsd [expr {$x + 0.23}] [expr {$y - 0.5}] [expr {$x2 - 0.23}] [expr {$y + 0.5}]
                rect nsc [expr {$x + 0.3}] [expr {$y - 0.43}] [expr {$x2 - 0.3}] [expr {$y + 0.43}]
                rect nwell [expr {$x - 0.2}] [expr {[dict get $base $row] - 1.0}] \
                    [expr {$x2 + 0.2}] [expr {$y + 1.0}]
            }
        }
    }
}

# draw the risers from the pins to their tracks
foreach pin $pins {
    lassign $pin channel net x y kind row
    set x [expr {$x + [dict get $row_offset $row]}]
    set y [expr {$y + [dict get $base $row]}]
    set ty [track_y $channel $net]
    switch -glob $kind {
        up {
            vwire m2 $x $y [expr {$ty + 0.15}] $riser_width
            square via2 $x $ty 0.2
        }
        gate:* {
            set cx [expr {[string range $kind 5 end] + [dict get $row_offset $row]}]
            hwire m1 [expr {$x - 0.19}] $cx $y 0.21
            via 1 $x $y
            vwire m2 $x $y [expr {$ty + 0.15}] $riser_width
            square via2 $x $ty 0.2
        }
        upvia {
            hwire m1 [expr {$x - 0.25}] [expr {$x + 0.25}] $y 0.21
            square via1 $x $y 0.2
            vwire m2 $x [expr {$y - 0.15}] [expr {$ty + 0.15}] $riser_width
            square via2 $x $ty 0.2
        }
        gatehead {
            via 1 $x $y
            vwire m2 $x $y [expr {$ty + 0.15}] $riser_width
            square via2 $x $ty 0.2
        }
        gatefoot {
            # the unused lower gate contact alone is below the Metal1 minimum area
            hwire m1 [expr {$x - 0.225}] [expr {$x + 0.225}] $y 0.21
        }
        tap {
            via 1 $x $y
            vwire m2 $x $y [expr {$ty + 0.15}] $riser_width
            square via2 $x $ty 0.2
        }
        head:* {
            set cx [expr {[string range $kind 5 end] + [dict get $row_offset $row]}]
            hwire m2 $cx $x $y 0.37
            stack $x $y 2 4
            vwire m4 $x $y [expr {$ty - 0.15}] $m4_width
            square via3 $x $ty 0.2
        }
        plate {
            rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 2.0}]
            via 4 $x $y
            vwire m4 $x $y [expr {$ty - 0.15}] $m4_width
            square via3 $x $ty 0.2
        }
        topplate {
            rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 5.0}]
            square m5 $x $y 1.0
            square via5 $x $y 0.62
            via 4 $x $y
            vwire m4 $x $y [expr {$ty - 0.15}] $m4_width
            square via3 $x $ty 0.2
        }
    }
}

# draw the tracks
dict for {key span} $spans {
    lassign $key channel net
    lassign $span x1 x2
    hwire m3 $x1 $x2 [track_y $channel $net] $track_width
}

# draw the spines
dict for {net sx} $spine_x {
    set ys {}
    foreach channel [dict get $net_channels $net] { lappend ys [track_y $channel $net] }
    set ys [lsort -real $ys]
    vwire m4 $sx [expr {[lindex $ys 0] - 0.19}] [expr {[lindex $ys end] + 0.19}] $m4_width
    foreach ty $ys { via 3 $sx $ty }
}

# ---------------------------------------------------------------------------
# Ports, probe labels and output
# ---------------------------------------------------------------------------

set ports {HP HN Y1P Y1N FBP FBN CMO CMC VREF IB VCM P1E P2E P2B RST RSTB
    RPA GPA RPB GPB RNA GNA RNB GNB S6 S5 S4 S3 S2 S1 S0 CX VDD VSS}

proc put_label {net} {
    global spans
    dict for {key span} $spans {
        if {[lindex $key 1] ne $net} continue
        set x [expr {[lindex $span 0] + 0.1}]
        set y [track_y [lindex $key 0] $net]
        box values [g $x] [g [expr {$y - 0.15}]] [g [expr {$x + 0.3}]] [g [expr {$y + 0.15}]]
        label $net c m3
        select clear
        select area label
        setlabel sticky true
        select clear
        return
    }
    error "no track for $net"
}

set index 1
foreach net $ports {
    put_label $net
    port make $index
    incr index
}
foreach net {SP SN} { put_label $net }

select top cell
writeall force
gds write int1_core.gds
puts "int1_core: tracks per channel $track_count"
puts "int1_core: [llength $devices] devices, [llength $pins] pins, [dict size $spine_x] spines"
puts [format "int1_core: %.1f um wide, %.1f um high" [expr {$right_offset + $right_width}] \
    [expr {max([dict get $stack_top left], [dict get $stack_top right])}]]
quit -noprompt
