# ----------------------------------------------------------------------------
# cp.tcl: cascoded current-steering charge pump layout
# ----------------------------------------------------------------------------

# Seven strips are stacked from the detector side down: replica buffer,
# switches, cascodes, up sources, two strips of down sources, bias and decode,
# then the resistors. A strip is a row above and a row below a channel of
# metal2 tracks, and every terminal drops in metal1 to its net's track. In the
# bias strip both rows share the channel and every device owns its columns, as
# in pfd.tcl; elsewhere each row keeps its own half of the channel, so devices
# of the two rows stand at the same x. Metal3 risers join a net's tracks
# across strips, most of them in a bus on the left.

drc off
cellname rename (UNNAMED) cp

# ---- grid ------------------------------------------------------------------

set track_step 0.46
set centre     105.0
set bus_pitch  0.8

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
               [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# terminal column to gate column, at least the 0.46 um column pitch
proc reach {length} {
    return [expr {max(0.46, ceil((0.14 + $length / 2.0) * 100.0 - 1e-6) / 100.0)}]
}

proc entry_width {entry} {
    if {[lindex $entry 0] eq "gap"} { return [lindex $entry 1] }
    if {$entry eq "tap"} { return 0.74 }
    return [expr {2 * [reach [lindex $entry 6]] + 0.56}]
}

proc run_width {entries} {
    set width 0.0
    foreach entry $entries { set width [expr {$width + [entry_width $entry]}] }
    return $width
}

# ---- common-centroid order -------------------------------------------------

# Each device's units are spread evenly over the first half of the array and
# mirrored into the second, so every device has its centroid at the centre.
# Devices with an odd count leave one unit each, placed in mirrored pairs
# beside the centre.
proc centroid_order {counts} {
    set total 0
    set singles {}
    foreach {name count} $counts {
        incr total $count
        if {$count % 2} { lappend singles $name }
    }
    set middle {}
    if {$total % 2} {
        set middle [lindex $singles end]
        set singles [lrange $singles 0 end-1]
    }
    set spread [expr {($total - [llength $middle]) / 2 - [llength $singles] / 2}]
    set positions {}
    foreach {name count} $counts {
        set units [expr {$count / 2}]
        for {set unit 0} {$unit < $units} {incr unit} {
            lappend positions [list [expr {($unit + 0.5) * $spread / $units}] $name]
        }
    }
    set first {}
    foreach item [lsort -real -index 0 $positions] { lappend first [lindex $item 1] }
    set left {}
    set right {}
    foreach {a b} $singles {
        lappend left $a
        set right [linsert $right 0 $b]
    }
    return [concat $first $left $middle $right [lreverse $first]]
}

# Nested order, outermost device first. The cascodes do not set the current,
# so each device stays in one group about the centre, which keeps the tracks
# of the switched nodes short.
proc nested_order {counts} {
    set half {}
    set middle {}
    foreach {name count} $counts {
        lappend half {*}[lrepeat [expr {$count / 2}] $name]
        if {$count % 2} { lappend middle $name }
    }
    return [concat $half $middle [lreverse $half]]
}

# Rows of an array with a dummy at both ends of each row. Every other unit is
# mirrored, so that drains face drains and a switched node never runs beside
# a source node.
proc array_rows {order rows units dummy} {
    set total [llength $order]
    set per_row [expr {$total / $rows}]
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        set entries [list $dummy]
        for {set column 0} {$column < $per_row} {incr column} {
            set index [expr {$row * $per_row + $column}]
            lassign [dict get $units [lindex $order $index]] name kind left gate right width length
            if {$column % 2} { lassign [list $right $left] left right }
            lappend entries [list $name $kind $left $gate $right $width $length]
        }
        lappend entries $dummy
        lappend result $entries
    }
    return $result
}

# A finger whose left terminal is its neighbour's right one shares that
# diffusion: a gap of -0.56 um puts its contact on the neighbour's.
proc abut {entries} {
    set result {}
    set previous {}
    foreach entry $entries {
        lassign $entry name kind left gate right width
        if {[llength $previous] == 7 && [lindex $previous 4] eq $left && $left ni {vdd vss}
                && [lindex $previous 1] eq $kind && [lindex $previous 5] == $width} {
            lappend result {gap -0.56}
        }
        lappend result $entry
        set previous $entry
    }
    return $result
}

# ---- devices ---------------------------------------------------------------

# Switches and boost steering: the pfet row above the nfet row, point
# symmetric about an n-well tap at the block centre, so that up mirrors dn
# and upb mirrors dnb. Left to right, with tap columns between the groups.
set switch_top {
    {MP_boost_up_on_park  p vdd boost_en boost_up_on_b 0.84 0.15}
    {MP_boost_up_on_pass  p boost_up_on_b boost_en_b upb 4 0.15}
    {MP_boost_up_off_pass p up boost_en_b boost_up_off_b 4 0.15}
    {tap}
    {MP_boost_sw_dummy    p dummy boost_up_off_b boost_up_sw 11 0.15}
    {MP_sw_dummy          l dummy up up_sw 9 0.35}
    {tap}
    {MP_sw_out            l up_sw upb out 9 0.35}
    {MP_boost_sw_out      p boost_up_sw boost_up_on_b out 11 0.15}
    {tap}
    {MP_boost_dn_on_pass  p dn boost_en_b boost_dn_on 2 0.15}
    {MP_boost_dn_off_pass p boost_dn_off boost_en_b dnb 2 0.15}
    {MP_boost_dn_off_park p boost_dn_off boost_en vdd 0.84 0.15}
    {tap}
    {MP_boost_en_a        p vdd boost boost_en_b 0.84 0.15}
    {MP_boost_en_b        p boost_en_b en vdd 0.84 0.15}
    {MP_boost_inv         p vdd boost_en_b boost_en 1 0.15}
}
set switch_bottom {
    {MN_boost_up_on_pass  n upb boost_en boost_up_on_b 2 0.15}
    {MN_boost_up_off_pass n boost_up_off_b boost_en up 2 0.15}
    {MN_boost_up_off_park n boost_up_off_b boost_en_b vss 0.84 0.15}
    {tap}
    {MN_boost_sw_dummy    n dummy boost_dn_off boost_dn_sw 3 0.15}
    {MN_sw_dummy          n dummy dnb dn_sw 4 0.15}
    {tap}
    {MN_sw_out            n dn_sw dn out 4 0.15}
    {MN_boost_sw_out      n boost_dn_sw boost_dn_on out 3 0.15}
    {tap}
    {MN_boost_dn_on_park  n vss boost_en_b boost_dn_on 0.84 0.15}
    {MN_boost_dn_on_pass  n boost_dn_on boost_en dn 1 0.15}
    {MN_boost_dn_off_pass n dnb boost_en boost_dn_off 1 0.15}
    {tap}
    {MN_boost_en_a        n boost_en_b boost net45 0.84 0.15}
    {MN_boost_en_b        n net45 en vss 0.84 0.15}
    {MN_boost_inv         n vss boost_en_b boost_en 0.5 0.15}
}

# replica buffer, its input pair under the block centre
set buffer_top [concat \
    [lrepeat 16 {MP_buf_out l dummy buf_o1 vdd 8 1}] \
    [list {MP_buf_load l buf_m buf_m vdd 5 3.2} {MP_buf_o1 l vdd buf_m buf_o1 5 3.2}] \
    [lrepeat 16 {MP_buf_out l vdd buf_o1 dummy 8 1}]]
set buffer_bottom [concat \
    [lrepeat 30 {MN_buf_sink_boost n sink_boost ibias vss 2 1}] \
    [lrepeat 10 {MN_buf_sink n dummy ibias vss 2 1}] \
    [list {MN_buf_sink_sw n dummy en sink_boost 10 0.15} {gap 0.5} \
          {MN_buf_p m buf_m dummy buf_tail 8 2} {MN_buf_m m buf_tail out buf_o1 8 2} \
          {gap 0.5} {MN_buf_tail n buf_tail ibias vss 2 1}] \
    [lrepeat 10 {MN_buf_sink n vss ibias dummy 2 1}] \
    [lrepeat 30 {MN_buf_sink_boost n vss ibias sink_boost 2 1}]]

# unit arrays: each unit is drain side, gate, source side
set up_units {
    ref_src   {MP_ref_src        p net3         gate_up  vdd 6 1}
    cas_dn_i  {MP_cas_dn_i       p cas_dn       gate_up  vdd 6 1}
    bit0      {MP_up_bit0        p up_src       gate_up0 vdd 6 1}
    bbit0     {MP_boost_up_bit0  p boost_up_src gate_up0 vdd 6 1}
    copy      {MP_copy_src       p net43        gate_up  vdd 6 1}
    fix       {MP_up_fix         p up_src       gate_up  vdd 6 1}
    bit1      {MP_up_bit1        p up_src       gate_up1 vdd 6 1}
    bit2      {MP_up_bit2        p up_src       gate_up2 vdd 6 1}
    bit3      {MP_up_bit3        p up_src       gate_up3 vdd 6 1}
    bit4      {MP_up_bit4        p up_src       gate_up4 vdd 6 1}
    bfix      {MP_boost_up_fix   p boost_up_src gate_up  vdd 6 1}
    bbit1     {MP_boost_up_bit1  p boost_up_src gate_up1 vdd 6 1}
    bbit2     {MP_boost_up_bit2  p boost_up_src gate_up2 vdd 6 1}
    bbit3     {MP_boost_up_bit3  p boost_up_src gate_up3 vdd 6 1}
    bbit4     {MP_boost_up_bit4  p boost_up_src gate_up4 vdd 6 1}
}
set up_counts {ref_src 1 cas_dn_i 1 bit0 1 bbit0 3 copy 16 fix 12 bit1 2 bit2 4
               bit3 8 bit4 16 bfix 36 bbit1 6 bbit2 12 bbit3 24 bbit4 48}

set dn_units {
    cas_up_i  {MN_cas_up_i       n cas_up       gate_dn  vss 4 2}
    bit0      {MN_dn_bit0        n dn_src       gate_dn0 vss 4 2}
    bbit0     {MN_boost_dn_bit0  n boost_dn_src gate_dn0 vss 4 2}
    spare     {dummy             n vss          vss      vss 4 2}
    diode     {MN_diode_src      n net44        gate_dn  vss 4 2}
    fix       {MN_dn_fix         n dn_src       gate_dn  vss 4 2}
    bit1      {MN_dn_bit1        n dn_src       gate_dn1 vss 4 2}
    bit2      {MN_dn_bit2        n dn_src       gate_dn2 vss 4 2}
    bit3      {MN_dn_bit3        n dn_src       gate_dn3 vss 4 2}
    bit4      {MN_dn_bit4        n dn_src       gate_dn4 vss 4 2}
    bfix      {MN_boost_dn_fix   n boost_dn_src gate_dn  vss 4 2}
    bbit1     {MN_boost_dn_bit1  n boost_dn_src gate_dn1 vss 4 2}
    bbit2     {MN_boost_dn_bit2  n boost_dn_src gate_dn2 vss 4 2}
    bbit3     {MN_boost_dn_bit3  n boost_dn_src gate_dn3 vss 4 2}
    bbit4     {MN_boost_dn_bit4  n boost_dn_src gate_dn4 vss 4 2}
}
# 189 units and three spare dummies fill four rows of 48
set dn_counts {cas_up_i 1 bit0 1 bbit0 3 spare 3 diode 16 fix 12 bit1 2 bit2 4
               bit3 8 bit4 16 bfix 36 bbit1 6 bbit2 12 bbit3 24 bbit4 48}

set up_cas_units {
    ref    {MP_ref_cas       p net3         cas_up ref_node    3 0.5}
    copy   {MP_copy_cas      p net43        cas_up gate_dn     3 0.5}
    main   {MP_up_cas        p up_src       cas_up up_sw       3 0.5}
    boost  {MP_boost_up_cas  p boost_up_src cas_up boost_up_sw 3 0.5}
}
set dn_cas_units {
    diode  {MN_diode_cas     n net44        cas_dn gate_dn     1 0.5}
    main   {MN_dn_cas        n dn_src       cas_dn dn_sw       1 0.5}
    boost  {MN_boost_dn_cas  n boost_dn_src cas_dn boost_dn_sw 1 0.5}
}

set up_rows [array_rows [centroid_order $up_counts] 2 $up_units {dummy p vdd vdd vdd 6 1}]
set dn_rows [array_rows [centroid_order $dn_counts] 4 $dn_units {dummy n vss vss vss 4 2}]
set up_cas_row [lindex [array_rows [nested_order {boost 84 copy 16 main 28 ref 1}] 1 \
    $up_cas_units {dummy p vdd vdd vdd 3 0.5}] 0]
set dn_cas_row [lindex [array_rows [nested_order {boost 84 diode 16 main 28}] 1 \
    $dn_cas_units {dummy n vss vss vss 1 0.5}] 0]
# a second dummy at each end of the cascode rows
set up_cas_row [concat [lrange $up_cas_row 0 0] $up_cas_row [lrange $up_cas_row end end]]
set dn_cas_row [concat [lrange $dn_cas_row 0 0] $dn_cas_row [lrange $dn_cas_row end end]]

# reference amplifier, cascode biases and code decode
set bias {
    {MN_ibias          n ibias ibias vss 2 1}
    {MN_cas_up_start   n cas_up ibias vss 0.42 8}
    {MP_cas_up_d       p cas_up cas_up vdd 6 6}
    {MN_cas_dn_d       n cas_dn cas_dn vss 0.5 3}
    {MN_ref_tail       n vss ibias net2 2 1}
    {MP_ref_load       l vdd net1 net1 2 1}
    {MN_ref_p          m net1 ref_node net2 4 1}
    {MP_ref_out        l gate_up net1 vdd 2 1}
    {MN_ref_m          m net2 half gate_up 4 1}
}
foreach bit {0 1 2 3 4} {
    lappend bias \
        [list MP_bit${bit}_inv     p vdd icp\[$bit\] icp_b$bit 0.84 0.15] \
        [list MN_bit${bit}_inv     n icp_b$bit icp\[$bit\] vss 0.42 0.15] \
        [list MN_bit${bit}_pass_up n gate_up icp\[$bit\] gate_up$bit 0.42 0.15] \
        [list MP_bit${bit}_off_up  p gate_up$bit icp\[$bit\] vdd 0.42 0.15] \
        [list MN_bit${bit}_off_dn  n vss icp_b$bit gate_dn$bit 0.42 0.15] \
        [list MN_bit${bit}_pass_dn n gate_dn$bit icp\[$bit\] gate_dn 0.42 0.15]
}

# ---- strips ----------------------------------------------------------------

# Runs are {side start entries}; side shared puts pfets above the channel
# and nfets below it with one cursor.
# The switches sit right over the cascodes, so that the switched nodes stay
# short, and the buffer above them takes the inputs' longer climb.
set strips {buffer switch cascode up_source dn_source_a dn_source_b bias}

proc centred {entries} { return [expr {$::centre - ([run_width $entries] - 0.27) / 2.0}] }

proc stacked {top bottom} {
    return [list [list top [centred $top] $top] [list bottom [centred $bottom] $bottom]]
}

# the second tap of the switch rows stands on the block centre
set axis_tap [lindex [lsearch -all -exact $switch_top tap] 1]
set switch_start [expr {$centre - 0.235 - [run_width [lrange $switch_top 0 [expr {$axis_tap - 1}]]]}]
set runs(switch)      [list [list top $switch_start $switch_top] [list bottom $switch_start $switch_bottom]]
set runs(buffer)      [stacked $buffer_top $buffer_bottom]
# the cascode groups share their diffusions, which halves the drain area on
# the switched nodes
set runs(cascode)     [stacked [abut $up_cas_row] [abut $dn_cas_row]]
set runs(up_source)   [stacked {*}$up_rows]
set runs(dn_source_a) [stacked {*}[lrange $dn_rows 0 1]]
set runs(dn_source_b) [stacked {*}[lrange $dn_rows 2 3]]
set runs(bias)        [list [list shared [centred $bias] $bias]]

# hand-assigned tracks from the channel's top; a dash splits the halves of
# an array strip, and nets in one item share a track
# Empty tracks keep the true inputs off their complements, which switch the
# other way, and off the shields.
set tracks(switch) {
    up_sw boost_up_sw boost en boost_en boost_en_b boost_up_on_b
    boost_dn_off boost_up_off_b boost_dn_on upb dnb {} {up dn} {} vss {dummy out} vss -
    vss {dummy out} vss {} {up dn} {} upb dnb boost_up_off_b boost_dn_on boost_up_on_b
    boost_dn_off boost_en_b boost_en en boost net45 boost_dn_sw dn_sw
}
set tracks(buffer) {
    buf_m buf_o1 dummy - vss out vss dummy buf_tail buf_m buf_o1 ibias en sink_boost
}
# the switched nodes take the tracks nearest their drains
set tracks(cascode) {
    up_sw {} boost_up_sw {} vdd cas_up ref_node net3 net43 gate_dn up_src boost_up_src -
    boost_dn_src dn_src gate_dn net44 cas_dn vss {} boost_dn_sw {} dn_sw
}
set tracks(up_source) {
    vdd gate_up gate_up0 gate_up1 gate_up2 gate_up3 gate_up4 up_src boost_up_src net3 net43 cas_dn -
    cas_dn net43 net3 boost_up_src up_src gate_up4 gate_up3 gate_up2 gate_up1 gate_up0 gate_up vdd
}
foreach strip {dn_source_a dn_source_b} {
    set tracks($strip) {
        vss gate_dn gate_dn0 gate_dn1 gate_dn2 gate_dn3 gate_dn4 dn_src boost_dn_src net44 cas_up -
        cas_up net44 boost_dn_src dn_src gate_dn4 gate_dn3 gate_dn2 gate_dn1 gate_dn0 gate_dn vss
    }
}
set tracks(bias) {
    ibias cas_up cas_dn net1 net2 ref_node half gate_up gate_dn
    {icp[0] icp[1] icp[2] icp[3] icp[4]} {icp_b0 icp_b1 icp_b2 icp_b3 icp_b4}
    gate_up0 gate_up1 gate_up2 gate_up3 gate_up4 gate_dn0 gate_dn1 gate_dn2 gate_dn3 gate_dn4
}

# space below each strip; the guard ring runs in the wider ones
array set below {buffer 3.0 switch 5.0 cascode 3.0 up_source 3.0 dn_source_a 3.0
                 dn_source_b 5.0 bias 4.0}

# ---- strip geometry --------------------------------------------------------

# rails sit 0.6 um beyond the widest device of their row
set y 0.0
foreach strip $strips {
    foreach side {top bottom} { set widest($side) 0.0 }
    foreach run $runs($strip) {
        lassign $run side start entries
        foreach entry $entries {
            if {[lindex $entry 0] eq "gap" || $entry eq "tap"} continue
            set row $side
            if {$side eq "shared"} { set row [expr {[lindex $entry 1] in {p l} ? "top" : "bottom"}] }
            set widest($row) [expr {max($widest($row), [lindex $entry 5])}]
        }
    }
    set rail($strip,top)    $y
    set offset($strip,top)  [expr {$widest(top) + 0.6}]
    set edge($strip,top)    [expr {$y - $offset($strip,top)}]
    set edge($strip,bottom) [expr {$edge($strip,top) - 2.0 - ([llength $tracks($strip)] - 1) * $track_step}]
    set offset($strip,bottom) [expr {$widest(bottom) + 0.6}]
    set rail($strip,bottom) [expr {$edge($strip,bottom) - $offset($strip,bottom)}]
    set y [expr {$rail($strip,bottom) - $below($strip)}]
}
set top_edge 1.0

# y of a point at a distance from the channel edge of a row
proc row_y {strip side distance} {
    if {$side eq "top"} { return [expr {$::edge($strip,top) + $distance}] }
    return [expr {$::edge($strip,bottom) - $distance}]
}

# every track of a net on one side, or on both when side is any
proc net_tracks {strip side net} {
    set found {}
    set half top
    set index 0
    set split [expr {"-" in $::tracks($strip)}]
    foreach item $::tracks($strip) {
        if {$item eq "-"} {
            set half bottom
        } elseif {$net in $item && (!$split || $side eq "any" || $side eq $half)} {
            lappend found [expr {$::edge($strip,top) - 1.0 - $index * $::track_step}]
        }
        incr index
    }
    return $found
}

proc stretch {net y x} {
    set key [list $net [format %.3f $y]]
    if {[info exists ::span($key)]} {
        lassign $::span($key) low high
        set ::span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set ::span($key) [list $x $x]
    }
}

# metal1 from a terminal to its net's track, with a via at the track
proc land {strip side net x inset} {
    set y [lindex [net_tracks $strip $side $net] 0]
    if {$y eq ""} { error "no track for $net in $strip $side" }
    if {$side eq "top"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [row_y $strip top $inset]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y + 0.16}] [expr {$x + 0.13}] [row_y $strip bottom $inset]
    }
    square via1 $x $y 0.13
    stretch $net $y $x
    lappend ::landing($net) [list $strip $x $y]
}

# ---- device ----------------------------------------------------------------

# kind p, l (low threshold pfet), n or m (low threshold nfet); returns the
# next free x
proc device {strip side x kind left gate right width length} {
    set pfet   [expr {$kind in {p l}}]
    set supply [expr {$pfet ? "vdd" : "vss"}]
    set diff   [expr {$pfet ? "pdiff" : "ndiff"}]
    set cont   [expr {$pfet ? "pdc" : "ndc"}]
    set fet    [dict get {p pfet l pfetlvt n nfet m nfetlvt} $kind]
    set reach  [reach $length]
    set xs [expr {$x + 0.145}]
    set xg [expr {$xs + $reach}]
    set xd [expr {$xg + $reach}]
    set half [expr {$length / 2.0}]

    # diffusion and gate
    rect $diff $x [row_y $strip $side 0] [expr {$xd + 0.145}] [row_y $strip $side $width]
    rect poly [expr {$xg - $half}] [row_y $strip $side -0.2] [expr {$xg + $half}] [row_y $strip $side [expr {$width + 0.13}]]
    set pad [expr {max(0.165, $half)}]
    rect poly [expr {$xg - $pad}] [row_y $strip $side -0.485] [expr {$xg + $pad}] [row_y $strip $side -0.155]
    rect $fet [expr {$xg - $half}] [row_y $strip $side 0] [expr {$xg + $half}] [row_y $strip $side $width]
    rect pc   [expr {$xg - 0.085}] [row_y $strip $side -0.405] [expr {$xg + 0.085}] [row_y $strip $side -0.235]
    rect li   [expr {$xg - 0.085}] [row_y $strip $side -0.645] [expr {$xg + 0.085}] [row_y $strip $side -0.155]
    rect mcon [expr {$xg - 0.085}] [row_y $strip $side -0.645] [expr {$xg + 0.085}] [row_y $strip $side -0.475]
    land $strip $side $gate $xg -0.415

    # source and drain
    foreach xt [list $xs $xd] net [list $left $right] {
        rect $cont [expr {$xt - 0.085}] [row_y $strip $side 0.06] [expr {$xt + 0.085}] [row_y $strip $side [expr {$width - 0.06}]]
        if {$net eq $supply} {
            rect li [expr {$xt - 0.085}] [row_y $strip $side -0.02] [expr {$xt + 0.085}] \
                [row_y $strip $side [expr {$::offset($strip,$side) - 0.165}]]
        } else {
            rect li   [expr {$xt - 0.085}] [row_y $strip $side -0.30] [expr {$xt + 0.085}] [row_y $strip $side [expr {$width + 0.02}]]
            rect mcon [expr {$xt - 0.085}] [row_y $strip $side -0.30] [expr {$xt + 0.085}] [row_y $strip $side -0.13]
            land $strip $side $net $xt -0.07
        }
    }

    set ::well($strip,$side) [expr {$pfet ? "p" : "n"}]
    set ::extent_low($strip)  [expr {min($::extent_low($strip), $x)}]
    set ::extent_high($strip) [expr {max($::extent_high($strip), $xd + 0.145)}]
    return [expr {$xd + 0.415}]
}

# Tap from the channel edge to the rail. The switches are so wide that the
# rail alone leaves the short devices beside them out of latch-up reach.
proc tap_column {strip side x} {
    set pfet [expr {$::well($strip,$side) eq "p"}]
    set r $::offset($strip,$side)
    rect [expr {$pfet ? "nsd" : "psd"}] [expr {$x - 0.205}] [row_y $strip $side 0] [expr {$x + 0.205}] [row_y $strip $side $r]
    rect [expr {$pfet ? "nsc" : "psc"}] [expr {$x - 0.085}] [row_y $strip $side 0.12] [expr {$x + 0.085}] [row_y $strip $side [expr {$r - 0.5}]]
    rect li [expr {$x - 0.085}] [row_y $strip $side 0.04] [expr {$x + 0.085}] [row_y $strip $side $r]
}

# ---- placement -------------------------------------------------------------

foreach strip $strips {
    set extent_low($strip) 1e9
    set extent_high($strip) -1e9
    foreach run $runs($strip) {
        lassign $run side x entries
        foreach entry $entries {
            if {[lindex $entry 0] eq "gap"} {
                set x [expr {$x + [lindex $entry 1]}]
                continue
            }
            if {$entry eq "tap"} {
                tap_column $strip $side [expr {$x + 0.235}]
                set x [expr {$x + 0.74}]
                continue
            }
            lassign $entry name kind left gate right width length
            set row $side
            if {$side eq "shared"} { set row [expr {$kind in {p l} ? "top" : "bottom"}] }
            set x [device $strip $row $x $kind $left $gate $right $width $length]
        }
    }
}

# ---- buses -----------------------------------------------------------------

set left_edge 1e9
set right_edge -1e9
foreach strip $strips {
    set left_edge  [expr {min($left_edge, $extent_low($strip))}]
    set right_edge [expr {max($right_edge, $extent_high($strip))}]
}
set ring_x1 [expr {$left_edge - 3.0}]
set ring_x2 [expr {$right_edge + 3.0}]

# left bus from the guard ring outwards, supplies first and wide
set x [expr {$ring_x1 - 2.0}]
foreach net {vss vdd} {
    set bus($net) [expr {$x - 0.6}]
    set x [expr {$x - 1.2 - $bus_pitch + 0.33}]
}
foreach net {gate_up gate_dn cas_up cas_dn up_src boost_up_src net3 net43 dn_src
             boost_dn_src net44 ref_node half ibias} {
    set bus($net) [expr {$x - 0.165}]
    set x [expr {$x - $bus_pitch}]
}
# the right bus stays clear of the dummy cap, whose plate reaches centre + 97.2
set right_bus(vss) [expr {max($ring_x2 + 2.6, $centre + 100.0)}]
set right_bus(vdd) [expr {$right_bus(vss) + 2.0}]

# risers: net, x, strips joined, climbs to the top edge, half width
set risers {}
proc riser {net x strips {climb 0} {half 0.165}} {
    lappend ::risers [list $net $x $strips $climb $half]
}
# The switch strip's vss tracks are out's shields and reach vss only through
# the shield risers, so they stay as long as out and dummy on both sides.
foreach net {vss vdd} {
    riser $net $bus($net) [lsearch -all -inline -not -exact $strips switch] 0 0.6
    riser $net $right_bus($net) {} 0 0.6
}
foreach {net joined} {
    gate_up {up_source bias}   gate_dn {cascode dn_source_a dn_source_b bias}
    cas_up {cascode dn_source_a dn_source_b bias}   cas_dn {cascode up_source bias}
    up_src {cascode up_source}   boost_up_src {cascode up_source}
    net3 {cascode up_source}   net43 {cascode up_source}
    dn_src {cascode dn_source_a dn_source_b}   boost_dn_src {cascode dn_source_a dn_source_b}
    net44 {cascode dn_source_a dn_source_b}
    ref_node {cascode bias}   half {bias}   ibias {buffer bias}
} {
    # the gate_up riser takes a plate's via3, so it is wider
    riser $net $bus($net) $joined 0 [expr {$net eq "gate_up" ? 0.2 : 0.165}]
}

# the buffer's first stage joins its halves over the input pair
riser buf_m [expr {$centre + 4.2}] {buffer}

# the buffer's plate nets rise between the two caps right of the switches
set plate_riser(dummy)  [expr {$centre + 63.0}]
set plate_riser(buf_o1) [expr {$centre + 64.0}]
foreach net {dummy buf_o1} { riser $net $plate_riser($net) {buffer} 0 0.2 }

# The switched nodes drop straight to the cascodes, to keep their
# charge-sharing capacitance low.
foreach net {boost_up_sw up_sw dn_sw boost_dn_sw} shift {-4.6 -3.8 3.8 4.6} {
    riser $net [expr {$centre + $shift}] {switch cascode}
}

# Steering outputs rise point-symmetric about the centre, and the enables
# beside their gates, so that no track crosses the inputs of one side only.
foreach net {boost_up_on_b boost_up_off_b boost_dn_on boost_dn_off boost_en boost_en_b boost en} \
        shift {-6.2 -5.4 5.4 6.2 16.5 17.5 18.5 19.5} {
    riser $net [expr {$centre + $shift}] [expr {$net eq "en" ? {switch buffer} : {switch}}]
}

# Inputs come down from the top edge with the spacing of the detector's
# outputs, so the two blocks join with straight wires.
foreach net {upb up dn dnb} shift {-32.43 -26.91 26.91 32.43} {
    riser $net [expr {$centre + $shift}] {switch} 1
}

# out and dummy climb mirrored, each between two vss shields
foreach net {dummy out} sign {-1 1} {
    set x [expr {$centre + $sign * 2.2}]
    riser $net $x {switch buffer} 1
    riser vss [expr {$x - 0.8}] {switch buffer} 1
    riser vss [expr {$x + 0.8}] {switch buffer} 1
}

# decoded gates rise beside their own pass gates, over the down arrays
foreach bit {0 1 2 3 4} {
    foreach net [list gate_up$bit gate_dn$bit] joined {{up_source bias} {dn_source_a dn_source_b bias}} {
        set columns {}
        foreach point $landing($net) {
            if {[lindex $point 0] eq "bias"} { lappend columns [lindex $point 1] }
        }
        riser $net [tcl::mathfunc::max {*}$columns] $joined
    }
}

# extra points on a riser, for rails, plates and resistor ends
proc riser_point {net x y} { lappend ::riser_extra([list $net [format %.3f $x]]) $y }

# via1 and via2 from metal1 at a point up to a riser
proc tie {net x y} {
    square via1 $x $y 0.13
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    square via2 $x $y 0.14
    riser_point $net $x $y
}

# ---- supply rails and taps -------------------------------------------------

foreach strip $strips {
    set rail_x1 [expr {$extent_low($strip) - 1.0}]
    set rail_x2 [expr {$extent_high($strip) + 1.0}]
    foreach side {top bottom} {
        if {![info exists well($strip,$side)]} continue
        set pfet [expr {$well($strip,$side) eq "p"}]
        set r $offset($strip,$side)
        set tap  [expr {$pfet ? "nsd" : "psd"}]
        set cont [expr {$pfet ? "nsc" : "psc"}]
        set net  [expr {$pfet ? "vdd" : "vss"}]
        rect $tap  $rail_x1 [row_y $strip $side [expr {$r - 0.205}]] $rail_x2 [row_y $strip $side [expr {$r + 0.205}]]
        rect $cont [expr {$rail_x1 + 0.2}] [row_y $strip $side [expr {$r - 0.085}]] [expr {$rail_x2 - 0.2}] [row_y $strip $side [expr {$r + 0.085}]]
        rect li    [expr {$rail_x1 + 0.12}] [row_y $strip $side [expr {$r - 0.165}]] [expr {$rail_x2 - 0.12}] [row_y $strip $side [expr {$r + 0.5}]]
        rect mcon  [expr {$rail_x1 + 0.2}] [row_y $strip $side [expr {$r + 0.25}]] [expr {$rail_x2 - 0.2}] [row_y $strip $side [expr {$r + 0.42}]]
        rect metal1 [expr {$bus($net) - 0.3}] [row_y $strip $side [expr {$r + 0.19}]] \
                    [expr {$right_bus($net) + 0.3}] [row_y $strip $side [expr {$r + 0.79}]]
        tie $net $bus($net) [row_y $strip $side [expr {$r + 0.49}]]
        tie $net $right_bus($net) [row_y $strip $side [expr {$r + 0.49}]]
        if {$pfet} {
            rect nwell [expr {$rail_x1 - 0.3}] [row_y $strip $side -0.18] [expr {$rail_x2 + 0.3}] [row_y $strip $side [expr {$r + 0.5}]]
        }
    }
    # one well over both rows and the channel when both rows are pfets
    if {[info exists well($strip,top)] && $well($strip,top) eq "p" && $well($strip,bottom) eq "p"} {
        rect nwell [expr {$rail_x1 - 0.3}] [row_y $strip top 0] [expr {$rail_x2 + 0.3}] [row_y $strip bottom 0]
    }
}

# ---- guard ring ------------------------------------------------------------

# p+ ring around the current arrays; metal1 only on its horizontal sides, so
# the rails leave across its vertical sides
set ring_y1 [expr {$rail(dn_source_b,bottom) - 2.5}]
set ring_y2 [expr {$rail(cascode,top) + 2.5}]
foreach {x1 y1 x2 y2} [list $ring_x1 $ring_y1 $ring_x2 $ring_y1  $ring_x1 $ring_y2 $ring_x2 $ring_y2 \
                            $ring_x1 $ring_y1 $ring_x1 $ring_y2  $ring_x2 $ring_y1 $ring_x2 $ring_y2] {
    rect psd  [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] [expr {$x2 + 0.205}] [expr {$y2 + 0.205}]
    rect psc  [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect li   [expr {$x1 - 0.165}] [expr {$y1 - 0.165}] [expr {$x2 + 0.165}] [expr {$y2 + 0.165}]
}
foreach y [list $ring_y1 $ring_y2] {
    rect mcon [expr {$ring_x1 + 0.2}] [expr {$y - 0.085}] [expr {$ring_x2 - 0.2}] [expr {$y + 0.085}]
    rect metal1 [expr {$bus(vss) - 0.3}] [expr {$y - 0.3}] [expr {$right_bus(vss) + 0.3}] [expr {$y + 0.3}]
    tie vss $bus(vss) $y
    tie vss $right_bus(vss) $y
}

# ---- MIM capacitors --------------------------------------------------------

# Bottom plate (metal3) on the quiet net. The top plate leaves on metal4 at
# its centre line and the bottom plate through a metal3 tab below it, both to
# vias on their risers.
proc mim {x y size top top_x bottom bottom_x} {
    set h [expr {$size / 2.0}]
    rect mimcap [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect mimcc  [expr {$x - $h + 0.2}] [expr {$y - $h + 0.2}] [expr {$x + $h - 0.2}] [expr {$y + $h - 0.2}]
    rect metal4 [expr {$x - $h + 0.195}] [expr {$y - $h + 0.195}] [expr {$x + $h - 0.195}] [expr {$y + $h - 0.195}]
    rect metal3 [expr {$x - $h - 0.2}] [expr {$y - $h - 1.4}] [expr {$x + $h + 0.2}] [expr {$y + $h + 0.2}]

    rect metal4 $x [expr {$y - 0.2}] $top_x [expr {$y + 0.2}]
    square metal4 $top_x $y 0.2
    square via3 $top_x $y 0.16
    riser_point $top $top_x $y

    set tab [expr {$y - $h - 1.0}]
    square via3 $x $tab 0.16
    rect metal4 $x [expr {$tab - 0.2}] $bottom_x [expr {$tab + 0.2}]
    square metal4 $x $tab 0.2
    square metal4 $bottom_x $tab 0.2
    square via3 $bottom_x $tab 0.16
    riser_point $bottom $bottom_x $tab
}

# dummy's cap and the Miller cap right of the switches, clear of the inputs
mim [expr {$centre + 50.0}] [expr {$rail(switch,top) - 12.0}] 22 buf_o1 $plate_riser(buf_o1) dummy $plate_riser(dummy)
mim [expr {$centre + 82.0}] [expr {$rail(switch,top) - 16.0}] 30 dummy $plate_riser(dummy) vss $right_bus(vss)

# ---- resistors -------------------------------------------------------------

# contact ends of a high-resistance poly segment, as the PDK draws them
proc poly_ends {x1 y1 x2 y2 vertical} {
    if {$vertical} {
        rect xpc $x1 [expr {$y1 - 2.16}] $x2 $y1
        rect xpc $x1 $y2 $x2 [expr {$y2 + 2.16}]
    } else {
        rect xpc [expr {$x1 - 2.16}] $y1 $x1 $y2
        rect xpc $x2 $y1 [expr {$x2 + 2.16}] $y2
    }
    rect ppolyres $x1 $y1 $x2 $y2
}

# metal1 on an end contact, centred at x y
proc end_pad {x y vertical width} {
    if {$vertical} {
        rect mcon [expr {$x - $width / 2.0 + 0.08}] [expr {$y - 0.99}] [expr {$x + $width / 2.0 - 0.08}] [expr {$y + 0.99}]
        rect metal1 [expr {$x - $width / 2.0 + 0.05}] [expr {$y - 1.05}] [expr {$x + $width / 2.0 - 0.05}] [expr {$y + 1.05}]
    } else {
        rect mcon [expr {$x - 0.99}] [expr {$y - 0.095}] [expr {$x + 0.99}] [expr {$y + 0.095}]
        rect metal1 [expr {$x - 1.05}] [expr {$y - 0.2}] [expr {$x + 1.05}] [expr {$y + 0.2}]
    }
}

# Rref: 40 segments in series, snaking, with two dummies at each end
set segment_pitch 2.0
set segment_count 44
set res_top [expr {$rail(bias,bottom) - 4.0 - 2.16}]
set res_bottom [expr {$res_top - 31.34}]
set res_x0 [expr {$centre - ($segment_count - 1) * $segment_pitch / 2.0}]

# the gate_up cap beside the reference resistor
mim [expr {$res_x0 - 15.0}] [expr {($res_top + $res_bottom) / 2.0}] 20 gate_up $bus(gate_up) vdd $bus(vdd)

for {set segment 0} {$segment < $segment_count} {incr segment} {
    set x [expr {$res_x0 + $segment * $segment_pitch}]
    poly_ends [expr {$x - 0.705}] $res_bottom [expr {$x + 0.705}] $res_top 1
}
proc segment_x {segment} { return [expr {$::res_x0 + $segment * $::segment_pitch}] }

# li bridges between neighbouring ends; Rref_k is segment k+1
proc bridge {segment end} {
    set y [expr {$end eq "top" ? $::res_top + 1.08 : $::res_bottom - 1.08}]
    rect li [segment_x $segment] [expr {$y - 1.0}] [segment_x [expr {$segment + 1}]] [expr {$y + 1.0}]
}
for {set k 1} {$k < 40} {incr k} {
    bridge [expr {$k + 1}] [expr {$k % 2 ? "bottom" : "top"}]
}
foreach segment {0 42} {
    bridge $segment top
    bridge $segment bottom
}
bridge 41 top

# dummy ends down to a metal1 strap and up to the bias strip's vss rail
set strap_y [expr {$res_bottom - 3.5}]
foreach segment {0 43} {
    set x [segment_x $segment]
    end_pad $x [expr {$res_bottom - 1.08}] 1 1.41
    rect metal1 [expr {$x - 0.3}] $strap_y [expr {$x + 0.3}] [expr {$res_bottom - 1.5}]
    end_pad $x [expr {$res_top + 1.08}] 1 1.41
    rect metal1 [expr {$x - 0.3}] [expr {$res_top + 1.5}] [expr {$x + 0.3}] [row_y bias bottom [expr {$offset(bias,bottom) + 0.5}]]
}
rect metal1 [expr {$bus(vss) - 0.3}] [expr {$strap_y - 0.3}] [expr {$right_bus(vss) + 0.3}] [expr {$strap_y + 0.3}]
tie vss $bus(vss) $strap_y
tie vss $right_bus(vss) $strap_y

# ref_node leaves the first segment on metal2
set x [segment_x 2]
set y [expr {$res_top + 1.08}]
end_pad $x $y 1 1.41
square via1 $x $y 0.13
rect metal2 [expr {$bus(ref_node) - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.16}] [expr {$y + 0.14}]
square via2 $bus(ref_node) $y 0.14
riser_point ref_node $bus(ref_node) $y

# Divider: the two halves side by side between dummies, every end on its own
# metal2 line to a bus
set div_y [expr {$strap_y - 4.0}]
set div_x1 [expr {$centre - 89.92}]
set div_x2 [expr {$centre + 89.92}]
foreach name {dummy top bottom dummy} left {vss half half vss} right {vss vdd vss vss} index {0 1 2 3} {
    set y [expr {$div_y - $index * 1.2}]
    poly_ends $div_x1 [expr {$y - 0.175}] $div_x2 [expr {$y + 0.175}] 0
    foreach x [list [expr {$div_x1 - 1.08}] [expr {$div_x2 + 1.08}]] net [list $left $right] \
            target [list $bus($left) $right_bus($right)] {
        end_pad $x $y 0 0.35
        square via1 $x $y 0.13
        rect metal2 [expr {$x - 0.185 * ($target < $x ? -1 : 1)}] [expr {$y - 0.14}] \
                    [expr {$target + 0.185 * ($target < $x ? -1 : 1)}] [expr {$y + 0.14}]
        square via2 $target $y 0.14
        riser_point $net $target $y
    }
}

# ---- channels --------------------------------------------------------------

foreach riser $risers {
    lassign $riser net x joined climb half
    foreach strip $joined {
        foreach y [net_tracks $strip any $net] {
            rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
            square via2 $x $y 0.14
            stretch $net $y $x
            riser_point $net $x $y
        }
    }
}

# shields run the full length of out and dummy in their strips
foreach strip {switch buffer} {
    set low 1e9
    set high -1e9
    foreach net {out dummy} {
        foreach y [net_tracks $strip any $net] {
            lassign $span([list $net [format %.3f $y]]) a b
            set low [expr {min($low, $a)}]
            set high [expr {max($high, $b)}]
        }
    }
    foreach y [net_tracks $strip any vss] {
        stretch vss $y $low
        stretch vss $y $high
    }
}

foreach key [array names span] {
    lassign $key net y
    lassign $span($key) low high
    rect metal2 [expr {$low - 0.16}] [expr {$y - 0.13}] [expr {$high + 0.16}] [expr {$y + 0.13}]
}

# ---- risers ----------------------------------------------------------------

foreach riser $risers {
    lassign $riser net x joined climb half
    set key [list $net [format %.3f $x]]
    if {![info exists riser_extra($key)]} continue
    set ys $riser_extra($key)
    set low  [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    if {$climb} { set high $top_edge }
    rect metal3 [expr {$x - $half}] $low [expr {$x + $half}] $high
}

# ---- ports -----------------------------------------------------------------

proc pin {name index layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    if {$index > 0} { port make $index }
}

proc top_pin {name index x half} {
    pin $name $index metal3 [expr {$x - $half}] [expr {$::top_edge - 0.33}] [expr {$x + $half}] $::top_edge
}

foreach net {up upb dn dnb} index {1 2 3 4} shift {-26.91 -32.43 26.91 32.43} {
    top_pin $net $index [expr {$centre + $shift}] 0.165
}
foreach bit {4 3 2 1 0} index {5 6 7 8 9} {
    set point [lindex [lsort -real -index 1 $landing(icp\[$bit\])] 0]
    lassign $point strip x y
    pin icp\[$bit\] $index metal2 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
set point [lindex [lsort -real -index 1 $landing(boost)] 0]
lassign $point strip x y
pin boost 10 metal2 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
foreach net {ibias en} index {11 12} x [list $bus(ibias) [expr {$centre + 19.5}]] {
    set y [tcl::mathfunc::max {*}$riser_extra([list $net [format %.3f $x]])]
    pin $net $index metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}
top_pin out 13 [expr {$centre + 2.2}] 0.165
top_pin dummy 0 [expr {$centre - 2.2}] 0.165
foreach net {vdd vss} index {14 15} {
    set x $bus($net)
    set y [tcl::mathfunc::max {*}$riser_extra([list $net [format %.3f $x]])]
    pin $net $index metal3 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.165}]
}

# ---- output ----------------------------------------------------------------

select top cell
save cp
gds write cp
quit -noprompt
