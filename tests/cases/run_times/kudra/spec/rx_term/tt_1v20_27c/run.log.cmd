cd spec/rx_term/tt_1v20_27c && ngspice -b run.sp
