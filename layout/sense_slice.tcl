# Sense slice layout, drawn from the kit's device generators; `make layout` runs it.

# DEVICE SIZES
# One entry per device group of spice/sense_slice.spice, as {w l} in um. A resize of the schematic is a
# change here only; the rows, channels, wells and cell height follow. The body diode is {width length
# lanes}: one n+ strip in the substrate, folded into that many lanes.
array set size {
    ml_pre   {1.0 0.15}
    keep_s   {0.42 0.15}
    keep_p   {0.42 4.0}
    keep_cap {0.42 1.07}
    in       {4.0 0.5}
    tail     {2.0 0.15}
    latch_n  {4.0 0.15}
    latch_p  {2.0 0.15}
    pre      {0.84 0.15}
    chg_p    {0.42 0.15}
    chg_n    {0.42 0.15}
    pkt_chg  {0.42 0.15}
    pkt_park {0.42 0.15}
    share    {0.42 0.15}
    and      {0.42 0.15}
    dis      {0.42 0.15}
    cap      {9 9}
    diode    {0.29 30.0 3}
}
# Drain area of each park switch, drawn as the packet diffusion (um2). It is the minimum, since the packet
# node's wiring alone adds more than the schematic's larger drain.
set packet_area 0.1218
# Row pitch of the array's estimated cell; the slice is a whole number of them high
set row_pitch 4.0

# RULES AND PITCHES
set track_pitch 0.46
set track_width 0.30
set stub_width 0.26
set rail_width 0.60
set trunk_column 0.60
set tap_column 0.70
set column_gap 0.27
set margin 0.35
set well_to_ndiff 0.34
set dnwell_enclosure 1.10
set nwell_over_dnwell 0.45

set out_dir [file join [pwd] build layout]
file mkdir $out_dir
random seed 1
snap internal
drc off

# HELPERS
proc grid {value} { return [expr {round($value * 200) / 200.0}] }
proc um {value} { return "[format %.3f [grid $value]]um" }
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc clear_rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    erase $layer
}
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}
proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
proc selection_um {layer} {
    select top cell
    select area $layer
    set values [select bbox]
    select clear
    return [lmap value $values {expr {$value / 200.0}}]
}

# Generates one device cell and measures its diffusion and first metal.
proc generate {model w l gate_side} {
    load sense_slice
    box 0 0 0 0
    set type sky130::sky130_fd_pr__$model
    if {$gate_side eq "top"} {
        magic::gencell $type generated w $w l $l nf 1 guard 0 topc 1 botc 0
    } else {
        magic::gencell $type generated w $w l $l nf 1 guard 0 topc 0 botc 1
    }
    set cell [instance list celldef generated]
    select cell generated
    delete
    load $cell
    set diff [selection_um [expr {$model eq "pfet_01v8" ? "pdiff" : "ndiff"}]]
    set metal [selection_um metal1]
    load sense_slice
    return [list $cell $diff $metal]
}

# FLOORPLAN
# A column holds a top-row device (pfets, and the pair in its p-well) over a bottom-row nfet, which face
# each other's gates across the middle channel. A device is {name model size left gate right ?extension?},
# and a column may end with the size key of a wider device whose width it keeps. The left half is the REF
# side; the ML side is its mirror image. The ends are drawn as mirror images too: the REF end holds dummies
# of the ML end's precharge, gate on vdd_tie (VDD), and keeper. The keeper's long pfet is copied as a
# shorter pfet with its gate on dummy_fb and both terminals on REF, in a column as wide as the keeper's.
set left_end {
    {space 0.2}
    {trunk vdd_tie}
    {dev {xdummy_keep_sp pfet_01v8 keep_s VDD REF dummy_fb} {xdummy_keep_sn nfet_01v8 keep_s VSS REF dummy_fb}}
    {trunk dummy_fb}
    {dev {xdummy_keep_p pfet_01v8 keep_cap REF dummy_fb REF} {} keep_p}
    {dev {xdummy_pre pfet_01v8 ml_pre VDD vdd_tie REF} {}}
    {trunk REF}
}
set half {
    {dev {xchg_ref_p pfet_01v8 chg_p VDD CHG chg_b_ref} {xchg_ref_n nfet_01v8 chg_n VSS CHG chg_b_ref}}
    {trunk chg_b_ref}
    {dev {xpkt_ref_chg pfet_01v8 pkt_chg VDD chg_b_ref pkt_ref} {xshare_ref nfet_01v8 share body_ref share_ref pkt_ref}}
    {packet pkt_ref}
    {dev {} {xpkt_ref_park nfet_01v8 pkt_park pkt_ref PARK VSS packet}}
    {trunk share_ref}
    {dev {xand_ref_ip pfet_01v8 and VDD nand_ref share_ref} {xand_ref_in nfet_01v8 and VSS nand_ref share_ref}}
    {trunk nand_ref}
    {dev {xand_ref_pa pfet_01v8 and VDD STEP_REF nand_ref} {xand_ref_na nfet_01v8 and and_ref STEP_REF nand_ref}}
    {dev {xand_ref_pb pfet_01v8 and nand_ref OUT VDD} {xand_ref_nb nfet_01v8 and and_ref OUT VSS}}
    {dev {xpre_ref pfet_01v8 pre VDD SEN OUT} {}}
    {trunk OUT}
    {dev {xlatch_pref pfet_01v8 latch_p OUT OUTB VDD} {xlatch_nref nfet_01v8 latch_n OUT OUTB xref}}
    {trunk xref}
    {trunk body_ref}
    {space 0.9}
    {hole_start}
    {tap body_ref}
    {dev {dummy_ref_outer nfet_01v8 in body_ref body_ref body_ref} {xdis_ref nfet_01v8 dis body_ref DIS VSS diode}}
    {dev {xin_ref nfet_01v8 in xref REF tail} {}}
    {dev {dummy_ref_inner nfet_01v8 in body_ref body_ref body_ref} {}}
    {hole_end}
    {trunk tail}
}
set center {
    {dev {} {xtail nfet_01v8 tail VSS SEN tail}}
}
set right_end {
    {trunk ML}
    {dev {xml_pre pfet_01v8 ml_pre ML PRE_B VDD} {}}
    {dev {xkeep_p pfet_01v8 keep_p ML keep_fb VDD} {}}
    {trunk keep_fb}
    {dev {xkeep_sp pfet_01v8 keep_s keep_fb ML VDD} {xkeep_sn nfet_01v8 keep_s keep_fb ML VSS}}
    {space 0.8}
}

# Mirror image of the REF side
array set swap {
    REF ML OUT OUTB OUTB OUT xref xml body_ref body_ml STEP_REF STEP_ML pkt_ref pkt_ml share_ref share_ml
    nand_ref nand_ml and_ref and_ml chg_b_ref chg_b_ml
}
proc mirror_net {net} {
    global swap
    if {[info exists swap($net)]} { return $swap($net) }
    return $net
}
proc mirror_device {device} {
    if {$device eq {}} { return {} }
    lassign $device name model key left gate right extension
    set name [string map {_ref _ml} $name]
    return [list $name $model $key [mirror_net $right] [mirror_net $gate] [mirror_net $left] $extension]
}
set mirrored {}
foreach column [lreverse $half] {
    switch [lindex $column 0] {
        dev { lappend mirrored [list dev [mirror_device [lindex $column 1]] [mirror_device [lindex $column 2]]] }
        trunk - tap - packet { lappend mirrored [list [lindex $column 0] [mirror_net [lindex $column 1]]] }
        hole_start { lappend mirrored {hole_end} }
        hole_end { lappend mirrored {hole_start} }
        default { lappend mirrored $column }
    }
}
set columns [concat $left_end $half $center $mirrored $right_end]

# DEVICE GENERATION
load sense_slice
foreach column $columns {
    if {[lindex $column 0] ne "dev"} { continue }
    foreach row {top bottom} device [lrange $column 1 2] {
        if {$device eq {}} { continue }
        lassign $device name model key
        lassign $size($key) w l
        set gate_side [expr {$row eq "top" ? "bottom" : "top"}]
        set generated($name) [generate $model $w $l $gate_side]
    }
}

# COLUMN POSITIONS
# Widths from the drawn diffusions; the slice axis (x = 0) is the centre of the tail column.
set widths {}
foreach column $columns {
    switch [lindex $column 0] {
        dev {
            set width 0
            foreach device [lrange $column 1 2] {
                if {$device eq {}} { continue }
                lassign $generated([lindex $device 0]) cell diff
                set width [expr {max($width, [lindex $diff 2] - [lindex $diff 0])}]
            }
            if {[llength $column] > 3} {
                set key [lindex $column 1 2]
                set width [expr {$width + [lindex $size([lindex $column 3]) 1] - [lindex $size($key) 1]}]
            }
            lappend widths [expr {$width + $column_gap}]
        }
        trunk { lappend widths $trunk_column }
        tap { lappend widths $tap_column }
        space { lappend widths [lindex $column 1] }
        default { lappend widths 0 }
    }
}
set position 0
set centers {}
foreach width $widths {
    lappend centers [expr {$position + $width / 2.0}]
    set position [expr {$position + $width}]
}
set axis_index [lsearch -exact $columns [lindex $center 0]]
set axis [lindex $centers $axis_index]
set centers [lmap c $centers {grid [expr {$c - $axis}]}]
set x_min [grid [expr {-$axis}]]
set x_max [grid [expr {$position - $axis}]]

# PINS
# pins(channel) holds {net x} for every stub into that channel. The packet nodes take no channel: each is
# joined within its two columns.
set packet_nets {pkt_ref pkt_ml}
foreach channel {sd_top gate sd_bottom} { set pins($channel) {} }
set trunks {}
foreach column $columns x $centers {
    switch [lindex $column 0] {
        dev {
            foreach row {top bottom} device [lrange $column 1 2] {
                if {$device eq {}} { continue }
                lassign $device name model key left gate right
                set offset [expr {[lindex $size($key) 1] / 2.0 + 0.145}]
                set sd [expr {$row eq "top" ? "sd_top" : "sd_bottom"}]
                if {$left ni $packet_nets} { lappend pins($sd) [list $left [grid [expr {$x - $offset}]]] }
                if {$right ni $packet_nets} { lappend pins($sd) [list $right [grid [expr {$x + $offset}]]] }
                lappend pins(gate) [list $gate $x]
            }
        }
        trunk { lappend trunks [list [lindex $column 1] $x] }
        tap { lappend pins(sd_top) [list [lindex $column 1] $x] }
    }
}
proc channel_xs {channel nets} {
    global pins
    set xs {}
    foreach pin $pins($channel) {
        if {[lindex $pin 0] in $nets} { lappend xs [lindex $pin 1] }
    }
    return $xs
}
foreach trunk $trunks {
    lassign $trunk net x
    foreach channel {sd_top gate sd_bottom} {
        if {[lsearch -index 0 -exact $pins($channel) $net] >= 0} { lappend pins($channel) [list $net $x] }
    }
}
# Each body track runs on to its capacitor strap beside the slice axis.
set strap_offset 0.45
lappend pins(sd_top) [list body_ref [expr {-$strap_offset}]] [list body_ml $strap_offset]
# DIS, quiet through searches and training strobes, runs the length of the latch outputs' tracks to shield
# them alike from SEN.
set outputs [channel_xs gate {OUT OUTB}]
lappend pins(gate) [list DIS [tcl::mathfunc::min {*}$outputs]] [list DIS [tcl::mathfunc::max {*}$outputs]]

# TRACKS
# Each net takes one track in each channel that it reaches; nets on the rails take none. Track 0 lies next
# to a row (the top row, for the middle channel). The groups below take tracks in turn, outward from the
# row, and nets of one group share a track where they do not overlap. The order keeps the latch outputs
# and the inputs between quiet nets (the bodies, PARK and DIS), away from SEN and from the training lines.
# A net and its mirror image stand together in a group, so that both take the same track.
set groups(gate) {{body_ref body_ml} {REF ML} {PARK} {OUT OUTB} {DIS} {SEN} {chg_b_ref chg_b_ml}
    {dummy_fb keep_fb vdd_tie PRE_B nand_ref nand_ml STEP_REF STEP_ML share_ref share_ml} {CHG}}
set groups(sd_top) {{xref xml tail} {OUT OUTB} {share_ref share_ml nand_ref nand_ml}
    {body_ref body_ml} {chg_b_ref chg_b_ml REF ML dummy_fb keep_fb}}
set groups(sd_bottom) {{and_ref and_ml} {share_ref share_ml nand_ref nand_ml}
    {xref xml tail OUT OUTB} {body_ref body_ml} {chg_b_ref chg_b_ml dummy_fb keep_fb}}
# The latch outputs cross both halves of the middle channel on two tracks, and swap them at the axis: OUT
# takes the upper track on the REF side and the lower on the ML side, OUTB the reverse. On one track each,
# OUT lay next to PARK and OUTB next to DIS (2.3 fF against 0.3 fF to PARK).
set crossed(OUT) OUTB
set crossed(OUTB) OUT
set above {}
foreach column $columns {
    if {[lindex $column 0] ne "dev" || [lindex $column 1] eq {} || [lindex $column 2] eq {}} { continue }
    set top_gate [lindex $column 1 4]
    set bottom_gate [lindex $column 2 4]
    if {$top_gate ne $bottom_gate} { lappend above [list $top_gate $bottom_gate] }
}
foreach channel {sd_top gate sd_bottom} {
    set spans [dict create]
    foreach pin $pins($channel) {
        lassign $pin net x
        if {$net eq "VDD" || $net eq "VSS"} { continue }
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    foreach net [dict keys $spans] {
        if {$net ni [concat {*}$groups($channel)]} { error "net $net has no track group in $channel" }
    }
    set used {}
    foreach group $groups($channel) {
        set first [llength $used]
        foreach net $group {
            if {![dict exists $spans $net]} { continue }
            lassign [dict get $spans $net] low high
            set track $first
            while 1 {
                set free 1
                foreach taken [lindex $used $track] {
                    lassign $taken other_low other_high
                    if {$low < $other_high + 0.8 && $high > $other_low - 0.8} { set free 0; break }
                }
                if {$free} { break }
                incr track
            }
            while {[llength $used] <= $track} { lappend used {} }
            lset used $track [concat [lindex $used $track] [list [list $low $high]]]
            set track_of($channel,$net) $track
            set span($channel,$net) [list $low $high]
        }
    }
    set track_count($channel) [llength $used]
}
if {$track_of(gate,OUTB) != $track_of(gate,OUT) + 1} { error "the latch outputs are not on adjacent tracks" }

# A top gate above a different bottom gate must take the higher track: track 0 of the middle channel is
# its highest.
foreach pair $above {
    lassign $pair top_gate bottom_gate
    if {$track_of(gate,$top_gate) >= $track_of(gate,$bottom_gate)} {
        error "gate tracks cross: $top_gate over $bottom_gate"
    }
}

# ROWS
# Built from the VSS rail upward. Bottom-row diffusions share their lower edge, top-row ones their upper.
set bottom_tracks_base [expr {$rail_width + $margin}]
set bottom_tracks_top [expr {$bottom_tracks_base + ($track_count(sd_bottom) - 1) * $track_pitch}]
set bottom_diff_low [expr {$bottom_tracks_top + $track_width / 2 + $margin}]
# The body diodes run in lanes under the lower channel, above the tap strip. The packet diffusion
# hangs below its drain and must clear them.
lassign $size(diode) diode_width diode_length diode_lanes
set diode_low [expr {$rail_width - 0.1 + 0.27}]
set diode_high [expr {$diode_low + $diode_lanes * $diode_width + ($diode_lanes - 1) * 0.27}]
set packet_width 0.4
set packet_length [expr {($packet_area - 0.29 * [lindex $size(pkt_park) 0]) / $packet_width}]
set bottom_diff_low [expr {max($bottom_diff_low, $diode_high + 0.27 + max($packet_length, 0))}]

set bottom_diff_high $bottom_diff_low
set bottom_gate_high $bottom_diff_low
set top_gate_depth 0
foreach column $columns {
    if {[lindex $column 0] ne "dev"} { continue }
    foreach row {top bottom} device [lrange $column 1 2] {
        if {$device eq {}} { continue }
        lassign $generated([lindex $device 0]) cell diff metal
        if {$row eq "bottom"} {
            set shift [expr {$bottom_diff_low - [lindex $diff 1]}]
            set bottom_diff_high [expr {max($bottom_diff_high, [lindex $diff 3] + $shift)}]
            set bottom_gate_high [expr {max($bottom_gate_high, [lindex $metal 3] + $shift)}]
        } else {
            set top_gate_depth [expr {max($top_gate_depth, [lindex $diff 3] - [lindex $metal 1])}]
        }
    }
}
set gate_tracks_base [expr {$bottom_gate_high + $margin}]
set gate_tracks_top [expr {$gate_tracks_base + ($track_count(gate) - 1) * $track_pitch}]
set top_diff_high [expr {$gate_tracks_top + $track_width / 2 + $margin + $top_gate_depth}]
# The isolated p-wells hang below the top row; their deep n-well and its n-well edge must clear the
# bottom-row diffusions.
set hole_depth [expr {$top_gate_depth + 0.2}]
set well_low [expr {$top_diff_high - $hole_depth - $dnwell_enclosure - $nwell_over_dnwell}]
set needed [expr {$bottom_diff_high + $well_to_ndiff + 0.1}]
if {$well_low < $needed} {
    set top_diff_high [expr {$top_diff_high + $needed - $well_low}]
    set well_low $needed
}
set top_tracks_base [expr {$top_diff_high + $track_width / 2 + $margin}]
set top_tracks_top [expr {$top_tracks_base + ($track_count(sd_top) - 1) * $track_pitch}]
set height [expr {$top_tracks_top + $track_width / 2 + $margin + $rail_width}]
set height [expr {ceil($height / $row_pitch - 1e-6) * $row_pitch}]
set bottom_diff_low [grid $bottom_diff_low]
set top_diff_high [grid $top_diff_high]

# Track of a net at x; a crossed net of the middle channel takes its partner's track right of the axis.
proc track_y {channel net {x 0}} {
    global track_of gate_tracks_top bottom_tracks_top top_tracks_base track_pitch crossed
    set track $track_of($channel,$net)
    if {$channel eq "gate" && [info exists crossed($net)] && $x > 0} { set track $track_of(gate,$crossed($net)) }
    switch $channel {
        sd_top { return [grid [expr {$top_tracks_base + $track * $track_pitch}]] }
        gate { return [grid [expr {$gate_tracks_top - $track * $track_pitch}]] }
        sd_bottom { return [grid [expr {$bottom_tracks_top - $track * $track_pitch}]] }
    }
}

# PLACEMENT AND STUBS
set half_stub [expr {$stub_width / 2}]
proc stub {x y1 y2} {
    global half_stub
    rect metal1 [expr {$x - $half_stub}] [expr {min($y1, $y2)}] [expr {$x + $half_stub}] [expr {max($y1, $y2)}]
}
proc stub_to {channel net x y_from} {
    global height rail_width
    if {$net eq "VDD"} {
        stub $x $y_from [expr {$height - $rail_width / 2}]
    } elseif {$net eq "VSS"} {
        stub $x $y_from [expr {$rail_width / 2}]
    } else {
        set y [track_y $channel $net $x]
        set end [expr {$y > $y_from ? $y + 0.16 : $y - 0.16}]
        stub $x $y_from $end
        via1 $x $y
    }
}

# The packet switches sit at the middle channel's edges rather than at the rails, so that their shared
# node crosses only the channel. So does the matchline precharge, with its dummy: its gate stub ran 5 um
# beside the ML trunk, and the 0.34 fF to PRE_B lifted ML 5 mV against REF when the precharge let go.
set packets {}
set at_channel(xml_pre) 1
set at_channel(xdummy_pre) 1
foreach column $columns {
    if {[lindex $column 0] ne "dev"} { continue }
    foreach device [lrange $column 1 2] {
        if {$device eq {}} { continue }
        lassign $device name model key left gate right
        if {$left in $packet_nets || $right in $packet_nets} { set at_channel($name) 1 }
    }
}
set hole_items {}
set taps {}
set diodes {}
set holes {}
set in_hole 0
set index -1
foreach column $columns x $centers {
    incr index
    switch [lindex $column 0] {
        packet { lappend packets [list $index $x [lindex $column 1]] }
        hole_start { set in_hole 1; set hole_items {} }
        hole_end { set in_hole 0; lappend holes $hole_items }
        tap {
            set net [lindex $column 1]
            set low [expr {$top_diff_high - 1.0}]
            lappend taps [list $x $low]
            stub $x [expr {$low + 0.14}] [expr {$top_diff_high - 0.14}]
            stub_to sd_top $net $x [expr {$top_diff_high - 0.5}]
            lappend hole_items [list [expr {$x - 0.205}] $low [expr {$x + 0.205}] $top_diff_high]
        }
        dev {
            foreach row {top bottom} device [lrange $column 1 2] {
                if {$device eq {}} { continue }
                lassign $device name model key left gate right extension
                lassign $generated($name) cell diff metal
                if {$row eq "top" && [info exists at_channel($name)]} {
                    set y [grid [expr {$top_diff_high - $top_gate_depth - [lindex $metal 1]}]]
                    set sd sd_top
                } elseif {$row eq "top"} {
                    set y [grid [expr {$top_diff_high - [lindex $diff 3]}]]
                    set sd sd_top
                } elseif {[info exists at_channel($name)]} {
                    set y [grid [expr {$bottom_gate_high - [lindex $metal 3]}]]
                    set sd sd_bottom
                } else {
                    set y [grid [expr {$bottom_diff_low - [lindex $diff 1]}]]
                    set sd sd_bottom
                }
                getcell $cell child 0 0 parent [um $x] [um $y]
                set offset [expr {[lindex $size($key) 1] / 2.0 + 0.145}]
                set diff_mid [expr {$y + ([lindex $diff 1] + [lindex $diff 3]) / 2}]
                set mid_of($name) $diff_mid
                if {$left ni $packet_nets} { stub_to $sd $left [grid [expr {$x - $offset}]] $diff_mid }
                if {$right ni $packet_nets} { stub_to $sd $right [grid [expr {$x + $offset}]] $diff_mid }
                if {$extension eq "diode"} {
                    # The body's stub runs on down to its diode, which folds outward from under it.
                    set body [expr {[string match body_* $left] ? $left : $right}]
                    set body_x [grid [expr {[string match body_* $left] ? $x - $offset : $x + $offset}]]
                    lappend diodes [list $body_x [expr {$body_x < 0 ? -1 : 1}]]
                    stub $body_x [track_y sd_bottom $body] [expr {$diode_high - $diode_width / 2 - 0.145}]
                }
                if {$row eq "top"} {
                    stub_to gate $gate $x [expr {$y + [lindex $metal 1] + 0.115}]
                } else {
                    stub_to gate $gate $x [expr {$y + [lindex $metal 3] - 0.115}]
                }
                if {$extension eq "packet" && $packet_length > 0.01} {
                    # Packet diffusion under the drain stub, so the drain holds the packet area. It keeps
                    # 0.08 um from the gate's end cap.
                    set side [expr {[string match pkt_* $right] ? 1 : -1}]
                    set inner [expr {$x + $side * ([lindex $size($key) 1] / 2.0 + 0.08)}]
                    set outer [expr {$x + $side * ([lindex $size($key) 1] / 2.0 + 0.08 + $packet_width)}]
                    rect ndiff [expr {min($inner, $outer)}] [expr {$y + [lindex $diff 1] - $packet_length}] \
                        [expr {max($inner, $outer)}] [expr {$y + [lindex $diff 1] + 0.01}]
                }
                if {$in_hole && $row eq "top"} {
                    lappend hole_items [list [expr {$x + [lindex $diff 0]}] [expr {$y + [lindex $metal 1]}] \
                        [expr {$x + [lindex $diff 2]}] [expr {$y + [lindex $diff 3]}]]
                }
            }
        }
    }
}

# PACKET NODES
# Each joins the facing drains of its two columns: first metal across the bottom row and into the charge
# switch, and a third-metal riser between them over the middle channel. A first-metal riser ran beside
# the three gate stubs, which added 2.5 fF to the packet.
foreach packet $packets {
    lassign $packet index x net
    set top_x {}
    set bottom_xs {}
    set bottom_mids {}
    foreach step {-1 1} {
        set neighbour [lindex $columns [expr {$index + $step}]]
        set neighbour_x [lindex $centers [expr {$index + $step}]]
        foreach row {top bottom} device [lrange $neighbour 1 2] {
            if {$device eq {}} { continue }
            lassign $device name model key left gate right
            if {($step < 0 ? $right : $left) ne $net} { error "$name does not face $net" }
            set offset [expr {[lindex $size($key) 1] / 2.0 + 0.145}]
            set terminal_x [grid [expr {$step < 0 ? $neighbour_x + $offset : $neighbour_x - $offset}]]
            if {$row eq "top"} {
                set top_x $terminal_x
                set top_mid $mid_of($name)
            } else {
                lappend bottom_xs $terminal_x
                lappend bottom_mids $mid_of($name)
            }
        }
    }
    if {$top_x eq {} || [llength $bottom_xs] != 2} { error "packet $net needs one top and two bottom drains" }
    if {[lindex $bottom_mids 0] != [lindex $bottom_mids 1]} { error "packet $net drains are not level" }
    set bottom_mid [lindex $bottom_mids 0]
    rect metal1 [expr {[tcl::mathfunc::min {*}$bottom_xs] - $half_stub}] [expr {$bottom_mid - 0.16}] \
        [expr {[tcl::mathfunc::max {*}$bottom_xs] + $half_stub}] [expr {$bottom_mid + 0.16}]
    rect metal1 [expr {min($top_x, $x) - $half_stub}] [expr {$top_mid - 0.16}] \
        [expr {max($top_x, $x) + $half_stub}] [expr {$top_mid + 0.16}]
    foreach y [list $bottom_mid $top_mid] {
        via1 $x $y
        via2 $x $y
    }
    rect metal3 [expr {$x - 0.15}] $bottom_mid [expr {$x + 0.15}] $top_mid
}

# TRUNKS
# A net in more than one channel joins its tracks by a first-metal column through the rows. The precharge
# dummy's gate track runs up to the VDD rail instead.
foreach trunk $trunks {
    lassign $trunk net x
    if {$net eq "vdd_tie"} {
        set y [track_y gate $net]
        stub $x [expr {$y - 0.16}] [expr {$height - $rail_width / 2}]
        via1 $x $y
        lappend trunk_nets $net
        continue
    }
    set levels {}
    foreach channel {sd_top gate sd_bottom} {
        if {[info exists track_of($channel,$net)]} { lappend levels [track_y $channel $net $x] }
    }
    if {[llength $levels] < 2} { error "trunk $net reaches [llength $levels] channel" }
    stub $x [expr {[tcl::mathfunc::min {*}$levels] - 0.16}] [expr {[tcl::mathfunc::max {*}$levels] + 0.16}]
    foreach y $levels { via1 $x $y }
    lappend trunk_nets $net
}
foreach key [array names track_of] {
    lassign [split $key ,] channel net
    set channels_of($net) [expr {[info exists channels_of($net)] ? $channels_of($net) + 1 : 1}]
}
foreach net [array names channels_of] {
    if {$channels_of($net) > 1 && $net ni $trunk_nets} { error "net $net needs a trunk" }
}

# TRACKS DRAWN
proc track {y low high} {
    global track_width
    rect metal2 $low [expr {$y - $track_width / 2}] $high [expr {$y + $track_width / 2}]
}
foreach key [array names track_of] {
    lassign [split $key ,] channel net
    if {$channel eq "gate" && [info exists crossed($net)]} { continue }
    lassign $span($key) low high
    track [track_y $channel $net] [expr {$low - 0.2}] [expr {$high + 0.2}]
}
foreach trunk $trunks {
    lassign $trunk net x
    foreach channel {sd_top gate sd_bottom} {
        if {![info exists track_of($channel,$net)]} { continue }
        if {$channel eq "gate" && [info exists crossed($net)]} { continue }
        lassign $span($channel,$net) low high
        set y [track_y $channel $net]
        rect metal2 [expr {min($low, $x) - 0.2}] [expr {$y - $track_width / 2}] \
            [expr {max($high, $x) + 0.2}] [expr {$y + $track_width / 2}]
    }
}

# LATCH OUTPUT CROSSING
# OUT steps down to the lower track through a local-interconnect jog on the axis; OUTB rises to the upper
# track over it on third metal. A first-metal jog took 0.05 fF more from the tail trunks than OUTB did,
# which moved the held-input trip by 1.2 mV.
set upper [track_y gate OUT -1]
set lower [track_y gate OUTB -1]
set bridge 0.6
lassign $span(gate,OUT) low high
track $upper [expr {$low - 0.2}] 0.2
track $lower -0.2 [expr {$high + 0.2}]
foreach y [list $upper $lower] {
    via1 0 $y
    rect viali -0.085 [expr {$y - 0.085}] 0.085 [expr {$y + 0.085}]
}
rect locali -0.085 [expr {$lower - 0.165}] 0.085 [expr {$upper + 0.165}]
lassign $span(gate,OUTB) low high
track $lower [expr {$low - 0.2}] [expr {0.2 - $bridge}]
track $upper [expr {$bridge - 0.2}] [expr {$high + 0.2}]
via2 [expr {-$bridge}] $lower
via2 $bridge $upper
rect metal3 [expr {-$bridge - 0.25}] [expr {$lower - 0.25}] [expr {-$bridge + 0.25}] $upper
rect metal3 [expr {-$bridge - 0.25}] [expr {$upper - 0.25}] [expr {$bridge + 0.25}] [expr {$upper + 0.25}]

# RAILS AND TAPS
rect metal1 $x_min 0 $x_max $rail_width
rect metal1 $x_min [expr {$height - $rail_width}] $x_max $height
rect psd [expr {$x_min + 0.15}] 0.15 [expr {$x_max - 0.15}] [expr {$rail_width - 0.1}]
# The contact strip stops 0.15 um short of the tap's ends; at 0.05 um Magic placed an end cut within
# 0.12 um of the tap's edge (licon.7) at some cell widths.
rect psc [expr {$x_min + 0.3}] 0.215 [expr {$x_max - 0.3}] 0.385
rect locali [expr {$x_min + 0.1}] 0.135 [expr {$x_max - 0.1}] 0.465
rect viali [expr {$x_min + 0.25}] 0.215 [expr {$x_max - 0.25}] 0.385
set ntap_low [expr {$height - $rail_width + 0.05}]
rect nsd [expr {$x_min + 0.2}] [expr {$ntap_low}] [expr {$x_max - 0.2}] [expr {$height - 0.2}]
rect nsc [expr {$x_min + 0.4}] [expr {$ntap_low + 0.08}] [expr {$x_max - 0.4}] [expr {$ntap_low + 0.25}]
rect locali [expr {$x_min + 0.3}] [expr {$ntap_low}] [expr {$x_max - 0.3}] [expr {$ntap_low + 0.33}]
rect viali [expr {$x_min + 0.45}] [expr {$ntap_low + 0.08}] [expr {$x_max - 0.45}] [expr {$ntap_low + 0.25}]

# WELLS
# One n-well over the whole top row, and one deep n-well under both input devices, with a p-well hole for
# each: the hole's tap is that device's body node.
rect nwell $x_min [grid $well_low] $x_max $height
set hole_boxes {}
foreach items $holes {
    set box_low_x 1e9; set box_low_y 1e9; set box_high_x -1e9; set box_high_y -1e9
    foreach item $items {
        lassign $item a b c d
        set box_low_x [expr {min($box_low_x, $a)}]
        set box_low_y [expr {min($box_low_y, $b)}]
        set box_high_x [expr {max($box_high_x, $c)}]
        set box_high_y [expr {max($box_high_y, $d)}]
    }
    set hole [list [expr {$box_low_x - $well_to_ndiff}] [expr {$box_low_y - 0.2}] \
        [expr {$box_high_x + $well_to_ndiff}] [expr {$box_high_y + $well_to_ndiff}]]
    lappend hole_boxes $hole
}
set dnwell_box [list 1e9 1e9 -1e9 -1e9]
foreach hole $hole_boxes {
    clear_rect nwell {*}$hole
    lassign $hole a b c d
    lassign $dnwell_box e f g h
    set dnwell_box [list [expr {min($a, $e)}] [expr {min($b, $f)}] [expr {max($c, $g)}] [expr {max($d, $h)}]]
}
# The p-well taps go in after the holes are cut, since diffusion painted on n-well turns into the other
# kind.
foreach tap $taps {
    lassign $tap x low
    rect psd [expr {$x - 0.205}] $low [expr {$x + 0.205}] $top_diff_high
    rect psc [expr {$x - 0.085}] [expr {$low + 0.12}] [expr {$x + 0.085}] [expr {$top_diff_high - 0.12}]
    rect locali [expr {$x - 0.085}] [expr {$low + 0.04}] [expr {$x + 0.085}] [expr {$top_diff_high - 0.04}]
    rect viali [expr {$x - 0.085}] [expr {$low + 0.2}] [expr {$x + 0.085}] [expr {$top_diff_high - 0.2}]
}
lassign $dnwell_box a b c d
rect dnwell [expr {$a - $dnwell_enclosure}] [expr {$b - $dnwell_enclosure}] \
    [expr {$c + $dnwell_enclosure}] [expr {$d + $dnwell_enclosure}]
if {$b - $dnwell_enclosure - $nwell_over_dnwell < $well_low - 0.01} { error "deep n-well below the n-well edge" }

# BODY DIODES
# Each is one strip folded into lanes, so its area and perimeter are those of the straight strip. The
# cathode contact sits at the inner end of the top lane, under the body's stub; the substrate is the anode.
set lane_length [grid [expr {($diode_length - ($diode_lanes - 1) * 0.27) / $diode_lanes}]]
foreach diode $diodes {
    lassign $diode x side
    set inner [expr {$x - $side * 0.205}]
    set outer [expr {$inner + $side * $lane_length}]
    for {set lane 0} {$lane < $diode_lanes} {incr lane} {
        set high [expr {$diode_high - $lane * ($diode_width + 0.27)}]
        set low [expr {$high - $diode_width}]
        rect ndiode [expr {min($inner, $outer)}] $low [expr {max($inner, $outer)}] $high
        if {$lane == $diode_lanes - 1} { continue }
        set end [expr {$lane % 2 == 0 ? $outer : $inner}]
        set back [expr {$end - $side * ($lane % 2 == 0 ? 1 : -1) * $diode_width}]
        rect ndiode [expr {min($end, $back)}] [expr {$low - 0.27}] [expr {max($end, $back)}] $low
    }
    set mid [expr {$diode_high - $diode_width / 2}]
    rect ndiodec [expr {$x - 0.085}] [expr {$mid - 0.085}] [expr {$x + 0.085}] [expr {$mid + 0.085}]
    rect locali [expr {$x - 0.165}] [expr {$mid - 0.085}] [expr {$x + 0.165}] [expr {$mid + 0.085}]
    rect viali [expr {$x - 0.085}] [expr {$mid - 0.085}] [expr {$x + 0.085}] [expr {$mid + 0.085}]
}

# BODY CAPACITORS
# Drawn alike and mirrored over the pair, bottom plates on VSS; each top plate reaches its body track in
# the upper channel through a fourth-metal strap that clears the bottom plate.
lassign $size(cap) cap_w cap_l
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 generated w $cap_w l $cap_l
set cap_cell [instance list celldef generated]
select cell generated
delete
load $cap_cell
set cap_metal3 [selection_um metal3]
set cap_metal4 [selection_um metal4]
load sense_slice
set cap_half [expr {([lindex $cap_metal3 2] - [lindex $cap_metal3 0]) / 2}]
# The straps' third-metal islands beside the axis keep 1.2 um from the bottom plates.
set cap_x [grid [expr {$strap_offset + 0.25 + 1.25 + $cap_half}]]
set cap_y [grid [expr {max($height / 2, [track_y sd_top body_ref] + 1.0 - [lindex $cap_metal4 3])}]]
if {$cap_y + [lindex $cap_metal3 3] > $height} { error "capacitor above the cell" }
foreach side {-1 1} body {body_ref body_ml} {
    set body_y [track_y sd_top $body]
    if {$cap_y + [lindex $cap_metal3 1] < $rail_width + 0.3} { error "capacitor below the VSS rail" }
    if {$body_y > $cap_y + [lindex $cap_metal4 3] - 1.0} { error "body track above the top plate" }
    if {$side < 0} {
        getcell $cap_cell h child 0 0 parent [um [expr {-$cap_x}]] [um $cap_y]
    } else {
        getcell $cap_cell child 0 0 parent [um $cap_x] [um $cap_y]
    }
    set strap_x [expr {$side * $strap_offset}]
    set plate_x [expr {$side * ($cap_x - $cap_half + 1.5)}]
    set strap_y [expr {$body_y + 0.5}]
    rect metal4 [expr {min($strap_x, $plate_x) - 0.25}] [expr {$strap_y - 0.25}] \
        [expr {max($strap_x, $plate_x) + 0.25}] [expr {$strap_y + 0.25}]
    via3 $strap_x $strap_y
    via2 $strap_x $body_y
    rect metal3 [expr {$strap_x - 0.25}] $body_y [expr {$strap_x + 0.25}] $strap_y
    # Bottom plate to the VSS rail
    set strap_x [grid [expr {$side * $cap_x}]]
    rect metal3 [expr {$strap_x - 0.6}] 0.05 [expr {$strap_x + 0.6}] [expr {$cap_y + [lindex $cap_metal3 1] + 0.5}]
    foreach dx {-0.3 0.3} {
        via2 [expr {$strap_x + $dx}] 0.3
        via1 [expr {$strap_x + $dx}] 0.3
    }
}

# LABELS
# Ports on their metal in this cell, numbered in the schematic's order, and the two body nodes.
set ports {ML REF SEN DIS CHG PARK STEP_REF STEP_ML PRE_B OUT OUTB VDD VSS}
set index 1
foreach net $ports {
    if {$net eq "VDD"} {
        box [um $x_min] [um [expr {$height - $rail_width}]] [um [expr {$x_min + 0.5}]] [um $height]
        label $net c metal1
    } elseif {$net eq "VSS"} {
        box [um $x_min] 0um [um [expr {$x_min + 0.5}]] [um $rail_width]
        label $net c metal1
    } else {
        foreach channel {gate sd_top sd_bottom} {
            if {[info exists track_of($channel,$net)]} { break }
        }
        set low [lindex $span($channel,$net) 0]
        set y [track_y $channel $net $low]
        box [um [expr {$low - 0.2}]] [um [expr {$y - 0.15}]] [um [expr {$low + 0.1}]] [um [expr {$y + 0.15}]]
        label $net c metal2
    }
    port make $index
    incr index
}
foreach net {body_ref body_ml} {
    set y [track_y sd_bottom $net]
    set low [lindex $span(sd_bottom,$net) 0]
    box [um [expr {$low - 0.2}]] [um [expr {$y - 0.15}]] [um [expr {$low + 0.1}]] [um [expr {$y + 0.15}]]
    label $net c metal2
}

# OUTPUT
select top cell
puts "sense_slice: [format %.2f [expr {$x_max - $x_min}]] x [format %.2f $height] um"
box [um $x_min] 0um [um $x_max] [um $height]
property FIXED_BBOX "[expr {round($x_min * 200)}] 0 [expr {round($x_max * 200)}] [expr {round($height * 200)}]"
cd $out_dir
save sense_slice
writeall force
gds write sense_slice.gds
quit -noprompt
