# danpi comparator layout

puts "danpi_comparator: generating devices"
load danpi_comparator -silent
box values 0 0 0 0
snap internal
set flip 0

# Set the box in um, mirrored about y = 0 when flip is set
proc area {x1 y1 x2 y2} {
    if {$::flip} {
        set low [expr {-$y2}]
        set y2 [expr {-$y1}]
        set y1 $low
    }
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# Cuts are 0.2 um squares centred on (x, y)
proc via1 {x y} {rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]}
proc via2 {x y} {rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]}

# Poly contact with its poly and Metal1 pads
proc gatecontact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

# Make one kit device cell and return its name
proc devicecell {type w l top bottom} {
    box position 0 0
    magic::gencell sg13g2::sg13_lv_$type scratch w $w l $l nf 1 topc $top botc $bottom \
        viasrc 0 viadrn 0 viagate 0 doports 0
    set name [instance list celldef scratch]
    select cell scratch
    delete
    return $name
}

# Place a device with its diffusion centred on (x, y). The offset is the
# height of the diffusion centre in the upright cell; orient is 0 or h
# (drain on the west or the east), or v or 180 for the same upside down.
proc device {name cell offset x y orient} {
    if {$::flip} {
        set y [expr {-$y}]
        set orient [dict get {0 v h 180 v 0 180 h} $orient]
    }
    if {$orient in {v 180}} {
        set origin [expr {$y + $offset}]
    } else {
        set origin [expr {$y - $offset}]
    }
    box position [format %.3fum $x] [format %.3fum $origin]
    getcell $cell $orient child 0 0
    identify $name
}

# Label a port on metal
proc pin {name layer index x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Device cells (type, w, l, top and bottom gate contacts)
set pair       [devicecell pmos 5 0.3 1 0]
set dummy      [devicecell pmos 5 0.3 1 1]
set tailcell   [devicecell pmos 0.5 1 1 1]
set clockp     [devicecell pmos 1 0.13 1 1]
set clockn     [devicecell nmos 0.5 0.13 0 0]
set clear      [devicecell nmos 0.3 0.13 0 1]
set capacitor  [devicecell pmos 1.5 1 0 1]
set drive      [devicecell nmos 2 1 0 1]
set crossp     [devicecell pmos 1 0.13 0 0]
set crossn     [devicecell nmos 0.5 0.13 0 0]
set precharge  [devicecell pmos 0.3 0.13 1 0]
set pmos06     [devicecell pmos 0.6 0.13 0 0]
set pmos03     [devicecell pmos 0.3 0.13 0 0]
set nmos03     [devicecell nmos 0.3 0.13 0 0]
set bufferdown [devicecell nmos 0.15 0.5 0 0]

# The cell is mirror-symmetric about y = 0, with the IP side (ramp_p,
# latch_p, d) above and the IN side below. This draws the upper half, or the
# lower one with flip set, so that every wire of one side has an exact image.
proc half {side} {
    global clear capacitor drive crossp crossn precharge pmos06 pmos03 nmos03 bufferdown
    set index [expr {$side eq "upper" ? 0 : 1}]

    # Place the second stage and the latch row by row
    foreach {names cell offset x y orient} [list \
        {Mclear_p Mclear_n}       $clear      0.095  13.2 4.05  0 \
        {Mcap_p Mcap_n}           $capacitor  0.095  10.6 4.9   0 \
        {Mdrive_p Mdrive_n}       $drive      0.095  14.7 4.9   h \
        {Mcross_np Mcross_nn}     $crossn     0      16.2 4.15  h \
        {Mbuffer_pn Mbuffer_nn}   $bufferdown 0      18.6 3.975 h \
        {Mset_n Mreset_n}         $nmos03     0      20.1 4.05  h \
        {Mdset_n Mdbreset_n}      $nmos03     0      21.6 4.05  0 \
        {Mdhold_n Mdbhold_n}      $nmos03     0      23.1 4.05  0 \
        {Mcross_pp Mcross_pn}     $crossp     0      16.2 1.2   h \
        {Mprecharge_p Mprecharge_n} $precharge -0.095 17.3 0.85 0 \
        {Mbuffer_pp Mbuffer_np}   $pmos06     0      18.6 1.0   h \
        {Mset_p Mreset_p}         $pmos06     0      20.1 1.0   h \
        {Mdset_p Mdbreset_p}      $pmos03     0      21.6 0.85  h \
        {Mdhold_p Mdbhold_p}      $pmos03     0      23.1 0.85  0 ] {
        device [lindex $names $index] $cell $offset $x $y $orient
    }

    # Draw the wells, the pair's reaching up to the ramp capacitor
    rect nwell 0 0 13.35 3.0
    rect nwell 9.3 0 11.9 5.96
    rect nwell 15.2 0 24.2 2.2

    # Draw the substrate tie and VSSA rail along the outer edge
    rect psd 0.3 6.4 24.1 6.7
    rect psc 0.4 6.47 24.0 6.63
    rect metal1 0 6.3 24.4 6.8

    # Draw the n-well tie and VDDA rail on the axis of the latch
    rect nsd 15.5 0 23.9 0.2
    rect nsc 15.6 0 23.8 0.08
    rect metal1 15.4 0 24.4 0.3

    # Tie the input-pair well on the west and run VDDA over the pair
    rect nsd 0.35 0 0.75 2.5
    rect nsc 0.45 0 0.65 2.4
    rect metal1 0.35 0 0.75 3.25
    rect metal1 0.35 3.05 12.0 3.25
    rect metal1 11.7 0 12.0 3.25

    # Short each dummy to VDDA
    rect metal1 1.13 0 2.07 3.25
    rect metal1 8.13 0 9.07 3.25

    # Run the input line along the gate contacts
    rect metal2 0 2.62 7.45 2.82

    # Collect the pair drains and carry the ramp to the second stage
    rect metal2 3.19 1.1 9.8 1.3
    rect metal2 9.6 1.1 9.8 3.55
    rect metal2 9.6 3.35 14.85 3.55
    rect metal1 12.4 3.97 13.075 4.13
    rect metal1 12.4 3.3 12.7 4.13
    via1 12.55 3.45
    rect metal1 14.5 3.3 14.9 3.76
    via1 14.7 3.45

    # Tie the ramp capacitor's gate to the ramp line and its diffusions to VDDA
    rect metal1 10.45 3.8 10.75 4.06
    via1 10.6 3.93
    rect metal2 10.5 3.35 10.7 4.13
    rect metal1 9.3 5.45 11.42 5.95
    rect metal1 9.3 3.05 9.56 5.95

    # Drive the tail and clear gates from clkb
    rect metal1 13.2 0 13.5 3.76
    via1 13.35 1.0
    rect metal2 10.85 0.9 13.5 1.1
    rect metal1 10.85 0.39 11.15 1.15
    via1 11.0 1.0

    # Grow the unused clock gate pad to the Metal1 minimum area
    rect metal1 12.4 0.64 12.8 0.88

    # Join the clock inverter gates
    rect poly 12.45 0.67 14.265 0.87
    rect poly 14.135 0.4 14.265 0.87
    gatecontact 13.9 0.77
    rect poly 13.75 0.62 14.265 0.92

    # Take clk over the second stage to the spine. The clock wires must stay
    # clear of the cross-coupled latch wires: 0.05 fF more clk coupling on one
    # latch node moved the offset by 0.4 mV.
    via1 13.9 0.77
    rect metal2 13.8 0.62 14.0 1.37
    via2 13.9 0.77
    rect metal3 13.8 0.62 14.0 4.95
    via2 13.9 4.8
    rect metal2 13.75 4.7 19.55 4.9
    via2 19.4 4.8
    rect metal3 19.3 0 19.5 6.8

    # Tie the clock inverter source to both VSSA rails
    rect metal1 14.325 0 14.585 0.75
    via1 14.455 0.6
    rect metal2 14.355 0.4 14.555 1.15
    via2 14.455 0.6
    rect metal3 14.355 0.45 14.555 6.7
    rect metal2 14.355 6.0 14.555 6.75
    via2 14.455 6.55
    via1 14.455 6.55

    # Add a VSSA strap as far east of the latch_p wire as the strap above is
    # west of the latch_n wire, so that both latch nodes see the same load
    rect metal3 17.7 0.45 17.9 6.7
    rect metal2 17.7 6.0 17.9 6.75
    via2 17.8 6.55
    via1 17.8 6.55

    # Tie sources to the rails
    foreach x {13.455 14.01 18.13 19.845 23.355} {
        rect metal1 [expr {$x - 0.13}] 4.0 [expr {$x + 0.13}] 6.4
    }
    foreach x {15.945 17.555 18.345 19.845 21.345 23.355} {
        rect metal1 [expr {$x - 0.13}] 0.2 [expr {$x + 0.13}] 0.8
    }

    # Join the drive drain to the latch source
    rect metal1 15.26 3.97 16.075 4.33

    # Draw the gate lines with their contacts
    rect poly 16.135 1.8 16.265 3.8
    rect poly 18.535 1.4 18.665 3.8
    rect poly 20.035 1.4 20.165 3.8
    rect poly 21.535 1.1 21.665 3.8
    rect poly 23.035 1.1 23.165 3.8
    foreach {contact line} {15.8 16.2 18.2 18.6 19.7 20.1 21.2 21.6 23.5 23.1} {
        gatecontact $contact 2.6
        if {$contact < $line} {
            rect poly $contact 2.5 $line 2.7
        } else {
            rect poly $line 2.5 $contact 2.7
        }
    }

    # Wire the latch node to the precharge device and the buffer
    rect metal1 16.325 0.77 16.585 4.33
    rect metal1 16.325 0.77 17.175 0.93
    rect metal1 16.325 2.5 18.1 2.7

    # Take clk to the precharge gate
    rect metal1 17.15 1.14 17.45 1.45
    via1 17.3 1.27
    rect metal2 17.15 1.17 19.55 1.37
    via2 19.4 1.27

    # Wire the buffer and the set inverter
    rect metal1 18.725 1.0 19.2 1.23
    rect metal1 18.94 1.0 19.2 4.055
    rect metal1 18.94 2.5 19.6 2.7
    rect metal1 20.225 0.77 20.485 4.13
    rect metal1 20.225 2.5 21.1 2.7

    # Wire the output NAND and take d to the east edge
    rect metal1 21.725 0.77 22.975 0.93
    rect metal1 22.22 0.77 22.48 3.36
    rect metal1 21.215 3.07 22.48 3.33
    rect metal1 21.215 3.07 21.475 4.13
    rect metal1 21.725 3.97 22.975 4.13
    via1 22.35 2.0
    rect metal2 22.2 1.9 24.4 2.1
}

puts "danpi_comparator: drawing the halves"
half upper
set flip 1
half lower
set flip 0

puts "danpi_comparator: drawing the input pair and the axis"

# Place the input pair as dummy, A, B, B, A, dummy. Each drain faces a
# drain of the other side and each source a source or a dummy, so that both
# ramps see the same neighbours.
device Mdummy_w $dummy 0 1.6 0 0
device Mpair_p1 $pair -0.095 3.0 0 h
device Mpair_n1 $pair -0.095 4.4 0 v
device Mpair_n2 $pair -0.095 5.8 0 180
device Mpair_p2 $pair -0.095 7.2 0 0
device Mdummy_e $dummy 0 8.6 0 0

# Tie the pair gates to IP above and IN below
foreach {x y} {3.0 2.72 7.2 2.72 4.4 -2.72 5.8 -2.72} {
    rect metal1 [expr {$x - 0.23}] [expr {$y - 0.105}] [expr {$x + 0.23}] [expr {$y + 0.105}]
    via1 $x $y
}

# Tie the pair drains to the ramp lines
foreach {x y} {3.34 1.2 6.86 1.2 4.06 -1.2 6.14 -1.2} {
    via1 $x $y
}

# Tie the pair sources to the tail device
rect metal2 2.51 -0.15 10.45 0.15
foreach x {2.66 4.74 5.46 7.54 10.31} {
    via1 $x 0
}

# Place the tail device and the clock inverter on the axis
device Mtail $tailcell 0 11.0 0 0
device Mclk_p $clockp 0 12.6 0 h
device Mclk_n $clockn 0 14.2 0 0

# Join the clock inverter drains
rect metal1 12.725 -0.15 14.075 0.15

# Feed VDDA from the pair well to the latch rail
rect metal1 11.56 -0.18 12.475 0.18
via1 11.9 0
rect metal2 11.7 -0.15 15.7 0.15
via1 15.6 0

# Cross-couple the latch
via1 16.455 3.2
rect metal2 16.355 2.85 16.555 3.6
via2 16.455 3.2
rect metal3 16.355 -2.75 16.555 3.35
via2 16.455 -2.6
rect metal2 15.65 -2.7 16.605 -2.5
via1 15.8 -2.6
via1 16.455 -3.2
rect metal2 15.65 -3.3 16.605 -3.1
via2 15.8 -3.2
rect metal3 15.7 -3.35 15.9 2.75
via2 15.8 2.6
rect metal2 15.7 2.4 15.9 3.15
via1 15.8 2.6

# Cross-couple the output latch
via1 22.35 3.2
rect metal2 22.25 2.85 22.45 3.6
via2 22.35 3.2
rect metal3 22.25 -2.75 22.45 3.35
via2 22.35 -2.6
rect metal2 22.2 -2.7 23.65 -2.5
via1 23.5 -2.6
via1 22.35 -3.2
rect metal2 22.2 -3.3 23.65 -3.1
via2 23.5 -3.2
rect metal3 23.4 -3.35 23.6 2.75
via2 23.5 2.6
rect metal2 23.4 2.4 23.6 3.15
via1 23.5 2.6

puts "danpi_comparator: labelling the ports"
pin IP metal2 1 0 2.62 0.3 2.82
pin IN metal2 2 0 -2.82 0.3 -2.62
pin clk metal3 3 19.3 -6.8 19.5 -6.6
pin d metal2 4 24.1 1.9 24.4 2.1
pin db metal2 5 24.1 -2.1 24.4 -1.9
pin VDDA metal1 6 24.0 -0.3 24.4 0.3
pin VSSA metal1 7 0 6.3 24.4 6.8
pin VSSA metal1 7 0 -6.8 24.4 -6.3

select top cell
puts "danpi_comparator: checking with magic drc"
drc check
drc catchup
puts "danpi_comparator: [drc list count total] magic drc errors"
puts "danpi_comparator: writing danpi_comparator.gds"
gds write danpi_comparator.gds
quit -noprompt
