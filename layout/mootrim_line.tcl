drc off
set gds_out build/layout/mootrim_line.gds
load mootrim_line

# DRAWING HELPERS
proc um {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# The 0.085 um enclosure that each metal needs on one axis is given by the
# line that the via sits on, so dir names the line's direction on each metal.
proc via1 {x y {m1dir v} {m2dir h}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$m1dir eq "v"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    } else {
        rect metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    }
    if {$m2dir eq "v"} {
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    } else {
        rect metal2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    }
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
}

# Horizontal substrate or well tap strip with its metal1 rail above it.
proc tap_strip {kind x1 x2 yc} {
    if {$kind eq "p"} {
        set diff psubdiff
        set cont psubdiffcont
    } else {
        set diff nsubdiff
        set cont nsubdiffcont
    }
    rect $diff $x1 [expr {$yc - 0.2}] $x2 [expr {$yc + 0.2}]
    rect $cont [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
    rect locali [expr {$x1 + 0.04}] [expr {$yc - 0.085}] [expr {$x2 - 0.04}] [expr {$yc + 0.085}]
    rect viali [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
}

# Vertical tap strip, used for the range gates' own n-well.
proc tap_column {x y1 y2} {
    rect nsubdiff [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    rect nsubdiffcont [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect locali [expr {$x - 0.085}] [expr {$y1 + 0.04}] [expr {$x + 0.085}] [expr {$y2 - 0.04}]
    rect viali [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    rect metal1 [expr {$x - 0.145}] [expr {$y1 + 0.14}] [expr {$x + 0.145}] [expr {$y2 - 0.14}]
}

set port_order {in out code0 code1 code2 code3 code4 code5 code6 extra range pg ng vdd vddb vss}

proc label_on {name layer x y} {
    global port_order
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    set index [lsearch -exact $port_order $name]
    if {$index >= 0} {
        port make [expr {$index + 1}]
    }
}

# DEVICES
# Each device type is drawn once by the kit's generator and then placed by
# its origin, which the generator puts at the device's centre. Widths are the
# schematic's split into fingers: a unit switch is two fingers (2 x 2.4 um for
# A, 2 x 1.6 um for B) so that it fits under its unit, the starving PMOS is
# 20 x 7.5 um to fill the cell pitch, and the switching NMOS (2 x 3 um) and
# starving NMOS (8 x 2.5 um) keep the NMOS row low.
set devices {
    unit   sky130_fd_pr__cap_mim_m3_1  {w 2 l 2 nx 1 ny 1}
    swa    sky130_fd_pr__nfet_01v8     {w 2.4 l 0.15 nf 1 guard 0 topc 0 botc 1}
    swb    sky130_fd_pr__nfet_01v8     {w 1.6 l 0.15 nf 1 guard 0 topc 0 botc 1}
    ps     sky130_fd_pr__pfet_01v8     {w 7.5 l 0.3 nf 20 guard 0 topc 0 botc 1}
    pi     sky130_fd_pr__pfet_01v8_lvt {w 4 l 0.35 nf 2 guard 0 topc 1 botc 0}
    ni     sky130_fd_pr__nfet_01v8_lvt {w 3 l 0.15 nf 1 guard 0 topc 1 botc 0}
    ns     sky130_fd_pr__nfet_01v8     {w 2.5 l 0.3 nf 8 guard 0 topc 1 botc 0}
    bp1    sky130_fd_pr__pfet_01v8_lvt {w 4 l 0.35 nf 2 guard 0 topc 0 botc 1}
    bp2    sky130_fd_pr__pfet_01v8     {w 4 l 0.15 nf 1 guard 0 topc 0 botc 1}
    bn2    sky130_fd_pr__nfet_01v8     {w 2 l 0.15 nf 1 guard 0 topc 1 botc 0}
    gp1    sky130_fd_pr__pfet_01v8     {w 1 l 0.15 nf 1 guard 0 topc 1 botc 0}
    gp4    sky130_fd_pr__pfet_01v8     {w 4 l 0.15 nf 1 guard 0 topc 1 botc 0}
    gn1    sky130_fd_pr__nfet_01v8     {w 1 l 0.15 nf 1 guard 0 topc 1 botc 0}
    gn2    sky130_fd_pr__nfet_01v8     {w 2 l 0.15 nf 1 guard 0 topc 1 botc 0}
}

foreach {kind gencell params} $devices {
    box 0 0 0 0
    magic::gencell sky130::$gencell first_$kind {*}$params
    set celldef($kind) [instance list celldef first_$kind]
    select cell first_$kind
    delete
}
select clear

proc place {kind name x y} {
    global celldef
    box [um $x] [um $y] [um $x] [um $y]
    getcell $celldef($kind) child 0 0
    identify $name
}

# FLOORPLAN
set tile_width 5.1     ;# capm.11: 1.34 um from a unit's MIM to its neighbour's bottom plate
set cell_pitch [expr {4 * $tile_width}]
set tile_height 3.6
set cell_count 16
set cells_end [expr {$cell_count * $cell_pitch}]
set buffer_x $cells_end
set line_end [expr {$buffer_x + 6.0}]
set gates_x -38.0
set left_end [expr {$gates_x - 2.6}]

set in_y 16.0          ;# cell to cell input run on metal3
set node_bar {15.0 15.5}
set ni_y 16.855        ;# switching NMOS, two fingers
set ns_y 17.585        ;# starving NMOS, pads on the ng line
set ns_x 5.8
set ng_y 18.955
set pg_y 19.505        ;# poly.2 between the two rows of gate pads
set ps_x 11.4
set ps_y [expr {$pg_y + 3.89}]
set pi_y $ps_y
set vdd_rail {27.6 28.3}
set well_top 28.4

# BIT LINES
# Listed from the top of the band down.
set bus_nets {code6 r6 code5 r5 code4 r4 code3 r3 code2 r2 code1 r1 code0 r0 extra rx}
set index 0
foreach net $bus_nets {
    set bus_y($net) [expr {-0.4 - 0.42 * $index}]
    rect metal1 $left_end [expr {$bus_y($net) - 0.13}] $cells_end [expr {$bus_y($net) + 0.13}]
    label_on $net metal1 [expr {$left_end + 0.3}] $bus_y($net)
    incr index
}

# SUPPLY RAILS AND TAPS
set vss_bottom -7.3
rect metal1 $left_end [expr {$vss_bottom - 0.3}] $line_end [expr {$vss_bottom + 0.3}]
tap_strip p [expr {$left_end + 0.2}] [expr {$line_end - 0.2}] $vss_bottom
label_on vss metal1 [expr {$left_end + 0.5}] $vss_bottom

for {set row 0} {$row < 3} {incr row} {
    set top [expr {($row + 1) * $tile_height}]
    rect metal1 -0.8 [expr {$top - 0.3}] $cells_end $top
}
rect metal1 -0.8 14.1 $line_end 14.6
tap_strip p 0.0 $line_end 14.4

rect nwell -0.3 19.2 [expr {$line_end + 0.3}] $well_top
rect metal1 0.0 [lindex $vdd_rail 0] $line_end [lindex $vdd_rail 1]
tap_strip n 0.0 $line_end 27.95
label_on vdd metal1 0.5 27.95

# vss straps joining the row rails, the top rail and the bottom rail
foreach x [list -0.6 [expr {$cells_end - 0.3}]] {
    rect metal2 [expr {$x - 0.1}] [expr {$vss_bottom - 0.3}] [expr {$x + 0.1}] 14.6
    via1 $x $vss_bottom h v
    for {set row 0} {$row < 3} {incr row} {
        via1 $x [expr {($row + 1) * $tile_height - 0.15}] h v
    }
    via1 $x 14.35 h v
}

rect metal1 0.0 [expr {$pg_y - 0.115}] $cells_end [expr {$pg_y + 0.115}]
label_on pg metal1 0.3 $pg_y
rect metal1 0.0 [expr {$ng_y - 0.115}] $cells_end [expr {$ng_y + 0.115}]
label_on ng metal1 0.3 $ng_y

# UNIT ARRAY
# Common centroid in each cell. Tag 6a is a bit-6 A unit, 6b its B twin, l
# the cell's low position.
#
#           col 0  col 1  col 2  col 3
#   row 3   4a     la     6b     6a
#   row 2   5a     5b     6a     6b
#   row 1   6b     6a     5b     5a
#   row 0   6a     6b     lb     4b
#
# Bit 6 A and B and bit 5 A and B are each centred on the array, and 4a/4b
# and la/lb sit point-symmetric about the centre. unit_map holds one list per
# column, from row 0 up.
set unit_map {
    {6a 6b 5a 4a}
    {6b 6a 5b la}
    {lb 5b 6a 6b}
    {4b 5a 6b 6a}
}
set low_bits {3 2 2 3 3 1 1 3 3 2 2 3 3 0 x 3}

proc unit_net {tag low} {
    set bit [string index $tag 0]
    set twin [string index $tag 1]
    if {$bit eq "l"} {
        set bit $low
    }
    if {$bit eq "x"} {
        return [expr {$twin eq "a" ? "extra" : "rx"}]
    }
    return [expr {$twin eq "a" ? "code$bit" : "r$bit"}]
}

# One tile: a MIM unit, its switch as two fingers under the unit's free
# bottom-plate corner, and the gate track down to the bit line.
proc tile {cell col row tag net} {
    global cell_pitch tile_width tile_height bus_y
    set tx [expr {$cell * $cell_pitch + $col * $tile_width}]
    set ty [expr {$row * $tile_height}]
    set mx [expr {$tx + 2.0}]
    set my [expr {$ty + 1.8}]
    set name c${cell}_[string index $tag 0][string index $tag 1]_r${row}

    place unit ${name}_cap $mx $my

    if {[string index $tag 1] eq "a"} {
        set kind swa
        set sw_y [expr {$ty + 1.65}]
        set pad_y [expr {$sw_y - 1.32}]
    } else {
        set kind swb
        set sw_y [expr {$ty + 2.05}]
        set pad_y [expr {$sw_y - 0.92}]
    }
    set left_x [expr {$mx + 0.35}]
    set right_x [expr {$mx + 1.35}]
    place $kind ${name}_swl $left_x $sw_y
    place $kind ${name}_swr $right_x $sw_y

    # drains to the bottom plate
    rect metal1 [expr {$mx + 0.455}] [expr {$ty + 2.6}] [expr {$mx + 1.245}] [expr {$ty + 3.0}]
    via1 [expr {$mx + 0.85}] [expr {$ty + 2.8}] h v
    via2 [expr {$mx + 0.85}] [expr {$ty + 2.8}]

    # sources up to the row's vss rail
    foreach x [list [expr {$mx + 0.13}] [expr {$mx + 1.57}]] {
        rect metal1 [expr {$x - 0.115}] [expr {$ty + 2.9}] [expr {$x + 0.115}] [expr {$ty + 3.45}]
    }

    # gate bar and track to the bit line
    set track_x [expr {$tx + 0.5 + 0.45 * $row}]
    rect metal1 [expr {$track_x - 0.18}] [expr {$pad_y - 0.13}] [expr {$right_x + 0.145}] [expr {$pad_y + 0.13}]
    via1 $track_x $pad_y h v
    rect metal2 [expr {$track_x - 0.1}] [expr {$bus_y($net) - 0.25}] [expr {$track_x + 0.1}] [expr {$pad_y + 0.25}]
    via1 $track_x $bus_y($net) h v
}

# STARVED CELLS
proc starved_cell {cell low} {
    global cell_pitch tile_width tile_height unit_map
    global ps_x ps_y pi_y ns_x ns_y in_y node_bar vdd_rail
    set x0 [expr {$cell * $cell_pitch}]
    set node n[expr {$cell + 1}]

    for {set col 0} {$col < 4} {incr col} {
        for {set row 0} {$row < 4} {incr row} {
            set tag [lindex $unit_map $col $row]
            tile $cell $col $row $tag [unit_net $tag $low]
        }
        # top plates
        set mx [expr {$x0 + $col * $tile_width + 2.0}]
        rect metal4 [expr {$mx - 0.93}] 1.0 [expr {$mx - 0.53}] [lindex $node_bar 1]
    }
    rect metal4 [expr {$x0 + 1.07}] [lindex $node_bar 0] [expr {$x0 + 3 * $tile_width + 1.47}] [lindex $node_bar 1]

    # devices
    switching_nmos $x0 c${cell}_ni
    place ns c${cell}_ns [expr {$x0 + $ns_x}] $ns_y
    place pi c${cell}_pi [expr {$x0 + 1.5}] $pi_y
    place ps c${cell}_ps [expr {$x0 + $ps_x}] $ps_y

    # starving NMOS: sources down to the vss rail, drains to the switching NMOS
    for {set strip 0} {$strip <= 8} {incr strip} {
        set x [expr {$x0 + $ns_x - 2.36 + 0.59 * $strip}]
        if {$strip % 2 == 0} {
            rect metal1 [expr {$x - 0.115}] 14.4 [expr {$x + 0.115}] [expr {$ns_y - 1.3}]
        } else {
            via1 $x 17.4 v h
        }
    }
    rect metal2 [expr {$x0 + 1.1}] 17.24 [expr {$x0 + $ns_x + 1.95}] 17.56
    via1 [expr {$x0 + 1.28}] 17.4 v h
    via1 [expr {$x0 + 2.72}] 17.4 v h

    # starving PMOS: sources up to the vdd rail, drains to the switching PMOS
    for {set strip 0} {$strip <= 20} {incr strip 2} {
        set x [expr {$x0 + $ps_x - 5.9 + 0.59 * $strip}]
        rect metal1 [expr {$x - 0.115}] [expr {$ps_y + 3.85}] [expr {$x + 0.115}] [expr {[lindex $vdd_rail 0] + 0.1}]
    }
    rect metal2 [expr {$x0 + 0.68}] [expr {$ps_y - 0.16}] [expr {$x0 + $ps_x + 5.49}] [expr {$ps_y + 0.16}]
    for {set strip 1} {$strip < 20} {incr strip 2} {
        via1 [expr {$x0 + $ps_x - 5.9 + 0.59 * $strip}] $ps_y v h
    }
    via1 [expr {$x0 + 0.86}] $ps_y v h
    via1 [expr {$x0 + 2.14}] $ps_y v h

    # cell output: both drains, the top plates and the next cell's input
    via1 [expr {$x0 + 1.72}] 16.6 v h
    via2 [expr {$x0 + 1.72}] 16.6
    via1 [expr {$x0 + 1.5}] [expr {$pi_y + 1.0}] v h
    via2 [expr {$x0 + 1.5}] [expr {$pi_y + 1.0}]
    # capm.11 and capm.2b keep metal3 1.34 um clear of the top row of units
    rect metal3 [expr {$x0 + 1.3}] 15.1 [expr {$x0 + 1.95}] [expr {$pi_y + 1.2}]
    via3 [expr {$x0 + 1.6}] 15.3
    rect metal3 [expr {$x0 + 1.45}] [expr {$in_y - 0.15}] [expr {$x0 + $cell_pitch + 0.44}] [expr {$in_y + 0.15}]
    label_on $node metal3 [expr {$x0 + 1.6}] 18.0

    # cell input: gates of both switching devices
    input_line $x0 [expr {$pi_y + 2.14}] 1.965
}

# Switching NMOS as two fingers of 3 um: drains in the middle, joined below
# the diffusion, sources outside.
proc switching_nmos {x0 name} {
    global ni_y
    place ni ${name}a [expr {$x0 + 1.5}] $ni_y
    place ni ${name}b [expr {$x0 + 2.5}] $ni_y
    foreach x {1.72 2.28} {
        rect metal1 [expr {$x0 + $x - 0.115}] 14.8 [expr {$x0 + $x + 0.115}] 15.3
    }
    rect metal1 [expr {$x0 + 1.605}] 14.8 [expr {$x0 + 2.395}] 15.06
}

# Input column at x0 + 0.25 from the metal3 run up to the PMOS gate bar.
proc input_line {x0 pmos_pad_y pmos_bar_end} {
    global in_y ni_y
    set x [expr {$x0 + 0.25}]
    set nmos_pad_y [expr {$ni_y + 1.62}]
    via2 $x $in_y
    rect metal2 [expr {$x - 0.1}] [expr {$in_y - 0.19}] [expr {$x + 0.1}] [expr {$pmos_pad_y + 0.18}]
    rect metal1 [expr {$x - 0.18}] [expr {$nmos_pad_y - 0.115}] [expr {$x0 + 2.645}] [expr {$nmos_pad_y + 0.115}]
    via1 $x $nmos_pad_y h v
    rect metal1 [expr {$x - 0.18}] [expr {$pmos_pad_y - 0.115}] [expr {$x0 + $pmos_bar_end}] [expr {$pmos_pad_y + 0.115}]
    via1 $x $pmos_pad_y h v
}

for {set cell 0} {$cell < $cell_count} {incr cell} {
    starved_cell $cell [lindex $low_bits $cell]
}

# line input
rect metal3 -2.0 [expr {$in_y - 0.2}] 0.44 [expr {$in_y + 0.2}]
label_on in metal3 -1.8 $in_y

# OUTPUT BUFFER
set x0 $buffer_x
set buffer_p_y [expr {$ps_y + 3.93 - 2.18}]    ;# sources end with the starving PMOS's
switching_nmos $x0 buf_n1
place bp1 buf_p1 [expr {$x0 + 1.5}] $buffer_p_y
place bn2 buf_n2 [expr {$x0 + 4.0}] 16.5
place bp2 buf_p2 [expr {$x0 + 4.0}] $buffer_p_y

input_line $x0 [expr {$buffer_p_y - 2.14}] 1.965

# sources to the rails
foreach x {1.28 2.72 3.78} {
    rect metal1 [expr {$x0 + $x - 0.115}] 14.4 [expr {$x0 + $x + 0.115}] 15.5
}
foreach x {0.86 2.14 3.78} {
    rect metal1 [expr {$x0 + $x - 0.115}] [expr {$ps_y + 3.85}] [expr {$x0 + $x + 0.115}] [expr {[lindex $vdd_rail 0] + 0.1}]
}

# first stage drains (nb)
via1 [expr {$x0 + 1.72}] 16.6 v h
via2 [expr {$x0 + 1.72}] 16.6
via1 [expr {$x0 + 1.5}] [expr {$buffer_p_y + 0.4}] v h
via2 [expr {$x0 + 1.5}] [expr {$buffer_p_y + 0.4}]
rect metal3 [expr {$x0 + 1.3}] 16.4 [expr {$x0 + 1.95}] [expr {$buffer_p_y + 0.6}]
label_on nb metal3 [expr {$x0 + 1.6}] 18.0

# second stage gates
rect metal1 [expr {$x0 + 3.855}] 17.505 [expr {$x0 + 4.145}] [expr {$buffer_p_y - 2.14 + 0.115}]
rect metal3 [expr {$x0 + 1.3}] 19.8 [expr {$x0 + 4.19}] 20.2
via2 [expr {$x0 + 4.0}] 20.0
via1 [expr {$x0 + 4.0}] 20.0 v v

# second stage drains (out)
foreach y [list 16.5 [expr {$buffer_p_y + 0.4}]] {
    via1 [expr {$x0 + 4.22}] $y v h
    rect metal2 [expr {$x0 + 4.04}] [expr {$y - 0.19}] [expr {$x0 + 5.14}] [expr {$y + 0.19}]
    via2 [expr {$x0 + 5.0}] $y
}
rect metal3 [expr {$x0 + 4.81}] 16.3 [expr {$x0 + 5.19}] [expr {$buffer_p_y + 0.6}]
label_on out metal3 [expr {$x0 + 5.0}] 20.0

# RANGE GATES
# Each gate is a NAND and an inverter in a row, PMOS in their own n-well on
# vddb. Local lines run on metal2 above (gates) and below (sources, drains),
# and metal3 drops reach the bit lines. The gates sit in two rows of four,
# and the upper row drops at other offsets to pass the lower row.
set gate_rows {
    4.0  {2.4 7.6} {{code0 r0} {code1 r1} {code2 r2} {code3 r3}}
    13.0 {1.2 6.5} {{code4 r4} {code5 r5} {code6 r6} {extra rx}}
}
set gate_pitch 9.0

proc range_gate {gx gy code out drops} {
    global bus_y
    # lower and upper local lines
    set y_vddb [expr {$gy - 0.5}]
    set y_vss [expr {$gy - 1.0}]
    set y_mid [expr {$gy - 1.5}]
    set y_out [expr {$gy - 2.0}]
    set y_nand [expr {$gy - 2.5}]
    set y_a [expr {$gy + 4.9}]
    set y_b [expr {$gy + 5.4}]
    set y_nand_top [expr {$gy + 5.9}]

    rect nwell [expr {$gx - 0.9}] [expr {$gy - 0.35}] [expr {$gx + 3.8}] [expr {$gy + 4.5}]
    tap_column [expr {$gx - 0.4}] $gy [expr {$gy + 3.5}]
    rect metal1 [expr {$gx - 0.545}] [expr {$y_vddb - 0.18}] [expr {$gx - 0.255}] [expr {$gy + 0.5}]
    via1 [expr {$gx - 0.4}] $y_vddb v h

    # device: kind, x, centre above the strip bottom, pad height, left net, right net, gate net
    set gate_devices {
        gp1 0.6 0.68 1.32 vddb nand a
        gp1 1.8 0.68 1.32 nand vddb b
        gp4 3.0 2.18 4.32 vddb out nand_top
        gn1 4.7 0.655 1.275 nand mid a
        gn1 5.9 0.655 1.275 mid vss b
        gn2 7.1 1.155 2.275 vss out nand_top
    }
    set index 0
    foreach {kind x centre pad left right gate} $gate_devices {
        set cx [expr {$gx + $x}]
        place $kind ${code}_gate_$index $cx [expr {$gy + $centre}]
        set gate_y [set y_$gate]
        rect metal1 [expr {$cx - 0.145}] [expr {$gy + $pad - 0.115}] [expr {$cx + 0.145}] [expr {$gate_y + 0.18}]
        via1 $cx $gate_y v h
        foreach strip [list [expr {$cx - 0.22}] [expr {$cx + 0.22}]] net [list $left $right] {
            set line_y [set y_$net]
            rect metal1 [expr {$strip - 0.115}] [expr {$line_y - 0.18}] [expr {$strip + 0.115}] [expr {$gy + 0.1}]
            via1 $strip $line_y v h
        }
        incr index
    }

    rect metal2 [expr {$gx + 4.3}] [expr {$y_mid - 0.13}] [expr {$gx + 6.1}] [expr {$y_mid + 0.13}]
    rect metal2 [expr {$gx + 3.0}] [expr {$y_out - 0.13}] [expr {$gx + 7.9}] [expr {$y_out + 0.13}]
    rect metal2 [expr {$gx + 0.6}] [expr {$y_nand - 0.13}] [expr {$gx + 8.2}] [expr {$y_nand + 0.13}]
    rect metal2 [expr {$gx + 0.4}] [expr {$y_a - 0.13}] [expr {$gx + 4.9}] [expr {$y_a + 0.13}]
    rect metal2 [expr {$gx + 2.8}] [expr {$y_nand_top - 0.13}] [expr {$gx + 8.2}] [expr {$y_nand_top + 0.13}]

    # NAND output joins its lower and upper lines
    rect metal1 [expr {$gx + 7.87}] [expr {$y_nand - 0.18}] [expr {$gx + 8.13}] [expr {$y_nand_top + 0.18}]
    via1 [expr {$gx + 8.0}] $y_nand v h
    via1 [expr {$gx + 8.0}] $y_nand_top v h

    # drops to the bit lines
    foreach x $drops y [list $y_a $y_out] net [list $code $out] {
        set dx [expr {$gx + $x}]
        via2 $dx $y
        rect metal3 [expr {$dx - 0.19}] [expr {$bus_y($net) - 0.165}] [expr {$dx + 0.19}] [expr {$y + 0.165}]
        via2 $dx $bus_y($net)
        via1 $dx $bus_y($net) h v
    }
}

set gates_end [expr {$gates_x + $gate_pitch * 3 + 8.2}]
foreach {gy drops pairs} $gate_rows {
    set gate 0
    foreach pair $pairs {
        range_gate [expr {$gates_x + $gate_pitch * $gate}] $gy [lindex $pair 0] [lindex $pair 1] $drops
        incr gate
    }

    # shared lines of the row: range, vddb, vss
    rect metal2 [expr {$gates_x - 2.2}] [expr {$gy + 5.4 - 0.13}] $gates_end [expr {$gy + 5.4 + 0.13}]
    via2 [expr {$gates_x - 2.0}] [expr {$gy + 5.4}]
    rect metal2 [expr {$gates_x - 1.5}] [expr {$gy - 0.5 - 0.13}] $gates_end [expr {$gy - 0.5 + 0.13}]
    via2 [expr {$gates_x - 1.3}] [expr {$gy - 0.5}]
    rect metal2 [expr {$gates_x - 0.3}] [expr {$gy - 1.0 - 0.13}] -0.5 [expr {$gy - 1.0 + 0.13}]
}
set low_row [lindex $gate_rows 0]
set high_row [lindex $gate_rows 3]
rect metal3 [expr {$gates_x - 2.19}] [expr {$low_row + 5.4 - 0.165}] [expr {$gates_x - 1.81}] [expr {$high_row + 5.4 + 0.165}]
rect metal3 [expr {$gates_x - 1.49}] [expr {$low_row - 0.5 - 0.165}] [expr {$gates_x - 1.11}] [expr {$high_row - 0.5 + 0.165}]
label_on range metal2 [expr {$gates_x - 1.0}] [expr {$low_row + 5.4}]
label_on vddb metal2 [expr {$gates_x - 0.6}] [expr {$low_row - 0.5}]

# substrate tap under the gates' NMOS (LU.2), tied to the left vss strap
rect metal1 $left_end 0.6 -0.4 1.0
tap_strip p $left_end -0.45 0.8
via1 -0.6 0.8 h v

# OUTPUT
gds write $gds_out
quit -noprompt
