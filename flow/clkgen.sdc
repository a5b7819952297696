# 6.4 MHz bench clock (ns and pF, the kit's Liberty units). ORFS reads clk_period for
# Yosys-ABC's target.
set clk_period 156.25
create_clock -name clk -period $clk_period [get_ports clk]

# rst_n from the chip's reset logic in the same clock domain, its release timed by the flops'
# recovery and removal checks (a release that some flops see a clock late is still legal, see
# RST_CNT in rtl/clkgen.sv). 20% of the period for the path outside the block.
set io_max [expr {0.2 * $clk_period}]
set_input_delay -max $io_max -clock clk [get_ports rst_n]
set_input_delay -min 0 -clock clk [get_ports rst_n]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports rst_n]

# c1 c2 q1 q2 drive the kit buffers ahead of drv_ch, drv_qn and drv_qp, rs the one ahead of
# sreset (sg13g2_buf_1, 2.3 fF at A) over a short wire: 10 fF each. The phases must settle well
# inside a clock (the dead time is two clocks): 20% of the period is left to the buffers and the
# wire. rs gets the same budget.
set_output_delay -max $io_max -clock clk [get_ports {c1 c2 q1 q2 rs}]
set_output_delay -min 0 -clock clk [get_ports {c1 c2 q1 q2 rs}]
set_load 0.010 [get_ports {c1 c2 q1 q2 rs}]
