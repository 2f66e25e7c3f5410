# GEOMETRY (um)
set gap 0.3                 ;# diffusion to diffusion between devices
set line_pitch 0.45         ;# channel lines on Metal3
set wire 0.22               ;# Metal2 stubs, Metal3 lines, Metal4 columns
set column_pitch 0.5
set half [expr {$wire / 2.0}]

proc snap {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc port_label {name layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    port make
}

# DEVICE
# One finger with its gate across y. The row's direction puts the source and drain pads
# on one side of the diffusion and the gate pad on the other, and each pad takes a Via1
# for a Metal2 stub into the channel on its side. Every stub is kept as
# {net x y channel}.
proc device {type w l x0 base direction flip nets channels} {
    global stubs
    lassign $nets drain gate source
    lassign $channels gate_channel sd_channel
    if {$type eq "p"} { set diffusion pdiff; set contact pdc } else { set diffusion ndiff; set contact ndc }
    set d $direction

    rect $diffusion $x0 $base [expr {$x0 + 0.74 + $l}] [expr {$base + $d * $w}]

    set left [expr {$x0 + 0.15}]
    set right [expr {$x0 + 0.59 + $l}]
    if {$flip} { set terminals [list $drain $left $source $right] } else { set terminals [list $source $left $drain $right] }
    foreach {net x} $terminals {
        rect $contact [expr {$x - 0.08}] [expr {$base + $d * 0.07}] [expr {$x + 0.08}] [expr {$base + $d * ($w - 0.07)}]
        rect m1 [expr {$x - 0.08}] [expr {$base - $d * 0.35}] [expr {$x + 0.08}] [expr {$base + $d * ($w - 0.02)}]
        rect m1 [expr {$x - 0.15}] [expr {$base - $d * 0.35}] [expr {$x + 0.15}] [expr {$base - $d * 0.05}]
        set y [expr {$base - $d * 0.2}]
        square via1 $x $y 0.22
        lappend stubs [list $net $x $y $sd_channel]
    }

    set x [expr {$x0 + 0.37 + $l / 2.0}]
    set half [expr {max($l / 2.0, 0.15)}]
    rect poly [expr {$x0 + 0.37}] [expr {$base - $d * 0.18}] [expr {$x0 + 0.37 + $l}] [expr {$base + $d * ($w + 0.2)}]
    rect poly [expr {$x - $half}] [expr {$base + $d * ($w + 0.2)}] [expr {$x + $half}] [expr {$base + $d * ($w + 0.5)}]
    set y [expr {$base + $d * ($w + 0.35)}]
    square pc $x $y 0.16
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    square via1 $x $y 0.22
    lappend stubs [list $gate $x $y $gate_channel]
}

# NETLIST
# Each row lists its mirrored pairs from the axis outward as {left right w l drain gate
# source flip}, the right device taking the mirrored nets, then the devices outside the
# mirrored core on the left. The input pair is a common-centroid quad over the two PMOS
# rows, with a dummy finger at each end.
set mirror {fp fn fn fp gp gn gn gp op on on op sp sn sn sp xa xb xb xa OUTP OUTN OUTN OUTP INP INN INN INP}
proc mirrored {nets} {
    global mirror
    set result {}
    foreach net $nets { lappend result [expr {[dict exists $mirror $net] ? [dict get $mirror $net] : $net}] }
    return $result
}

set rows {
    upper p 1 {upper_gate upper_sd} {
        {XMIP_a XMIN_a 2.5 0.25 fp INP t1 1}
        {XDUM_a XDUM_b 2.5 0.25 VDDA VDDA VDDA 0}
        {XMLPP XMLPN 0.5 0.2 op on VDDA 0}
        {XMPRP XMPRN 0.3 1.0 op CLK VDDA 0}
    } {
        {XMT 0.5 0.5 t1 tailb VDDA 0}
        {XMRDP 1.0 0.13 rst CLK VDDA 0}
        {XMTDP 0.3 0.13 tailb CLK VDDA 0}
    }
    lower p -1 {lower_gate lower_sd} {
        {XMIN_b XMIP_b 2.5 0.25 fn INN t1 1}
        {XDUM_c XDUM_d 2.5 0.25 VDDA VDDA VDDA 0}
        {XMBPP XMBNP 0.3 0.13 sp on VDDA 0}
        {XMSP1 XMRP1 0.6 0.13 xa sp VDDA 0}
        {XMSP2 XMRP2 0.6 0.13 OUTN OUTP xa 1}
    } {}
    nmos n -1 {nmos_gate nmos_sd} {
        {XMRFP XMRFN 0.3 1.0 fp rst VSS 1}
        {XMNP XMNN 1.0 0.5 gp fp VSS 0}
        {XMLNP XMLNN 1.0 0.2 op on gp 1}
        {XMBPN XMBNN 0.5 0.13 sp on VSS 0}
        {XMSN1 XMRN1 0.3 0.13 OUTN sp VSS 0}
        {XMSN2 XMRN2 0.3 0.13 OUTN OUTP VSS 1}
    } {
        {XMRDN 0.3 0.13 rst CLK VSS 0}
        {XMTDN 1.5 0.13 tailb CLK VSS 0}
    }
}

# ROW EXTENTS
# Devices are placed from the axis outward, so the mirrored core is symmetric about x = 0.
foreach {row type direction channels pairs outside} $rows {
    set cursor [expr {$gap / 2.0}]
    set tallest 0
    set placed($row) {}
    foreach pair $pairs {
        lassign $pair left right w l drain gate source flip
        set width [expr {0.74 + $l}]
        lappend placed($row) [list $type $w $l [expr {-$cursor - $width}] $flip [list $drain $gate $source]]
        lappend placed($row) [list $type $w $l $cursor [expr {1 - $flip}] [mirrored [list $drain $gate $source]]]
        set cursor [expr {$cursor + $width + $gap}]
        set tallest [expr {max($tallest, $w)}]
    }
    set right_end [expr {$cursor - $gap}]
    foreach entry $outside {
        lassign $entry name w l drain gate source flip
        set width [expr {0.74 + $l}]
        lappend placed($row) [list $type $w $l [expr {-$cursor - $width}] $flip [list $drain $gate $source]]
        set cursor [expr {$cursor + $width + $gap}]
        set tallest [expr {max($tallest, $w)}]
    }
    set extent($row) [list [expr {-($cursor - $gap)}] $right_end]
    set height($row) $tallest
}

# CHANNEL NETS
# A first pass with a dummy base collects the stubs of every channel, which sets the
# tracks. Drawing goes to a scratch cell that is thrown away.
cellname create scratch
load scratch
box values 0 0 0 0
set instance [magic::gencell_create cap_cmim sg13g2 {w 4 l 4}]
set capacitor [instance list celldef $instance]
set stubs {}
foreach {row type direction channels pairs outside} $rows {
    foreach entry $placed($row) {
        lassign $entry type w l x0 flip pins
        device $type $w $l $x0 0 $direction $flip $pins $channels
    }
}
foreach stub $stubs {
    lassign $stub net x y channel
    lappend span($channel,$net) $x
}

# COLUMNS
# Metal4 columns join a net's lines across channels. The core's own nets sit just
# outside the rows, the left half's on the left and their mirrors on the right, the clock
# nets further out on the driver side. The inputs come down on each side of the axis,
# with the tail node between them.
lassign $extent(upper) upper_left upper_right
lassign $extent(lower) lower_left lower_right
set left_edge [expr {min($upper_left, $lower_left, [lindex $extent(nmos) 0]) - 1.4}]
set columns {}
set index 0
foreach net {op fp OUTN sp VDDA rst tailb CLK} {
    set x [expr {$left_edge - $index * $column_pitch}]
    lappend columns [list $net $x]
    if {[dict exists $mirror $net] || $net eq "VDDA"} {
        lappend columns [list [lindex [mirrored $net] 0] [expr {-$x}]]
    }
    incr index
}
set fp_x [expr {$left_edge - $column_pitch}]
set vss_x [expr {$fp_x + 1.5}]
lappend columns [list VSS $vss_x] [list VSS [expr {-$vss_x}]]
lappend columns [list INP -0.5] [list INN 0.5] [list t1 0]

foreach column $columns {
    lassign $column net x
    foreach channel {upper_gate upper_sd lower_sd lower_gate nmos_sd nmos_gate} {
        if {[info exists span($channel,$net)]} { lappend span($channel,$net) $x }
    }
}

# TRACKS
# The two nets of a mirrored pair share one track where they do not overlap, so every
# neighbour couples to both alike. Pairs that cross the axis take two tracks between
# supply shields. The clock and tail nets lie next to a supply, never next to a pair.
proc apart {channel first second} {
    global span
    set a [lsort -real $span($channel,$first)]
    set b [lsort -real $span($channel,$second)]
    return [expr {[lindex $a end] + 0.6 < [lindex $b 0] || [lindex $b end] + 0.6 < [lindex $a 0]}]
}

set switching {CLK tailb rst t1}
set net_pairs {{INP INN} {fp fn} {sp sn} {xa xb} {gp gn} {OUTN OUTP} {op on}}
foreach {channel supply other} {upper_gate VDDA VSS upper_sd VDDA VSS lower_sd VDDA VSS
                                lower_gate VDDA VSS nmos_sd VSS VDDA nmos_gate VSS VDDA} {
    set list {}
    foreach net $switching { if {[info exists span($channel,$net)]} { lappend list $net } }
    lappend list $supply
    set crossing {}
    foreach pair $net_pairs {
        lassign $pair first second
        if {![info exists span($channel,$first)]} continue
        if {[apart $channel $first $second]} { lappend list $pair } else { lappend crossing $first $second }
    }
    set shield $other
    foreach {first second} $crossing {
        lappend list $shield $first $second
        set shield [expr {$shield eq "VDDA" ? "VSS" : "VDDA"}]
    }
    lappend list $shield
    set tracks($channel) $list
}

# VERTICAL STACK
# From the top: upper gate channel, well tap, upper PMOS row, its source-drain channel,
# the lower row's source-drain channel, lower PMOS row, well tap, its gate channel, then
# the NMOS source-drain channel, NMOS row, substrate tap and NMOS gate channel.
proc lines {channel first step} {
    global tracks line_y line_pitch
    set y $first
    foreach track $tracks($channel) {
        foreach net $track { lappend line_y($channel,$net) $y }
        set y [expr {$y + $step * $line_pitch}]
    }
    return [expr {$y - $step * $line_pitch}]
}

set last [lines upper_gate 0 -1]
set tap_y(upper) [expr {$last - 0.5 - 0.15}]
set base(upper) [expr {$tap_y(upper) - 0.15 - $height(upper) - 0.8}]
set last [lines upper_sd [expr {$base(upper) - 0.8}] -1]
set last [lines lower_sd [expr {$last - $line_pitch}] -1]
set base(lower) [expr {$last - 0.8}]
set tap_y(lower) [expr {$base(lower) - $height(lower) - 0.95}]
set last [lines lower_gate [expr {$tap_y(lower) - 0.65}] -1]
set last [lines nmos_sd [expr {$last - 0.6}] -1]
set base(nmos) [expr {$last - 0.8}]
set tap_y(nmos) [expr {$base(nmos) - $height(nmos) - 0.95}]
set bottom_line [lines nmos_gate [expr {$tap_y(nmos) - 0.65}] -1]

# DEVICES
cellname create two_stage_comparator
load two_stage_comparator
set stubs {}
foreach {row type direction channels pairs outside} $rows {
    foreach entry $placed($row) {
        lassign $entry type w l x0 flip pins
        device $type $w $l $x0 $base($row) $direction $flip $pins $channels
    }
}

# WELL TAPS
# A tap strip runs along the gate side of each row and reaches its supply line in the
# gate channel at both ends, clear of the gate stubs.
foreach {row tap contact net channel} {upper ntap ntapc VDDA upper_gate lower ntap ntapc VDDA lower_gate nmos ptap ptapc VSS nmos_gate} {
    lassign $extent($row) x1 x2
    set x1 [expr {$x1 - 0.6}]
    set x2 [expr {$x2 + 0.6}]
    set y $tap_y($row)
    rect $tap $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect $contact [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    rect m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    foreach x [list [expr {$x1 + 0.2}] [expr {$x2 - 0.2}]] {
        square via1 $x $y 0.22
        lappend stubs [list $net $x $y $channel]
    }
}

# One n-well holds both PMOS rows and their taps
rect nwell [expr {min($upper_left, $lower_left) - 1.0}] [expr {$tap_y(lower) - 0.55}] \
    [expr {max($upper_right, $lower_right) + 1.0}] [expr {$tap_y(upper) + 0.55}]

# STUBS
foreach stub $stubs {
    lassign $stub net x y channel
    set target [lindex $line_y($channel,$net) 0]
    set direction [expr {$target > $y ? 1 : -1}]
    rect m2 [expr {$x - $half}] [expr {$y - $direction * 0.16}] [expr {$x + $half}] [expr {$target + $direction * 0.16}]
    square via2 $x $target $wire
    lappend reach($channel,$net) $x
}

# CAPACITORS
# Each integrating capacitor sits above the rows with its bottom plate on the VSS column
# and its top plate taken over TopMetal1 and TopVia1 down to the column of its node.
set cap_y [expr {0.8 + 2.6 + 0.45}]
set cell_top [expr {$cap_y + 2.6}]
foreach {name side} {xcfp -1 xcfn 1} {
    set node_x [expr {-$side * $fp_x}]
    set x [expr {$node_x - $side * 3.6}]
    box values [snap [expr {$x - 2.6}]]um [snap [expr {$cap_y - 2.6}]]um [snap [expr {$x - 2.6}]]um [snap [expr {$cap_y - 2.6}]]um
    getcell $capacitor
    identify $name
    rect m6 $x [expr {$cap_y - 0.82}] [expr {$node_x + $side * 0.82}] [expr {$cap_y + 0.82}]
    rect m5 [expr {$node_x - 0.5}] [expr {$cap_y - 0.5}] [expr {$node_x + 0.5}] [expr {$cap_y + 0.5}]
    square via5 $node_x $cap_y 0.62
    square via4 $node_x $cap_y $wire
    square via4 [expr {-$side * $vss_x}] $cap_y $wire
}
set top_reach(fp) $cap_y
set top_reach(fn) $cap_y
set top_reach(VSS) $cap_y
set top_reach(INP) $cell_top
set top_reach(INN) $cell_top

# LINES AND COLUMNS
foreach column $columns {
    lassign $column net x
    set ys {}
    foreach channel [array names tracks] {
        if {![info exists line_y($channel,$net)]} continue
        lappend reach($channel,$net) $x
        foreach y $line_y($channel,$net) {
            lappend ys $y
            square via3 $x $y $wire
        }
    }
    if {[info exists top_reach($net)]} { lappend ys $top_reach($net) }
    set ys [lsort -real $ys]
    rect m4 [expr {$x - $half}] [expr {[lindex $ys 0] - 0.16}] [expr {$x + $half}] [expr {[lindex $ys end] + 0.16}]
    set column_top($net) [list $x [lindex $ys end]]
}
foreach key [array names reach] {
    lassign [split $key ,] channel net
    set xs [lsort -real $reach($key)]
    set x1 [expr {[lindex $xs 0] - 0.2}]
    set x2 [expr {max([lindex $xs end] + 0.2, $x1 + 0.7)}]
    foreach y $line_y($channel,$net) { rect m3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] }
}

# PORTS
foreach net {INP INN} {
    set x [lindex $column_top($net) 0]
    port_label $net m4 [expr {$x - $half}] [expr {$cell_top - 0.5}] [expr {$x + $half}] $cell_top
}
foreach net {CLK OUTP OUTN VDDA} {
    lassign $column_top($net) x y
    port_label $net m4 [expr {$x - $half}] [expr {$y - 0.3}] [expr {$x + $half}] [expr {$y + 0.16}]
}
set y [lindex $line_y(nmos_gate,VSS) 0]
port_label VSS m3 [expr {$vss_x - 0.3}] [expr {$y - $half}] [expr {$vss_x + 0.3}] [expr {$y + $half}]

# OUTPUT
select top cell
cellname delete scratch
puts "two_stage_comparator: bbox [box values]"
gds write two_stage_comparator.gds
puts "two_stage_comparator written"
quit -noprompt
