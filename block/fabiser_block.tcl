# ----------------------------------------------------------------------
# fabiser_block.tcl   Place and route of the fabiser block
# ----------------------------------------------------------------------

# paths from the project root, block.mk may give others
set design    fabiser_block
set verilog   block/fabiser_block.v
set out_dir   [expr {[info exists ::env(BLOCK_DIR)] ? $::env(BLOCK_DIR) : "build/block"}]
set tech_lef  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
set site_lef  lef/fabiser_site.lef
set cell_lefs [expr {[info exists ::env(BLOCK_LEF)] ? $::env(BLOCK_LEF) : "lef/fabiser_celem_1.lef lef/fabiser_rcelem_1.lef lef/fabiser_biser_1.lef lef/fabiser_bilbo_1.lef"}]

# The floorplan snaps the core to whole rows, so the margin below it is one row.
set site       fabiser_site
set row_height 3.36
set margin_x   1.92
set margin_y   3.36

# Rows from the bottom up. Each row is filled edge to edge, because a gap of
# one site leaves NWell spacing under NW.b and no fill cell exists yet.
set rows {
    {a_lo a_hi a_top vote check_a done_reg sig0}
    {b_lo b_hi b_top restore check_b check_reg sig1}
}

# Metal4 straps, centred on Metal4 tracks
set strap_width   0.44
set strap_spacing 0.52
set strap_pitch   7.68
set strap_offset  1.20

proc fail {message} {
    puts stderr "fabiser_block.tcl: $message"
    exit 1
}

proc um {dbu} {
    return [expr {double($dbu) / [[ord::get_db_block] getDbUnitsPerMicron]}]
}

# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

foreach path [list $tech_lef $site_lef {*}$cell_lefs $verilog] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
file mkdir $out_dir

read_lef $tech_lef
read_lef $site_lef
foreach path $cell_lefs {
    read_lef $path
}
read_verilog $verilog
link_design $design

set block [ord::get_db_block]

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

set row_widths {}
foreach row $rows {
    set width 0
    foreach name $row {
        set inst [$block findInst $name]
        if {$inst eq "NULL"} {
            fail "row instance $name is not in $verilog"
        }
        incr width [[$inst getMaster] getWidth]
    }
    lappend row_widths $width
}
if {[llength [lsort -unique $row_widths]] != 1} {
    fail "rows are not equally wide ([join [lmap w $row_widths {um $w}] {, }] um), and a gap breaks NW.b"
}

set placed [concat {*}$rows]
foreach inst [$block getInsts] {
    if {[$inst getName] ni $placed} {
        fail "instance [$inst getName] has no place in a row"
    }
}

set core_width  [um [lindex $row_widths 0]]
set core_height [expr {$row_height * [llength $rows]}]
set die_width   [expr {$core_width + 2 * $margin_x}]
set die_height  [expr {$core_height + 2 * $margin_y}]

initialize_floorplan -site $site \
    -die_area  [list 0 0 $die_width $die_height] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]

if {[llength [$block getRows]] != [llength $rows]} {
    fail "floorplan made [llength [$block getRows]] rows, not [llength $rows]"
}

# Tracks of Table 1 (Metal2 at x = 0.24 + 0.48 k, Metal1 at y = 0.42 k)
make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42

# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------

# Odd rows are mirrored, so neighbouring rows share a rail.
set y $margin_y
set index 0
foreach row $rows {
    set orientation [expr {$index % 2 ? "MX" : "R0"}]
    set x $margin_x
    foreach name $row {
        place_inst -name $name -location [list $x $y] -orientation $orientation -status FIRM
        set x [expr {$x + [um [[[$block findInst $name] getMaster] getWidth]]}]
    }
    set y [expr {$y + $row_height}]
    incr index
}

# ----------------------------------------------------------------------
# Power grid
# ----------------------------------------------------------------------

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid core -layer Metal1 -width 0.30 -followpins
# Straps over the whole core, as the kit's platform draws them, each
# with a via stack onto every rail it crosses
add_pdn_stripe -grid core -layer Metal4 -width $strap_width -spacing $strap_spacing \
    -pitch $strap_pitch -offset $strap_offset -starts_with POWER
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen

# Offsets of the straps into each instance, um from its left edge. Every
# kind of cell must meet a strap, so that its rail bands are tried.
set strap_boxes {}
foreach net [$block getNets] {
    if {[$net getSigType] ni {POWER GROUND}} { continue }
    foreach swire [$net getSWires] {
        foreach box [$swire getWires] {
            if {[$box isVia] || [[$box getTechLayer] getName] ne "Metal4"} { continue }
            lappend strap_boxes [list [$net getName] [um [$box xMin]] [um [$box xMax]]]
        }
    }
}
if {[llength $strap_boxes] == 0} {
    fail "pdngen drew no Metal4 strap"
}
set crossings {}
set crossed {}
foreach inst [$block getInsts] {
    set master [[$inst getMaster] getName]
    set bbox [$inst getBBox]
    set x0 [um [$bbox xMin]]
    set x1 [um [$bbox xMax]]
    set offsets {}
    foreach strap $strap_boxes {
        lassign $strap net low high
        if {$high > $x0 && $low < $x1} {
            lappend offsets [list $net [format %.2f [expr {$low - $x0}]]]
        }
    }
    set offsets [lmap offset [lsort -real -index 1 $offsets] {join $offset " "}]
    lappend crossings [list [$inst getName] $master $offsets]
    if {[llength $offsets] > 0} {
        dict set crossed $master 1
    }
}
set handle [open $out_dir/straps.txt.tmp w]
puts $handle "# straps.txt   Strap offsets into each instance, by block/fabiser_block.tcl"
foreach entry [lsort -index 0 $crossings] {
    lassign $entry name master offsets
    puts $handle [format "%-12s %-18s %s" $name $master [expr {[llength $offsets] ? [join $offsets ", "] : "none"}]]
}
close $handle
file rename -force $out_dir/straps.txt.tmp $out_dir/straps.txt
foreach inst [$block getInsts] {
    set master [[$inst getMaster] getName]
    if {![dict exists $crossed $master]} {
        fail "no Metal4 strap crosses any $master, so its rail bands are not tried"
    }
}

# ----------------------------------------------------------------------
# Pins and routing
# ----------------------------------------------------------------------

place_pins -hor_layers Metal3 -ver_layers Metal2 -corner_avoidance 0.96 -min_distance 2 -min_distance_in_tracks
check_placement -verbose

set_routing_layers -signal Metal2-Metal4
global_route -critical_nets_percentage 0
detailed_route -output_drc $out_dir/route_drc.rpt -or_seed 1

# ----------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------

foreach {kind path} [list def $out_dir/$design.def odb $out_dir/$design.odb] {
    if {$kind eq "def"} {
        write_def $path.tmp
    } else {
        write_db $path.tmp
    }
    file rename -force $path.tmp $path
}

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

set cell_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set cell_area [expr {$cell_area + [um [$master getWidth]] * [um [$master getHeight]]}]
}
set core_area [expr {$core_width * $core_height}]

# Detailed-route lengths of the signal nets, one line a net
report_wire_length -net * -detailed_route -file $out_dir/wire_length.txt
set wire_length 0.0
set handle [open $out_dir/wire_length.txt]
gets $handle
foreach line [split [string trim [read $handle]] \n] {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 4 || ![string is double -strict [lindex $fields 2]]} {
        fail "unreadable line in $out_dir/wire_length.txt: $line"
    }
    set wire_length [expr {$wire_length + [lindex $fields 2]}]
}
close $handle

# The router writes its marker file even when it is clean.
if {![file readable $out_dir/route_drc.rpt]} {
    fail "detailed routing wrote no $out_dir/route_drc.rpt"
}
set violations 0
set handle [open $out_dir/route_drc.rpt]
foreach line [split [read $handle] \n] {
    if {[string match "violation type:*" [string trim $line]]} {
        incr violations
    }
}
close $handle

set handle [open $out_dir/report.txt.tmp w]
puts $handle "# report.txt   Routed block written by block/fabiser_block.tcl"
puts $handle [format "%-22s %s" design $design]
puts $handle [format "%-22s %.2f x %.2f um" die $die_width $die_height]
puts $handle [format "%-22s %.2f x %.2f um" core $core_width $core_height]
puts $handle [format "%-22s %d" rows [llength $rows]]
puts $handle [format "%-22s %d" instances [llength [$block getInsts]]]
puts $handle [format "%-22s %.1f %%" utilisation [expr {100.0 * $cell_area / $core_area}]]
puts $handle [format "%-22s %.2f um" "signal wire length" $wire_length]
puts $handle [format "%-22s %d" "router DRC violations" $violations]
close $handle
file rename -force $out_dir/report.txt.tmp $out_dir/report.txt

if {$violations > 0} {
    fail "detailed routing left $violations violations, see $out_dir/route_drc.rpt"
}
