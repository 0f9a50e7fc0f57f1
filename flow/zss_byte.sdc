# zss_byte constraints (ps, fF)

current_design zss_byte

# Clocks
# wclk and ph180 come from one PLL; every wclk edge falls on a rising edge of ph180
create_clock -name wclk -period 2000 [get_ports wclk]
create_clock -name ph180 -period 500 -waveform {0 250} [get_ports ph180]
set strobe_clocks {}
for {set lane 0} {$lane < 9} {incr lane} {
  create_clock -name rclk$lane -period 500 [get_ports "rclk\[$lane\]"]
  lappend strobe_clocks rclk$lane
}
set_clock_uncertainty 5 [all_clocks]
set_clock_transition 20 [all_clocks]

# Derate, early and late, on cells and wires
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 4 [all_outputs]

# Controller side: APB, write and read words, reset and memory commands, a fifth of the word clock each
set controller_inputs [get_ports {psel penable pwrite paddr* pwdata* wr_data* wr_valid rd_req rst_n}]
set controller_outputs [get_ports {prdata* pready pslverr rd_data* rd_valid mem_rd mem_train_rd}]
set_input_delay 400 -clock wclk $controller_inputs
set_output_delay 400 -clock wclk $controller_outputs

# Reset is released on wclk; the ph180 and strobe domains release it through their own synchronisers
set_false_path -from [get_ports rst_n] -to [get_clocks [concat ph180 $strobe_clocks]]

# Codes and enables to the analog blocks, which settle within a word clock
set analog_outputs [get_ports {drv_up* drv_down* drv_oe wdqs_run dly_code* trim_rise* trim_fall* vref_code* cal
  div_rst zq_en zq_cal zq_sel zq_up* zq_down* zq_trim* duty_code* dcdet_en dcdet_cal dcdet_swap dcdet_trim*}]
set_output_delay 400 -clock wclk $analog_outputs

# The ZQ comparator and the duty detector decide on the local clock and enter through two-flop
# synchronisers. A quarter of the word clock bounds the wire to the first flop, and no hold check applies.
set comparator_inputs [get_ports {zq_cmp dcdet_q}]
set_input_delay 0 -clock wclk $comparator_inputs
set_max_delay 500 -from $comparator_inputs
set_false_path -hold -from $comparator_inputs

# Nibble to zss_ser4: it must change 5 to 260 ps after the rising edge of ph180 (serialiser sweep at ss_0c
# and ff_0c)
set_output_delay -max 240 -clock ph180 [get_ports wr_nibble*]
set_output_delay -min -5 -clock ph180 [get_ports wr_nibble*]

# Quarter-rate bits from the 1:2 stages. Each bit changes once a divided strobe period at its own time
# after the rising edge of the lane's rclk, the read path's buffered divider output (transistor read
# deck of the latency bench at ss_0c, ss_105c and ff_0c, rclk loaded by the routed root buffer and
# wire, widened by 5 ps): q0 at 17.3 to 50.5 ps, q1 at 148.0 to 178.2 ps, q2 at 273.1 to 314.5 ps and
# q3 at 389.3 to 436.1 ps.
set bit_changes {{12 56} {143 184} {268 320} {384 442}}
for {set lane 0} {$lane < 9} {incr lane} {
  for {set bit 0} {$bit < 4} {incr bit} {
    set port [get_ports "rd_q\[[expr {4 * $lane + $bit}]\]"]
    lassign [lindex $bit_changes $bit] earliest latest
    set_input_delay -min $earliest -clock rclk$lane $port
    set_input_delay -max $latest -clock rclk$lane $port
  }
}

# Strobe-domain logic of the offset calibration counts only while cal is high, when the local clock
# makes rclk 1 GHz, so the paths from strobe-domain flops into it have two strobe periods. The
# quarter-rate bits reach it through the gather's input register, so no input port is relaxed.
set strobe_flops [all_registers -clock $strobe_clocks]
set_multicycle_path 2 -setup -from $strobe_flops -to [get_cells {lane*ofscal*}]
set_multicycle_path 1 -hold -from $strobe_flops -to [get_cells {lane*ofscal*}]

# Crossings between the strobe domains and the word clock go through toggle synchronisers, and the data
# that a toggle announces holds still for two word clocks after it. Bound them to one word clock and drop
# their hold checks.
set word_clocks [get_clocks {wclk ph180}]
foreach strobe $strobe_clocks {
  set_max_delay 2000 -ignore_clock_latency -from [get_clocks $strobe] -to $word_clocks
  set_max_delay 2000 -ignore_clock_latency -from $word_clocks -to [get_clocks $strobe]
  set_false_path -hold -from [get_clocks $strobe] -to $word_clocks
  set_false_path -hold -from $word_clocks -to [get_clocks $strobe]
}

# The word register samples each lane word directly, and so does each lane's error sum
# (gather.word_errors). The trained capture phase puts the lane's load about half a word clock (1000 ps)
# from the wclk edge, so 600 ps bounds those paths and leaves 400 ps for the lanes' spread and the
# strobe's drift after training.
set_max_delay 600 -ignore_clock_latency -from [get_cells {lane*gather.word*}] -to [get_clocks wclk]
