# Rows of the sequencer block

# Redraw the rows with about 1 um of margin
# initialize_floorplan snaps the core's lower edge to a whole row height above the die's
# (IFP-0028), which leaves 3.78 um below the rows. The rows are made again from 0.84 um, a
# multiple of the 0.42 um Metal1 track pitch, so the cells stay on the track grid.
set block [ord::get_db_block]
set site [[lindex [$block getRows] 0] getSite]
set row_x [ord::microns_to_dbu 0.96]
set row_y [ord::microns_to_dbu 0.84]
set row_count 5
set site_count 54
foreach row [$block getRows] {
  odb::dbRow_destroy $row
}
for {set index 0} {$index < $row_count} {incr index} {
  set orient [expr {$index % 2 ? "MX" : "R0"}]
  set y [expr {$row_y + $index * [$site getHeight]}]
  odb::dbRow_create $block ROW_$index $site $row_x $y $orient HORIZONTAL $site_count [$site getWidth]
}
$block setCoreArea [odb::new_Rect $row_x $row_y \
  [expr {$row_x + $site_count * [$site getWidth]}] [expr {$row_y + $row_count * [$site getHeight]}]]
puts "rows: $row_count rows of $site_count sites from ([ord::dbu_to_microns $row_x], [ord::dbu_to_microns $row_y]) um"
