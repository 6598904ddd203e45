# chaos_core layout, run by make layout in Magic's batch mode
set rs_segments 3
set rb_segments 8
set cap_unit 16.0
set out_dir build/layout

# Grid, pitches and spacings (um)
set grid 0.005
snap internal
set track_pitch 1.0
set track_width 0.3
set strap_width 0.23
set ring_gap 0.5
set link_pitch 1.0
set block_gap 2.0
set res_pitch 2.9

# Magic's internal unit is the grid
proc internal {value} {
    global grid
    return [expr {round($value / $grid)}]
}

proc place_box {x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
}

proc rect {layer x1 y1 x2 y2} {
    place_box $x1 $y1 $x2 $y2
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Placement records, filled while the columns are laid out
set columns {}
set x_cursor 0.0

# Device geometry of the kit generator for one finger, relative to its centre
proc device_half_width {length} {
    return [expr {$length / 2.0 + 0.80}]
}

# A column holds a PMOS over an NMOS, either may be empty, the NMOS shifted
# right by shift where their gates differ
# Each device is {model width length drain gate source bulk}
proc column {pmos nmos {shift 0.0}} {
    global x_cursor columns ring_gap
    set half 0.0
    foreach device [list $pmos $nmos] {
        if {$device ne ""} {
            set half [expr {max($half, [device_half_width [lindex $device 2]])}]
        }
    }
    set x [expr {$x_cursor + $half}]
    set x_cursor [expr {$x + $half + $shift + $ring_gap}]
    lappend columns [list mos $x $pmos $nmos $shift]
    return $x
}

proc gap {width} {
    global x_cursor
    set x_cursor [expr {$x_cursor + $width}]
}

# Link columns join the tracks of one net in several channels
proc links {nets} {
    global x_cursor columns link_pitch
    set x_cursor [expr {$x_cursor + 0.4}]
    foreach net $nets {
        lappend columns [list link $x_cursor $net]
        set x_cursor [expr {$x_cursor + $link_pitch}]
    }
}

# One integrator, its units mirrored about the full unit
proc integrator {in st stb pos neg} {
    links [list $in $st $stb $pos $neg]
    foreach unit [list \
            [list 2 7 $pos $stb] [list 2.12 7.42 $stb $st] [list 4 14 $st $in] \
            [list 2 7 $stb $stb] [list 2 7 $neg $st]] {
        lassign $unit wn wp drain gate
        column [list pfet $wp 0.5 $drain $gate vgm vgm] [list nfet $wn 0.5 $drain $gate vss vss]
    }
}

# Resistor segments in one array, RS spread evenly and symmetrically through
# R_B, a dummy at each end
proc resistor_order {count_s count_b} {
    set total [expr {$count_s + $count_b}]
    set order [lrepeat $total b]
    for {set k 0} {$k < $count_s} {incr k} {
        lset order [expr {round(($k + 0.5) * $total / double($count_s) - 0.5)}] s
    }
    return [concat d $order d]
}

proc resistor_array {} {
    global rs_segments rb_segments x_cursor columns res_pitch
    set s_nodes [list vs]
    for {set k 1} {$k < $rs_segments} {incr k} {lappend s_nodes rs_$k}
    lappend s_nodes vm
    set b_nodes [list rb]
    for {set k 1} {$k < $rb_segments} {incr k} {lappend b_nodes rb_$k}
    lappend b_nodes vss
    set s_index 0
    set b_index 0
    links [list vss vs vm rb]
    foreach kind [resistor_order $rs_segments $rb_segments] {
        switch $kind {
            d {set ends [list vss vss]}
            s {
                set ends [lrange $s_nodes $s_index [expr {$s_index + 1}]]
                if {$s_index % 2} {set ends [lreverse $ends]}
                incr s_index
            }
            b {
                set ends [lrange $b_nodes $b_index [expr {$b_index + 1}]]
                if {$b_index % 2} {set ends [lreverse $ends]}
                incr b_index
            }
        }
        set x [expr {$x_cursor + $res_pitch / 2.0}]
        set x_cursor [expr {$x_cursor + $res_pitch}]
        lappend columns [list res $x $ends]
    }
}

# Column plan: three integrators, the sign circuit, the resistor array
integrator vs z zb vs vm
gap $block_gap
integrator z y yb vm vs
gap $block_gap
integrator y x xb vs vm
gap $block_gap

links {x s1 s2 r1 r2 pref nref vs vm}
column [list pfet 14 0.5 s1 x vgm vgm] [list nfet 4 0.5 s1 x vss vss]
column [list pfet 1.2 0.5 s2 s1 vgm vgm] [list nfet 1 0.5 s2 s1 vss vss]
column [list pfet 3.5 0.5 r1 s1 vgm vgm] [list nfet 1 0.5 r1 s1 vss vss]
column [list pfet 1.75 0.5 r2 r1 vgm vgm] [list nfet 2 0.5 r2 r1 vss vss]
# The tail group sits in its own well on vdd, a well spacing away
gap 2.0
# Sinks sit under the tails, shifted so that the two gate straps pass
set sinks {vs vm vm vs vs vm}
foreach device {tail tail tail steer ref tail tail tail} {
    switch $device {
        tail {
            set sink [list nfet 1.97 1 [lindex $sinks 0] nref vss vss]
            set sinks [lrange $sinks 1 end]
            column [list pfet 4 1 tail pref vdd vdd] $sink 0.6
        }
        steer {column [list pfet 16 0.5 vs s2 tail vdd] ""}
        ref {column [list pfet 16 0.5 vm r2 tail vdd] ""}
    }
}
gap $block_gap
resistor_array
set transistor_width $x_cursor

# Row heights, known before the channels are sized
set widest_n 0.0
set widest_p 0.0
foreach entry $columns {
    if {[lindex $entry 0] ne "mos"} continue
    lassign $entry kind x pmos nmos
    if {$pmos ne ""} {set widest_p [expr {max($widest_p, [lindex $pmos 1])}]}
    if {$nmos ne ""} {set widest_n [expr {max($widest_n, [lindex $nmos 1])}]}
}
set n_top 0.0
set p_bottom 0.0

# Terminals of one column as {x y channel net}. PMOS drains, sources and
# bulks go up to the top channel, every gate to the middle channel, NMOS
# drains, sources and bulks down to the bottom channel. The offsets are the
# generator's one-finger geometry from the gate's centre: contact columns,
# the gate contact on one side and the guard ring's corner.
proc terminals {entry} {
    global n_top p_bottom
    set found {}
    switch [lindex $entry 0] {
        mos {
            lassign $entry kind x pmos nmos shift
            if {$pmos ne ""} {
                lassign $pmos model width length drain gate source bulk
                set offset [expr {$length / 2.0 + 0.145}]
                set top [expr {$p_bottom + $width}]
                lappend found [list [expr {$x - $offset}] $top top $source]
                lappend found [list [expr {$x + $offset}] $top top $drain]
                lappend found [list [expr {$x - $length / 2.0 - 0.715}] [expr {$top + 0.475}] top $bulk tie]
                lappend found [list $x [expr {$p_bottom - 0.32}] middle $gate]
            }
            if {$nmos ne ""} {
                lassign $nmos model width length drain gate source bulk
                set x [expr {$x + $shift}]
                set offset [expr {$length / 2.0 + 0.145}]
                set bottom [expr {$n_top - $width}]
                lappend found [list [expr {$x - $offset}] $bottom bottom $source]
                lappend found [list [expr {$x + $offset}] $bottom bottom $drain]
                lappend found [list [expr {$x - $length / 2.0 - 0.715}] [expr {$bottom - 0.475}] bottom $bulk tie]
                lappend found [list $x [expr {$n_top + 0.275}] middle $gate]
            }
        }
        res {
            lassign $entry kind x ends
            set centre [expr {$p_bottom + 2.9}]
            lappend found [list $x [expr {$centre + 2.4}] top [lindex $ends 0]]
            lappend found [list $x [expr {$centre - 2.4}] middle [lindex $ends 1]]
        }
    }
    return $found
}

# Cap array taps come down into the top channel on metal 3
set cap_taps {}
set tap_x [expr {$transistor_width / 2.0 - 3.0}]
foreach net {vss z y x} {
    lappend cap_taps [list $net $tap_x]
    set tap_x [expr {$tap_x + 2.0}]
}

# Extent of each net in each channel, link columns included where a net
# reaches more than one channel
proc widen {channel net x} {
    global extent
    if {[dict exists $extent $channel $net]} {
        lassign [dict get $extent $channel $net] low high
        dict set extent $channel $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set extent $channel $net [list $x $x]
    }
}

set extent [dict create top {} middle {} bottom {}]
foreach entry $columns {
    foreach terminal [terminals $entry] {
        lassign $terminal x y channel net
        widen $channel $net $x
    }
}
foreach tap $cap_taps {
    widen top [lindex $tap 0] [lindex $tap 1]
}
set link_spans {}
foreach entry $columns {
    if {[lindex $entry 0] ne "link"} continue
    lassign $entry kind x net
    set reached {}
    foreach channel {top middle bottom} {
        if {[dict exists $extent $channel $net]} {lappend reached $channel}
    }
    if {[llength $reached] < 2} continue
    lappend link_spans [list $x $net $reached]
    foreach channel $reached {widen $channel $net $x}
}

# Left-edge track assignment in each channel
set track_of [dict create]
set track_count [dict create]
foreach channel {top middle bottom} {
    set order {}
    dict for {net span} [dict get $extent $channel] {
        lappend order [list $net {*}$span]
    }
    set ends {}
    foreach item [lsort -real -index 1 $order] {
        lassign $item net low high
        set chosen -1
        for {set k 0} {$k < [llength $ends]} {incr k} {
            if {[lindex $ends $k] + 1.0 < $low} {set chosen $k; break}
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $high
        } else {
            lset ends $chosen $high
        }
        dict set track_of $channel $net $chosen
    }
    dict set track_count $channel [llength $ends]
}

# Channels and rows from the bottom up
set bottom_first 0.0
set n_top [expr {$bottom_first + 1.0 + 0.87 + $widest_n}]
set middle_first [expr {$n_top + 0.87 + 1.0}]
set p_bottom [expr {$middle_first + ([dict get $track_count middle] - 1) * $track_pitch + 1.0 + 0.915}]
set top_first [expr {$p_bottom + max($widest_p, 5.8) + 0.915 + 1.2}]
set top_last [expr {$top_first + ([dict get $track_count top] - 1) * $track_pitch}]

proc track_y {channel net} {
    global track_of track_pitch bottom_first middle_first top_first
    set index [dict get $track_of $channel $net]
    switch $channel {
        top {return [expr {$top_first + $index * $track_pitch}]}
        middle {return [expr {$middle_first + $index * $track_pitch}]}
        bottom {return [expr {$bottom_first - $index * $track_pitch}]}
    }
}

proc via1_at {x y} {
    centred m1 $x $y 0.32 0.32
    centred via1 $x $y 0.26 0.26
}

proc via2_at {x y} {
    centred m3 $x $y 0.4 0.4
    centred via2 $x $y 0.32 0.32
}

proc via3_at {x y} {
    centred m3 $x $y 0.5 0.5
    centred m4 $x $y 0.5 0.5
    centred via3 $x $y 0.32 0.32
}

proc via4_at {x y} {
    centred m4 $x $y 1.6 1.6
    centred m5 $x $y 1.6 1.6
    centred via4 $x $y 1.2 1.2
}

proc vertical {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $width / 2.0}] [expr {max($y1, $y2)}]
}

# Devices from the kit's generators, one cell for each size, one finger each
# with its own guard ring. The generators draw at the origin of the edit cell.
set device_cells [dict create]
# Cells of an earlier run would be loaded with their old contents
file mkdir $out_dir
cd $out_dir
file delete {*}[glob -nocomplain *.mag] chaos_core.gds
proc device_cell {kind width length} {
    global device_cells
    set name [string map {. p} "chaos_core_${kind}_w${width}_l${length}"]
    if {[dict exists $device_cells $name]} {return $name}
    load $name -silent
    box values 0 0 0 0
    switch $kind {
        pfet {
            sky130::sky130_fd_pr__pfet_01v8_lvt_draw [dict merge \
                [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] \
                [list w $width l $length nf 1 guard 1 topc 0 botc 1]]
        }
        nfet {
            sky130::sky130_fd_pr__nfet_01v8_lvt_draw [dict merge \
                [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] \
                [list w $width l $length nf 1 guard 1 topc 1 botc 0]]
        }
        res {
            sky130::sky130_fd_pr__res_high_po_1p41_draw [dict merge \
                [sky130::sky130_fd_pr__res_high_po_1p41_defaults] \
                [list w $width l $length nx 1 guard 0]]
        }
    }
    save $name
    dict set device_cells $name [body_centre $name.mag]
    return $name
}

# Centre of the gate or resistor body in a saved cell. The generators centre
# the whole device, guard ring and contacts included, on the origin.
proc body_centre {path} {
    set scale 1.0
    set inside 0
    set channel [open $path]
    while {[gets $channel line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / double($denominator)}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
            set inside [expr {$layer in {nmoslvt pmoslvt ppolyres}}]
        } elseif {$inside && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        }
    }
    close $channel
    return [list [expr {$scale * ([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}] \
        [expr {$scale * ([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]]
}

set placements {}
foreach entry $columns {
    switch [lindex $entry 0] {
        mos {
            lassign $entry kind x pmos nmos shift
            if {$pmos ne ""} {
                lassign $pmos model width length
                lappend placements [list [device_cell pfet $width $length] $x [expr {$p_bottom + $width / 2.0}]]
            }
            if {$nmos ne ""} {
                lassign $nmos model width length
                lappend placements [list [device_cell nfet $width $length] [expr {$x + $shift}] [expr {$n_top - $width / 2.0}]]
            }
        }
        res {
            lappend placements [list [device_cell res 1.41 1.45] [lindex $entry 1] [expr {$p_bottom + 2.9}]]
        }
    }
}

load chaos_core -silent
tech unlock *
box values 0 0 0 0
foreach placement $placements {
    lassign $placement name x y
    lassign [dict get $device_cells $name] dx dy
    set x [expr {$x - $dx}]
    set y [expr {$y - $dy}]
    place_box $x $y $x $y
    getcell $name child 0 0 parent [internal $x] [internal $y]
}

# One well for each PMOS group, so that neighbouring rings leave no well gaps
foreach entry $columns {
    if {[lindex $entry 0] ne "mos" || [lindex $entry 2] eq ""} continue
    lassign $entry kind x pmos
    set bulk [lindex $pmos 6]
    set half [expr {[device_half_width [lindex $pmos 2]] + 0.18}]
    lappend wells($bulk) [list [expr {$x - $half}] [expr {$x + $half}] [lindex $pmos 1]]
}
foreach bulk [array names wells] {
    set spans [lsort -real -index 0 $wells($bulk)]
    set current [lindex $spans 0]
    foreach span [concat [lrange $spans 1 end] [list {1e9 1e9 0}]] {
        if {[lindex $span 0] - [lindex $current 1] < 4.0 && [lindex $span 0] < 1e8} {
            set current [list [lindex $current 0] [lindex $span 1] [expr {max([lindex $current 2], [lindex $span 2])}]]
        } else {
            rect nwell [lindex $current 0] [expr {$p_bottom - 1.2}] \
                [lindex $current 1] [expr {$p_bottom + [lindex $current 2] + 1.0}]
            set current $span
        }
    }
}

# Straps from every terminal to its track. A bulk tie starts on a contact
# from the guard ring's li up to metal 1.
foreach entry $columns {
    foreach terminal [terminals $entry] {
        lassign $terminal x y channel net tie
        set target [track_y $channel $net]
        vertical m1 $x $y $target $strap_width
        via1_at $x $target
        if {$tie ne ""} {
            centred m1 $x $y 0.23 0.29
            centred viali $x $y 0.17 0.17
        }
    }
}

# Link columns between channels
foreach span $link_spans {
    lassign $span x net reached
    set ys {}
    foreach channel $reached {lappend ys [track_y $channel $net]}
    vertical m1 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $strap_width
    foreach y $ys {via1_at $x $y}
}

# Tracks on metal 2
foreach channel {top middle bottom} {
    dict for {net span} [dict get $extent $channel] {
        lassign $span low high
        set y [track_y $channel $net]
        rect m2 [expr {$low - 0.3}] [expr {$y - $track_width / 2.0}] \
            [expr {$high + 0.3}] [expr {$y + $track_width / 2.0}]
    }
}

# State caps: each is four equal units in a common-centroid array inside a
# ring of dummy units whose plates are both on vss. The pattern keeps each
# state's units in pairs of neighbours, so that no state's wire has to pass
# over another state's plate.
set cap_pattern {
    {x x y z}
    {z y y z}
    {z y x x}
}
set cap_gap 2.5
set cap_pitch [expr {$cap_unit + $cap_gap}]
set cap_columns [expr {[llength [lindex $cap_pattern 0]] + 2}]
set cap_rows [expr {[llength $cap_pattern] + 2}]
set bus_pitch 2.6
set bus_first [expr {$top_last + 2.0}]
set bus_y [dict create x $bus_first y [expr {$bus_first + $bus_pitch}] z [expr {$bus_first + 2 * $bus_pitch}]]
set sheet_bottom [expr {$bus_first + 2 * $bus_pitch + 2.0}]
set array_left 0.0
set array_bottom [expr {$sheet_bottom + $cap_gap}]

proc unit_origin {column row} {
    global array_left array_bottom cap_pitch
    return [list [expr {$array_left + $column * $cap_pitch}] [expr {$array_bottom + $row * $cap_pitch}]]
}

proc unit_centre {column row} {
    global cap_unit
    lassign [unit_origin $column $row] ux uy
    return [list [expr {$ux + $cap_unit / 2.0}] [expr {$uy + $cap_unit / 2.0}]]
}

# Net of a unit, "" for a dummy (array rows count from the bottom)
proc unit_net {column row} {
    global cap_pattern cap_rows cap_columns
    if {$row <= 0 || $column <= 0 || $row >= $cap_rows - 1 || $column >= $cap_columns - 1} {
        return ""
    }
    return [lindex $cap_pattern [expr {$cap_rows - 2 - $row}] [expr {$column - 1}]]
}

rect m3 [expr {$array_left - 1.0}] $sheet_bottom \
    [expr {$array_left + $cap_columns * $cap_pitch - $cap_gap + 1.0}] \
    [expr {$array_bottom + $cap_rows * $cap_pitch - $cap_gap + 1.0}]

for {set row 0} {$row < $cap_rows} {incr row} {
    for {set column 0} {$column < $cap_columns} {incr column} {
        lassign [unit_origin $column $row] ux uy
        rect mimcap $ux $uy [expr {$ux + $cap_unit}] [expr {$uy + $cap_unit}]
        rect mimcapcontact [expr {$ux + 0.2}] [expr {$uy + 0.2}] \
            [expr {$ux + $cap_unit - 0.2}] [expr {$uy + $cap_unit - 0.2}]
        rect m4 [expr {$ux + 0.195}] [expr {$uy + 0.195}] \
            [expr {$ux + $cap_unit - 0.195}] [expr {$uy + $cap_unit - 0.195}]
        set net [unit_net $column $row]
        if {$net eq ""} {
            # dummy: top plate down to the vss sheet in the gap below
            set cx [expr {$ux + $cap_unit / 2.0}]
            rect m4 [expr {$cx - 0.5}] [expr {$uy - 1.8}] [expr {$cx + 0.5}] [expr {$uy + 0.5}]
            via3_at $cx [expr {$uy - 1.5}]
            continue
        }
        # metal 4 bridges to the neighbours of the same state, right and up
        foreach {dc dr} {1 0 0 1} {
            if {[unit_net [expr {$column + $dc}] [expr {$row + $dr}]] ne $net} continue
            lassign [unit_centre $column $row] cx cy
            lassign [unit_centre [expr {$column + $dc}] [expr {$row + $dr}]] nx ny
            rect m4 [expr {min($cx, $nx) - 2.0 * $dr}] [expr {min($cy, $ny) - 2.0 * $dc}] \
                [expr {max($cx, $nx) + 2.0 * $dr}] [expr {max($cy, $ny) + 2.0 * $dc}]
        }
    }
}

# Each group of bridged units leaves on metal 5, straight down where only its
# own units or dummies lie below, else sideways into the dummy column
proc clear_below {column row net} {
    for {set below [expr {$row - 1}]} {$below > 0} {incr below -1} {
        set other [unit_net $column $below]
        if {$other ne "" && $other ne $net} {return 0}
    }
    return 1
}

set bus_span [dict create]
set seen [dict create]
for {set row 1} {$row < $cap_rows - 1} {incr row} {
    for {set column 1} {$column < $cap_columns - 1} {incr column} {
        set net [unit_net $column $row]
        # flood the group of this unit
        set group [list [list $column $row]]
        set todo $group
        while {[llength $todo]} {
            lassign [lindex $todo 0] c r
            set todo [lrange $todo 1 end]
            foreach {dc dr} {1 0 -1 0 0 1 0 -1} {
                set next [list [expr {$c + $dc}] [expr {$r + $dr}]]
                if {[unit_net {*}$next] eq $net && [lsearch -exact $group $next] < 0} {
                    lappend group $next
                    lappend todo $next
                }
            }
        }
        set group [lsort $group]
        if {[dict exists $seen $group]} continue
        dict set seen $group 1

        set exit ""
        foreach unit [lsort -integer -index 1 $group] {
            if {[clear_below {*}$unit $net]} {set exit [list down {*}$unit]; break}
        }
        if {$exit eq ""} {
            foreach unit $group {
                lassign $unit c r
                if {$c == 1} {set exit [list side $c $r 0]; break}
                if {$c == $cap_columns - 2} {set exit [list side $c $r [expr {$cap_columns - 1}]]; break}
            }
        }
        if {$exit eq ""} {error "no exit for the $net units $group"}
        lassign [lindex $exit 1] c
        lassign $exit kind c r side
        lassign [unit_centre $c $r] cx cy
        via4_at $cx $cy
        if {$kind eq "side"} {
            lassign [unit_centre $side $r] sx sy
            rect m5 [expr {min($cx, $sx) - 0.8}] [expr {$cy - 0.8}] [expr {max($cx, $sx) + 0.8}] [expr {$cy + 0.8}]
            set cx $sx
        }
        set by [dict get $bus_y $net]
        vertical m5 $cx $by $cy 1.6
        via4_at $cx $by
        dict lappend bus_span $net $cx
    }
}

# Buses to the taps on metal 3
foreach tap $cap_taps {
    lassign $tap net x
    if {$net eq "vss"} {
        vertical m3 $x [track_y top vss] [expr {$sheet_bottom + 0.5}] 0.4
        via2_at $x [track_y top vss]
        continue
    }
    set by [dict get $bus_y $net]
    dict lappend bus_span $net $x
    vertical m3 $x [track_y top $net] $by 0.4
    via3_at $x $by
    via2_at $x [track_y top $net]
}
dict for {net xs} $bus_span {
    set by [dict get $bus_y $net]
    rect m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.8}] [expr {$by - 0.8}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.8}] [expr {$by + 0.8}]
}

# Ports, labelled on their metal 2 tracks
set port_index 1
foreach net {vdd vss vgm nref pref rb vm vs z y x} {
    foreach channel {top middle bottom} {
        if {[dict exists $extent $channel $net]} break
    }
    set low [lindex [dict get $extent $channel $net] 0]
    set y [track_y $channel $net]
    place_box [expr {$low - 0.3}] [expr {$y - 0.1}] [expr {$low + 0.1}] [expr {$y + 0.1}]
    label $net c metal2
    port make $port_index
    incr port_index
}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "chaos_core: %.2f x %.2f um, transistor rows %.2f um wide" \
    [expr {($x2 - $x1) * $grid}] [expr {($y2 - $y1) * $grid}] $transistor_width]
writeall force
gds write chaos_core.gds
quit -noprompt
