# ----------------------------------------------------------------------------
# pfd.tcl: tristate phase-frequency detector layout
# ----------------------------------------------------------------------------

# The down flop and its drivers mirror the up side about the block centre.
# Every device owns three columns (terminal, gate, terminal) on a 0.46 um
# pitch, pfets above the channel and nfets below it, and each column drops in
# metal1 to its net's metal2 track. No column is shared, so wires never cross
# on one layer.

drc off
cellname rename (UNNAMED) pfd

# ---- grid and rows ---------------------------------------------------------

set pitch      0.46
set channel_p  0.0
set track_y0   -1.0
set track_step 0.46
set channel_n  [expr {$track_y0 - 6 * $track_step - 1.0}]
set rail_p     8.6
set rail_n     4.6

# rails sit 0.6 um beyond the widest device of their row

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
               [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc column_x {column} { return [expr {$column * $::pitch + 1.5}] }

proc track_y {track} { return [expr {$::track_y0 - $track * $::track_step}] }

# y of a point at a distance from the channel edge of a row
proc row_y {row offset} {
    if {$row eq "p"} { return [expr {$::channel_p + $offset}] }
    return [expr {$::channel_n - $offset}]
}

# ---- nets and tracks -------------------------------------------------------

# hand-assigned tracks, shared only by nets that do not overlap
array set track {
    vdd 0
    up 1 upb 1 dn 1 dnb 1 rst 1 qb_up 1 qb_dn 1 stack_up 1 stack_dn 1
    q_up 2 q_dn 2
    x_up 3 x_dn 3 both_b 3 net6_up 3 net6_dn 3 net5_up 3 net5_dn 3
    both_delayed 3 en 3
    pre_up 4 pre_dn 4 inner 4 tail 4 mid 4
    ref 5 fdiv 5
    vss 6
}

# terminals that land on each net's track
proc land {net column row} { lappend ::landing($net) [list $column $row] }

# ---- device ----------------------------------------------------------------

# kind p, l (low threshold pfet) or n; terminals listed left, gate, right
proc device {index kind left gate right width length} {
    set row    [expr {$kind eq "n" ? "n" : "p"}]
    set supply [expr {$row eq "p" ? "vdd" : "vss"}]
    set diff   [expr {$row eq "p" ? "pdiff" : "ndiff"}]
    set cont   [expr {$row eq "p" ? "pdc" : "ndc"}]
    set fet    [dict get {p pfet l pfetlvt n nfet} $kind]
    set rail   [expr {$row eq "p" ? $::rail_p : $::rail_n}]

    set xs [column_x [expr {3 * $index}]]
    set xg [column_x [expr {3 * $index + 1}]]
    set xd [column_x [expr {3 * $index + 2}]]
    set half [expr {$length / 2.0}]

    # diffusion and gate
    rect $diff [expr {$xs - 0.145}] [row_y $row 0] [expr {$xd + 0.145}] [row_y $row $width]
    rect poly [expr {$xg - $half}] [row_y $row -0.2] [expr {$xg + $half}] [row_y $row [expr {$width + 0.13}]]
    set pad [expr {max(0.165, $half)}]
    rect poly [expr {$xg - $pad}] [row_y $row -0.485] [expr {$xg + $pad}] [row_y $row -0.155]
    rect $fet [expr {$xg - $half}] [row_y $row 0] [expr {$xg + $half}] [row_y $row $width]

    # Gate contacts keep 0.235 um from diffusion, the pfet's rule with its
    # implant, on both rows so the rows stay alike.
    rect pc   [expr {$xg - 0.085}] [row_y $row -0.405] [expr {$xg + 0.085}] [row_y $row -0.235]
    rect li   [expr {$xg - 0.085}] [row_y $row -0.645] [expr {$xg + 0.085}] [row_y $row -0.155]
    rect mcon [expr {$xg - 0.085}] [row_y $row -0.645] [expr {$xg + 0.085}] [row_y $row -0.475]
    land $gate [expr {3 * $index + 1}] $row

    # source and drain
    foreach x [list $xs $xd] net [list $left $right] column [list [expr {3 * $index}] [expr {3 * $index + 2}]] {
        rect $cont [expr {$x - 0.085}] [row_y $row 0.06] [expr {$x + 0.085}] [row_y $row [expr {$width - 0.06}]]
        if {$net eq $supply} {
            rect li [expr {$x - 0.085}] [row_y $row -0.02] [expr {$x + 0.085}] [row_y $row [expr {$rail - 0.165}]]
        } else {
            rect li   [expr {$x - 0.085}] [row_y $row -0.30] [expr {$x + 0.085}] [row_y $row [expr {$width + 0.02}]]
            rect mcon [expr {$x - 0.085}] [row_y $row -0.30] [expr {$x + 0.085}] [row_y $row -0.13]
            land $net $column $row
        }
    }
}

# ---- placement -------------------------------------------------------------

# left flop and drivers, from the block edge inwards
set up_side {
    {MP_outb    p upb   net6  vdd   8.0  0.15}
    {MN_outb    n upb   net6  vss   4.0  0.15}
    {MP_tg      p net6  vss   q     2.0  0.15}
    {MN_tg      n net6  vdd   q     1.0  0.15}
    {MP_out     p up    net5  vdd   8.0  0.15}
    {MN_out     n up    net5  vss   4.0  0.15}
    {MP_buf     p net5  q     vdd   3.0  0.15}
    {MN_buf     n net5  q     vss   1.5  0.15}
    {MP_inv     p q     qb    vdd   4.0  0.15}
    {MN_inv     n q     qb    vss   3.0  0.15}
    {MP_keep    p qb    q     vdd   0.42 0.5}
    {MN_keep    n qb    q     vss   0.42 0.5}
    {MP_qb      l qb    x     vdd   4.0  0.35}
    {MN_ck      n qb    ck    stack 2.0  0.15}
    {MP_pre_ck  p pre   ck    vdd   1.0  0.15}
    {MN_x       n stack x     vss   2.0  0.15}
    {MP_pre_rst p x     rst   pre   1.0  0.15}
    {MN_clr     n x     rst   vss   2.0  0.15}
}

# reset path between the flops
set middle {
    {MP_and_a   p vdd          q_up         both_b       1.0  0.15}
    {MN_and_a   n both_b       q_up         mid          2.0  0.15}
    {MP_and_b   p both_b       q_dn         vdd          1.0  0.15}
    {MN_and_b   n mid          q_dn         vss          2.0  0.15}
    {MP_delay_1 p vdd          both_b       inner        0.84 0.15}
    {MN_delay_1 n vss          both_b       inner        0.42 0.15}
    {MP_delay_2 p vdd          inner        both_delayed 0.84 0.15}
    {MN_delay_2 n vss          inner        both_delayed 0.42 0.15}
    {MP_rst_a   p vdd          both_delayed rst          2.0  0.15}
    {MN_rst_a   n tail         both_delayed rst          2.0  0.15}
    {MP_rst_b   p rst          en           vdd          2.0  0.15}
    {MN_rst_b   n vss          en           tail         2.0  0.15}
}

# side net names of the two flops
proc side_net {net side} {
    switch -- $net {
        vdd - vss - rst { return $net }
        up  { return [expr {$side eq "up" ? "up" : "dn"}] }
        upb { return [expr {$side eq "up" ? "upb" : "dnb"}] }
        ck  { return [expr {$side eq "up" ? "ref" : "fdiv"}] }
        q   { return q_$side }
        qb  { return qb_$side }
        x   { return x_$side }
        default { return ${net}_$side }
    }
}

set index 0
foreach entry $up_side {
    lassign $entry name kind left gate right width length
    device $index $kind [side_net $left up] [side_net $gate up] [side_net $right up] $width $length
    incr index
}
# An empty slot on each side of the reset logic keeps two nfets from
# meeting where the mirrored side starts.
incr index
foreach entry $middle {
    lassign $entry name kind left gate right width length
    device $index $kind $left $gate $right $width $length
    incr index
}
incr index
foreach entry [lreverse $up_side] {
    lassign $entry name kind left gate right width length
    device $index $kind [side_net $right dn] [side_net $gate dn] [side_net $left dn] $width $length
    incr index
}
set last_column [expr {3 * $index - 1}]

# ---- supply rails and taps -------------------------------------------------

set rail_x1 [column_x -3]
set rail_x2 [column_x [expr {$last_column + 3}]]

foreach row {p n} tap {nsd psd} cont {nsc psc} {
    set r [expr {$row eq "p" ? $rail_p : $rail_n}]
    rect $tap  $rail_x1 [row_y $row [expr {$r - 0.205}]] $rail_x2 [row_y $row [expr {$r + 0.205}]]
    rect $cont [expr {$rail_x1 + 0.2}] [row_y $row [expr {$r - 0.085}]] [expr {$rail_x2 - 0.2}] [row_y $row [expr {$r + 0.085}]]
    rect li    [expr {$rail_x1 + 0.12}] [row_y $row [expr {$r - 0.165}]] [expr {$rail_x2 - 0.12}] [row_y $row [expr {$r + 0.5}]]
    rect mcon  [expr {$rail_x1 + 0.2}] [row_y $row [expr {$r + 0.25}]] [expr {$rail_x2 - 0.2}] [row_y $row [expr {$r + 0.42}]]
    rect metal1 $rail_x1 [row_y $row [expr {$r + 0.19}]] $rail_x2 [row_y $row [expr {$r + 0.79}]]
}
rect nwell [expr {$rail_x1 - 0.3}] [row_y p -0.18] [expr {$rail_x2 + 0.3}] [row_y p [expr {$rail_p + 0.5}]]

# supply tracks reach their rails at both ends
foreach column [list -1 [expr {$last_column + 1}]] {
    land vdd $column link
    rect metal1 [expr {[column_x $column] - 0.13}] [expr {[track_y $track(vdd)] - 0.16}] \
                [expr {[column_x $column] + 0.13}] [row_y p [expr {$rail_p + 0.3}]]
}
foreach column [list -2 [expr {$last_column + 2}]] {
    land vss $column link
    rect metal1 [expr {[column_x $column] - 0.13}] [expr {[track_y $track(vss)] + 0.16}] \
                [expr {[column_x $column] + 0.13}] [row_y n [expr {$rail_n + 0.3}]]
}

# ---- channel ---------------------------------------------------------------

# metal1 from each terminal to its track, with a via at the track
foreach net [array names landing] {
    set y [track_y $track($net)]
    set columns {}
    foreach pin $landing($net) {
        lassign $pin column row
        lappend columns $column
        set x [column_x $column]
        set inset [expr {$column % 3 == 1 ? -0.415 : -0.07}]
        if {$row eq "p"} {
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [row_y p $inset]
        } elseif {$row eq "n"} {
            rect metal1 [expr {$x - 0.13}] [expr {$y + 0.16}] [expr {$x + 0.13}] [row_y n $inset]
        }
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
    set columns [lsort -integer $columns]
    set from($net) [lindex $columns 0]
    set to($net)   [lindex $columns end]
}

# outputs leave on metal3 at the bottom edge, one column outside their
# drivers, so all four wires have the same length
set bottom [row_y n [expr {$rail_n + 0.79}]]
set output_column(up)  [expr {$to(up) + 1}]
set output_column(upb) [expr {$to(upb) + 1}]
set output_column(dn)  [expr {$from(dn) - 1}]
set output_column(dnb) [expr {$from(dnb) - 1}]
foreach net {up upb dn dnb} {
    set column $output_column($net)
    set from($net) [expr {min($from($net), $column)}]
    set to($net)   [expr {max($to($net), $column)}]
    set x [column_x $column]
    set y [track_y $track($net)]
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.165}] $bottom [expr {$x + 0.165}] [expr {$y + 0.165}]
}

foreach net [array names landing] {
    set y [track_y $track($net)]
    rect metal2 [expr {[column_x $from($net)] - 0.16}] [expr {$y - 0.13}] \
                [expr {[column_x $to($net)] + 0.16}] [expr {$y + 0.13}]
}

# ---- ports -----------------------------------------------------------------

proc pin {name index layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

foreach net {ref fdiv en} index {1 2 3} {
    set x [column_x $from($net)]
    set y [track_y $track($net)]
    pin $net $index metal2 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
foreach net {up upb dn dnb} index {4 5 6 7} {
    set x [column_x $output_column($net)]
    pin $net $index metal3 [expr {$x - 0.165}] $bottom [expr {$x + 0.165}] [expr {$bottom + 0.33}]
}
pin vdd 8 metal1 $rail_x1 [row_y p [expr {$rail_p + 0.19}]] [expr {$rail_x1 + 0.6}] [row_y p [expr {$rail_p + 0.79}]]
pin vss 9 metal1 $rail_x1 [row_y n [expr {$rail_n + 0.79}]] [expr {$rail_x1 + 0.6}] [row_y n [expr {$rail_n + 0.19}]]

# ---- output ----------------------------------------------------------------

select top cell
save pfd
gds write pfd
quit -noprompt
