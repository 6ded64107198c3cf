# One Liberty corner a session, as sign-off times it.
set results $::env(FLOW_RESULTS)
set out $::env(FLOW_REPORTS)
set corner $::env(FLOW_CORNER)

# DESIGN
read_db [file join $results 6_final.odb]
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef [file join $results 6_final.spef]

# SLACK
report_checks -path_delay max -format end -group_path_count 20 -endpoint_path_count 1 \
  -digits 4 > [file join $out setup_$corner.rpt]
report_checks -path_delay min -format end -group_path_count 20 -endpoint_path_count 1 \
  -digits 4 > [file join $out hold_$corner.rpt]
write_sdc -no_timestamp [file join $out applied_$corner.sdc]

# WORST SETUP PATHS
# One path for each of the ten worst registers, with bit indices and Yosys' cell suffix dropped,
# so that one wide cone does not fill the list. Depth counts the cell outputs after the launching
# register.
set paths [open [file join $out paths_$corner.rpt] w]
set seen {}
foreach path [find_timing_paths -path_delay max -group_path_count 2000 -endpoint_path_count 1 -sort_by_slack] {
  set end [get_full_name [get_property $path endpoint]]
  set bus [regsub -all {\[[0-9]+\]|\$_\w+_/} $end {}]
  if {[dict exists $seen $bus]} {
    continue
  }
  dict set seen $bus 1
  set depth 0
  foreach point [get_property $path points] {
    set pin [get_property $point pin]
    if {![$pin is_top_level_port] && [get_property $pin direction] eq "output"} {
      incr depth
    }
  }
  set start [get_property $path startpoint]
  if {![$start is_top_level_port]} {
    incr depth -1
  }
  puts $paths [format "%10.4f %4d  %s -> %s" [get_property $path slack] $depth [get_full_name $start] $end]
  if {[dict size $seen] == 10} {
    break
  }
}
close $paths

# SIZE
set cells 0
set area 0.0
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master isFiller]} {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set design [open [file join $out design_$corner.rpt] w]
puts $design "cells $cells"
puts $design [format "area_um2 %.1f" $area]
close $design
