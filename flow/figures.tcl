# The routed mapper's figures: worst setup and hold slack at the slow and fast corners (5 % derate,
# from the SDC), power at typical, cell count. Run by flow/flow.py with RESULTS, OUT, MAPPER_SDC and
# PLATFORM_DIR set; it prints "figure NAME VALUE" lines and the reports go to OUT.
set lib $::env(PLATFORM_DIR)/lib
define_corners slow fast typ
read_liberty -corner slow $lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typ  $lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $::env(RESULTS)/6_final.odb

set ::clock_tree_built 1
source $::env(MAPPER_SDC)

# parasitics from the routed layout (the flow's own extraction rules), on every corner
source $::env(PLATFORM_DIR)/setRC.tcl
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(PLATFORM_DIR)/rcx_patterns.rules
write_spef $::env(OUT)/mapper.spef
foreach c {slow fast typ} { read_spef -corner $c $::env(OUT)/mapper.spef }

# ---- slack at the slow and fast corners (typ is for power only) ----
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
foreach c {slow fast} {
  set scene [sta::find_scene $c]
  puts "figure setup_slack_$c [sta::format_time [sta::worst_slack_scene $scene max] 4]"
  puts "figure hold_slack_$c [sta::format_time [sta::worst_slack_scene $scene min] 4]"
}
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded > $::env(OUT)/setup.rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded > $::env(OUT)/hold.rpt
report_checks -path_delay min_max -to [all_outputs] -format full_clock_expanded > $::env(OUT)/outputs.rpt

# ---- antennas on the routed nets ----
check_antennas

# ---- cells: every instance but fill and tap ----
set cells 0
set flops 0
foreach inst [[ord::get_db_block] getInsts] {
  set m [$inst getMaster]
  if { [$m getType] ne "CORE" } { continue }
  if { [string match sg13g2_fill_* [$m getName]] || [string match sg13g2_decap_* [$m getName]] } { continue }
  incr cells
  if { [$m isSequential] } { incr flops }
}
puts "figure cells $cells"
puts "figure flops $flops"

# ---- power at typical, 200 MHz, the table idle ----
# LCLK pulses only while the table is loaded, so in operation it is a clock that never ticks:
# redefined with a 1 s period; the load port and the reset held still.
create_clock -name lclk -period 1e9 [get_ports lclk]
set_propagated_clock [get_clocks {sclk lclk}]
set_power_activity -input_ports [get_ports {rstn lwe laddr[*] ldata[*]}] -activity 0
# the words of an 8-PSK signal (flow/flow.py gives each bit's toggle rate a period)
set b 0
foreach a $::env(PHASE_ACTIVITY) {
  set_power_activity -input_ports [get_ports phase[$b]] -activity $a -clock [get_clocks sclk]
  incr b
}
puts "power_case psk8"
report_power -corner typ
# random words: every bit changes in half of the periods
set_power_activity -input_ports [get_ports {phase[*]}] -activity 0.5 -clock [get_clocks sclk]
puts "power_case random"
report_power -corner typ
