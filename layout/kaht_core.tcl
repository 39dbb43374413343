# ==============================================================================
# kaht_core.tcl
# Drawn core: PNP centroid array and feedback resistor row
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
    variable row          {dummy m a b c t c b a m t m a b c t c b a m f dummy}
    variable unit         {pfet_01v8 23.65 20 2}
    variable gap          1.5     ;# cell to cell: PMOS n-wells 1.27 apart at least
    variable ring_inset   0.265   ;# the generator's guard ring centre line inside the cell's box
    variable column_space 0.29    ;# finger pitch less l
    variable gate_rise    {p 0.515 n 0.51}    ;# gate contact above the ring's centre line
    variable diff_rise    {p 0.835 n 0.785}   ;# diffusion's lower edge above it
    variable ring_via     0.42    ;# via onto the ring's metal1, in from the cell's left edge
    variable head         1.0     ;# resistor head's centre beyond l / 2
    variable head_end     2.08    ;# resistor's end beyond l / 2
    variable stub         0.2     ;# metal2 stub width
    variable track        0.8     ;# metal3 track pitch
    variable track_width  0.4
    variable first_track  1.2     ;# row bottom to the first track's centre line
    variable resistor_gap 1.5     ;# last track to the resistors' centre line
    variable clearance    0.6     ;# a resistor head's stub to any stub from the row
    variable ports        {vdd vss en iref e1 e8 vbp vbpc vbn vbnc idac ith}
    variable names        {vbs irefi nfd}   ;# inner nets the layout test reads
}

# Source units by their letter in the row as {drain gate source}. The master (m), e1 (a), e8 (b), idac (c) and
# the threshold copy (t) are mirrored about the row's tenth matched unit, so all five share one centroid; the
# feed (f) closes the row.
set bias::sources {
    m     {vm0 vbs vdd}
    a     {ve1 vbs vdd}
    b     {ve8 vbs vdd}
    c     {vid vbs vdd}
    t     {vth vbs vdd}
    f     {nfd vbs vdd}
    dummy {vdd vdd vdd}
}

# Devices beside the source row as {name device w l nf drain gate source}, named as in cells/kaht_bias.spice,
# w a finger's width. With two fingers the drain is the middle column.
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

# Resistors under the tracks, heads left and right, as {name l end end}
set bias::resistors {
    {xrtie  2   irefi vbs}
    {xrtiep 2   vbpi  vbp}
    {xrnc   100 rnc1  vss}
    {xrpc   120 vdd   rpc1}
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

# A transistor with its guard ring, gate contacts at the bottom and the ring contacted there, its box's lower
# left corner at (x, 0). Its terminals as {net x y}, each a via1 from which a stub goes down to the tracks, and
# its right edge.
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
    return [list $terminals [expr {$centre + $half}]]
}

# 1 if no x in the list lies within distance of value
proc bias::clear {xs value distance} {
    foreach x $xs {
        if {abs($x - $value) < $distance} {return 0}
    }
    return 1
}

proc draw_kaht_bias {} {
    namespace upvar bias row row unit unit sources sources devices devices resistors resistors gap gap \
        stub stub track track track_width track_width first_track first_track resistor_gap resistor_gap \
        clearance clearance head head head_end head_end ports ports names names
    load kaht_bias
    box values 0 0 0 0

    # source row, then the devices beside it
    set terminals {}
    set x 0
    foreach letter $row {
        lassign [bias::fet {*}$unit {*}[dict get $sources $letter] $x] found right
        lappend terminals {*}$found
        set x [expr {$right + $gap}]
    }
    foreach device $devices {
        lassign [bias::fet {*}[lrange $device 1 end] $x] found right
        lappend terminals {*}$found
        set x [expr {$right + $gap}]
    }
    set row_end [expr {$x - $gap}]

    # Resistors in one line ending under the row's right end, each moved left until both its heads' stubs
    # clear every stub from the row
    set row_xs [lmap terminal $terminals {lindex $terminal 1}]
    set heads {}
    set placed {}
    set x $row_end
    foreach resistor [lreverse $resistors] {
        lassign $resistor name l end_a end_b
        set cell [bias::cell res_high_po_0p35 w 0.35 l $l nx 1 guard 0]
        set reach [expr {$l / 2.0 + $head}]
        set half  [expr {$l / 2.0 + $head_end}]
        set centre [bias::grid [expr {$x - $half}]]
        while {![bias::clear $row_xs [expr {$centre - $reach}] $clearance] || \
               ![bias::clear $row_xs [expr {$centre + $reach}] $clearance]} {
            set centre [bias::grid [expr {$centre - 0.25}]]
        }
        lappend placed [list $cell $centre]
        lappend heads [list $end_a [expr {$centre - $reach}]] [list $end_b [expr {$centre + $reach}]]
        set x [expr {$centre - $half - 2 * $gap}]
    }

    # Nets on tracks, from the left: each on the first track where its span and a margin overlap no other
    set spans [dict create]
    foreach terminal [concat $terminals $heads] {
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
        lassign $resistor cell centre
        getcell $cell 90 child 0 0 parent [um $centre] [um $resistor_y]
    }
    foreach head $heads {
        bias::via1 [lindex $head 1] $resistor_y
        lappend terminals [list {*}$head $resistor_y]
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
set fb_units [draw_kaht_amp_fb]
file mkdir build/layout
cd build/layout
writeall force kaht_pnp kaht_rfb kaht_bias kaht_amp_fb {*}$units {*}$bias_units {*}$fb_units
quit -noprompt
