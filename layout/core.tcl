# DATOR drawn core

# copy the stage sizes from the ring_stage schematic (w and l in um), where MPS
# and MNS have two fingers, as drawn here
set size(MPS) {7 0.15}
set size(MPW) {1.2 0.13}
set size(MNW) {0.95 0.13}
set size(MNS) {5 0.15}
set size(MH)  {1.2 0.13}
set size(MAP) {0.42 0.13}
set size(MAN) {0.24 0.13}
set size(MBP) {0.42 0.13}
set size(MBN) {0.24 0.13}

# copy the hold inverter sizes from the ring schematic
set size(MHP) {0.6 0.13}
set size(MHN) {0.3 0.13}

set stages 33
set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

# start with no transform (origin, mirror flag, mirror width)
set ox 0
set mirror 0
set width 0

# Round to the 5 nm grid
proc snap {v} {
    return [expr {round($v / 0.005) * 0.005}]
}

# Paint a rectangle through the current transform
proc rect {layer x1 y1 x2 y2} {
    global ox mirror width
    if {$mirror} {
        set a [expr {$ox + $width - $x2}]
        set b [expr {$ox + $width - $x1}]
    } else {
        set a [expr {$ox + $x1}]
        set b [expr {$ox + $x2}]
    }
    box [snap $a]um [snap $y1]um [snap $b]um [snap $y2]um
    paint $layer
}

# Paint a rectangle around a centre
proc crect {layer x y halfx halfy} {
    rect $layer [expr {$x - $halfx}] [expr {$y - $halfy}] [expr {$x + $halfx}] [expr {$y + $halfy}]
}

# Label a port on one layer at one point
proc port_label {name layer x y} {
    global ox mirror width
    set x [expr {$mirror ? $ox + $width - $x : $ox + $x}]
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    port make
}

# Look up a width or a length
proc w {device} { return [lindex $::size($device) 0] }
proc l {device} { return [lindex $::size($device) 1] }

# Draw a diffusion contact column with its metal1 strip
proc sd_contact {kind x y1 y2} {
    rect ${kind}dc [expr {$x - 0.08}] [expr {$y1 + 0.07}] [expr {$x + 0.08}] [expr {$y2 - 0.07}]
    rect m1 [expr {$x - 0.08}] [expr {$y1 + 0.02}] [expr {$x + 0.08}] [expr {$y2 - 0.02}]
}

# Find the distance from the gate centre to the nearest contact centre
proc reach {w l} {
    return [expr {$l / 2.0 + ($w < 0.3 ? 0.22 : 0.19)}]
}

# Find the contact pads of a device from y1 up: its width, or 0.3 um where it is narrower
proc pad {y1 w} {
    set middle [expr {$y1 + $w / 2.0}]
    set half [expr {max($w, 0.3) / 2.0}]
    return [list [expr {$middle - $half}] [expr {$middle + $half}]]
}

# Draw the diffusion and both contact columns of a one-finger transistor around
# its gate at xg. Under 0.3 um wide it gets dog-bone pads 0.07 um off the gate.
proc fet {kind xg y1 w l offset} {
    set y2 [expr {$y1 + $w}]
    set half [expr {$l / 2.0}]
    lassign [pad $y1 $w] p1 p2
    rect ${kind}diff [expr {$xg - $half - 0.07}] $y1 [expr {$xg + $half + 0.07}] $y2
    rect ${kind}diff [expr {$xg - $offset - 0.15}] $p1 [expr {$xg - $half - 0.07}] $p2
    rect ${kind}diff [expr {$xg + $half + 0.07}] $p1 [expr {$xg + $offset + 0.15}] $p2
    sd_contact $kind [expr {$xg - $offset}] $p1 $p2
    sd_contact $kind [expr {$xg + $offset}] $p1 $p2
}

# Draw a poly contact with a 0.3 um head and a metal1 patch of at least the minimum area
proc poly_contact {x y {halfx 0.145} {halfy 0.16}} {
    crect poly $x $y 0.15 0.15
    crect pc $x $y 0.08 0.08
    crect m1 $x $y $halfx $halfy
}

# Place one cut of via1 or via2
proc via1 {x y} {
    crect via1 $x $y 0.1 0.1
}

proc via2 {x y} {
    crect via2 $x $y 0.1 0.1
}

# Draw a two-finger starving device, drain column at xc and sources outside, with
# its gates joined by a poly bar at ybar that meets the bias line in metal2
proc starve {kind xc y1 w l ybar} {
    set y2 [expr {$y1 + $w}]
    set inner 0.19
    set outer [expr {0.19 + $l}]
    set source [expr {0.38 + $l}]
    rect ${kind}diff [expr {$xc - $source - 0.15}] $y1 [expr {$xc + $source + 0.15}] $y2
    sd_contact $kind $xc $y1 $y2
    sd_contact $kind [expr {$xc - $source}] $y1 $y2
    sd_contact $kind [expr {$xc + $source}] $y1 $y2
    set top [expr {max($y2 + 0.18, $ybar)}]
    set bottom [expr {min($y1 - 0.18, $ybar)}]
    rect poly [expr {$xc - $outer}] $bottom [expr {$xc - $inner}] $top
    rect poly [expr {$xc + $inner}] $bottom [expr {$xc + $outer}] $top
    rect poly [expr {$xc - $outer}] [expr {$ybar - 0.15}] [expr {$xc + $outer}] [expr {$ybar + 0.15}]
    poly_contact $xc $ybar 0.225 0.105
    via1 $xc $ybar
}

# Ring stage geometry --------------------------------------------------------

# stack the rows of a stage, bottom up
set vss_rail {0.05 0.35}
set ybar_n 0.70
set ns_bottom 1.05
set ns_top [expr {$ns_bottom + [w MNS] / 2.0}]
set nw_bottom [expr {$ns_top + 0.54}]
set nw_top [expr {$nw_bottom + [w MNW]}]
set y0 [expr {$nw_top + 1.52}]
set y_hold [expr {$y0 - 0.25}]
set y_in [expr {$y0 - 0.73}]
set y_out [expr {$y0 - 1.21}]
set y_fwd [expr {$y0 - 1.90}]

# Keep the link tracks 1.5 um apart. At 0.5 um each link coupled about 1 fF to
# the links beside it, which the fold links lack, and the folds ran 20% light.
set y_back [expr {$y0 - 3.40}]
set stub_end [expr {$y_back - 0.145}]

# Keep MPS 0.95 um above the tap buffer PMOS, so that their pSD regions stay apart.
# Closer, the pSD that Magic writes between them left slivers under 0.31 um (pSD.a).
set ps_bottom [expr {$y0 + max([w MPW] + 0.54, [w MH] + 0.25, max([w MAP], [w MBP], 0.3) + 0.95)}]
set ps_top [expr {$ps_bottom + [w MPS] / 2.0}]
set ybar_p [expr {$ps_top + 0.35}]
set height [expr {$ps_top + 1.05}]
set vdd_rail [list [expr {$height - 0.35}] [expr {$height - 0.05}]]

# set the columns of a stage, relative to its centre column xc
set l_core [expr {max([l MNW], [l MPW])}]
set l_starve [expr {max([l MNS], [l MPS])}]
set l_tap [expr {max([l MAN], [l MAP], [l MBN], [l MBP])}]
set dx_gate [expr {0.19 + $l_core / 2.0}]
set dx_out [expr {0.38 + $l_core}]
set dx_in -0.30
set dx_hold_source [expr {$dx_out + 0.38 + [l MH]}]
set dx_hold_contact [expr {$dx_hold_source + 0.41}]
set tap_offset [expr {max([reach [w MAN] [l MAN]], [reach [w MAP] [l MAP]], [reach [w MBN] [l MBN]], [reach [w MBP] [l MBP]])}]
set dx_a [expr {-(0.76 + $l_starve + $tap_offset)}]
set dx_b [expr {2 * $dx_out - $dx_a}]
set tap_reach [expr {$tap_offset + 0.15}]
if {$dx_b - $tap_reach - 0.21 < $dx_hold_source + 0.15 || $dx_b - $tap_offset - 0.08 - 0.18 < $dx_hold_contact + 0.145} {
    error "B buffer overlaps the hold device; widen the stage"
}
if {$nw_top - max([w MAN], [w MBN], 0.3) < $ns_top + 0.21} {
    error "tap buffer NMOS reaches down beside MNS; move the tap buffers out"
}
set xc [expr {0.2 + $tap_reach - $dx_a}]
set pitch [expr {ceil(($xc + $dx_b + $tap_reach + 0.2) / 0.05) * 0.05}]
set width $pitch

# Draw one stage in local coordinates; tie holds its hold gate off
proc stage {index tie} {
    global xc y0 nw_bottom nw_top ns_bottom ps_bottom ps_top height ybar_n ybar_p
    global dx_gate dx_out dx_in dx_hold_source dx_hold_contact dx_a dx_b l_tap tap_offset
    global y_hold y_in y_out stub_end vss_rail vdd_rail
    set x_gate [expr {$xc + $dx_gate}]
    set x_out [expr {$xc + $dx_out}]
    set x_in [expr {$xc + $dx_in}]

    # draw the starving devices and tie their sources to the rails
    starve n $xc $ns_bottom [expr {[w MNS] / 2.0}] [l MNS] $ybar_n
    starve p $xc $ps_bottom [expr {[w MPS] / 2.0}] [l MPS] $ybar_p
    set source [expr {0.38 + [l MNS]}]
    foreach side {-1 1} {
        rect m1 [expr {$xc + $side * $source - 0.08}] [lindex $vss_rail 0] [expr {$xc + $side * $source + 0.08}] [expr {$ns_bottom + 0.5}]
    }
    set source [expr {0.38 + [l MPS]}]
    foreach side {-1 1} {
        rect m1 [expr {$xc + $side * $source - 0.08}] [expr {$ps_bottom + 0.1}] [expr {$xc + $side * $source + 0.08}] [lindex $vdd_rail 1]
    }

    # draw the switches with their drains at x_out
    rect ndiff [expr {$xc - 0.15}] $nw_bottom [expr {$x_out + 0.15}] $nw_top
    rect pdiff [expr {$xc - 0.15}] $y0 [expr {$x_out + 0.08}] [expr {$y0 + [w MPW]}]
    sd_contact n $xc $nw_bottom $nw_top
    sd_contact n $x_out $nw_bottom $nw_top
    sd_contact p $xc $y0 [expr {$y0 + [w MPW]}]
    rect poly [expr {$x_gate - [l MNW] / 2.0}] [expr {$nw_bottom - 0.18}] [expr {$x_gate + [l MNW] / 2.0}] [expr {$y_in + 0.15}]
    rect poly [expr {$x_gate - [l MPW] / 2.0}] [expr {$y_in - 0.15}] [expr {$x_gate + [l MPW] / 2.0}] [expr {$y0 + [w MPW] + 0.18}]

    # draw the hold device on the drain column of MPW
    set x_hs [expr {$xc + $dx_hold_source}]
    set x_hg [expr {$x_out + 0.19 + [l MH] / 2.0}]
    set x_hc [expr {$xc + $dx_hold_contact}]
    rect pdiff [expr {$x_out - 0.08}] $y0 [expr {$x_hs + 0.15}] [expr {$y0 + [w MH]}]
    sd_contact p $x_out $y0 [expr {$y0 + min([w MPW], [w MH])}]
    sd_contact p $x_hs $y0 [expr {$y0 + [w MH]}]
    rect poly [expr {$x_hg - [l MH] / 2.0}] [expr {$y_hold - 0.15}] [expr {$x_hg + [l MH] / 2.0}] [expr {$y0 + [w MH] + 0.18}]
    rect poly [expr {$x_hg - [l MH] / 2.0}] [expr {$y_hold - 0.15}] $x_hc [expr {$y_hold + 0.15}]
    poly_contact $x_hc $y_hold
    rect m1 [expr {$x_hs - 0.08}] $y0 [expr {$x_hs + 0.08}] [lindex $vdd_rail 1]
    if {$tie} {
        rect m1 [expr {$x_hc - 0.08}] $y_hold [expr {$x_hc + 0.08}] [lindex $vdd_rail 1]
    } else {
        via1 $x_hc $y_hold
    }

    # join the centre columns (xn below, xp above)
    rect m1 [expr {$xc - 0.08}] [expr {$ns_bottom + 0.02}] [expr {$xc + 0.08}] [expr {$nw_top - 0.02}]
    rect m1 [expr {$xc - 0.08}] [expr {$y0 + 0.02}] [expr {$xc + 0.08}] [expr {$ps_bottom + [w MPS] / 2.0 - 0.02}]

    # bring the input gate out to its contact and stub
    rect poly [expr {$x_in - 0.15}] [expr {$y_in - 0.15}] [expr {$x_gate + $::l_core / 2.0}] [expr {$y_in + 0.15}]
    poly_contact $x_in $y_in
    via1 $x_in $y_in
    rect m2 [expr {$x_in - 0.1}] $stub_end [expr {$x_in + 0.1}] [expr {$y_in + 0.145}]

    # run the output strip through the gap and down its stub
    rect m1 [expr {$x_out - 0.08}] [expr {$nw_bottom + 0.02}] [expr {$x_out + 0.08}] [expr {$y0 + min([w MPW], [w MH]) - 0.02}]
    via1 $x_out $y_out
    rect m2 [expr {$x_out - 0.1}] $stub_end [expr {$x_out + 0.1}] [expr {$y_out + 0.145}]

    # draw the tap buffers, A left and B right, mirrored about the output strip
    set head [expr {$l_tap / 2.0 + 0.135}]
    foreach {tap dx side} [list A $dx_a 1 B $dx_b -1] {
        set x_tg [expr {$xc + $dx}]
        set x_drain [expr {$x_tg - $side * $tap_offset}]
        set x_source [expr {$x_tg + $side * $tap_offset}]
        set wn [w M${tap}N]
        set wp [w M${tap}P]
        set yn [expr {$nw_top - max($wn, 0.3) / 2.0 - $wn / 2.0}]
        set yp [expr {$y0 + max($wp, 0.3) / 2.0 - $wp / 2.0}]
        fet n $x_tg $yn $wn [l M${tap}N] $tap_offset
        fet p $x_tg $yp $wp [l M${tap}P] $tap_offset
        rect poly [expr {$x_tg - [l M${tap}N] / 2.0}] [expr {$yn - 0.18}] [expr {$x_tg + [l M${tap}N] / 2.0}] [expr {$y_out + 0.15}]
        rect poly [expr {$x_tg - [l M${tap}P] / 2.0}] [expr {$y_out - 0.15}] [expr {$x_tg + [l M${tap}P] / 2.0}] [expr {$yp + $wp + 0.18}]
        set x_head [expr {$x_tg + $side * $head}]
        crect poly $x_head $y_out 0.15 0.15
        crect pc $x_head $y_out 0.08 0.08
        set n_bottom [lindex [pad $yn $wn] 0]
        set p_top [lindex [pad $yp $wp] 1]
        rect m1 [expr {$x_drain - 0.08}] [expr {$n_bottom + 0.02}] [expr {$x_drain + 0.08}] [expr {$p_top - 0.02}]
        rect m1 [expr {$x_source - 0.08}] [lindex $vss_rail 0] [expr {$x_source + 0.08}] [expr {$nw_top - 0.02}]
        rect m1 [expr {$x_source - 0.08}] [expr {$y0 + 0.02}] [expr {$x_source + 0.08}] [lindex $vdd_rail 1]
        set name [string tolower $tap]
        port_label "${name}\[$index\]" m1 $x_drain [expr {($nw_top + $y0) / 2.0}]
    }
    set x_ha [expr {$xc + $dx_a + $head}]
    set x_hb [expr {$xc + $dx_b - $head}]
    rect m1 [expr {$x_ha - 0.08}] [expr {$y_out - 0.13}] [expr {$x_hb + 0.08}] [expr {$y_out + 0.13}]
}

# Draw rails, well and substrate taps from x1 to x2
proc rails {x1 x2} {
    global y0 height vss_rail vdd_rail
    rect nwell $x1 [expr {$y0 - 0.31}] $x2 [expr {$height + 0.25}]
    rect m1 $x1 [lindex $vss_rail 0] $x2 [lindex $vss_rail 1]
    rect m1 $x1 [lindex $vdd_rail 0] $x2 [lindex $vdd_rail 1]
    rect psd [expr {$x1 + 0.3}] [lindex $vss_rail 0] [expr {$x2 - 0.3}] [lindex $vss_rail 1]
    rect psc [expr {$x1 + 0.37}] [expr {[lindex $vss_rail 0] + 0.07}] [expr {$x2 - 0.37}] [expr {[lindex $vss_rail 1] - 0.07}]
    rect nsd [expr {$x1 + 0.3}] [lindex $vdd_rail 0] [expr {$x2 - 0.3}] [lindex $vdd_rail 1]
    rect nsc [expr {$x1 + 0.37}] [expr {[lindex $vdd_rail 0] + 0.07}] [expr {$x2 - 0.37}] [expr {[lindex $vdd_rail 1] - 0.07}]
}

# Ring ---------------------------------------------------------------------

load ring
set ox 0
set mirror 0

# place the stages interleaved, odd positions mirrored
set order {}
for {set k 0} {$k <= 16} {incr k} {
    lappend order $k
    if {$k < 16} { lappend order [expr {32 - $k}] }
}
for {set position 0} {$position < $stages} {incr position} {
    set k [lindex $order $position]
    set place($k) $position
    set ox [expr {$position * $pitch}]
    set mirror [expr {$position % 2}]
    stage $k [expr {$k != 0}]
}
set ox 0
set mirror 0

# draw the hold inverter left of position 0
set x_hold_gate -1.0
set hold_offset [expr {max([reach [w MHN] [l MHN]], [reach [w MHP] [l MHP]])}]
set x_holdb [expr {$x_hold_gate + $hold_offset}]
set x_hold_source [expr {$x_hold_gate - $hold_offset}]
set yn [expr {$nw_top - max([w MHN], 0.3) / 2.0 - [w MHN] / 2.0}]
set yp [expr {$y0 + max([w MHP], 0.3) / 2.0 - [w MHP] / 2.0}]
fet n $x_hold_gate $yn [w MHN] [l MHN] $hold_offset
fet p $x_hold_gate $yp [w MHP] [l MHP] $hold_offset
rect poly [expr {$x_hold_gate - [l MHN] / 2.0}] [expr {$yn - 0.18}] [expr {$x_hold_gate + [l MHN] / 2.0}] [expr {$y_in + 0.15}]
rect poly [expr {$x_hold_gate - [l MHP] / 2.0}] [expr {$y_in - 0.15}] [expr {$x_hold_gate + [l MHP] / 2.0}] [expr {$yp + [w MHP] + 0.18}]
poly_contact [expr {$x_hold_gate - 0.2}] $y_in
rect m1 [expr {$x_holdb - 0.08}] [expr {[lindex [pad $yn [w MHN]] 0] + 0.02}] [expr {$x_holdb + 0.08}] [expr {[lindex [pad $yp [w MHP]] 1] - 0.02}]
rect m1 [expr {$x_hold_source - 0.08}] [lindex $vss_rail 0] [expr {$x_hold_source + 0.08}] [expr {$nw_top - 0.02}]
rect m1 [expr {$x_hold_source - 0.08}] [expr {$y0 + 0.02}] [expr {$x_hold_source + 0.08}] [lindex $vdd_rail 1]
crect m1 $x_holdb $y_hold 0.145 0.105
via1 $x_holdb $y_hold
set x_stage0_hold [expr {$place(0) * $pitch + $xc + $dx_hold_contact}]
rect m2 [expr {$x_holdb - 0.145}] [expr {$y_hold - 0.1}] [expr {$x_stage0_hold + 0.145}] [expr {$y_hold + 0.1}]
port_label hold m1 [expr {$x_hold_gate - 0.2}] [expr {$y_in + 0.12}]

# run rails, wells, taps and bias lines along the row
set row_start -1.8
set row_end [expr {$stages * $pitch + 0.4}]
rails $row_start $row_end
rect m2 $row_start [expr {$ybar_n - 0.15}] $row_end [expr {$ybar_n + 0.15}]
rect m2 $row_start [expr {$ybar_p - 0.15}] $row_end [expr {$ybar_p + 0.15}]
port_label vbn m2 [expr {$row_start + 0.3}] $ybar_n
port_label vbp m2 [expr {$row_start + 0.3}] $ybar_p
port_label vss m1 [expr {$row_start + 0.3}] [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2.0}]
port_label vdda m1 [expr {$row_start + 0.3}] [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}]

# Link the stages. Even positions link forward on one track and odd ones back
# on the other. Every stub runs down to the lower track, so each link carries the
# same metal2, and the two fold links are padded to the metal3 length of the rest.

# Find the x of a stage's input or output stub
proc pin_x {k which} {
    global place pitch xc dx_in dx_out
    set local [expr {$xc + ($which eq "in" ? $dx_in : $dx_out)}]
    set position $place($k)
    if {$position % 2} { set local [expr {$pitch - $local}] }
    return [expr {$position * $pitch + $local}]
}
# Pick the track of a stage's position
proc track {k} {
    global place y_fwd y_back
    return [expr {$place($k) % 2 ? $y_back : $y_fwd}]
}
# Run metal3 between two via2 cuts
proc m3_run {x1 x2 y} {
    if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
    rect m3 [expr {$x1 - 0.145}] [expr {$y - 0.12}] [expr {$x2 + 0.145}] [expr {$y + 0.12}]
}
set link [expr {2 * $pitch + $dx_in - $dx_out}]
set jog [expr {$y_fwd - $y_back}]
for {set k 0} {$k < $stages} {incr k} {
    set next [expr {($k + 1) % $stages}]
    set x_from [pin_x $k out]
    set x_to [pin_x $next in]
    set y_from [track $k]
    set y_to [track $next]
    via2 $x_from $y_from
    via2 $x_to $y_to
    if {$y_from == $y_to} {
        m3_run $x_from $x_to $y_from
        continue
    }
    # run a fold link past the turning pin, jog to the other track and come back
    set direct [expr {abs($x_to - $x_from)}]
    set extra [expr {($link - $direct - $jog) / 2.0}]
    if {$place($k) >= $stages / 2} {
        set x_turn [expr {max($x_from, $x_to) + $extra}]
    } else {
        set x_turn [expr {min($x_from, $x_to) - $extra}]
    }
    m3_run $x_from $x_turn $y_from
    m3_run $x_turn $x_to $y_to
    rect m3 [expr {$x_turn - 0.12}] [expr {$y_back - 0.12}] [expr {$x_turn + 0.12}] [expr {$y_fwd + 0.12}]
    set fold($k) [list $x_turn $extra]
}

puts [format "ring: pitch %.2f um, height %.2f um, links of %.2f um in metal3" $pitch $height $link]
foreach k [array names fold] {
    puts [format "ring: the fold after stage %d turns at x = %.2f um" $k [lindex $fold($k) 0]]
}

file mkdir $out_dir
select top cell
gds write $out_dir/ring.gds
puts "ring: wrote $out_dir/ring.gds"

# Replica bias -------------------------------------------------------------

# list the devices as in the bias schematic: name, kind, total width, length,
# fingers, then the nets at drain, gate and source
#
# Keep the fingers of the schematic (ng times m), because the replica copies the
# starving devices finger by finger. With replica fingers twice as wide as those
# of the ring, the rise and fall steps of the extracted core at tt lay 13.5% off
# their mean, against 6% with the fingers matched.
set bias_devices {
    MLSD p 2    1    1   ils    ils    vdda
    MLSM p 1    1    1   shift  ils    vdda
    MF   p 8    0.5  1   vss    vctrl  shift
    MC   n 0.4  0.9  1   conv   shift  vss
    MCD  p 2.1  0.2  3   conv   conv   vdda
    MCM  p 4.9  0.2  7   vbn    conv   vdda
    MMM  p 24   1    12  vbn    imin   vdda
    MMD  p 10   1    5   imin   imin   vdda
    MDN  n 2.5  0.15 1   vbn    vbn    vss
    MRN  n 2.5  0.15 1   vbp    vbn    vss
    MRP  p 3.5  0.15 1   vbp    vbp    vdda
    MT   p 0.28 0.9  1   itrack vbp    vdda
    MLS2 p 1    1    1   shift2 ils    vdda
    MF2  p 8    0.5  1   vss    vss    shift2
    MC2  n 0.4  0.9  1   sd     shift2 vss
    MSD  p 0.4  0.2  1   sd     sd     vdda
    MSB  p 2    0.2  5   conv   sd     vdda
}

# group the devices in rows of one well each, left to right, after the net of the well or substrate
set bias_groups {
    vss    {MC MC2 MDN MRN}
    vdda   {MLSD MLSM MLS2 MCD MSD MSB MCM MMD MMM MRP MT}
    shift  {MF}
    shift2 {MF2}
}
set bias_ports {vdda vss vctrl imin ils vbp vbn itrack}
set bias_nets {vss vdda vctrl imin ils shift shift2 conv sd vbn vbp itrack}

set y_dev 1.2
set tap_strip {0.2 0.5}

# Run a vertical metal1 strip
proc riser {x y1 y2} {
    rect m1 [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
}

# Run a riser up to the net's bus and drop a via there
proc to_bus {net x y_from} {
    global bus_y bus_span
    set y $bus_y($net)
    riser $x $y_from [expr {$y + 0.145}]
    crect m1 $x $y 0.105 0.145
    via1 $x $y
    lappend bus_span($net) $x
}

# Draw a transistor of several fingers with its gate contact at the left; return its right edge
proc bias_fet {kind x fingers w l drain gate source} {
    global y_dev
    set x_gate [expr {$x + 0.08}]
    set x_act [expr {$x_gate + 0.30}]
    set offset [reach $w $l]
    set pitch [expr {2 * $offset}]
    set right [expr {$x_act + 0.30 + $fingers * $pitch}]
    set top [expr {$y_dev + $w}]
    lassign [pad $y_dev $w] p1 p2
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set x_finger [expr {$x_act + 0.15 + ($finger + 0.5) * $pitch}]
        fet $kind $x_finger $y_dev $w $l $offset
        rect poly [expr {$x_finger - $l / 2.0}] [expr {$y_dev - 0.5}] [expr {$x_finger + $l / 2.0}] [expr {$top + 0.18}]
    }
    for {set column 0} {$column <= $fingers} {incr column} {
        set x_col [expr {$x_act + 0.15 + $column * $pitch}]
        to_bus [expr {$column % 2 ? $drain : $source}] $x_col [expr {$p2 - 0.1}]
    }
    rect poly [expr {$x_gate - 0.15}] [expr {$y_dev - 0.5}] [expr {$x_finger + $l / 2.0}] [expr {$y_dev - 0.2}]
    crect pc $x_gate [expr {$y_dev - 0.35}] 0.08 0.08
    to_bus $gate $x_gate [expr {$y_dev - 0.48}]
    return $right
}

load bias
set ox 0
set mirror 0

# stack the buses above the tallest device
set tallest 0
foreach {name kind width l fingers drain gate source} $bias_devices {
    # Divide as reals. Tcl divides integers to an integer, and 2 over 5 fingers
    # drew MSB with no diffusion.
    set w [expr {double($width) / $fingers}]
    set device($name) [list $kind $fingers $w $l $drain $gate $source]
    set tallest [expr {max($tallest, $w, 0.3)}]
}
set bus_base [expr {$y_dev + $tallest + 0.6}]
set index 0
foreach net $bias_nets {
    set bus_y($net) [expr {$bus_base + 0.5 * $index}]
    set bus_span($net) {}
    incr index
}

# draw each row with its tap strip and a riser to the net of its well
set x 0
set previous ""
foreach {body names} $bias_groups {
    set well n
    foreach name $names {
        if {[lindex $device($name) 0] eq "p"} { set well p }
    }
    if {$previous ne ""} {
        set x [expr {$x + 1.4}]
    }
    set start $x
    set x [expr {$x + 0.3}]
    set x_tap $x
    set x [expr {$x + 0.3}]
    foreach name $names {
        lassign $device($name) kind fingers w l drain gate source
        set x [bias_fet $kind $x $fingers $w $l $drain $gate $source]
        set x [expr {$x + 0.25}]
    }
    set stop $x
    set tap [expr {$well eq "p" ? "n" : "p"}]
    rect ${tap}sd $start [lindex $tap_strip 0] $stop [lindex $tap_strip 1]
    rect ${tap}sc [expr {$start + 0.07}] [expr {[lindex $tap_strip 0] + 0.07}] [expr {$stop - 0.07}] [expr {[lindex $tap_strip 1] - 0.07}]
    rect m1 $start [lindex $tap_strip 0] $stop [lindex $tap_strip 1]
    to_bus $body $x_tap [lindex $tap_strip 1]
    if {$well eq "p"} {
        rect nwell [expr {$start - 0.31}] [expr {[lindex $tap_strip 0] - 0.31}] [expr {$stop + 0.31}] [expr {$y_dev + $tallest + 0.31}]
    }
    set previous $well
}

# draw each bus as far as its risers reach and label the ports at the left ends
foreach net $bias_nets {
    if {[llength $bus_span($net)] == 0} { continue }
    set x1 [tcl::mathfunc::min {*}$bus_span($net)]
    set x2 [tcl::mathfunc::max {*}$bus_span($net)]
    set x1 [expr {min($x1, $x2 - 0.8)}]
    rect m2 [expr {$x1 - 0.145}] [expr {$bus_y($net) - 0.12}] [expr {$x2 + 0.145}] [expr {$bus_y($net) + 0.12}]
    if {$net in $bias_ports} {
        port_label $net m2 [expr {$x1 - 0.12}] $bus_y($net)
    }
}

puts [format "bias: %.2f um wide, buses from y = %.2f um" $x $bus_base]
select top cell
gds write $out_dir/bias.gds
puts "bias: wrote $out_dir/bias.gds"

puts "core: done"
quit -noprompt
