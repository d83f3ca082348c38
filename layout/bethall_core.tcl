# ----------------------------------------------------------------------------
# bethall_core.tcl    Layout of bethall_bias and bethall_preamp
# ----------------------------------------------------------------------------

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

# Tracks, spines and port labels. Spines come from a table of net and x,
# left of x = limit, and every net with tracks in two channels or a port
# needs one.
proc draw_tracks {spines limit ports} {
    global reach_min reach_max spine_pitch
    array set spine $spines
    foreach key [lsort [array names reach_min]] {
        lassign [split $key ,] channel net
        lappend channels($net) $channel
    }

    # Table check
    set missing {}
    foreach net [lsort [array names channels]] {
        set shared [expr {[llength $channels($net)] > 1 || $net in $ports}]
        if {$shared && ![info exists spine($net)]} { lappend missing $net }
    }
    if {$missing ne ""} { error "no spine for $missing" }
    set previous -1e9
    foreach {net x} [lsort -real -stride 2 -index 1 $spines] {
        if {![info exists channels($net)]} { error "spine of $net has no track" }
        if {$x > $limit} { error "spine of $net at x = $x runs into the rows" }
        if {$x - $previous < $spine_pitch - 0.01} { error "spine of $net at x = $x is too close to its neighbour" }
        set previous $x
    }

    foreach net [array names channels] {
        set spined [info exists spine($net)]
        set low 1e9
        set high -1e9
        foreach channel $channels($net) {
            set y [track_y $channel $net]
            set left $reach_min($channel,$net)
            if {$spined} {
                set left [expr {min($left, $spine($net))}]
                via via2 $spine($net) $y
                set low [expr {min($low, $y)}]
                set high [expr {max($high, $y)}]
            }
            rect metal2 [expr {$left - 0.19}] [expr {$y - 0.19}] \
                [expr {$reach_max($channel,$net) + 0.19}] [expr {$y + 0.19}]
        }
        if {$spined} {
            set x $spine($net)
            set high [expr {max($high, $low + 1.0)}]
            rect metal3 [expr {$x - 0.19}] [expr {$low - 0.19}] [expr {$x + 0.19}] [expr {$high + 0.19}]
        }
        if {$net in $ports} {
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
# A row is given as device, finger w, l and its columns as seen from the
# left: the diffusion nets, with each finger's gate in parentheses between
# two of them. A bar "|" breaks the diffusion, and the next part is drawn by
# its own generator call 2 um to the right. A finger whose gate and both
# sides are one net is a dummy, which LVS drops.

set island_gap 2.0

proc row {name device w l columns} {
    global rows
    set rows($name) [list $device $w $l $columns]
}

# Geometry of the kit's generator with topc 1, botc 0 (measured on its output)
proc mos_shift {device} {
    if {[string match pfet* $device]} { return {0.18 0.205 0.74} }
    return {0.155 0.16 0.715}
}

# Draws row $name with its first ring's lower left corner at (x, y), prints
# the centroid of every group of the groups table found in it, returns the
# right edge
proc mos_row {name x y bulk channel} {
    global rows groups island_gap placed
    lassign $rows($name) device w l columns
    lassign [mos_shift $device] shift head ring
    set pitch [expr {$l + 0.29}]
    set yc [on_grid [expr {$y + $w / 2.0 + $ring}]]
    set bottom [expr {$yc - $w / 2.0 - $shift}]
    set top [expr {$yc + $w / 2.0 - $shift}]
    set left $x

    set islands {}
    set island {}
    foreach token $columns {
        if {$token eq "|"} {
            lappend islands $island
            set island {}
        } else {
            lappend island $token
        }
    }
    lappend islands $island

    foreach island $islands {
        set nets {}
        set gates {}
        foreach {net gate} $island {
            if {[string match (* $net]} { error "row $name: gate $net where a diffusion net belongs" }
            lappend nets $net
            if {$gate eq ""} { continue }
            if {![regexp {^\((.+)\)$} $gate -> gate]} { error "row $name: $gate is not a gate in parentheses" }
            lappend gates $gate
        }
        if {[llength $island] < 3 || [llength $island] % 2 == 0} {
            error "row $name: a part must start and end with a diffusion net"
        }

        set nf [llength $gates]
        set width [expr {$nf * $pitch + 1.31}]
        set xc [on_grid [expr {$x + $width / 2.0}]]
        set params [dict merge [sky130::sky130_fd_pr__${device}_defaults] \
            [list w $w l $l nf $nf botc 0 topc 1 viagl 100]]
        generate sky130_fd_pr__$device $params $xc $yc
        set x0 [expr {$xc - $nf * $pitch / 2.0}]

        for {set k 0} {$k <= $nf} {incr k} {
            drop metal1 [lindex $nets $k] [expr {$x0 + $k * $pitch}] [expr {$bottom + 0.1}] $channel
        }

        # Gate bar over each run of fingers with one gate net
        set bar0 [expr {$top + $head}]
        set bar1 [expr {$bar0 + 0.23}]
        set first 0
        for {set k 1} {$k <= $nf} {incr k} {
            if {$k == $nf || [lindex $gates $k] ne [lindex $gates $first]} {
                set start [expr {$x0 + $first * $pitch + 0.165}]
                set end [expr {$x0 + $k * $pitch - 0.165}]
                rect metal1 $start $bar0 $end $bar1
                set middle [expr {($first + $k) / 2}]
                set xg [expr {$x0 + ($middle + 0.5) * $pitch}]
                set yg [expr {$bar1 + 0.4}]
                rect metal1 [expr {$xg - 0.16}] $bar0 [expr {$xg + 0.16}] $yg
                stack $xg $yg
                drop metal3 [lindex $gates $first] $xg $yg $channel
                set first $k
            }
        }

        drop metal1 $bulk [expr {$x0 - 0.57}] $yc $channel

        # Finger places by gate and diffusion nets
        for {set k 0} {$k < $nf} {incr k} {
            set sides [lsort [lrange $nets $k [expr {$k + 1}]]]
            set gate [lindex $gates $k]
            if {$sides eq [list $gate $gate]} { continue }
            lappend places([list $gate {*}$sides]) [expr {$x0 + ($k + 0.5) * $pitch}]
        }
        set x [expr {$x + $width + $island_gap}]
    }
    set right [expr {$x - $island_gap}]

    # Centroids
    foreach {group drain gate source} $groups {
        set key [list $gate {*}[lsort [list $drain $source]]]
        if {![info exists places($key)]} { continue }
        set sum 0.0
        foreach place $places($key) { set sum [expr {$sum + $place}] }
        set count [llength $places($key)]
        set placed($name,$group) [list $sum $count $yc]
        puts [format "centroid %-8s %-5s x %8.3f  y %7.3f  fingers %2d  row centre %8.3f" \
            $name $group [expr {$sum / $count}] $yc $count [expr {($left + $right) / 2.0}]]
    }
    return $right
}

# Centroid of each group over rows drawn as one block
proc block_centroids {block names} {
    global groups placed
    foreach {group drain gate source} $groups {
        set sum 0.0
        set count 0
        set ysum 0.0
        foreach name $names {
            if {![info exists placed($name,$group)]} { continue }
            lassign $placed($name,$group) row_sum row_count yc
            set sum [expr {$sum + $row_sum}]
            set count [expr {$count + $row_count}]
            set ysum [expr {$ysum + $row_count * $yc}]
        }
        if {$count == 0} { continue }
        puts [format "centroid %-8s %-5s x %8.3f  y %7.3f  fingers %2d" \
            $block $group [expr {$sum / $count}] [expr {$ysum / $count}] $count]
    }
}

# Top of the tallest of the rows placed side by side from y
proc row_top {names y} {
    global rows
    set top $y
    foreach name $names {
        lassign $rows($name) device w
        set top [expr {max($top, [mos_top $device $w $y])}]
    }
    return $top
}

# ----------------------------------------------------------------------------
# Resistor rows
# ----------------------------------------------------------------------------
# Segments side by side in one generator call. Each segment is named by a
# list {net_bottom net_top}: "-" leaves an end to a jumper, "VSS VSS" is a
# shorted dummy. Jumpers {from to end level} join the ends of two segments
# on metal2 at one of two heights.

# Segments and jumpers of one resistor in count segments in series, from
# net first at the given end of the first segment to net last
proc series {count first last start} {
    set other [expr {$start eq "top" ? "bottom" : "top"}]
    set segments {}
    set jumpers {}
    for {set k 0} {$k < $count} {incr k} {
        set ends {- -}
        if {$k == 0} { lset ends [expr {$start eq "top"}] $first }
        if {$k == $count - 1} { lset ends [expr {($count % 2 == 1) == ($other eq "top")}] $last }
        lappend segments $ends
        if {$k < $count - 1} { lappend jumpers $k [expr {$k + 1}] [expr {$k % 2 ? $start : $other}] 1 }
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
set x0 38.0

# Matched groups, whose centroids the rows print: name, drain, gate, source
set groups {
    MC1   PCD    RCTG   TA2
    MC2   PC     VA     TA2
    MA1   X1     VB     TA1
    MA2   X1D    VA     TA1
    MC3   PCD    PCD    VDD
    MC4   PC     PCD    VDD
    MP1   VAC    PG     VDD
    MP2   VBC    PG     VDD
    MPNB  NBC    PG     VDD
    MPK   VKC    PG     VDD
    MPH   VHC    PG     VDD
    MPC   RCC    PC     VDD
    MPB   SBC    PC     VDD
    MA3   X1D    X1D    VDD
    MA4   X1     X1D    VDD
    MNA   NAC    NB     VSS
    MNB   NB     NB     VSS
    MKT   KA     NB     VSS
    MNHD  PCAS   NB     VSS
    MA7   A1O    NBF    VSS
    MSN   SU     NBF    VSS
    MA5   TA1    NBF    VSS
    MPS   XS     SUM    VDD
    MPO   XO     SUM    VDD
}

# A2 pair ABBA between dummies of its own, A2 tail, CTAT cascode, knee pair,
# knee cascode, A1 pair ABBA
row a2_pair   nfet_01v8_lvt  8     4     {VSS (VSS) VSS | PCD (RCTG) TA2 (VA) PC (VA) TA2 (RCTG) PCD | VSS (VSS) VSS}
row a2_tail   nfet_01v8      4     16    {VSS (VSS) VSS (NB) TA2 (TA2) TA2}
row MHC       pfet_01v8_lvt  8     2     {RCC (PCAS) RCT (PCAS) RCC}
row knee_a    nfet_01v8_lvt  4     4     {VDD (VKT) KA}
row knee_b    nfet_01v8_lvt  4     4     {NAC (VA) KB}
row MNAC      nfet_01v8_lvt  10    2     {NAC (NCAS) SUM (NCAS) NAC}
row a1_pair   nfet_01v8_lvt  7.5   10    {
    TA1 (TA1) TA1 (VB) X1 (VB) TA1 (VA) X1D (VA) TA1
                  (VA) X1D (VA) TA1 (VB) X1 (VB) TA1 (TA1) TA1
}

# CTAT switch and loads, A1 loads and output stage, bias branch of NCAS
row MXPC      pfet_01v8      0.42  0.5   {PC (EN) VDD}
row a2_load   pfet_01v8_lvt  6     12    {VDD (VDD) VDD | PCD (PCD) VDD (PCD) PC | VDD (VDD) VDD}
row a1_load   pfet_01v8_lvt  8     12    {X1D (X1D) X1D (X1D) VDD (X1D) X1 (X1D) VDD (X1D) X1D (X1D) X1D}
row a1_out    pfet_01v8_lvt  8     6     {VDD (VDD) VDD (X1) A1O (X1) VDD (X1) A1O (X1) VDD (X1) A1O (X1) VDD (VDD) VDD}
row MPNC      pfet_01v8_lvt  8     12    {VDD (PG) NCC (PG) VDD}

# PTAT and CTAT mirrors in two equal rows, one finger of each unit in a row.
# Each unit has two fingers, so MPNB, MPK, MPH and MPC have one finger in
# each half of a row, with the drain at the end of a short diffusion, and
# MPB's finger holds the centre between two dummies.
set mirror {
    VDD (VDD) VDD (PG) VAC (PG) VDD (PG) VBC (PG) VDD | NBC (PG) VDD (PG) VKC | VHC (PG) VDD (PC) RCC |
    VDD (VDD) VDD (PC) SBC (SBC) SBC |
    RCC (PC) VDD (PG) VHC | VKC (PG) VDD (PG) NBC | VDD (PG) VBC (PG) VDD (PG) VAC (PG) VDD (VDD) VDD
}
row mirror_a  pfet_01v8_lvt  8     12    $mirror
row mirror_b  pfet_01v8_lvt  8     12    $mirror

# Cascodes of the mirrors in the mirrors' order, and of the output mirror
row cascode   pfet_01v8_lvt  8     2     {
    VAC (PCAS) VA (PCAS) VAC (PCAS) VA (PCAS) VAC | VBC (PCAS) VB (PCAS) VBC (PCAS) VB (PCAS) VBC |
    NBC (PCAS) NB (PCAS) NBC | VKC (PCAS) VKT (PCAS) VKC | VHC (PCAS) VKM (PCAS) VHC |
    SBC (PCAS) SUM | NCC (PCAS) NCAS
}
row out_cascode pfet_01v8_lvt 16   2     {XS (PCAS) SUM (PCAS) XS | XO (PCAS) IBIAS (PCAS) XO (PCAS) IBIAS (PCAS) XO}

# NB sinks. MNA's odd unit is the centre finger of a diffusion of three MNA
# fingers, because in one shared diffusion an odd group can only end a row.
row nb_sink   nfet_01v8      4     16    {
    KA (KA) KA (NB) VSS (NB) NAC (NB) VSS (NB) NB (NB) VSS (NB) NAC (NB) VSS (NB) PCAS (PCAS) PCAS |
    VSS (VSS) VSS (NB) NAC (NB) VSS (NB) NAC (NAC) NAC |
    PCAS (PCAS) PCAS (NB) VSS (NB) NAC (NB) VSS (NB) NB (NB) VSS (NB) NAC (NB) VSS (NB) KA (KA) KA
}

# NBF sinks, output mirror in two equal rows
row nbf_sink  nfet_01v8      4     16    {
    A1O (A1O) A1O (NBF) VSS (NBF) SU (NBF) VSS (NBF) A1O (NBF) VSS (NBF) TA1
                  (NBF) VSS (NBF) A1O (NBF) VSS (NBF) SU (NBF) VSS (NBF) A1O (A1O) A1O
}
set output {
    VDD (VDD) VDD (SUM) XO (SUM) VDD (SUM) XS (SUM) VDD (SUM) XO (SUM) VDD
                  (SUM) XO (SUM) VDD (SUM) XS (SUM) VDD (SUM) XO (SUM) VDD (VDD) VDD
}
row output_a  pfet_01v8_lvt  12    12    $output
row output_b  pfet_01v8_lvt  12    12    $output

# Enable switches, start-up and cascode bias
row MIN       nfet_01v8      0.5   0.15  {ENB (EN) VSS}
row MXNB      nfet_01v8      0.42  0.5   {NB (ENB) VSS}
row MXNBF     nfet_01v8      0.42  0.5   {NBF (ENB) VSS}
row MXVA      nfet_01v8      0.42  1     {VA (ENB) VSS}
row MXVB      nfet_01v8      0.42  1     {VB (ENB) VSS}
row MSD       nfet_01v8      0.42  0.5   {SU (ENB) VSS}
row MSK       nfet_01v8      0.42  2     {PG (SU) VSS}
row MSKC      nfet_01v8      0.42  2     {PCAS (SU) VSS}
row MSF       nfet_01v8      1     0.5   {NBF (SU) NB}
row MNCD      nfet_01v8      0.5   12    {NCAS (NCAS) VSS}
row MIP       pfet_01v8      1     0.15  {ENB (EN) VDD}
row MXPG      pfet_01v8      0.42  0.5   {PG (EN) VDD}
row MXX1      pfet_01v8      0.42  0.5   {X1 (EN) VDD}
row MXS       pfet_01v8      0.42  0.5   {SUM (EN) VDD}
row MSP       pfet_01v8      0.42  20    {SU (ENB) VDD}
row MHD       pfet_01v8_lvt  0.7   4     {PCAS (PCAS) VDD}

# res_high_po 0.69 in straight segments in series: name, length, segments,
# end nets, end of the first net. The kit's model adds a head of about
# 520 Ohm to every segment, so the segments are long (at most 130 um) to keep
# each resistor within 0.9% of its single schematic instance. An odd count
# puts the last net at the other end.
set resistors {
    RZC   300      2   CCZ   RCT   top
    RC    562.75   5   VSS   RCT   bottom
    RZA   200      2   A1Z   A1O   top
    RP    23.89    1   VBQ   VB    bottom
    RF    500      4   NBF   NB    bottom
    RK1   816.11   7   VSS   VKT   bottom
    RK2   451.44   4   VSS   VKM   bottom
    RE    157.76   2   VSS   EH    bottom
    RS    296.17   3   KA    KB    bottom
}

# Loop-break resistors, drawn beside the CTAT pair. RLOOPC lies in series
# with MC1's gate, which every path of the CTAT loop passes, and sits next to
# the CTAT pair so that little wiring couples into RCTG.
set breaks {
    RLOOPC  1      1   RCTG  RCT   bottom
    RLOOPA  4      1   PG    A1O   bottom
}

# MIM units: name, top plate, bottom plate, side, units
set capacitors {
    CC  PC   CCZ  30     1
    CA  A1Z  X1   28.25  3
    CF  NBF  VSS  22.4   4
}

# Spines: net, x. The CTAT loop's nets are nearest the rows.
set spines {
    VDD    1.0
    VSS    2.0
    EN     3.0
    IBIAS  4.0
    ENB    5.0
    SU     6.0
    NBF    7.0
    NB     8.0
    KA     9.0
    EH     10.0
    VKM    11.0
    VBQ    12.0
    VKT    13.0
    SUM    14.0
    TA1    15.0
    XS     16.0
    XO     17.0
    NCC    18.0
    NCAS   19.0
    NAC    20.0
    VAC    21.0
    VBC    22.0
    NBC    23.0
    VKC    24.0
    VHC    25.0
    SBC    26.0
    PCAS   27.0
    A1O    28.0
    X1     29.0
    VA     30.0
    VB     31.0
    PG     32.0
    PCD    33.0
    RCC    34.0
    PC     35.0
}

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
foreach {name length count first last start} $resistors {
    set longest [expr {max($longest, $length / $count)}]
}
set above [channel_under pairs [res_top $longest $y] {
    PCD PC VSS RCTG RCT CCZ RCC PCAS VDD PG A1O A1Z TA2 KA VKT NAC KB VA NCAS SUM VB TA1 X1 X1D NB
}]
set x [res_row 0.69 $longest $x0 $y {{VSS VSS}} {} VSS res]
foreach {name length count first last start} $resistors {
    lassign [series $count $first $last $start] segments jumpers
    set x [res_row 0.69 [expr {$length / $count}] [expr {$x + 1.0}] $y $segments $jumpers VSS res pairs]
}
set x [res_row 0.69 $longest [expr {$x + 1.0}] $y {{VSS VSS}} {} VSS res]
set y $above

# CTAT pair, its loop break, Miller capacitor and cascode, A1's loop break
# and Miller capacitor, A1 pair ABBA and loads, A2's tail, knee pair, knee
# cascode. A1's loads sit beside its pair, so X1D needs no spine.
# The CTAT loop's nets are kept short, next to the resistors and at the left
# of each row, because their wiring capacitance at RCT sets the second pole
# of that loop.
set high $y
set x $x0
foreach part {a2_pair RLOOPC CC MHC RLOOPA CA a1_pair a1_load a2_tail knee_a knee_b MNAC} {
    if {[info exists rows($part)]} {
        set bulk [expr {[string match pfet* [lindex $rows($part) 0]] ? "VDD" : "VSS"}]
        set x [expr {[mos_row $part $x $y $bulk pairs] + 2}]
    }
    foreach {name top bottom side count} $capacitors {
        if {$name eq $part} {
            set x [cap_row $side $side [expr {$x + 1}] [expr {$y + 1.5}] $count $top $bottom pairs]
            set high [expr {max($high, [cap_top $side [expr {$y + 1.5}]])}]
        }
    }
    foreach {name length count first last start} $breaks {
        if {$name eq $part} {
            lassign [series $count $first $last $start] segments jumpers
            set l [expr {$length / $count}]
            set x [expr {[res_row 0.69 $l $x $y $segments $jumpers VSS pairs] + 1.0}]
            set high [expr {max($high, [res_top $l $y])}]
        }
    }
}
set y [expr {max($high, [row_top {a2_pair MHC a1_pair a1_load a2_tail knee_a knee_b MNAC} $y])}]

# CTAT switch, CTAT loads, first mirror row, A1 output stage
set y [channel_under mirrors $y {PC PCD VDD RCC SBC EN PG VAC VBC NBC VKC VHC X1 A1O}]
set x [mos_row MXPC $x0 $y VDD mirrors]
set x [mos_row a2_load [expr {$x + 2}] $y VDD mirrors]
set mirror_x [expr {$x + 4}]
set x [mos_row mirror_a $mirror_x $y VDD mirrors]
mos_row a1_out [expr {$x + 2}] $y VDD mirrors
set y [row_top {MXPC a2_load mirror_a a1_out} $y]

# Second mirror row above the first, NCAS branch
set y [channel_under mirrors_b $y {PC VDD RCC SBC PG VAC VBC NBC VKC VHC NCC}]
set x [mos_row mirror_b $mirror_x $y VDD mirrors_b]
mos_row MPNC [expr {$x + 2}] $y VDD mirrors_b
set y [row_top {mirror_b MPNC} $y]
block_centroids mirror {mirror_a mirror_b}

# Mirror cascodes
set y [channel_under cascodes $y {VDD PCAS VAC VA VBC VB NBC NB VKC VKT VHC VKM SBC SUM NCC NCAS}]
mos_row cascode $mirror_x $y VDD cascodes
set y [row_top cascode $y]

# NB sinks
set y [channel_under sinks $y {VSS NAC NB KA PCAS}]
mos_row nb_sink $x0 $y VSS sinks
set y [row_top nb_sink $y]

# NBF sinks, first output row
set y [channel_under filtered $y {VSS A1O SU TA1 NBF VDD SUM XS XO}]
set x [mos_row nbf_sink $x0 $y VSS filtered]
set output_x [expr {$x + 4}]
mos_row output_a $output_x $y VDD filtered
set y [row_top {nbf_sink output_a} $y]

# Output cascodes, second output row above the first
set y [channel_under output $y {VDD SUM XS XO PCAS IBIAS}]
mos_row out_cascode $x0 $y VDD output
mos_row output_b $output_x $y VDD output
set y [row_top {out_cascode output_b} $y]
block_centroids output {output_a output_b}

# Enable switches, start-up and cascode bias, n side
set y [channel_under switches_n $y {VSS ENB EN NB NBF VA VB SU PG PCAS NCAS}]
set x $x0
set switches {MIN MXNB MXNBF MXVA MXVB MSD MSK MSKC MSF MNCD}
foreach name $switches {
    set x [expr {[mos_row $name $x $y VSS switches_n] + 2}]
}
set y [row_top $switches $y]

# Enable switches, start-up and cascode bias, p side
set y [channel_under switches_p $y {VDD ENB EN PG X1 SUM SU PCAS}]
set x $x0
set switches {MIP MXPG MXX1 MXS MSP MHD}
foreach name $switches {
    set x [expr {[mos_row $name $x $y VDD switches_p] + 2}]
}
set y [row_top $switches $y]

# Filter capacitors, kept 1.5 um clear of the channel's metal3 (capm.11)
set y [expr {[channel_under caps $y {VSS NBF}] + 1.5}]
set x $x0
foreach {name top bottom side count} $capacitors {
    if {$name eq "CF"} {
        set x [cap_row $side $side $x $y $count $top $bottom caps]
    }
}

draw_tracks $spines [expr {$x0 - 1.5}] {VDD VSS EN IBIAS}
write_cell bethall_bias

# ----------------------------------------------------------------------------
# bethall_preamp
# ----------------------------------------------------------------------------

new_cell bethall_preamp
set x0 15.0
set groups {}

# Device sizes (um). Transistor rows are unit fingers, so a unit's w is one
# finger's width. The pair's fingers are 25 um wide because every n
# diffusion must lie within 15 um of a p tap (LU.2) and the taps are the
# rings of the rows.
array set size {
    pair_w   25      pair_l   3     pair_fingers 120  pair_rows   4
    tail_w   10      tail_l   3     tail_unit    12   tail_sinks  8   tail_rows  2
    load_l   26.6    load_segs 2
}

# Input switches: name, w, l, copies, columns
set switches_in {
    MSP   10    0.15  4  {INP (VDD) GP}
    MSH   10    0.15  1  {GP (CAL) GN}
    MSN   10    0.15  4  {INN (CAL_B) GN}
}

# Spines: net, x
set spines {
    CAL    1.0
    CAL_B  2.0
    GN     3.0
    GP     4.0
    IBIAS  5.0
    INN    6.0
    INP    7.0
    OUTN   8.0
    OUTP   9.0
    TAIL   10.0
    VDD    11.0
    VSS    12.0
}

# Tail mirror: sinks, diode, sinks in each row, a dummy at each end
set sinks [expr {$size(tail_sinks) / $size(tail_rows) / 2 * $size(tail_unit)}]
set diode [expr {$size(tail_unit) / $size(tail_rows)}]
row tail nfet_01v8 $size(tail_w) $size(tail_l) [concat VSS (VSS) VSS \
    [string repeat "(IBIAS) TAIL (IBIAS) VSS " [expr {$sinks / 2}]] \
    [string repeat "(IBIAS) IBIAS (IBIAS) VSS " [expr {$diode / 2}]] \
    [string repeat "(IBIAS) TAIL (IBIAS) VSS " [expr {$sinks / 2}]] (VSS) VSS]
set y [channel_under tail_0 0 {VSS TAIL IBIAS}]
for {set r 0} {$r < $size(tail_rows)} {incr r} {
    if {$r > 0} { set y [channel_under tail_$r $y {VSS TAIL IBIAS}] }
    mos_row tail $x0 $y VSS tail_$r
    set y [row_top tail $y]
}

# Input pair, rows alternate M1 M2 and M2 M1 about the centre. The track
# order is mirrored with the rows, because each output's track lies beside
# the other side's gate track and one order for every row coupled 24 fF from
# OUTP to GP against under 1 fF from OUTN to GN.
set pairs [expr {$size(pair_fingers) / $size(pair_rows) / 2}]
for {set r 0} {$r < $size(pair_rows)} {incr r} {
    set straight [expr {$r % 4 == 0 || $r % 4 == 3}]
    lassign [expr {$straight ? {OUTN GP} : {OUTP GN}}] left_drain left_gate
    lassign [expr {$straight ? {OUTP GN} : {OUTN GP}}] right_drain right_gate
    set tracks [expr {$straight ? {TAIL OUTN OUTP GP GN VSS} : {TAIL OUTP OUTN GN GP VSS}}]
    row pair nfet_01v8 $size(pair_w) $size(pair_l) [concat TAIL (TAIL) TAIL \
        [string repeat "($left_gate) $left_drain ($left_gate) TAIL " $pairs] \
        [string repeat "($right_gate) $right_drain ($right_gate) TAIL " $pairs] (TAIL) TAIL]
    set y [channel_under pair_$r $y $tracks]
    mos_row pair $x0 $y VSS pair_$r
    set y [row_top pair $y]
}

# Input switches, each finger a device of its own
set y [channel_under switches $y {INP GP INN GN VDD CAL CAL_B VSS}]
set x $x0
foreach {name w l copies columns} $switches_in {
    row $name nfet_01v8 $w $l $columns
    for {set i 0} {$i < $copies} {incr i} {
        set x [expr {[mos_row $name $x $y VSS switches] + 2}]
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

draw_tracks $spines [expr {$x0 - 1.5}] {VDD VSS INP INN OUTP OUTN IBIAS CAL CAL_B}
write_cell bethall_preamp

quit -noprompt
