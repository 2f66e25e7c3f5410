# GEOMETRY (um)
set line_pitch 0.5          ;# Metal3 net lines
set wire 0.22
set low_line 1.0            ;# first line of the lower channel (drains, sources, wells)
set tap_y 9.0               ;# centre of every tap strip
set device_y 10.4           ;# device origins
set high_line 13.0          ;# first line of the gate channel
set capacitor_y 18.0
set well_bottom 7.35        ;# nBuLay of both isolboxes
set well_top 12.5

proc snap {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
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

# ISOLBOX MARKERS
# The kit's LVS deck finds an isolbox by Recog.diode (99/31) over its NWell ring and the
# text "isolbox" (63/0), which no Magic layer writes. Both go into a small GDS cell that is
# read back read-only, so Magic copies it into the output as it is.
proc gds_record {type data} {
    return [binary format Sa*a* [expr {[string length $data] + 4}] [binary format H4 $type] $data]
}

proc gds_string {text} {
    if {[string length $text] % 2} { append text "\0" }
    return $text
}

proc gds_box {layer datatype x1 y1 x2 y2} {
    set points {}
    foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
        lappend points [expr {round($x * 1000)}] [expr {round($y * 1000)}]
    }
    return [join [list [gds_record 0800 ""] [gds_record 0d02 [binary format S $layer]] \
        [gds_record 0e02 [binary format S $datatype]] [gds_record 1003 [binary format I* $points]] \
        [gds_record 1100 ""]] ""]
}

proc write_markers {file cell boxes} {
    set stamp [binary format S12 {126 1 1 0 0 0 126 1 1 0 0 0}]
    set data [gds_record 0002 [binary format S 600]]
    append data [gds_record 0102 $stamp] [gds_record 0206 [gds_string markers]]
    append data [gds_record 0305 [binary format H32 3e4189374bc6a7ef3944b82fa09b5a53]]
    append data [gds_record 0502 $stamp] [gds_record 0606 [gds_string $cell]]
    foreach {x1 y1 x2 y2 inner} $boxes {
        lassign [list [expr {$x1 + $inner}] [expr {$y1 + $inner}] [expr {$x2 - $inner}] [expr {$y2 - $inner}]] u1 v1 u2 v2
        append data [gds_box 99 31 $x1 $y1 $x2 $v1] [gds_box 99 31 $x1 $v2 $x2 $y2]
        append data [gds_box 99 31 $x1 $v1 $u1 $v2] [gds_box 99 31 $u2 $v1 $x2 $v2]
        set point [binary format I2 [list [expr {round(($x1 + $x2) * 500)}] [expr {round(($y1 + $v1) * 500)}]]]
        append data [gds_record 0c00 ""] [gds_record 0d02 [binary format S 63]] [gds_record 1602 [binary format S 0]]
        append data [gds_record 1003 $point] [gds_record 1906 [gds_string isolbox]] [gds_record 1100 ""]
    }
    append data [gds_record 0700 ""] [gds_record 0400 ""]
    set channel [open $file wb]
    puts -nonewline $channel $data
    close $channel
}

# DEVICES
# name, model, w, l, drain, gate, source, group. Bulks come from the tap strips of the group.
set devices {
    Mcaschold  sg13_lv_pmos 0.3  0.13 casc        hold        VDDA        pmos
    Mpassoff   sg13_lv_pmos 0.5  0.13 pass_gate   track_late  VDDA        pmos
    Minv1p     sg13_lv_pmos 1    0.13 hold_early  TRACK       VDDA        pmos
    Mdelayp    sg13_lv_pmos 1    0.13 track_late  hold_early  VDDA        pmos
    Mdelaycap  sg13_lv_pmos 1    1    VDDA        track_late  VDDA        pmos
    Mnorap     sg13_lv_pmos 1    0.13 nor_mid     TRACK       VDDA        pmos
    Mnorbp     sg13_lv_pmos 1    0.13 hold        track_late  nor_mid     pmos
    Mnorbn     sg13_lv_nmos 0.5  0.13 hold        track_late  VSS         nmos
    Mnoran     sg13_lv_nmos 0.5  0.13 hold        TRACK       VSS         nmos
    Mdelayn    sg13_lv_nmos 0.15 1    track_late  hold_early  VSS         nmos
    Minv1n     sg13_lv_nmos 0.5  0.13 hold_early  TRACK       VSS         nmos
    Mkick      sg13_lv_nmos 0.3  0.13 pass_gate   track_late  boot_bottom nmos
    Mbottom    sg13_lv_nmos 1    0.13 boot_bottom hold_early  VSS         nmos
    Mdischarge sg13_lv_nmos 0.5  0.13 casc        hold        VSS         nmos
    Mcharge    sg13_lv_pmos 0.5  0.13 VDDA        gate        boot_top    boot
    Mpass      sg13_lv_pmos 1    0.13 gate        pass_gate   boot_top    boot
    Mcasc      sg13_lv_nmos 1    0.13 gate        VDDA        casc        cascode
    Mfollow    sg13_lv_nmos 0.15 0.5  pass_gate   gate        boot_bottom sampling
    Minput     sg13_lv_nmos 0.15 2    VIN         gate        boot_bottom sampling
    Msample1   sg13_lv_nmos 1.1  0.13 VIN         gate        mid         sampling
    Msample2   sg13_lv_nmos 1.1  0.13 VOUT        gate        mid         sampling
}

# Group: bulk net, tap type, space from its edge to the first and from the last diffusion,
# and space to the next group. The NWells and nBuLays of the groups are their spans, which
# keeps NWells of other nets 1.8 um apart and nBuLay 2.2 um from every other NWell.
array set groups {
    pmos     {VDDA        ntap 0.9 0.9 1.0}
    nmos     {VSS         ptap 1.0 1.0 1.0}
    boot     {boot_top    ntap 0.9 0.9 2.6}
    cascode  {casc        ptap 1.29 1.8 2.0}
    sampling {boot_bottom ptap 1.3 1.33 0}
}
set order {pmos nmos boot cascode sampling}

set lower_nets {VSS VDDA VIN VOUT mid boot_bottom casc gate pass_gate boot_top hold hold_early track_late nor_mid}
set upper_nets {TRACK hold_early track_late hold gate pass_gate VDDA}

# One generated cell for each size, and where its terminal labels sit. The generator puts its
# gate contact within 0.12 um of the source and drain pads (M2.b, and below 0.5 um width also
# M1.b and V1.b), so every device is generated without one and gets its own further out.
cellname create scratch
load scratch
foreach {name model w l drain gate source group} $devices {
    set key $model/$w/$l
    if {[info exists cell($key)]} continue
    box values 0 0 0 0
    set instance [magic::gencell_create $model sg13g2 [list w $w l $l nf 1 guard 0 topc 0 botc 0]]
    set cell($key) [instance list celldef $instance]
}
# The terminal labels and their Metal2 pads are read from each saved cell, since findlabel
# needs a layout window.
foreach key [array names cell] {
    load $cell($key)
    save $cell($key)
    set channel [open $cell($key).mag]
    set text [read $channel]
    close $channel
    set unit [expr {[regexp {magscale 1 2} $text] ? 0.005 : 0.01}]
    regexp {<< metal2 >>\n([^<]*)} $text - pads
    regexp {<< metal1 >>\n([^<]*)} $text - stripes
    regexp {<< [np]diff >>\n([^<]*)} $text - diffusion
    set top_edge -1e9
    foreach {- v2} [regexp -all -inline -line {^rect \S+ \S+ \S+ (-?\d+)$} $diffusion] {
        set top_edge [expr {max($top_edge, $v2)}]
    }
    set diffusion_top($key) [expr {$top_edge * $unit}]
    foreach {- x1 y1 x2 y2 terminal} [regexp -all -inline -line {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ ([DS])$} $text] {
        set x [expr {($x1 + $x2) / 2}]
        set low_end 1e9
        set high_end -1e9
        foreach {- u1 v1 u2 v2} [regexp -all -inline -line {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $pads] {
            if {$u1 <= $x && $x <= $u2} {
                set low_end [expr {min($low_end, $v1)}]
                set high_end [expr {max($high_end, $v2)}]
            }
        }
        set pin($key/$terminal) [list [expr {$x * $unit}] [expr {$low_end * $unit}] [expr {$high_end * $unit}]]
        set stripe($key/$terminal) {}
        foreach {- u1 v1 u2 v2} [regexp -all -inline -line {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $stripes] {
            if {$u1 <= $x && $x <= $u2} {
                set stripe($key/$terminal) [list [expr {$u1 * $unit}] [expr {$v1 * $unit}] [expr {$u2 * $unit}]]
                break
            }
        }
    }
    select top cell
    lassign [box values] x1 y1 x2 y2
    set half_width($key) [expr {max(-$x1, $x2)}]
}
load scratch

proc device_key {name} {
    global devices
    set index [lsearch $devices $name]
    return [join [lrange $devices [expr {$index + 1}] [expr {$index + 3}]] /]
}

# PLACEMENT
# Left to right: the VDDA PMOS, the substrate NMOS, the two boot_top PMOS, the cascode's
# isolbox and the sampling isolbox, whose right edge faces the top plate. The gate and boot_top
# nets stay within the last three groups, since every femtofarad on them divides the boost.
set bridge_x 0.6            ;# verticals that join the two channels
set x [expr {$bridge_x + [llength $upper_nets] * $line_pitch}]
foreach group $order {
    lassign $groups($group) net tap before after gap
    set start $x
    set x [expr {$x + $before}]
    foreach {name model w l drain gate source member} $devices {
        if {$member ne $group} continue
        set half [expr {max($half_width($model/$w/$l), 0.41)}]
        set centre($name) [expr {$x + $half}]
        set x [expr {$x + 2 * $half + 0.9}]
    }
    set x [expr {$x - 0.9 + $after}]
    set span($group) [list $start $x]
    set x [expr {$x + $gap}]
}
set cell_width [expr {$x + 0.6}]

cellname create bootstrap_switch
load bootstrap_switch
foreach {name model w l drain gate source group} $devices {
    box values [snap $centre($name)]um ${device_y}um [snap $centre($name)]um ${device_y}um
    getcell $cell($model/$w/$l) child 0 0
    identify x$name
}

# NET LINES
set index 0
foreach net $lower_nets {
    set low($net) [expr {$low_line + $index * $line_pitch}]
    set low_reach($net) {}
    incr index
}
set index 0
foreach net $upper_nets {
    set high($net) [expr {$high_line + $index * $line_pitch}]
    set high_reach($net) {}
    incr index
}

proc drop {net x y} {
    global low low_reach wire
    set half [expr {$wire / 2.0}]
    rect m2 [expr {$x - $half}] [expr {$low($net) - $half - 0.06}] [expr {$x + $half}] $y
    square via2 $x $low($net) $wire
    lappend low_reach($net) $x
}

proc rise {net x y} {
    global high high_reach wire
    set half [expr {$wire / 2.0}]
    rect m2 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$high($net) + $half + 0.06}]
    square via2 $x $high($net) $wire
    lappend high_reach($net) $x
}

foreach {name model w l drain gate source group} $devices {
    set key $model/$w/$l
    foreach terminal {D S} net [list $drain $source] {
        lassign $pin($key/$terminal) px bottom top
        drop $net [expr {$centre($name) + $px}] [expr {$device_y + $top}]
    }
    # Gate contact 0.45 um above the diffusion. Below 0.5 um width the source and drain metal
    # is lengthened downward to the minimum Metal1 area.
    set x $centre($name)
    set y [expr {$device_y + $diffusion_top($key) + 0.45}]
    rect poly [expr {$x - $l / 2.0}] [expr {$device_y + $diffusion_top($key) - 0.05}] [expr {$x + $l / 2.0}] $y
    square poly $x $y 0.3
    square pc $x $y 0.16
    square m1 $x $y 0.3
    square via1 $x $y $wire
    rise $gate $x [expr {$y - 0.17}]
    foreach terminal [expr {$w < 0.5 ? {D S} : {}}] {
        lassign $stripe($key/$terminal) u1 v1 u2
        rect m1 [expr {$x + $u1}] [expr {$device_y + $v1 - 0.3}] [expr {$x + $u2}] [expr {$device_y + $v1 + 0.01}]
    }
}

# WELLS AND TAPS
# Taps in an isolbox keep 1.24 um inside its nBuLay (nmosi.b). Each tap drops to its net
# between the first two devices, or beyond the last one. A group NWell stays under 2.99 um
# tall, since the rules add nBuLay under a wider one.
foreach group $order {
    lassign $span($group) x1 x2
    lassign $groups($group) net tap
    set inset [expr {$group in {cascode sampling} ? 1.3 : 0.3}]
    set t1 [expr {$x1 + $inset}]
    set t2 [expr {$x2 - $inset}]
    rect $tap $t1 [expr {$tap_y - 0.15}] $t2 [expr {$tap_y + 0.15}]
    rect ${tap}c [expr {$t1 + 0.07}] [expr {$tap_y - 0.08}] [expr {$t2 - 0.07}] [expr {$tap_y + 0.08}]
    rect m1 $t1 [expr {$tap_y - 0.15}] $t2 [expr {$tap_y + 0.15}]
    set members {}
    foreach {name model w l drain gate source member} $devices {
        if {$member eq $group} { lappend members $name }
    }
    if {[llength $members] > 1} {
        lassign $members first second
        set right [lindex $pin([device_key $first]/S) 0]
        set left [lindex $pin([device_key $second]/D) 0]
        set tie_x [expr {($centre($first) + $right + $centre($second) + $left) / 2.0}]
    } else {
        set tie_x [expr {$t2 - 0.2}]
    }
    square via1 $tie_x $tap_y $wire
    drop $net $tie_x [expr {$tap_y + 0.17}]
    if {$tap eq "ntap"} {
        rect nwell $x1 8.5 $x2 11.25
    }
}

# Each isolbox is the kit's deep NWell: nBuLay under an NWell ring with its ntap ring. The
# generator's ring overlaps nBuLay by 0.365 um only, and the rules ask for 0.62 (nmosi.d), so
# the ring is widened inward to 0.65 um. The p-well inside is painted, so Magic's own
# extraction keeps it apart from the substrate.
set markers {}
foreach group {cascode sampling} {
    lassign $span($group) x1 x2
    set isolbox($group) [list [expr {$x2 - $x1 + 0.85}] [expr {$well_top - $well_bottom + 0.85}]]
    rect pwell [expr {$x1 + 0.65}] [expr {$well_bottom + 0.65}] [expr {$x2 - 0.65}] [expr {$well_top - 0.65}]
    box values [snap $x1]um ${well_bottom}um [snap $x2]um ${well_top}um
    sg13g2::deep_nwell_draw
    foreach {u1 v1 u2 v2} [list $x1 $well_bottom $x2 [expr {$well_bottom + 0.65}] $x1 [expr {$well_top - 0.65}] $x2 $well_top \
            $x1 $well_bottom [expr {$x1 + 0.65}] $well_top [expr {$x2 - 0.65}] $well_bottom $x2 $well_top] {
        rect nwell $u1 $v1 $u2 $v2
    }
    set ring_x [expr {$x1 - 0.03}]
    rect m1 [expr {$ring_x - 0.11}] [expr {$well_bottom + 0.55}] [expr {$ring_x + 0.11}] [expr {$well_bottom + 1.05}]
    square via1 $ring_x [expr {$well_bottom + 0.8}] $wire
    drop VDDA $ring_x [expr {$well_bottom + 0.97}]
    lappend markers [expr {$x1 - 0.425}] [expr {$well_bottom - 0.425}] [expr {$x2 + 0.425}] [expr {$well_top + 0.425}] 1.075
}

# CAPACITORS
# Each plate comes down to its net line on Metal4. The top plate leaves on TopMetal1 and
# drops through TopVia1 onto a Metal5 island below the capacitor.
proc capacitor {size x net_top net_bottom} {
    global capacitor_y low low_reach wire
    box values [snap $x]um ${capacitor_y}um [snap $x]um ${capacitor_y}um
    set instance [magic::gencell_create cap_cmim sg13g2 [list w $size l $size]]
    set middle [expr {$x + $size / 2.0 + 0.6}]
    rect m6 [expr {$middle - 0.82}] [expr {$capacitor_y - 1.85}] [expr {$middle + 0.82}] [expr {$capacitor_y + 1.5}]
    square m5 $middle [expr {$capacitor_y - 1.0}] 1.0
    square via5 $middle [expr {$capacitor_y - 1.0}] 0.62
    foreach {net xs ys} [list $net_top $middle [expr {$capacitor_y - 1.0}] $net_bottom [expr {$x + 1.0}] [expr {$capacitor_y + 0.3}]] {
        square via4 $xs $ys $wire
        rect m4 [expr {$xs - 0.15}] [expr {$low($net) - 0.15}] [expr {$xs + 0.15}] [expr {$ys + 0.15}]
        square via3 $xs $low($net) $wire
        lappend low_reach($net) $xs
    }
    return [expr {$x + $size + 1.2}]
}
set next [capacitor 14 [expr {[lindex $span(boot) 0] - 4.0}] boot_top boot_bottom]
capacitor 7 [expr {$next + 1.5}] boot_bottom VSS

# BRIDGES AND LINES
# The gate and pass_gate bridges stand in the gap between the boot_top PMOS and the cascode.
set gap_start [lindex $span(boot) 1]
array set bridge_at [list gate [expr {$gap_start + 0.9}] pass_gate [expr {$gap_start + 1.7}]]
set index 0
foreach net $upper_nets {
    if {[lsearch $lower_nets $net] >= 0 && [llength $high_reach($net)] && [llength $low_reach($net)]} {
        set x [expr {[info exists bridge_at($net)] ? $bridge_at($net) : $bridge_x + $index * $line_pitch}]
        rect m2 [expr {$x - $wire / 2.0}] [expr {$low($net) - $wire / 2.0 - 0.06}] [expr {$x + $wire / 2.0}] [expr {$high($net) + $wire / 2.0 + 0.06}]
        square via2 $x $low($net) $wire
        square via2 $x $high($net) $wire
        lappend low_reach($net) $x
        lappend high_reach($net) $x
    }
    incr index
}
lappend high_reach(TRACK) 0
foreach net {VSS VDDA VIN} { lappend low_reach($net) 0 }
lappend low_reach(VOUT) $cell_width

foreach {lines reaches} {low low_reach high high_reach} {
    foreach net [array names $lines] {
        set y [set ${lines}($net)]
        set xs [lsort -real [set ${reaches}($net)]]
        if {[llength $xs] < 2} { error "net $net reaches one place only" }
        rect m3 [expr {max([lindex $xs 0] - 0.2, 0)}] [expr {$y - $wire / 2.0}] [expr {min([lindex $xs end] + 0.2, $cell_width)}] [expr {$y + $wire / 2.0}]
    }
}

# PORTS
foreach net {VSS VDDA VIN} {
    port_label $net m3 0 [expr {$low($net) - 0.11}] 0.4 [expr {$low($net) + 0.11}]
}
port_label TRACK m3 0 [expr {$high(TRACK) - 0.11}] 0.4 [expr {$high(TRACK) + 0.11}]
port_label VOUT m3 [expr {$cell_width - 0.4}] [expr {$low(VOUT) - 0.11}] $cell_width [expr {$low(VOUT) + 0.11}]
# The isolated wells are labelled too, so the extraction names the nets its isolboxes take.
foreach net {boot_bottom casc} {
    set xs [lsort -real $low_reach($net)]
    box values [snap [lindex $xs 0]]um [snap [expr {$low($net) - 0.11}]]um [snap [lindex $xs 0]]um [snap [expr {$low($net) + 0.11}]]um
    label $net c m3
}

# MARKERS
write_markers isolbox_markers.gds isolbox_markers $markers
gds readonly true
gds read isolbox_markers.gds
load bootstrap_switch
box values 0 0 0 0
getcell isolbox_markers child 0 0
identify markers

# OUTPUT
select top cell
puts [format "bootstrap_switch: %d transistors, isolboxes %.3f x %.3f and %.3f x %.3f um, bbox %s" [expr {[llength $devices] / 8}] {*}$isolbox(sampling) {*}$isolbox(cascode) [box values]]
cellname delete scratch
gds write bootstrap_switch.gds

puts "bootstrap_switch written"
quit -noprompt
