# ---------------------------------------------------------------------------
# pre_core.tcl   preamplifier core drawn from the kit's generators
# ---------------------------------------------------------------------------
# Run from the project root (make layout). Sizes, fingers, bends and
# connections come from circuits/pre_core.sp, pre_ota.sp and prs.sp.

set netlists {circuits/pre_core.sp circuits/pre_ota.sp circuits/prs.sp}
set top      pre_core
set gds_out  build/layout/pre_core.gds

# ---------------------------------------------------------------------------
# Rules and pitches (um)
# ---------------------------------------------------------------------------
set wire_w        0.22  ;# M2 stubs, M3 tracks
set trunk_w       0.30  ;# M4 trunks
set via_end       0.16  ;# metal past a via centre where a wire ends
set track_pitch   0.60
set track_gap     0.80  ;# between two spans sharing a track
set trunk_pitch   0.80
set device_gap    1.00
set tap_h         1.00  ;# diffusion height of a tap strip
set tap_gap       0.80  ;# tap strip to device box
set channel_gap   0.50  ;# row or tap edge to the nearest track
set row_gap       1.60
set well_margin   0.50
set shield_gap    1.50  ;# least gap between x and pre_out spans in a channel
set gate_push     0.40  ;# gate contact offset of narrow devices
set narrow_w      0.50
set res_space     0.40  ;# poly gap between resistor segments
set cap_gap       1.00  ;# Metal5 gap between unit plates
set cap_cover     20    ;# TopMetal1 width over a unit, percent
set tm1_strap     2.00
set m5_strap      4.00
set tm2_w         2.00
set tap_stub_x    -1.20 ;# tap strip's stub, left of a row's first device
set pre_out_clear 6.00  ;# pre_out column to the x jog
set array_top     -14.0 ;# below the rows, room for the jogs
set jog_sub       -5.00
set jog_x         -7.00
set stack_y       -6.00 ;# pre_out from Metal4 up to TopMetal2

# ---------------------------------------------------------------------------
# Netlist reader
# ---------------------------------------------------------------------------
proc si_value {text} {
    set text [string tolower $text]
    if {![regexp {^([-+]?[0-9.]+(e[-+]?[0-9]+)?)(meg|[fpnumk])?} $text -> number exponent suffix]} {
        error "not a number: $text"
    }
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
    if {$suffix ne ""} {set number [expr {$number * [dict get $scale $suffix]}]}
    return [expr {double($number)}]
}

proc microns {text} {expr {[si_value $text] * 1e6}}

proc read_netlist {path} {
    global subckt
    set handle [open $path]
    set text [string tolower [read $handle]]
    close $handle
    set lines {}
    foreach raw [split $text \n] {
        set line [string trim $raw]
        regsub {\s[;$].*$} $line {} line
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set name ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            .subckt {
                set name [lindex $words 1]
                dict set subckt $name ports [lrange $words 2 end]
                dict set subckt $name cards {}
            }
            .ends {set name ""}
            default {
                if {$name ne "" && [string index $line 0] eq "x"} {
                    dict with subckt $name {lappend cards $words}
                }
            }
        }
    }
}

# Flattened devices: name model nodes params, with the schematic's net
# names (x1/n becomes x1_n).
proc expand_subckt {cell prefix map} {
    global subckt
    set devices {}
    foreach words [dict get $subckt $cell cards] {
        set params [dict create]
        set nodes {}
        set model ""
        foreach word [lrange $words 1 end] {
            if {[string match *=* $word]} {
                lassign [split $word =] key value
                dict set params $key $value
            } else {
                if {$model ne ""} {lappend nodes $model}
                set model $word
            }
        }
        set nets {}
        foreach node $nodes {
            if {[dict exists $map $node]} {
                lappend nets [dict get $map $node]
            } elseif {$node eq "0"} {
                lappend nets 0
            } else {
                lappend nets "$prefix$node"
            }
        }
        set name "$prefix[lindex $words 0]"
        if {[dict exists $subckt $model]} {
            set inner [dict create]
            foreach port [dict get $subckt $model ports] net $nets {dict set inner $port $net}
            lappend devices {*}[expand_subckt $model "${name}_" $inner]
        } else {
            lappend devices [list $name $model $nets $params]
        }
    }
    return $devices
}

foreach path $netlists {read_netlist $path}
set ports [dict get $subckt $top ports]
set identity [dict create]
foreach port $ports {dict set identity $port $port}
set devices [expand_subckt $top "" $identity]

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
proc snap {value} {format %.2f [expr {round($value * 100.0) / 100.0}]}

proc paint_box {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set upper [expr {max($y1, $y2)}]
    box values [snap $left] [snap $bottom] [snap $right] [snap $upper]
    paint $layer
}

# Centres are snapped before the half width is added, so that rounding
# never leaves a wire or a cut 10 nm short.
proc hwire {layer x1 x2 y width} {
    set y [snap $y]
    set half [expr {$width / 2.0}]
    paint_box $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set x [snap $x]
    set half [expr {$width / 2.0}]
    paint_box $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Cuts go in last, so that no later paint lands on a contact.
set cuts {}
proc cut {layer x y {size 0.20}} {
    global cuts
    lappend cuts [list $layer $x $y $size]
}

proc paint_cuts {} {
    global cuts
    foreach item $cuts {
        lassign $item layer x y size
        set x [snap $x]
        set y [snap $y]
        set half [expr {$size / 2.0}]
        paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    set cuts {}
}

proc place {cell name x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $cell
    identify $name
}

proc put_label {text layer x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $text c $layer
}

# ---------------------------------------------------------------------------
# Device cells
# ---------------------------------------------------------------------------
# Every generated cell is measured once: its box and the positions of its
# terminals relative to the box's lower-left corner.
load $top -force
box values 0 0 0 0
set cell_cache [dict create]

proc label_at {name} {
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc generate {kind args} {
    global cell_cache top
    set key [list $kind {*}$args]
    if {[dict exists $cell_cache $key]} {return [dict get $cell_cache $key]}
    # Named here: the toolkit's own cell names hash the parameter values
    # weakly, and two devices of this core fell on one name.
    set cell "${kind}_[dict size $cell_cache]"
    set parameters [magic::gencell_defaults $kind sg13g2 $args]
    cellname create $cell
    pushstack $cell
    sg13g2::${kind}_draw $parameters
    property library sg13g2
    property gencell $kind
    property parameters $parameters
    popstack
    load $cell
    units microns
    select top cell
    lassign [box values] x1 y1 x2 y2
    set info [dict create cell $cell width [expr {$x2 - $x1}] height [expr {$y2 - $y1}]]
    if {$kind eq "rppd"} {
        foreach end {R1 R2} {
            lassign [label_at $end] x y
            dict set info $end [list [expr {$x - $x1}] [expr {$y - $y1}]]
        }
    } elseif {$kind eq "cap_cmim"} {
        select clear
        select area mimcc
        lassign [select bbox] tx1 ty1 tx2 ty2
        select clear
        dict set info top_plate [list [expr {($tx2 - $tx1) / 2.0}] [expr {($ty2 - $ty1) / 2.0}]]
    } else {
        set fingers [dict get $args nf]
        if {$fingers == 1} {
            lassign [label_at D] dx dy
            lassign [label_at S] sx sy
            lassign [label_at G] gx gy
        } else {
            lassign [label_at D0] dx dy
            lassign [label_at S1] sx sy
            lassign [label_at G0] gx gy
        }
        set pitch [expr {$sx - $dx}]
        set diffusions {}
        set gates {}
        for {set index 0} {$index <= $fingers} {incr index} {
            lappend diffusions [list [expr {$dx - $x1 + $index * $pitch}] [expr {$dy - $y1}]]
            if {$index < $fingers} {
                lappend gates [list [expr {$gx - $x1 + $index * $pitch}] [expr {$gy - $y1}]]
            }
        }
        dict set info diffusions $diffusions
        dict set info gates $gates
    }
    load $top
    units microns
    dict set cell_cache $key $info
    return $info
}

proc mos_cell {model width length fingers} {
    global gate_push narrow_w
    set finger_w [expr {round($width / $fingers / 0.01) * 0.01}]
    set extra {}
    if {$finger_w < $narrow_w} {set extra [list gate_to_polycont $gate_push]}
    return [generate $model w $finger_w l $length nf $fingers botc 0 topc 1 guard 0 {*}$extra]
}

# One rppd with b bends is drawn as b+1 straight segments in series,
# because the generator's own bent rppd leaves the last segment open when
# the count is even. The segment length keeps the kit model's resistance:
# each segment adds two contact heads (2 rz) where the bent device has two
# in all, and the bends' share of leff is spread over the segments.
proc segment_length {width length bends} {
    set weff [expr {$width + 0.006}]
    set leff [expr {($bends + 1) * $length + (2.0 / 1.85 * $weff + 0.18) * $bends}]
    set head [expr {2.0 * 35.0 / $width * $weff / 260.0}]
    return [expr {round(($leff - $bends * $head) / ($bends + 1) / 0.01) * 0.01}]
}

# ---------------------------------------------------------------------------
# Devices by name
# ---------------------------------------------------------------------------
set device_by_name [dict create]
set caps {}
foreach device $devices {
    lassign $device name model nets params
    switch -- $model {
        sg13_lv_nmos - sg13_lv_pmos - sg13_hv_nmos - sg13_hv_pmos - rppd {
            dict set device_by_name $name $device
        }
        cap_cmim {lappend caps $device}
        default {error "no drawing for $name ($model)"}
    }
}

proc param {device key default} {
    set params [lindex $device 3]
    if {[dict exists $params $key]} {return [dict get $params $key]}
    return $default
}

# Terminals of a placed item: net, x, y, side (down to the channel below,
# up to the channel above), all relative to the item's lower-left corner.
proc mos_item {device} {
    lassign $device name model nets params
    lassign $nets drain gate source body
    set fingers [expr {int([param $device ng 1])}]
    set info [mos_cell $model [microns [param $device w 1u]] [microns [param $device l 1u]] $fingers]
    set terminals {}
    set index 0
    foreach spot [dict get $info diffusions] {
        set net [expr {$index % 2 == 0 ? $drain : $source}]
        lappend terminals [list $net {*}$spot down diffusion]
        incr index
    }
    foreach spot [dict get $info gates] {
        lappend terminals [list $gate {*}$spot up gate]
    }
    return [dict create name $name info $info terminals $terminals body $body kind $model]
}

# Input pair: one generated device of 2n + 2 fingers, drains shared by
# finger pairs in the order ABBA, one dummy finger at each end with every
# terminal on the common source.
proc pair_item {first second} {
    lassign $first name_a model nets_a
    lassign $second name_b model_b nets_b
    lassign $nets_a drain_a gate_a source body
    lassign $nets_b drain_b gate_b source_b body_b
    if {$source ne $source_b || $body ne $body_b || $model ne $model_b} {
        error "$name_a and $name_b do not share source and well"
    }
    foreach key {w l ng} {
        if {[param $first $key 1] ne [param $second $key 1]} {error "$name_a and $name_b differ in $key"}
    }
    set ng [expr {int([param $first ng 1])}]
    set fingers [expr {$ng % 2 == 0 ? $ng : 2 * $ng}]
    set finger_w [expr {[microns [param $first w 1u]] / $fingers}]
    set units $fingers
    set total [expr {2 * $fingers + 2}]
    set info [mos_cell $model [expr {$finger_w * $total}] [microns [param $first l 1u]] $total]
    set order {}
    for {set unit 0} {$unit < $units} {incr unit} {
        lappend order [expr {($unit % 4 == 0 || $unit % 4 == 3) ? "a" : "b"}]
    }
    set terminals {}
    set diffusions [dict get $info diffusions]
    set last [expr {[llength $diffusions] - 1}]
    set index 0
    foreach spot $diffusions {
        if {$index % 2 == 1 || $index == 0 || $index == $last} {
            set net $source
        } else {
            set net [expr {[lindex $order [expr {$index / 2 - 1}]] eq "a" ? $drain_a : $drain_b}]
        }
        lappend terminals [list $net {*}$spot down diffusion]
        incr index
    }
    set index 0
    foreach spot [dict get $info gates] {
        if {$index == 0 || $index == 2 * $units + 1} {
            set net $source
        } else {
            set net [expr {[lindex $order [expr {($index - 1) / 2}]] eq "a" ? $gate_a : $gate_b}]
        }
        lappend terminals [list $net {*}$spot up gate]
        incr index
    }
    return [dict create name "${name_a}_${name_b}" info $info terminals $terminals body $body kind $model]
}

proc res_item {device} {
    global res_space
    lassign $device name model nets params
    lassign $nets first second body
    set width [microns [param $device w 0.5u]]
    set length [microns [param $device l 1u]]
    set bends [expr {int([param $device b 0])}]
    set segment [segment_length $width $length $bends]
    set info [generate rppd w $width l $segment nx 1 snake 0 bar 0 guard 0 vias 0]
    set pitch [expr {[dict get $info width] + $res_space}]
    set count [expr {$bends + 1}]
    lassign [dict get $info R2] x_low y_low
    lassign [dict get $info R1] x_high y_high
    set last_y [expr {$count % 2 == 0 ? $y_low : $y_high}]
    set last_side [expr {$count % 2 == 0 ? "down" : "up"}]
    set terminals [list \
        [list $first $x_low $y_low down head] \
        [list $second [expr {$x_low + ($count - 1) * $pitch}] $last_y $last_side head]]
    return [dict create name $name info $info terminals $terminals body $body kind rppd \
        count $count pitch $pitch width [expr {($count - 1) * $pitch + [dict get $info width]}]]
}

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
# From the Metal5 array upward. Matched pairs sit side by side or mirror
# about the row centre (the followers and their sinks); patterns
# after the named devices pick up any device added to a block.
set row_plan {
    {prs_n  nmos {xprs_xsk1 xprs_xls1 xprs_xls2 xprs_xsk2 xprs_*}}
    {prs_p  pmos {xprs_xmr1 xprs_xmr2 xprs_*}}
    {pair   pair {{xota_xm1 xota_xm2}}}
    {p_load pmos {xota_xmib xota_xmtail xota_xmbn xota_xmbl5 xota_xmbl6 xota_xmbn2
                  xota_xmcb xota_xm9 xota_xm7 xota_xm8 xota_xm10 xota_*}}
    {n_load nmos {xota_xmnb xota_xm3 xota_xm4 xota_xm5 xota_xm6 xota_xmb5 xota_xmb6
                  xota_xmnb2 xota_xmcbn xota_*}}
    {r_sink rppd {xota_xrn* xota_xr3* xota_xr4*}}
    {r_load rppd {xota_xr7* xota_xr8* xota_*}}
}

set placed [dict create]
set rows {}
foreach plan $row_plan {
    lassign $plan row_name kind patterns
    set items {}
    if {$kind eq "pair"} {
        lassign [lindex $patterns 0] name_a name_b
        lappend items [pair_item [dict get $device_by_name $name_a] [dict get $device_by_name $name_b]]
        dict set placed $name_a 1
        dict set placed $name_b 1
        set kind pmos
    } else {
        foreach pattern $patterns {
            foreach name [lsort -dictionary [dict keys $device_by_name $pattern]] {
                set device [dict get $device_by_name $name]
                if {[dict exists $placed $name] || ![string match "*$kind" [lindex $device 1]]} continue
                dict set placed $name 1
                lappend items [expr {$kind eq "rppd" ? [res_item $device] : [mos_item $device]}]
            }
        }
    }
    if {[llength $items] == 0} continue
    lappend rows [dict create name $row_name kind $kind items $items]
}
foreach name [dict keys $device_by_name] {
    if {![dict exists $placed $name]} {error "$name has no place in the row plan"}
}

# Substrate net: the NMOS body
set substrate ""
foreach name [dict keys $device_by_name] {
    set device [dict get $device_by_name $name]
    if {[string match *nmos [lindex $device 1]]} {set substrate [lindex $device 2 3]}
}

# ---------------------------------------------------------------------------
# Horizontal placement
# ---------------------------------------------------------------------------
# Trunk nets get one Metal4 column each left of the rows, x rightmost and
# the substrate net leftmost; pre_out has its own column right of the rows.
set row_index 0
foreach row $rows {
    set cursor 0.0
    set items {}
    foreach item [dict get $row items] {
        dict set item x $cursor
        set width [expr {[dict exists $item width] ? [dict get $item width] : [dict get $item info width]}]
        set cursor [expr {$cursor + $width + $device_gap}]
        lappend items $item
    }
    dict set row items $items
    dict set row width [expr {$cursor - $device_gap}]
    set height 0.0
    foreach item $items {set height [expr {max($height, [dict get $item info height])}]}
    dict set row height $height
    set tap_net $substrate
    set well [expr {[dict get $row kind] eq "pmos"}]
    if {[dict get $row kind] eq "rppd" && [dict get [lindex $items 0] body] ne $substrate} {set well 1}
    if {$well} {
        set tap_net [dict get [lindex $items 0] body]
        foreach item $items {
            if {[dict get $item body] ne $tap_net} {error "row [dict get $row name] mixes wells"}
        }
    }
    dict set row tap_net $tap_net
    dict set row well $well
    lset rows $row_index $row
    incr row_index
}

# Channels: below and above each row, with the terminals that reach them.
# The tap strip joins the channel below through one stub at its left end.
proc row_channels {row} {
    global tap_stub_x
    set below [list [list [dict get $row tap_net] $tap_stub_x tap]]
    set above {}
    foreach item [dict get $row items] {
        foreach terminal [dict get $item terminals] {
            lassign $terminal net x y side what
            set spot [list $net [expr {[dict get $item x] + $x}] $what]
            if {$side eq "down"} {lappend below $spot} else {lappend above $spot}
        }
    }
    return [list $below $above]
}

set channels {}
foreach row $rows {
    lassign [row_channels $row] below above
    lappend channels $below $above
}

set channel_count [dict create]
foreach channel $channels {
    set seen [dict create]
    foreach spot $channel {dict set seen [lindex $spot 0] 1}
    foreach net [dict keys $seen] {dict incr channel_count $net}
}
set trunk_nets {}
foreach net [lsort -dictionary [dict keys $channel_count]] {
    if {$net eq "pre_out"} continue
    if {[dict get $channel_count $net] > 1 || $net in $ports} {lappend trunk_nets $net}
}
foreach net [list x $substrate] {
    if {$net ni $trunk_nets} {lappend trunk_nets $net}
}
set others [lsearch -all -inline -not -regexp $trunk_nets "^(x|$substrate)\$"]
set trunk_nets [list $substrate {*}$others x]

set trunk_x [dict create]
set index 0
foreach net $trunk_nets {
    dict set trunk_x $net [expr {0.6 + $index * $trunk_pitch}]
    incr index
}
set row_x0 [expr {0.6 + $index * $trunk_pitch + 2.0 - $tap_stub_x}]
set widest 0.0
foreach row $rows {below above} $channels {
    if {"pre_out" in [lmap spot [concat $below $above] {lindex $spot 0}]} {
        set widest [expr {max($widest, [dict get $row width])}]
    }
}
dict set trunk_x pre_out [expr {$row_x0 + $widest + 3.0}]

# ---------------------------------------------------------------------------
# Capacitor array
# ---------------------------------------------------------------------------
# Units are grouped by their plates (top first, as in the schematic): C1
# (x, in), C2 (pre_out, x) and Cinj (in, inj). C2 and Cinj share one row
# at the centre, Cinj amid the C2 units; dummies with both plates on the
# substrate net ring that block and fill a channel column from the block
# up to the array's edge, which carries pre_out out. C1 takes the places
# nearest the centre that are left, and a ring of dummies closes the array.
set groups [dict create]
set unit_w ""
foreach device $caps {
    lassign $device name model nets
    lassign $nets plate_top plate_bottom
    set count [expr {int([param $device m 1])}]
    for {set unit 1} {$unit <= $count} {incr unit} {
        dict lappend groups "$plate_top $plate_bottom" [expr {$count > 1 ? "$name.$unit" : $name}]
    }
    set size [list [microns [param $device w 1u]] [microns [param $device l 1u]]]
    if {$unit_w eq ""} {set unit_w $size} elseif {$size ne $unit_w} {error "$name is not a unit capacitor"}
}
set c2_units   [dict get $groups "pre_out x"]
set cinj_units [dict get $groups "in inj"]
set c1_units   [dict get $groups "x in"]
if {[dict size $groups] != 3} {error "unexpected capacitor groups: [dict keys $groups]"}

set count_c1   [llength $c1_units]
set count_c2   [llength $c2_units]
set count_cinj [llength $cinj_units]
set count_all  [expr {$count_c1 + $count_c2 + $count_cinj}]

set columns [expr {2 * int(ceil(sqrt($count_all) / 2.0))}]
set inner_rows [expr {int(ceil(double($count_all) / $columns))}]
if {$inner_rows % 2} {incr inner_rows}

set places {}
for {set r 0} {$r < $inner_rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set dr [expr {$r - ($inner_rows - 1) / 2.0}]
        set dc [expr {$c - ($columns - 1) / 2.0}]
        lappend places [list [expr {$dr * $dr + $dc * $dc}] [expr {$r + 1}] [expr {$c + 1}]]
    }
}
set places [lsort -real -index 0 [lsort -integer -index 2 [lsort -integer -index 1 $places]]]

# Feedback block: the upper centre row, C2 units either side of Cinj.
# Units of one row face each other with the long sides of their TopMetal1,
# over 12 um apart; units of one column face with the short ends, 2.6 um
# apart, which is why no C2 unit has Cinj or C1 above or below it.
set half_c2 [expr {$count_c2 / 2}]
set block [concat [lrange $c2_units 0 [expr {$half_c2 - 1}]] $cinj_units [lrange $c2_units $half_c2 end]]
set block_row [lindex $places 0 1]
set block_first [expr {($columns - [llength $block]) / 2 + 1}]
set block_last [expr {$block_first + [llength $block] - 1}]
set channel_column [expr {$block_first - 1}]
if {$channel_column < 1 || $block_row < 2} {error "no room for the channel above the feedback block"}

set plates [dict create]
set unit_name [dict create]
set index $block_first
foreach name $block {
    dict set plates "$block_row $index" [expr {$name in $cinj_units ? {in inj} : {pre_out x}}]
    dict set unit_name "$block_row $index" $name
    incr index
}

# Channel and ring of the block. The ring's lower corner on the side away
# from the channel stays C1: the places run out there, and the lower row
# of the ring reaches vss through the other corner.
set reserved {}
for {set r 1} {$r < $block_row} {incr r} {lappend reserved "$r $channel_column"}
for {set c $block_first} {$c <= $block_last + 1} {incr c} {lappend reserved "[expr {$block_row - 1}] $c"}
lappend reserved "$block_row $channel_column" "$block_row [expr {$block_last + 1}]"
for {set c $channel_column} {$c <= $block_last} {incr c} {lappend reserved "[expr {$block_row + 1}] $c"}

set free {}
foreach place $places {
    lassign $place distance r c
    if {[dict exists $plates "$r $c"] || "$r $c" in $reserved} continue
    lappend free "$r $c"
}
if {[llength $free] < $count_c1} {error "[llength $free] places left for $count_c1 C1 units"}
foreach name $c1_units key [lrange $free 0 [expr {$count_c1 - 1}]] {
    dict set plates $key {x in}
    dict set unit_name $key $name
}

# Dummies under the pre_out TopMetal2: the channel, from the array's edge,
# and the ring's row above the block.
set shielded {}
for {set r 0} {$r < $block_row} {incr r} {lappend shielded "$r $channel_column"}
for {set c $block_first} {$c <= $block_last + 1} {incr c} {lappend shielded "[expr {$block_row - 1}] $c"}
set array_rows [expr {$inner_rows + 2}]
set array_columns [expr {$columns + 2}]
for {set r 0} {$r < $array_rows} {incr r} {
    for {set c 0} {$c < $array_columns} {incr c} {
        if {![dict exists $plates "$r $c"]} {
            dict set plates "$r $c" [list $substrate $substrate]
            dict set unit_name "$r $c" "dummy_${r}_$c"
        }
    }
}

# The generator's TopMetal1 strip ends 0.2 um inside the MIM edge, and
# Magic gives each um of the strip's ends about 22 aF to the unit's own
# bottom plate. A strip a fifth as wide as the MIM keeps that at 0.11 fF
# a unit.
set cap [generate cap_cmim w [lindex $unit_w 0] l [lindex $unit_w 1] ccov $cap_cover]
set plate_w [dict get $cap width]
set cap_pitch [expr {$plate_w + $cap_gap}]
lassign [dict get $cap top_plate] tm1_half_x tm1_half_y
set array_x0 [expr {[dict get $trunk_x $substrate] - $plate_w - $cap_gap / 2.0}]
proc unit_x {c} {global array_x0 cap_pitch plate_w; expr {$array_x0 + $c * $cap_pitch + $plate_w / 2.0}}
proc unit_y {r} {global array_top cap_pitch plate_w; expr {$array_top - $r * $cap_pitch - $plate_w / 2.0}}

proc gap_x {c} {global cap_pitch; expr {[unit_x $c] + $cap_pitch / 2.0}}

set x_column -1
for {set c 1} {$c < $array_columns - 2} {incr c} {
    if {[lindex [dict get $plates "1 $c"] 0] eq "x" && [lindex [dict get $plates "1 [expr {$c + 1}]"] 0] eq "x"} {
        set x_column $c
        break
    }
}
if {$x_column < 0} {error "no pair of x plates in the first inner row"}
if {$x_column >= $channel_column - 1} {error "x column $x_column meets the channel"}

# in reaches C1's Metal5 through a TopMetal1 pad in the gap between two C1
# units of one row, where their x strap is left out: below Cinj, past the
# ring, and on the last inner row for the port.
set inj_column -1
dict for {key name} $unit_name {
    if {$name in $cinj_units} {lassign $key inj_row inj_column}
}
set in_row [expr {$array_rows - 2}]
set in_column -1
for {set c [expr {$inj_column - 3}]} {$c > 0} {incr c -1} {
    if {[dict get $plates "$in_row $c"] eq {x in} && [dict get $plates "$in_row [expr {$c + 1}]"] eq {x in}} {set in_column $c; break}
}
if {$in_column < 0} {error "no pair of C1 units on the last inner row"}
set landings [list "[expr {$inj_row + 2}] $inj_column" "$in_row $in_column"]
foreach key $landings {
    lassign $key r c
    foreach cc [list $c [expr {$c + 1}]] {
        if {[dict get $plates "$r $cc"] ne {x in}} {error "no C1 unit at the in landing $r $cc"}
    }
}
set x_lower [expr {[unit_y [expr {$block_row + 1}]] - 2.5}]

# Keep the pre_out column clear of the x jog.
if {[dict get $trunk_x pre_out] < [gap_x $x_column] + $pre_out_clear} {
    dict set trunk_x pre_out [expr {[gap_x $x_column] + $pre_out_clear}]
}

# ---------------------------------------------------------------------------
# Track assignment (left edge)
# ---------------------------------------------------------------------------
proc assign_tracks {channel} {
    global trunk_x row_x0 track_gap shield_gap
    set spans [dict create]
    foreach spot $channel {
        lassign $spot net x
        set x [expr {$x + $row_x0}]
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    foreach net [dict keys $spans] {
        if {[dict exists $trunk_x $net]} {
            lassign [dict get $spans $net] low high
            set column [dict get $trunk_x $net]
            dict set spans $net [list [expr {min($low, $column)}] [expr {max($high, $column)}]]
        }
    }
    if {[dict exists $spans x] && [dict exists $spans pre_out]} {
        lassign [dict get $spans x] x_low x_high
        lassign [dict get $spans pre_out] p_low p_high
        if {$x_high + $shield_gap > $p_low} {error "x and pre_out spans meet: [dict get $spans x], [dict get $spans pre_out]"}
    }
    set order [lsort -real -index 1 [lmap net [dict keys $spans] {list $net {*}[dict get $spans $net]}]]
    set track_end {}
    set tracks [dict create]
    foreach span $order {
        lassign $span net low high
        set chosen -1
        set index 0
        foreach end $track_end {
            set gap $track_gap
            if {$net in {x pre_out}} {set gap $shield_gap}
            if {$end + $gap < $low} {set chosen $index; break}
            incr index
        }
        if {$chosen < 0} {
            set chosen [llength $track_end]
            lappend track_end $high
        } else {
            lset track_end $chosen $high
        }
        dict set tracks $net [list $chosen $low $high]
    }
    return [list [llength $track_end] $tracks]
}

set assignments [lmap channel $channels {assign_tracks $channel}]

# ---------------------------------------------------------------------------
# Vertical placement
# ---------------------------------------------------------------------------
proc channel_height {count} {
    global track_pitch channel_gap
    return [expr {2 * $channel_gap + max(0, $count - 1) * $track_pitch}]
}

set y 0.0
set row_index 0
set track_y {}
foreach row $rows {
    lassign [lindex $assignments [expr {2 * $row_index}]] count_below tracks_below
    lassign [lindex $assignments [expr {2 * $row_index + 1}]] count_above tracks_above
    # tracks below: track 0 nearest the row
    set below_top [expr {$y + [channel_height $count_below]}]
    set ys {}
    foreach net [dict keys $tracks_below] {
        lassign [dict get $tracks_below $net] track
        dict set ys $net [expr {$below_top - $channel_gap - $track * $track_pitch}]
    }
    lappend track_y $ys
    set tap_y0 [expr {$below_top + $channel_gap}]
    set device_y [expr {$tap_y0 + $tap_h + $tap_gap}]
    set row_top [expr {$device_y + [dict get $row height]}]
    set ys {}
    foreach net [dict keys $tracks_above] {
        lassign [dict get $tracks_above $net] track
        dict set ys $net [expr {$row_top + $channel_gap + $track * $track_pitch}]
    }
    lappend track_y $ys
    dict set row tap_y0 $tap_y0
    dict set row device_y $device_y
    dict set row top $row_top
    lset rows $row_index $row
    set y [expr {$row_top + [channel_height $count_above] + $row_gap}]
    incr row_index
}
set rows_top $y

# ---------------------------------------------------------------------------
# Rows: devices, wells, taps, stubs
# ---------------------------------------------------------------------------
set row_index 0
foreach row $rows {
    set base_x $row_x0
    set device_y [dict get $row device_y]
    set kind [dict get $row kind]

    # devices
    foreach item [dict get $row items] {
        set x [expr {$base_x + [dict get $item x]}]
        set info [dict get $item info]
        if {[dict get $item kind] eq "rppd"} {
            set pitch [dict get $item pitch]
            lassign [dict get $info R1] hx high_y
            lassign [dict get $info R2] lx low_y
            for {set segment 0} {$segment < [dict get $item count]} {incr segment} {
                place [dict get $info cell] "[dict get $item name]_$segment" \
                    [expr {$x + $segment * $pitch}] $device_y
                if {$segment > 0} {
                    set head_y [expr {$segment % 2 == 1 ? $high_y : $low_y}]
                    hwire metal1 [expr {$x + ($segment - 1) * $pitch + $lx - 0.23}] \
                        [expr {$x + $segment * $pitch + $lx + 0.23}] [expr {$device_y + $head_y}] 0.30
                }
            }
        } else {
            place [dict get $info cell] [dict get $item name] $x $device_y
        }
    }

    # wells and taps
    set tap_y0 [dict get $row tap_y0]
    set tap_left [expr {$base_x + $tap_stub_x - 0.5}]
    set tap_right [expr {$base_x + [dict get $row width] + 0.3}]
    set tap_mid [expr {$tap_y0 + $tap_h / 2.0}]
    # rppd rows with a body other than the substrate sit in an n-well
    # tied to that body, which reaches past the resistors' heads.
    if {[dict get $row well]} {
        set well_top [dict get $row top]
        if {$kind eq "rppd"} {set well_top [expr {$well_top + $well_margin}]}
        paint_box nwell [expr {$tap_left - $well_margin}] [expr {$tap_y0 - $well_margin}] \
            [expr {$tap_right + $well_margin}] $well_top
        paint_box nsubdiff $tap_left $tap_y0 $tap_right [expr {$tap_y0 + $tap_h}]
        set contact nsubdiffcont
    } else {
        paint_box psubdiff $tap_left $tap_y0 $tap_right [expr {$tap_y0 + $tap_h}]
        set contact psubdiffcont
    }
    hwire metal1 [expr {$tap_left + 0.12}] [expr {$tap_right - 0.12}] $tap_mid 0.30
    hwire $contact [expr {$tap_left + 0.17}] [expr {$tap_right - 0.17}] $tap_mid 0.16
    cut via1 [expr {$base_x + $tap_stub_x}] $tap_mid

    # stubs: Metal2 from each terminal to its track, Via2 on the track
    foreach side {0 1} {
        set channel [lindex $channels [expr {2 * $row_index + $side}]]
        set ys [lindex $track_y [expr {2 * $row_index + $side}]]
        foreach item [dict get $row items] {
            foreach terminal [dict get $item terminals] {
                lassign $terminal net tx ty direction what
                if {($direction eq "down") != ($side == 0)} continue
                set x [expr {$base_x + [dict get $item x] + $tx}]
                set from [expr {$device_y + $ty}]
                set to [dict get $ys $net]
                set beyond [expr {$to < $from ? -$via_end : $via_end}]
                set start [expr {$what eq "head" ? $from - $beyond : $from}]
                vwire metal2 $x $start [expr {$to + $beyond}] $wire_w
                cut via2 $x $to
                if {$what eq "diffusion"} {
                    paint_box metal1 [expr {$x - 0.15}] [expr {$from - 0.30}] [expr {$x + 0.15}] $from
                } elseif {$what eq "head"} {
                    paint_box metal1 [expr {$x - 0.23}] [expr {$from - 0.20}] [expr {$x + 0.23}] [expr {$from + 0.20}]
                    cut via1 $x $from
                }
            }
        }
        if {$side == 0} {
            set x [expr {$base_x + $tap_stub_x}]
            set to [dict get $ys [dict get $row tap_net]]
            vwire metal2 $x [expr {$tap_mid + $via_end}] [expr {$to - $via_end}] $wire_w
            cut via2 $x $to
        }
    }
    incr row_index
}

# ---------------------------------------------------------------------------
# Tracks and trunks
# ---------------------------------------------------------------------------
set trunk_span [dict create]
foreach assignment $assignments ys $track_y {
    lassign $assignment count tracks
    foreach net [dict keys $tracks] {
        lassign [dict get $tracks $net] track low high
        set yt [dict get $ys $net]
        hwire metal3 [expr {$low - $via_end}] [expr {$high + $via_end}] $yt $wire_w
        if {[dict exists $trunk_x $net]} {
            cut via3 [dict get $trunk_x $net] $yt
            if {[dict exists $trunk_span $net]} {
                lassign [dict get $trunk_span $net] bottom upper
                dict set trunk_span $net [list [expr {min($bottom, $yt)}] [expr {max($upper, $yt)}]]
            } else {
                dict set trunk_span $net [list $yt $yt]
            }
        }
    }
}

# ---------------------------------------------------------------------------
# Capacitor array: drawing
# ---------------------------------------------------------------------------
for {set r 0} {$r < $array_rows} {incr r} {
    for {set c 0} {$c < $array_columns} {incr c} {
        place [dict get $cap cell] [dict get $unit_name "$r $c"] \
            [expr {[unit_x $c] - $plate_w / 2.0}] [expr {[unit_y $r] - $plate_w / 2.0}]
    }
}

# Straps join neighbours of one net: Metal5 for the bottom plates (inj
# stays alone), TopMetal1 for the top plates. C2's top plates are joined on
# TopMetal2 only. Straps stay out of the MIM area and are narrow, because
# Magic counts a strap over the other plate's Metal5 as wiring capacitance;
# only the straps between dummies under the pre_out TopMetal2 are as wide
# as a plate, so that they close the vss shield below it.
set half_gap [expr {$cap_pitch / 2.0}]
set m5_reach [expr {$cap_gap / 2.0 + 0.3}]
set tm1_reach_x [expr {$half_gap - $tm1_half_x + 0.5}]
set tm1_reach_y [expr {$half_gap - $tm1_half_y + 0.5}]
for {set r 0} {$r < $array_rows} {incr r} {
    for {set c 0} {$c < $array_columns} {incr c} {
        lassign [dict get $plates "$r $c"] top_net bottom_net
        foreach {dr dc} {0 1 1 0} {
            set key "[expr {$r + $dr}] [expr {$c + $dc}]"
            if {![dict exists $plates $key]} continue
            lassign [dict get $plates $key] other_top other_bottom
            set xc [expr {[unit_x $c] + $dc * $half_gap}]
            set yc [expr {[unit_y $r] - $dr * $half_gap}]
            if {$bottom_net eq $other_bottom && $bottom_net ne "inj"} {
                if {$dc} {
                    hwire metal5 [expr {$xc - $m5_reach}] [expr {$xc + $m5_reach}] $yc $m5_strap
                } else {
                    vwire metal5 $xc [expr {$yc - $m5_reach}] [expr {$yc + $m5_reach}] $m5_strap
                }
            }
            if {$dc && "$r $c" in $landings} continue
            if {$top_net eq $other_top && $top_net ne "pre_out" && "inj" ni [list $bottom_net $other_bottom]} {
                set width [expr {"$r $c" in $shielded && $key in $shielded ? $plate_w : $tm1_strap}]
                if {$dc} {
                    hwire metal6 [expr {$xc - $tm1_reach_x}] [expr {$xc + $tm1_reach_x}] $yc $width
                } else {
                    vwire metal6 $xc [expr {$yc - $tm1_reach_y}] [expr {$yc + $tm1_reach_y}] $width
                }
                if {$top_net eq $substrate && $bottom_net eq $substrate && $other_bottom eq $substrate} {
                    cut via5 $xc $yc 0.62
                }
            }
        }
    }
}

# Shield under pre_out: the dummies' TopMetal1 covers whole plates
set half [expr {$plate_w / 2.0}]
foreach key $shielded {
    lassign $key r c
    paint_box metal6 [expr {[unit_x $c] - $half}] [expr {[unit_y $r] - $half}] \
        [expr {[unit_x $c] + $half}] [expr {[unit_y $r] + $half}]
}

# Along the channel the shield reaches 1 um into the neighbours' MIM, over
# their Metal5 margins, which the TopMetal2's fringe would reach otherwise.
set reach [expr {$half + $cap_gap + 0.6 + 1.0}]
for {set r 1} {$r < $block_row} {incr r} {
    foreach side {-1 1} {
        if {"$r [expr {$channel_column + $side}]" in $shielded} continue
        set xc [unit_x $channel_column]
        set low [expr {[unit_y $r] - $half_gap}]
        if {"[expr {$r + 1}] [expr {$channel_column + $side}]" in $shielded} {set low [unit_y [expr {$r + 1}]]}
        paint_box metal6 [expr {$xc + $side * $half}] $low [expr {$xc + $side * $reach}] [expr {[unit_y $r] + $half_gap}]
    }
}

# in landings: TopMetal1 pad, TopVia1 onto the Metal5 strap, TopVia2. The
# pad reaches well into both MIMs, as MIM.e keeps TopMetal1 edges that
# run beside a MIM edge 0.6 um from it.
foreach key $landings {
    lassign $key r c
    hwire metal6 [expr {[gap_x $c] - 2.5}] [expr {[gap_x $c] + 2.5}] [unit_y $r] 2.0
    cut via5 [gap_x $c] [unit_y $r] 0.62
    cut via6 [gap_x $c] [unit_y $r] 1.9
}

# Cinj's top plate joins the in landing below the ring on TopMetal2, over
# the ring's dummy rather than by a TopMetal1 strap over its own inj margin.
dict for {key name} $unit_name {
    if {$name ni $cinj_units} continue
    lassign $key r c
    set low_y [unit_y [expr {$r + 2}]]
    cut via6 [unit_x $c] [unit_y $r] 1.9
    vwire metal7 [unit_x $c] [expr {$low_y - $tm2_w / 2}] [expr {[unit_y $r] + $tm2_w / 2}] $tm2_w
    hwire metal7 [expr {[unit_x $c] - $tm2_w / 2}] [expr {[gap_x $c] + $tm2_w / 2}] $low_y $tm2_w
}

# ---------------------------------------------------------------------------
# Array connections
# ---------------------------------------------------------------------------
# The substrate net reaches the dummy ring on Metal4, under the ring. x
# goes down on Metal4 to the row below the feedback block, for C2's bottom
# plates, and up a stack above the array to TopMetal2, which drops onto the
# TopMetal1 strap between two C1 units of the first inner row. The jogs sit
# below the rows, x below.

set column_sub [dict get $trunk_x $substrate]
set column_x [dict get $trunk_x x]
foreach {net column jog target_x target_y} [list \
        $substrate $column_sub $jog_sub [gap_x 0] [unit_y 0] \
        x $column_x $jog_x [gap_x $x_column] $x_lower] {
    lassign [dict get $trunk_span $net] bottom upper
    dict set trunk_span $net [list $jog $upper]
    hwire metal4 [expr {min($column, $target_x) - $trunk_w / 2}] [expr {max($column, $target_x) + $trunk_w / 2}] $jog $trunk_w
    vwire metal4 $target_x [expr {$target_y - $via_end}] [expr {$jog + $trunk_w / 2}] $trunk_w
    if {$net eq $substrate} {cut via4 $target_x $target_y}
}
set x_stack_x [gap_x $x_column]
set x_stack_y [expr {$array_top + 3.5}]
paint_box metal5 [expr {$x_stack_x - 0.6}] [expr {$x_stack_y - 0.6}] [expr {$x_stack_x + 0.6}] [expr {$x_stack_y + 0.6}]
paint_box metal6 [expr {$x_stack_x - 1.0}] [expr {$x_stack_y - 1.0}] [expr {$x_stack_x + 1.0}] [expr {$x_stack_y + 1.0}]
cut via4 $x_stack_x $x_stack_y
cut via5 $x_stack_x $x_stack_y 0.62
cut via6 $x_stack_x $x_stack_y 1.9
cut via6 $x_stack_x [unit_y 1] 1.9
vwire metal7 $x_stack_x [expr {[unit_y 1] - $tm2_w / 2}] [expr {$x_stack_y + $tm2_w / 2}] $tm2_w

# pre_out: Metal4 column down to a stack above the ring, then TopMetal2
# down the channel and along the ring's upper row, with a drop to each C2
# unit. The TopMetal2 crosses x only at the C2 units' own margins.
set column_pre [dict get $trunk_x pre_out]
lassign [dict get $trunk_span pre_out] bottom upper
dict set trunk_span pre_out [list $stack_y $upper]
paint_box metal5 [expr {$column_pre - 0.6}] [expr {$stack_y - 0.6}] [expr {$column_pre + 0.6}] [expr {$stack_y + 0.6}]
cut via4 $column_pre $stack_y
cut via5 $column_pre $stack_y 0.62
paint_box metal6 [expr {$column_pre - 1.2}] [expr {$stack_y - 1.2}] [expr {$column_pre + 1.2}] [expr {$stack_y + 3.8}]
set tm2_y [expr {$stack_y + 2.6}]
cut via6 $column_pre $tm2_y 1.9
set channel_x [unit_x $channel_column]
set ring_y [unit_y [expr {$block_row - 1}]]
hwire metal7 [expr {min($column_pre, $channel_x) - $tm2_w / 2}] [expr {max($column_pre, $channel_x) + $tm2_w / 2}] $tm2_y $tm2_w
vwire metal7 $channel_x [expr {$ring_y - $tm2_w / 2}] [expr {$tm2_y + $tm2_w / 2}] $tm2_w
set farthest $channel_x
dict for {key name} $unit_name {
    if {$name ni $c2_units} continue
    lassign $key r c
    set farthest [expr {max($farthest, [unit_x $c])}]
    vwire metal7 [unit_x $c] [expr {[unit_y $r] - $tm2_w / 2}] [expr {$ring_y + $tm2_w / 2}] $tm2_w
    cut via6 [unit_x $c] [unit_y $r] 1.9
}
hwire metal7 [expr {$channel_x - $tm2_w / 2}] [expr {$farthest + $tm2_w / 2}] $ring_y $tm2_w

# C2's bottom plates: each run of C2 units drops on Metal4, under the
# ring's dummy, to the x line below the ring. Links and inj keep to the
# left part of their plates, away from the TopMetal1 and TopMetal2 in the
# centre.
set link_dx -4.5
set x_right [gap_x $x_column]
dict for {key name} $unit_name {
    if {$name ni $c2_units} continue
    lassign $key r c
    if {[lindex [dict get $plates "$r [expr {$c - 1}]"] 0] eq "pre_out"} continue
    set link_x [expr {[unit_x $c] + $link_dx}]
    set top_y [expr {[unit_y $r] - $plate_w / 2.0 + 0.30}]
    cut via4 $link_x $top_y
    vwire metal4 $link_x [expr {$x_lower - $trunk_w / 2}] [expr {$top_y + $via_end}] $trunk_w
    set x_right [expr {max($x_right, $link_x)}]
}
hwire metal4 [expr {[gap_x $x_column] - $trunk_w / 2}] [expr {$x_right + $trunk_w / 2}] $x_lower $trunk_w

# inj: Metal4 from the Cinj plate's upper edge into the ring's dummy, along
# the ring's upper row to the channel and up the channel, out above the
# array. Every span lies under vss dummies, whose Metal5 keeps it from C1.
# in: TopMetal2 from the landing on the last inner row, well apart.
set array_bottom [expr {[unit_y [expr {$array_rows - 1}]] - $plate_w / 2.0}]
foreach c [list $channel_column $inj_column] {
    if {[dict get $plates "[expr {$inj_row - 1}] $c"] ne [list $substrate $substrate]} {error "no dummy above Cinj"}
}
set inj_x [expr {[unit_x $inj_column] + $link_dx}]
set inj_y [expr {[unit_y $inj_row] + $plate_w / 2.0 - 0.30}]
set inj_row_y [unit_y [expr {$inj_row - 1}]]
cut via4 $inj_x $inj_y
vwire metal4 $inj_x [expr {$inj_y - $via_end}] [expr {$inj_row_y + $trunk_w / 2}] $trunk_w
hwire metal4 [expr {$channel_x - $trunk_w / 2}] [expr {$inj_x + $trunk_w / 2}] $inj_row_y $trunk_w
vwire metal4 $channel_x [expr {$inj_row_y - $trunk_w / 2}] [expr {$array_top + 2.0}] $trunk_w
put_label inj metal4 $channel_x [expr {$array_top + 1.5}]

# Shields beside Cinj: vss Metal5 in the gaps to its C2 neighbours, else
# their facing plate edges give 0.7 fF each to x. Each gap holds two
# pieces under 10 um, as M5.f asks 0.6 um from a wide plate over a longer
# run; each piece reaches a ring strap through Metal4.
set shield_w 0.30
set plate_top [expr {[unit_y $inj_row] + $plate_w / 2.0}]
set plate_low [expr {$plate_top - $plate_w}]
set shield_break [expr {$plate_top - 7.35}]
foreach gx [list [gap_x [expr {$inj_column - 1}]] [gap_x $inj_column]] {
    vwire metal5 $gx [expr {$shield_break + 0.15}] [expr {$plate_top + 0.50}] $shield_w
    vwire metal5 $gx [expr {$plate_low - 0.50}] [expr {$shield_break - 0.15}] $shield_w
    foreach end_y [list [expr {$plate_top + 0.35}] [expr {$plate_low - 0.35}]] \
            strap_y [list [expr {[unit_y [expr {$inj_row - 1}]] - 1.5}] [expr {[unit_y [expr {$inj_row + 1}]] + 1.5}]] {
        cut via4 $gx $end_y
        cut via4 $gx $strap_y
        vwire metal4 $gx [expr {min($end_y, $strap_y) - $via_end}] [expr {max($end_y, $strap_y) + $via_end}] $shield_w
    }
}

set in_x [gap_x $in_column]
vwire metal7 $in_x [expr {$array_bottom - 4.0}] [expr {[unit_y $in_row] + 1.5}] 3.0
put_label in metal7 $in_x [expr {$array_bottom - 3.0}]

# ---------------------------------------------------------------------------
# Trunks and port labels
# ---------------------------------------------------------------------------
dict for {net column} $trunk_x {
    lassign [dict get $trunk_span $net] bottom upper
    set upper [expr {max($upper, $bottom + 1.0)}]
    vwire metal4 $column [expr {$bottom - $via_end}] [expr {$upper + $via_end}] $trunk_w
    if {$net in $ports} {put_label $net metal4 $column [expr {($bottom + $upper) / 2.0}]}
}

paint_cuts

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "pre_core: %.1f x %.1f um, %d devices, %d capacitor units in a %d x %d array" \
    [expr {$x2 - $x1}] [expr {$y2 - $y1}] [dict size $device_by_name] [llength $caps] $array_rows $array_columns]

file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
