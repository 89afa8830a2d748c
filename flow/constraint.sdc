# rx_top in the lane: four clock phases, the word clock, slicer outputs and code ports.
source /opt/signoff/sdc.tcl

# Clocks: one related group, every period 25 ps short
# (a PHASE write in RUN moves all phases 25 ps in one word)
set step 0.025
set ph_period [expr {3.2 - $step}]
foreach p {0 1 2 3} {
  set rise [expr {$p * 0.8}]
  create_clock -name ph$p -period $ph_period \
    -waveform [list $rise [expr {$rise + $ph_period / 2}]] [get_ports "ph\[$p\]"]
}
# clk_w rises with every other ph0 edge: two short ph periods keep the group
# commensurate (50 ps short on clk_w's own paths, 25 ps more than one step)
create_clock -name clk_w -period [expr {2 * $ph_period}] [get_ports clk_w]

# Derates, early and late, on cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# Drivers and loads
set inputs [all_inputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# Slicer outputs: the SR latch of phase p changes after its own ph<p> edge,
# 0.5 ns at most (the slicer's worst decision measured, 497 ps at ss_hot)
set sr_max 0.5
foreach p {0 1 2 3} {
  set bits [get_ports [list "sr\[$p\]" "sr\[[expr {4 + $p}]\]" "sr\[[expr {8 + $p}]\]"]]
  if {$p == 0} { set bits [concat $bits [get_ports "sr\[12\]"]] }
  set outside [at_mean_arrival ph$p]
  set_input_delay {*}$outside -max $sr_max $bits
  set_input_delay {*}$outside -min 0.0 $bits
}

# Word-clock ports: APB3, reset (released on clk_w) and the received word
set word_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*] rst_n}]
set word_outputs [get_ports {prdata[*] pready pslverr rx_word[*] rx_valid}]
set outside [at_mean_arrival clk_w]
set_input_delay {*}$outside -max 2.0 $word_inputs
set_input_delay {*}$outside -min 0.2 $word_inputs
set_output_delay {*}$outside -max 2.0 $word_outputs
set_output_delay {*}$outside -min 0.0 $word_outputs
# APB3 holds PADDR over SETUP and ACCESS and samples PRDATA at the end of
# ACCESS: the read decode has two words
set_multicycle_path -setup 2 -from [get_ports {paddr[*]}] -to [get_ports {prdata[*]}]
set_multicycle_path -hold 1 -from [get_ports {paddr[*]}] -to [get_ports {prdata[*]}]

# Analog code ports: trims, DAC codes and zero, PHASE. No register takes them:
# each code reaches its DAC, trim or the clock source within the word that
# issues it (the logic then drops SETTLE words, or drains after PHASE), and
# has no hold check.
set codes [get_ports {trim[*] code_hi[*] code_lo[*] code_mid[*] code_roam[*] zero[*] phase[*]}]
set_output_delay -clock clk_w -max 0.0 $codes
set_false_path -hold -to $codes

# bias_ok comes from the bias, asynchronous to clk_w: bound it, no hold.
# Its input delay on clk_w makes the synchroniser's first stage a timed
# endpoint (check_setup); the bound replaces that clock's setup check and
# counts from the registers' mean clock arrival, as the other ports' budgets
set_input_delay {*}$outside -max 0.0 [get_ports bias_ok]
set_max_delay $ph_period -from [get_ports bias_ok] -ignore_clock_latency
set_false_path -hold -from [get_ports bias_ok]
