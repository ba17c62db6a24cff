# ==============================================================================
# constraint.sdc  dapra_ctrl at 10 MHz on sky130hd
# ==============================================================================

current_design dapra_ctrl

# ---- clock -------------------------------------------------------------------
create_clock -name CLK -period 100 [get_ports CLK]
set_clock_uncertainty -setup 0.2  [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]

# ---- derate ------------------------------------------------------------------
# Set here, so the flow repairs against the timing that the final check reads.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- drive and load ----------------------------------------------------------
# FLASH and CMP come from the NOR pair of an SR latch, about a nor2_1.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2    -pin Y [get_ports {RST_N SPEED}]
set_driving_cell -lib_cell sky130_fd_sc_hd__nor2_1   -pin Y [get_ports {FLASH[*] CMP}]
set_load 0.02 [all_outputs]

# ---- flash comparators -------------------------------------------------------
# From the rising CLK edge at the converter's pin, through TRACK, PH1E and FCLK,
# to FLASH within 10 % of its rail at the logic's pins. Measured on transistors
# (path deck cut to four frames at +255, -255, -245 and +67.5 mV, extracted
# gain stage), each bit that changed:
#   tt        3.61 ns earliest, 5.61 ns worst (FLASH[0] rising, frame at 8.1 us)
#   ss_cold   3.98 ns earliest, 6.31 ns worst (FLASH[0] rising, frame at 8.1 us)
# The exponent latch takes FLASH on the falling edge.
set_input_delay -clock CLK -max 6.31 [get_ports {FLASH[*]}]
set_input_delay -clock CLK -min 3.61 [get_ports {FLASH[*]}]

# ---- SAR comparator ----------------------------------------------------------
# SCLK fires the comparator at the falling CLK edge, and the SAR register takes
# CMP on the next rising edge. Rising CLK edge to CMP within 10 % of its rail,
# every decision that changed it in the same runs:
#   tt        56.01 ns earliest, 64.31 ns worst (CMP rising, cycle at 7.7 us)
#   ss_cold   56.10 ns earliest, 65.38 ns worst (CMP rising, cycle at 5.7 us)
set_input_delay -clock CLK -max 65.38 [get_ports CMP]
set_input_delay -clock CLK -min 56.01 [get_ports CMP]

# ---- reset and speed ---------------------------------------------------------
# RST_N is released in the low half of CLK, at least 5 ns from either edge.
set_input_delay -clock CLK -clock_fall -max 45 [get_ports RST_N]
set_input_delay -clock CLK -clock_fall -min 5  [get_ports RST_N]

# SPEED is asynchronous and is synchronised inside. Its route keeps a 10 ns
# bound and no hold check.
set_input_delay -clock CLK 0 [get_ports SPEED]
set_max_delay 10 -ignore_clock_latency -from [get_ports SPEED]
set_false_path -hold -from [get_ports SPEED]

# ---- outputs -----------------------------------------------------------------
# Every output settles within 10 ns of the edge that launches it. BP and BN then
# leave the CDAC 40 ns before the comparator fires, and FB, from the falling
# edge, reaches the gain stage 40 ns before the amplify phase starts.
set rising_outputs [get_ports {TRACK AMP SAMP BP[*] BN[*] IBSEL D[*] DRDY}]
set_output_delay -clock CLK -max 90 $rising_outputs
set_output_delay -clock CLK -min 0  $rising_outputs
set_output_delay -clock CLK -max 40 [get_ports {FB[*]}]
set_output_delay -clock CLK -min 0  [get_ports {FB[*]}]
