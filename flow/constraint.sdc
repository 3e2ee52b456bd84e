# phase_mapper: SCLK 200 MHz; its eleven outputs captured by sample_ff on SCLK falling.
current_design phase_mapper
set clk_period 5.0

# ---- sample_ff, the outputs' capture (case S2) ----
# make sff-timing: tb/blocks/sff_timing_tb.sp on cells/sample_ff.sp of commit 7efe569, schematic,
# runs build/runs/sff_timing_{tt,ss_hot,ff_cold} (bisection to 2.3 ps; setup: clock-to-Q pushed 10 %,
# hold: Q moves 10 % of VDD):
#              setup   hold    tree    setup   hold    C_in D  C_in sel
#              (SCLK pin, ns)  (ns)    (ck, ns)        (fF)    (fF)
#   tt         0.182   0.032   0.104   0.286  -0.073   24.0    12.0
#   ss_hot     0.246   0.047   0.149   0.395  -0.102   22.8    11.3
#   ff_cold    0.131   0.022   0.074   0.205  -0.052   24.8    12.4
# One session times both corners, so each bound takes its worst corner: setup against ck from
# ss_hot, hold from ff_cold, the tree's early arrival from ff_cold and its late one from ss_hot.
set sff_setup_ns    0.395
set sff_hold_ns    -0.052
set sff_tree_min_ns 0.074
set sff_tree_max_ns 0.149
# D pins: master gate and change detector; ROT, SGI, SGQ: master gate only
set sff_cin_d_pf    0.0249
set sff_cin_sel_pf  0.0124
# wire to sample_ff, about 150 um (estimate, no floorplan yet)
set sff_wire_pf     0.015

# ---- clocks ----
create_clock -name sclk -period $clk_period [get_ports sclk]
# table load clock: pulses only while the table is loaded, idle in operation
create_clock -name lclk -period 20.0 [get_ports lclk]
# sample_ff's ck: SCLK at the IP's pin, through sample_ff's own tree
create_clock -name sclk_sff -period $clk_period -waveform [list 0 [expr $clk_period / 2]]
set_clock_latency -source -early $sff_tree_min_ns [get_clocks sclk_sff]
set_clock_latency -source -late  $sff_tree_max_ns [get_clocks sclk_sff]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [get_clocks {sclk lclk}]
}
set_clock_uncertainty 0.05 [get_clocks {sclk lclk sclk_sff}]

# 5 % derate, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- outputs: D[7:0], ROT, SGI, SGQ into sample_ff on SCLK falling ----
set outs [get_ports {d[*] rot sgi sgq}]
set_output_delay -clock sclk_sff -clock_fall -max $sff_setup_ns $outs
set_output_delay -clock sclk_sff -clock_fall -min [expr -$sff_hold_ns] $outs
set_load [expr $sff_cin_d_pf + $sff_wire_pf] [get_ports {d[*]}]
set_load [expr $sff_cin_sel_pf + $sff_wire_pf] [get_ports {rot sgi sgq}]

# ---- inputs ----
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# phase word and reset from the system's SCLK logic: a budget, 20 % of the period
set_input_delay -clock sclk -max 1.0 [get_ports {phase[*] rstn}]
set_input_delay -clock sclk -min 0.2 [get_ports {phase[*] rstn}]
# table load port, LCLK domain
set_input_delay -clock lclk -max 4.0 [get_ports {lwe laddr[*] ldata[*]}]
set_input_delay -clock lclk -min 0.5 [get_ports {lwe laddr[*] ldata[*]}]

# ---- crossings ----
# table (LCLK) into the output registers (SCLK): loaded while idle, read a period later at most
set_max_delay $clk_period -from [get_clocks lclk] -to [get_clocks sclk] -ignore_clock_latency
set_false_path -hold -from [get_clocks lclk] -to [get_clocks sclk]
# reset release (SCLK domain) into the table flip-flops (LCLK idle then)
set_max_delay $clk_period -from [get_clocks sclk] -to [get_clocks lclk] -ignore_clock_latency
set_false_path -hold -from [get_clocks sclk] -to [get_clocks lclk]
