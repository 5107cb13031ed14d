# danpi clock generator layout

puts "danpi_clkgen: generating devices"
load danpi_clkgen -silent
box values 0 0 0 0
snap internal

# Device sizes as drawn (type, width, length in um)
array set device {
    ICn  {nmos 0.15 0.13}  ICp  {pmos 0.3 0.13}
    N1n0 {nmos 0.15 0.13}  N1n1 {nmos 0.15 0.13}  N1p0 {pmos 0.6 0.13}  N1p1 {pmos 0.6 0.13}
    I1An {nmos 0.15 0.13}  I1Ap {pmos 0.3 0.13}   I1Bn {nmos 0.6 0.13}  I1Bp {pmos 1.2 0.13}
    I1Cn {nmos 0.3 0.13}   I1Cp {pmos 0.6 0.13}   I1Dn {nmos 0.3 0.13}  I1Dp {pmos 0.6 0.13}
    I1En {nmos 0.3 0.3}    I1Ep {pmos 0.6 0.13}
    D1An {nmos 0.15 1.3}   D1Ap {pmos 0.3 1.3}    D1Bn {nmos 0.15 1.3}  D1Bp {pmos 0.3 1.3}
    N2n0 {nmos 0.15 0.13}  N2n1 {nmos 0.15 0.13}  N2p0 {pmos 0.6 0.13}  N2p1 {pmos 0.6 0.13}
    I2An {nmos 0.15 0.13}  I2Ap {pmos 0.3 0.13}   I2Bn {nmos 0.15 0.3}  I2Bp {pmos 0.6 0.13}
    I2Cn {nmos 0.6 0.13}   I2Cp {pmos 0.3 0.13}   I2Dn {nmos 0.3 0.13}  I2Dp {pmos 0.6 0.13}
    D2An {nmos 0.15 1.3}   D2Ap {pmos 0.3 1.3}    D2Bn {nmos 0.15 1.3}  D2Bp {pmos 0.3 1.3}
    LDin {nmos 0.15 0.13}  LDip {pmos 0.15 0.13}  LDfn {nmos 0.15 0.13} LDfp {pmos 0.15 0.13}
    LDbn {nmos 0.15 0.13}  LDbp {pmos 0.3 0.13}   LDqn {nmos 0.15 0.13} LDqp {pmos 0.3 0.13}
    LFin {nmos 0.15 0.13}  LFip {pmos 0.15 0.13}  LFfn {nmos 0.15 0.13} LFfp {pmos 0.15 0.13}
    LFbn {nmos 0.15 0.13}  LFbp {pmos 0.3 0.13}   LFqn {nmos 0.15 0.13} LFqp {pmos 0.3 0.13}
    LRin {nmos 0.15 0.13}  LRip {pmos 0.15 0.13}  LRfn {nmos 0.15 0.13} LRfp {pmos 0.15 0.13}
    LRbn {nmos 0.15 0.13}  LRbp {pmos 0.3 0.13}   LRqn {nmos 0.15 0.13} LRqp {pmos 0.3 0.13}
    SHn0 {nmos 0.3 0.13}   SHn1 {nmos 0.3 0.13}   SHn2 {nmos 0.3 0.13}
    SHp0 {pmos 0.15 0.13}  SHp1 {pmos 0.15 0.13}  SHp2 {pmos 0.15 0.13}
    SHIn {nmos 0.15 0.13}  SHIp {pmos 0.3 0.13}
    SLn0 {nmos 0.3 0.13}   SLn1 {nmos 0.3 0.13}   SLn2 {nmos 0.3 0.13}
    SLp0 {pmos 0.15 0.13}  SLp1 {pmos 0.15 0.13}  SLp2 {pmos 0.15 0.13}
    SLIn {nmos 0.15 0.13}  SLIp {pmos 0.3 0.13}
    SJn0 {nmos 0.3 0.13}   SJn1 {nmos 0.3 0.13}   SJp0 {pmos 0.15 0.13} SJp1 {pmos 0.15 0.13}
    SJIn {nmos 0.15 0.13}  SJIp {pmos 0.3 0.13}
    RAn00 {nmos 0.3 0.13}  RAn01 {nmos 0.3 0.13}
    RAn10 {nmos 0.3 0.13}  RAn11 {nmos 0.3 0.13}  RAn12 {nmos 0.3 0.13}
    RAp00 {pmos 0.45 0.13} RAp01 {pmos 0.45 0.13}
    RAp10 {pmos 0.45 0.13} RAp11 {pmos 0.45 0.13} RAp12 {pmos 0.45 0.13}
    RIn  {nmos 0.15 0.13}  RIp  {pmos 0.3 0.13}
}

# Two rows face a routing channel between them, each with its P devices on
# the channel side, so that every M2 stub runs from its row into the channel
# and every channel net is one M3 track. Each row holds one phase's NOR and
# first two inverters together with the other phase's last two inverters and
# delay pair. The upper row also holds the clock inverter and the latches,
# the lower row the reset gate and the selects. Outputs rise to the north
# edge on M4 over the upper row.
set west -9.2
set east 42.4
set row1_y -4.3
set track_top -9.3
set track_pitch 0.8

# Room for P and N diffusions in each row, twice the widest driver device,
# so that a resize of the drivers moves no wire
array set room {1,p 2.4 1,n 1.2 2,p 1.2 2,n 1.2}

# Tracks of the channel from north to south. Where stubs of both rows share
# a column, the upper row's track lies north of the lower row's.
array set track {
    first 0 d 0
    rst_int 1 firstlb 1
    ph1 2
    clk 3 rstl 3 dl 3
    ph2 4 dlb 4
    ph1d 5 firstl 5
    ph2d 6
    rst 7 join 7
    selhi 8
    selhib 9
    sello 10
    sellob 11
    joinb 12 ph1db 12
}

# The lower row's VDDA rail keeps the same distance from the last track as
# the upper row's from the first
set row2_y [expr {$track_top - $track_pitch * [tcl::mathfunc::max {*}[dict values [array get track]]] - 0.7 - 3.1}]

# North-edge columns of the outputs, where the core's control pins sit
array set output_x {
    selhi -8.6 sello -6.6 ph1 -4.6 sellob -2.6 ph2 -0.6 rst 1.4
    ph1db 3.4 selhib 5.4 ph1d 7.4 joinb 16.05 join 19.55
}

# Port order of the schematic
set ports {clk d rst_int first ph1 ph1d ph1db ph2 selhi selhib sello sellob join joinb rst VDDA VSSA}

# Gate pads sit this far beside the gate in the compact phase generator
set pad_offset 0.36

# Drawing frame: origin and the signs of the local a (along the row) and u
# (towards the channel) axes
set frame {0 0 1 1}

proc grid {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc at {a u} {
    lassign $::frame ox oy sx sy
    return [list [grid [expr {$ox + $sx * $a}]] [grid [expr {$oy + $sy * $u}]]]
}

# Paint in the frame
proc rect {layer a1 u1 a2 u2} {
    lassign [at $a1 $u1] x1 y1
    lassign [at $a2 $u2] x2 y2
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# Paint in absolute coordinates
proc arect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc hwire {layer u a1 a2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($a1, $a2) - $h}] [expr {$u - $h}] [expr {max($a1, $a2) + $h}] [expr {$u + $h}]
}

proc vwire {layer a u1 u2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$a - $h}] [expr {min($u1, $u2)}] [expr {$a + $h}] [expr {max($u1, $u2)}]
}

# Metal1 lane in the gate band and vertical Metal1
proc lane {u a1 a2} {hwire metal1 $u $a1 $a2 0.22}
proc m1v {a u1 u2} {vwire metal1 $a $u1 $u2 0.16}

# Via1 with its Metal1 and Metal2 landings, long along the stubs
proc via1 {a u} {
    rect metal1 [expr {$a - 0.11}] [expr {$u - 0.15}] [expr {$a + 0.11}] [expr {$u + 0.15}]
    rect metal2 [expr {$a - 0.1}] [expr {$u - 0.15}] [expr {$a + 0.1}] [expr {$u + 0.15}]
    rect via1 [expr {$a - 0.1}] [expr {$u - 0.1}] [expr {$a + 0.1}] [expr {$u + 0.1}]
}

# Every M2 upright is noted as (net, x, y1, y2) and checked against the others
set uprights {}

proc note_upright {net x y1 y2} {
    lappend ::uprights [list $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}

# Join two points of one column on M2
proc m2link {net a u1 u2} {
    via1 $a $u1
    via1 $a $u2
    vwire metal2 $a $u1 $u2 0.2
    lassign [at $a $u1] x y1
    lassign [at $a $u2] x y2
    note_upright $net $x $y1 $y2
}

proc track_y {net} {
    if {![info exists ::track($net)]} {
        error "danpi_clkgen: no track for $net"
    }
    return [expr {$::track_top - $::track_pitch * $::track($net)}]
}

# Take a net from a point of the row to its track
proc stub {net a u} {
    via1 $a $u
    lassign [at $a $u] x y
    set y_track [track_y $net]
    arect metal2 [expr {$x - 0.1}] [expr {min($y, $y_track) - 0.15}] \
        [expr {$x + 0.1}] [expr {max($y, $y_track) + 0.15}]
    arect via2 [expr {$x - 0.1}] [expr {$y_track - 0.1}] [expr {$x + 0.1}] [expr {$y_track + 0.1}]
    note_upright $net $x $y $y_track
    lappend ::reach($net) $x
}

# Make one kit device cell of each size before anything is placed
foreach name [lsort [array names device]] {
    lassign $device($name) type w l
    set key "$type $w $l"
    if {![info exists cellof($key)]} {
        box position 0 0
        magic::gencell sg13g2::sg13_lv_$type scratch w $w l $l nf 1 topc 0 botc 0 \
            viasrc 0 viadrn 0 viagate 0 doports 0
        set cellof($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
}

proc devicecell {type w l} {
    return $::cellof([list $type $w $l])
}

# Distance of a device's source and drain contacts from its gate centre.
# Under 0.3 um of width the kit widens the diffusion at the contacts and
# moves them out.
proc sd {name} {
    lassign $::device($name) type w l
    if {$w < 0.3} {
        return [expr {$l / 2.0 + 0.22}]
    }
    return [expr {$l / 2.0 + 0.19}]
}

proc dev_width {name} {return [lindex $::device($name) 1]}
proc dev_length {name} {return [lindex $::device($name) 2]}

# Place a P device above the gate band and an N device below it, with
# their diffusions on the band edges at u = 1 and u = -1
proc pair {a pname nname} {
    foreach name [list $pname $nname] side {1 -1} kind {p n} {
        set w [dev_width $name]
        if {$w > $::room($::row,$kind)} {
            error "danpi_clkgen: $name is wider than its row allows"
        }
        lassign [at $a [expr {$side * (1.0 + $w / 2.0)}]] x y
        box position ${x}um ${y}um
        getcell [devicecell {*}$::device($name)] child 0 0
        identify $name
    }
    set l [expr {min([dev_length $pname], [dev_length $nname])}]
    if {$l > 1.0} {
        set l 0.4
    }
    rect poly [expr {$a - $l / 2.0}] -1.0 [expr {$a + $l / 2.0}] 1.0
}

# Gate contact at (a, 0), joined by poly to the gate line at a_gate
proc gatepad {a a_gate} {
    rect poly [expr {min($a, $a_gate) - 0.15}] -0.15 [expr {max($a, $a_gate) + 0.15}] 0.15
    rect pc [expr {$a - 0.08}] -0.08 [expr {$a + 0.08}] 0.08
    rect metal1 [expr {$a - 0.13}] -0.18 [expr {$a + 0.13}] 0.18
}

# Contact positions of a device on side -1 (west in the frame) or 1
proc contact_x {name a side} {
    return [expr {$a + $side * [sd $name]}]
}

# Tie a contact to its rail
proc prail {name a side} {
    m1v [contact_x $name $a $side] [expr {1.0 + [dev_width $name] / 2.0}] $::rail_p
}
proc nrail {name a side} {
    m1v [contact_x $name $a $side] [expr {-1.0 - [dev_width $name] / 2.0}] [expr {-$::rail_n}]
}

# Take a contact sideways to a via at a_via on the escape line of its row
proc pescape {name a side a_via} {
    hwire metal1 1.15 [contact_x $name $a $side] $a_via 0.22
    via1 $a_via 1.15
}
proc nescape {name a side a_via} {
    hwire metal1 -1.15 [contact_x $name $a $side] $a_via 0.22
    via1 $a_via -1.15
}

# Join facing contacts of neighbouring devices
proc pbar {name1 a1 name2 a2} {
    hwire metal1 1.15 [contact_x $name1 $a1 1] [contact_x $name2 $a2 -1] 0.2
}
proc nbar {name1 a1 name2 a2} {
    hwire metal1 -1.15 [contact_x $name1 $a1 1] [contact_x $name2 $a2 -1] 0.2
}

# Output of a compact stage: Metal1 from the P drain down through the band
# to the N drain, jogging at the lower lane where the two contacts differ
proc outlink {pname nname a} {
    set xp [contact_x $pname $a 1]
    set xn [contact_x $nname $a 1]
    m1v $xp 1.1 -0.5
    hwire metal1 -0.5 $xp $xn 0.16
    m1v $xn -0.5 -1.1
    return $xp
}

# Inverter of the phase generator: sources on the west, drains joined on
# the east, gate contact on the west or, for long gates, on the gate itself
proc stage {a pname nname} {
    pair $a $pname $nname
    if {[dev_length $pname] > 1.0} {
        set pad $a
    } else {
        set pad [expr {$a - $::pad_offset}]
    }
    gatepad $pad $a
    prail $pname $a -1
    nrail $nname $a -1
    return [list $pad [outlink $pname $nname $a]]
}

# Rails, ties and well of the row in the current frame, from x1 to x2
proc rails {x1 x2} {
    lassign $::frame ox oy sx sy
    set a1 [expr {($x1 - $ox) * $sx}]
    set a2 [expr {($x2 - $ox) * $sx}]
    set p $::rail_p
    set n $::rail_n

    # Draw the VDDA rail over an n-well tie
    rect metal1 $a1 $p $a2 [expr {$p + 0.5}]
    rect nsd [expr {min($a1, $a2) + 0.3}] [expr {$p + 0.1}] [expr {max($a1, $a2) - 0.3}] [expr {$p + 0.4}]
    rect nsc [expr {min($a1, $a2) + 0.4}] [expr {$p + 0.17}] [expr {max($a1, $a2) - 0.4}] [expr {$p + 0.33}]
    rect metal3 $a1 [expr {$p - 0.1}] $a2 [expr {$p + 0.6}]
    rect nwell $a1 0 $a2 [expr {$p + 0.8}]

    # Draw the VSSA rail over a substrate tie
    rect metal1 $a1 [expr {-$n}] $a2 [expr {-$n - 0.5}]
    rect psd [expr {min($a1, $a2) + 0.3}] [expr {-$n - 0.1}] [expr {max($a1, $a2) - 0.3}] [expr {-$n - 0.4}]
    rect psc [expr {min($a1, $a2) + 0.4}] [expr {-$n - 0.17}] [expr {max($a1, $a2) - 0.4}] [expr {-$n - 0.33}]
    rect metal3 $a1 [expr {-$n + 0.1}] $a2 [expr {-$n - 0.6}]
}

# Stack Metal1 to Metal3 on a rail at a
proc railstack {a u} {
    rect metal2 [expr {$a - 0.2}] [expr {$u - 0.2}] [expr {$a + 0.2}] [expr {$u + 0.2}]
    rect via1 [expr {$a - 0.1}] [expr {$u - 0.1}] [expr {$a + 0.1}] [expr {$u + 0.1}]
    rect via2 [expr {$a - 0.1}] [expr {$u - 0.1}] [expr {$a + 0.1}] [expr {$u + 0.1}]
}

proc enter_row {index origin_x sign_x} {
    set ::row $index
    if {$index == 1} {
        set ::frame [list $origin_x $::row1_y $sign_x -1]
    } else {
        set ::frame [list $origin_x $::row2_y $sign_x 1]
    }
    set ::rail_p [expr {1.0 + $::room($index,p) + 0.3}]
    set ::rail_n [expr {1.0 + $::room($index,n) + 0.3}]
}

# One row's part of the phase generator: the second half of the other
# phase's chain (its last two inverters and the long delay pair), the clock
# inverter (upper row only), then this phase's NOR and its first two
# inverters. The long delay pair ends beside the NOR it feeds, so the weak
# delay outputs stay inside the row, and the rows meet only through ph1 and
# ph2, which the output stages drive. The lower row is the upper one turned
# by 180 degrees.
proc half {index} {
    set other [expr {3 - $index}]
    set p N${index}p
    set n N${index}n
    set I I${index}
    set J I${other}
    set D D${other}

    # Take the other phase from the channel through its last two inverters
    lassign [stage 0 ${J}Cp ${J}Cn] pad out
    stub ph$other $pad 0
    lassign [stage 1.2 ${J}Dp ${J}Dn] pad out_d
    lane 0 $out $pad
    stub ph${other}d $out_d 0.5

    # Draw the long delay pair
    lassign [stage 3.0 ${D}Ap ${D}An] pad out
    lane 0 $out_d $pad
    set previous $out
    lassign [stage 5.4 ${D}Bp ${D}Bn] pad out
    lane 0 $previous $pad
    set delay_out [contact_x ${D}Bn 5.4 1]

    # Clock inverter, clk in from the channel, clkb to the NOR
    if {$index == 1} {
        lassign [stage 7.2 ICp ICn] pad out
        stub clk $pad 0
        set clkb_out $out
    }

    # Draw the NOR: P stack in series, N devices in parallel
    set aa 8.4
    set ab 9.6
    pair $aa ${p}0 ${n}0
    pair $ab ${p}1 ${n}1
    set pad_a [expr {$aa - $::pad_offset}]
    set pad_b [expr {$ab + $::pad_offset}]
    gatepad $pad_a $aa
    gatepad $pad_b $ab
    prail ${p}0 $aa -1
    nrail ${n}0 $aa -1
    nrail ${n}1 $ab 1
    pbar ${p}0 $aa ${p}1 $ab
    hwire metal1 -1.1 [contact_x ${n}0 $aa 1] [contact_x ${n}1 $ab -1] 0.3
    if {$index == 1} {
        lane 0 $clkb_out $pad_a
    } else {
        stub clk $pad_a 0
    }

    # Bring the delay output to the NOR's east gate on M2 under the band
    rect metal1 [expr {$delay_out - 0.13}] -1.1 [expr {$delay_out + 0.13}] -0.42
    via1 $delay_out -0.75
    hwire metal2 -0.75 $delay_out $pad_b 0.2
    vwire metal2 $pad_b -0.75 0 0.2
    via1 $pad_b 0

    # Carry the NOR output from the P drain and the N drains over the
    # upper lane to the next gate
    set mid [expr {($aa + $ab) / 2.0}]
    m1v [contact_x ${p}1 $ab 1] 1.1 0.5
    m1v $mid 0.5 -1.1
    lassign [stage 10.9 ${I}Ap ${I}An] pad out_a
    lane 0.5 $mid $pad
    m1v $pad 0.5 0

    # Drive the phase
    lassign [stage 12.1 ${I}Bp ${I}Bn] pad out
    lane 0 $out_a $pad
    stub ph$index $out 0.5
    if {$index == 1} {
        overrow ph1b $out_a 0

        # Take ph1db from ph1 beyond the driver
        lassign [stage 13.3 I1Ep I1En] pad out_e
        lane 0 $out $pad
        stub ph1db $out_e 0.5
    }
}

# Take a net down over the N devices of the row to its own M3 line there,
# away from the channel
set overrow_u -1.7

proc overrow {net a u} {
    via1 $a $u
    vwire metal2 $a $u $::overrow_u 0.2
    rect metal2 [expr {$a - 0.1}] [expr {$::overrow_u - 0.15}] [expr {$a + 0.1}] [expr {$u + 0.15}]
    rect via2 [expr {$a - 0.1}] [expr {$::overrow_u - 0.1}] [expr {$a + 0.1}] [expr {$::overrow_u + 0.1}]
    lassign [at $a $u] x y1
    lassign [at $a $::overrow_u] x y2
    note_upright $net $x $y1 $y2
    lappend ::overrow_reach($net) $x
    set ::overrow_y($net) $y2
}

# Column of the logic rows: gate contact on the gate line, with room for
# vias at 0.42 um (P contacts) and 0.84 um (N contacts) on either side
proc column {a pname nname} {
    pair $a $pname $nname
    gatepad $a $a
}

# Transmission-gate latch, transparent while ph1 is high. Columns: the
# gate pair on ph1 at 0, the pair on ph1b at 2.1, the inverter to lb at
# 4.2, the inverter to l at 6.3.
proc latch {name in l lb} {
    set fp ${name}fp
    set fn ${name}fn
    set ip ${name}ip
    set in_n ${name}in
    column 0 $fp $in_n
    column 2.1 $ip $fn
    column 4.2 ${name}bp ${name}bn
    column 6.3 ${name}qp ${name}qn
    stub ph1 0 0
    overrow ph1b 2.1 0

    # Join the middle node on both sides and take it to the first inverter
    pbar $fp 0 $ip 2.1
    nbar $in_n 0 $fn 2.1
    m2link ${name}_m 1.05 1.15 -1.15
    via1 1.05 0.5
    lane 0.5 1.05 4.2
    m1v 4.2 0.5 0

    # Take the input to both gates from the channel
    nescape $in_n 0 -1 -0.84
    stub $in -0.84 -1.15
    pescape $ip 2.1 1 2.52
    stub $in 2.52 1.15

    # Draw the inverters, the first driving the second on the middle lane
    foreach {a p n output} [list 4.2 ${name}bp ${name}bn $lb 6.3 ${name}qp ${name}qn $l] {
        prail $p $a -1
        nrail $n $a -1
        set a_via [expr {$a + 0.42}]
        pescape $p $a 1 $a_via
        nescape $n $a 1 $a_via
        m2link $output $a_via -1.15 1.15
    }
    via1 4.62 0
    lane 0 4.62 6.3
    stub $l 6.72 1.15
    if {$lb ne ""} {
        stub $lb 4.62 1.15
    }

    # Feed the output back to both gates over the lower lane
    via1 6.72 -0.5
    lane -0.5 -0.42 6.72
    hwire metal1 1.15 [contact_x $fp 0 -1] -0.42 0.22
    m1v -0.42 1.15 -0.5
    m1v [contact_x $fn 2.1 1] -1.1 -0.5
}

# Reference select: a three-input NAND of ph2d, the data and firstlb, then
# an inverter. Columns: ph2d at 0, data at 2.1, firstlb at 4.2, inverter
# at 6.3.
proc selector {name data out_b out} {
    column 0 ${name}p0 ${name}n0
    column 2.1 ${name}p1 ${name}n1
    column 4.2 ${name}p2 ${name}n2
    column 6.3 ${name}Ip ${name}In
    stub ph2d 0 0
    stub $data 2.1 0
    stub firstlb 4.2 0

    # Draw the N stack and the parallel P devices
    prail ${name}p0 0 -1
    nrail ${name}n0 0 -1
    prail ${name}p1 2.1 1
    prail ${name}p2 4.2 -1
    nbar ${name}n0 0 ${name}n1 2.1
    nbar ${name}n1 2.1 ${name}n2 4.2
    pbar ${name}p0 0 ${name}p1 2.1

    # Join the NAND output at the last column and bring in the first two P
    # drains over the upper lane
    pescape ${name}p2 4.2 1 4.62
    nescape ${name}n2 4.2 1 4.62
    m2link $out_b 4.62 -1.15 1.15
    stub $out_b 4.62 1.15
    m1v 1.05 1.15 0.5
    lane 0.5 1.05 4.62
    via1 4.62 0.5

    # Drive the inverter over the lower lane
    via1 4.62 -0.5
    lane -0.5 4.62 6.3
    m1v 6.3 -0.5 0
    prail ${name}Ip 6.3 -1
    nrail ${name}In 6.3 -1
    pescape ${name}Ip 6.3 1 6.72
    nescape ${name}In 6.3 1 6.72
    m2link $out 6.72 -1.15 1.15
    stub $out 6.72 1.15
}

# Idle-share select: a two-input NAND of ph2d and firstl, then an inverter
proc joiner {} {
    column 0 SJp0 SJn0
    column 2.1 SJp1 SJn1
    column 4.2 SJIp SJIn
    stub ph2d 0 0
    stub firstl 2.1 0
    prail SJp0 0 -1
    nrail SJn0 0 -1
    prail SJp1 2.1 1
    nbar SJn0 0 SJn1 2.1
    pbar SJp0 0 SJp1 2.1

    # Take joinb from the N drain into the channel, over the upper lane to
    # the P drains and over the lower lane to the inverter
    nescape SJn1 2.1 1 2.52
    stub joinb 2.52 -1.15
    via1 2.52 0.5
    m1v 1.05 1.15 0.5
    lane 0.5 1.05 2.52
    via1 2.52 -0.5
    lane -0.5 2.52 4.2
    m1v 4.2 -0.5 0
    prail SJIp 4.2 -1
    nrail SJIn 4.2 -1
    pescape SJIp 4.2 1 4.62
    nescape SJIn 4.2 1 4.62
    m2link join 4.62 -1.15 1.15
    stub join 4.62 1.15
}

# Integrator reset gate and its driver. Columns by gate: rstl, ph2, ph1,
# firstl, first, then the inverter to rst. The N devices form one chain of
# two stacks meeting at rstb; the P devices meet at RA_p0 on the upper lane.
proc resetgate {} {
    foreach {a p n net} {0 RAp00 RAn00 rstl 2.1 RAp01 RAn01 ph2 4.2 RAp12 RAn12 ph1
                        6.3 RAp11 RAn11 firstl 8.4 RAp10 RAn10 first} {
        column $a $p $n
        stub $net $a 0
    }
    column 10.5 RIp RIn

    # Draw the N chain
    nrail RAn00 0 -1
    nbar RAn00 0 RAn01 2.1
    nbar RAn01 2.1 RAn12 4.2
    nbar RAn12 4.2 RAn11 6.3
    nbar RAn11 6.3 RAn10 8.4
    nrail RAn10 8.4 1

    # Join the P devices at RA_p0
    prail RAp00 0 -1
    prail RAp01 2.1 1
    pbar RAp00 0 RAp01 2.1
    pbar RAp12 4.2 RAp11 6.3
    pbar RAp11 6.3 RAp10 8.4
    m1v 1.05 1.15 0.5
    m1v [contact_x RAp12 4.2 -1] 1.1 0.5
    m1v 7.35 1.15 0.5
    lane 0.5 1.05 7.35

    # Join rstb from the N chain and the P drains, and drive the inverter
    m1v 3.15 -1.15 -0.5
    lane -0.5 3.15 10.5
    m2link rstb 5.25 -0.5 1.15
    pescape RAp10 8.4 1 8.82
    m2link rstb 8.82 1.15 -0.5
    m1v 10.5 -0.5 0
    prail RIp 10.5 -1
    nrail RIn 10.5 -1
    pescape RIp 10.5 1 10.92
    nescape RIn 10.5 1 10.92
    m2link rst 10.92 -1.15 1.15
    stub rst 10.92 1.15
}

puts "danpi_clkgen: drawing the upper row"
enter_row 1 -7.2 1
half 1
enter_row 1 8.0 1
latch LR rst_int rstl ""
enter_row 1 16.4 1
latch LF first firstl firstlb
enter_row 1 24.8 1
latch LD d dl dlb
set frame {0 0 1 1}
foreach name [array names overrow_reach] {
    set low [expr {[tcl::mathfunc::min {*}$overrow_reach($name)] - 0.15}]
    set high [expr {[tcl::mathfunc::max {*}$overrow_reach($name)] + 0.15}]
    arect metal3 $low [expr {$overrow_y($name) - 0.1}] $high [expr {$overrow_y($name) + 0.1}]
}
enter_row 1 0 1
rails $west $east

puts "danpi_clkgen: drawing the lower row"
enter_row 2 4.9 -1
half 2

# The reset gate sits next to the phase generator, which keeps ph2 short,
# since ph2 falls through a weak NMOS. The P-side and N-side selects are
# mirror images about x = 26.95, with the idle-share select beside them.
enter_row 2 7.0 1
resetgate
enter_row 2 25.9 -1
selector SH dl selhib selhi
enter_row 2 28.0 1
selector SL dlb sellob sello
enter_row 2 36.4 1
joiner
enter_row 2 0 1
rails $west $east
set frame {0 0 1 1}

puts "danpi_clkgen: checking the M2 uprights"
foreach first $uprights {
    lassign $first net1 x1 low1 high1
    foreach second $uprights {
        lassign $second net2 x2 low2 high2
        if {$net1 eq $net2 || abs($x1 - $x2) >= 0.41} {
            continue
        }
        if {$low1 - 0.51 < $high2 && $low2 - 0.51 < $high1} {
            error "danpi_clkgen: M2 of $net1 at $x1 ($low1 to $high1) meets $net2 at $x2 ($low2 to $high2)"
        }
    }
}

puts "danpi_clkgen: drawing the outputs"
foreach name [array names output_x] {
    set x $output_x($name)
    set y [track_y $name]
    lappend reach($name) $x
    arect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    arect metal4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] -0.45
    arect via3 [expr {$x - 0.1}] -0.7 [expr {$x + 0.1}] -0.5
    arect metal3 [expr {$x - 0.2}] -0.8 [expr {$x + 0.2}] -0.4
    arect via2 [expr {$x - 0.1}] -0.7 [expr {$x + 0.1}] -0.5
    arect metal2 [expr {$x - 0.18}] -0.8 [expr {$x + 0.18}] 0
}

puts "danpi_clkgen: drawing the inputs"
foreach name {clk rst_int first} {
    set y [track_y $name]
    set end -8.45
    foreach x $reach($name) {
        if {$x < -8.0} {
            set end $x
        }
    }
    arect metal2 $west [expr {$y - 0.1}] $end [expr {$y + 0.1}]
    if {$end == -8.45} {
        arect via2 -8.85 [expr {$y - 0.1}] -8.65 [expr {$y + 0.1}]
        lappend reach($name) -8.75
    }
}
set y [track_y d]
arect metal2 [expr {$east - 0.75}] [expr {$y - 0.1}] $east [expr {$y + 0.1}]
arect via2 [expr {$east - 0.55}] [expr {$y - 0.1}] [expr {$east - 0.35}] [expr {$y + 0.1}]
lappend reach(d) [expr {$east - 0.45}]

puts "danpi_clkgen: drawing the channel tracks"
set segments {}
foreach name [array names reach] {
    set low [expr {[tcl::mathfunc::min {*}$reach($name)] - 0.15}]
    set high [expr {[tcl::mathfunc::max {*}$reach($name)] + 0.15}]
    if {$high - $low < 0.75} {
        error "danpi_clkgen: track of $name is only [expr {$high - $low}] um long"
    }
    set y [track_y $name]
    arect metal3 $low [expr {$y - 0.1}] $high [expr {$y + 0.1}]
    lappend segments [list $track($name) $low $high $name]
}
foreach first $segments {
    lassign $first index1 low1 high1 name1
    foreach second $segments {
        lassign $second index2 low2 high2 name2
        if {$name1 ne $name2 && $index1 == $index2 && $low1 - 0.21 < $high2 && $low2 - 0.21 < $high1} {
            error "danpi_clkgen: tracks of $name1 and $name2 overlap"
        }
    }
}

puts "danpi_clkgen: joining the rails"

# Stack the rails' Metal1 to their Metal3 where no stub crosses
foreach index {1 2} {
    enter_row $index 0 1
    lassign $frame ox oy
    set u_vdda [expr {$rail_p + 0.25}]
    set u_vssa [expr {-$rail_n - 0.25}]
    set y_vdda [lindex [at 0 $u_vdda] 1]
    for {set x [expr {$west + 0.6}]} {$x < $east - 0.5} {set x [expr {$x + 0.5}]} {
        set free 1
        foreach upright $uprights {
            lassign $upright net xs low high
            if {abs($xs - $x) < 0.62 && $low < $y_vdda + 0.5 && $high > $y_vdda - 0.5} {
                set free 0
            }
        }
        if {$free} {
            railstack $x $u_vdda
            set x [expr {$x + 1.5}]
        }
    }
    for {set x [expr {$west + 0.6}]} {$x < $east - 0.5} {set x [expr {$x + 2.0}]} {
        railstack $x $u_vssa
    }
}
set frame {0 0 1 1}

# Join the two VSSA rails and the two VDDA rails on M4, clear of the
# output risers
set vssa_north [expr {$row1_y + $room(1,n) + 1.3 + 0.25}]
set vssa_south [expr {$row2_y - $room(2,n) - 1.3 - 0.25}]
set vdda_north [expr {$row1_y - $room(1,p) - 1.3 - 0.25}]
set vdda_south [expr {$row2_y + $room(2,p) + 1.3 + 0.25}]
foreach {x y1 y2} [list 10.2 $vssa_south $vssa_north [expr {$east - 0.6}] $vssa_south $vssa_north                        11.6 $vdda_south $vdda_north [expr {$east - 2.0}] $vdda_south $vdda_north] {
    arect metal4 [expr {$x - 0.3}] [expr {$y1 - 0.3}] [expr {$x + 0.3}] [expr {$y2 + 0.3}]
    foreach y [list $y1 $y2] {
        arect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

puts "danpi_clkgen: labelling the ports"

proc pin {name layer x1 y1 x2 y2} {
    arect $layer $x1 $y1 $x2 $y2
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make [expr {[lsearch $::ports $name] + 1}]
}

foreach name {clk rst_int first} {
    set y [track_y $name]
    pin $name metal2 $west [expr {$y - 0.1}] [expr {$west + 0.3}] [expr {$y + 0.1}]
}
set y [track_y d]
pin d metal2 [expr {$east - 0.3}] [expr {$y - 0.1}] $east [expr {$y + 0.1}]
foreach name [array names output_x] {
    set x $output_x($name)
    pin $name metal2 [expr {$x - 0.18}] -0.3 [expr {$x + 0.18}] 0
}
pin VDDA metal3 $west [expr {$vdda_north - 0.35}] [expr {$west + 0.3}] [expr {$vdda_north + 0.35}]
pin VSSA metal3 $west [expr {$vssa_north - 0.35}] [expr {$west + 0.3}] [expr {$vssa_north + 0.35}]

# Name the internal nets that the benches probe
foreach name {ph2d dl firstl rstl} {
    set x [expr {([tcl::mathfunc::min {*}$reach($name)] + [tcl::mathfunc::max {*}$reach($name)]) / 2.0}]
    set y [track_y $name]
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c metal3
}

select top cell
puts "danpi_clkgen: extent [box values]"
puts "danpi_clkgen: checking with magic drc"
drc check
drc catchup
puts "danpi_clkgen: [drc list count total] magic drc errors"
puts "danpi_clkgen: writing danpi_clkgen.gds"
gds write danpi_clkgen.gds
quit -noprompt
