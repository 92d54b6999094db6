# Front-end core layout

# Unit counts and device sizes, as in the schematic
set q1_units 4
set q8_units 32
set qc_units 8
set rptat_units 8
set rctat_units 70
set res_w 1
set res_l 52
set res_end_dummies 2
set mirror_w 100
set mirror_l 15
set mirror_units 4
set ncascode_w 10
set ncascode_l 2
set signal_w 1.6
set signal_l 22.5
set signal_units 2
set pcascode_w 20
set pcascode_l 1

set build build/layout
set ports {vdda vss vgn vgp vcn vcp d2 vbe iptat rctat}
set inner_nets {q1 q8 rtop n1d n2d p1d p2d pdd pcd}

# Routing pitches in um
set track_pitch 0.7
set track_half 0.15
set trunk_pitch 1.2
set trunk_half 0.2
set channel_gap 1.2

proc um {value} { return [format "%.3fum" $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# Vias are painted last, so that no later metal paints over a cut
set vias {}
proc via {layer x y} {
    global vias
    lappend vias [list $layer $x $y]
}

# Generate the unit cells from the kit's PCells, one at a time
file mkdir $build
set units_gds $build/fe_core_units.gds
puts "unit cells: $units_gds"
file delete -force $units_gds
set env(KLAYOUT_PATH) $env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
exec klayout -zz -r layout/unit_cells.py -rd output=$units_gds \
    -rd mirror_w=[expr {double($mirror_w) / $mirror_units}]u -rd mirror_l=${mirror_l}u \
    -rd ncascode_w=${ncascode_w}u -rd ncascode_l=${ncascode_l}u \
    -rd signal_w=[expr {double($signal_w) / $signal_units}]u -rd signal_l=${signal_l}u \
    -rd pcascode_w=${pcascode_w}u -rd pcascode_l=${pcascode_l}u \
    -rd res_w=${res_w}u -rd res_l=${res_l}u -rd tap_l=6u \
    -rd ptap_row_w=[format %.2f [expr {(2 + 2 * $mirror_units) * ($mirror_l + 0.68 + 0.5)}]]u \
    -rd ntap_row_w=[format %.2f [expr {(2 + 4 * $signal_units) * ($signal_l + 0.68 + 1.2)}]]u >@ stdout 2>@ stderr

if {![file exists $units_gds]} {
    puts stderr "KLayout wrote no unit cells"
    exit 1
}

# Read the unit cells and the kit's npn13G2 without changing their layers
gds readonly true
gds rescale false
gds read $units_gds
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load fe_core -silent

# Channels hold one metal2 track per net, below or above a row
# Each pin is a metal1 stub from a terminal edge to its net's track.
set channels {}
proc channel {name base direction} {
    global channels pins_$name
    dict set channels $name [list $base $direction]
    set pins_$name {}
}
proc pin {channel net x y} {
    global pins_$channel
    lappend pins_$channel [list $net $x $y]
}

# Track positions of each net that reaches a trunk
set trunk_rows [dict create]
proc trunk_row {net y} {
    global trunk_rows
    dict lappend trunk_rows $net $y
}

# Draw every channel: global nets run to the trunks, local nets share packed tracks
proc draw_channels {trunk_x} {
    global channels track_pitch track_half trunk_rows
    dict for {name spec} $channels {
        global pins_$name
        lassign $spec base direction
        set nets {}
        foreach item [set pins_$name] {
            set net [lindex $item 0]
            if {[lsearch $nets $net] < 0} { lappend nets $net }
        }
        set global_nets [lsearch -all -inline -not -regexp $nets {^(rc|rp)[0-9]+$}]
        set local_nets [lsearch -all -inline -regexp $nets {^(rc|rp)[0-9]+$}]
        set track 0
        set track_of [dict create]
        foreach net $global_nets {
            dict set track_of $net $track
            incr track
        }
        set ends {}
        foreach net $local_nets {
            set xs {}
            foreach item [set pins_$name] {
                if {[lindex $item 0] eq $net} { lappend xs [lindex $item 1] }
            }
            set low [expr {[tcl::mathfunc::min {*}$xs] - 1}]
            set high [expr {[tcl::mathfunc::max {*}$xs] + 1}]
            set placed 0
            for {set index 0} {$index < [llength $ends]} {incr index} {
                if {[lindex $ends $index] < $low} {
                    lset ends $index $high
                    dict set track_of $net [expr {$track + $index}]
                    set placed 1
                    break
                }
            }
            if {!$placed} {
                dict set track_of $net [expr {$track + [llength $ends]}]
                lappend ends $high
            }
        }
        puts "channel $name: [llength $global_nets] global and [llength $ends] local tracks"
        dict for {net index} $track_of {
            set y [expr {$base + $direction * $index * $track_pitch}]
            set xs {}
            foreach item [set pins_$name] {
                lassign $item pin_net x edge
                if {$pin_net ne $net} continue
                lappend xs $x
                rect metal1 [expr {$x - $track_half}] $edge [expr {$x + $track_half}] \
                    [expr {$y - $direction * $track_half}]
                via via1 $x $y
            }
            set low [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            if {[lsearch $global_nets $net] >= 0} {
                set high [expr {[dict get $trunk_x $net] + 0.25}]
                trunk_row $net $y
            } else {
                set high [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
            }
            rect metal2 $low [expr {$y - $track_half}] $high [expr {$y + $track_half}]
        }
    }
}

# MOS row: each device is {cell left_net right_net gate_net}
# Sources and drains leave downwards to the row's own channel and gates upwards to another. The gate gets a poly contact above
# the channel, because the kit's PCell stops the poly at its end cap.
proc mos_row {name devices width length x0 y0 pitch} {
    global channel_gap
    channel ${name}_sd [expr {$y0 - $channel_gap}] -1
    channel ${name}_gate [expr {$y0 + $width + 1.4}] 1
    set active [expr {$length + 0.68}]
    set x $x0
    foreach device $devices {
        lassign $device cell left right gate
        place $cell $x $y0
        pin ${name}_sd $left [expr {$x + 0.15}] [expr {$y0 + 0.4}]
        pin ${name}_sd $right [expr {$x + $active - 0.15}] [expr {$y0 + 0.4}]
        set gx1 [expr {$x + 0.34}]
        set gx2 [expr {$gx1 + $length}]
        set top [expr {$y0 + $width}]
        rect poly $gx1 $top $gx2 [expr {$top + 0.56}]
        rect metal1 [expr {$gx1 + 0.04}] [expr {$top + 0.24}] [expr {$gx2 - 0.04}] [expr {$top + 0.52}]
        lappend ::contacts [list $gx1 [expr {$top + 0.3}] $gx2]
        pin ${name}_gate $gate [expr {($gx1 + $gx2) / 2}] [expr {$top + 0.3}]
        set x [expr {$x + $pitch}]
    }
    return $x
}

# Order matched units so that every device shares one centroid
proc centroid_order {names units} {
    set order {}
    for {set pair 0} {$pair < $units / 2} {incr pair} {
        lappend order {*}$names {*}[lreverse $names]
    }
    if {$units % 2} { lappend order {*}$names }
    return $order
}

set contacts {}

# Resistor row, R_PTAT units spread evenly through R_CTAT
set res_active [expr {$rptat_units + $rctat_units}]
set res_bars [expr {$res_active + 2 * $res_end_dummies}]
set res_pitch 2.0
set res_x0 3.0
set res_y0 [expr {10.0}]
# Place the first half and mirror it, so that the centroid holds for any count
set rptat_positions {}
for {set k 0} {$k < $rptat_units} {incr k} {
    if {2 * $k < $rptat_units} {
        set offset [expr {int(floor(($k + 0.5) * $res_active / double($rptat_units)))}]
    } else {
        set offset [expr {$res_active - 1 - [lindex $rptat_positions [expr {$rptat_units - 1 - $k}]] + $res_end_dummies}]
    }
    lappend rptat_positions [expr {$res_end_dummies + $offset}]
}
set rctat_positions {}
for {set bar $res_end_dummies} {$bar < $res_end_dummies + $res_active} {incr bar} {
    if {[lsearch $rptat_positions $bar] < 0} { lappend rctat_positions $bar }
}
puts "R_PTAT bars: $rptat_positions"

channel res_bottom [expr {$res_y0 - 0.43 - $channel_gap}] -1
channel res_top [expr {$res_y0 + $res_l + 0.43 + $channel_gap}] 1
for {set bar 0} {$bar < $res_bars} {incr bar} {
    place fe_rppd_unit [expr {$res_x0 + $bar * $res_pitch}] $res_y0
}
proc bar_x {bar} { return [expr {$::res_x0 + $bar * $::res_pitch + 0.5}] }
proc bar_end {bar end net} {
    if {$end eq "bottom"} {
        pin res_bottom $net [bar_x $bar] [expr {$::res_y0 - 0.3}]
    } else {
        pin res_top $net [bar_x $bar] [expr {$::res_y0 + $::res_l + 0.3}]
    }
}

# Chain the bars in series, alternating ends; neighbours get a metal1 jumper at the pads
proc res_chain {bars nets} {
    bar_end [lindex $bars 0] bottom [lindex $nets 0]
    set end top
    for {set k 0} {$k < [llength $bars] - 1} {incr k} {
        set a [lindex $bars $k]
        set b [lindex $bars [expr {$k + 1}]]
        set net [lindex $nets [expr {$k + 1}]]
        if {abs($a - $b) == 1} {
            set left [expr {min($a, $b)}]
            set x1 [expr {$::res_x0 + $left * $::res_pitch + 0.02}]
            set x2 [expr {$::res_x0 + ($left + 1) * $::res_pitch + 0.98}]
            if {$end eq "bottom"} {
                rect metal1 $x1 [expr {$::res_y0 - 0.43}] $x2 [expr {$::res_y0 - 0.13}]
            } else {
                rect metal1 $x1 [expr {$::res_y0 + $::res_l + 0.13}] $x2 [expr {$::res_y0 + $::res_l + 0.43}]
            }
        } else {
            bar_end $a $end $net
            bar_end $b $end $net
        }
        set end [expr {$end eq "top" ? "bottom" : "top"}]
    }
    bar_end [lindex $bars end] $end [lindex $nets end]
}

set rptat_nets [list rtop]
for {set k 1} {$k < $rptat_units} {incr k} { lappend rptat_nets rp$k }
lappend rptat_nets q8
set rctat_nets [list rctat]
for {set k 1} {$k < $rctat_units} {incr k} { lappend rctat_nets rc$k }
lappend rctat_nets vss
res_chain $rptat_positions $rptat_nets
res_chain $rctat_positions $rctat_nets

# Tie the end dummies to vss at both ends
for {set k 0} {$k < $res_end_dummies} {incr k} {
    foreach bar [list $k [expr {$res_bars - 1 - $k}]] {
        bar_end $bar bottom vss
        bar_end $bar top vss
    }
}
set res_right [expr {$res_x0 + $res_bars * $res_pitch}]

# Substrate taps, each tied to the vss track below it
set taps {}
proc tap {x y channel} {
    place fe_ptap $x $y
    pin $channel vss [expr {$x + 0.5}] [expr {$y + 0.4}]
}
tap 0.5 [expr {$res_y0 + 20}] res_bottom
tap [expr {$res_right + 1.5}] [expr {$res_y0 + 20}] res_bottom

# Bipolar array: Q1 at the centre of Q8, Q_C in two columns beside them, a ring of dummies
set core_side [expr {int(round(sqrt($q1_units + $q8_units)))}]
set q1_side [expr {int(round(sqrt($q1_units)))}]
set qc_rows [expr {$qc_units / 2}]
set bjt_cols [expr {$core_side + 4}]
set bjt_rows [expr {$core_side + 2}]
set bjt_pitch 8.0
set bjt_x0 8.0
set bjt_y0 [expr {$res_y0 + $res_l + 12 + 4.5}]
set q1_first [expr {1 + ($core_side - $q1_side) / 2}]
set qc_first [expr {1 + ($core_side - $qc_rows) / 2}]
proc bjt_net {col row} {
    global core_side q1_side q1_first qc_first qc_rows
    if {$row < 1 || $row > $core_side || $col < 1 || $col > $core_side + 2} { return vss }
    if {$col > $core_side} {
        if {$row >= $qc_first && $row < $qc_first + $qc_rows} { return vbe }
        return vss
    }
    if {$col >= $q1_first && $col < $q1_first + $q1_side && $row >= $q1_first && $row < $q1_first + $q1_side} {
        return q1
    }
    return q8
}
set counts [dict create q1 0 q8 0 vbe 0 vss 0]
for {set row 0} {$row < $bjt_rows} {incr row} {
    set yc [expr {$bjt_y0 + $row * $bjt_pitch}]
    channel bjt_$row [expr {$yc - 1.9}] -1
    for {set col 0} {$col < $bjt_cols} {incr col} {
        set xc [expr {$bjt_x0 + $col * $bjt_pitch}]
        set net [bjt_net $col $row]
        dict incr counts $net
        place npn13G2 $xc $yc
        if {$net eq "vss"} {
            # Short collector, base and emitter of a dummy
            rect metal1 [expr {$xc - 0.35}] [expr {$yc - 1.26}] [expr {$xc + 0.35}] [expr {$yc + 1.25}]
        } else {
            # Join collector and base on the left, then drop to the row's track
            rect metal1 [expr {$xc - 1.6}] [expr {$yc - 1.26}] [expr {$xc - 0.8}] [expr {$yc - 1.02}]
            rect metal1 [expr {$xc - 1.6}] [expr {$yc + 1.01}] [expr {$xc - 0.8}] [expr {$yc + 1.25}]
            rect metal1 [expr {$xc - 1.6}] [expr {$yc - 1.26}] [expr {$xc - 1.3}] [expr {$yc + 1.25}]
            pin bjt_$row $net [expr {$xc - 1.45}] [expr {$yc - 1.1}]
        }
    }

    # Join the emitters of the row on metal2, with a substrate tap at its left end
    set emitter_y($row) $yc
    place fe_ptap [expr {$bjt_x0 - 6.0}] [expr {$yc - 3.0}]
    via via1 [expr {$bjt_x0 - 5.5}] $yc
}
puts "bipolar units: $counts"
if {[dict get $counts q1] != $q1_units || [dict get $counts q8] != $q8_units || [dict get $counts vbe] != $qc_units} {
    error "bipolar array does not match the unit counts"
}
set bjt_top [expr {$bjt_y0 + ($bjt_rows - 1) * $bjt_pitch + 4.0}]

# Tie rows are joined to their trunk on metal1 once the trunks are placed
set tie_rows {}
proc tie_row {cell net x y} {
    global tie_rows
    place $cell $x $y
    lappend tie_rows [list $net $x $y]
}

# NMOS voltage mirror row, N1 and N2 interdigitated
set mirror_unit_w [expr {double($mirror_w) / $mirror_units}]
set nmos_x0 4.0
set mirror_y0 [expr {$bjt_top + 9.0}]
set devices [list {fe_nmos_mirror vss vss vss}]
foreach name [centroid_order {N1 N2} $mirror_units] {
    if {$name eq "N1"} {
        lappend devices {fe_nmos_mirror q1 n1d vgn}
    } else {
        lappend devices {fe_nmos_mirror rtop n2d vgn}
    }
}
lappend devices {fe_nmos_mirror vss vss vss}
set mirror_right [mos_row mirror $devices $mirror_unit_w $mirror_l $nmos_x0 $mirror_y0 [expr {$mirror_l + 0.68 + 0.5}]]
tap [expr {$nmos_x0 - 2.5}] [expr {$mirror_y0 + 2}] mirror_sd
tie_row fe_ptap_row vss $nmos_x0 [expr {$mirror_y0 - 5.5}]
tie_row fe_ptap_row vss $nmos_x0 [expr {$mirror_y0 + $mirror_unit_w + 2.8}]

# NMOS cascode row
set ncascode_y0 [expr {$mirror_y0 + $mirror_unit_w + 1.4 + 2 * 0.7 + 6.5}]
set devices {
    {fe_nmos_cascode vss vss vss}
    {fe_nmos_cascode n1d vgp vcn}
    {fe_nmos_cascode n2d d2 vcn}
    {fe_nmos_cascode vss vss vss}
}
mos_row ncascode $devices $ncascode_w $ncascode_l $nmos_x0 $ncascode_y0 [expr {$ncascode_l + 0.68 + 0.5}]
tap [expr {$nmos_x0 - 2.5}] [expr {$ncascode_y0 + 2}] ncascode_sd

# PMOS block in one NWell: signal units in one row, cascodes above
set signal_unit_w [expr {double($signal_w) / $signal_units}]
set pmos_x0 4.0
set ntap_y1 [expr {$ncascode_y0 + $ncascode_w + 1.4 + 2 * 0.7 + 4.0}]
set signal_y0 [expr {$ntap_y1 + 1.0 + 1.0 + $channel_gap + 5 * 0.7}]
set devices [list {fe_pmos_signal vdda vdda vdda}]
set drains {P1 p1d P2 p2d PDAC pdd PC pcd}
foreach name [centroid_order {P1 P2 PDAC PC} $signal_units] {
    lappend devices [list fe_pmos_signal vdda [dict get $drains $name] vgp]
}
lappend devices {fe_pmos_signal vdda vdda vdda}
set signal_right [mos_row signal $devices $signal_unit_w $signal_l $pmos_x0 $signal_y0 [expr {$signal_l + 0.68 + 1.2}]]

set ntap_y_mid [expr {$signal_y0 + $signal_unit_w + 1.4 + 0.7 + 1.3}]
set pcascode_y0 [expr {$ntap_y_mid + 1.0 + 0.6 + $channel_gap + 9 * 0.7}]
set devices {
    {fe_pmos_cascode vdda vdda vdda}
    {fe_pmos_cascode p1d vgp vcp}
    {fe_pmos_cascode p2d d2 vcp}
    {fe_pmos_cascode pdd iptat vcp}
    {fe_pmos_cascode pcd vbe vcp}
    {fe_pmos_cascode vdda vdda vdda}
}
mos_row pcascode $devices $pcascode_w $pcascode_l $pmos_x0 $pcascode_y0 [expr {$pcascode_l + 0.68 + 1.2}]
set ntap_y2 [expr {$pcascode_y0 + $pcascode_w + 1.4 + 2 * 0.7 + 1.0}]
puts "rows at y: resistors $res_y0, bipolar $bjt_y0, mirror $mirror_y0, NMOS cascodes $ncascode_y0,\
    signal $signal_y0, PMOS cascodes $pcascode_y0"

# NWell ties below, between and above the PMOS rows
foreach y [list $ntap_y1 $ntap_y_mid $ntap_y2] {
    tie_row fe_ntap_row vdda $pmos_x0 $y
}
rect nwell [expr {$pmos_x0 - 1.0}] [expr {$ntap_y1 - 1.0}] [expr {$signal_right + 1.0}] [expr {$ntap_y2 + 2.0}]

# Trunks on metal3, one per net, right of every row
set right [expr {max($res_right, $mirror_right, $signal_right, $bjt_x0 + $bjt_cols * $bjt_pitch) + 4.0}]
set trunk_nets [concat $ports $inner_nets]
set trunk_x [dict create]
set index 0
foreach net $trunk_nets {
    dict set trunk_x $net [expr {$right + $index * $trunk_pitch}]
    incr index
}
draw_channels $trunk_x

# Emitter rows and NWell ties reach vss and vdda
for {set row 0} {$row < $bjt_rows} {incr row} {
    set y $emitter_y($row)
    rect metal2 [expr {$bjt_x0 - 6.0}] [expr {$y - 0.5}] [expr {[dict get $trunk_x vss] + 0.25}] [expr {$y + 0.5}]
    trunk_row vss $y
}
foreach tie $tie_rows {
    lassign $tie net x0 y0
    set x [dict get $trunk_x $net]
    set y [expr {$y0 + 0.5}]
    rect metal1 [expr {$x0 + 0.5}] [expr {$y0 + 0.11}] [expr {$x + 0.25}] [expr {$y0 + 0.89}]
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    via via1 $x $y
    trunk_row $net $y
}

# Draw the trunks and label them, ports first
foreach net $trunk_nets {
    set x [dict get $trunk_x $net]
    set ys [dict get $trunk_rows $net]
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    rect metal3 [expr {$x - $trunk_half}] $low [expr {$x + $trunk_half}] $high
    foreach y $ys { via via2 $x $y }
    box [um [expr {$x - $trunk_half}]] [um [expr {$high - 0.4}]] [um [expr {$x + $trunk_half}]] [um $high]
    label $net c metal3
    if {[lsearch $ports $net] >= 0} { port make }
}

# Gate contacts, then every via
foreach contact $contacts {
    lassign $contact gx1 y gx2
    rect pc [expr {$gx1 + 0.1}] $y [expr {$gx2 - 0.1}] [expr {$y + 0.16}]
}
foreach item $vias {
    lassign $item layer x y
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Write the layout
select top cell
set bounds [box values]
puts "fe_core bounding box: $bounds"
gds write $build/fe_core.gds
puts "wrote $build/fe_core.gds"
quit -noprompt
