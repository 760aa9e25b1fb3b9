current_design vco_mash_ctrl

# CLOCK
# 80 MHz conversion clock. The falling-edge flops (sar, phase samples, sample_open, fall_rst_n)
# take half-cycle paths, which the waveform times as such.
set period 12.5
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]   ;# source jitter
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]
if {$tree_built} {
  set_propagated_clock [get_clocks clk]
}

# Forwarded strobes: clk gated by a latch, one AND gate and a port buffer to each port. The
# comparator and the phase samplers fire on their rising edges, so the core's pins count from these.
foreach strobe {cmp_clk ns0 ns1 ph_clk} {
  create_generated_clock -name ${strobe}_out -source [get_ports clk] -combinational [get_ports $strobe]
  if {$tree_built} { set_propagated_clock [get_clocks ${strobe}_out] }
}

# LATCH GATE
# The enable latches are open while clk is low or sync_rst_n is low (a NAND of the two, then the
# tree's buffers). sync_rst_n rises once, just after a rising edge of clk, while every enable is
# low, so the latches hold 0 whether that NAND closes them before or after it. The hold check
# inferred on the NAND's reset pin is void.
proc latch_gate {pin} {
  while {1} {
    set driver [get_pins -of_objects [get_nets -of_objects $pin] -filter "direction == output"]
    set cell [get_cells -of_objects $driver]
    set inputs [get_pins -of_objects $cell -filter "direction == input"]
    if {[llength $inputs] != 1} { return $inputs }
    set pin $inputs
  }
}
set gate_inputs {}
foreach pin [all_registers -level_sensitive -clock_pins] {
  foreach input [latch_gate $pin] {
    if {![sta::is_clock $input]} { lappend gate_inputs [get_full_name $input] }
  }
}
set gate_inputs [lsort -unique $gate_inputs]
if {[llength $gate_inputs] != 1} { error "latch gate: one reset pin expected, found '$gate_inputs'" }
set_false_path -hold -through [get_pins $gate_inputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DRIVE AND LOAD
set sampled_inputs [get_ports {php[*] phn[*] cntp[*] cntn[*]}]
set switch_outputs [get_ports {smp bt c1rst c2rst vco_en}]
set code_outputs [get_ports {dsar[*] dvco[*] valid ovr}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports cmp]   ;# SR latch of a StrongARM
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y $sampled_inputs
set_load 0.023 [get_ports {smp bt c1rst c2rst vco_en d[*] cmp_clk ns0 ns1 ph_clk}]   ;# ctrl_driver (Wn 3 um, Wp 8 um) and 3 fF of wire
set_load 0.010 $code_outputs   ;# host register and its wire

# COMPARATOR
# It resolves 1 mV within 4 ns of its clock (the specification's limit) behind a ctrl_driver
# (0.3 ns). Its SR latch holds the last decision until the next strobe.
set_input_delay -clock cmp_clk_out -max 4.3 [get_ports cmp]
set_input_delay -clock cmp_clk_out -min 0.3 [get_ports cmp]

# PHASE SAMPLERS
# Pin to sampler output through the ctrl_driver: 1.33 ns at ss_cold and 0.54 ns at ff_hot (sampler
# bench, schematic). A tap caught within its edge decides later; the decoder takes that as one
# bubble.
set_input_delay -clock ph_clk_out -max 2.0 $sampled_inputs
set_input_delay -clock ph_clk_out -min 0.3 $sampled_inputs

# RESET
# rst_n is asserted at any time and released through the two-flop synchroniser, so it has no
# hold or removal check. Its other paths are held within half a period.
set_max_delay [expr {$period / 2}] -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# DAC DRIVERS
# d must settle to 0.1 LSB (4 ns) behind its ctrl_driver (0.3 ns) before the next comparator
# strobe, and hold through the strobe's first 1 ns of integration.
set_output_delay -clock cmp_clk_out -max 4.3 [get_ports {d[*]}]
set_output_delay -clock cmp_clk_out -min -1.0 [get_ports {d[*]}]

# SWITCH AND TAIL CONTROLS
# Each edge must be through its ctrl_driver and switch (2 ns) before the strobes of the next clock
# edge. None moves a node that a strobe of its own clock edge samples.
set_output_delay -clock clk -max 2.0 $switch_outputs
set_output_delay -clock clk -min 0.0 $switch_outputs

# CODES
# Taken by a host register on the next rising edge of clk, 2 ns of wire and setup.
set_output_delay -clock clk -max 2.0 $code_outputs
set_output_delay -clock clk -min 0.0 $code_outputs
