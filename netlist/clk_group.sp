* clk_group
.subckt clk_group clk_in clkb_in settle
+ tx_clk tx_clkb tx_clk3g2 tx_clk1g6 tx_clk_near tx_clkb_near tx_clk3g2_near tx_clk1g6_near
+ rx_clk rx_clkb rx_strobe rx_clk_near rx_clkb_near rx_strobe_near rx_clk800
+ vdd_ctx vdd_crx vss

* transmit clocks and dividers at the clock site
Xtx_buf clk_in tx_clk_site vdd_ctx vss clk_buf
Xtx_bufb clkb_in tx_clkb_site vdd_ctx vss clk_buf
Xtx_div3g2 tx_clk_site tx_clkb_site tx_c3 tx_c3b vdd_ctx vss clk_div2
Xtx_div1g6 tx_c3 tx_c3b tx_c1 tx_c1b vdd_ctx vss clk_div2

* transmit spine, 4 sites of 80 um between stages
* tx_clk and tx_clkb take a root buffer behind the dividers' tap as the divided clocks do behind their
* dividers, since the spine driven from the site buffers moved tx_mux2's capture 22 ps earlier and it
* failed at ss_hot
Xspine_tx_clk_root tx_clk_site tx_clk_root vdd_ctx vss clk_buf
Xspine_tx_clkb_root tx_clkb_site tx_clkb_root vdd_ctx vss clk_buf
Xspine_tx_clk3g2_root tx_c3 tx_clk3g2_root vdd_ctx vss clk_buf
Xspine_tx_clk1g6_root tx_c1 tx_clk1g6_root vdd_ctx vss clk_buf

Rspine_tx_clk_1 tx_clk_root tx_clk_near {128*res_scale}
Cspine_tx_clk_1a tx_clk_root vss {32f*cap_scale*wire_scale}
Cspine_tx_clk_1b tx_clk_near vss {32f*cap_scale*wire_scale}
Xspine_tx_clk_rep tx_clk_near tx_clk_rep vdd_ctx vss clk_buf
Rspine_tx_clk_2 tx_clk_rep tx_clk {128*res_scale}
Cspine_tx_clk_2a tx_clk_rep vss {32f*cap_scale*wire_scale}
Cspine_tx_clk_2b tx_clk vss {32f*cap_scale*wire_scale}

Rspine_tx_clkb_1 tx_clkb_root tx_clkb_near {128*res_scale}
Cspine_tx_clkb_1a tx_clkb_root vss {32f*cap_scale*wire_scale}
Cspine_tx_clkb_1b tx_clkb_near vss {32f*cap_scale*wire_scale}
Xspine_tx_clkb_rep tx_clkb_near tx_clkb_rep vdd_ctx vss clk_buf
Rspine_tx_clkb_2 tx_clkb_rep tx_clkb {128*res_scale}
Cspine_tx_clkb_2a tx_clkb_rep vss {32f*cap_scale*wire_scale}
Cspine_tx_clkb_2b tx_clkb vss {32f*cap_scale*wire_scale}

Rspine_tx_clk3g2_1 tx_clk3g2_root tx_clk3g2_near {128*res_scale}
Cspine_tx_clk3g2_1a tx_clk3g2_root vss {32f*cap_scale*wire_scale}
Cspine_tx_clk3g2_1b tx_clk3g2_near vss {32f*cap_scale*wire_scale}
Xspine_tx_clk3g2_rep tx_clk3g2_near tx_clk3g2_rep vdd_ctx vss clk_buf
Rspine_tx_clk3g2_2 tx_clk3g2_rep tx_clk3g2 {128*res_scale}
Cspine_tx_clk3g2_2a tx_clk3g2_rep vss {32f*cap_scale*wire_scale}
Cspine_tx_clk3g2_2b tx_clk3g2 vss {32f*cap_scale*wire_scale}

Rspine_tx_clk1g6_1 tx_clk1g6_root tx_clk1g6_near {128*res_scale}
Cspine_tx_clk1g6_1a tx_clk1g6_root vss {32f*cap_scale*wire_scale}
Cspine_tx_clk1g6_1b tx_clk1g6_near vss {32f*cap_scale*wire_scale}
Xspine_tx_clk1g6_rep tx_clk1g6_near tx_clk1g6_rep vdd_ctx vss clk_buf
Rspine_tx_clk1g6_2 tx_clk1g6_rep tx_clk1g6 {128*res_scale}
Cspine_tx_clk1g6_2a tx_clk1g6_rep vss {32f*cap_scale*wire_scale}
Cspine_tx_clk1g6_2b tx_clk1g6 vss {32f*cap_scale*wire_scale}

* forwarded clock, a replica of the data transmitter with all six segments on
Xfwd_mux vdd_ctx vss tx_clk_site tx_clkb_site fwd vdd_ctx vss tx_mux2
Xfwd_driver fwd vdd_ctx vdd_ctx vdd_ctx vdd_ctx vdd_ctx vdd_ctx fwd_seg0 fwd_seg1 fwd_seg2 fwd_seg3 fwd_seg4 fwd_seg5
+ vdd_ctx vss tx_driver
Xfwd_plate fwd_seg0 fwd_seg1 fwd_seg2 fwd_seg3 fwd_seg4 fwd_seg5 fwd_rx vss vss vss plate_pair

* forwarded clock receiver
Xclk_rx fwd_rx settle rclk rclkb vdd_crx vss clk_rx

* receive spine, 4 sites of 80 um between stages
Xspine_root rclk spine_clk vdd_crx vss clk_buf
Rspine_clk1 spine_clk rx_clk_near {128*res_scale}
Cspine_clk1a spine_clk vss {32f*cap_scale*wire_scale}
Cspine_clk1b rx_clk_near vss {32f*cap_scale*wire_scale}
Xspine_rep rx_clk_near spine_clk2 vdd_crx vss clk_buf
Rspine_clk2 spine_clk2 rx_clk {128*res_scale}
Cspine_clk2a spine_clk2 vss {32f*cap_scale*wire_scale}
Cspine_clk2b rx_clk vss {32f*cap_scale*wire_scale}

Xspine_rootb rclkb spine_clkb vdd_crx vss clk_buf
Rspine_clkb1 spine_clkb rx_clkb_near {128*res_scale}
Cspine_clkb1a spine_clkb vss {32f*cap_scale*wire_scale}
Cspine_clkb1b rx_clkb_near vss {32f*cap_scale*wire_scale}
Xspine_repb rx_clkb_near spine_clkb2 vdd_crx vss clk_buf
Rspine_clkb2 spine_clkb2 rx_clkb {128*res_scale}
Cspine_clkb2a spine_clkb2 vss {32f*cap_scale*wire_scale}
Cspine_clkb2b rx_clkb vss {32f*cap_scale*wire_scale}

* receive dividers
Xrx_div3g2 rclk rclkb rx_c3 rx_c3b vdd_crx vss clk_div2
Xrx_div1g6 rx_c3 rx_c3b rx_c1 rx_c1b vdd_crx vss clk_div2
Xrx_div800 rx_c1 rx_c1b rx_c8 rx_c8b vdd_crx vss clk_div2
Xrx_buf800 rx_c8 rx_clk800 vdd_crx vss clk_buf

* strobe spine
Xstrobe_root rx_c1 spine_strobe vdd_crx vss clk_buf
Rspine_strobe1 spine_strobe rx_strobe_near {128*res_scale}
Cspine_strobe1a spine_strobe vss {32f*cap_scale*wire_scale}
Cspine_strobe1b rx_strobe_near vss {32f*cap_scale*wire_scale}
Xstrobe_rep rx_strobe_near spine_strobe2 vdd_crx vss clk_buf
Rspine_strobe2 spine_strobe2 rx_strobe {128*res_scale}
Cspine_strobe2a spine_strobe2 vss {32f*cap_scale*wire_scale}
Cspine_strobe2b rx_strobe vss {32f*cap_scale*wire_scale}
.ends
