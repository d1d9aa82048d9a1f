# pdngen draws only one power and one ground net, so VDDL is drawn here through the database
proc draw_vddl {} {
  set block [ord::get_db_block]
  set tech [ord::get_db_tech]
  set dbu [$block getDbUnitsPerMicron]
  set metal3 [$tech findLayer Metal3]
  set metal4 [$tech findLayer Metal4]
  set via3 [$tech findVia Via3_XX]
  set half_rail [expr {round(0.22 * $dbu)}]
  set half_strap [expr {round($::strap_width / 2 * $dbu)}]

  set net [$block findNet VDDL]
  $net setSpecial
  $net setSigType POWER
  set wire [odb::dbSWire_create $net ROUTED]

  # VSS edges: the bottom of row 0 and every second row edge above it
  set edges {}
  for {set row 0} {$row <= $::rows} {incr row 2} {
    lappend edges [expr {round(($::core_y + $row * $::row_height) * $dbu)}]
  }
  set left [expr {round($::core_x * $dbu)}]
  set right [expr {round(($::core_x + $::core_width) * $dbu)}]
  foreach y $edges {
    odb::dbSBox_create $wire $metal3 $left [expr {$y - $half_rail}] $right [expr {$y + $half_rail}] STRIPE
  }

  set bottom [expr {[lindex $edges 0] - $half_rail}]
  set top [expr {round($::die_height * $dbu)}]
  set term [odb::dbBTerm_create $net VDDL]
  $term setIoType INOUT
  $term setSigType POWER
  foreach column {0 2} {
    set x [expr {round(($::core_x + [column_centre $column]) * $dbu)}]
    odb::dbSBox_create $wire $metal4 [expr {$x - $half_strap}] $bottom [expr {$x + $half_strap}] $top STRIPE
    foreach y $edges {
      odb::dbSBox_create $wire $via3 $x $y STRIPE
    }
    set pin [odb::dbBPin_create $term]
    $pin setPlacementStatus FIRM
    odb::dbBox_create $pin $metal4 [expr {$x - $half_strap}] [expr {$top - 2 * $half_strap}] \
      [expr {$x + $half_strap}] $top
  }
}
