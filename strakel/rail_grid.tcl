set platform $::env(GRID_PLATFORM)
set cells $::env(GRID_CELLS)
set orients {R0 {R0 MY} MX {MX R180}}
set neighbours {sg13g2_inv_1 sg13g2_nand2_1}
set pad_layers {Metal2 Metal3}
set core_margin 17.5
set step_sites 2

# pdngen refuses a core narrower than about 60 um (PDN-0185); 210 sites hold
# one TopMetal1 stripe of each net at the platform's 75.6 um pitch.
set core_sites 210

read_lef $::env(GRID_TECH_LEF)
read_lef $::env(GRID_KIT_LEF)
read_lef $::env(GRID_SITE_LEF)
foreach lef $::env(GRID_CELL_LEFS) {
  read_lef $lef
}

set db [ord::get_db]
foreach name [concat $cells $neighbours] {
  set master [$db findMaster $name]
  if {$master eq "NULL"} {
    error "no LEF macro $name"
  }
  set masters($name) $master
}
set micron [$db getDbuPerMicron]
set site [[$masters([lindex $cells 0]) getSite] getName]
set site_width [[$masters([lindex $cells 0]) getSite] getWidth]
set double_height [[$masters([lindex $cells 0]) getSite] getHeight]
set step [expr {$step_sites * $site_width}]

# sweeps of every cell across a stripe
# The stripe's centre is set at every step along the cell, so that together
# the pads of one net cover each rail of the cell from end to end.
set sweeps {}
foreach cell $cells {
  set width [$masters($cell) getWidth]
  for {set k 0} {$k * $step < $width + $step} {incr k} {
    lappend sweeps [list $cell $k [expr {min($k * $step, $width)}]]
  }
}
set rows_of_kind [expr {2 * [llength $sweeps]}]

set netlist [open rail_grid.v w]
puts $netlist "module rail_grid ();\nendmodule"
close $netlist
read_verilog rail_grid.v
link_design rail_grid

# floorplan as the flow makes it
set margin [expr {round($core_margin * $micron)}]
set core_x [expr {(($margin + $site_width - 1) / $site_width) * $site_width}]
set core_y [expr {(($margin + $double_height / 2 - 1) / ($double_height / 2)) * ($double_height / 2)}]
set core_width [expr {$core_sites * $site_width}]
set core_height [expr {2 * $rows_of_kind * $double_height}]
proc um {value} {
  return [expr {double($value) / $::micron}]
}
initialize_floorplan \
  -die_area [list 0 0 [um [expr {2 * $core_x + $core_width}]] [um [expr {2 * $core_y + $core_height}]]] \
  -core_area [list [um $core_x] [um $core_y] [um [expr {$core_x + $core_width}]] [um [expr {$core_y + $core_height}]]] \
  -site CoreSite -additional_sites $site
source $platform/make_tracks.tcl

set block [ord::get_db_block]
set core [$block getCoreArea]
if {[$core xMin] != $core_x || [$core yMin] != $core_y} {
  error "core placed at [$core xMin] [$core yMin], not at $core_x $core_y"
}

# power grid
source $::env(GRID_PDN)
pdngen

# first TopMetal1 stripe of each net inside the core
foreach net {VDD VSS} {
  set stripe($net) {}
  foreach swire [[$block findNet $net] getSWires] {
    foreach box [$swire getWires] {
      if {[$box isVia] || [[$box getTechLayer] getName] ne "TopMetal1"} {
        continue
      }
      if {[$box getDX] >= [$box getDY] || [$box xMin] < $core_x || [$box xMax] > $core_x + $core_width} {
        continue
      }
      if {$stripe($net) eq {} || [$box xMin] < [lindex $stripe($net) 0]} {
        set stripe($net) [list [$box xMin] [$box xMax]]
      }
    }
  }
  if {$stripe($net) eq {}} {
    error "no TopMetal1 stripe of $net inside the core"
  }
}

# rows by orientation
set double_rows {R0 {} MX {}}
foreach row [$block getRows] {
  set origin [$row getOrigin]
  if {[[$row getSite] getName] eq $site} {
    dict lappend double_rows [$row getOrient] [lindex $origin 1]
  } elseif {[[$row getSite] getName] eq "CoreSite"} {
    set kit_orient([lindex $origin 1]) [$row getOrient]
  }
}
foreach kind {R0 MX} {
  set found [lsort -integer [dict get $double_rows $kind]]
  if {[llength $found] < $rows_of_kind} {
    error "[llength $found] $site rows of orientation $kind, $rows_of_kind needed"
  }
  dict set double_rows $kind $found
}

# placement, kit cells on either side
proc place {name master orient x y} {
  set inst [odb::dbInst_create [ord::get_db_block] $master $name]
  $inst setOrient $orient
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
}
set left [lindex $neighbours 0]
set right [lindex $neighbours 1]
foreach kind {R0 MX} {
  set index 0
  foreach orient [dict get $orients $kind] {
    foreach sweep $sweeps {
      lassign $sweep cell shift centre
      set width [$masters($cell) getWidth]
      set y [lindex [dict get $double_rows $kind] $index]
      foreach net {VDD VSS} {
        lassign $stripe($net) stripe_left stripe_right
        set middle [expr {($stripe_left + $stripe_right) / 2}]
        if {$orient in {R0 MX}} {
          set x [expr {$middle - $centre}]
        } else {
          set x [expr {$middle - $width + $centre}]
        }
        set x [expr {$core_x + round(double($x - $core_x) / $site_width) * $site_width}]
        set name ${cell}_${orient}_${net}_$shift
        place $name $masters($cell) $orient $x $y
        foreach upper {0 1} {
          set kit_y [expr {$y + $upper * $double_height / 2}]
          set kit_x [expr {$x - [$masters($left) getWidth]}]
          place ${name}_${left}_$upper $masters($left) $kit_orient($kit_y) $kit_x $kit_y
          place ${name}_${right}_$upper $masters($right) $kit_orient($kit_y) [expr {$x + $width}] $kit_y
        }
      }
      incr index
    }
  }
}
check_placement

# results
set output [open $::env(GRID_OUTPUT) w]
puts $output "units $micron"
puts $output "core $core_x $core_y [expr {$core_x + $core_width}] [expr {$core_y + $core_height}]"
foreach net {VDD VSS} {
  foreach swire [[$block findNet $net] getSWires] {
    foreach box [$swire getWires] {
      if {![$box isVia]} {
        set layer [[$box getTechLayer] getName]
        if {$layer eq "Metal1"} {
          puts $output "rail $net [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
        } elseif {$layer eq "TopMetal1"} {
          puts $output "stripe $net [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
        }
        continue
      }
      set via [$box getBlockVia]
      if {$via eq "NULL"} {
        set via [$box getTechVia]
      }
      lassign [$box getViaXY] x y
      puts $output "via $net $x $y [[$via getBottomLayer] getName] [[$via getTopLayer] getName] [$via getName]"
      foreach shape [$via getBoxes] {
        set layer [[$shape getTechLayer] getName]
        if {$layer in $pad_layers} {
          puts $output "pad $net $x $y $layer [expr {$x + [$shape xMin]}] [expr {$y + [$shape yMin]}]\
            [expr {$x + [$shape xMax]}] [expr {$y + [$shape yMax]}]"
        }
      }
    }
  }
}

proc shape {output name source box transform} {
  set layer [[$box getTechLayer] getName]
  if {$layer ni $::pad_layers} {
    return
  }
  # corners one at a time, because Tcl reaches only dbTransform's Point form of apply
  set corners {}
  foreach {x y} [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]] {
    set point [odb::new_Point $x $y]
    $transform apply $point
    lappend corners [$point x] [$point y]
    odb::delete_Point $point
  }
  lassign $corners x1 y1 x2 y2
  puts $output "shape $name $layer $source [expr {min($x1, $x2)}] [expr {min($y1, $y2)}]\
    [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]"
}
foreach inst [$block getInsts] {
  set name [$inst getName]
  set master [$inst getMaster]
  set bounds [$inst getBBox]
  puts $output "instance $name [$master getName] [$inst getOrient]\
    [$bounds xMin] [$bounds yMin] [$bounds xMax] [$bounds yMax]"
  set transform [$inst getTransform]
  foreach box [$master getObstructions] {
    shape $output $name OBS $box $transform
  }
  foreach mterm [$master getMTerms] {
    foreach mpin [$mterm getMPins] {
      foreach box [$mpin getGeometry] {
        shape $output $name [$mterm getName] $box $transform
      }
    }
  }
}
puts $output "end"
close $output
