set cell $::env(PIN_CELL)
set cell_lef $::env(PIN_LEF)
set orients {R0 MY}
set offsets {0 1 2 3 4 5 6}
set site_pitch 480
set period 3360
set double_height 7560

read_lef $::env(PIN_TECH_LEF)
read_lef $::env(PIN_KIT_LEF)
read_lef $::env(PIN_SITE_LEF)

# the cell's macro
set stream [open $cell_lef]
set text [read $stream]
close $stream
set body {}
set state outside
foreach line [split $text \n] {
  set words [regexp -all -inline {\S+} $line]
  if {$state eq "outside"} {
    if {$words eq [list MACRO $cell]} {
      set state inside
    }
  } elseif {$words eq [list END $cell]} {
    set state closed
    break
  } else {
    lappend body $line
  }
}
if {$state ne "closed"} {
  error "no MACRO $cell in $cell_lef"
}
set body [join $body \n]

# one renamed copy of the cell per placement
# Every placement needs a master of its own because the access points kept in
# the database name their master pin but not the placement they were found for.
set copies [open $cell.copies.lef w]
puts $copies "VERSION 5.7 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;"
foreach orient $orients {
  foreach k $offsets {
    set name ${cell}__${k}_$orient
    regsub -all "FOREIGN $cell\\y" $body "FOREIGN $name" copy
    puts $copies "MACRO $name\n$copy\nEND $name"
  }
}
puts $copies "END LIBRARY"
close $copies
read_lef $cell.copies.lef

# netlist, one net on every signal pin
set db [ord::get_db]
set master [$db findMaster ${cell}__0_[lindex $orients 0]]
if {$master eq "NULL"} {
  error "$cell not read from $cell_lef"
}
set signals {}
foreach mterm [$master getMTerms] {
  if {[$mterm getSigType] ni {POWER GROUND}} {
    lappend signals [$mterm getName]
  }
}
if {$signals eq {}} {
  error "$cell has no signal pin"
}
set netlist [open $cell.pins.v w]
puts $netlist "module pins ();"
foreach orient $orients {
  foreach k $offsets {
    set ports {}
    foreach pin $signals {
      puts $netlist "  wire n_${k}_${orient}_$pin;"
      lappend ports ".$pin\(n_${k}_${orient}_$pin\)"
    }
    puts $netlist "  ${cell}__${k}_$orient p_${k}_$orient ([join $ports {, }]);"
  }
}
puts $netlist "endmodule"
close $netlist
read_verilog $cell.pins.v
link_design pins

# rows and tracks as the flow makes them
set width [$master getWidth]
set slot [expr {(($width + $period - 1) / $period + 1) * $period}]
set core_x [expr {2 * $period}]
set core_y $double_height
set core_width [expr {[llength $orients] * [llength $offsets] * $slot + $period}]
set core_top [expr {$core_y + 2 * $double_height}]
initialize_floorplan -die_area [list 0 0 [expr {($core_x * 2 + $core_width) / 1000.0}] \
                                 [expr {($core_top + $core_y) / 1000.0}]] \
  -core_area [list [expr {$core_x / 1000.0}] [expr {$core_y / 1000.0}] \
                [expr {($core_x + $core_width) / 1000.0}] [expr {$core_top / 1000.0}]] \
  -site CoreSite -additional_sites DoubleSite
source $::env(PIN_TRACKS)
set_routing_layers -signal Metal2-Metal5

set block [ord::get_db_block]
set metal2 [$block findTrackGrid [[ord::get_db_tech] findLayer Metal2]]
lassign [$metal2 getGridPatternX 0] track_x track_count track_pitch
if {$period % $track_pitch != 0 || ($core_x - $track_x) % $track_pitch != 0} {
  error "Metal2 tracks from $track_x at pitch $track_pitch are out of step with the sites"
}

set site [$master getSite]
if {$site eq "NULL"} {
  error "$cell names no site"
}
if {[$site getWidth] != $site_pitch} {
  error "site [$site getName] is [$site getWidth] wide, not $site_pitch"
}
set row_found 0
foreach row [$block getRows] {
  if {[[$row getSite] getName] eq [$site getName] && [lindex [$row getOrigin] 1] == $core_y} {
    if {[$row getOrient] ne "R0"} {
      error "row [$row getName] at the core bottom is [$row getOrient]"
    }
    set row_found 1
  }
}
if {!$row_found} {
  error "no [$site getName] row at the core bottom"
}
set slot_index 0
foreach orient $orients {
  foreach k $offsets {
    set inst [$block findInst p_${k}_$orient]
    $inst setOrient $orient
    $inst setLocation [expr {$core_x + $slot_index * $slot + $k * $site_pitch}] $core_y
    $inst setPlacementStatus FIRM
    incr slot_index
  }
}

# pin access, leaving out the pins the search gives up on
# DRT-0073 stops the search after it has logged the pins of the current pass
# that have no access point, so those pins are disconnected and the search
# run again until it completes.
set lost {}
while 1 {
  utl::teeStringBegin
  set failed [catch {pin_access} message]
  set log [utl::teeStringEnd]
  if {!$failed} {
    break
  }
  set missing [regexp -all -inline {No access point for (\S+)/(\S+) } $log]
  if {$missing eq {}} {
    error "pin_access failed: $message"
  }
  foreach {match inst_name pin} $missing {
    set iterm [[$block findInst $inst_name] findITerm $pin]
    if {[$iterm getNet] eq "NULL"} {
      error "pin_access failed again on $inst_name/$pin"
    }
    $iterm disconnect
    lappend lost $inst_name/$pin
  }
}

# access points by placement and pin
set found [dict create]
foreach point [$block getAccessPoints] {
  set mterm [[$point getMPin] getMTerm]
  dict lappend found [[$mterm getMaster] getName]/[$mterm getName] $point
}
foreach orient $orients {
  foreach k $offsets {
    set inst [$block findInst p_${k}_$orient]
    lassign [$inst getLocation] inst_x inst_y
    foreach pin $signals {
      set points {}
      if {[dict exists $found ${cell}__${k}_$orient/$pin]} {
        set points [dict get $found ${cell}__${k}_$orient/$pin]
      }
      if {[lsearch -exact $lost p_${k}_$orient/$pin] >= 0 && $points ne {}} {
        error "p_${k}_$orient/$pin lost but has access points"
      }
      puts "access $cell $k $orient $pin [llength $points]"
      foreach point $points {
        lassign [$point getPoint] x y
        puts "point $cell $k $orient $pin [expr {$inst_x + $x}] [expr {$inst_y + $y}] [[$point getLayer] getName]"
      }
    }
  }
}
