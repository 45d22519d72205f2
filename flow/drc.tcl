# ROUTER'S CHECK ON THE FINAL LAYOUT, FILL INCLUDED
read_db $::env(FLOW_RESULTS)/6_final.odb
drt::check_drc -output_file $::env(DRC_REPORT)

set category [[ord::get_db_block] findMarkerCategory DRC]
if {$category eq "NULL" || $category eq ""} {
  error "no DRC markers' category after check_drc"
}
puts "violations [$category getMarkerCount]"
