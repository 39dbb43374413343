# ==============================================================================
# kaht_core.tcl
# Drawn cells: PNPs, feedback row, bias, switches, amplifier core
# ==============================================================================

# ---- drawing helpers -------------------------------------------------------------------------------------------

# A value in um on Magic's 5 nm grid
proc um {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc set_box {x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
}

proc paint_box {layer x0 y0 x1 y1} {
    set_box $x0 $y0 $x1 $y1
    paint $layer
}

proc paint_square {layer x y size} {
    set half [expr {$size / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# ---- kaht_pnp --------------------------------------------------------------------------------------------------

namespace eval pnp {
    variable pitch    6.44    ;# the kit's array step: collector rings abut
    variable size     6.70
    variable centre   3.35    ;# emitter centre from the unit's corner
    variable units    5
    variable width    1.0     ;# strap and port width
    variable tie      0.5     ;# dummy tie contact
}

proc pnp::emitter {i j} {
    variable pitch
    variable centre
    return [list [expr {$i * $pitch + $centre}] [expr {$j * $pitch + $centre}]]
}

# Strap from one emitter centre to another
proc pnp::strap {layer i0 j0 i1 j1} {
    variable width
    lassign [emitter $i0 $j0] x0 y0
    lassign [emitter $i1 $j1] x1 y1
    set half [expr {$width / 2.0}]
    paint_box $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
                     [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
}

# Square ring through the emitters of units low..high on each side
proc pnp::ring {layer low high} {
    strap $layer $low  $low  $high $low
    strap $layer $low  $high $high $high
    strap $layer $low  $low  $low  $high
    strap $layer $high $low  $high $high
}

proc draw_kaht_pnp {} {
    namespace upvar pnp pitch pitch units units size size width width tie tie
    set middle [expr {$units / 2}]
    set last   [expr {$units - 1}]
    set top    [expr {$last * $pitch + $size}]
    load kaht_pnp

    # units
    for {set j 0} {$j < $units} {incr j} {
        for {set i 0} {$i < $units} {incr i} {
            set x [expr {$i * $pitch}]
            set y [expr {$j * $pitch}]
            set_box $x $y $x $y
            magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 q_${i}_${j}

            # base ring to collector ring
            paint_box locali [expr {$x + 0.50}] [expr {$y + 3.00}] [expr {$x + 1.10}] [expr {$y + 3.70}]
        }
    }

    # e8: the eight emitters round the centre
    pnp::ring metal1 [expr {$middle - 1}] [expr {$middle + 1}]

    # dummy emitters, tied to the collector rings between dummies
    pnp::ring metal1 0 $last
    for {set k 0} {$k < $last} {incr k} {
        foreach {i j di dj} [list $k 0 1 0  $k $last 1 0  0 $k 0 1  $last $k 0 1] {
            lassign [pnp::emitter $i $j] x y
            paint_square viali [expr {$x + $di * $pitch / 2}] [expr {$y + $dj * $pitch / 2}] $tie
        }
    }

    # ports on metal2 up to the top edge: e1 from the centre, e8 from its ring, vss from the dummies
    set half [expr {$width / 2.0}]
    set index 0
    foreach name {e1 e8 vss} {i j} [list $middle $middle  [expr {$middle - 1}] [expr {$middle + 1}]  0 $last] {
        lassign [pnp::emitter $i $j] x y
        paint_square via1 $x $y $width
        paint_box metal2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] $top
        set_box [expr {$x - $half}] [expr {$top - $width}] [expr {$x + $half}] $top
        label $name FreeSans 0.4um 0 0 0 c metal2
        port make [incr index]
    }
    select top cell
}

# ---- kaht_rfb --------------------------------------------------------------------------------------------------

namespace eval rfb {
    variable pitch         0.83    ;# the generator's nx pitch: 0.35 poly, 0.48 space
    variable long_l        250
    variable short_l       12.5
    variable track         0.8     ;# metal2 track pitch
    variable first_track   1.2     ;# poly end to the first track
    variable stub          0.3     ;# metal1 stub width
    variable margin        1.0     ;# poly and outer tracks to the guard ring's centre line
    variable ports         {sp sn vip vin outp outn vss}
}

# Columns left to right as {kind side}, the long units in 22 ABBA groups. The short units sit outside the
# dummies, so every long unit has a long neighbour on both sides at the generator's pitch.
proc rfb::row {} {
    set longs {}
    for {set position 0} {$position < 88} {incr position} {
        lappend longs [list long [expr {$position % 4 in {0 3} ? "a" : "b"}]]
    }
    return [concat {{short a} {short b} {dummy -}} $longs {{dummy -} {short b} {short a}}]
}

# One side's units in series order: R1, the side's units among the eight long units at the centre, left to
# right; then R2 from the centre out to the right end, across to the left end, and in to the centre.
proc rfb::chain {row side} {
    set centre [expr {([llength $row] - 1) / 2.0}]
    lassign {} r1 right left
    set column 0
    foreach unit $row {
        if {[lindex $unit 1] eq $side} {
            if {abs($column - $centre) < 4} {
                lappend r1 $column
            } elseif {$column > $centre} {
                lappend right $column
            } else {
                lappend left $column
            }
        }
        incr column
    }
    return [list $r1 [concat $right $left]]
}

# Nets of both chains as {net end columns}. A chain enters its first unit at the bottom, where the buses run,
# and each unit leaves at its other end.
proc rfb::nets {row} {
    set nets {}
    foreach side {a b} ends {{sp vip outn} {sn vin outp}} {
        lassign $ends start middle finish
        lassign [chain $row $side] r1 r2
        set units [concat $r1 $r2]
        lappend nets [list $start bottom [lindex $units 0]]
        for {set count 1} {$count <= [llength $units]} {incr count} {
            set end [expr {$count % 2 ? "top" : "bottom"}]
            set pins [lrange $units $count-1 $count]
            if {$count == [llength $r1]} {
                lappend nets [list $middle $end $pins]
            } elseif {$count == [llength $units]} {
                lappend nets [list $finish $end $pins]
            } else {
                lappend nets [list ${side}_$count $end $pins]
            }
        }
    }
    return $nets
}

# 1 if the span low..high overlaps none of the spans on a track
proc rfb::free {spans low high} {
    foreach span $spans {
        if {$low <= [lindex $span 1] && $high >= [lindex $span 0]} {return 0}
    }
    return 1
}

proc rfb::via {x y} {
    set_box [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

# Metal1 from a unit's head to height y (a track or the ring), with a via onto metal2 when y is a track
proc rfb::stub {x head y {via 1}} {
    variable stub
    set half [expr {$stub / 2.0}]
    if {$y < $head} {
        paint_box metal1 [expr {$x - $half}] [expr {$y - 0.16}] [expr {$x + $half}] [expr {$head + 0.5}]
    } else {
        paint_box metal1 [expr {$x - $half}] [expr {$head - 0.5}] [expr {$x + $half}] [expr {$y + 0.16}]
    }
    if {$via} {via $x $y}
}

proc rfb::track_line {x0 x1 y} {
    paint_box metal2 [expr {$x0 - 0.2}] [expr {$y - 0.15}] [expr {$x1 + 0.2}] [expr {$y + 0.15}]
}

proc rfb::half_length {cell} {
    load $cell
    select top cell
    set saved [units]
    units microns
    set half [lindex [box values] 3]
    units {*}$saved
    return $half
}

proc draw_kaht_rfb {} {
    namespace upvar rfb pitch pitch long_l long_l short_l short_l track track first_track first_track \
        margin margin ports ports
    set long  [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l $long_l nx 1 guard 0]
    set short [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l $short_l nx 1 guard 0]
    set long_half  [rfb::half_length $long]
    set short_half [rfb::half_length $short]
    set top [expr {2 * $long_half}]
    load kaht_rfb
    box values 0 0 0 0

    # units, bottom ends on y = 0
    set row [rfb::row]
    set column 0
    foreach unit $row {
        set x [expr {$column * $pitch}]
        set half [expr {[lindex $unit 0] eq "short" ? $short_half : $long_half}]
        getcell [expr {[lindex $unit 0] eq "short" ? $short : $long}] child 0 0 parent [um $x] [um $half]
        set head($column) [expr {2 * $half}]
        incr column
    }
    set last_x [expr {($column - 1) * $pitch}]

    # Joins: neighbours strapped at their heads, the rest on tracks. Neighbours in a chain are long units,
    # because the short units of one side sit at opposite ends of the row.
    set buses [lrange $ports 0 end-1]
    array set jumps {bottom {} top {}}
    foreach net [rfb::nets $row] {
        lassign $net name end pins
        lassign $pins column_a column_b
        if {$name in $buses} {
            dict lappend bus_pins $name {*}$pins
        } elseif {abs($column_a - $column_b) == 1} {
            set left  [expr {min($column_a, $column_b) * $pitch - 0.125}]
            set right [expr {max($column_a, $column_b) * $pitch + 0.125}]
            if {$end eq "bottom"} {
                paint_box metal1 $left 0.03 $right 0.45
            } else {
                paint_box metal1 $left [expr {$top - 0.45}] $right [expr {$top - 0.03}]
            }
        } else {
            lappend jumps($end) $pins
        }
    }

    # Tracks: each jump on the first track where it overlaps no other
    foreach end {bottom top} {
        set tracks {}
        foreach pins $jumps($end) {
            set low  [tcl::mathfunc::min {*}$pins]
            set high [tcl::mathfunc::max {*}$pins]
            set index 0
            while {![rfb::free [lindex $tracks $index] $low $high]} {incr index}
            if {$index == [llength $tracks]} {lappend tracks {}}
            lset tracks $index [concat [lindex $tracks $index] [list [list $low $high]]]

            set distance [expr {$first_track + $index * $track}]
            set y [expr {$end eq "bottom" ? -$distance : $top + $distance}]
            rfb::track_line [expr {$low * $pitch}] [expr {$high * $pitch}] $y
            foreach column $pins {
                rfb::stub [expr {$column * $pitch}] [expr {$end eq "bottom" ? 0 : $head($column)}] $y
            }
        }
        set used($end) [llength $tracks]
    }

    # Port buses below the row, across its whole length
    set index $used(bottom)
    foreach net $buses {
        set y [expr {-($first_track + $index * $track)}]
        rfb::track_line 0 $last_x $y
        foreach column [dict get $bus_pins $net] {
            rfb::stub [expr {$column * $pitch}] 0 $y
        }
        set_box 0.5 [expr {$y - 0.1}] 0.7 [expr {$y + 0.1}]
        label $net c metal2
        port make [expr {[lsearch $ports $net] + 1}]
        incr index
    }
    set bottom_y [expr {-($first_track + ($index - 1) * $track) - $margin}]
    set top_y    [expr {$top + $first_track + ($used(top) - 1) * $track + $margin}]

    # Substrate ring (vss) with metal1 on its top and bottom sides
    set left_x  [expr {-0.175 - $margin}]
    set right_x [expr {$last_x + 0.175 + $margin}]
    set_box $left_x $bottom_y $right_x $top_y
    tech unlock *
    sky130::subconn_guard_draw
    foreach y [list $bottom_y $top_y] {
        set_box [expr {$left_x + 0.4}] [expr {$y - 0.085}] [expr {$right_x - 0.4}] [expr {$y + 0.085}]
        sky130::mcon_draw horz
    }
    tech revert

    # Dummies: both heads to the ring
    set column 0
    foreach unit $row {
        if {[lindex $unit 0] eq "dummy"} {
            rfb::stub [expr {$column * $pitch}] 0 $bottom_y 0
            rfb::stub [expr {$column * $pitch}] $top $top_y 0
        }
        incr column
    }
    set_box 0.5 [expr {$bottom_y - 0.05}] 0.7 [expr {$bottom_y + 0.05}]
    label vss c metal1
    port make [llength $ports]
    select top cell
    return [list $long $short]
}

# ---- kaht_bias -------------------------------------------------------------------------------------------------

namespace eval bias {
    variable rows {
        {d a b b d}
        {d a u a d}
        {d b b a d}
        {d t m c d}
        {d m t m d}
        {d f m t d}
    }
    variable gap          0.4     ;# unit to unit in a row
    variable dummy_l      1       ;# the short dummies at the rows' ends
    variable ring_margin  1.0     ;# the units' boxes to the guard ring's centre line
    variable well_edge    0.265   ;# the n-well beyond the ring's centre line
    variable well_gap     1.5     ;# the array's n-well to the device row: PMOS n-wells 1.27 apart at least
    variable row_track    1.0     ;# metal2 track pitch over a row's diffusion, the first 1.0 above it
    variable spine        0.8     ;# metal4 spine pitch
    variable spines       {vdd vbs vm0 vth vid nfd ve1 ve8}
    variable spine_x0     2.0     ;# the first spine, clear of every row's columns and gate contacts
    variable tap_gap      1.2     ;# row to row, with an n-tap line between them for the latch-up rule
    variable gap_cells    1.5     ;# cell to cell in the device row
    variable ring_inset   0.265   ;# the generator's guard ring centre line inside the cell's box
    variable column_space 0.29    ;# finger pitch less l
    variable gate_rise    {p 0.515 n 0.51}    ;# gate contact above the ring's centre line
    variable diff_rise    {p 0.835 n 0.785}   ;# diffusion's lower edge above it
    variable unit_gate    0.18    ;# an unguarded unit's gate contact above its box's lower edge
    variable unit_diff    0.5     ;# its diffusion's lower edge above it
    variable ring_via     0.42    ;# via onto the ring's metal1, in from the cell's left edge
    variable head         1.0     ;# resistor head's centre beyond l / 2
    variable head_end     2.08    ;# resistor's end beyond l / 2
    variable stub         0.2     ;# metal2 stub width
    variable track        0.8     ;# metal3 track pitch
    variable track_width  0.4
    variable first_track  1.2     ;# row bottom to the first track's centre line
    variable resistor_gap 1.5     ;# last track to the first resistor line's centre line
    variable resistor_row 2.5     ;# resistor line to line
    variable clearance    0.6     ;# a resistor head's stub to any stub from the row
    variable ports        {vdd vss en iref e1 e8 vbp vbpc vbn vbnc idac ith}
    variable names        {vbs irefi nfd}   ;# inner nets the layout test reads
}

# Array units by their letter as {device w l nf drain}, w a finger's width. e1 (a) and e8 (b) share the centroid
# of the upper three rows with a dummy unit (u) at its centre, the master (m) and the threshold copy (t) that of
# the lower three, idac (c) and the feed (f) in their free corners. The short dummies (d) close each row.
set bias::units {
    a {pfet_01v8 23.65 20 2 ve1}
    b {pfet_01v8 23.65 20 2 ve8}
    u {pfet_01v8 23.65 20 2 vdd}
    m {pfet_01v8 23.65 20 2 vm0}
    t {pfet_01v8 23.65 20 2 vth}
    c {pfet_01v8 23.65 10 4 vid}
    f {pfet_01v8 23.65 20 2 nfd}
}

# Devices in the row under the array as {name device w l nf drain gate source}, named as in
# cells/kaht_bias.spice, w a finger's width. With two fingers the drain is the middle column.
set bias::devices {
    {xmmc   pfet_01v8_lvt 8   0.5 2 irefi vbpc  vm0}
    {xme1c  pfet_01v8_lvt 8   0.5 2 e1    vbpc  ve1}
    {xme8c  pfet_01v8_lvt 8   0.5 2 e8    vbpc  ve8}
    {xmidc  pfet_01v8_lvt 8   0.5 2 idac  vbpc  vid}
    {xmthc  pfet_01v8_lvt 8   0.5 2 ith   vbpc  vth}
    {xmic   pfet_01v8_lvt 4   0.5 1 vbpi  vbpc  vp0}
    {xmi    pfet_01v8     4   2   1 vp0   vbp   vdd}
    {xmv    pfet_01v8     4   2   1 vbnc  vbp   vdd}
    {xmn    pfet_01v8     8   2   1 vbn   vbp   vdd}
    {xmpcd  pfet_01v8_lvt 4   0.5 1 vbpc  vbpc  rpc1}
    {xmobs  pfet_01v8     1   0.5 1 vbs   en    vdd}
    {xmobp  pfet_01v8     1   0.5 1 vbp   en    vdd}
    {xmobpc pfet_01v8     1   0.5 1 vbpc  en    vdd}
    {xmenp  pfet_01v8     1   0.5 1 enb   en    vdd}
    {xmenn  nfet_01v8     0.5 0.5 1 enb   en    vss}
    {xmen   nfet_01v8     2   0.5 1 iref  en    irefi}
    {xmobf  nfet_01v8     1   0.5 1 nfd   enb   vss}
    {xmobn  nfet_01v8     1   0.5 1 vbn   enb   vss}
    {xmobnc nfet_01v8     1   0.5 1 vbnc  enb   vss}
    {xnfd   nfet_01v8     4   4   1 nfd   nfd   vss}
    {xnfc   nfet_01v8     4   4   1 vbpi  nfd   vss}
    {xncd   nfet_01v8     1   0.5 1 vbnc  vbnc  rnc1}
    {xnbc   nfet_01v8     2   0.5 1 vbn   vbnc  nb1}
    {xnb    nfet_01v8     2   2   1 nb1   vbn   vss}
    {xnpc   nfet_01v8     2   4   1 vbpc  vbn   vss}
}

# Resistors under the tracks in lines, heads left and right, as {name l end end}
set bias::resistors {
    {{xrpc   120 vdd   rpc1}}
    {{xrnc   100 rnc1  vss} {xrtiep 2   vbpi  vbp} {xrtie  2   irefi vbs}}
}

proc bias::grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc bias::extent {cell} {
    load $cell
    select top cell
    set saved [units]
    units microns
    set extent [box values]
    units {*}$saved
    return $extent
}

# One generated cell for each set of parameters
proc bias::cell {device args} {
    variable made
    set key [list $device {*}$args]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    }
    return $made($key)
}

proc bias::via1 {x y} {
    set_box [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc bias::via2 {x y} {
    set_box [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

# via3 with a metal3 pad of the layer's least area
proc bias::via3 {x y} {
    paint_box metal3 [expr {$x - 0.275}] [expr {$y - 0.275}] [expr {$x + 0.275}] [expr {$y + 0.275}]
    set_box [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}

# An n-tap line on locali from x0 to x1, its contacts 0.3 in from either end
proc bias::tap {x0 x1 y} {
    set_box $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    paint locali
    paint nsd
    set_box [expr {$x0 + 0.3}] [expr {$y - 0.085}] [expr {$x1 - 0.3}] [expr {$y + 0.085}]
    paint nsc
}

# An array unit without a guard ring, gate contacts at the bottom, centred on x with its box's lower edge at y.
# Its columns as {net x}, its gates' x, its diffusion's lower edge, its gate contacts' y and its box.
proc bias::unit {device w l nf drain x y} {
    variable column_space
    variable unit_gate
    variable unit_diff
    set cell [cell $device w $w l $l nf $nf guard 0 topc 0 botc 1]
    lassign [extent $cell] left bottom right top
    load kaht_bias
    getcell $cell child 0 0 parent [um $x] [um [expr {$y - $bottom}]]

    set pitch [expr {$l + $column_space}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [list [expr {$k % 2 ? $drain : "vdd"}] [grid [expr {$x + ($k - $nf / 2.0) * $pitch}]]]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [grid [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]]
    }
    set box [list [expr {$x + $left}] $y [expr {$x + $right}] [expr {$y + $top - $bottom}]]
    return [list $columns $gates [expr {$y + $unit_diff}] [expr {$y + $unit_gate}] $box]
}

# A transistor with its guard ring, gate contacts at the bottom and the ring contacted there, its box's lower
# left corner at (x, 0). Its terminals as {net x y}, each a via1 from which a stub goes down to the tracks, and
# its box's right edge and height.
proc bias::fet {device w l nf drain gate source x} {
    variable ring_inset
    variable column_space
    variable gate_rise
    variable diff_rise
    variable ring_via
    set cell [cell $device w $w l $l nf $nf guard 1 topc 0 botc 1 viagb 100]
    lassign [extent $cell] left bottom right top
    set half [expr {($right - $left) / 2.0}]
    set centre [grid [expr {$x + $half}]]
    load kaht_bias
    getcell $cell child 0 0 parent [um $centre] [um [expr {-$bottom}]]

    # ring, then the columns (sources and drains alternating), then the gates
    set type [string index $device 0]
    set pitch [expr {$l + $column_space}]
    set terminals [list [list [expr {$type eq "p" ? "vdd" : "vss"}] [expr {$centre - $half + $ring_via}] $ring_inset]]
    set y [grid [expr {$ring_inset + [dict get $diff_rise $type] + $w / 2.0}]]
    for {set k 0} {$k <= $nf} {incr k} {
        set column [grid [expr {$centre + ($k - $nf / 2.0) * $pitch}]]
        lappend terminals [list [expr {$k % 2 ? $drain : $source}] $column $y]
    }
    set y [expr {$ring_inset + [dict get $gate_rise $type]}]
    for {set k 0} {$k < $nf} {incr k} {
        lappend terminals [list $gate [grid [expr {$centre + ($k + 0.5 - $nf / 2.0) * $pitch}]] $y]
    }
    foreach terminal $terminals {
        via1 {*}[lrange $terminal 1 2]
    }
    return [list $terminals [expr {$centre + $half}] [expr {$top - $bottom}]]
}

# 1 if no x in the list lies within distance of value
proc bias::clear {xs value distance} {
    foreach x $xs {
        if {abs($x - $value) < $distance} {return 0}
    }
    return 1
}

# The unit array from its lowest row up, its lower edge at y, centred on x = 0. Each row's nets run on metal2
# tracks over its diffusion and its gates on one metal2 line; metal4 spines join them and go down to the
# channel. Returns the spines as {net x top}, the array's box and the y of the n-tap lines between its rows.
proc bias::array {y} {
    namespace upvar ::bias rows rows units units gap gap dummy_l dummy_l row_track row_track spine spine \
        spines spines spine_x0 spine_x0 tap_gap tap_gap
    set box {1e9 1e9 -1e9 -1e9}
    set spine_x [dict create]
    set index 0
    foreach net $spines {
        dict set spine_x $net [grid [expr {$spine_x0 + $index * $spine}]]
        incr index
    }
    set vias [dict create]

    # column pitch from the widest unit of each finger width, so that rows of one width share their columns
    foreach {letter unit} $units {
        lassign $unit device w l nf
        lassign [extent [cell $device w $w l $l nf $nf guard 0 topc 0 botc 1]] left bottom right top
        set width [expr {$right - $left}]
        if {![info exists pitch($w)] || $pitch($w) < $width + $gap} {set pitch($w) [expr {$width + $gap}]}
        set height($w) [expr {$top - $bottom}]
    }

    foreach row [lreverse $rows] {
        set matched [lrange $row 1 end-1]
        set w [tcl::mathfunc::max {*}[lmap letter $matched {lindex [dict get $units $letter] 1}]]
        set columns {}
        set gates {}
        set count [llength $matched]
        set index 0
        foreach letter $matched {
            lassign [dict get $units $letter] device finger l nf drain
            set x [grid [expr {($index - ($count - 1) / 2.0) * $pitch($w)}]]
            lassign [unit $device $finger $l $nf $drain $x $y] found gate_xs diff gate_y
            lappend columns {*}$found
            lappend gates {*}$gate_xs
            incr index
        }
        set low  [lindex [lindex $columns 0] 1]
        set high [lindex [lindex $columns end] 1]

        # dummies, their gates on the vdd track
        set dummy [cell pfet_01v8 w $w l $dummy_l nf 1 guard 0 topc 0 botc 1]
        lassign [extent $dummy] left bottom right top
        set reach [expr {($count - 1) / 2.0 * $pitch($w) + $pitch($w) / 2.0 + ($right - $left) / 2.0}]
        set dummy_gates {}
        foreach side {-1 1} {
            lassign [unit pfet_01v8 $w $dummy_l 1 vdd [grid [expr {$side * $reach}]] $y] found gate_xs
            lappend columns {*}$found
            lappend dummy_gates {*}$gate_xs
        }

        # tracks: vdd first, then the drains as met from the left
        set nets {vdd}
        foreach column $columns {
            if {[lsearch $nets [lindex $column 0]] < 0} {lappend nets [lindex $column 0]}
        }
        set track_y [dict create]
        set index 0
        foreach net $nets {
            dict set track_y $net [grid [expr {$diff + $row_track * ($index + 1)}]]
            incr index
        }
        dict set track_y vbs $gate_y
        set outer [lmap column $columns {lindex $column 1}]
        dict for {net ty} $track_y {
            if {$net eq "vdd"} {
                set x0 [tcl::mathfunc::min {*}$outer]
                set x1 [tcl::mathfunc::max {*}$outer]
            } else {
                set x0 [expr {min($low, [dict get $spine_x $net])}]
                set x1 [expr {max($high, [dict get $spine_x $net])}]
            }
            paint_box metal2 [expr {$x0 - 0.2}] [expr {$ty - 0.15}] [expr {$x1 + 0.2}] [expr {$ty + 0.15}]
            via2 [dict get $spine_x $net] $ty
            dict lappend vias $net $ty
        }
        foreach column $columns {
            lassign $column net x
            via1 $x [dict get $track_y $net]
        }
        foreach x $gates {
            via1 $x $gate_y
        }
        foreach x $dummy_gates {
            via1 $x $gate_y
            paint_box metal2 [expr {$x - 0.15}] $gate_y [expr {$x + 0.15}] [dict get $track_y vdd]
        }

        set row_low  [expr {-$reach - ($right - $left) / 2.0}]
        set row_high [expr {-$row_low}]
        set box [list [expr {min([lindex $box 0], $row_low)}] [expr {min([lindex $box 1], $y)}] \
            [expr {max([lindex $box 2], $row_high)}] [expr {$y + $height($w)}]]
        lappend tap_ys [expr {$y + $height($w) + $tap_gap / 2.0}]
        set y [grid [expr {$y + $height($w) + $tap_gap}]]
    }

    # via3 onto each spine at every track of its net
    set found {}
    foreach net $spines {
        set x [dict get $spine_x $net]
        foreach ty [dict get $vias $net] {
            via3 $x $ty
        }
        lappend found [list $net $x [tcl::mathfunc::max {*}[dict get $vias $net]]]
    }
    return [list $found $box [lrange $tap_ys 0 end-1]]
}

proc draw_kaht_bias {} {
    namespace upvar bias devices devices resistors resistors gap_cells gap_cells ring_margin ring_margin \
        well_edge well_edge well_gap well_gap stub stub track track track_width track_width \
        first_track first_track resistor_gap resistor_gap resistor_row resistor_row clearance clearance \
        head head head_end head_end ports ports names names
    load kaht_bias
    box values 0 0 0 0

    # the array over the device row, in one n-well inside one guard ring
    set row_top 0
    foreach device $devices {
        lassign $device name type w l nf
        lassign [bias::extent [bias::cell $type w $w l $l nf $nf guard 1 topc 0 botc 1 viagb 100]] left bottom right top
        set row_top [expr {max($row_top, $top - $bottom)}]
    }
    set inset [expr {$ring_margin + $well_edge}]
    lassign [bias::array [expr {$row_top + $well_gap + $inset}]] spines box tap_ys
    lassign $box x0 y0 x1 y1
    set_box [expr {$x0 - $ring_margin}] [expr {$y0 - $ring_margin}] [expr {$x1 + $ring_margin}] \
        [expr {$y1 + $ring_margin}]
    sky130::nwell_draw
    foreach y $tap_ys {
        bias::tap [expr {$x0 - $ring_margin}] [expr {$x1 + $ring_margin}] $y
    }

    # the ring's contact onto the vdd spine
    set ring_y [expr {$y0 - $ring_margin}]
    set vdd_x [lindex [lsearch -inline -index 0 $spines vdd] 1]
    paint_box locali [expr {$vdd_x - 0.2}] [expr {$ring_y - 0.2}] [expr {$vdd_x + 0.2}] [expr {$ring_y + 0.2}]
    set_box [expr {$vdd_x - 0.085}] [expr {$ring_y - 0.085}] [expr {$vdd_x + 0.085}] [expr {$ring_y + 0.085}]
    sky130::mcon_draw
    bias::via1 $vdd_x $ring_y
    bias::via2 $vdd_x $ring_y
    bias::via3 $vdd_x $ring_y

    # the device row from the array's left edge
    set terminals {}
    set x [expr {$x0 - $inset}]
    foreach device $devices {
        lassign [bias::fet {*}[lrange $device 1 end] $x] found right
        lappend terminals {*}$found
        set x [expr {$right + $gap_cells}]
    }
    set right_end [expr {max($x - $gap_cells, $x1 + $inset)}]
    set spine_xs [lmap entry $spines {lindex $entry 1}]

    # Resistors in lines ending under the right end, each moved left until both its heads' stubs clear every
    # stub from the row and every head of the lines above
    set row_xs [lmap terminal $terminals {lindex $terminal 1}]
    set heads {}
    set placed {}
    set line 0
    foreach resistor_line $resistors {
        set x $right_end
        set line_heads {}
        foreach resistor $resistor_line {
            lassign $resistor name l end_a end_b
            set cell [bias::cell res_high_po_0p35 w 0.35 l $l nx 1 guard 0]
            set reach [expr {$l / 2.0 + $head}]
            set half  [expr {$l / 2.0 + $head_end}]
            set centre [bias::grid [expr {$x - $half}]]
            set taken [concat $row_xs $spine_xs [lmap entry $heads {lindex $entry 1}]]
            while {![bias::clear $taken [expr {$centre - $reach}] $clearance] || \
                   ![bias::clear $taken [expr {$centre + $reach}] $clearance]} {
                set centre [bias::grid [expr {$centre - 0.25}]]
            }
            lappend placed [list $cell $centre $line]
            lappend line_heads [list $end_a [expr {$centre - $reach}] $line] [list $end_b [expr {$centre + $reach}] $line]
            set x [expr {$centre - $half - 2 * $gap_cells}]
        }
        lappend heads {*}$line_heads
        incr line
    }

    # Nets on tracks, from the left: each on the first track where its span and a margin overlap no other
    set spans [dict create]
    foreach terminal [concat $terminals $heads $spines] {
        lassign $terminal net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list [expr {$x - 0.5}] [expr {$x + 0.5}]]
        }
    }
    set tracks {}
    set order [lsort -real -index 1 [lmap {net span} $spans {list $net [lindex $span 0]}]]
    foreach net [lmap entry $order {lindex $entry 0}] {
        lassign [dict get $spans $net] low high
        set index 0
        while {![rfb::free [lindex $tracks $index] [expr {$low - 1.0}] [expr {$high + 1.0}]]} {incr index}
        if {$index == [llength $tracks]} {lappend tracks {}}
        lset tracks $index [concat [lindex $tracks $index] [list [list $low $high]]]
        set track_y($net) [bias::grid [expr {-($first_track + $index * $track)}]]
        set half [expr {$track_width / 2.0}]
        paint_box metal3 [expr {$low - 0.3}] [expr {$track_y($net) - $half}] [expr {$high + 0.3}] \
            [expr {$track_y($net) + $half}]
    }
    set resistor_y [bias::grid [expr {-($first_track + ([llength $tracks] - 1) * $track + $resistor_gap)}]]

    # resistors
    foreach resistor $placed {
        lassign $resistor cell centre line
        getcell $cell 90 child 0 0 parent [um $centre] [um [expr {$resistor_y - $line * $resistor_row}]]
    }
    foreach head $heads {
        lassign $head net x line
        set y [expr {$resistor_y - $line * $resistor_row}]
        bias::via1 $x $y
        lappend terminals [list $net $x $y]
    }

    # spines down to their tracks
    foreach entry $spines {
        lassign $entry net x top
        paint_box metal4 [expr {$x - 0.165}] [expr {$track_y($net) - 0.165}] [expr {$x + 0.165}] [expr {$top + 0.165}]
        bias::via3 $x $track_y($net)
    }

    # Stubs down (or up) to the tracks. Stubs of one net closer than 0.6 um share one metal2 pad and via2,
    # because two via2 side by side would be closer than their spacing rule.
    set half [expr {$stub / 2.0}]
    foreach terminal $terminals {
        lassign $terminal net x y
        paint_box metal2 [expr {$x - $half}] [expr {min($y, $track_y($net))}] [expr {$x + $half}] \
            [expr {max($y, $track_y($net))}]
        dict lappend pads $net $x
    }
    dict for {net xs} $pads {
        set last -1e9
        foreach x [lsort -real -unique $xs] {
            if {$x - $last < 0.6} {
                paint_box metal2 $last [expr {$track_y($net) - 0.19}] $x [expr {$track_y($net) + 0.19}]
            } else {
                bias::via2 $x $track_y($net)
            }
            set last $x
        }
    }

    # ports on their tracks' left ends
    set index 0
    foreach net $ports {
        set low [lindex [dict get $spans $net] 0]
        set_box [expr {$low - 0.3}] [expr {$track_y($net) - 0.1}] [expr {$low - 0.1}] [expr {$track_y($net) + 0.1}]
        label $net c metal3
        port make [incr index]
    }
    foreach net $names {
        set low [lindex [dict get $spans $net] 0]
        set_box [expr {$low - 0.3}] [expr {$track_y($net) - 0.1}] [expr {$low - 0.1}] [expr {$track_y($net) + 0.1}]
        label $net c metal3
    }
    select top cell
    return [lmap {key cell} [array get bias::made] {set cell}]
}

# ---- device rows -----------------------------------------------------------------------------------------------

# Rows of kit transistors, each in its own guard ring, wired over channels of metal3 tracks. A row's drains rise
# on metal4 to the channel above it, and its sources, gates and rings drop on metal2 to the channel below, so the
# two kinds of stub never meet. A net found in more than one channel joins them on a metal4 riser at the side.
namespace eval rows {
    variable gap          1.0     ;# ring to ring on one body net
    variable well_gap     1.9     ;# on two: n-wells 1.27 apart, each 0.265 beyond its ring
    variable column_space 0.29    ;# finger pitch less l
    variable gate_rise    {p 0.515 n 0.51}    ;# gate contact above the ring's centre line
    variable diff_rise    {p 0.835 n 0.785}   ;# diffusion's lower edge above it
    variable end_via      0.2     ;# a column's via from the diffusion's end
    variable ring_via     0.25    ;# a ring's via beyond the cell's outer edge
    variable track        0.7     ;# metal3 track pitch
    variable track_width  0.4
    variable first_track  1.0     ;# row edge to the nearest track's centre line
    variable stub         0.2     ;# metal2 stub width
    variable rise         0.3     ;# metal4 stub width
    variable riser        0.4     ;# metal4 riser width
    variable riser_pitch  0.8
    variable riser_space  1.0     ;# widest row to the first riser
}

# A device as {device w l nf columns gates body up}: columns and gates are the nets of its nf + 1 diffusion
# columns and nf fingers from the left, and up the nets that rise. Sources take the even columns.
proc rows::device {device w l nf drain gate source body} {
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$k % 2 ? $drain : $source}]
    }
    return [list $device $w $l $nf $columns [lrepeat $nf $gate] $body [list $drain]]
}

proc rows::cell {device w l nf} {
    variable made
    set key [list $device $w $l $nf]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$device w $w l $l nf $nf \
            guard 1 topc 0 botc 1 viagb 100]
    }
    return $made($key)
}

proc rows::bbox {cell} {
    load $cell
    return [lmap value [property FIXED_BBOX] {expr {$value * 0.005}}]
}

proc rows::grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rows::via {layer x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16} $layer]
    set_box [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::${layer}_draw
}

# 1 if the rank a comes before the rank b, element by element
proc rows::rank_less {a b} {
    foreach x $a y $b {
        if {$x < $y - 1e-9} {return 1}
        if {$x > $y + 1e-9} {return 0}
    }
    return 0
}

# Via1 on a diffusion column, its metal enclosures drawn lengthwise so that columns 0.44 apart keep their spacing
proc rows::column_via {x y} {
    paint_box via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint_box metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    paint_box metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

# Each device of a row placed from x with its ring's lower centre line on y; {space d} leaves d um. Devices right
# of the axis are drawn mirrored. Returns the terminals as {net x y direction shape} and each device's ring box.
proc rows::place {target specs x y} {
    variable gap
    variable well_gap
    variable column_space
    variable gate_rise
    variable diff_rise
    variable end_via
    variable ring_via
    set terminals {}
    set boxes {}
    set previous ""
    foreach spec $specs {
        if {[lindex $spec 0] eq "space"} {
            set x [expr {$x + [lindex $spec 1]}]
            lappend boxes {}
            continue
        }
        lassign $spec device w l nf columns gates body up
        set type [string index $device 0]
        set cell [cell $device $w $l $nf]
        lassign [bbox $cell] left bottom right top
        set bridge [expr {$previous eq "p $body"}]
        if {$previous ne ""} {
            set x [expr {$x + ([lindex $previous 1] ne $body ? $well_gap : $gap)}]
        }
        set previous [list $type $body]
        set centre [grid [expr {$x - $left}]]
        set x [expr {$centre + $right}]
        lappend boxes [list [expr {$centre + $left}] $y [expr {$centre + $right}] [expr {$y + $top - $bottom}]]
        if {$centre > 0.001} {
            set columns [lreverse $columns]
            set gates   [lreverse $gates]
        }
        load $target
        getcell $cell child 0 0 parent [um $centre] [um [expr {$y - $bottom}]]

        # n-wells of one net side by side are joined, because apart they would have to keep 1.27 um
        if {$bridge} {
            set reach [expr {min($top - $bottom, $previous_height) + 0.265}]
            paint_box nwell [expr {$previous_right - 0.1}] [expr {$y - 0.265}] [expr {$centre + $left + 0.1}] [expr {$y + $reach}]
        }
        set previous_right  [expr {$centre + $right}]
        set previous_height [expr {$top - $bottom}]

        # columns
        set pitch [expr {$l + $column_space}]
        set low   [expr {$y + [dict get $diff_rise $type]}]
        set high  [expr {$low + $w}]
        set gate_y [expr {$y + [dict get $gate_rise $type]}]
        set column_x {}
        for {set k 0} {$k <= $nf} {incr k} {
            set cx [grid [expr {$centre + ($k - $nf / 2.0) * $pitch}]]
            lappend column_x $cx
            set net [lindex $columns $k]
            if {$net in $up} {
                lappend terminals [list $net $cx [expr {$high - $end_via}] up column]
            } else {
                lappend terminals [list $net $cx [expr {$low + $end_via}] down column]
            }
        }

        # gate bars, one for each run of fingers on one net
        set k 0
        while {$k < $nf} {
            set net [lindex $gates $k]
            set last $k
            while {$last + 1 < $nf && [lindex $gates $last+1] eq $net} {incr last}
            set first_x [expr {[lindex $column_x $k] + $pitch / 2.0 - 0.23}]
            set last_x  [expr {[lindex $column_x $last] + $pitch / 2.0 + 0.23}]
            set tie ""
            set drop ""
            # A tie to a column of the gate's net, else a drop under a rising column: one inside the bar, else at
            # the device's end, never on a column that the next bar shares; the one nearest the bar's middle, and of
            # two the nearer to the axis, so that mirrored devices drop at mirrored places
            set middle [expr {($k + $last + 1) / 2.0}]
            foreach kind {tie drop} {
                set best {}
                for {set c $k} {$c <= $last + 1} {incr c} {
                    set net_c [lindex $columns $c]
                    if {$kind eq "tie" ? $net_c ne $net : $net_c ni $up} continue
                    if {$c > $k && $c <= $last} {
                        set class 0
                    } elseif {$c == 0 || $c == $nf} {
                        set class 1
                    } else {
                        continue
                    }
                    set rank [list $class [expr {abs($c - $middle)}] [expr {abs([lindex $column_x $c])}]]
                    if {$best eq "" || [rank_less $rank $best]} {
                        set best $rank
                        set $kind $c
                    }
                }
                if {$tie ne ""} break
            }
            if {$tie eq "" && $drop eq ""} {error "rows::place: no column for the gates of $net in $device"}
            set end [expr {$tie ne "" ? $tie : $drop}]
            set bar_left  [expr {min($first_x, [lindex $column_x $end] - 0.18)}]
            set bar_right [expr {max($last_x, [lindex $column_x $end] + 0.18)}]
            paint_box metal1 $bar_left [expr {$gate_y - 0.115}] $bar_right [expr {$gate_y + 0.115}]
            if {$tie ne ""} {
                set cx [lindex $column_x $tie]
                paint_box metal1 [expr {$cx - 0.115}] [expr {$gate_y - 0.115}] [expr {$cx + 0.115}] [expr {$low + 0.05}]
            } else {
                lappend terminals [list $net [lindex $column_x $drop] $gate_y down pad]
            }
            set k [expr {$last + 1}]
        }

        # ring, from a via beyond the cell's outer edge
        set side [expr {$centre > 0.001 ? 1 : -1}]
        set edge [expr {$centre + ($side > 0 ? $right : $left)}]
        set via_x [expr {$edge + $side * $ring_via}]
        paint_box metal1 [expr {min($via_x - 0.18, $edge - 0.3)}] [expr {$y - 0.115}] [expr {max($via_x + 0.18, $edge + 0.3)}] [expr {$y + 0.115}]
        lappend terminals [list $body $via_x $y down pad]
    }
    return [list $terminals $boxes]
}

# A row's width, as rows::place would draw it
proc rows::width {specs} {
    variable gap
    variable well_gap
    set width 0
    set previous ""
    foreach spec $specs {
        if {[lindex $spec 0] eq "space"} {
            set width [expr {$width + [lindex $spec 1]}]
            continue
        }
        lassign $spec device w l nf columns gates body
        lassign [bbox [cell $device $w $l $nf]] left bottom right top
        if {$previous ne ""} {
            set width [expr {$width + ($previous ne $body ? $well_gap : $gap)}]
        }
        set previous $body
        set width [expr {$width + $right - $left}]
    }
    return $width
}

proc rows::height {specs} {
    set height 0
    foreach spec $specs {
        if {[lindex $spec 0] eq "space"} continue
        lassign $spec device w l nf
        lassign [bbox [cell $device $w $l $nf]] left bottom right top
        set height [expr {max($height, $top - $bottom)}]
    }
    return $height
}

# 1 if the span low..high keeps a track's margin from every span on a track
proc rows::clear {spans low high} {
    foreach span $spans {
        if {$low <= [lindex $span 1] + 1.0 && $high >= [lindex $span 0] - 1.0} {return 0}
    }
    return 1
}

# Draw rows (top to bottom, each a list of devices) into target, centred on x = 0. mirror pairs nets that lie on
# mirrored tracks; ports are labelled in their order, and names on one of their tracks. Returns {left bottom right
# top} of what was drawn and each row's ring boxes.
proc rows::draw {target rows mirror ports {names {}}} {
    variable track
    variable track_width
    variable first_track
    variable stub
    variable rise
    variable riser
    variable riser_pitch
    variable riser_space
    load $target
    box values 0 0 0 0

    # rows placed at y = 0 first, to find the channels' nets; channel r lies above row r
    set widest 0
    foreach specs $rows {
        set widest [expr {max($widest, [width $specs])}]
    }
    set count [llength $rows]
    for {set c 0} {$c <= $count} {incr c} {set channel($c) [dict create]}
    set row 0
    foreach specs $rows {
        set height($row) [height $specs]
        set width [width $specs]
        set start [grid [expr {-$width / 2.0}]]
        foreach terminal [lindex [place scratch $specs $start 0] 0] {
            lassign $terminal net x y direction
            set c [expr {$direction eq "up" ? $row : $row + 1}]
            dict lappend channel($c) $net $x
        }
        set start_x($row) $start
        incr row
    }
    cellname delete scratch

    # Risers: nets in more than one channel, mirrored pairs first (the first of a pair on the left), the others on
    # the side with fewer
    set seen [dict create]
    for {set c 0} {$c <= $count} {incr c} {
        foreach net [dict keys $channel($c)] {dict lappend seen $net $c}
    }
    set edge [expr {$widest / 2.0 + $riser_space}]
    set risers [dict create]
    set sides {left 0 right 0}
    set paired {}
    set single {}
    foreach net [dict keys $seen] {
        if {[llength [dict get $seen $net]] < 2} continue
        set partner [expr {[dict exists $mirror $net] ? [dict get $mirror $net] : ""}]
        if {$partner ne "" && [dict exists $seen $partner] && [llength [dict get $seen $partner]] > 1} {
            lappend paired $net
        } else {
            lappend single $net
        }
    }
    foreach net [concat $paired $single] {
        if {[dict exists $risers $net]} continue
        set partner [expr {[dict exists $mirror $net] ? [dict get $mirror $net] : ""}]
        if {$net in $paired} {
            set slot [expr {max([dict get $sides left], [dict get $sides right])}]
            set offset [expr {$edge + $slot * $riser_pitch}]
            dict set risers $net [expr {-$offset}]
            dict set risers $partner $offset
            dict set sides left [expr {$slot + 1}]
            dict set sides right [expr {$slot + 1}]
        } else {
            set side [expr {[dict get $sides left] <= [dict get $sides right] ? "left" : "right"}]
            set offset [expr {$edge + [dict get $sides $side] * $riser_pitch}]
            dict set risers $net [expr {$side eq "left" ? -$offset : $offset}]
            dict incr sides $side
        }
    }

    # Tracks: each net's span in a channel, its riser included, on the first free track, the mirrored nets
    # first; a mirrored pair on one track where their spans keep apart, else on the next free one
    for {set c 0} {$c <= $count} {incr c} {
        set tracks {}
        dict for {net xs} $channel($c) {
            if {[dict exists $risers $net]} {lappend xs [dict get $risers $net]}
            set span($c,$net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
        set order [lmap net [dict keys $mirror] {expr {[dict exists $channel($c) $net] ? $net : [continue]}}]
        foreach net [dict keys $channel($c)] {
            if {$net ni $order} {lappend order $net}
        }
        foreach net $order {
            if {[info exists index($c,$net)]} continue
            set partner [expr {[dict exists $mirror $net] ? [dict get $mirror $net] : ""}]
            set together [expr {$partner ne "" && [info exists span($c,$partner)] && ![info exists index($c,$partner)]}]
            if {$together && ![clear [list $span($c,$net)] {*}$span($c,$partner)]} {
                set together 0
                set next $partner
            } else {
                set next ""
            }
            set k 0
            while {1} {
                set free [clear [lindex $tracks $k] {*}$span($c,$net)]
                if {$together} {
                    set free [expr {$free && [clear [concat [lindex $tracks $k] [list $span($c,$net)]] {*}$span($c,$partner)]}]
                }
                if {$free} break
                incr k
            }
            while {[llength $tracks] <= $k} {lappend tracks {}}
            lset tracks $k [concat [lindex $tracks $k] [list $span($c,$net)]]
            set index($c,$net) $k
            if {$together} {
                lset tracks $k [concat [lindex $tracks $k] [list $span($c,$partner)]]
                set index($c,$partner) $k
            }

            # the partner of an overlapping pair on the next free track
            if {$next ne ""} {
                set k [expr {$k + 1}]
                while {![clear [lindex $tracks $k] {*}$span($c,$next)]} {incr k}
                while {[llength $tracks] <= $k} {lappend tracks {}}
                lset tracks $k [concat [lindex $tracks $k] [list $span($c,$next)]]
                set index($c,$next) $k
            }
        }
        set used($c) [llength $tracks]
    }

    # heights from the top: channel, row, channel, ...
    set y 0
    for {set c 0} {$c <= $count} {incr c} {
        set top_of($c) $y
        set y [expr {$y - 2 * $first_track - max($used($c) - 1, 0) * $track}]
        if {$c < $count} {
            set row_top($c) [grid $y]
            set y [expr {$y - $height($c)}]
        }
    }
    set bottom $y

    # rows, stubs and tracks
    set boxes {}
    for {set row 0} {$row < $count} {incr row} {
        set base [grid [expr {$row_top($row) - $height($row)}]]
        lassign [place $target [lindex $rows $row] $start_x($row) $base] terminals found
        lappend boxes $found
        foreach terminal $terminals {
            lassign $terminal net x ty direction shape
            set c [expr {$direction eq "up" ? $row : $row + 1}]
            set track_y [grid [expr {$top_of($c) - $first_track - $index($c,$net) * $track}]]
            if {$shape eq "column"} {
                column_via $x $ty
            } else {
                via via1 $x $ty
            }
            if {$direction eq "up"} {
                via via2 $x $ty
                via via3 $x $ty
                paint_box metal3 [expr {$x - 0.18}] [expr {$ty - 0.35}] [expr {$x + 0.18}] [expr {$ty + 0.35}]
                paint_box metal4 [expr {$x - $rise / 2}] $ty [expr {$x + $rise / 2}] $track_y
                via via3 $x $track_y
            } else {
                paint_box metal2 [expr {$x - $stub / 2}] $track_y [expr {$x + $stub / 2}] $ty
                via via2 $x $track_y
            }
        }
    }
    set half [expr {$track_width / 2}]
    for {set c 0} {$c <= $count} {incr c} {
        foreach key [array names span $c,*] {
            set net [lindex [split $key ,] 1]
            lassign $span($key) low high
            set track_y [grid [expr {$top_of($c) - $first_track - $index($key) * $track}]]
            paint_box metal3 [expr {$low - 0.3}] [expr {$track_y - $half}] [expr {$high + 0.3}] [expr {$track_y + $half}]
            dict lappend levels $net $track_y
            if {[dict exists $risers $net]} {
                via via3 [dict get $risers $net] $track_y
            }
        }
    }
    dict for {net x} $risers {
        set ys [dict get $levels $net]
        paint_box metal4 [expr {$x - $riser / 2}] [tcl::mathfunc::min {*}$ys] [expr {$x + $riser / 2}] [tcl::mathfunc::max {*}$ys]
    }

    # ports on their riser's top, or on their track's left end
    set number 0
    foreach net $ports {
        incr number
        set ys [dict get $levels $net]
        set y [tcl::mathfunc::max {*}$ys]
        if {[dict exists $risers $net]} {
            set x [dict get $risers $net]
            set_box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            label $net c metal4
        } else {
            foreach key [array names span *,$net] {
                if {[grid [expr {$top_of([lindex [split $key ,] 0]) - $first_track - $index($key) * $track}]] == $y} {
                    set x [lindex $span($key) 0]
                }
            }
            set_box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            label $net c metal3
        }
        port make $number
    }
    foreach net $names {
        set key [lindex [array names span *,$net] 0]
        set y [grid [expr {$top_of([lindex [split $key ,] 0]) - $first_track - $index($key) * $track}]]
        set x [lindex $span($key) 0]
        set_box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        label $net c metal3
    }
    set outer [expr {$edge + max([dict get $sides left], [dict get $sides right]) * $riser_pitch}]
    return [list [list [expr {-$outer}] $bottom $outer 0] $boxes]
}

# ---- kaht_insw -------------------------------------------------------------------------------------------------

namespace eval insw {
    variable switch       {nfet_01v8_lvt 5 0.5 4}
    variable well_margin  1.5     ;# switch ring to the deep n-well's edge: the ring's n-well reaches 1.03 in
    variable ring         1.43    ;# the deep n-well's n-well ring, 0.4 of it outside
    variable strip        0.84    ;# n-well between the two isolated p-wells
    variable inverter_gap 0.3     ;# deep n-well's edge to the inverter's PMOS ring, all of it outside
    variable ports        {vdd vss cal e1 e8 sp sn}
}

# The switches in a deep n-well, the two on e1 in one isolated p-well and the one on e8 in another, an n-well
# strip between them. The inverter's PMOS sits in the ring's n-well, widened outside the deep n-well, and ties it
# to vdd, since an n-well of its own would have to keep 4.5 um from the deep n-well.
proc draw_kaht_insw {} {
    namespace upvar insw switch switch well_margin well_margin ring ring strip strip inverter_gap inverter_gap \
        ports ports
    set row [list \
        [rows::device {*}$switch sp vdd e1 e1] \
        [rows::device {*}$switch sn cal e1 e1] \
        {space 0.6} \
        [rows::device {*}$switch sn calb e8 e8] \
        [list space [expr {$well_margin + $inverter_gap - $rows::well_gap}]] \
        [rows::device pfet_01v8 1 0.15 1 calb cal vdd vdd] \
        [rows::device nfet_01v8 0.5 0.15 1 calb cal vss vss]]
    lassign [rows::draw kaht_insw [list $row] {} $ports] - boxes
    lassign [lindex $boxes 0] s1 sc - s8 - inverter

    # deep n-well, its ring, the strip, and the bridge to the inverter's n-well
    set left   [expr {[lindex $s1 0] - $well_margin}]
    set bottom [expr {[lindex $s1 1] - $well_margin}]
    set right  [expr {[lindex $s8 2] + $well_margin}]
    set top    [expr {[lindex $s1 3] + $well_margin}]
    tech unlock *
    paint_box dnwell $left $bottom $right $top
    set outer [expr {$ring - 1.03}]
    set inner [expr {$ring - $outer}]
    paint_box nwell [expr {$left - $outer}] [expr {$bottom - $outer}] [expr {$left + $inner}] [expr {$top + $outer}]
    paint_box nwell [expr {$right - $inner}] [expr {$bottom - $outer}] [expr {[lindex $inverter 2] + 0.265}] [expr {$top + $outer}]
    paint_box nwell [expr {$left - $outer}] [expr {$bottom - $outer}] [expr {$right + $outer}] [expr {$bottom + $inner}]
    paint_box nwell [expr {$left - $outer}] [expr {$top - $inner}] [expr {$right + $outer}] [expr {$top + $outer}]
    set middle [expr {([lindex $sc 2] + [lindex $s8 0]) / 2.0}]
    paint_box nwell [expr {$middle - $strip / 2}] $bottom [expr {$middle + $strip / 2}] $top
    tech revert
    select top cell
}

# ---- kaht_amp_core ---------------------------------------------------------------------------------------------

namespace eval amp {
    variable pair_rows    {{a b b a a b b a a b} {b a a b b a a b b a}}
    variable pair         {pfet_01v8_lvt 20 0.5}
    variable sides        {a {vip fn} b {vin fp}}
    variable mirror       {fp fn fn fp outp outn outn outp xp xn xn xp yp yn yn yp vip vin vin vip
                           ncd ncm ncm ncd scm vocm vocm scm}
    variable ports        {vdd vss vip vin outp outn fp fn vbp vbpc scm vocm}
    variable names        {cs nsb bp1 xp xn yp yn ccs ncd ncm}   ;# inner nets the layout test reads
}

# Devices as {name device w l nf drain gate source body}, w a finger's width, named as in
# cells/kaht_amp_core.spice; a device split over two rows appears twice with its fingers shared out.
set amp::devices {
    {xmlp  pfet_01v8     1  4   1  yp   vbp  vdd vdd}
    {xmpp  pfet_01v8     8  2   1  xp   vbp  vdd vdd}
    {xmbp  pfet_01v8     4  2   1  bp1  vbp  vdd vdd}
    {xmt   pfet_01v8     8  2   10 cs   vbp  vdd vdd}
    {xmet  pfet_01v8     4  2   1  ccs  vbp  vdd vdd}
    {xmbc  pfet_01v8_lvt 4  0.5 1  nsb  vbpc bp1 vdd}
    {xmpn  pfet_01v8     8  2   1  xn   vbp  vdd vdd}
    {xmln  pfet_01v8     1  4   1  yn   vbp  vdd vdd}
    {xmqp  pfet_01v8_lvt 16 2   6  outp vbpc xp  vdd}
    {xme1  pfet_01v8_lvt 8  0.5 2  ncd  scm  ccs ccs}
    {xme2  pfet_01v8_lvt 8  0.5 2  ncm  vocm ccs ccs}
    {xmqn  pfet_01v8_lvt 16 2   6  outn vbpc xn  vdd}
    {xmcp  nfet_01v8     6  1   2  outp yp   fp  vss}
    {xmgp  nfet_01v8_lvt 10 0.5 2  yp   fp   vss vss}
    {xmgn  nfet_01v8_lvt 10 0.5 2  yn   fn   vss vss}
    {xmcn  nfet_01v8     6  1   2  outn yn   fn  vss}
    {xmed1 nfet_01v8     3  1   1  ncd  ncd  vss vss}
    {xmed2 nfet_01v8     3  1   1  ncm  ncm  vss vss}
    {xmsp  nfet_01v8     6  2   8  fp   nsb  vss vss}
    {xmsd  nfet_01v8     6  2   2  nsb  nsb  vss vss}
    {xmsn  nfet_01v8     6  2   8  fn   nsb  vss vss}
    {xmsp  nfet_01v8     6  2   7  fp   nsb  vss vss}
    {xmsn  nfet_01v8     6  2   7  fn   nsb  vss vss}
    {xmcsp nfet_01v8     3  1   9  fp   ncm  vss vss}
    {xmcsn nfet_01v8     3  1   9  fn   ncm  vss vss}
}

# Rows from the top as the devices' places in the table above; pair stands for one row of the input pair
set amp::rows {
    {1 2 3 4 6}
    {8 9 5 10 11}
    {12 13 pair 14 15}
    {16 pair 17}
    {18 20}
    {21 19 22}
    {0 23 24 7}
}

# One row of the input pair: two-finger units on a shared drain, their sources shared with the next unit, a dummy
# finger at each end with its gate on cs
proc amp::pair_row {units} {
    variable pair
    variable sides
    set columns {cs cs}
    set gates   {cs}
    foreach unit $units {
        lassign [dict get $sides $unit] gate drain
        lappend gates $gate $gate
        lappend columns $drain cs
    }
    lappend gates cs
    lappend columns cs
    return [list {*}$pair [llength $gates] $columns $gates cs {fp fn}]
}

proc draw_kaht_amp_core {} {
    namespace upvar amp devices devices rows rows pair_rows pair_rows mirror mirror ports ports names names
    set drawn {}
    set pair 0
    foreach row $rows {
        set specs {}
        foreach place $row {
            if {$place eq "pair"} {
                lappend specs [amp::pair_row [lindex $pair_rows $pair]]
                incr pair
            } else {
                lappend specs [rows::device {*}[lrange [lindex $devices $place] 1 end]]
            }
        }
        lappend drawn $specs
    }
    rows::draw kaht_amp_core $drawn $mirror $ports $names
    select top cell
}

# ---- kaht_amp_fb -----------------------------------------------------------------------------------------------

namespace eval fb {
    variable unit_l       100
    variable units        10      ;# divider units a side
    variable pitch        0.83    ;# the generator's nx pitch, rows of the divider
    variable head         1.0     ;# resistor head's centre beyond l / 2
    variable head_end     2.08    ;# resistor's end beyond l / 2
    variable jogs         {fsp 2.0 scm 3.0 fsn 4.0}   ;# divider ends' stubs left of the heads
    variable track        0.8     ;# metal3 track pitch
    variable track_width  0.4
    variable stub         0.2     ;# metal2 stub width
    variable stub4        0.3     ;# metal4 stub width
    variable gap          1.5
    variable clearance    2.0     ;# divider and row to the nearest track
    variable nets         {fsp scm fsn vss vbn sref vdd vocm outp outn vip vin}
    variable ports        {vdd vss vip vin outp outn vocm vbn scm sref}
    variable follower     {nfet_03v3_nvt 1 0.6 4}   ;# {device w l nf}, w a finger's width
    variable sink         {nfet_01v8 1 5 1}
}

# The row: the three followers side by side in one orientation as name {gate source}, then their sinks as
# name drain
set fb::followers {xfp {outp fsp} xfr {vocm sref} xfn {outn fsn}}
set fb::sinks     {xkp fsp xkr sref xkn fsn}

# MIM capacitors right of the row, each as name {size top bottom}
set fb::capacitors {xc2p {16 vip outn} xc2n {16 vin outp} xcdp {11 scm fsp} xcdn {11 scm fsn}}

# Terminal offsets from a transistor's centre, as the generator draws it with guard 1 topc 0 botc 1: drain and
# source columns at diffusion_y, the gate contacts' row at gate_y and its via at gate_x, the ring's metal1 at
# ring_y and its via at ring_x.
set fb::offsets {
    nfet_03v3_nvt {diffusion_y 0.155 gate_y -0.62 gate_x 0.445 ring_y -1.31 ring_x -2.25 gate_half 1.615}
    nfet_01v8     {diffusion_y 0.155 gate_y -0.62 gate_x -1.0 ring_y -1.13 ring_x 1.0 gate_half 2.48}
}

proc fb::via3 {x y} {
    set_box [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}

# A transistor centred at (x, y) with its gate contacts strapped; its terminals as {net x y}
proc fb::fet {cell device l nf drain gate source x y} {
    variable offsets
    dict with offsets $device {}
    load kaht_amp_fb
    getcell $cell child 0 0 parent [um $x] [um $y]
    paint_box metal1 [expr {$x - $gate_half}] [expr {$y + $gate_y - 0.115}] [expr {$x + $gate_half}] \
        [expr {$y + $gate_y + 0.115}]
    set terminals [list [list $gate [expr {$x + $gate_x}] [expr {$y + $gate_y}]] \
                        [list vss [expr {$x + $ring_x}] [expr {$y + $ring_y}]]]
    set column_pitch [expr {$nf == 1 ? 5.29 : $l + 0.29}]
    for {set k 0} {$k <= $nf} {incr k} {
        lappend terminals [list [expr {$k % 2 ? $drain : $source}] \
            [expr {$x + ($k - $nf / 2.0) * $column_pitch}] [expr {$y + $diffusion_y}]]
    }
    return $terminals
}

proc draw_kaht_amp_fb {} {
    namespace upvar fb unit_l unit_l units units pitch pitch head head head_end head_end jogs jogs \
        track track track_width track_width stub stub stub4 stub4 gap gap clearance clearance nets nets ports ports \
        follower follower sink sink followers followers sinks sinks capacitors capacitors
    set made {}

    # Divider: rows 0 to 9 from fsp and 19 to 10 from fsn, in series through metal1 straps at alternate ends,
    # meeting at scm between rows 9 and 10
    set unit [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l $unit_l nx 1 guard 0]
    lappend made $unit
    load kaht_amp_fb
    box values 0 0 0 0
    set centre [expr {$unit_l / 2.0 + $head_end}]
    set left   [expr {$centre - $unit_l / 2.0 - $head}]
    set right  [expr {$centre + $unit_l / 2.0 + $head}]
    set rows [expr {2 * $units}]
    for {set row 0} {$row < $rows} {incr row} {
        getcell $unit 90 child 0 0 parent [um $centre] [um [expr {$row * $pitch}]]
    }
    for {set row 0} {$row < $rows - 1} {incr row} {
        set x [expr {$row % 2 ? $left : $right}]
        paint_box metal1 [expr {$x - 0.15}] [expr {$row * $pitch - 0.15}] [expr {$x + 0.15}] \
            [expr {($row + 1) * $pitch + 0.15}]
    }
    set terminals {}
    foreach {net y} [list fsp 0 scm [expr {($units - 0.5) * $pitch}] fsn [expr {($rows - 1) * $pitch}]] {
        set x [expr {$left - [dict get $jogs $net]}]
        paint_box metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] $left [expr {$y + 0.15}]
        lappend terminals [list $net $x $y]
    }

    # tracks above the divider, one a net
    set base [expr {($rows - 1) * $pitch + $clearance}]
    set index 0
    foreach net $nets {
        set track_y($net) [expr {$base + $index * $track}]
        incr index
    }
    set row_y [expr {$base + ($index - 1) * $track + $clearance}]

    # Transistors in one row above the tracks
    set devices {}
    foreach {name nets} $followers {
        lappend devices [concat $follower vdd $nets]
    }
    foreach {name drain} $sinks {
        lappend devices [concat $sink $drain vbn vss]
    }
    set x 0
    foreach device $devices {
        lassign $device type w l nf drain gate source
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf guard 1 topc 0 botc 1 viagb 100]
        lappend made $cell
        lassign [bias::extent $cell] low bottom high top
        set centre_x [expr {$x - $low}]
        lappend terminals {*}[fb::fet $cell $type $l $nf $drain $gate $source $centre_x [expr {$row_y - $bottom}]]
        set x [expr {$centre_x + $high + $gap}]
    }

    # Capacitors right of the row, their plates on metal4 stubs down to the tracks
    set plates {}
    foreach {name capacitor} $capacitors {
        lassign $capacitor size top_net bottom_net
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $size l $size]
        lappend made $cell
        lassign [bias::extent $cell] low bottom high top
        set centre_x [expr {$x - $low}]
        set centre_y [expr {$row_y - $bottom}]
        load kaht_amp_fb
        getcell $cell child 0 0 parent [um $centre_x] [um $centre_y]
        lappend plates [list $top_net [expr {$centre_x - 0.73}] $centre_y]
        lappend plates [list $bottom_net [expr {$centre_x + $high - 0.26}] $centre_y]
        set x [expr {$centre_x + $high + $gap}]
    }
    load kaht_amp_fb

    # Stubs: metal2 from the divider and the row, metal4 from the plates
    foreach terminal $terminals {
        lassign $terminal net x y
        bias::via1 $x $y
        paint_box metal2 [expr {$x - $stub / 2.0}] [expr {min($y, $track_y($net))}] [expr {$x + $stub / 2.0}] \
            [expr {max($y, $track_y($net))}]
        bias::via2 $x $track_y($net)
        dict lappend spans $net $x
    }
    foreach plate $plates {
        lassign $plate net x y
        paint_box metal4 [expr {$x - $stub4 / 2.0}] $track_y($net) [expr {$x + $stub4 / 2.0}] $y
        fb::via3 $x $track_y($net)
        dict lappend spans $net $x
    }

    # Tracks, labels on their left ends. fsp and fsn are labelled too, since the cmsense bench reads them.
    set half [expr {$track_width / 2.0}]
    dict for {net xs} $spans {
        set low  [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        paint_box metal3 [expr {$low - 0.4}] [expr {$track_y($net) - $half}] [expr {$high + 0.4}] \
            [expr {$track_y($net) + $half}]
        set_box [expr {$low - 0.35}] [expr {$track_y($net) - 0.1}] [expr {$low - 0.15}] [expr {$track_y($net) + 0.1}]
        label $net c metal3
        if {$net in $ports} {
            port make [expr {[lsearch $ports $net] + 1}]
        }
    }
    select top cell
    return $made
}

# ---- batch run -------------------------------------------------------------------------------------------------

draw_kaht_pnp
set units [draw_kaht_rfb]
set bias_units [draw_kaht_bias]
draw_kaht_insw
draw_kaht_amp_core
set fb_units [draw_kaht_amp_fb]
file mkdir build/layout
cd build/layout
writeall force kaht_pnp kaht_rfb kaht_bias kaht_insw kaht_amp_core kaht_amp_fb {*}$units {*}$bias_units {*}$fb_units {*}[lmap {key cell} [array get rows::made] {set cell}]
quit -noprompt
