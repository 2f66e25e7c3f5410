# GEOMETRY (um)
set pitch 5.4               ;# capacitor slot, both directions
set columns 16
set rows 8
set track_pitch 0.45        ;# bottom-plate tracks on Metal4, ten places a column
set track_width 0.22
set line_pitch 0.45         ;# channel lines on Metal3
set driver_pitch 2.6
set driver_height 4.0
set channel_bottom 4.5
set array_bottom 21.0
set strap 1.64              ;# TopMetal1 straps

proc snap {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell name x y} {
    global half_extent
    set half $half_extent($cell)
    box values [snap [expr {$x - [lindex $half 0]}]]um [snap [expr {$y - [lindex $half 1]}]]um \
        [snap [expr {$x - [lindex $half 0]}]]um [snap [expr {$y - [lindex $half 1]}]]um
    getcell $cell
    identify $name
}

proc port_label {name layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    port make
}

# KIT CAPACITORS
# One generated cell for each size. The kit generator clamps both sides to 2 um unless
# its minimum is lowered, and the rules allow 1.14 um.
cellname create scratch
load scratch
set capacitor_sizes {unit {3.17 3.17} half {3.17 1.56} quarter {1.56 1.56}}
foreach {kind size} $capacitor_sizes {
    box values 0 0 0 0
    set instance [magic::gencell_create cap_cmim sg13g2 \
        [list w [lindex $size 0] l [lindex $size 1] wmin 1.14 lmin 1.14]]
    set capacitor($kind) [instance list celldef $instance]
    set half_extent($capacitor($kind)) [list [expr {[lindex $size 0] / 2.0 + 0.6}] [expr {[lindex $size 1] / 2.0 + 0.6}]]
}

# DRIVER CELL
# Minimum inverter between the VSS and VREF rails. IN is on Metal2 at the bottom edge,
# OUT leaves on Metal2 at the top. Activ is widened around the contacts, since a 0.15 um
# channel cannot hold one. The well is kept over 2.28 um tall, because Magic reads a
# narrower one back as the well of a pnp.
cellname create cdac_driver
load cdac_driver
set half_extent(cdac_driver) {0 0}

foreach {diffusion contact y} {ndiff ndc 1.0 pdiff pdc 2.2} {
    rect $diffusion 0.865 [expr {$y - 0.075}] 1.735 [expr {$y + 0.075}]
    rect $diffusion 0.865 [expr {$y - 0.15}] 1.165 [expr {$y + 0.15}]
    rect $diffusion 1.435 [expr {$y - 0.15}] 1.735 [expr {$y + 0.15}]
    square $contact 1.015 $y 0.16
    square $contact 1.585 $y 0.16
}
rect poly 1.235 0.725 1.365 2.475
rect poly 1.235 1.45 1.70 1.75
square pc 1.55 1.6 0.16

rect ptap 0.3 0.1 2.3 0.4
rect ptapc 0.37 0.17 2.23 0.33
rect nwell 0 1.55 2.6 4.0
rect ntap 0.3 2.8 2.3 3.1
rect ntapc 0.37 2.87 2.23 3.03

rect m1 0 0 2.6 0.5                 ;# VSS rail
rect m1 0 2.7 2.6 3.2               ;# VREF rail
rect m1 1.505 0.4 1.665 1.13        ;# nmos source
rect m1 1.505 2.07 1.665 2.9        ;# pmos source
rect m1 0.935 0.87 1.095 2.33       ;# drains
rect m1 0.885 2.05 1.145 2.35
rect m1 1.40 1.45 1.70 1.75         ;# gate

square via1 1.55 1.6 0.22
rect m2 1.44 0 1.66 1.76            ;# IN
square via1 1.015 2.2 0.22
rect m2 0.905 2.04 1.125 $driver_height   ;# OUT

# PLACEMENT
# Slot (column, row) of the inner array, row 0 nearest the drivers. The centre lies between
# columns 7 and 8 and rows 3 and 4. Every DEM unit takes one slot pair near the centre
# and one far from it, each pair point-symmetric about the centre.
cellname create cdac_side
load cdac_side

proc slot_x {column} { global pitch; return [expr {($column + 1.5) * $pitch}] }
proc slot_y {row} { global pitch array_bottom; return [expr {$array_bottom + ($row + 1.5) * $pitch}] }

set upper {}
for {set row 4} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {$row == 4 && ($column == 7 || $column == 8)} continue
        set distance [expr {pow($column - 7.5, 2) + pow($row - 3.5, 2)}]
        lappend upper [list $distance $column $row]
    }
}
set upper [lsort -real -index 0 $upper]

# Each entry: instance, capacitor kind, bottom-plate net, column, row, offset of the
# capacitor in its slot, and the track place under it.
set cells {}
for {set unit 0} {$unit < 31} {incr unit} {
    set near [lindex $upper $unit]
    set far [lindex $upper [expr {61 - $unit}]]
    foreach {suffix slot mirror} [list a $near 0 b $near 1 c $far 0 d $far 1] {
        set column [lindex $slot 1]
        set row [lindex $slot 2]
        if {$mirror} {
            set column [expr {15 - $column}]
            set row [expr {7 - $row}]
        }
        lappend cells [list cu$unit$suffix unit B$unit $column $row 0 0 [expr {$row + 1}]]
    }
}
lappend cells [list cd3a unit BD3 8 4 0 0 5]
lappend cells [list cd3b unit BD3 7 3 0 0 4]
lappend cells [list cd2 unit BD2 7 4 0 0 5]

# The centre slot holds D1 below D0 and the 1 Cu dummy, each reaching its own track.
# Their Metal5 plates are 2.76 um wide, so they stand 0.24 um apart, the space of wide
# Metal5 lines (rule M5.e), and 0.335 um from the plates of the next slots.
set centre_offset 1.5
set minus_offset [expr {-$centre_offset}]
lappend cells [list cd1 half BD1 8 3 0 $minus_offset 4]
lappend cells [list cd0 quarter BD0 8 3 $minus_offset $centre_offset 0]
lappend cells [list cdummy quarter VSS 8 3 $centre_offset $centre_offset 9]

foreach entry $cells {
    lassign $entry name kind net column row dx dy track
    place $capacitor($kind) x$name [expr {[slot_x $column] + $dx}] [expr {[slot_y $row] + $dy}]
}

# DUMMY RING
set dummies 0
for {set row -1} {$row <= $rows} {incr row} {
    for {set column -1} {$column <= $columns} {incr column} {
        if {$row >= 0 && $row < $rows && $column >= 0 && $column < $columns} continue
        place $capacitor(unit) xdummy$dummies [slot_x $column] [slot_y $row]
        incr dummies
    }
}

# Both plates of the ring go to VSS. Metal5 joins the plates, TopMetal1 the top plates, and
# TopVia1 in the middle of each side ties the two together between capacitors.
set left [slot_x -1]
set right [slot_x $columns]
set bottom [slot_y -1]
set top [slot_y $rows]
set plate 2.185
set half_strap [expr {$strap / 2.0}]
rect m5 [expr {$left - $plate}] [expr {$bottom - $plate}] [expr {$right + $plate}] [expr {$bottom + $plate}]
rect m5 [expr {$left - $plate}] [expr {$top - $plate}] [expr {$right + $plate}] [expr {$top + $plate}]
rect m5 [expr {$left - $plate}] [expr {$bottom - $plate}] [expr {$left + $plate}] [expr {$top + $plate}]
rect m5 [expr {$right - $plate}] [expr {$bottom - $plate}] [expr {$right + $plate}] [expr {$top + $plate}]
rect m6 $left [expr {$bottom - $half_strap}] $right [expr {$bottom + $half_strap}]
rect m6 $left [expr {$top - $half_strap}] $right [expr {$top + $half_strap}]
rect m6 [expr {$left - $half_strap}] $bottom [expr {$left + $half_strap}] $top
rect m6 [expr {$right - $half_strap}] $bottom [expr {$right + $half_strap}] $top
set middle_x [expr {([slot_x 7] + [slot_x 8]) / 2.0}]
set middle_y [expr {([slot_y 3] + [slot_y 4]) / 2.0}]
foreach {x y} [list $middle_x $bottom $middle_x $top $left $middle_y $right $middle_y] {
    square via5 $x $y 0.62
}

# TOP PLATE
# TopMetal1 straps along every row stay inside the inner array, so TOP crosses no
# bottom-plate wire but at the plate edges. The rows are joined on TopMetal2, which also
# takes TOP over the ring to the upper edge. A TopMetal1 spine would lie over the plate
# edges of its own column only and load those units more than the others. The straps run
# on to the plate edge of the end columns, so that end cells see as much strap as the rest.
for {set row 0} {$row < $rows} {incr row} {
    set y [slot_y $row]
    rect m6 [expr {[slot_x 0] - $plate}] [expr {$y - $half_strap}] [expr {[slot_x 15] + $plate}] [expr {$y + $half_strap}]
}
foreach column {3 12} {
    set x [slot_x $column]
    for {set row 0} {$row < $rows} {incr row} { square via6 $x [slot_y $row] 1.9 }
    rect m7 [expr {$x - 1.0}] [expr {[slot_y 0] - 1.0}] [expr {$x + 1.0}] [expr {[slot_y 7] + 1.0}]
}
set exit_x [slot_x 3]
set cell_top [expr {$top + $pitch / 2.0}]
rect m7 [expr {$exit_x - 1.0}] [slot_y 7] [expr {$exit_x + 1.0}] $cell_top
# The TopMetal1 pads of D0 and the dummy are 1.36 um apart, below the 1.64 um notch rule,
# so one piece covers both.
set half_pad 0.82           ;# the quarter cell's pad: 1.56 um MIM and 0.04 um each side
set pad_reach [expr {$centre_offset + $half_pad}]
rect m6 [expr {[slot_x 8] - $pad_reach}] [expr {[slot_y 3] + $centre_offset - $half_pad}] [expr {[slot_x 8] + $pad_reach}] [expr {[slot_y 3] + $pad_reach}]

# DRIVERS
set driver_nets {}
for {set unit 0} {$unit < 31} {incr unit} { lappend driver_nets B$unit U$unit }
lappend driver_nets BD3 D3 BD2 D2 BD1 D1 BD0 D0
set array_width [expr {($columns + 2) * $pitch}]
set first_driver [expr {($array_width - 35 * $driver_pitch) / 2.0}]
set index 0
foreach {net port} $driver_nets {
    set x [expr {$first_driver + $index * $driver_pitch}]
    box values [snap $x]um 0um [snap $x]um 0um
    getcell cdac_driver
    identify xdrv$index
    set output($net) [expr {$x + 1.015}]
    set input($port) [expr {$x + 1.55}]
    incr index
}
rect m1 0 0 $array_width 0.5
rect m1 0 2.7 $array_width 3.2

# CHANNEL
# One Metal3 line a net. Tracks come down on Metal4 and drivers come up on Metal2, so the
# two never share a layer.
set line(VSS) $channel_bottom
set index 1
foreach {net port} $driver_nets {
    set line($net) [expr {$channel_bottom + $index * $line_pitch}]
    incr index
}
set vss_x 1.0
set reach(VSS) [list $vss_x]
foreach {net port} $driver_nets { set reach($net) [list $output($net)] }

# BOTTOM-PLATE TRACKS
set half_track [expr {$track_width / 2.0}]
foreach entry $cells {
    lassign $entry name kind net column row dx dy track
    set x [expr {[slot_x $column] + ($track - 4.5) * $track_pitch}]
    set y [expr {[slot_y $row] + $dy}]
    square via4 $x $y $track_width
    rect m4 [expr {$x - $half_track}] [expr {$line($net) - $half_track - 0.05}] [expr {$x + $half_track}] [expr {$y + $half_track + 0.05}]
    square via3 $x $line($net) $track_width
    lappend reach($net) $x
}

foreach net [array names line] {
    set xs [lsort -real $reach($net)]
    set y $line($net)
    rect m3 [expr {[lindex $xs 0] - 0.2}] [expr {$y - $half_track}] [expr {[lindex $xs end] + 0.2}] [expr {$y + $half_track}]
}
foreach {net port} $driver_nets {
    set x $output($net)
    rect m2 [expr {$x - $half_track}] [expr {$driver_height - 0.1}] [expr {$x + $half_track}] [expr {$line($net) + $half_track + 0.05}]
    square via2 $x $line($net) $track_width
}

# VSS from the rail through the channel line to the ring's Metal5
rect m2 [expr {$vss_x - $half_track}] 0.1 [expr {$vss_x + $half_track}] [expr {$bottom + $half_track + 0.05}]
square via1 $vss_x 0.25 $track_width
square via2 $vss_x $line(VSS) $track_width
rect m3 [expr {$vss_x - 0.2}] [expr {$bottom - 0.2}] [expr {$vss_x + 0.2}] [expr {$bottom + 0.2}]
rect m4 [expr {$vss_x - 0.2}] [expr {$bottom - 0.2}] [expr {$vss_x + 0.2}] [expr {$bottom + 0.2}]
square via2 $vss_x $bottom $track_width
square via3 $vss_x $bottom $track_width
square via4 $vss_x $bottom $track_width

# PORTS
port_label TOP m7 [expr {$exit_x - 1.0}] [expr {$cell_top - 2.0}] [expr {$exit_x + 1.0}] $cell_top
foreach {net port} $driver_nets {
    set x $input($port)
    port_label $port m2 [expr {$x - 0.11}] 0 [expr {$x + 0.11}] 0.3
}
port_label VREF m1 0 2.7 $array_width 3.2
port_label VSS m1 0 0 $array_width 0.5

# OUTPUT
select top cell
puts "cdac_side: [llength $cells] capacitors, $dummies ring dummies, bbox [box values]"
cellname delete scratch
gds write cdac_side.gds
puts "cdac_side written"
quit -noprompt
