# ----------------------------------------------------------------------
# template.tcl   Template numbers of the fabiser cells
# ----------------------------------------------------------------------
# All lengths in um. doc/template.rst gives the same numbers in prose.

namespace eval ::template {
    variable site_name      fabiser_site
    variable site_width     0.48
    variable height         3.36
    variable m1_pitch       0.42
    variable m2_pitch       0.48
    variable m2_offset      0.24

    # rails
    variable rail_half      0.15
    variable vss_y          0.0
    variable vdd_y          3.36

    # signal pins
    variable pin_tracks     {2 3 4 5 6}
    variable pin_pad        0.29

    # ties
    variable ptie_inset     0.12
    variable ntie_inset     0.24

    # wells and implants
    variable nwell_y        {1.57 3.75}
    variable psd_bands      {{-0.18 0.18} {1.58 3.18}}

    # rail bands, free of cell Metal2, Metal3 and via pads
    # A via stack of the power grid carries Metal2 grown to M2.d at M2.a,
    # 0.72 um along the track, so the Metal2 band is the wider one.
    variable m2_rail_bands  {{-0.57 0.57} {2.79 3.93}}
    variable m3_rail_bands  {{-0.355 0.355} {3.005 3.715}}

    # device zones
    variable nmos_zone      {0.48 1.26}
    variable pmos_zone      {1.88 2.88}
    variable nmos_side      0.11
    variable pmos_side      0.31
    variable poly_endcap    0.18
}

# ----------------------------------------------------------------------
# Kit rules used by the drawing procedures
# ----------------------------------------------------------------------

namespace eval ::template {
    variable activ_space    0.21    ;# Act.b
    variable contact        0.16    ;# Cnt.a
    variable contact_space  0.18    ;# Cnt.b
    variable activ_cover    0.07    ;# Cnt.c
    variable poly_cover     0.07    ;# Cnt.d
    variable contact_gate   0.11    ;# Cnt.f
    variable poly_space     0.18    ;# Gat.b
    variable gate_space     0.25    ;# Gat.b1
    variable poly_to_activ  0.07    ;# Gat.d
    variable m1_width       0.16    ;# M1.a
    variable m1_space       0.18    ;# M1.b
    variable m1_end         0.05    ;# M1.c1
    variable m1_area        0.09    ;# M1.d
    variable via1           0.19    ;# V1.a
    variable via1_cover     0.01    ;# V1.c
    variable m2_width       0.20    ;# M2.a
    variable m2_space       0.21    ;# M2.b
    variable m2_area        0.144   ;# M2.d
    variable m2_endcap      0.05    ;# M2.c1, V2.c1
    variable via2           0.19    ;# V2.a
    variable m3_width       0.20    ;# M3.a
    variable m3_space       0.21    ;# M3.b
    variable m3_endcap      0.05    ;# M3.c1, V3.c1
    variable via3           0.19    ;# V3.a
}

# ----------------------------------------------------------------------
# Tracks and checks
# ----------------------------------------------------------------------

proc ::template::m1_track_y {k} {
    variable m1_pitch
    if {![string is integer -strict $k] || $k < 1 || $k > 7} {
        error "template: Metal1 track $k does not exist (tracks 1 to 7)"
    }
    return [format %.3f [expr {$m1_pitch * $k}]]
}

proc ::template::m2_track_x {k} {
    variable m2_pitch
    variable m2_offset
    if {![string is integer -strict $k] || $k < 0} {
        error "template: Metal2 track $k does not exist"
    }
    return [format %.3f [expr {$m2_offset + $m2_pitch * $k}]]
}

# The Metal2 track nearest to x
proc ::template::m2_track_near {x} {
    variable m2_pitch
    variable m2_offset
    set k [expr {int(round(($x - $m2_offset) / $m2_pitch))}]
    return [expr {max($k, 0)}]
}

# A pin pad on track 1 or 7 lies 0.125 um from a rail, under M1.b.
proc ::template::check_pin_track {pin k} {
    variable pin_tracks
    if {$k ni $pin_tracks} {
        error "template: pin $pin on Metal1 track $k, pins must lie on tracks [join $pin_tracks {, }]"
    }
    return $k
}

# ----------------------------------------------------------------------
# Rail bands and Metal3 lanes
# ----------------------------------------------------------------------

# The band of m2_rail_bands or m3_rail_bands that a shape from y0 to y1
# enters, or an empty list. A shape that touches a band's edge stays
# outside it.
proc ::template::band_entered {layer y0 y1} {
    variable m2_rail_bands
    variable m3_rail_bands
    switch -- $layer {
        m2 { set bands $m2_rail_bands }
        m3 { set bands $m3_rail_bands }
        default { error "template: no rail band of layer $layer (m2 or m3)" }
    }
    foreach band $bands {
        lassign $band low high
        if {$y0 < $high - 1e-6 && $y1 > $low + 1e-6} {
            return $band
        }
    }
    return {}
}

# Lowest and highest centre of a via1 or via2 whose Metal2 pad, the cut
# and its M2.c1 endcap along the track, keeps out of the Metal2 bands
proc ::template::m2_via_span {} {
    variable m2_rail_bands
    variable via1
    variable via2
    variable m2_endcap
    set pad [expr {max($via1, $via2) / 2.0 + $m2_endcap}]
    lassign $m2_rail_bands vss vdd
    list [format %.3f [expr {[lindex $vss 1] + $pad}]] [format %.3f [expr {[lindex $vdd 0] - $pad}]]
}

# Metal3 lane centres between the Metal3 bands, bottom first. The bottom
# lane lies on the VSS band's edge, below the lowest via2, so its net
# reaches each via on a stub. The lanes above it take via2 and are spread
# evenly up to the highest via2, on the grid, at least M3.a plus M3.b
# apart.
proc ::template::m3_lanes {} {
    variable m3_rail_bands
    variable m3_width
    variable m3_space
    set grid  0.005
    set pitch [expr {$m3_width + $m3_space}]
    lassign $m3_rail_bands vss vdd
    set bottom [expr {[lindex $vss 1] + $m3_width / 2.0}]
    set top    [expr {[lindex $vdd 0] - $m3_width / 2.0}]
    lassign [m2_via_span] via_low via_high
    set lanes {}
    set first $bottom
    if {$bottom < $via_low - 1e-6} {
        lappend lanes [format %.3f $bottom]
        set first [expr {max($bottom + $pitch, $via_low)}]
    }
    set last [expr {min($top, $via_high)}]
    if {$last < $first - 1e-6} {
        error "template: no Metal3 lane takes a via2 between y = [format %.3f $first] and [format %.3f $last]"
    }
    set count [expr {int(floor(($last - $first) / $pitch + 1e-6)) + 1}]
    set step $pitch
    if {$count > 1} {
        set step [expr {floor(($last - $first) / ($count - 1) / $grid + 1e-6) * $grid}]
    }
    for {set i 0} {$i < $count} {incr i} {
        lappend lanes [format %.3f [expr {$first + $i * $step}]]
    }
    return $lanes
}

proc ::template::check_width {cell width} {
    variable site_width
    set sites [expr {$width / $site_width}]
    if {$width <= 0 || abs($sites - round($sites)) > 1e-6} {
        error "template: $cell is $width um wide, not a multiple of $site_width um"
    }
    return [expr {int(round($sites))}]
}

# Contact centres of a tie from x0 to x1: every site boundary that the
# tie holds with its Activ around the contact. Cells in rows that share a
# rail then put their tie contacts on the same spots whatever their
# widths, where contacts at any other pitch would overlap into bars.
proc ::template::tie_contacts {x0 x1 {contact 0.16} {enclosure 0.07}} {
    variable site_width
    set low  [expr {$x0 + $enclosure + $contact / 2.0}]
    set high [expr {$x1 - $enclosure - $contact / 2.0}]
    set centres {}
    for {set k [expr {int(ceil($low / $site_width - 1e-9))}]} {$k * $site_width <= $high + 1e-9} {incr k} {
        lappend centres [format %.3f [expr {$k * $site_width}]]
    }
    return $centres
}

# The check of a device's Activ against its zone of the template.
proc ::template::check_activ {kind x0 y0 x1 y1 width} {
    variable nmos_zone
    variable pmos_zone
    variable nmos_side
    variable pmos_side
    switch -- $kind {
        nmos { lassign $nmos_zone lo hi; set side $nmos_side }
        pmos { lassign $pmos_zone lo hi; set side $pmos_side }
        default { error "template: unknown device kind $kind" }
    }
    if {$y0 < $lo - 1e-6 || $y1 > $hi + 1e-6} {
        error "template: $kind Activ y = $y0 to $y1 leaves the zone $lo to $hi"
    }
    if {$x0 < $side - 1e-6 || $x1 > $width - $side + 1e-6} {
        error "template: $kind Activ x = $x0 to $x1 comes nearer than $side um to a side edge"
    }
    return 1
}
