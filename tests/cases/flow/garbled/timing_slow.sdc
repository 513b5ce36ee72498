create_clock -name CLK200 -period 5.0000 [get_ports {clk200}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
