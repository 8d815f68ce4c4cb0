# ----------------------------------------------------------------------
# fabiser_rcelem_1.mag.tcl   Layout of the reconfigurable C-element
# ----------------------------------------------------------------------
# Run under Magic with the kit's magicrc. FABISER_SIZES names another
# sizes file and FABISER_BUILD another build folder.

set cell fabiser_rcelem_1
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. template magic.tcl]
lassign [draw::open_sizes $cell $here] sizes_file build

namespace upvar ::template \
    contact contact  activ_cover cover  poly_cover poly_cover  poly_space poly_space \
    poly_to_activ poly_to_activ  poly_endcap endcap  m1_space m1_space  m1_end m1_end \
    m1_width m1_width  pin_pad pin_pad  nmos_zone nmos_zone  pmos_zone pmos_zone

lassign $nmos_zone n_low n_high
lassign $pmos_zone p_low p_high
set cut_half [expr {$contact / 2.0}]
set pad_half [expr {$cut_half + $poly_cover}]

# ----------------------------------------------------------------------
# Columns, left to right
# ----------------------------------------------------------------------
# The keeper with N3 under its long gate, the transmission-gate pMOS over
# a VSS strip, the B2_N inverter, then the pull-up stack with the
# transmission-gate nMOS under it.

# The inputs' columns are set on the Metal2 grid through a stretch after
# c3, so that their pins find tracks whatever the keeper lengths are.
proc place {slack {slack_in 0.0}} {
    draw::columns [list \
        {d c0    OUT_N OUT_N} \
        {g out   fwd_p  fwd_n} \
        {d c1    VDD   VSS} \
        {g out_n keep_p keep_n {align {p left}}} \
        {d c2    -     OUT} \
        {g b2_n  gate_p pull_n {align {p right}}} \
        [list d c3 OUT VSS $slack] \
        {g in2_n tg_p  ""} \
        {d c4    =     ""} \
        {g in1_n tg_p  ""} \
        {d c5    B2_N  -} \
        {g b2    inv_p inv_n} \
        [list d c6 VDD B2_N $slack_in] \
        {g in1   stack_p tg_n} \
        {d c7    =     =} \
        {g in2   stack_p tg_n} \
        {d c8    OUT   OUT}]
}

# The IN2_N contact sits on its pin's track, on the first track that
# keeps it Gat.b clear of the long gate; the stretch after c3 then brings
# the IN2_N gate under the contact's edge. The stretch after c6 keeps the
# IN1 and IN2 contacts clear of the B2 pin and of each other's gates.
set pitch  $::template::m2_pitch
set placed [place 0.0]
set first  [expr {int(ceil(([dict get $placed b2_n x1] + $poly_space + $pad_half
                            - $::template::m2_offset) / $pitch - 1e-6))}]
set slack  [expr {max(0.0, [::template::m2_track_x $first] + $pad_half - 0.01
                           - $::template::poly_to_activ - [dict get $placed in2_n x0])}]
set placed [place $slack]
set b2_track [::template::m2_track_x [expr {$first + 3}]]
set in1_x    [expr {$b2_track + $pin_pad / 2 + $m1_space + $cut_half}]
set slack_in [expr {max(0.0, $in1_x + $pad_half + $::template::poly_space - [dict get $placed in2 x0])}]
set placed [place $slack $slack_in]

proc col {name {key x0}} {
    dict get $::placed $name $key
}
proc dev {name row key} {
    dict get $::placed $name $row $key
}

# ----------------------------------------------------------------------
# Tracks and lanes
# ----------------------------------------------------------------------
# OUT runs along the top lane under the pMOS contacts, OUT_N along a low
# lane at the left, and B2_N on Metal3 from the long gate to the
# inverter. The pins sit on Metal1 tracks 3 and 4.

set pin_m1   {3 4}
set pin_low  [expr {[::template::m1_track_y 3] - $pin_pad / 2}]
set pin_high [expr {[::template::m1_track_y 4] + $pin_pad / 2}]

set top_lane [::template::m1_track_y 5]
set low_lane 1.20
set m3_lane  [::template::m1_track_y 3]
set out_track [expr {int(round((([col c2 x0] + [col c2 x1]) / 2 - $::template::m2_offset) / $pitch))}]
set tracks [dict create OUT $out_track B2_N_GATE [expr {$first - 1}] IN2_N $first \
    IN1_N [expr {$first + 1}] B2_N [expr {$first + 2}] B2 [expr {$first + 3}] \
    IN1 [expr {$first + 4}] IN2 [expr {$first + 5}] OUT_LINK [expr {$first + 6}]]
proc track {name} {
    ::template::m2_track_x [dict get $::tracks $name]
}
if {[dict get $tracks B2_N_GATE] - $out_track < 2} {
    error "$cell: the long gate is too short for the OUT pin and its contact, see $sizes_file"
}

set right [expr {max([dict get $placed "" right], [track OUT_LINK] + $pin_pad / 2 + $m1_space / 2)}]
set sites [expr {int(ceil($right / $::template::site_width - 1e-6))}]
set width [expr {$sites * $::template::site_width}]

# pMOS contacts stay clear of the top lane, one contact each
set p_cut0 [expr {$p_high - $cover - $contact}]
set p_cut1 [expr {$p_high - $cover}]
set lane_top [expr {$top_lane + $m1_width / 2}]
if {$p_cut0 - $m1_end - $lane_top < $m1_space - 1e-6} {
    error "$cell: the pMOS contacts reach the top lane"
}
foreach name {c0 c1 c3 c5 c6 c8} {
    if {[col $name p_height] < $p_high - $p_cut0 + $cover - 1e-6} {
        error "$cell: column $name has no room for a pMOS contact, see $sizes_file"
    }
}

# nMOS contacts: one at the bottom of each column
set n_cut0 [expr {$n_low + $cover}]
set n_cut1 [expr {$n_cut0 + $contact}]

# ----------------------------------------------------------------------
# Gate contacts
# ----------------------------------------------------------------------
# Each gate contact lies in the strip between the rows and keeps Gat.d to
# the Activ above and below it; a check names the sizes file where a
# device grows into it.

proc gate_pad {name x y} {
    global cell sizes_file pad_half n_low p_high poly_to_activ
    set column [dict get $::placed $name]
    foreach row {n p} {
        if {![dict exists $column $row]} { continue }
        set w [dict get $column $row w]
        if {$row eq "n" && $y - $pad_half - ($n_low + $w) < $poly_to_activ - 1e-6} {
            error "$cell: the gate contact of $name at y = $y meets the nMOS, wider than [format %.3f $w] um fits, see $sizes_file"
        }
        if {$row eq "p" && ($p_high - $w) - ($y + $pad_half) < $poly_to_activ - 1e-6} {
            error "$cell: the gate contact of $name at y = $y meets the pMOS, wider than [format %.3f $w] um fits, see $sizes_file"
        }
    }
    draw::poly_contact $x $y vertical
}

# ----------------------------------------------------------------------
# Rail bands
# ----------------------------------------------------------------------
# Metal2 and Metal3 keep out of the bands of the template at any x, with
# the via pads they carry.

proc rail_band {layer y} {
    foreach band [set ::template::${layer}_rail_bands] {
        lassign $band low high
        if {$y >= $low - 1e-6 && $y <= $high + 1e-6} {
            return $band
        }
    }
    error "$::cell: no $layer rail band holds y = $y"
}

proc band_clear {layer y0 y1 what} {
    global cell sizes_file
    foreach band [set ::template::${layer}_rail_bands] {
        lassign $band low high
        if {$y0 < $high - 1e-6 && $y1 > $low + 1e-6} {
            error "$cell: $what from y = [format %.3f $y0] to [format %.3f $y1] enters the [dict get {m2 Metal2 m3 Metal3} $layer] rail band $low to $high, see $sizes_file"
        }
    }
}

# ----------------------------------------------------------------------
# Frame and devices
# ----------------------------------------------------------------------

draw::begin $cell $width {IN1 IN1_N IN2 IN2_N B2 OUT VDD VSS}
draw::frame
draw::devices $placed

# VSS strip under the transmission-gate pMOS: the inverter's nMOS source
# reaches the contact of column c3 through it.
set strip_h [expr {$contact + 2 * $cover}]
draw::diffusion nmos [expr {[col c3 x1] + $cover}] $n_low [expr {[col c5 x0] - $cover}] [expr {$n_low + $strip_h}]

# gates of the transmission-gate pMOS, reaching down to their contacts
set tg_pad_y 1.47
foreach name {in2_n in1_n} {
    set x0 [dev $name p x0]
    draw::rect poly $x0 [expr {$tg_pad_y - $pad_half}] [dev $name p x1] [expr {$p_high + $endcap}]
    if {$tg_pad_y + $pad_half + $poly_to_activ > $p_high - [dev $name p w] + 1e-6} {
        error "$cell: the transmission-gate pMOS is wider than its gate contact allows, see $sizes_file"
    }
}

# ----------------------------------------------------------------------
# Source and drain contacts
# ----------------------------------------------------------------------

foreach name {c0 c1 c3 c5 c6 c8} {
    set p_metal($name) [draw::sd_contacts pmos [col $name] $p_cut0 $p_cut1]
}
foreach name {c0 c1 c2 c3 c6 c8} {
    set n_metal($name) [draw::sd_contacts nmos [col $name] $n_cut0 $n_cut1]
}

# supplies
set rail_vss $::template::rail_half
set rail_vdd [expr {$::template::vdd_y - $::template::rail_half}]
foreach name {c1 c3} {
    lassign $n_metal($name) x0 y0 x1 y1
    draw::rect metal1 $x0 $rail_vss $x1 $y1
}
foreach name {c1 c6} {
    lassign $p_metal($name) x0 y0 x1 y1
    draw::rect metal1 $x0 $y0 $x1 $rail_vdd
}

# ----------------------------------------------------------------------
# OUT_N
# ----------------------------------------------------------------------
# A strap joins both drains of the forward inverter, and the low lane
# takes it to the keeper's gate.

lassign $n_metal(c0) x0 y0 x1 y1
draw::rect metal1 $x0 $y0 $x1 [lindex $p_metal(c0) 3]
set keeper_x [expr {[dev out_n n x0] + $pad_half}]
gate_pad out_n $keeper_x $low_lane
draw::rect metal1 $x0 [expr {$low_lane - $m1_width / 2}] [expr {$keeper_x + $cut_half}] [expr {$low_lane + $m1_width / 2}]

# ----------------------------------------------------------------------
# OUT
# ----------------------------------------------------------------------
# The forward gate contact sits over column c1, clear of the keeper gate.
# The top lane joins it to the drains of c2, c3 and c8.

set forward_x [expr {[dev out_n p x0] - $poly_space - $pad_half}]
set forward_y 1.86
if {$forward_x - $pad_half > [dev out p x1] - 1e-6} {
    error "$cell: the forward gate contact does not reach its gate"
}
gate_pad out $forward_x $forward_y
draw::rect poly [dev out p x0] [expr {$forward_y - $pad_half}] $forward_x [expr {$forward_y + $pad_half}]
set lane_left [expr {$forward_x - $cut_half}]
set lane_right [lindex $p_metal(c8) 2]
draw::rect metal1 $lane_left [expr {$forward_y - $cut_half}] [expr {$forward_x + $cut_half}] $lane_top
draw::rect metal1 $lane_left [expr {$top_lane - $m1_width / 2}] $lane_right $lane_top

lassign $n_metal(c2) x0 y0 x1 y1
draw::rect metal1 $x0 $y0 $x1 $lane_top
foreach name {c3 c8} {
    lassign $p_metal($name) x0 y0 x1 y1
    draw::rect metal1 $x0 [expr {$top_lane - $m1_width / 2}] $x1 $y1
}

# Link heights of the OUT and B2_N straps
# Each link's via1 stands at the middle of its drain contact unless its
# Metal2 pad would then enter a rail band. It then moves to the band's
# edge, and the Metal1 of an nMOS drain is stretched up to it.
set link_pad [expr {$pin_pad / 2}]
set n_y [expr {max(($n_cut0 + $n_cut1) / 2, [lindex [rail_band m2 $::template::vss_y] 1] + $link_pad)}]
set p_y [expr {min(($p_cut0 + $p_cut1) / 2, [lindex [rail_band m2 $::template::vdd_y] 0] - $link_pad)}]
if {$n_y + $link_pad + $m1_space > $pin_low + 1e-6} {
    error "$cell: the nMOS links at y = [format %.3f $n_y] come within M1.b of the pins, see $sizes_file"
}
if {$p_y - $link_pad - $m1_space < $lane_top - 1e-6} {
    error "$cell: the pMOS links at y = [format %.3f $p_y] come within M1.b of the top lane, see $sizes_file"
}
band_clear m2 [expr {$n_y - $link_pad}] [expr {$p_y + $link_pad}] "the Metal2 of the drain links"

# c8's nMOS drain reaches the lane through Metal2 at the cell's right
set link_x [track OUT_LINK]
lassign $n_metal(c8) x0 y0 x1 y1
draw::rect metal1 $x0 [expr {min($y0, $n_y - $link_pad)}] [expr {$link_x + $link_pad}] [expr {max($y1, $n_y + $link_pad)}]
lassign $p_metal(c8) x0 y0 x1 y1
draw::rect metal1 $x0 [expr {$p_y - $link_pad}] $link_x [expr {$p_y + $link_pad}]
draw::via1 $link_x $n_y
draw::via1 $link_x $p_y
draw::metal2 [dict get $tracks OUT_LINK] [expr {$n_y - $link_pad}] [expr {$p_y + $link_pad}]

# pin on the free middle of the long gate, joined up to the lane
set out_x [track OUT]
draw::pin OUT [dict get $tracks OUT] $pin_m1 output
draw::rect metal1 [expr {$out_x - $pin_pad / 2}] $pin_high [expr {$out_x + $pin_pad / 2}] $lane_top

# ----------------------------------------------------------------------
# B2_N
# ----------------------------------------------------------------------
# The long gate's contact at its right end goes down to Metal3, which
# crosses the input pins to the Metal2 strap of the inverter's drains.

set b2n_x [track B2_N_GATE]
set b2n_y 1.62
if {$b2n_x - $pad_half > [dev b2_n n x1] - 1e-6 || $b2n_x + $pad_half < [dev b2_n n x0] + 1e-6} {
    error "$cell: the contact of the long gate misses it, see $sizes_file"
}
gate_pad b2_n $b2n_x $b2n_y
draw::via1 $b2n_x $b2n_y
draw::via2 $b2n_x $m3_lane

# Metal1 and Metal2 there grow to their least areas (M1.d, M2.d)
draw::rect metal1 [expr {$b2n_x - $link_pad}] [expr {$b2n_y - 0.2}] [expr {$b2n_x + $link_pad}] [expr {$b2n_y + 0.2}]
draw::metal2 [dict get $tracks B2_N_GATE] [expr {$m3_lane - 0.26}] [expr {$b2n_y + $link_pad}]
band_clear m2 [expr {$m3_lane - 0.26}] [expr {$b2n_y + $link_pad}] "the Metal2 of the long gate's contact"

set strap_x [track B2_N]
draw::via2 $strap_x $m3_lane
draw::metal3 $m3_lane $b2n_x $strap_x
band_clear m3 [expr {$m3_lane - $::template::m3_width / 2}] [expr {$m3_lane + $::template::m3_width / 2}] "the Metal3 of B2_N"

lassign $n_metal(c6) x0 y0 x1 y1
draw::rect metal1 [expr {$strap_x - $link_pad}] [expr {min($y0, $n_y - $link_pad)}] $x1 [expr {max($y1, $n_y + $link_pad)}]
draw::via1 $strap_x $n_y
lassign $p_metal(c5) x0 y0 x1 y1
draw::via1 $strap_x $p_y
draw::rect metal1 [expr {$strap_x - $link_pad}] [expr {$p_y - $link_pad}] [expr {$strap_x + $link_pad}] 2.98
draw::metal2 [dict get $tracks B2_N] [expr {$n_y - $link_pad}] [expr {$p_y + $link_pad}]

# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

# transmission-gate pMOS: contacts on the pin tracks left of the gates
set x [track IN2_N]
gate_pad in2_n $x $tg_pad_y
draw::rect poly $x [expr {$tg_pad_y - $pad_half}] [dev in2_n p x1] [expr {$tg_pad_y + $pad_half}]
draw::pin IN2_N [dict get $tracks IN2_N] $pin_m1 input

set x [expr {([dev in1_n p x0] + [dev in1_n p x1]) / 2}]
gate_pad in1_n $x $tg_pad_y
draw::pin IN1_N [dict get $tracks IN1_N] $pin_m1 input

# B2, IN1 and IN2 take their contacts between the rows. IN1's and IN2's
# stand right of the pin before them.
proc stack_input {name left} {
    global pin_pad m1_space cut_half pad_half n_low p_high cell sizes_file
    set y [expr {($n_low + [dev $name n w] + $p_high - [dev $name p w]) / 2}]
    set x [expr {max(([col $name x0] + [col $name x1]) / 2, [track $left] + $pin_pad / 2 + $m1_space + $cut_half)}]
    if {$x - $pad_half > [col $name x1] - 1e-6} {
        error "$cell: the gate contact of $name does not reach its gate, see $sizes_file"
    }
    gate_pad $name $x $y
    draw::rect poly [col $name x0] [expr {$y - $pad_half}] $x [expr {$y + $pad_half}]
}

set x [expr {([col b2 x0] + [col b2 x1]) / 2}]
set y [expr {($n_low + [dev b2 n w] + $p_high - [dev b2 p w]) / 2}]
gate_pad b2 $x $y
draw::rect metal1 [expr {min($x - $cut_half, [track B2])}] [expr {$y - $cut_half - $m1_end}] \
    [expr {max($x + $cut_half, [track B2])}] [expr {$y + $cut_half + $m1_end}]
stack_input in1 B2
stack_input in2 IN1

draw::pin B2  [dict get $tracks B2]  $pin_m1 input
draw::pin IN1 [dict get $tracks IN1] $pin_m1 input
draw::pin IN2 [dict get $tracks IN2] $pin_m1 input

# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------

draw::finish [file join $build gds $cell.magic.gds] [file join $build lef $cell.lef] \
    cells/$cell/$cell.mag.tcl
puts "$cell: $sites sites, [format %.2f $width] um wide"
quit -noprompt
