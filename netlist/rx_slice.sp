* rx_slice
.subckt rx_slice rx settle clk clkb strobe strobe_sel
+ ve0 ve1 ve2 ve3 ve4 ve5 ve6 vo0 vo1 vo2 vo3 vo4 vo5 vo6 ke0 ke1 ke2 ke3 ke4 ke5 ko0 ko1 ko2 ko3 ko4 ko5
+ qe0 qe1 qe2 qe3 qo0 qo1 qo2 qo3 vdd vss

* front end
Xamp rx settle amp vdd vss rx_amp
Xdac_even ve0 ve1 ve2 ve3 ve4 ve5 ve6 vref_even vdd vss ref_dac
Xdac_odd vo0 vo1 vo2 vo3 vo4 vo5 vo6 vref_odd vdd vss ref_dac

* sampling clocks
Xdeskew_even clk ke0 ke1 ke2 ke3 ke4 ke5 clk_even vdd vss deskew
Xdeskew_odd clkb ko0 ko1 ko2 ko3 ko4 ko5 clk_odd vdd vss deskew

* slicers
Xslicer_even amp vref_even clk_even de deb vdd vss slicer
Xslicer_odd amp vref_odd clk_odd do dob vdd vss slicer

* deserialisers
Xdeser_even de clk_even strobe strobe_sel strobe_odd qe0 qe1 qe2 qe3 vdd vss deser4
* the odd deserialiser takes the even one's strobe on its falling edge
Xdeser_odd do clk_odd strobe_odd vdd strobe_spare qo0 qo1 qo2 qo3 vdd vss deser4
.ends
