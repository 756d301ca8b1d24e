# wakeseq: timing constraints for the kit's stock OpenROAD flow (flow/seq_flow.sh). sg13g2_stdcell on DVDD,
# timed by the flow at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners. Times in ns, loads in pF.
current_design wakeseq

# clk is the carrier brought down to DVDD by lvldn, 0.75-1.25 MHz over process, supply and temperature. 800 ns is
# the period of the fastest carrier the specification allows, so every register-to-register path is timed at the
# shortest cycle it can ever see. Only rising edges are used, so the carrier's duty cycle does not bear on it.
# The kit's flow also reads 'set clk_period' as the period for synthesis.
set clk_period 800.0
create_clock -name clk -period $clk_period [get_ports clk]
# Margin for the carrier's edge jitter after lvldn and for the tree's skew at each corner.
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The specification's 5 % derate: early paths 5 % faster, late paths 5 % slower, on cells and on nets.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# clk comes from lvldn's output stage, rst_n and en from the chip's logic: a buf_4 stands for each driver. Every
# output drives one lvlup input pair or a gate of the chip's logic, with its wire: 10 fF.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# rst_n and en are asynchronous to the carrier.
# - Their fall clears every register at once and drops bias_en, with no clock (the carrier stops after the bias
#   does): at the registers the assertion has no clock edge to be timed against, and needs none; on its way to the
#   outputs (through the AND gate, and through the clear to Q) it is held to the output budget below.
# - Their rise releases the clear everywhere at once, but then only sync[0] has D != Q: sync[1] keeps its 0 (sync[0]
#   is still 0), and count and released keep theirs (sync[1] = 0 holds them) for two more carrier edges. A release
#   that falls inside a register's recovery or removal window therefore changes nothing but sync[0], whose
#   metastability the second stage absorbs. So removal (the hold side) is false for these two inputs, and the
#   release (recovery, the setup side) keeps a bound: it must reach every register's clear well inside those two
#   edges, here within half a period. The zero input delay on clk only gives these paths a start.
set async_in [get_ports {rst_n en}]
set_input_delay 0.0 -clock clk $async_in
set_max_delay [expr {$clk_period / 2}] -ignore_clock_latency -from $async_in -to [all_registers -async_pins]
set_false_path -hold -from $async_in

# Outputs. int_rst and hold (one flop drives both) go through lvlup to the OTA's reset and both drivers' HOLD,
# bias_en (rst_n AND en) to the bias, ready to the chip's logic, which takes it on its own clock. Each must settle
# within 10 % of the period after the carrier edge (80 ns), a small part of the first switching cycle. The minimum
# (0) keeps the usual hold check on the registered outputs.
set_output_delay -max [expr {0.9 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
