* deskew
.subckt deskew in c0 c1 c2 c3 c4 c5 out vdd vss

* binary code buffers
Nc0bp c0_b c0 vdd vdd pmos_lvt l=20n nfin=1
Nc0bn c0_b c0 vss vss nmos_lvt l=20n nfin=1
Nc0tp c0_t c0_b vdd vdd pmos_lvt l=20n nfin=1
Nc0tn c0_t c0_b vss vss nmos_lvt l=20n nfin=1
Nc1bp c1_b c1 vdd vdd pmos_lvt l=20n nfin=1
Nc1bn c1_b c1 vss vss nmos_lvt l=20n nfin=1
Nc1tp c1_t c1_b vdd vdd pmos_lvt l=20n nfin=1
Nc1tn c1_t c1_b vss vss nmos_lvt l=20n nfin=1
Nc2bp c2_b c2 vdd vdd pmos_lvt l=20n nfin=1
Nc2bn c2_b c2 vss vss nmos_lvt l=20n nfin=1
Nc2tp c2_t c2_b vdd vdd pmos_lvt l=20n nfin=1
Nc2tn c2_t c2_b vss vss nmos_lvt l=20n nfin=1

* thermometer decode, unit k on for c5..c3 >= k
* unit1 = c5 | c4 | c3
Nu1p1 unit1_mid1 c5 vdd vdd pmos_lvt l=20n nfin=1
Nu1p2 unit1_mid2 c4 unit1_mid1 vdd pmos_lvt l=20n nfin=1
Nu1p3 unit1_b c3 unit1_mid2 vdd pmos_lvt l=20n nfin=1
Nu1n1 unit1_b c5 vss vss nmos_lvt l=20n nfin=1
Nu1n2 unit1_b c4 vss vss nmos_lvt l=20n nfin=1
Nu1n3 unit1_b c3 vss vss nmos_lvt l=20n nfin=1
* unit2 = c5 | c4
Nu2p1 unit2_mid c5 vdd vdd pmos_lvt l=20n nfin=1
Nu2p2 unit2_b c4 unit2_mid vdd pmos_lvt l=20n nfin=1
Nu2n1 unit2_b c5 vss vss nmos_lvt l=20n nfin=1
Nu2n2 unit2_b c4 vss vss nmos_lvt l=20n nfin=1
* unit3 = c5 | c4 & c3
Nu3p1 unit3_mid c5 vdd vdd pmos_lvt l=20n nfin=1
Nu3p2 unit3_b c4 unit3_mid vdd pmos_lvt l=20n nfin=1
Nu3p3 unit3_b c3 unit3_mid vdd pmos_lvt l=20n nfin=1
Nu3n1 unit3_b c5 vss vss nmos_lvt l=20n nfin=1
Nu3n2 unit3_b c4 unit3_low vss nmos_lvt l=20n nfin=1
Nu3n3 unit3_low c3 vss vss nmos_lvt l=20n nfin=1
* unit4 = c5
Nu4p unit4_b c5 vdd vdd pmos_lvt l=20n nfin=1
Nu4n unit4_b c5 vss vss nmos_lvt l=20n nfin=1
* unit5 = c5 & (c4 | c3)
Nu5p1 unit5_b c5 vdd vdd pmos_lvt l=20n nfin=1
Nu5p2 unit5_b c4 unit5_mid vdd pmos_lvt l=20n nfin=1
Nu5p3 unit5_mid c3 vdd vdd pmos_lvt l=20n nfin=1
Nu5n1 unit5_b c5 unit5_low vss nmos_lvt l=20n nfin=1
Nu5n2 unit5_low c4 vss vss nmos_lvt l=20n nfin=1
Nu5n3 unit5_low c3 vss vss nmos_lvt l=20n nfin=1
* unit6 = c5 & c4
Nu6p1 unit6_b c5 vdd vdd pmos_lvt l=20n nfin=1
Nu6p2 unit6_b c4 vdd vdd pmos_lvt l=20n nfin=1
Nu6n1 unit6_b c5 unit6_low vss nmos_lvt l=20n nfin=1
Nu6n2 unit6_low c4 vss vss nmos_lvt l=20n nfin=1
* unit7 = c5 & c4 & c3
Nu7p1 unit7_b c5 vdd vdd pmos_lvt l=20n nfin=1
Nu7p2 unit7_b c4 vdd vdd pmos_lvt l=20n nfin=1
Nu7p3 unit7_b c3 vdd vdd pmos_lvt l=20n nfin=1
Nu7n1 unit7_b c5 unit7_low1 vss nmos_lvt l=20n nfin=1
Nu7n2 unit7_low1 c4 unit7_low2 vss nmos_lvt l=20n nfin=1
Nu7n3 unit7_low2 c3 vss vss nmos_lvt l=20n nfin=1
* true outputs
Nu1tp unit1 unit1_b vdd vdd pmos_lvt l=20n nfin=1
Nu1tn unit1 unit1_b vss vss nmos_lvt l=20n nfin=1
Nu2tp unit2 unit2_b vdd vdd pmos_lvt l=20n nfin=1
Nu2tn unit2 unit2_b vss vss nmos_lvt l=20n nfin=1
Nu3tp unit3 unit3_b vdd vdd pmos_lvt l=20n nfin=1
Nu3tn unit3 unit3_b vss vss nmos_lvt l=20n nfin=1
Nu4tp unit4 unit4_b vdd vdd pmos_lvt l=20n nfin=1
Nu4tn unit4 unit4_b vss vss nmos_lvt l=20n nfin=1
Nu5tp unit5 unit5_b vdd vdd pmos_lvt l=20n nfin=1
Nu5tn unit5 unit5_b vss vss nmos_lvt l=20n nfin=1
Nu6tp unit6 unit6_b vdd vdd pmos_lvt l=20n nfin=1
Nu6tn unit6 unit6_b vss vss nmos_lvt l=20n nfin=1
Nu7tp unit7 unit7_b vdd vdd pmos_lvt l=20n nfin=1
Nu7tn unit7 unit7_b vss vss nmos_lvt l=20n nfin=1

* delay line
Nline1p line1 in vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins for 1.4 ps a step at ff
Nline1n line1 in vss vss nmos_lvt l=20n nfin=3 ; 3 fins for 1.4 ps a step at ff
Nline2p line2 line1 vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins for 1.4 ps a step at ff
Nline2n line2 line1 vss vss nmos_lvt l=20n nfin=3 ; 3 fins for 1.4 ps a step at ff
Nline3p line3 line2 vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins for 1.4 ps a step at ff
Nline3n line3 line2 vss vss nmos_lvt l=20n nfin=3 ; 3 fins for 1.4 ps a step at ff
Nline4p line4 line3 vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins for 1.4 ps a step at ff
Nline4n line4 line3 vss vss nmos_lvt l=20n nfin=3 ; 3 fins for 1.4 ps a step at ff
Nline5p line5 line4 vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins for 1.4 ps a step at ff
Nline5n line5 line4 vss vss nmos_lvt l=20n nfin=3 ; 3 fins for 1.4 ps a step at ff
Nline6p line6 line5 vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins for 1.4 ps a step at ff
Nline6n line6 line5 vss vss nmos_lvt l=20n nfin=3 ; 3 fins for 1.4 ps a step at ff
Nline7p line7 line6 vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins for 1.4 ps a step at ff
Nline7n line7 line6 vss vss nmos_lvt l=20n nfin=3 ; 3 fins for 1.4 ps a step at ff
Nline8p line8 line7 vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins for 1.4 ps a step at ff
Nline8n line8 line7 vss vss nmos_lvt l=20n nfin=3 ; 3 fins for 1.4 ps a step at ff
Nline9p line9 line8 vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins for 1.4 ps a step at ff
Nline9n line9 line8 vss vss nmos_lvt l=20n nfin=3 ; 3 fins for 1.4 ps a step at ff
Nline10p line10 line9 vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins for 1.4 ps a step at ff
Nline10n line10 line9 vss vss nmos_lvt l=20n nfin=3 ; 3 fins for 1.4 ps a step at ff
Nline11p line11 line10 vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins for 1.4 ps a step at ff
Nline11n line11 line10 vss vss nmos_lvt l=20n nfin=3 ; 3 fins for 1.4 ps a step at ff
Nline12p line12 line11 vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins for 1.4 ps a step at ff
Nline12n line12 line11 vss vss nmos_lvt l=20n nfin=3 ; 3 fins for 1.4 ps a step at ff
Nline13p line13 line12 vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins for 1.4 ps a step at ff
Nline13n line13 line12 vss vss nmos_lvt l=20n nfin=3 ; 3 fins for 1.4 ps a step at ff
Nline14p line14 line13 vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins for 1.4 ps a step at ff
Nline14n line14 line13 vss vss nmos_lvt l=20n nfin=3 ; 3 fins for 1.4 ps a step at ff
Nline15p line15 line14 vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins for 1.4 ps a step at ff
Nline15n line15 line14 vss vss nmos_lvt l=20n nfin=3 ; 3 fins for 1.4 ps a step at ff
Nline16p line16 line15 vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins for 1.4 ps a step at ff
Nline16n line16 line15 vss vss nmos_lvt l=20n nfin=3 ; 3 fins for 1.4 ps a step at ff

* output buffer
Nout1p drive line16 vdd vdd pmos_lvt l=20n nfin=2 ; taper to the output stage
Nout1n drive line16 vss vss nmos_lvt l=20n nfin=2 ; taper to the output stage
Nout2p out drive vdd vdd pmos_lvt l=20n nfin=6 ; 20 fins of slicer and deser4 clock
Nout2n out drive vss vss nmos_lvt l=20n nfin=6 ; 20 fins of slicer and deser4 clock

* thermometer loads, 8 lsb a unit over two taps of opposite edge
* unit1 follows the sharp edge on in and weighs less per fin, so it is one fin larger
Nload1asn line1 unit1 load1a vss nmos_lvt l=20n nfin=5 ; switch for 4 lsb, one fin up
Nload1asp line1 unit1_b load1a vdd pmos_lvt l=20n nfin=5 ; switch for 4 lsb, one fin up
Nload1agn vss load1a vss vss nmos_lvt l=20n nfin=9 ; 4 lsb of gate, one fin up
Nload1agp vdd load1a vdd vdd pmos_lvt l=20n nfin=9 ; 4 lsb of gate, one fin up
Nload1bsn line2 unit1 load1b vss nmos_lvt l=20n nfin=5 ; switch for 4 lsb, one fin up
Nload1bsp line2 unit1_b load1b vdd pmos_lvt l=20n nfin=5 ; switch for 4 lsb, one fin up
Nload1bgn vss load1b vss vss nmos_lvt l=20n nfin=9 ; 4 lsb of gate, one fin up
Nload1bgp vdd load1b vdd vdd pmos_lvt l=20n nfin=9 ; 4 lsb of gate, one fin up
Nload2asn line3 unit2 load2a vss nmos_lvt l=20n nfin=4 ; switch for 4 lsb
Nload2asp line3 unit2_b load2a vdd pmos_lvt l=20n nfin=4 ; switch for 4 lsb
Nload2agn vss load2a vss vss nmos_lvt l=20n nfin=8 ; 4 lsb of gate
Nload2agp vdd load2a vdd vdd pmos_lvt l=20n nfin=8 ; 4 lsb of gate
Nload2bsn line4 unit2 load2b vss nmos_lvt l=20n nfin=4 ; switch for 4 lsb
Nload2bsp line4 unit2_b load2b vdd pmos_lvt l=20n nfin=4 ; switch for 4 lsb
Nload2bgn vss load2b vss vss nmos_lvt l=20n nfin=8 ; 4 lsb of gate
Nload2bgp vdd load2b vdd vdd pmos_lvt l=20n nfin=8 ; 4 lsb of gate
Nload3asn line5 unit3 load3a vss nmos_lvt l=20n nfin=4 ; switch for 4 lsb
Nload3asp line5 unit3_b load3a vdd pmos_lvt l=20n nfin=4 ; switch for 4 lsb
Nload3agn vss load3a vss vss nmos_lvt l=20n nfin=8 ; 4 lsb of gate
Nload3agp vdd load3a vdd vdd pmos_lvt l=20n nfin=8 ; 4 lsb of gate
Nload3bsn line6 unit3 load3b vss nmos_lvt l=20n nfin=4 ; switch for 4 lsb
Nload3bsp line6 unit3_b load3b vdd pmos_lvt l=20n nfin=4 ; switch for 4 lsb
Nload3bgn vss load3b vss vss nmos_lvt l=20n nfin=8 ; 4 lsb of gate
Nload3bgp vdd load3b vdd vdd pmos_lvt l=20n nfin=8 ; 4 lsb of gate
Nload4asn line7 unit4 load4a vss nmos_lvt l=20n nfin=4 ; switch for 4 lsb
Nload4asp line7 unit4_b load4a vdd pmos_lvt l=20n nfin=4 ; switch for 4 lsb
Nload4agn vss load4a vss vss nmos_lvt l=20n nfin=8 ; 4 lsb of gate
Nload4agp vdd load4a vdd vdd pmos_lvt l=20n nfin=8 ; 4 lsb of gate
Nload4bsn line8 unit4 load4b vss nmos_lvt l=20n nfin=4 ; switch for 4 lsb
Nload4bsp line8 unit4_b load4b vdd pmos_lvt l=20n nfin=4 ; switch for 4 lsb
Nload4bgn vss load4b vss vss nmos_lvt l=20n nfin=8 ; 4 lsb of gate
Nload4bgp vdd load4b vdd vdd pmos_lvt l=20n nfin=8 ; 4 lsb of gate
Nload5asn line9 unit5 load5a vss nmos_lvt l=20n nfin=4 ; switch for 4 lsb
Nload5asp line9 unit5_b load5a vdd pmos_lvt l=20n nfin=4 ; switch for 4 lsb
Nload5agn vss load5a vss vss nmos_lvt l=20n nfin=8 ; 4 lsb of gate
Nload5agp vdd load5a vdd vdd pmos_lvt l=20n nfin=8 ; 4 lsb of gate
Nload5bsn line10 unit5 load5b vss nmos_lvt l=20n nfin=4 ; switch for 4 lsb
Nload5bsp line10 unit5_b load5b vdd pmos_lvt l=20n nfin=4 ; switch for 4 lsb
Nload5bgn vss load5b vss vss nmos_lvt l=20n nfin=8 ; 4 lsb of gate
Nload5bgp vdd load5b vdd vdd pmos_lvt l=20n nfin=8 ; 4 lsb of gate
Nload6asn line11 unit6 load6a vss nmos_lvt l=20n nfin=4 ; switch for 4 lsb
Nload6asp line11 unit6_b load6a vdd pmos_lvt l=20n nfin=4 ; switch for 4 lsb
Nload6agn vss load6a vss vss nmos_lvt l=20n nfin=8 ; 4 lsb of gate
Nload6agp vdd load6a vdd vdd pmos_lvt l=20n nfin=8 ; 4 lsb of gate
Nload6bsn line12 unit6 load6b vss nmos_lvt l=20n nfin=4 ; switch for 4 lsb
Nload6bsp line12 unit6_b load6b vdd pmos_lvt l=20n nfin=4 ; switch for 4 lsb
Nload6bgn vss load6b vss vss nmos_lvt l=20n nfin=8 ; 4 lsb of gate
Nload6bgp vdd load6b vdd vdd pmos_lvt l=20n nfin=8 ; 4 lsb of gate
Nload7asn line13 unit7 load7a vss nmos_lvt l=20n nfin=4 ; switch for 4 lsb
Nload7asp line13 unit7_b load7a vdd pmos_lvt l=20n nfin=4 ; switch for 4 lsb
Nload7agn vss load7a vss vss nmos_lvt l=20n nfin=8 ; 4 lsb of gate
Nload7agp vdd load7a vdd vdd pmos_lvt l=20n nfin=8 ; 4 lsb of gate
Nload7bsn line14 unit7 load7b vss nmos_lvt l=20n nfin=4 ; switch for 4 lsb
Nload7bsp line14 unit7_b load7b vdd pmos_lvt l=20n nfin=4 ; switch for 4 lsb
Nload7bgn vss load7b vss vss nmos_lvt l=20n nfin=8 ; 4 lsb of gate
Nload7bgp vdd load7b vdd vdd pmos_lvt l=20n nfin=8 ; 4 lsb of gate

* binary loads on line15 and line16
* a lightly loaded tap takes less delay per fin, so these are trimmed above the unit ratio
Nloadc2asn line15 c2_t loadc2a vss nmos_lvt l=20n nfin=2 ; switch for 2 lsb
Nloadc2asp line15 c2_b loadc2a vdd pmos_lvt l=20n nfin=2 ; switch for 2 lsb
Nloadc2agn vss loadc2a vss vss nmos_lvt l=20n nfin=5 ; 2 lsb of gate
Nloadc2agp vdd loadc2a vdd vdd pmos_lvt l=20n nfin=5 ; 2 lsb of gate
Nloadc2bsn line16 c2_t loadc2b vss nmos_lvt l=20n nfin=2 ; switch for 2 lsb
Nloadc2bsp line16 c2_b loadc2b vdd pmos_lvt l=20n nfin=2 ; switch for 2 lsb
Nloadc2bgn vss loadc2b vss vss nmos_lvt l=20n nfin=5 ; 2 lsb of gate
Nloadc2bgp vdd loadc2b vdd vdd pmos_lvt l=20n nfin=5 ; 2 lsb of gate
Nloadc1asn line15 c1_t loadc1a vss nmos_lvt l=20n nfin=1
Nloadc1asp line15 c1_b loadc1a vdd pmos_lvt l=20n nfin=1
Nloadc1agn vss loadc1a vss vss nmos_lvt l=20n nfin=3 ; 1 lsb of gate
Nloadc1agp vdd loadc1a vdd vdd pmos_lvt l=20n nfin=3 ; 1 lsb of gate
Nloadc1bsn line16 c1_t loadc1b vss nmos_lvt l=20n nfin=1
Nloadc1bsp line16 c1_b loadc1b vdd pmos_lvt l=20n nfin=1
Nloadc1bgn vss loadc1b vss vss nmos_lvt l=20n nfin=3 ; 1 lsb of gate
Nloadc1bgp vdd loadc1b vdd vdd pmos_lvt l=20n nfin=3 ; 1 lsb of gate
Nloadc0sn line15 c0_t loadc0 vss nmos_lvt l=20n nfin=1
Nloadc0sp line15 c0_b loadc0 vdd pmos_lvt l=20n nfin=1
Nloadc0gn vss loadc0 vss vss nmos_lvt l=20n nfin=3 ; 1 lsb of gate
Nloadc0gp vdd loadc0 vdd vdd pmos_lvt l=20n nfin=3 ; 1 lsb of gate

* wire
Cwc0_b c0_b vss {0.15f*cap_scale*wire_scale}
Cwc0_t c0_t vss {0.15f*cap_scale*wire_scale}
Cwc1_b c1_b vss {0.15f*cap_scale*wire_scale}
Cwc1_t c1_t vss {0.15f*cap_scale*wire_scale}
Cwc2_b c2_b vss {0.15f*cap_scale*wire_scale}
Cwc2_t c2_t vss {0.15f*cap_scale*wire_scale}
Cwunit1_mid1 unit1_mid1 vss {0.15f*cap_scale*wire_scale}
Cwunit1_mid2 unit1_mid2 vss {0.15f*cap_scale*wire_scale}
Cwunit2_mid unit2_mid vss {0.15f*cap_scale*wire_scale}
Cwunit3_mid unit3_mid vss {0.15f*cap_scale*wire_scale}
Cwunit3_low unit3_low vss {0.15f*cap_scale*wire_scale}
Cwunit5_mid unit5_mid vss {0.15f*cap_scale*wire_scale}
Cwunit5_low unit5_low vss {0.15f*cap_scale*wire_scale}
Cwunit6_low unit6_low vss {0.15f*cap_scale*wire_scale}
Cwunit7_low1 unit7_low1 vss {0.15f*cap_scale*wire_scale}
Cwunit7_low2 unit7_low2 vss {0.15f*cap_scale*wire_scale}
Cwunit1_b unit1_b vss {0.15f*cap_scale*wire_scale}
Cwunit1 unit1 vss {0.15f*cap_scale*wire_scale}
Cwunit2_b unit2_b vss {0.15f*cap_scale*wire_scale}
Cwunit2 unit2 vss {0.15f*cap_scale*wire_scale}
Cwunit3_b unit3_b vss {0.15f*cap_scale*wire_scale}
Cwunit3 unit3 vss {0.15f*cap_scale*wire_scale}
Cwunit4_b unit4_b vss {0.15f*cap_scale*wire_scale}
Cwunit4 unit4 vss {0.15f*cap_scale*wire_scale}
Cwunit5_b unit5_b vss {0.15f*cap_scale*wire_scale}
Cwunit5 unit5 vss {0.15f*cap_scale*wire_scale}
Cwunit6_b unit6_b vss {0.15f*cap_scale*wire_scale}
Cwunit6 unit6 vss {0.15f*cap_scale*wire_scale}
Cwunit7_b unit7_b vss {0.15f*cap_scale*wire_scale}
Cwunit7 unit7 vss {0.15f*cap_scale*wire_scale}
Cwline1 line1 vss {0.15f*cap_scale*wire_scale}
Cwline2 line2 vss {0.15f*cap_scale*wire_scale}
Cwline3 line3 vss {0.15f*cap_scale*wire_scale}
Cwline4 line4 vss {0.15f*cap_scale*wire_scale}
Cwline5 line5 vss {0.15f*cap_scale*wire_scale}
Cwline6 line6 vss {0.15f*cap_scale*wire_scale}
Cwline7 line7 vss {0.15f*cap_scale*wire_scale}
Cwline8 line8 vss {0.15f*cap_scale*wire_scale}
Cwline9 line9 vss {0.15f*cap_scale*wire_scale}
Cwline10 line10 vss {0.15f*cap_scale*wire_scale}
Cwline11 line11 vss {0.15f*cap_scale*wire_scale}
Cwline12 line12 vss {0.15f*cap_scale*wire_scale}
Cwline13 line13 vss {0.15f*cap_scale*wire_scale}
Cwline14 line14 vss {0.15f*cap_scale*wire_scale}
Cwline15 line15 vss {0.15f*cap_scale*wire_scale}
Cwline16 line16 vss {0.15f*cap_scale*wire_scale}
Cwdrive drive vss {0.15f*cap_scale*wire_scale}
Cwout out vss {0.15f*cap_scale*wire_scale}
* the wire on each load grows with its cells, so the binary weights hold at every corner
Cwload1a load1a vss {4*0.15f*cap_scale*wire_scale}
Cwload1b load1b vss {4*0.15f*cap_scale*wire_scale}
Cwload2a load2a vss {4*0.15f*cap_scale*wire_scale}
Cwload2b load2b vss {4*0.15f*cap_scale*wire_scale}
Cwload3a load3a vss {4*0.15f*cap_scale*wire_scale}
Cwload3b load3b vss {4*0.15f*cap_scale*wire_scale}
Cwload4a load4a vss {4*0.15f*cap_scale*wire_scale}
Cwload4b load4b vss {4*0.15f*cap_scale*wire_scale}
Cwload5a load5a vss {4*0.15f*cap_scale*wire_scale}
Cwload5b load5b vss {4*0.15f*cap_scale*wire_scale}
Cwload6a load6a vss {4*0.15f*cap_scale*wire_scale}
Cwload6b load6b vss {4*0.15f*cap_scale*wire_scale}
Cwload7a load7a vss {4*0.15f*cap_scale*wire_scale}
Cwload7b load7b vss {4*0.15f*cap_scale*wire_scale}
Cwloadc2a loadc2a vss {2*0.15f*cap_scale*wire_scale}
Cwloadc2b loadc2b vss {2*0.15f*cap_scale*wire_scale}
Cwloadc1a loadc1a vss {0.15f*cap_scale*wire_scale}
Cwloadc1b loadc1b vss {0.15f*cap_scale*wire_scale}
Cwloadc0 loadc0 vss {0.15f*cap_scale*wire_scale}
.ends
