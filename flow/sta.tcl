# =====================================================================================================
# sta.tcl: timing, power and area at one corner
# =====================================================================================================
# env: RADTANK_CORNER (slow, fast, typ), RADTANK_RESULTS, RADTANK_REPORT, RADTANK_SDC, PLATFORM_DIR
set corner $::env(RADTANK_CORNER)
set libs [dict create \
  slow sg13g2_stdcell_slow_1p08V_125C.lib \
  fast sg13g2_stdcell_fast_1p32V_m40C.lib \
  typ  sg13g2_stdcell_typ_1p20V_25C.lib]
read_liberty $::env(PLATFORM_DIR)/lib/[dict get $libs $corner]
read_db $::env(RADTANK_RESULTS)/6_final.odb
read_spef $::env(RADTANK_RESULTS)/6_final.spef
set ::clock_tree_built 1
source $::env(RADTANK_SDC)

set f [open $::env(RADTANK_REPORT) w]
puts $f "# corner $corner, library [dict get $libs $corner], 6_final.odb with 6_final.spef, 5% derate"
puts $f "corner $corner"
# cell area (no fill or tap cells), core area
set block [ord::get_db_block]
set cells 0.0
set count 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller] || [$master getType] in {CORE_WELLTAP CORE_SPACER ENDCAP}} { continue }
  set cells [expr {$cells + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
  incr count
}
set core [$block getCoreArea]
set core_um2 [expr {[ord::dbu_to_microns [$core dx]] * [ord::dbu_to_microns [$core dy]]}]
puts $f "cell_count $count"
puts $f "cell_area_um2 [format %.1f $cells]"
puts $f "core_area_um2 [format %.1f $core_um2]"
close $f

# Worst slack and total negative slack, as OpenSTA reports them (ns): "worst slack max X" is setup,
# "worst slack min X" hold, over every path group (recovery and removal included).
report_worst_slack -max -digits 4 >> $::env(RADTANK_REPORT)
report_worst_slack -min -digits 4 >> $::env(RADTANK_REPORT)
report_tns -max -digits 4 >> $::env(RADTANK_REPORT)
report_tns -min -digits 4 >> $::env(RADTANK_REPORT)

# The reports a reader wants beside the figures.
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3 >> $::env(RADTANK_REPORT)
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3 >> $::env(RADTANK_REPORT)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(RADTANK_REPORT)
