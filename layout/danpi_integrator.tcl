# danpi integrator layout

set cell danpi_integrator

# Rows, tracks and lines of the P half, which the N half mirrors about y = 0.
# The lines sela and selb carry selhib and sello in the P half, sellob and
# selhi in the N half.
set row_y 7.0
array set track {out 1.0 vssr 1.8 vddr 2.6 bot 3.4 in 4.2 VSSA 5.0 VDDA 5.8}
array set line {ph2 8.6 rst 10.2 ph1 11.8 ph1d 13.4 sela 15.0 ph1db 16.6 selb 18.2}
set vssa_spine_x 8.4
set vdda_spine_x 9.4
set riser_top 18.4
set south -74.0
set east 128.0

# Control risers on the west side, thin and 2 um apart, because at a tight
# pitch over their 90 um the rising ph1 glitches the held-low ph2 by a tenth
# of VDDA, and shields between them load the clock generator twice as much.
# The weakly driven ph1d and ph1db come nearest the switches, and ph2 sits
# next to the quiet rst.
set x 7.4
foreach name {ph1d selhib ph1db rst ph2 sellob ph1 sello selhi} {
    set riser_x($name) $x
    set x [expr {$x - 2.0}]
}
set west [expr {$x + 1.4}]

# Cap placement (centres)
set cs_x 24.5
set cs_y 10.215
set cc_x 45.7
set cc_y 11.7
set cf_x 90.85
set cf_y 35.45

proc snap {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# Via landing pad on one metal level, long along that level's wires
proc pad {level x y} {
    switch $level {
        1 { square m1 $x $y 0.36 }
        3 { rect m3 [expr {$x - 0.23}] [expr {$y - 0.18}] [expr {$x + 0.23}] [expr {$y + 0.18}] }
        5 { square m5 $x $y 0.62 }
        6 { square m6 $x $y 1.64 }
        default { rect m$level [expr {$x - 0.18}] [expr {$y - 0.23}] [expr {$x + 0.18}] [expr {$y + 0.23}] }
    }
}

# Stack vias from metal level lo to hi (1 to 6) at one point
proc stack {x y lo hi} {
    for {set level $lo} {$level < $hi} {incr level} {
        if {$level == 5} {
            square via5 $x $y 0.62
        } else {
            square via$level $x $y 0.26
        }
        pad $level $x $y
        pad [expr {$level + 1}] $x $y
    }
}

# Generate one kit device cell and record its pin offsets
proc device_cell {kind args} {
    global pin_offset
    set name [magic::gencell_makecell sg13g2::$kind {*}$args]
    load $name
    foreach pin {D S G C1 C2} {
        if {![catch {findlabel $pin}]} {
            set b [box values]
            set pin_offset($name,$pin) [list [lindex $b 0] [lindex $b 1]]
        }
    }
    return $name
}

proc mos_cell {kind w l} {
    return [device_cell sg13_lv_$kind w $w l $l nf 1 m 1 topc 1 botc 0 guard 0 \
        viasrc 0 viadrn 0 viagate 0]
}

# Place a device at (x, y) in orientation 0, v or 90
proc place {inst name x y orient} {
    global inst_cell inst_at
    box values ${x}um ${y}um ${x}um ${y}um
    if {$orient eq "0"} {
        getcell $name child 0 0
    } else {
        getcell $name $orient child 0 0
    }
    identify $inst
    set inst_cell($inst) $name
    set inst_at($inst) [list $x $y $orient]
}

# Pin position of a placed device in the top cell
proc pin {inst p} {
    global inst_cell inst_at pin_offset
    lassign $inst_at($inst) x y orient
    lassign $pin_offset($inst_cell($inst),$p) px py
    switch $orient {
        0 { return [list [snap [expr {$x + $px}]] [snap [expr {$y + $py}]]] }
        v { return [list [snap [expr {$x + $px}]] [snap [expr {$y - $py}]]] }
        90 { return [list [snap [expr {$x + $py}]] [snap [expr {$y - $px}]]] }
    }
}

# Run an M1 stub from a pin to a metal3 track and note the track's reach
proc to_track {inst p net y} {
    global reach
    lassign [pin $inst $p] x py
    vwire m1 $x $py $y 0.2
    stack $x $y 1 3
    lappend reach($net,$y) $x
}

proc label_port {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Make the device cells
set nmos_min [mos_cell nmos 0.15 0.13]
set nmos_300 [mos_cell nmos 0.3 0.13]
set nmos_400 [mos_cell nmos 0.4 0.13]
set nmos_900 [mos_cell nmos 0.9 0.13]
set nmos_join [mos_cell nmos 0.15 1]
set nmos_keep [mos_cell nmos 0.15 1.2]
set pmos_min [mos_cell pmos 0.15 0.13]
set pmos_input [mos_cell pmos 1.5 0.13]
set nmos_input [mos_cell nmos 1.5 0.13]
set pmos_keep [mos_cell pmos 0.15 0.33]
set pmos_join [mos_cell pmos 0.15 1]
set cap_cs [device_cell cap_cmim w 4.03 l 4.03]
set cap_cc [device_cell cap_cmim w 18.2 l 18.2]
set cap_cf [device_cell cap_cmim w 65.7 l 65.7]

cellname create $cell
load $cell

# Columns of the two halves: P and N names, cell, x, drain and source nets, gate line
set columns [list \
    MIPP MIPN $pmos_input 11.0 in bot ph1db \
    MHP MLN $pmos_min 14.0 bot vddr sela \
    MINP MINN $nmos_input 17.5 in bot ph1d \
    MLP MHN $nmos_min 20.5 bot vssr selb \
    MTP MTN $nmos_400 23.5 VSSA top ph1 \
    MTAP MTAN $nmos_300 25.5 top mid ph2 \
    MTBP MTBN $nmos_300 27.5 mid out ph2 \
    MTMP MTMN $nmos_min 29.5 mid VSSA ph1 \
    MRP MRN $nmos_300 32.5 out VSSA rst]

foreach side {1 -1} {
    if {$side > 0} {set orient 0} else {set orient v}

    foreach {pname nname dev x dnet snet gate} $columns {
        if {$side > 0} {set inst X$pname} else {set inst X$nname}
        place $inst $dev $x [expr {$side * $row_y}] $orient

        # Drain and source to their tracks
        foreach p {D S} net [list $dnet $snet] {
            if {[info exists track($net)]} {
                to_track $inst $p $net [expr {$side * $track($net)}]
            }
        }

        # Gate up to its control line
        lassign [pin $inst G] gx gy
        set ly [expr {$side * $line($gate)}]
        vwire m1 $gx $gy $ly 0.2
        stack $gx $ly 1 3
        lappend gate_reach($side,$gate) $gx
    }

    # Top-plate node between MTP and MTAP, kept to one short wire
    if {$side > 0} {lassign {XMTP XMTAP XMTBP XMTMP} tsw asw bsw msw} \
    else {lassign {XMTN XMTAN XMTBN XMTMN} tsw asw bsw msw}
    lassign [pin $tsw S] x1 ty
    lassign [pin $asw D] x2 ty
    hwire m1 $ty $x1 $x2 0.16
    stack $cs_x $ty 1 6

    # Middle node of the T switch, hopping over the IP/IN stub on metal2
    lassign [pin $asw S] x1 my
    lassign [pin $bsw D] x2 my
    hwire m1 $my $x1 $x2 0.16
    set hop_y [expr {$side * ($row_y - 0.55)}]
    set hop_x [expr {($x1 + $x2) / 2.0}]
    vwire m1 $hop_x $my $hop_y 0.2
    stack $hop_x $hop_y 1 2
    lassign [pin $msw D] x3 my
    vwire m1 $x3 $my $hop_y 0.36
    stack $x3 $hop_y 1 2
    hwire m2 $hop_y $hop_x $x3 0.36

    # Sampling capacitor straight above its top-plate switches
    place [expr {$side > 0 ? "XCSP" : "XCSN"}] $cap_cs $cs_x [expr {$side * $cs_y}] $orient
    vwire m6 $cs_x [expr {$side * 6.9}] [expr {$side * 8.5}] 1.64
    rect m5 22.0 [expr {$side * 3.1}] 22.5 [expr {$side * 7.7}]
    stack 22.25 [expr {$side * $track(bot)}] 3 5
    lappend reach(bot,[expr {$side * $track(bot)}]) 22.25

    # Substrate tie among the switches
    set tie_y [expr {$side * $track(VSSA)}]
    square psd 26.5 $tie_y 0.54
    square psc 26.5 $tie_y 0.16
    stack 26.5 $tie_y 1 3

    # Well tie under the PMOS pair
    set tie_y [expr {$side * $track(VDDA)}]
    square nsd 12.4 $tie_y 0.4
    square nsc 12.4 $tie_y 0.16
    stack 12.4 $tie_y 1 3
    lappend reach(VDDA,$tie_y) 12.4
}

# Devices on the axis, turned so that drain and source face the two halves
place XMKH $pmos_keep 12.5 0 90
place XMJP $pmos_join 15.5 0 90
place XMJN $nmos_join 19.0 0 90
place XMKL $nmos_keep 22.0 0 90
place XMRX $nmos_900 31.0 0 90

# Joining switches between the bottom plates
foreach inst {XMJP XMJN} riser {joinb join} {
    to_track $inst D bot $track(bot)
    to_track $inst S bot [expr {-$track(bot)}]
    lassign [pin $inst G] gx gy
    set rx [expr {$gx + 0.345}]
    hwire m1 0 $gx [expr {$rx + 0.18}] 0.36
    stack $rx 0 1 2
    set riser_x($riser) $rx
}

# Reference rail keepers: VDDA through a PMOS held on, VSSA through an NMOS held on
to_track XMKH D vddr $track(vddr)
to_track XMKH S VDDA [expr {-$track(VDDA)}]
lassign [pin XMKH D] jx jy
vwire m2 $jx [expr {-$track(vddr)}] $track(vddr) 0.36
stack $jx [expr {-$track(vddr)}] 2 3
lappend reach(vddr,[expr {-$track(vddr)}]) $jx
lassign [pin XMKH G] gx gy
set kx [expr {$gx + 0.45}]
hwire m1 0 $gx $kx 0.2
vwire m1 $kx 0.1 [expr {-$track(VSSA)}] 0.2
stack $kx [expr {-$track(VSSA)}] 1 3

to_track XMKL D vssr $track(vssr)
to_track XMKL S VSSA [expr {-$track(VSSA)}]
lassign [pin XMKL D] jx jy
vwire m2 $jx [expr {-$track(vssr)}] $track(vssr) 0.36
stack $jx [expr {-$track(vssr)}] 2 3
lappend reach(vssr,[expr {-$track(vssr)}]) $jx
lassign [pin XMKL G] gx gy
set kx [expr {$gx + 0.45}]
hwire m1 0 $gx $kx 0.2
vwire m1 $kx -0.1 $track(VDDA) 0.2
stack $kx $track(VDDA) 1 3
lappend reach(VDDA,$track(VDDA)) $kx

# Reset switch across IP and IN, gated from the rst line on the axis
to_track XMRX D out $track(out)
to_track XMRX S out [expr {-$track(out)}]
lassign [pin XMRX G] gx gy
set rx [expr {$gx + 0.325}]
hwire m1 0 $gx [expr {$rx + 0.18}] 0.36
stack $rx 0 1 3
hwire m3 0 $riser_x(rst) [expr {$rx + 0.18}] 0.36
stack $riser_x(rst) 0 2 3

# Supply spines
foreach side {1 -1} {
    lappend reach(VSSA,[expr {$side * $track(VSSA)}]) $vssa_spine_x
    lappend reach(VDDA,[expr {$side * $track(VDDA)}]) $vdda_spine_x
    stack $vssa_spine_x [expr {$side * $track(VSSA)}] 3 4
    stack $vdda_spine_x [expr {$side * $track(VDDA)}] 3 4
}

# Rails along both edges, so that the two feedback halves see the same neighbours
vwire m4 $vssa_spine_x -72.8 72.8 0.5
vwire m4 $vdda_spine_x -70.8 70.8 0.5
foreach side {1 -1} {
    stack $vssa_spine_x [expr {$side * 72.8}] 3 4
    stack $vdda_spine_x [expr {$side * 70.8}] 3 4
    rect m3 $west [expr {$side * 70.0}] $east [expr {$side * 71.6}]
    rect m3 $west [expr {$side * 72.0}] $east [expr {$side * 73.6}]
}

# Input tracks reach the west edge
foreach side {1 -1} {
    lappend reach(in,[expr {$side * $track(in)}]) [expr {$west + 0.18}]
}

# Common-mode capacitors, then the feedback pair
place XCCP $cap_cc $cc_x $cc_y 0
place XCCN $cap_cc $cc_x [expr {-$cc_y}] v
place XCF1 $cap_cf $cf_x $cf_y 0
place XCF2 $cap_cf $cf_x [expr {-$cf_y}] v

foreach side {1 -1} {
    # IP/IN up to the common-mode capacitor's top plate
    set ty [expr {$side * $track(out)}]
    set py [expr {$side * 2.6}]
    lappend reach(out,$ty) 34.5
    stack 34.5 $ty 3 4
    vwire m4 34.5 $ty $py 0.46
    stack 34.5 $py 4 6
    rect m6 35.3 [expr {$side * 1.78}] 38.5 [expr {$side * 3.42}]

    # Common-mode capacitor's bottom plate to VSSA
    set vy [expr {$side * $track(VSSA)}]
    lappend reach(VSSA,$vy) 35.6
    stack 35.6 $vy 3 5
    rect m5 35.29 [expr {$vy - 0.31}] 36.1 [expr {$vy + 0.31}]

    # Top plates of the common-mode and feedback capacitors joined
    rect m6 54.4 [expr {$side * 6.0}] 58.4 [expr {$side * 16.0}]

    # East pin, taken from the feedback half's top plate
    set ey [expr {$side * 5.0}]
    rect m6 123.4 [expr {$ey - 0.82}] 126.82 [expr {$ey + 0.82}]
    stack 126.0 $ey 3 6
    rect m3 125.82 [expr {$ey - 0.3}] $east [expr {$ey + 0.3}]
}

# Antiparallel halves crossed over between them: the top plate of each half
# lands on a tab of the other half's bottom plate, on opposite sides of the centre
foreach side {1 -1} x [list [expr {$cf_x - 20.85}] [expr {$cf_x + 20.85}]] {
    set vy [expr {$side * 0.1}]
    rect m5 [expr {$x - 0.5}] [expr {-$side * 2.1}] [expr {$x + 0.5}] [expr {$side * 0.5}]
    square via5 $x $vy 0.62
    rect m6 [expr {$x - 0.82}] [expr {$side * 2.9}] [expr {$x + 0.82}] [expr {-$side * 0.53}]
}

# Metal3 tracks over their reach
foreach key [array names reach] {
    lassign [split $key ,] net y
    set xs $reach($key)
    hwire m3 $y [expr {[::tcl::mathfunc::min {*}$xs] - 0.18}] \
        [expr {[::tcl::mathfunc::max {*}$xs] + 0.18}] 0.36
}

# Control lines from the west risers to the gates
foreach side {1 -1} {
    foreach name [array names line] {
        if {![info exists gate_reach($side,$name)]} continue
        switch $name {
            sela {set riser [expr {$side > 0 ? "selhib" : "sellob"}]}
            selb {set riser [expr {$side > 0 ? "sello" : "selhi"}]}
            default {set riser $name}
        }
        set ly [expr {$side * $line($name)}]
        set rx $riser_x($riser)
        hwire m3 $ly [expr {$rx - 0.18}] [expr {[::tcl::mathfunc::max {*}$gate_reach($side,$name)] + 0.18}] 0.36
        stack $rx $ly 2 3
    }
}

# Risers run from the south edge past both halves
foreach name [array names riser_x] {
    vwire m2 $riser_x($name) $south $riser_top 0.2
}

# N well over every PMOS
rect nwell 9.9 -7.9 16.6 7.9

# Ports in schematic order
label_port INP m3 $west [expr {$track(in) - 0.18}] [expr {$west + 0.3}] [expr {$track(in) + 0.18}] 1
label_port INN m3 $west [expr {-$track(in) - 0.18}] [expr {$west + 0.3}] [expr {-$track(in) + 0.18}] 2
label_port IP m3 [expr {$east - 0.3}] 4.7 $east 5.3 3
label_port IN m3 [expr {$east - 0.3}] -5.3 $east -4.7 4
set index 5
foreach name {ph1 ph1d ph1db ph2 selhi selhib sello sellob join joinb rst} {
    set x $riser_x($name)
    label_port $name m2 [expr {$x - 0.1}] $south [expr {$x + 0.1}] [expr {$south + 0.3}] $index
    incr index
}
label_port VDDA m3 $west -71.6 [expr {$west + 0.3}] -70.0 16
label_port VSSA m3 $west -73.6 [expr {$west + 0.3}] -72.0 17

select top cell
gds write $cell
quit -noprompt
