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

    # A channel narrower than a contact takes a 0.3 um pad at each end, 0.07 um clear of the gate.
    set pad [expr {max($w, 0.3)}]
    if {$w < 0.3} {
        rect $diffusion $x0 $base [expr {$x0 + 0.3}] [expr {$base + $d * $pad}]
        rect $diffusion [expr {$x0 + 0.44 + $l}] $base [expr {$x0 + 0.74 + $l}] [expr {$base + $d * $pad}]
    }

    set left [expr {$x0 + 0.15}]
    set right [expr {$x0 + 0.59 + $l}]
    if {$flip} { set terminals [list $drain $left $source $right] } else { set terminals [list $source $left $drain $right] }
    foreach {net x} $terminals {
        rect $contact [expr {$x - 0.08}] [expr {$base + $d * 0.07}] [expr {$x + 0.08}] [expr {$base + $d * ($pad - 0.07)}]
        rect m1 [expr {$x - 0.08}] [expr {$base - $d * 0.35}] [expr {$x + 0.08}] [expr {$base + $d * ($pad - 0.02)}]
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
        {XMT 0.15 1.5 t1 tailb VDDA 0}
        {XMTDP 0.3 0.13 tailb CLK VDDA 0}
        {XMTDP2 0.3 0.13 tailb doneb VDDA 1}
        {XMRDP 1.0 0.13 rst CLK VDDA 0}
        {XMRDP2 0.3 0.13 rst doneb VDDA 1}
    }
    lower p -1 {lower_gate lower_sd} {
        {XMIN_b XMIP_b 2.5 0.25 fn INN t1 1}
        {XDUM_c XDUM_d 2.5 0.25 VDDA VDDA VDDA 0}
        {XMBPP XMBNP 0.3 0.13 sp on VDDA 0}
        {XMSP1 XMRP1 0.6 0.13 xa sp VDDA 0}
        {XMSP2 XMRP2 0.6 0.13 OUTN OUTP xa 1}
    } {
        {XMDP1 0.3 0.13 dx sp VDDA 0}
        {XMDP2 0.3 0.13 doneb sn dx 1}
    }
    nmos n -1 {nmos_gate nmos_sd} {
        {XMRFP XMRFN 0.15 3.0 fp rst VSS 1}
        {XMNP XMNN 1.0 0.5 gp fp VSS 0}
        {XMLNP XMLNN 1.0 0.2 op on gp 1}
        {XMBPN XMBNN 0.5 0.13 sp on VSS 0}
        {XMSN1 XMRN1 0.3 0.13 OUTN sp VSS 0}
        {XMSN2 XMRN2 0.3 0.13 OUTN OUTP VSS 1}
        {XMDN1 XMDN2 0.3 0.13 doneb sp VSS 1}
    } {
        {XMTDN 0.8 0.13 tailb CLK tx 0}
        {XMTDN2 0.8 0.13 tx doneb VSS 1}
        {XMRDN 0.3 0.13 rst CLK rx 0}
        {XMRDN2 0.3 0.13 rx doneb VSS 1}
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
        set tallest [expr {max($tallest, $w, 0.3)}]
    }
    set right_end [expr {$cursor - $gap}]
    foreach entry $outside {
        lassign $entry name w l drain gate source flip
        set width [expr {0.74 + $l}]
        lappend placed($row) [list $type $w $l [expr {-$cursor - $width}] $flip [list $drain $gate $source]]
        set cursor [expr {$cursor + $width + $gap}]
        set tallest [expr {max($tallest, $w, 0.3)}]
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
foreach {kind side} {integrating 4 latch 2} {
    set instance [magic::gencell_create cap_cmim sg13g2 [list w $side l $side]]
    set capacitor($kind) [instance list celldef $instance]
    set cap_half($kind) [expr {$side / 2.0 + 0.6}]
}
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
# Metal4 columns join a net's lines across channels. Each column stands among its own net's
# stubs, so the lines stay short, and the left half's nets take mirrored columns on the
# right. The supplies' columns stand under the capacitors, whose bottom plates they take.
# The inputs come down on each side of the axis, with the tail node between them.
set cap_x(integrating) [expr {$cap_half(integrating) + 1.0}]
set cap_x(latch) [expr {$cap_x(integrating) + $cap_half(integrating) + 1.8 + $cap_half(latch)}] ;# TopMetal1 spacing 1.64 um
set columns {{INP -0.5} {INN 0.5} {t1 0}}
set taken {-0.5 0.5 0}

proc free {x} {
    global taken column_pitch
    foreach other $taken { if {abs($x - $other) < $column_pitch - 0.001} { return 0 } }
    return 1
}

proc median {values} {
    set sorted [lsort -real $values]
    return [lindex $sorted [expr {[llength $sorted] / 2}]]
}

foreach key [array names span] {
    lassign [split $key ,] channel net
    lappend stub_x($net) {*}$span($key)
    incr channel_count($net)
}

foreach {net x} [list VSS [expr {-$cap_x(integrating)}] VSS [expr {-$cap_x(latch)}] \
                     VDDA [expr {-$cap_x(integrating) - $column_pitch}]] {
    lappend columns [list $net $x] [list $net [expr {-$x}]]
    lappend taken $x [expr {-$x}]
}

foreach net {fp op sp OUTN} {
    set left {}
    foreach x $stub_x($net) { if {$x < 0} { lappend left $x } }
    set x [snap [expr {min([median $left], -1.0)}]]
    while {![free $x] || ![free [expr {-$x}]]} { set x [expr {$x - $column_pitch}] }
    lappend columns [list $net $x] [list [dict get $mirror $net] [expr {-$x}]]
    lappend taken $x [expr {-$x}]
}

foreach net {doneb rst tailb CLK} {
    set x [snap [median $stub_x($net)]]
    set step [expr {-$column_pitch}]
    while {![free $x]} { set x [expr {$x + $step}] }
    lappend columns [list $net $x]
    lappend taken $x
}

foreach net [array names channel_count] {
    if {$channel_count($net) < 2} continue
    set found 0
    foreach column $columns { if {[lindex $column 0] eq $net} { set found 1 } }
    if {!$found} { error "net $net spans channels but has no column" }
}

foreach column $columns {
    lassign $column net x
    foreach channel {upper_gate upper_sd lower_sd lower_gate nmos_sd nmos_gate} {
        if {[info exists span($channel,$net)]} { lappend span($channel,$net) $x }
    }
}

# TRACKS
# The two nets of a mirrored pair share one track where they do not overlap, so every
# neighbour couples to both alike. Pairs that cross the axis take two tracks between
# supply shields. Only the nets that carry the input difference before the decision are
# paired. The logic nets lie next to a supply, never next to a pair, and share tracks
# wherever they do not overlap.
proc bounds {channel nets} {
    global span
    set xs {}
    foreach net $nets { lappend xs {*}$span($channel,$net) }
    set xs [lsort -real $xs]
    return [list [lindex $xs 0] [lindex $xs end]]
}

proc apart {channel first second} {
    lassign [bounds $channel $first] a1 a2
    lassign [bounds $channel $second] b1 b2
    return [expr {$a2 + 0.8 < $b1 || $b2 + 0.8 < $a1}]
}

proc fits {channel track nets} {
    foreach other $track {
        foreach net $nets {
            if {![apart $channel $other $net]} { return 0 }
        }
    }
    return 1
}

proc pack {channel groups} {
    set packed {}
    foreach group $groups {
        set placed 0
        for {set i 0} {$i < [llength $packed]} {incr i} {
            set track [lindex $packed $i]
            if {[fits $channel $track $group]} {
                lset packed $i [concat $track $group]
                set placed 1
                break
            }
        }
        if {!$placed} { lappend packed $group }
    }
    return $packed
}

set switching {CLK tailb rst doneb t1 tx rx dx sp sn xa xb OUTN OUTP}
set net_pairs {{INP INN} {fp fn} {gp gn} {op on}}
foreach {channel supply other} {upper_gate VDDA VSS upper_sd VDDA VSS lower_sd VDDA VSS
                                lower_gate VDDA VSS nmos_sd VSS VDDA nmos_gate VSS VDDA} {
    set singles {}
    foreach net $switching { if {[info exists span($channel,$net)]} { lappend singles [list $net] } }
    set pairs {}
    set crossing {}
    foreach pair $net_pairs {
        lassign $pair first second
        if {![info exists span($channel,$first)]} continue
        if {[apart $channel $first $second]} { lappend pairs $pair } else { lappend crossing $first $second }
    }
    set list [concat [pack $channel $singles] [list $supply] [pack $channel $pairs]]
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
lassign $extent(upper) upper_left upper_right
lassign $extent(lower) lower_left lower_right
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
# The capacitors sit above the rows, each pair mirrored about the axis, with their bottom
# plates on the VSS columns below them. A top plate is taken over TopMetal1 down to a
# TopVia1 below its capacitor, and from there over Metal5 to the column of its node.
set landing(integrating) 0.7
set landing(latch) 2.0
set cap_bottom 2.9
set cell_top 0
foreach column $columns {
    lassign $column net x
    set node_x($net) $x
}
foreach {name net kind side} {xcfp fp integrating -1 xcfn fn integrating 1 xcop op latch -1 xcon on latch 1} {
    set half_size $cap_half($kind)
    set x [expr {$side * $cap_x($kind)}]
    set y [expr {$cap_bottom + $half_size}]
    set low $landing($kind)
    set node $node_x($net)
    box values [snap [expr {$x - $half_size}]]um [snap [expr {$y - $half_size}]]um [snap [expr {$x - $half_size}]]um [snap [expr {$y - $half_size}]]um
    getcell $capacitor($kind)
    identify $name
    rect m6 [expr {$x - 0.82}] [expr {$low - 0.82}] [expr {$x + 0.82}] $y
    square via5 $x $low 0.62
    rect m5 [expr {min($x, $node) - 0.5}] [expr {$low - 0.5}] [expr {max($x, $node) + 0.5}] [expr {$low + 0.5}]
    square via4 $node $low $wire
    square via4 $x $y $wire
    set top_reach($net) $low
    lappend vss_reach $y
    set cell_top [expr {max($cell_top, $y + $half_size + 0.2)}]
}
set top_reach(VSS) [lindex [lsort -real $vss_reach] end]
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
    if {[lsearch {INP INN CLK OUTP OUTN VDDA VSS} $net] < 0 && ![info exists named($net)]} {
        set y [lindex $line_y($channel,$net) 0]
        box values [snap $x1]um [snap [expr {$y - $half}]]um [snap [expr {$x1 + 0.3}]]um [snap [expr {$y + $half}]]um
        label $net c m3
        set named($net) 1
    }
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
set x [expr {-$cap_x(integrating)}]
port_label VSS m3 [expr {$x - 0.3}] [expr {$y - $half}] [expr {$x + 0.3}] [expr {$y + $half}]

# OUTPUT
select top cell
cellname delete scratch
puts "two_stage_comparator: bbox [box values]"
gds write two_stage_comparator.gds
puts "two_stage_comparator written"
quit -noprompt
