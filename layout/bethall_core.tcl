# ----------------------------------------------------------------------------
# bethall_core.tcl    Layout of bethall_bias and bethall_preamp
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Device sizes (um)
# ----------------------------------------------------------------------------
# Transistor rows are unit fingers, so a unit's w is one finger's width.
# The pair's fingers are 25 um wide because every n diffusion must lie
# within 15 um of a p tap (LU.2) and the taps are the rings of the rows.

array set size {
    mirror_w      8       mirror_l    4
    output_w      16      output_l    8
    sink_w        2       sink_l      8
    a1_w          7.5     a1_l        10
    ctat_w        4       ctat_l      4
    knee_w        4       knee_l      4
    pair_w        25      pair_l      3     pair_fingers 120  pair_rows   4
    tail_w        10      tail_l      3     tail_unit   12    tail_sinks  8   tail_rows  2
    load_l        26.6    load_segs   2
}

# Preamp input switches: name, w, l, copies, first column, {drain count gate}
set switches_in {
    MSP   10    0.15  4  INP  {GP 1 VDD}
    MSH   10    0.15  1  GP   {GN 1 CAL}
    MSN   10    0.15  4  INN  {GN 1 CAL_B}
}

# Enable switches and start-up: name, w, l, first column, {drain count gate}
set switches_n {
    MIN   0.5   0.15  ENB  {VSS 1 EN}
    MXNB  0.42  0.5   NB   {VSS 1 ENB}
    MXNBF 0.42  0.5   NBF  {VSS 1 ENB}
    MXVA  0.42  1     VA   {VSS 1 ENB}
    MXVB  0.42  1     VB   {VSS 1 ENB}
    MSD   0.42  0.5   SU   {VSS 1 ENB}
    MSK   0.42  2     PG   {VSS 1 SU}
    MSF   1     0.5   NBF  {NB 1 SU}
}
set switches_p {
    MIP   1     0.15  ENB  {VDD 1 EN}
    MXPG  0.42  0.5   PG   {VDD 1 EN}
    MXX1  0.42  0.5   X1   {VDD 1 EN}
    MXS   0.42  0.5   SUM  {VDD 1 EN}
    MSP   0.42  20    SU   {VDD 1 ENB}
}

# res_high_po 0.69: name, bottom net, far net, total length, segments
# The kit's model adds a head of about 520 Ohm to every segment, so the
# segments are long (at most 130 um) to keep each resistor within 0.9% of
# its single schematic instance.
set resistors {
    RC      VSS  RCT   520.21   5
    RP      VBQ  VB    24.3     1
    RF      NBF  NB    1000     8
    RK1     VKM  VKT   376.75   3
    RK2     VSS  VKM   467.71   4
    RE      VSS  EH    166.18   2
    RS      KA   KB    270.9    3
}

# Loop-break resistors, drawn beside the CTAT pair. RLOOPC lies in series
# with MC1's gate, which every path of the CTAT loop passes, and sits next to
# the CTAT pair so that little wiring couples into RCTG.
set breaks {
    RLOOPC  RCTG RCT   1        1
    RLOOPA  PG   A1O   4        1
}

# MIM units: name, top plate, bottom plate, side, units
set capacitors {
    CC  PC   RCT  20     1
    CA  A1O  X1   28.25  2
    CF  NBF  VSS  22.4   4
}

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

# Coordinates in um on the 5 nm grid
proc grid {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

# Places and tracks on a 10 nm grid. Magic wrote no via2 cut into some
# minimum-size via2 areas off that grid, so via areas are also drawn larger.
proc on_grid {value} {
    return [expr {round($value * 100.0) / 100.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box [grid [expr {min($x0, $x1)}]] [grid [expr {min($y0, $y1)}]] \
        [grid [expr {max($x0, $x1)}]] [grid [expr {max($y0, $y1)}]]
    paint $layer
}

proc square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via {name x y} {
    switch $name {
        via1 { square metal1 $x $y 0.32; square metal2 $x $y 0.32; square via1 $x $y 0.26 }
        via2 { square metal2 $x $y 0.4; square metal3 $x $y 0.4; square via2 $x $y 0.32 }
        via3 { square metal3 $x $y 0.5; square metal4 $x $y 0.44; square via3 $x $y 0.36 }
    }
}

# The generators draw at the origin of the edit cell, so each device is drawn
# in a cell of its own, placed here and flattened when the cell is written.
proc generate {device params x y} {
    global device_count parent
    set name ${parent}_d[incr device_count]
    load $name -silent
    box values 0 0 0 0
    sky130::${device}_draw $params
    load $parent -silent
    getcell $name child 0 0 parent [grid $x] [grid $y]
    return $name
}

proc reuse {name x y} {
    getcell $name child 0 0 parent [grid $x] [grid $y]
}

# ----------------------------------------------------------------------------
# Channels, tracks and spines
# ----------------------------------------------------------------------------
# Every row of devices has a channel below it with one metal2 track a net.
# A terminal drops to its own track (metal1 from diffusion, metal3 from a
# gate or a resistor end, metal4 from a capacitor top). Tracks of one net in
# several channels meet on a vertical metal3 spine at the left.

set track_pitch 0.8
set spine_pitch 1.0

proc channel {name top nets} {
    global channel_top channel_nets
    set channel_top($name) $top
    set channel_nets($name) $nets
}

proc track_y {channel net} {
    global channel_top channel_nets track_pitch
    set index [lsearch -exact $channel_nets($channel) $net]
    if {$index < 0} { error "net $net has no track in channel $channel" }
    return [expr {$channel_top($channel) - 0.6 - $index * $track_pitch}]
}

proc reach {channel net x} {
    global reach_min reach_max
    set key $channel,$net
    if {![info exists reach_min($key)] || $x < $reach_min($key)} { set reach_min($key) $x }
    if {![info exists reach_max($key)] || $x > $reach_max($key)} { set reach_max($key) $x }
}

# Vertical drop from (x, top) to the net's track, ending in the vias down to metal2
proc drop {layer net x top channel} {
    set y [track_y $channel $net]
    switch $layer {
        metal1 {
            rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $top
            via via1 $x $y
        }
        metal3 {
            rect metal3 [expr {$x - 0.19}] $y [expr {$x + 0.19}] $top
            via via2 $x $y
        }
        metal4 {
            rect metal4 [expr {$x - 0.19}] $y [expr {$x + 0.19}] $top
            via via3 $x $y
            via via2 $x $y
        }
    }
    reach $channel $net $x
}

# Metal1 pad up to metal3 for a metal3 drop
proc stack {x y} {
    via via1 $x $y
    via via2 $x $y
}

# Tracks, spines and port labels, with the spines left of x = limit
proc finish_routing {spine_x0 limit ports} {
    global reach_min reach_max channel_nets spine_pitch
    set nets {}
    foreach key [array names reach_min] {
        set net [lindex [split $key ,] 1]
        lappend uses($net) $key
        if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
    }
    set index 0
    foreach net [lsort $nets] {
        set spined [expr {[llength $uses($net)] > 1 || [lsearch -exact $ports $net] >= 0}]
        set x [expr {$spine_x0 + $index * $spine_pitch}]
        set low 1e9
        set high -1e9
        foreach key $uses($net) {
            set channel [lindex [split $key ,] 0]
            set y [track_y $channel $net]
            set left $reach_min($key)
            if {$spined} {
                set left [expr {min($left, $x)}]
                via via2 $x $y
                set low [expr {min($low, $y)}]
                set high [expr {max($high, $y)}]
            }
            rect metal2 [expr {$left - 0.19}] [expr {$y - 0.19}] [expr {$reach_max($key) + 0.19}] [expr {$y + 0.19}]
        }
        if {$spined} {
            if {$x > $limit} { error "spine of $net at x = $x runs into the rows" }
            set high [expr {max($high, $low + 1.0)}]
            rect metal3 [expr {$x - 0.19}] [expr {$low - 0.19}] [expr {$x + 0.19}] [expr {$high + 0.19}]
            incr index
        }
        if {[lsearch -exact $ports $net] >= 0} {
            box [grid [expr {$x - 0.19}]] [grid [expr {$low - 0.19}]] \
                [grid [expr {$x + 0.19}]] [grid [expr {$low + 0.19}]]
            label $net FreeSans 0.3 0 0 0 c metal3
            port make
        }
    }
}

# ----------------------------------------------------------------------------
# Transistor rows
# ----------------------------------------------------------------------------
# A row is one generator call with shared diffusion. Its columns alternate
# between the rail and the drains, and a group {net count gate} adds that
# many unit fingers, "=" as net repeats the column for a shorted dummy.

proc fingers {start rail groups} {
    set columns [list $start]
    set gates {}
    set current $start
    foreach {net count gate} $groups {
        for {set i 0} {$i < $count} {incr i} {
            if {$net eq "="} {
                set next $current
            } elseif {$current eq $net} {
                set next $rail
            } else {
                set next $net
            }
            lappend columns $next
            lappend gates $gate
            set current $next
        }
    }
    return [list $columns $gates]
}

# Geometry of the kit's generator with topc 1, botc 0 (measured on its output)
proc mos_shift {device} {
    if {[string match pfet* $device]} { return {0.18 0.205 0.74} }
    return {0.155 0.16 0.715}
}

# Draws the row with its ring's lower left corner at (x, y), returns the right edge
proc mos_row {device w l x y row bulk channel} {
    lassign $row columns gates
    lassign [mos_shift $device] shift head ring
    set nf [llength $gates]
    set pitch [expr {$l + 0.29}]
    set width [expr {$nf * $pitch + 1.31}]
    set xc [on_grid [expr {$x + $width / 2.0}]]
    set yc [on_grid [expr {$y + $w / 2.0 + $ring}]]

    set params [dict merge [sky130::sky130_fd_pr__${device}_defaults] \
        [list w $w l $l nf $nf botc 0 topc 1 viagl 100]]
    generate sky130_fd_pr__$device $params $xc $yc

    set bottom [expr {$yc - $w / 2.0 - $shift}]
    set top [expr {$yc + $w / 2.0 - $shift}]
    set x0 [expr {$xc - $nf * $pitch / 2.0}]

    for {set k 0} {$k <= $nf} {incr k} {
        drop metal1 [lindex $columns $k] [expr {$x0 + $k * $pitch}] [expr {$bottom + 0.1}] $channel
    }

    # Gate bar over each run of fingers with one gate net
    set bar0 [expr {$top + $head}]
    set bar1 [expr {$bar0 + 0.23}]
    set first 0
    for {set k 1} {$k <= $nf} {incr k} {
        if {$k == $nf || [lindex $gates $k] ne [lindex $gates $first]} {
            set left [expr {$x0 + $first * $pitch + 0.165}]
            set right [expr {$x0 + $k * $pitch - 0.165}]
            rect metal1 $left $bar0 $right $bar1
            set middle [expr {($first + $k) / 2}]
            set xg [expr {$x0 + ($middle + 0.5) * $pitch}]
            set yg [expr {$bar1 + 0.4}]
            rect metal1 [expr {$xg - 0.16}] $bar0 [expr {$xg + 0.16}] $yg
            stack $xg $yg
            drop metal3 [lindex $gates $first] $xg $yg $channel
            set first $k
        }
    }

    set xr [expr {$x0 - 0.57}]
    drop metal1 $bulk $xr [expr {$yc}] $channel
    return [expr {$x + $width}]
}

# A dummy finger of its own on the rail, beside a row whose end column is a
# signal net, so the dummy does not load that net
proc lone_dummy {device w l x y rail bulk channel} {
    set right [mos_row $device $w $l $x $y [fingers $rail $rail [list = 1 $rail]] $bulk $channel]
    return [expr {$right + 2.0}]
}

# ----------------------------------------------------------------------------
# Resistor rows
# ----------------------------------------------------------------------------
# Segments side by side in one generator call. Each segment is named by a
# list {net_bottom net_top}: "-" leaves an end to a jumper, "VSS VSS" is a
# shorted dummy. Jumpers join ends on metal2 at one of two heights.

# Segments and jumpers of one resistor from net a (bottom end) to net b in
# n segments, so b is at the top end for an odd n
proc chain {a b n} {
    if {$n == 1} { return [list [list [list $a $b]] {}] }
    set segments [list [list $a -]]
    set jumpers {}
    for {set i 1} {$i < $n - 1} {incr i} { lappend segments {- -} }
    lappend segments [expr {$n % 2 ? [list - $b] : [list $b -]}]
    for {set i 0} {$i < $n - 1} {incr i} {
        lappend jumpers $i [expr {$i + 1}] [expr {$i % 2 ? "bottom" : "top"}] 1
    }
    return [list $segments $jumpers]
}

proc res_row {w l x y segments jumpers bulk channel {above ""}} {
    global channel_nets
    set nx [llength $segments]
    set pitch [expr {$w + 0.48}]
    set width [expr {$nx * $pitch + 0.82}]
    set xc [on_grid [expr {$x + $width / 2.0}]]
    set yc [on_grid [expr {$y + $l / 2.0 + 2.73}]]
    set variant [string map {. p} [format %.2f $w]]
    set device sky130_fd_pr__res_high_po_$variant

    set params [dict merge [sky130::${device}_defaults] [list w $w l $l nx $nx viagl 100]]
    generate $device $params $xc $yc

    set low [expr {$yc - $l / 2.0 - 1.0}]
    set high [expr {$yc + $l / 2.0 + 1.0}]
    set x0 [expr {$xc - ($nx - 1) * $pitch / 2.0}]
    set k 0
    foreach ends $segments {
        set xs [expr {$x0 + $k * $pitch}]
        lassign $ends net_low net_high
        if {$net_low eq $net_high && $net_low ne "-"} {
            rect metal1 [expr {$xs - 0.115}] $low [expr {$xs + 0.115}] $high
        } elseif {$net_high ne "-"} {
            stack $xs $high
            if {$above ne "" && [lsearch -exact $channel_nets($above) $net_high] >= 0} {
                drop metal3 $net_high $xs $high $above
            } else {
                drop metal3 $net_high $xs $high $channel
            }
        }
        if {$net_low ne "-"} {
            drop metal1 $net_low $xs $low $channel
        }
        incr k
    }

    # Jumpers: {from to end level}
    foreach {from to end level} $jumpers {
        set ye [expr {$end eq "top" ? $high : $low}]
        set ye [expr {$ye + ($end eq "top" ? 1 : -1) * ($level - 1) * 0.6}]
        set xa [expr {$x0 + $from * $pitch}]
        set xb [expr {$x0 + $to * $pitch}]
        via via1 $xa $ye
        via via1 $xb $ye
        rect metal2 [expr {$xa - 0.16}] [expr {$ye - 0.16}] [expr {$xb + 0.16}] [expr {$ye + 0.16}]
    }

    drop metal1 $bulk [expr {$xc - $nx * $pitch / 2.0 - 0.325}] $yc $channel
    return [expr {$x + $width}]
}

# ----------------------------------------------------------------------------
# Bipolar transistors and capacitors
# ----------------------------------------------------------------------------

# pnp array at the kit's 6.44 um pitch, where the collector rings abut.
# units is a list of rows from the bottom, each a list of emitter nets, and
# VSS marks a dummy with emitter, base and collector tied in local interconnect.
# Every base is tied to its collector ring, and the rings reach VSS through a
# metal1 mesh over the ring lines with a drop below each column, because the
# ring's li1 alone gave the array a common rise of about 1.7 mV.
# The three active rows drop their emitters 1 um apart, so each drop passes
# the units below it clear of their own via stacks.
proc pnp_array {x y units channel} {
    set pitch 6.44
    set cell ""
    set r 0
    foreach row $units {
        set c 0
        foreach net $row {
            set xu [expr {$x + $c * $pitch}]
            set yu [expr {$y + $r * $pitch}]
            if {$cell eq ""} {
                set cell [generate sky130_fd_pr__pnp_05v5_W3p40L3p40 \
                    [sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40_defaults] $xu $yu]
            } else {
                reuse $cell $xu $yu
            }
            set ye [expr {$yu + 3.35}]
            if {$net eq "VSS"} {
                rect locali [expr {$xu + 0.13}] [expr {$ye - 0.15}] [expr {$xu + 1.7}] [expr {$ye + 0.15}]
            } else {
                rect locali [expr {$xu + 0.13}] [expr {$ye - 0.15}] [expr {$xu + 1.3}] [expr {$ye + 0.15}]
                set xe [expr {$xu + 3.35 + ($r - 2) * 1.0}]
                stack $xe $ye
                drop metal3 $net $xe $ye $channel
            }
            incr c
        }
        incr r
    }

    # Ring mesh on metal1
    set rows [llength $units]
    set columns [llength [lindex $units 0]]
    set left [ring_line $x 0 $columns $pitch]
    set right [ring_line $x $columns $columns $pitch]
    set bottom [ring_line $y 0 $rows $pitch]
    set top [ring_line $y $rows $rows $pitch]
    for {set b 0} {$b <= $rows} {incr b} {
        set yb [ring_line $y $b $rows $pitch]
        rect metal1 [expr {$left - 0.17}] [expr {$yb - 0.17}] [expr {$right + 0.17}] [expr {$yb + 0.17}]
    }
    for {set c 0} {$c <= $columns} {incr c} {
        set xc [ring_line $x $c $columns $pitch]
        rect metal1 [expr {$xc - 0.17}] [expr {$bottom - 0.17}] [expr {$xc + 0.17}] [expr {$top + 0.17}]
    }
    for {set b 0} {$b <= $rows} {incr b} {
        set yb [ring_line $y $b $rows $pitch]
        for {set c 0} {$c <= $columns} {incr c} {
            set xc [ring_line $x $c $columns $pitch]
            square viali $xc $yb 0.17
            if {$c < $columns} {
                square viali [expr {($xc + [ring_line $x [expr {$c + 1}] $columns $pitch]) / 2.0}] $yb 0.17
            }
            if {$b < $rows} {
                square viali $xc [expr {($yb + [ring_line $y [expr {$b + 1}] $rows $pitch]) / 2.0}] 0.17
            }
        }
    }

    # VSS drops below every column
    for {set c 0} {$c < $columns} {incr c} {
        drop metal1 VSS [expr {$x + $c * $pitch + 3.35}] $bottom $channel
    }
    return [expr {$x + $columns * $pitch}]
}

# Centre of the collector ring line k of n (k = 0 and n are the outer edges).
# Inside the array the rings of neighbouring units abut into one band.
proc ring_line {origin k n pitch} {
    if {$k == 0} { return [expr {$origin + 0.375}] }
    if {$k == $n} { return [expr {$origin + ($n - 1) * $pitch + 6.32}] }
    return [expr {$origin + $k * $pitch + 0.13}]
}

# npn with its cell's lower left corner at (x, y)
proc npn {x y collector base emitter channel} {
    generate sky130_fd_pr__npn_05v5_W1p00L1p00 \
        [sky130::sky130_fd_pr__npn_05v5_W1p00L1p00_defaults] $x $y
    stack [expr {$x + 4.31}] [expr {$y + 4.31}]
    drop metal3 $emitter [expr {$x + 4.31}] [expr {$y + 4.31}] $channel
    stack [expr {$x + 2.805}] [expr {$y + 4.31}]
    drop metal3 $base [expr {$x + 2.805}] [expr {$y + 4.31}] $channel
    drop metal1 $collector [expr {$x + 4.31}] [expr {$y + 0.8}] $channel
    return [expr {$x + 8.62}]
}

# MIM units in a row, top plate on metal4 and bottom plate on metal3
proc cap_row {w l x y count top bottom channel} {
    for {set i 0} {$i < $count} {incr i} {
        set xc [on_grid [expr {$x + $w / 2.0 + 0.93}]]
        set yc [on_grid [expr {$y + $l / 2.0 + 0.2}]]
        generate sky130_fd_pr__cap_mim_m3_1 \
            [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]] $xc $yc
        drop metal4 $top [expr {$xc - 0.73}] [expr {$yc - $l / 2.0 + 0.5}] $channel
        drop metal3 $bottom [expr {$xc + $w / 2.0 - 1.0}] [expr {$yc - $l / 2.0}] $channel
        set x [expr {$x + $w + 1.86 + 3.0}]
    }
    return $x
}

# ----------------------------------------------------------------------------
# Floorplan helpers
# ----------------------------------------------------------------------------

# Channel from y = bottom up, returns the baseline of the row above it
proc channel_under {name bottom nets} {
    global track_pitch
    set top [on_grid [expr {$bottom + 0.4 + [llength $nets] * $track_pitch}]]
    channel $name $top $nets
    return [expr {$top + 0.4}]
}

proc mos_top {device w y} {
    lassign [mos_shift $device] shift head ring
    return [expr {$y + $w + 2 * $ring + 0.6}]
}

proc res_top {l y} {
    return [expr {$y + $l + 5.46 + 0.4}]
}

proc cap_top {l y} {
    return [expr {$y + $l + 0.4 + 1.0}]
}

proc new_cell {name} {
    global reach_min reach_max channel_top channel_nets parent
    array unset reach_min
    array unset reach_max
    array unset channel_top
    array unset channel_nets
    set parent ${name}_work
    load $parent -silent
    box values 0 0 0 0
}

proc write_cell {name} {
    flatten $name
    load $name -silent
    select top cell
    gds write build/gds/$name.gds
}

file mkdir build/gds

# ----------------------------------------------------------------------------
# bethall_bias
# ----------------------------------------------------------------------------

new_cell bethall_bias
set x0 40.0

# Q1 in the centre of eight Q8 units, a ring of dummies around them
set y [channel_under bjt 0 {VSS VA VBQ SUM VKM EH}]
set x [pnp_array $x0 $y {
    {VSS VSS VSS VSS VSS}
    {VSS VBQ VBQ VBQ VSS}
    {VSS VBQ VA  VBQ VSS}
    {VSS VBQ VBQ VBQ VSS}
    {VSS VSS VSS VSS VSS}
} bjt]
npn [expr {$x + 8.0}] [expr {$y + 6.0}] SUM VKM EH bjt
set y [expr {$y + 5 * 6.44 + 1.0}]

# Resistors, straight segments with a dummy at each end. Top ends whose net
# is used above rise into the channel above the row, so RCT stays short.
set y [channel_under res $y {VSS VBQ NB NBF VKM EH KA}]
set longest 0
foreach {name a b length count} $resistors {
    set longest [expr {max($longest, $length / $count)}]
}
set above [channel_under pairs [res_top $longest $y] \
    {PCD PC VSS RCTG RCT PG A1O TA2 VDD KA VKT SUM KB VA VB TA1 X1 X1D}]
set x [res_row 0.69 $longest $x0 $y {{VSS VSS}} {} VSS res]
foreach {name a b length count} $resistors {
    lassign [chain $a $b $count] segments jumpers
    set x [res_row 0.69 [expr {$length / $count}] [expr {$x + 1.0}] $y $segments $jumpers VSS res pairs]
}
set x [res_row 0.69 $longest [expr {$x + 1.0}] $y {{VSS VSS}} {} VSS res]
set y $above

# CTAT pair with its loop break and Miller capacitor, A1's loop break, knee
# pair, A1 pair ABBA. The CTAT loop's nets are kept short, next to the
# resistors and at the left of each row, because their wiring capacitance at
# RCT sets the second pole of that loop.
set high $y
set x [lone_dummy nfet_01v8_lvt $size(ctat_w) $size(ctat_l) $x0 $y VSS VSS pairs]
set x [mos_row nfet_01v8_lvt $size(ctat_w) $size(ctat_l) $x $y [fingers PCD TA2 {
    PCD 1 RCTG  PC 1 VA
}] VSS pairs]
set x [lone_dummy nfet_01v8_lvt $size(ctat_w) $size(ctat_l) [expr {$x + 2}] $y VSS VSS pairs]
foreach part {RLOOPC CC RLOOPA} {
    foreach {name top bottom side count} $capacitors {
        if {$name eq $part} {
            set x [cap_row $side $side [expr {$x + 3}] [expr {$y + 1.5}] $count $top $bottom pairs]
            set high [expr {max($high, [cap_top $side [expr {$y + 1.5}]])}]
        }
    }
    foreach {name a b length count} $breaks {
        if {$name eq $part} {
            lassign [chain $a $b $count] segments jumpers
            set x [res_row 0.69 [expr {$length / $count}] $x $y $segments $jumpers VSS pairs]
            set high [expr {max($high, [res_top [expr {$length / $count}] $y])}]
            set x [expr {$x + 1.0}]
        }
    }
}
set x [mos_row nfet_01v8_lvt $size(knee_w) $size(knee_l) $x $y [fingers VDD KA {KA 1 VKT}] VSS pairs]
set x [mos_row nfet_01v8_lvt $size(knee_w) $size(knee_l) [expr {$x + 2}] $y [fingers SUM KB {KB 1 VA}] VSS pairs]
set x [mos_row nfet_01v8_lvt $size(a1_w) $size(a1_l) [expr {$x + 2}] $y [fingers TA1 TA1 {
    = 1 TA1  X1 2 VB  X1D 2 VA  X1D 2 VA  X1 2 VB  = 1 TA1
}] VSS pairs]
set y [expr {max($high, [mos_top nfet_01v8_lvt $size(a1_w) $y])}]

# CTAT switch, CTAT loads, CTAT and PTAT mirrors, A1 loads, A1 output stage
set y [channel_under mirrors $y {PC PCD VDD RCT SUM EN PG VA VB NB VKT X1D X1 A1O}]
set x [mos_row pfet_01v8 0.42 0.5 $x0 $y [fingers PC - {VDD 1 EN}] VDD mirrors]
set x [lone_dummy pfet_01v8_lvt $size(mirror_w) $size(mirror_l) [expr {$x + 2}] $y VDD VDD mirrors]
set x [mos_row pfet_01v8_lvt $size(mirror_w) $size(mirror_l) $x $y [fingers PCD VDD {
    PCD 1 PCD  PC 1 PCD
}] VDD mirrors]
set x [lone_dummy pfet_01v8_lvt $size(mirror_w) $size(mirror_l) [expr {$x + 2}] $y VDD VDD mirrors]
set x [mos_row pfet_01v8_lvt $size(mirror_w) $size(mirror_l) [expr {$x + 2}] $y [fingers SUM VDD {
    SUM 1 PC  RCT 2 PC  VA 2 PG  VB 2 PG  NB 2 PG  VKT 2 PG  VB 2 PG  VA 2 PG  = 1 VDD
}] VDD mirrors]
set x [lone_dummy pfet_01v8_lvt $size(mirror_w) $size(mirror_l) [expr {$x + 2}] $y VDD VDD mirrors]
set x [mos_row pfet_01v8_lvt $size(mirror_w) $size(mirror_l) $x $y [fingers X1D VDD {
    X1D 1 X1D  X1 1 X1D
}] VDD mirrors]
set x [lone_dummy pfet_01v8_lvt $size(mirror_w) $size(mirror_l) [expr {$x + 2}] $y VDD VDD mirrors]
set x [mos_row pfet_01v8_lvt $size(mirror_w) $size(mirror_l) [expr {$x + 2}] $y [fingers VDD VDD {
    = 1 VDD  A1O 6 X1  = 1 VDD
}] VDD mirrors]
set y [mos_top pfet_01v8_lvt $size(mirror_w) $y]

# NB sinks: MNB, MC5, MKT, MNA
set y [channel_under sinks $y {VSS TA2 SUM NB KA}]
mos_row nfet_01v8 $size(sink_w) $size(sink_l) $x0 $y [fingers TA2 VSS {
    = 1 TA2  TA2 1 NB  SUM 2 NB  NB 2 NB  SUM 2 NB  SUM 2 NB  KA 2 NB
    SUM 2 NB  NB 2 NB  SUM 2 NB  SUM 1 NB  = 1 SUM
}] VSS sinks
set y [mos_top nfet_01v8 $size(sink_w) $y]

# NBF sinks: MA7, MSN, MA5
set y [channel_under filtered $y {VSS A1O SU TA1 NBF}]
mos_row nfet_01v8 $size(sink_w) $size(sink_l) $x0 $y [fingers VSS VSS {
    = 1 VSS  A1O 2 NBF  SU 2 NBF  A1O 2 NBF  TA1 2 NBF  A1O 2 NBF  SU 2 NBF  = 1 VSS
}] VSS filtered
set y [mos_top nfet_01v8 $size(sink_w) $y]

# Output mirror MPS, MPO
set y [channel_under output $y {VDD SUM IBIAS}]
mos_row pfet_01v8_lvt $size(output_w) $size(output_l) $x0 $y [fingers VDD VDD {
    = 1 VDD  SUM 2 SUM  IBIAS 2 SUM  IBIAS 2 SUM  SUM 2 SUM  IBIAS 2 SUM  IBIAS 2 SUM  = 1 VDD
}] VDD output
set y [mos_top pfet_01v8_lvt $size(output_w) $y]

# Enable switches and start-up, n side
set y [channel_under switches_n $y {VSS ENB EN NB NBF VA VB SU PG}]
set x $x0
foreach {name w l start groups} $switches_n {
    set x [mos_row nfet_01v8 $w $l $x $y [fingers $start - $groups] VSS switches_n]
    set x [expr {$x + 2}]
}
set y [mos_top nfet_01v8 1 $y]

# Enable switches and start-up, p side
set y [channel_under switches_p $y {VDD ENB EN PG X1 SUM SU}]
set x $x0
foreach {name w l start groups} $switches_p {
    set x [mos_row pfet_01v8 $w $l $x $y [fingers $start - $groups] VDD switches_p]
    set x [expr {$x + 2}]
}
set y [mos_top pfet_01v8 1 $y]

# Filter and A1 Miller capacitors, kept 1.5 um clear of the channel's metal3 (capm.11)
set y [expr {[channel_under caps $y {VSS A1O X1 NBF}] + 1.5}]
set x $x0
foreach {name top bottom side count} $capacitors {
    if {$name ne "CC"} {
        set x [cap_row $side $side $x $y $count $top $bottom caps]
    }
}

finish_routing 1.0 [expr {$x0 - 1.5}] {VDD VSS EN IBIAS}
write_cell bethall_bias

# ----------------------------------------------------------------------------
# bethall_preamp
# ----------------------------------------------------------------------------

new_cell bethall_preamp
set x0 15.0

# Tail mirror: sinks, diode, sinks in each row, a dummy at each end
set sinks [expr {$size(tail_sinks) / $size(tail_rows) / 2 * $size(tail_unit)}]
set diode [expr {$size(tail_unit) / $size(tail_rows)}]
set y [channel_under tail_0 0 {VSS TAIL IBIAS}]
for {set r 0} {$r < $size(tail_rows)} {incr r} {
    if {$r > 0} { set y [channel_under tail_$r $y {VSS TAIL IBIAS}] }
    mos_row nfet_01v8 $size(tail_w) $size(tail_l) $x0 $y [fingers VSS VSS [list \
        = 1 VSS  TAIL $sinks IBIAS  IBIAS $diode IBIAS  TAIL $sinks IBIAS  = 1 VSS]] VSS tail_$r
    set y [mos_top nfet_01v8 $size(tail_w) $y]
}

# Input pair, rows alternate M1 M2 and M2 M1 about the centre. The track
# order is mirrored with the rows, because each output's track lies beside
# the other side's gate track and one order for every row coupled 24 fF from
# OUTP to GP against under 1 fF from OUTN to GN.
set half [expr {$size(pair_fingers) / $size(pair_rows)}]
for {set r 0} {$r < $size(pair_rows)} {incr r} {
    set straight [expr {$r % 4 == 0 || $r % 4 == 3}]
    set left   [expr {$straight ? {OUTN GP} : {OUTP GN}}]
    set right  [expr {$straight ? {OUTP GN} : {OUTN GP}}]
    set tracks [expr {$straight ? {TAIL OUTN OUTP GP GN VSS} : {TAIL OUTP OUTN GN GP VSS}}]
    set y [channel_under pair_$r $y $tracks]
    mos_row nfet_01v8 $size(pair_w) $size(pair_l) $x0 $y [fingers TAIL TAIL [list \
        = 1 TAIL  [lindex $left 0] $half [lindex $left 1] \
        [lindex $right 0] $half [lindex $right 1]  = 1 TAIL]] VSS pair_$r
    set y [mos_top nfet_01v8 $size(pair_w) $y]
}

# Input switches, each finger a device of its own
set y [channel_under switches $y {INP GP INN GN VDD CAL CAL_B VSS}]
set x $x0
foreach {name w l copies start groups} $switches_in {
    for {set i 0} {$i < $copies} {incr i} {
        set x [mos_row nfet_01v8 $w $l $x $y [fingers $start - $groups] VSS switches]
        set x [expr {$x + 2}]
    }
}
set y [mos_top nfet_01v8 10 $y]

# Loads R1 and R2 interleaved, a dummy at each end. R1 runs from VDD to
# OUTN on the odd segments, R2 from VDD to OUTP on the even ones, and their
# jumpers sit at two heights on the pads.
set n $size(load_segs)
set segments [list {VSS VSS}]
set jumpers {}
for {set i 0} {$i < $n} {incr i} {
    set low  [expr {$i == 0 ? "VDD" : "-"}]
    set high -
    if {$i == $n - 1} {
        if {$n % 2} { set high OUTN } else { set low OUTN }
    }
    lappend segments [list $low $high]
    lappend segments [string map {OUTN OUTP} [list $low $high]]
    if {$i < $n - 1} {
        set end [expr {$i % 2 ? "bottom" : "top"}]
        lappend jumpers [expr {2 * $i + 1}] [expr {2 * $i + 3}] $end 1
        lappend jumpers [expr {2 * $i + 2}] [expr {2 * $i + 4}] $end 2
    }
}
lappend segments {VSS VSS}
set y [channel_under loads $y {VDD OUTN OUTP VSS}]
res_row 1.41 $size(load_l) $x0 $y $segments $jumpers VSS loads

finish_routing 1.0 [expr {$x0 - 1.5}] {VDD VSS INP INN OUTP OUTN IBIAS CAL CAL_B}
write_cell bethall_preamp

quit -noprompt
