* tx_slice
.subckt tx_slice de0 de1 de2 de3 do0 do1 do2 do3 clk1g6 clk3g2 clk clkb en0 en1 en2 en3 en4 en5
+ seg0 seg1 seg2 seg3 seg4 seg5 vdd vss
Xmux_even de0 de1 de2 de3 clk1g6 clk3g2 even vdd vss tx_mux4
Xmux_odd do0 do1 do2 do3 clk1g6 clk3g2 odd vdd vss tx_mux4
Xmux2 even odd clk clkb serial vdd vss tx_mux2
Xdriver serial en0 en1 en2 en3 en4 en5 seg0 seg1 seg2 seg3 seg4 seg5 vdd vss tx_driver
.ends
