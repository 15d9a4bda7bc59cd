# ============================================================================
# constraint.sdc    kpc_seq clocks, ports and derates
# ============================================================================
current_design kpc_seq

set clk_period 10000
set clk_high   1000
set io_pct     0.2

# Clocks
create_clock -name clk -period $clk_period -waveform [list 0 $clk_high] [get_ports clk]

# kpc_clkgen derives the strobe from CLK: it rises about 480 ns after CLK falls
# (478 ns at tt, delay-line tap 4) and falls with the next CLK rise. The two are
# therefore timed as one synchronous pair, the strobe as a delayed CLK waveform.
create_clock -name strobe -period $clk_period \
  -waveform [list [expr {$clk_high + 480}] $clk_period] [get_ports strobe]

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# Inputs
# en, vgood and clk_lost clear the reset synchroniser asynchronously. They are
# still timed against clk, so that the clear keeps a bound.
set data_inputs [get_ports {en vgood clk_lost start code[*] nstim[*] ngap[*] nrec[*] mode[*]}]
set_input_delay -clock clk -max [expr {$clk_period * $io_pct}] $data_inputs
set_input_delay -clock clk -min 0.2 $data_inputs

# trip_in comes from the comparator's SR latch: LATCH rises 355 ns after CLK
# falls and the decision takes up to 50 ns. The same RC line times LATCH and
# the strobe, so the two move together over the corners.
set_input_delay -clock clk -clock_fall -max 410 [get_ports trip_in]
set_input_delay -clock clk -clock_fall -min 355 [get_ports trip_in]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]

# Outputs
set_output_delay -clock clk -max [expr {$clk_period * $io_pct}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.01 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05
