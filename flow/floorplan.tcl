set site_width 0.48
set row_height 5.46
set rows 6
set sites 146
set core_x 4.80            ;# on the Metal2 tracks
set core_y 5.46            ;# one row height, on the Metal1 tracks
set core_width [expr {$sites * $site_width}]
set core_height [expr {$rows * $row_height}]
set die_width [expr {$core_width + 2 * $core_x}]
set die_height [expr {$core_height + 2 * $core_y}]

# Taps stand in the same three columns in every row, 34.56 um apart, within the 36 um tap pitch. VSS straps lie
# over columns 0 and 2, the VDD strap over column 1.
set column_pitch [expr {72 * $site_width}]
set tap_columns {0 72 144}
set strap_width 0.38

# name, site, row, orientation
set fixed {
  ca_pair0_lo 2 1 FS
  ca_pair0_hi 3 2 N
  ca_pair1_lo 31 1 S
  ca_pair1_hi 30 2 FN
  xc_pair0_lo 74 1 FS
  xc_pair0_hi 75 2 N
  xc_pair1_lo 86 1 S
  xc_pair1_hi 85 2 FN
  ca_mix_lo 97 1 S
  xc_mix_hi 125 2 FN
  ca_tap_lo 2 3 FS
  tap_over_ca 16 4 N
  xc_over_ca 22 4 N
  ca_tap_hi 38 4 N
  tap_under_ca 50 3 FS
  xc_under_ca 56 3 FS
  xc_tap_lo 74 3 FS
  tap_over_xc 78 4 N
  xc_tap_hi 86 4 N
  tap_under_xc 90 3 FS
  xc_mix_lo 100 3 FS
  ca_mix_hi 111 4 N
  xc_edge_bottom 20 0 N
  xc_edge_top 120 5 FS
}

proc row_indices {} {
  set indices {}
  for {set row 0} {$row < $::rows} {incr row} {
    lappend indices $row
  }
  return $indices
}

proc column_centre {column} {
  return [expr {([lindex $::tap_columns $column] + 1) * $::site_width}]
}

# Row 0 is R0 with VSS at the bottom, so VSS edges are shared by rows 1 and 2 and by rows 3 and 4.
proc place_fixed {name site row orient {cell ""}} {
  if {$orient eq ""} {
    set orient [expr {$row % 2 ? "FS" : "N"}]
  }
  set x [expr {$::core_x + $site * $::site_width}]
  set y [expr {$::core_y + $row * $::row_height}]
  set orientation [dict get {N R0 FN MY FS MX S R180} $orient]
  if {$cell eq ""} {
    place_inst -name $name -location [list $x $y] -orientation $orientation -status FIRM
  } else {
    place_inst -name $name -location [list $x $y] -orientation $orientation -status FIRM -cell $cell
  }
}
