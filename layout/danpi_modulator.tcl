# danpi modulator layout

# The clock generator sits below the core on the core's own x origin, so its
# phase and select outputs face the core's control pins across the channel.
# The core's outline and the x of its control pins are read from its layout.
set channel 2.0
set control_names {ph1 ph1d ph1db ph2 selhi selhib sello sellob join joinb rst}

proc rect {layer x1 y1 x2 y2} {
    set xa [format %.3f [expr {min($x1, $x2)}]]
    set xb [format %.3f [expr {max($x1, $x2)}]]
    set ya [format %.3f [expr {min($y1, $y2)}]]
    set yb [format %.3f [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc pin {name layer index x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Via cut area with both metals around it
proc vias {cut x1 y1 x2 y2} {
    set level [string index $cut end]
    rect metal$level [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect metal[expr {$level + 1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect $cut $x1 $y1 $x2 $y2
}

# Label rectangle of one pin of a loaded cell, in um
proc pinbox {name} {
    box values 0 0 0 0
    if {[catch {findlabel $name}]} {
        error "danpi_modulator: no pin $name in [cellname list self]"
    }
    return [box values]
}

puts "danpi_modulator: reading the core and the clock generator"
gds read danpi_core.gds
gds read danpi_clkgen.gds

# Read the core's outline and control pins, which sit on its south edge
load danpi_core
box values 0 0 0 0
snap internal
select top cell
lassign [box values] core_west core_south core_east core_north
foreach name $control_names {
    set b [pinbox $name]
    set control_x($name) [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
}

# Read the clock generator's outline and pins before placing it
load danpi_clkgen
box values 0 0 0 0
snap internal
select top cell
set clkgen_box [box values]
foreach name {clk d rst_int first VDDA VSSA} {
    set clkgen_pin($name) [pinbox $name]
}
foreach name [array names control_x] {
    set b [pinbox $name]
    set x [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
    if {abs($x - $control_x($name)) > 0.001 || abs([lindex $b 3]) > 0.001} {
        error "danpi_modulator: clock generator pin $name at $b, not on x = $control_x($name) at the north edge"
    }
}

load danpi_modulator -silent
box values 0 0 0 0
snap internal

# Place the core at the origin and the generator below the channel
set clkgen_y [expr {$core_south - $channel}]
box position 0um 0um
getcell danpi_core child 0 0
identify xcore
box position 0um ${clkgen_y}um
getcell danpi_clkgen child 0 0
identify xclk

set south [expr {$clkgen_y + [lindex $clkgen_box 1]}]
set cell_west [expr {min($core_west, [lindex $clkgen_box 0])}]
set west [expr {$cell_west - 6.7}]
set east [expr {max($core_east, [lindex $clkgen_box 2]) + 2.0}]
set north $core_north

puts "danpi_modulator: wiring the phases and selects"

# Run each control line straight up across the channel, all of one length,
# so that the P-side and N-side selects see the same wire
foreach name [array names control_x] {
    set x $control_x($name)
    rect metal2 [expr {$x - 0.18}] [expr {$clkgen_y - 0.3}] [expr {$x + 0.18}] [expr {$core_south + 0.3}]
}

puts "danpi_modulator: wiring d"

# Take d from the comparator's pin down the east channel on Metal3 to the
# generator's d input, and out to the macro's east edge; db goes out only
set d_box $clkgen_pin(d)
set d_y [expr {$clkgen_y + ([lindex $d_box 1] + [lindex $d_box 3]) / 2.0}]
set d_x [expr {$core_east + 1.0}]
rect metal2 [expr {$core_east - 0.3}] 1.9 $east 2.1
vias via2 [expr {$d_x - 0.1}] 1.9 [expr {$d_x + 0.1}] 2.1
rect metal3 [expr {$d_x - 0.2}] $d_y [expr {$d_x + 0.2}] 2.1
vias via2 [expr {$d_x - 0.1}] [expr {$d_y - 0.1}] [expr {$d_x + 0.1}] [expr {$d_y + 0.1}]
rect metal2 [expr {[lindex $d_box 0]}] [expr {$d_y - 0.1}] [expr {$d_x + 0.2}] [expr {$d_y + 0.1}]
rect metal2 [expr {$core_east - 0.3}] -2.1 $east -1.9

puts "danpi_modulator: wiring the supplies"

# VSSA runs on the outer Metal4 strap over a substrate tie, VDDA on the inner
# one. Each cell rail reaches its strap on Metal3. The tie's via stacks sit
# only where VSSA rails arrive, clear of the signal lines that cross the
# straps on Metal2 and Metal3.
set vssa_x1 [expr {$west + 0.3}]
set vssa_x2 [expr {$west + 2.8}]
set vdda_x1 [expr {$west + 3.4}]
set vdda_x2 [expr {$west + 5.9}]
rect metal4 $vssa_x1 $south $vssa_x2 $north
rect metal4 $vdda_x1 $south $vdda_x2 $north
rect psd [expr {$vssa_x1 + 0.3}] [expr {$south + 0.3}] [expr {$vssa_x2 - 0.3}] [expr {$north - 0.3}]
rect psc [expr {$vssa_x1 + 0.6}] [expr {$south + 0.6}] [expr {$vssa_x2 - 0.6}] [expr {$north - 0.6}]
rect metal1 [expr {$vssa_x1 + 0.3}] [expr {$south + 0.3}] [expr {$vssa_x2 - 0.3}] [expr {$north - 0.3}]

# Rails as (net, y1, y2) in the macro's frame
set rails [list VDDA -71.6 -70.0 VDDA 70.0 71.6 VSSA -73.6 -72.0 VSSA 72.0 73.6]
foreach net {VDDA VSSA} {
    set b $clkgen_pin($net)
    lappend rails $net [expr {$clkgen_y + [lindex $b 1]}] [expr {$clkgen_y + [lindex $b 3]}]
}
foreach {net y1 y2} $rails {
    if {$net eq "VDDA"} {
        rect metal3 $vdda_x1 $y1 [expr {$cell_west + 0.3}] $y2
        rect via3 [expr {$vdda_x1 + 0.3}] [expr {$y1 + 0.2}] [expr {$vdda_x2 - 0.3}] [expr {$y2 - 0.2}]
    } else {
        rect metal3 $vssa_x1 $y1 [expr {$cell_west + 0.3}] $y2
        rect via3 [expr {$vssa_x1 + 0.3}] [expr {$y1 + 0.2}] [expr {$vssa_x2 - 0.3}] [expr {$y2 - 0.2}]
        foreach cut {via1 via2} {
            rect $cut [expr {$vssa_x1 + 0.6}] [expr {$y1 + 0.2}] [expr {$vssa_x2 - 0.6}] [expr {$y2 - 0.2}]
        }
        rect metal2 [expr {$vssa_x1 + 0.3}] $y1 [expr {$vssa_x2 - 0.3}] $y2
    }
}

puts "danpi_modulator: bringing the inputs to the west edge"

# INP and INN continue west on Metal3 under the straps
foreach {name y1 y2} {INP 4.02 4.38 INN -4.38 -4.02} {
    rect metal3 $west $y1 [expr {$core_west + 0.3}] $y2
}

# The generator's inputs continue to the edge on their own level
foreach name {clk rst_int first} {
    set b $clkgen_pin($name)
    set x1 [lindex $b 0]
    set y1 [expr {$clkgen_y + [lindex $b 1]}]
    set y2 [expr {$clkgen_y + [lindex $b 3]}]
    if {abs($x1 - [lindex $clkgen_box 0]) < 0.001} {
        rect metal2 $west $y1 [expr {$x1 + 0.3}] $y2
        set clkgen_edge($name) [list west $y1 $y2]
    } elseif {abs([lindex $b 1] - [lindex $clkgen_box 1]) < 0.001} {
        set clkgen_edge($name) [list south [lindex $b 0] [lindex $b 2]]
    } else {
        error "danpi_modulator: clock generator pin $name at $b is on neither its west nor its south edge"
    }
}

puts "danpi_modulator: labelling the ports"
set index 1
pin INP metal3 $index $west 4.02 [expr {$west + 0.3}] 4.38
incr index
pin INN metal3 $index $west -4.38 [expr {$west + 0.3}] -4.02
incr index
foreach name {clk rst_int first} {
    lassign $clkgen_edge($name) edge a b
    if {$edge eq "west"} {
        pin $name metal2 $index $west $a [expr {$west + 0.3}] $b
    } else {
        pin $name metal2 $index $a $south $b [expr {$south + 0.3}]
    }
    incr index
}
pin d metal2 $index [expr {$east - 0.3}] 1.9 $east 2.1
incr index
pin db metal2 $index [expr {$east - 0.3}] -2.1 $east -1.9
incr index
pin VDDA metal4 $index $vdda_x1 [expr {$north - 2.0}] $vdda_x2 $north
incr index
pin VSSA metal4 $index $vssa_x1 [expr {$north - 2.0}] $vssa_x2 $north

# Name the integrator outputs in the macro, where the benches probe them
foreach {name y1 y2} {ip 4.7 5.3 in -5.3 -4.7} {
    rect metal3 128.0 $y1 128.3 $y2
    label $name c metal3
}

# Port directions and uses for the LEF abstract
foreach {name class use} {
    INP input analog INN input analog clk input clock rst_int input signal
    first input signal d output signal db output signal VDDA inout power VSSA inout ground
} {
    box values 0 0 0 0
    findlabel $name
    port class $class
    port use $use
}

select top cell
puts "danpi_modulator: extent [box values]"
puts "danpi_modulator: writing danpi_modulator.lef"
lef write danpi_modulator.lef -hide
puts "danpi_modulator: writing danpi_modulator.gds"
gds write danpi_modulator.gds
quit -noprompt
