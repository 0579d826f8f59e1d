# 2 x 2 tile of readout units, and a 3 x 3 array

# Four units abut at the array pitch. The tile's ports are the unit's port
# labels, read from readout_unit.mag: a row line once per row, a column line
# once per column, every bolometer terminal, and vdd and vss once.
set pitch 100.0
set rows 2
set columns 2
set row_lines {sel1 sel2 sel3 sel4 vinj vpc vnc vcl supp vrst rst rsel}
set column_lines {vbn vsupp col}
set bolometers {bol1 bol2 bol3 bol4}

units microns
snap internal

# read the unit's port labels: layer and centre in um
set handle [open readout_unit.mag]
set text [read $handle]
close $handle
regexp {magscale (\d+) (\d+)} $text -> scale_n scale_d
set um [expr {0.01 * $scale_n / $scale_d}]
foreach {- layer x1 y1 x2 y2 name} [regexp -all -inline -line {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $text] {
  set label($name) [list $layer [expr {($x1 + $x2) * $um / 2.0}] [expr {($y1 + $y2) * $um / 2.0}]]
}
foreach name [concat vdd vss $bolometers $row_lines $column_lines] {
  if {![info exists label($name)]} {error "readout_unit.mag has no label $name"}
}

# place units by abutment, row 0 at the bottom, and label the lines
# in the top cell; only the tile's labels are made ports
proc array {cell rows columns ports} {
  global pitch row_lines column_lines bolometers label index
  load $cell
  for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
      box [expr {$c * $pitch}]um [expr {$r * $pitch}]um [expr {$c * $pitch}]um [expr {$r * $pitch}]um
      getcell readout_unit
      identify unit_row${r}_column$c
    }
  }
  set index 0
  pin vdd vdd 0 0 $ports
  pin vss vss 0 0 $ports
  for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
      foreach name $bolometers {
        pin ${name}_row${r}_column$c $name [expr {$c * $pitch}] [expr {$r * $pitch}] $ports
      }
    }
  }
  for {set r 0} {$r < $rows} {incr r} {
    foreach name $row_lines {pin ${name}_row$r $name 0 [expr {$r * $pitch}] $ports}
  }
  for {set c 0} {$c < $columns} {incr c} {
    foreach name $column_lines {pin ${name}_column$c $name [expr {$c * $pitch}] 0 $ports}
  }
  # write this cell alone; a rewrite of the unit's cells rounds their geometry
  select top cell
  save $cell
}

# label a line on a pad over the unit's own label
proc pin {name unit_name dx dy port} {
  global label index
  lassign $label($unit_name) layer x y
  set x [expr {$x + $dx}]
  set y [expr {$y + $dy}]
  box [expr {$x - 0.2}]um [expr {$y - 0.2}]um [expr {$x + 0.2}]um [expr {$y + 0.2}]um
  paint $layer
  label $name c $layer
  if {$port} {port make [incr index]}
}

# the tile, with its ports in the schematic's order, and a 3 x 3 array
# whose middle unit sees a neighbour on every side, for the coupling count
array readout_tile $rows $columns 1
array readout_array 3 3 0
quit -noprompt
