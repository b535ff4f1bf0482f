# ------------------------------------------------------------------------------
# trimreg_report.tcl
# Worst slack of the routed trim decoder at each corner
# ------------------------------------------------------------------------------

set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $::env(TRIMREG_ODB)
read_sdc $::env(TRIMREG_SDC)

# wire parasitics extracted from the routed design by the flow
foreach corner {slow fast} {
  read_spef -corner $corner $::env(TRIMREG_SPEF)
}

foreach corner {slow fast} {
  foreach {check kind} {setup max hold min} {
    set path [find_timing_paths -path_delay $kind -corner $corner -group_path_count 1 -sort_by_slack]
    if {[llength $path] != 1} {
      error "no $check path at the $corner corner"
    }
    puts [format "%s_slack_%s_ns = %.4f" $check $corner [get_property $path slack]]
  }
}

# logic cells alone, without taps and fill
set block [ord::get_db_block]
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] eq "CORE"} {
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
  }
}
set units [expr {double([$block getDbUnitsPerMicron])}]
set die [$block getDieArea]
puts [format "cell_area_um2 = %.2f" [expr {$area / $units / $units}]]
puts [format "die_area_um2 = %.2f" [expr {[$die dx] * [$die dy] / $units / $units}]]
