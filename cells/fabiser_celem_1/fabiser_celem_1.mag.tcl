# ----------------------------------------------------------------------
# fabiser_celem_1.mag.tcl   Layout of the inverting C-element
# ----------------------------------------------------------------------
# Run under Magic with the kit's magicrc. FABISER_SIZES names another
# sizes file and FABISER_BUILD another build folder.

set cell fabiser_celem_1
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. template magic.tcl]
lassign [draw::open_sizes $cell $here] sizes_file build
namespace eval ::celem {}

namespace upvar ::template \
    contact contact  activ_cover cover  contact_gate contact_gate \
    gate_space gate_space  poly_to_activ poly_to_activ  poly_space poly_space \
    poly_cover poly_cover  m1_space m1_space  m1_end m1_end  m1_width m1_width \
    pin_pad pin_pad  pmos_side side  nmos_zone nmos_zone  pmos_zone pmos_zone

lassign $nmos_zone n_low n_high
lassign $pmos_zone p_low p_high

# ----------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------

foreach group {stack_n stack_p fwd_n fwd_p keep_n keep_p} {
    set w($group) [netlist::size $group w]
    set l($group) [netlist::size $group l]
}
set stack_l [expr {max($l(stack_n), $l(stack_p))}]
set keep_l  [expr {max($l(keep_n), $l(keep_p))}]
set fwd_l   [expr {max($l(fwd_n), $l(fwd_p))}]

# Source and drain regions keep at least one contact high.
set tall     [expr {$contact + 2 * $cover}]
set s2_n     [expr {max($tall, $w(keep_n), $w(fwd_n))}]
set s2_p     [expr {max($tall, $w(keep_p), $w(fwd_p))}]
set outn_n   [expr {max($tall, $w(fwd_n))}]
set outn_p   [expr {max($tall, $w(fwd_p))}]

# Gate to contact, wider where the Activ widens next to the gate: the
# field poly beside the narrow channel then keeps Gat.d to the step.
proc ::celem::gap {narrow wide} {
    if {$narrow < $wide - 1e-6} {
        return [expr {max($::template::contact_gate, $::template::poly_to_activ + $::template::activ_cover)}]
    }
    return $::template::contact_gate
}

# Poly from a contact pad to its gate, at the pad's height
proc ::celem::bridge {x y gate length} {
    set half [expr {$::template::contact / 2.0 + $::template::poly_cover}]
    set x0 [expr {min($x, $gate)}]
    set x1 [expr {max($x, $gate + $length)}]
    draw::rect poly $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

# ----------------------------------------------------------------------
# Columns, left to right
# ----------------------------------------------------------------------
# S1 | IN1 | IN2 | OUT | K | S2 | F | OUT_N, with S1 and S2 on the rails

# The OUT strip on Metal2 track 3 and the keeper's poly contact beside it
set out_x    [::template::m2_track_x 3]
set out_left [expr {$out_x - $pin_pad / 2}]
set out_edge [expr {$out_x + $pin_pad / 2}]
set pad_half [expr {$contact / 2 + $poly_cover}]
set cut_half [expr {$contact / 2}]
set k_pc     [expr {$out_edge + $m1_space + $cut_half}]

set x_s1   [expr {$side + $cover}]
set x_in1  [expr {$x_s1 + $contact + $contact_gate}]
set x_in2  [expr {$x_in1 + $stack_l + $gate_space}]
set x_out  [expr {$x_in2 + $stack_l + $contact_gate}]
set x_k    [expr {$x_out + $contact + max([celem::gap $w(keep_n) $w(stack_n)], [celem::gap $w(keep_p) $w(stack_p)])}]
set x_s2   [expr {max($x_k + $keep_l + max([celem::gap $w(keep_n) $s2_n], [celem::gap $w(keep_p) $s2_p]),
                   $out_edge + $m1_space)}]
set x_f    [expr {max($x_s2 + $contact + max([celem::gap $w(fwd_n) $s2_n], [celem::gap $w(fwd_p) $s2_p]),
                   $k_pc + $pad_half + $poly_space)}]
set x_outn [expr {$x_f + $fwd_l + max([celem::gap $w(fwd_n) $outn_n], [celem::gap $w(fwd_p) $outn_p])}]
set right  [expr {$x_outn + $contact + $cover}]

set sites  [expr {int(ceil(($right + $side) / $::template::site_width - 1e-6))}]
set width  [expr {$sites * $::template::site_width}]

# Pins on Metal2 tracks 1 to 3, across Metal1 tracks 3 and 4
set pin_m1   {3 4}

# The keeper gate (OUT_N) is contacted low, the forward gate (OUT) high,
# so the two crossing Metal1 runs lie on separate heights.
set lane_n [::template::m1_track_y 3]
set lane_p [expr {([::template::m1_track_y 4] + [::template::m1_track_y 5]) / 2.0}]
# Top of the forward gate contact's Metal1, which lies diagonally near
# the S2 pMOS contacts
set lane_p_top [expr {$lane_p + $contact / 2 + $m1_end}]

# Both gate contacts lie beside Activ, which must stay clear of their
# poly pads by Gat.d.
set activ_n_top [expr {$n_low + max($w(keep_n), $s2_n, $w(fwd_n), $outn_n)}]
set activ_p_low [expr {$p_high - max($w(keep_p), $s2_p, $w(fwd_p), $outn_p)}]
if {$lane_n - $pad_half - $activ_n_top < $poly_to_activ - 1e-6} {
    error "$cell: an nMOS of the keeper columns wider than [format %.2f [expr {$lane_n - $pad_half - $poly_to_activ - $n_low}]] um reaches the keeper gate contact, see $sizes_file"
}
if {$activ_p_low - ($lane_p + $pad_half) < $poly_to_activ - 1e-6} {
    error "$cell: a pMOS of the keeper columns wider than [format %.2f [expr {$p_high - $lane_p - $pad_half - $poly_to_activ}]] um reaches the forward gate contact, see $sizes_file"
}
set pin_low  [expr {[::template::m1_track_y 3] - $pin_pad / 2}]
set pin_high [expr {[::template::m1_track_y 4] + $pin_pad / 2}]

# ----------------------------------------------------------------------
# Frame
# ----------------------------------------------------------------------

draw::begin $cell $width {IN1 IN2 OUT VDD VSS}
draw::frame

# ----------------------------------------------------------------------
# Activ
# ----------------------------------------------------------------------
# nMOS at the bottom of their zone, pMOS at the top

set n0       $n_low
set p1       $p_high
set k_left   [expr {$x_out + $contact + $cover}]
set s2_left  [expr {$x_s2 - $cover}]
set s2_right [expr {$x_s2 + $contact + $cover}]
set on_left  [expr {$x_outn - $cover}]

draw::diffusion nmos $side $n0 $k_left [expr {$n0 + $w(stack_n)}]
draw::diffusion nmos $k_left $n0 $s2_left [expr {$n0 + $w(keep_n)}]
draw::diffusion nmos $s2_left $n0 $s2_right [expr {$n0 + $s2_n}]
draw::diffusion nmos $s2_right $n0 $on_left [expr {$n0 + $w(fwd_n)}]
draw::diffusion nmos $on_left $n0 $right [expr {$n0 + $outn_n}]

draw::diffusion pmos $side [expr {$p1 - $w(stack_p)}] $k_left $p1
draw::diffusion pmos $k_left [expr {$p1 - $w(keep_p)}] $s2_left $p1
draw::diffusion pmos $s2_left [expr {$p1 - $s2_p}] $s2_right $p1
draw::diffusion pmos $s2_right [expr {$p1 - $w(fwd_p)}] $on_left $p1
draw::diffusion pmos $on_left [expr {$p1 - $outn_p}] $right $p1

# ----------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------

proc ::celem::column {x group_n group_p} {
    global w l n0 p1
    draw::gate_column $x $l($group_n) [list $n0 [expr {$n0 + $w($group_n)}]] \
                         $l($group_p) [list [expr {$p1 - $w($group_p)}] $p1]
}
celem::column $x_in1 stack_n stack_p
celem::column $x_in2 stack_n stack_p
celem::column $x_k   keep_n  keep_p
celem::column $x_f   fwd_n   fwd_p

# ----------------------------------------------------------------------
# Source and drain contacts
# ----------------------------------------------------------------------
# The stack columns stay clear of the pins by M1.b

set stack_n_top [expr {min($n0 + $w(stack_n) - $cover, $pin_low - $m1_space - $m1_end)}]
set stack_p_low [expr {max($p1 - $w(stack_p) + $cover, $pin_high + $m1_space + $m1_end)}]
set n_cut0      [expr {$n0 + $cover}]
set p_cut1      [expr {$p1 - $cover}]

set vss_s1  [draw::sd_contacts nmos $x_s1 $n_cut0 $stack_n_top]
set vdd_s1  [draw::sd_contacts pmos $x_s1 $stack_p_low $p_cut1]
set out_n   [draw::sd_contacts nmos $x_out $n_cut0 $stack_n_top]
set out_p   [draw::sd_contacts pmos $x_out $stack_p_low $p_cut1]
set vss_s2  [draw::sd_contacts nmos $x_s2 $n_cut0 [expr {min($n0 + $s2_n - $cover, $lane_n - $m1_width / 2 - $m1_space - $m1_end)}]]
set vdd_s2  [draw::sd_contacts pmos $x_s2 [expr {max($p1 - $s2_p + $cover, $lane_p_top + $m1_space + $m1_end)}] $p_cut1]
set outn_nc [draw::sd_contacts nmos $x_outn $n_cut0 [expr {$n0 + $outn_n - $cover}]]
set outn_pc [draw::sd_contacts pmos $x_outn [expr {$p1 - $outn_p + $cover}] $p_cut1]

# supply straps
set rail_vss $::template::rail_half
set rail_vdd [expr {$::template::vdd_y - $::template::rail_half}]
foreach shape [list $vss_s1 $vss_s2] {
    lassign $shape x0 y0 x1 y1
    draw::rect metal1 $x0 $rail_vss $x1 $y1
}
foreach shape [list $vdd_s1 $vdd_s2] {
    lassign $shape x0 y0 x1 y1
    draw::rect metal1 $x0 $y0 $x1 $rail_vdd
}

# ----------------------------------------------------------------------
# Input pins and their poly contacts
# ----------------------------------------------------------------------

set pc_y [expr {($n_high + $p_low) / 2.0}]

set in1_x  [::template::m2_track_x 1]
set in2_x  [::template::m2_track_x 2]
set in1_pc [expr {min($in1_x, $x_in2 - $poly_space - $pad_half)}]
set in2_pc [expr {max($in2_x, $x_in1 + $stack_l + $poly_space + $pad_half)}]
foreach {name track centre} [list IN1 1 $in1_pc IN2 2 $in2_pc] {
    set x [::template::m2_track_x $track]
    if {abs($centre - $x) > ($pin_pad - $contact) / 2 + 1e-6} {
        error "$cell: the poly contact of $name at x = $centre leaves its pin on Metal2 track $track"
    }
    draw::poly_contact $centre $pc_y vertical
    draw::pin $name $track $pin_m1 input
}
celem::bridge $in1_pc $pc_y $x_in1 $l(stack_n)
celem::bridge $in2_pc $pc_y $x_in2 $l(stack_n)

# ----------------------------------------------------------------------
# OUT
# ----------------------------------------------------------------------
# A strip on Metal2 track 3 joins both drains around the IN2 pin

if {$out_left - ($x_out + $contact) < -1e-6 || $out_left - ($in2_x + $pin_pad / 2) < $m1_space - 1e-6} {
    error "$cell: the OUT strip at x = $out_x does not fit between the IN2 pin and the OUT contacts"
}
draw::pin OUT 3 $pin_m1 output
lassign $out_n x0 y0 x1 y1
draw::rect metal1 $x0 $y0 $out_edge $y1
set strip_low $y0
lassign $out_p x0 y0 x1 y1
draw::rect metal1 $x0 $y0 $out_edge $y1
draw::rect metal1 $out_left $strip_low $out_edge $y1

# ----------------------------------------------------------------------
# Keeper gates
# ----------------------------------------------------------------------
draw::poly_contact $k_pc $lane_n vertical
celem::bridge $k_pc $lane_n $x_k $l(keep_n)
lassign $outn_nc x0 y0 x1 y1
draw::rect metal1 $x0 $y0 $x1 [lindex $outn_pc 3]
draw::rect metal1 [expr {$k_pc - $cut_half}] [expr {$lane_n - $m1_width / 2}] $x1 [expr {$lane_n + $m1_width / 2}]

set f_pc [expr {$x_outn - $m1_space - $cut_half}]
if {$f_pc + $pad_half < $x_f || $f_pc - $pad_half - ($x_k + $keep_l) < $poly_space - 1e-6} {
    error "$cell: the forward gate contact at x = $f_pc does not fit"
}
draw::poly_contact $f_pc $lane_p vertical
draw::rect metal1 $out_left [expr {$lane_p - $m1_width / 2}] [expr {$f_pc + $cut_half}] [expr {$lane_p + $m1_width / 2}]
celem::bridge $f_pc $lane_p $x_f $l(fwd_n)

# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------

draw::finish [file join $build gds $cell.magic.gds] [file join $build lef $cell.lef] \
    cells/$cell/$cell.mag.tcl
puts "$cell: $sites sites, [format %.2f $width] um wide"
quit -noprompt
