create_clock -name clk -period 62.5 [get_ports clk]
