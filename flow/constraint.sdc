# the logic's clocks and ports for the stock flow
current_design euclase_logic

# the reference; the TDC word is captured on its falling edge
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]

# the fastest divided clock: the top band at ff, 1575 MHz, over N = 8
create_clock -name div_clk -period 5.08 [get_ports div_clk]

# the two meet only through synchronisers
set_clock_groups -asynchronous -group ref_clk -group div_clk

# 5 % on every cell and net delay, late and early
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# the register bus is synchronous to the reference; the TDC word settles within 3 ns of
# the reference's rise, well before the falling edge that captures it
set_input_delay 4.0 -clock ref_clk [get_ports {reg_addr* reg_wdata* reg_we}]
set_input_delay -max 3.0 -clock ref_clk [get_ports {tdc_sign tdc_q*}]
set_input_delay -min 0.5 -clock ref_clk [get_ports {tdc_sign tdc_q*}]
set_input_delay 0.0 -clock ref_clk [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# codes and status leave on the reference's rise; the ring and bus read them a cycle later
set_output_delay 4.0 -clock ref_clk [all_outputs]
