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
# to FLASH within 10 % of its rail at the logic's pins, for every change after
# a swing through half the supply, from frame 0 on. Measured by path_cosim
# (analog blocks on transistors, extracted gain stage, the logic in Icarus) in
# the .ci/run of c736281 (doc/failures.md, entry 39):
#   tt        4.67 ns earliest, 5.77 ns latest
#   ss_cold   5.03 ns earliest, 6.37 ns latest
#   ss_hot    5.98 ns earliest, 8.22 ns latest
#   ff_cold   3.85 ns earliest, 4.84 ns latest
#   ff_hot    4.09 ns earliest, 5.80 ns latest
# The bounds hold these with about 0.8 ns below and 1.8 ns above; the row
# sdc_input_delay_margin checks every corner's arrivals against them in each
# sign-off run. The exponent latch takes FLASH on the falling edge.
set_input_delay -clock CLK -max 10.0 [get_ports {FLASH[*]}]
set_input_delay -clock CLK -min 3.0 [get_ports {FLASH[*]}]

# ---- SAR comparator ----------------------------------------------------------
# SCLK fires the comparator at the falling CLK edge, and the SAR register takes
# CMP on the next rising edge. Rising CLK edge to CMP within 10 % of its rail,
# counted as for FLASH, in the same runs:
#   tt        56.18 ns earliest, 64.78 ns latest
#   ss_cold   56.24 ns earliest, 65.73 ns latest
#   ss_hot    58.59 ns earliest, 71.92 ns latest
#   ff_cold   54.69 ns earliest, 62.24 ns latest
#   ff_hot    56.93 ns earliest, 65.77 ns latest
# A residue near zero regenerates slowly, so the latest bound keeps 8 ns over
# the worst measured and still leaves 20 ns to the capturing edge.
set_input_delay -clock CLK -max 80.0 [get_ports CMP]
set_input_delay -clock CLK -min 52.0 [get_ports CMP]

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
