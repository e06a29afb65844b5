* deskew
.subckt deskew in c0 c1 c2 c3 c4 c5 out vdd vss

* code complements
Nc0bp c0_b c0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nc0bn c0_b c0 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nc1bp c1_b c1 vdd vdd pmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=4.86e-07 pdej=4.86e-07
Nc1bn c1_b c1 vss vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=4.86e-07 pdej=4.86e-07
Nc2bp c2_b c2 vdd vdd pmos_lvt l=20n nfin=5 asej=7.29e-15 adej=7.29e-15 psej=8.1e-07 pdej=8.1e-07
Nc2bn c2_b c2 vss vss nmos_lvt l=20n nfin=5 asej=7.29e-15 adej=7.29e-15 psej=8.1e-07 pdej=8.1e-07

* thermometer decode, unit k on for c5..c3 >= k
* unit1 = c5 | c4 | c3
Nunit1p1 unit1_p1 c5 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=9.18e-16 psej=1.62e-07 pdej=1.22e-07
Nunit1p2 unit1_p2 c4 unit1_p1 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nunit1p3 unit1_b c3 unit1_p2 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=1.458e-15 psej=1.22e-07 pdej=1.62e-07
Nunit1n1 unit1_b c5 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nunit1n2 unit1_b c4 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nunit1n3 unit1_b c3 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* unit2 = c5 | c4
Nunit2p1 unit2_p c5 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=9.18e-16 psej=1.62e-07 pdej=1.22e-07
Nunit2p2 unit2_b c4 unit2_p vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=1.458e-15 psej=1.22e-07 pdej=1.62e-07
Nunit2n1 unit2_b c5 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nunit2n2 unit2_b c4 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* unit3 = c5 | c4 & c3
Nunit3p1 unit3_p c5 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nunit3p2 unit3_b c4 unit3_p vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nunit3p3 unit3_b c3 unit3_p vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nunit3n1 unit3_b c5 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nunit3n2 unit3_b c4 unit3_n vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=1.458e-15 psej=1.22e-07 pdej=1.62e-07
Nunit3n3 unit3_n c3 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=9.18e-16 psej=1.62e-07 pdej=1.22e-07
* unit4 = c5
Nunit4p unit4_b c5 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nunit4n unit4_b c5 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* unit5 = c5 & (c4 | c3)
Nunit5p1 unit5_b c5 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nunit5p2 unit5_b c4 unit5_p vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=1.458e-15 psej=1.22e-07 pdej=1.62e-07
Nunit5p3 unit5_p c3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=9.18e-16 psej=1.62e-07 pdej=1.22e-07
Nunit5n1 unit5_b c5 unit5_n vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nunit5n2 unit5_n c4 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nunit5n3 unit5_n c3 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
* unit6 = c5 & c4
Nunit6p1 unit6_b c5 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nunit6p2 unit6_b c4 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nunit6n1 unit6_b c5 unit6_n vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=1.458e-15 psej=1.22e-07 pdej=1.62e-07
Nunit6n2 unit6_n c4 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=9.18e-16 psej=1.62e-07 pdej=1.22e-07
* unit7 = c5 & c4 & c3
Nunit7p1 unit7_b c5 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nunit7p2 unit7_b c4 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nunit7p3 unit7_b c3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nunit7n1 unit7_b c5 unit7_n1 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=1.458e-15 psej=1.22e-07 pdej=1.62e-07
Nunit7n2 unit7_n1 c4 unit7_n2 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nunit7n3 unit7_n2 c3 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=9.18e-16 psej=1.62e-07 pdej=1.22e-07
* true outputs, unit4 is c5 itself
Nunit1tp unit1 unit1_b vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nunit1tn unit1 unit1_b vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nunit2tp unit2 unit2_b vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nunit2tn unit2 unit2_b vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nunit3tp unit3 unit3_b vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nunit3tn unit3 unit3_b vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nunit5tp unit5 unit5_b vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nunit5tn unit5 unit5_b vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nunit6tp unit6 unit6_b vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nunit6tn unit6 unit6_b vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nunit7tp unit7 unit7_b vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nunit7tn unit7 unit7_b vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07


* delay line
Nline1p line1 in vdd vdd pmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=4.86e-07 pdej=4.86e-07 ; 3 fins, the load each bit puts on the spine
Nline1n line1 in vss vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=4.86e-07 pdej=4.86e-07
Nline2p line2 line1 vdd vdd pmos_lvt l=20n nfin=9 asej=1.3122e-14 adej=1.3122e-14 psej=1.458e-06 pdej=1.458e-06 ; 9:8 between the 3-fin first stage and the 14:12 taps
Nline2n line2 line1 vss vss nmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline3p line3 line2 vdd vdd pmos_lvt l=20n nfin=14 asej=2.0412e-14 adej=2.0412e-14 psej=2.268e-06 pdej=2.268e-06 ; pmos 14 against nmos 12; with equal fins the loaded taps rise slower than they fall at ss, and the high phase grew by 37 ps over the line at ss_hot with doubled wire loads
Nline3n line3 line2 vss vss nmos_lvt l=20n nfin=12 asej=1.7496e-14 adej=1.7496e-14 psej=1.944e-06 pdej=1.944e-06
Nline4p line4 line3 vdd vdd pmos_lvt l=20n nfin=14 asej=2.0412e-14 adej=2.0412e-14 psej=2.268e-06 pdej=2.268e-06
Nline4n line4 line3 vss vss nmos_lvt l=20n nfin=12 asej=1.7496e-14 adej=1.7496e-14 psej=1.944e-06 pdej=1.944e-06
Nline5p line5 line4 vdd vdd pmos_lvt l=20n nfin=14 asej=2.0412e-14 adej=2.0412e-14 psej=2.268e-06 pdej=2.268e-06
Nline5n line5 line4 vss vss nmos_lvt l=20n nfin=12 asej=1.7496e-14 adej=1.7496e-14 psej=1.944e-06 pdej=1.944e-06
Nline6p line6 line5 vdd vdd pmos_lvt l=20n nfin=14 asej=2.0412e-14 adej=2.0412e-14 psej=2.268e-06 pdej=2.268e-06
Nline6n line6 line5 vss vss nmos_lvt l=20n nfin=12 asej=1.7496e-14 adej=1.7496e-14 psej=1.944e-06 pdej=1.944e-06
Nline7p line7 line6 vdd vdd pmos_lvt l=20n nfin=14 asej=2.0412e-14 adej=2.0412e-14 psej=2.268e-06 pdej=2.268e-06
Nline7n line7 line6 vss vss nmos_lvt l=20n nfin=12 asej=1.7496e-14 adej=1.7496e-14 psej=1.944e-06 pdej=1.944e-06
Nline8p line8 line7 vdd vdd pmos_lvt l=20n nfin=14 asej=2.0412e-14 adej=2.0412e-14 psej=2.268e-06 pdej=2.268e-06
Nline8n line8 line7 vss vss nmos_lvt l=20n nfin=12 asej=1.7496e-14 adej=1.7496e-14 psej=1.944e-06 pdej=1.944e-06
Nline9p line9 line8 vdd vdd pmos_lvt l=20n nfin=14 asej=2.0412e-14 adej=2.0412e-14 psej=2.268e-06 pdej=2.268e-06
Nline9n line9 line8 vss vss nmos_lvt l=20n nfin=12 asej=1.7496e-14 adej=1.7496e-14 psej=1.944e-06 pdej=1.944e-06
Nline10p line10 line9 vdd vdd pmos_lvt l=20n nfin=14 asej=2.0412e-14 adej=2.0412e-14 psej=2.268e-06 pdej=2.268e-06
Nline10n line10 line9 vss vss nmos_lvt l=20n nfin=12 asej=1.7496e-14 adej=1.7496e-14 psej=1.944e-06 pdej=1.944e-06
Nline11p line11 line10 vdd vdd pmos_lvt l=20n nfin=14 asej=2.0412e-14 adej=2.0412e-14 psej=2.268e-06 pdej=2.268e-06
Nline11n line11 line10 vss vss nmos_lvt l=20n nfin=12 asej=1.7496e-14 adej=1.7496e-14 psej=1.944e-06 pdej=1.944e-06
Nline12p line12 line11 vdd vdd pmos_lvt l=20n nfin=14 asej=2.0412e-14 adej=2.0412e-14 psej=2.268e-06 pdej=2.268e-06
Nline12n line12 line11 vss vss nmos_lvt l=20n nfin=12 asej=1.7496e-14 adej=1.7496e-14 psej=1.944e-06 pdej=1.944e-06
Nline13p line13 line12 vdd vdd pmos_lvt l=20n nfin=14 asej=2.0412e-14 adej=2.0412e-14 psej=2.268e-06 pdej=2.268e-06
Nline13n line13 line12 vss vss nmos_lvt l=20n nfin=12 asej=1.7496e-14 adej=1.7496e-14 psej=1.944e-06 pdej=1.944e-06
Nline14p line14 line13 vdd vdd pmos_lvt l=20n nfin=14 asej=2.0412e-14 adej=2.0412e-14 psej=2.268e-06 pdej=2.268e-06
Nline14n line14 line13 vss vss nmos_lvt l=20n nfin=12 asej=1.7496e-14 adej=1.7496e-14 psej=1.944e-06 pdej=1.944e-06
Nline15p line15 line14 vdd vdd pmos_lvt l=20n nfin=14 asej=2.0412e-14 adej=2.0412e-14 psej=2.268e-06 pdej=2.268e-06
Nline15n line15 line14 vss vss nmos_lvt l=20n nfin=12 asej=1.7496e-14 adej=1.7496e-14 psej=1.944e-06 pdej=1.944e-06

* output driver
Noutp out line15 vdd vdd pmos_lvt l=20n nfin=12 asej=1.7496e-14 adej=1.7496e-14 psej=1.944e-06 pdej=1.944e-06 ; 12 fins into some 60 fins of slicer and deser4 clock gate
Noutn out line15 vss vss nmos_lvt l=20n nfin=12 asej=1.7496e-14 adej=1.7496e-14 psej=1.944e-06 pdej=1.944e-06

* binary loads, a switch and an nmos gate each
* c2 and c1 sit half on line2 and half on line3, whose edges run opposite, so they delay both clock
* edges alike; they change with every code, so they sit ahead of the units, where an edge arrives at
* the same time whatever the code
Nc2asn line2 c2 c2a_load vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=4.86e-07 pdej=4.86e-07
Nc2asp line2 c2_b c2a_load vdd pmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=4.86e-07 pdej=4.86e-07
Nc2ag vss c2a_load vss vss nmos_lvt l=20n nfin=29 asej=4.2282e-14 adej=4.2282e-14 psej=4.698e-06 pdej=4.698e-06 ; 2 lsb; line2's driver is smaller, so the same weight takes less gate
Nc2bsn line3 c2 c2b_load vss nmos_lvt l=20n nfin=5 asej=7.29e-15 adej=7.29e-15 psej=8.1e-07 pdej=8.1e-07
Nc2bsp line3 c2_b c2b_load vdd pmos_lvt l=20n nfin=5 asej=7.29e-15 adej=7.29e-15 psej=8.1e-07 pdej=8.1e-07
Nc2bg vss c2b_load vss vss nmos_lvt l=20n nfin=44 asej=6.4152e-14 adej=6.4152e-14 psej=7.128e-06 pdej=7.128e-06 ; 2 lsb
Nc1asn line2 c1 c1a_load vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07
Nc1asp line2 c1_b c1a_load vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07
Nc1ag vss c1a_load vss vss nmos_lvt l=20n nfin=15 asej=2.187e-14 adej=2.187e-14 psej=2.43e-06 pdej=2.43e-06 ; 1 lsb
Nc1bsn line3 c1 c1b_load vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=4.86e-07 pdej=4.86e-07
Nc1bsp line3 c1_b c1b_load vdd pmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=4.86e-07 pdej=4.86e-07
Nc1bg vss c1b_load vss vss nmos_lvt l=20n nfin=22 asej=3.2076e-14 adej=3.2076e-14 psej=3.564e-06 pdej=3.564e-06 ; 1 lsb
Nc0sn line2 c0 c0_load vss nmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07
Nc0sp line2 c0_b c0_load vdd pmos_lvt l=20n nfin=2 asej=2.916e-15 adej=2.916e-15 psej=3.24e-07 pdej=3.24e-07
Nc0g vss c0_load vss vss nmos_lvt l=20n nfin=15 asej=2.187e-14 adej=2.187e-14 psej=2.43e-06 pdej=2.43e-06 ; 1 lsb

* unit loads, 8 lsb a unit as two halves on adjacent taps of opposite edges
* the units run backwards along the line, unit7 first, so that where a unit switches every unit ahead
* of it is off and an edge reaches its taps at the same time at each step of c5..c3
Nunit7asn line3 unit7 unit7a_load vss nmos_lvt l=20n nfin=9 asej=1.3122e-14 adej=1.3122e-14 psej=1.458e-06 pdej=1.458e-06
Nunit7asp line3 unit7_b unit7a_load vdd pmos_lvt l=20n nfin=9 asej=1.3122e-14 adej=1.3122e-14 psej=1.458e-06 pdej=1.458e-06
Nunit7ag vss unit7a_load vss vss nmos_lvt l=20n nfin=95 asej=1.3851e-13 adej=1.3851e-13 psej=1.539e-05 pdej=1.539e-05 ; 4 lsb
Nunit7bsn line4 unit7 unit7b_load vss nmos_lvt l=20n nfin=9 asej=1.3122e-14 adej=1.3122e-14 psej=1.458e-06 pdej=1.458e-06
Nunit7bsp line4 unit7_b unit7b_load vdd pmos_lvt l=20n nfin=9 asej=1.3122e-14 adej=1.3122e-14 psej=1.458e-06 pdej=1.458e-06
Nunit7bg vss unit7b_load vss vss nmos_lvt l=20n nfin=95 asej=1.3851e-13 adej=1.3851e-13 psej=1.539e-05 pdej=1.539e-05
Nunit6asn line5 unit6 unit6a_load vss nmos_lvt l=20n nfin=9 asej=1.3122e-14 adej=1.3122e-14 psej=1.458e-06 pdej=1.458e-06
Nunit6asp line5 unit6_b unit6a_load vdd pmos_lvt l=20n nfin=9 asej=1.3122e-14 adej=1.3122e-14 psej=1.458e-06 pdej=1.458e-06
Nunit6ag vss unit6a_load vss vss nmos_lvt l=20n nfin=95 asej=1.3851e-13 adej=1.3851e-13 psej=1.539e-05 pdej=1.539e-05
Nunit6bsn line6 unit6 unit6b_load vss nmos_lvt l=20n nfin=9 asej=1.3122e-14 adej=1.3122e-14 psej=1.458e-06 pdej=1.458e-06
Nunit6bsp line6 unit6_b unit6b_load vdd pmos_lvt l=20n nfin=9 asej=1.3122e-14 adej=1.3122e-14 psej=1.458e-06 pdej=1.458e-06
Nunit6bg vss unit6b_load vss vss nmos_lvt l=20n nfin=95 asej=1.3851e-13 adej=1.3851e-13 psej=1.539e-05 pdej=1.539e-05
Nunit5asn line7 unit5 unit5a_load vss nmos_lvt l=20n nfin=9 asej=1.3122e-14 adej=1.3122e-14 psej=1.458e-06 pdej=1.458e-06
Nunit5asp line7 unit5_b unit5a_load vdd pmos_lvt l=20n nfin=9 asej=1.3122e-14 adej=1.3122e-14 psej=1.458e-06 pdej=1.458e-06
Nunit5ag vss unit5a_load vss vss nmos_lvt l=20n nfin=95 asej=1.3851e-13 adej=1.3851e-13 psej=1.539e-05 pdej=1.539e-05
Nunit5bsn line8 unit5 unit5b_load vss nmos_lvt l=20n nfin=9 asej=1.3122e-14 adej=1.3122e-14 psej=1.458e-06 pdej=1.458e-06
Nunit5bsp line8 unit5_b unit5b_load vdd pmos_lvt l=20n nfin=9 asej=1.3122e-14 adej=1.3122e-14 psej=1.458e-06 pdej=1.458e-06
Nunit5bg vss unit5b_load vss vss nmos_lvt l=20n nfin=95 asej=1.3851e-13 adej=1.3851e-13 psej=1.539e-05 pdej=1.539e-05
Nunit4asn line9 c5 unit4a_load vss nmos_lvt l=20n nfin=9 asej=1.3122e-14 adej=1.3122e-14 psej=1.458e-06 pdej=1.458e-06
Nunit4asp line9 unit4_b unit4a_load vdd pmos_lvt l=20n nfin=9 asej=1.3122e-14 adej=1.3122e-14 psej=1.458e-06 pdej=1.458e-06
Nunit4ag vss unit4a_load vss vss nmos_lvt l=20n nfin=95 asej=1.3851e-13 adej=1.3851e-13 psej=1.539e-05 pdej=1.539e-05
Nunit4bsn line10 c5 unit4b_load vss nmos_lvt l=20n nfin=9 asej=1.3122e-14 adej=1.3122e-14 psej=1.458e-06 pdej=1.458e-06
Nunit4bsp line10 unit4_b unit4b_load vdd pmos_lvt l=20n nfin=9 asej=1.3122e-14 adej=1.3122e-14 psej=1.458e-06 pdej=1.458e-06
Nunit4bg vss unit4b_load vss vss nmos_lvt l=20n nfin=95 asej=1.3851e-13 adej=1.3851e-13 psej=1.539e-05 pdej=1.539e-05
Nunit3asn line11 unit3 unit3a_load vss nmos_lvt l=20n nfin=9 asej=1.3122e-14 adej=1.3122e-14 psej=1.458e-06 pdej=1.458e-06
Nunit3asp line11 unit3_b unit3a_load vdd pmos_lvt l=20n nfin=9 asej=1.3122e-14 adej=1.3122e-14 psej=1.458e-06 pdej=1.458e-06
Nunit3ag vss unit3a_load vss vss nmos_lvt l=20n nfin=95 asej=1.3851e-13 adej=1.3851e-13 psej=1.539e-05 pdej=1.539e-05
Nunit3bsn line12 unit3 unit3b_load vss nmos_lvt l=20n nfin=9 asej=1.3122e-14 adej=1.3122e-14 psej=1.458e-06 pdej=1.458e-06
Nunit3bsp line12 unit3_b unit3b_load vdd pmos_lvt l=20n nfin=9 asej=1.3122e-14 adej=1.3122e-14 psej=1.458e-06 pdej=1.458e-06
Nunit3bg vss unit3b_load vss vss nmos_lvt l=20n nfin=95 asej=1.3851e-13 adej=1.3851e-13 psej=1.539e-05 pdej=1.539e-05
Nunit2asn line12 unit2 unit2a_load vss nmos_lvt l=20n nfin=9 asej=1.3122e-14 adej=1.3122e-14 psej=1.458e-06 pdej=1.458e-06
Nunit2asp line12 unit2_b unit2a_load vdd pmos_lvt l=20n nfin=9 asej=1.3122e-14 adej=1.3122e-14 psej=1.458e-06 pdej=1.458e-06
Nunit2ag vss unit2a_load vss vss nmos_lvt l=20n nfin=95 asej=1.3851e-13 adej=1.3851e-13 psej=1.539e-05 pdej=1.539e-05
Nunit2bsn line13 unit2 unit2b_load vss nmos_lvt l=20n nfin=9 asej=1.3122e-14 adej=1.3122e-14 psej=1.458e-06 pdej=1.458e-06
Nunit2bsp line13 unit2_b unit2b_load vdd pmos_lvt l=20n nfin=9 asej=1.3122e-14 adej=1.3122e-14 psej=1.458e-06 pdej=1.458e-06
Nunit2bg vss unit2b_load vss vss nmos_lvt l=20n nfin=95 asej=1.3851e-13 adej=1.3851e-13 psej=1.539e-05 pdej=1.539e-05
Nunit1asn line14 unit1 unit1a_load vss nmos_lvt l=20n nfin=10 asej=1.458e-14 adej=1.458e-14 psej=1.62e-06 pdej=1.62e-06
Nunit1asp line14 unit1_b unit1a_load vdd pmos_lvt l=20n nfin=10 asej=1.458e-14 adej=1.458e-14 psej=1.62e-06 pdej=1.62e-06
Nunit1ag vss unit1a_load vss vss nmos_lvt l=20n nfin=110 asej=1.6038e-13 adej=1.6038e-13 psej=1.782e-05 pdej=1.782e-05 ; unit1 is alone on its taps and line15 drives only the output stage, so it takes more switch and gate for the same weight
Nunit1bsn line15 unit1 unit1b_load vss nmos_lvt l=20n nfin=10 asej=1.458e-14 adej=1.458e-14 psej=1.62e-06 pdej=1.62e-06
Nunit1bsp line15 unit1_b unit1b_load vdd pmos_lvt l=20n nfin=10 asej=1.458e-14 adej=1.458e-14 psej=1.62e-06 pdej=1.62e-06
Nunit1bg vss unit1b_load vss vss nmos_lvt l=20n nfin=110 asej=1.6038e-13 adej=1.6038e-13 psej=1.782e-05 pdej=1.782e-05

* wire, on each load growing with its cells so the weights hold at every corner
Cwc0_b c0_b vss {0.15f*cap_scale*wire_scale}
Cwc1_b c1_b vss {0.15f*cap_scale*wire_scale}
Cwc2_b c2_b vss {0.15f*cap_scale*wire_scale}
Cwunit1_p1 unit1_p1 vss {0.15f*cap_scale*wire_scale}
Cwunit1_p2 unit1_p2 vss {0.15f*cap_scale*wire_scale}
Cwunit2_p unit2_p vss {0.15f*cap_scale*wire_scale}
Cwunit3_p unit3_p vss {0.15f*cap_scale*wire_scale}
Cwunit3_n unit3_n vss {0.15f*cap_scale*wire_scale}
Cwunit5_p unit5_p vss {0.15f*cap_scale*wire_scale}
Cwunit5_n unit5_n vss {0.15f*cap_scale*wire_scale}
Cwunit6_n unit6_n vss {0.15f*cap_scale*wire_scale}
Cwunit7_n1 unit7_n1 vss {0.15f*cap_scale*wire_scale}
Cwunit7_n2 unit7_n2 vss {0.15f*cap_scale*wire_scale}
Cwunit1_b unit1_b vss {0.15f*cap_scale*wire_scale}
Cwunit1 unit1 vss {0.15f*cap_scale*wire_scale}
Cwunit2_b unit2_b vss {0.15f*cap_scale*wire_scale}
Cwunit2 unit2 vss {0.15f*cap_scale*wire_scale}
Cwunit3_b unit3_b vss {0.15f*cap_scale*wire_scale}
Cwunit3 unit3 vss {0.15f*cap_scale*wire_scale}
Cwunit4_b unit4_b vss {0.15f*cap_scale*wire_scale}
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
Cwout out vss {0.15f*cap_scale*wire_scale}
Cwc2a_load c2a_load vss {2*0.15f*cap_scale*wire_scale}
Cwc2b_load c2b_load vss {2*0.15f*cap_scale*wire_scale}
Cwc1a_load c1a_load vss {0.15f*cap_scale*wire_scale}
Cwc1b_load c1b_load vss {0.15f*cap_scale*wire_scale}
Cwc0_load c0_load vss {0.15f*cap_scale*wire_scale}
Cwunit7a_load unit7a_load vss {4*0.15f*cap_scale*wire_scale}
Cwunit7b_load unit7b_load vss {4*0.15f*cap_scale*wire_scale}
Cwunit6a_load unit6a_load vss {4*0.15f*cap_scale*wire_scale}
Cwunit6b_load unit6b_load vss {4*0.15f*cap_scale*wire_scale}
Cwunit5a_load unit5a_load vss {4*0.15f*cap_scale*wire_scale}
Cwunit5b_load unit5b_load vss {4*0.15f*cap_scale*wire_scale}
Cwunit4a_load unit4a_load vss {4*0.15f*cap_scale*wire_scale}
Cwunit4b_load unit4b_load vss {4*0.15f*cap_scale*wire_scale}
Cwunit3a_load unit3a_load vss {4*0.15f*cap_scale*wire_scale}
Cwunit3b_load unit3b_load vss {4*0.15f*cap_scale*wire_scale}
Cwunit2a_load unit2a_load vss {4*0.15f*cap_scale*wire_scale}
Cwunit2b_load unit2b_load vss {4*0.15f*cap_scale*wire_scale}
Cwunit1a_load unit1a_load vss {4*0.15f*cap_scale*wire_scale}
Cwunit1b_load unit1b_load vss {4*0.15f*cap_scale*wire_scale}
.ends
