* lane
.subckt lane de0 de1 de2 de3 do0 do1 do2 do3 clk_in clkb_in settle clk_settle en0 en1 en2 en3 en4 en5 agg_a agg_b
+ strobe_sel ve0 ve1 ve2 ve3 ve4 ve5 ve6 vo0 vo1 vo2 vo3 vo4 vo5 vo6
+ ke0 ke1 ke2 ke3 ke4 ke5 ko0 ko1 ko2 ko3 ko4 ko5
+ qe0 qe1 qe2 qe3 qo0 qo1 qo2 qo3
+ tx_clk tx_clkb tx_clk3g2 tx_clk1g6
+ tx_clk_near tx_clkb_near tx_clk3g2_near tx_clk1g6_near
+ rx_clk rx_clkb rx_strobe rx_clk_near rx_clkb_near rx_strobe_near rx_clk800
+ vdd_tx vdd_rx vdd_ctx vdd_crx vss
Xtx de0 de1 de2 de3 do0 do1 do2 do3 tx_clk1g6 tx_clk3g2 tx_clk tx_clkb en0 en1 en2 en3 en4 en5
+ seg0 seg1 seg2 seg3 seg4 seg5 vdd_tx vss tx_slice
Xplate seg0 seg1 seg2 seg3 seg4 seg5 rx agg_a agg_b vss plate_pair
Xrx rx settle rx_clk rx_clkb rx_strobe strobe_sel
+ ve0 ve1 ve2 ve3 ve4 ve5 ve6 vo0 vo1 vo2 vo3 vo4 vo5 vo6 ke0 ke1 ke2 ke3 ke4 ke5 ko0 ko1 ko2 ko3 ko4 ko5
+ qe0 qe1 qe2 qe3 qo0 qo1 qo2 qo3 vdd_rx vss rx_slice
Xclock clk_in clkb_in clk_settle tx_clk tx_clkb tx_clk3g2 tx_clk1g6
+ tx_clk_near tx_clkb_near tx_clk3g2_near tx_clk1g6_near
+ rx_clk rx_clkb rx_strobe rx_clk_near rx_clkb_near rx_strobe_near rx_clk800 vdd_ctx vdd_crx vss clk_group
.ends
