# gripe_slice: place and route the block of GRIPE row cells in plain OpenROAD Tcl.
# Run from the project root:  openroad -exit -no_init block/flow.tcl
# Writes build/block/6_final.{odb,def,v}; block/merge.py then writes the GDS.

if {![info exists ::env(PDK_ROOT)]} { error "set PDK_ROOT" }
set pdk_root $::env(PDK_ROOT)
set tech_lef [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
set out build/block
file mkdir $out
set start [clock milliseconds]

# ---- 1. libraries and netlist
read_lef $tech_lef
read_lef build/lef/gripe_site.lef
foreach lef [lsort [glob build/lef/gripe_*.lef]] {
  if {$lef ne "build/lef/gripe_site.lef"} { read_lef $lef }
}
read_verilog block/gripe_slice.v
link_design gripe_slice

set block [ord::get_db_block]
set tech [ord::get_db_tech]
set dbu [$tech getDbUnitsPerMicron]
proc um {v} { return [expr {round($v * $::dbu)}] }

# ---- 2. floorplan: five rows of 10.8 um, 560 sites (268.8 um) wide: a row
# holds the widest cell (the CHEF stage, 236.16 um) but not all six cells, so
# they land in different rows and VB has to cross rows. Cells 6956.9 um2 of
# 14515.2 um2: 48 %.
# row height, site, VB rail: from the rule table (make writes template.tcl)
source $out/template.tcl
set rows 5
set sites 560
set core_x0 [expr {2 * $row_h}]
set core_y0 [expr {2 * $row_h}]
set core_x1 [expr {$core_x0 + $sites * $site_w}]
set core_y1 [expr {$core_y0 + $rows * $row_h}]
set die_x1 [expr {$core_x1 + 2 * $row_h}]
set die_y1 [expr {$core_y1 + 2 * $row_h}]
initialize_floorplan -site gripe_site \
  -die_area [list 0 0 $die_x1 $die_y1] \
  -core_area [list $core_x0 $core_y0 $core_x1 $core_y1]

# Metal2 and Metal4 at the site pitch; the horizontal layers at the tech LEF's.
make_tracks Metal1 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42

set_routing_layers -signal Metal2-Metal5
place_pins -hor_layers Metal3 -ver_layers Metal2 -corner_avoidance 10.8 -min_distance 2.4

# ---- 3. placement: no buffering, no kit cells
global_placement -density 0.6 -pad_left 0 -pad_right 0
detailed_placement
check_placement -verbose
filler_placement {gripe_fill_8 gripe_fill_4 gripe_fill_2 gripe_fill_1}
check_placement -verbose

# ---- 4. supplies: Metal1 followpins on the rails, Metal4 straps, pins on Metal4
add_global_connection -net VCC -pin_pattern {^VCC$} -power
add_global_connection -net VEE -pin_pattern {^VEE$} -ground
# The fillers' VB pins join the cells' VB rail by abutment.
add_global_connection -net VB -inst_pattern {.*} -pin_pattern {^VB$}
global_connect

set_voltage_domain -name CORE -power VCC -ground VEE
define_pdn_grid -name grid -voltage_domains CORE -pins {Metal4}
# A cell's rail is 1.0 um wide inside its edge; two flipped rows make one 2.0 um rail.
add_pdn_stripe -grid grid -layer Metal1 -width 2.0 -followpins
# VCC/VEE pairs every 14.4 um: the rails carry mA of CML tail current.
set strap_pitch 14.4
set strap_w 1.2
set strap_space 1.2
set strap_offset 2.4
add_pdn_stripe -grid grid -layer Metal4 -width $strap_w -spacing $strap_space \
  -pitch $strap_pitch -offset $strap_offset -extend_to_core_ring
add_pdn_connect -grid grid -layers {Metal1 Metal4}
pdngen

# ---- 5. VB: the rows' Metal3 rails joined by Metal4 straps with Via3, as
# special wiring. VB is a special net then; the router leaves it alone.
set vb [$block findNet VB]
$vb setSpecial
foreach iterm [$vb getITerms] { $iterm setSpecial }

set m4 [$tech findLayer Metal4]
set via3 [$tech findVia Via3_YX]
set vb_w 0.8
# Each row's VB rail centre: vb_rail_y above the bottom edge, or below the top edge in a flipped row.
set rail_ys {}
foreach row [$block getRows] {
  set y0 [expr {[[$row getBBox] yMin] / double($dbu)}]
  if {[$row getOrient] eq "MX"} {
    lappend rail_ys [expr {$y0 + $row_h - $vb_rail_y}]
  } else {
    lappend rail_ys [expr {$y0 + $vb_rail_y}]
  }
}
set rail_ys [lsort -real $rail_ys]
set swire [odb::dbSWire_create $vb ROUTED]
# Two straps in the middle of gaps between supply pairs, three strap pitches apart.
set gap_mid [expr {$strap_offset + $strap_w + $strap_space + $strap_w \
  + ($strap_pitch - 2 * $strap_w - $strap_space) / 2.0}]
set vb_xs [list [expr {$core_x0 + $gap_mid}] [expr {$core_x0 + $gap_mid + 3 * $strap_pitch}]]
# The supply straps pdngen drew on Metal4, to keep the VB straps clear of them.
set supply_xs {}
foreach name {VCC VEE} {
  foreach sw [[$block findNet $name] getSWires] {
    foreach box [$sw getWires] {
      if {![$box isVia] && [[$box getTechLayer] getName] eq "Metal4"} {
        lappend supply_xs [list [$box xMin] [$box xMax]]
      }
    }
  }
}
foreach x $vb_xs {
  set x [expr {round($x / 0.48) * 0.48}]
  foreach span $supply_xs {
    lassign $span lo hi
    if {[um [expr {$x + $vb_w / 2 + 1.0}]] > $lo && [um [expr {$x - $vb_w / 2 - 1.0}]] < $hi} {
      error "VB strap at x = $x um comes within 1 um of a supply strap"
    }
  }
  set y_lo [lindex $rail_ys 0]
  set y_hi [lindex $rail_ys end]
  odb::dbSBox_create $swire $m4 [um [expr {$x - $vb_w / 2}]] [um [expr {$y_lo - 0.25}]] \
    [um [expr {$x + $vb_w / 2}]] [um [expr {$y_hi + 0.25}]] STRIPE
  foreach y $rail_ys {
    foreach dx {-0.24 0.24} {
      odb::dbSBox_create $swire $via3 [um [expr {$x + $dx}]] [um $y] STRIPE
    }
  }
  puts "VB strap on Metal4 at x = $x um, Via3 at y = $rail_ys"
}

# ---- 6. routing
global_route -verbose
detailed_route -or_seed 42 -droute_end_iter 64 \
  -output_drc $out/6_route_drc.rpt -verbose 1

check_placement
write_db $out/6_final.odb
write_def $out/6_final.def
write_verilog $out/6_final.v
puts "flow: done in [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
