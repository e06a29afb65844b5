* deskew
.subckt deskew in c0 c1 c2 c3 c4 c5 out vdd vss

* code complements
Nc0bp c0_b c0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nc0bn c0_b c0 vss vss nmos_lvt l=20n nfin=1 asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nc1bp c1_b c1 vdd vdd pmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=4.86e-07 pdej=4.86e-07 ; fins follow the switches they drive
Nc1bn c1_b c1 vss vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=4.86e-07 pdej=4.86e-07
Nc2bp c2_b c2 vdd vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nc2bn c2_b c2 vss vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07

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
Nline2p line2 line1 vdd vdd pmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06 ; 8 fins with loads to match; at 6 the first pulse after start-up died at ss_hot with doubled wire loads
Nline2n line2 line1 vss vss nmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline3p line3 line2 vdd vdd pmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline3n line3 line2 vss vss nmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline4p line4 line3 vdd vdd pmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline4n line4 line3 vss vss nmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline5p line5 line4 vdd vdd pmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline5n line5 line4 vss vss nmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline6p line6 line5 vdd vdd pmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline6n line6 line5 vss vss nmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline7p line7 line6 vdd vdd pmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline7n line7 line6 vss vss nmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline8p line8 line7 vdd vdd pmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline8n line8 line7 vss vss nmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline9p line9 line8 vdd vdd pmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline9n line9 line8 vss vss nmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline10p line10 line9 vdd vdd pmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline10n line10 line9 vss vss nmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline11p line11 line10 vdd vdd pmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline11n line11 line10 vss vss nmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline12p line12 line11 vdd vdd pmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline12n line12 line11 vss vss nmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline13p line13 line12 vdd vdd pmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline13n line13 line12 vss vss nmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline14p line14 line13 vdd vdd pmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline14n line14 line13 vss vss nmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline15p line15 line14 vdd vdd pmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline15n line15 line14 vss vss nmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline16p line16 line15 vdd vdd pmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline16n line16 line15 vss vss nmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline17p line17 line16 vdd vdd pmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline17n line17 line16 vss vss nmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline18p line18 line17 vdd vdd pmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline18n line18 line17 vss vss nmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline19p line19 line18 vdd vdd pmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline19n line19 line18 vss vss nmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline20p line20 line19 vdd vdd pmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline20n line20 line19 vss vss nmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline21p line21 line20 vdd vdd pmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline21n line21 line20 vss vss nmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline22p line22 line21 vdd vdd pmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline22n line22 line21 vss vss nmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline23p line23 line22 vdd vdd pmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline23n line23 line22 vss vss nmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline24p line24 line23 vdd vdd pmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline24n line24 line23 vss vss nmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline25p line25 line24 vdd vdd pmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline25n line25 line24 vss vss nmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline26p line26 line25 vdd vdd pmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline26n line26 line25 vss vss nmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline27p line27 line26 vdd vdd pmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline27n line27 line26 vss vss nmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline28p line28 line27 vdd vdd pmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline28n line28 line27 vss vss nmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline29p line29 line28 vdd vdd pmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline29n line29 line28 vss vss nmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline30p line30 line29 vdd vdd pmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline30n line30 line29 vss vss nmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline31p line31 line30 vdd vdd pmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06
Nline31n line31 line30 vss vss nmos_lvt l=20n nfin=8 asej=1.1664e-14 adej=1.1664e-14 psej=1.296e-06 pdej=1.296e-06

* output driver
Noutp out line31 vdd vdd pmos_lvt l=20n nfin=12 asej=1.7496e-14 adej=1.7496e-14 psej=1.944e-06 pdej=1.944e-06 ; 12 fins into some 60 fins of slicer and deser4 clock gate
Noutn out line31 vss vss nmos_lvt l=20n nfin=12 asej=1.7496e-14 adej=1.7496e-14 psej=1.944e-06 pdej=1.944e-06

* binary loads, a switch and an nmos gate each
* c2 and c1 sit half on line2 and half on line3, whose edges run opposite, so they delay both clock
* edges alike; on one tap they moved the duty cycle, and the line's memory at ss turned that into delay
Nc2asn line2 c2 c2a_load vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nc2asp line2 c2_b c2a_load vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nc2ag vss c2a_load vss vss nmos_lvt l=20n nfin=18 asej=2.6244e-14 adej=2.6244e-14 psej=2.916e-06 pdej=2.916e-06 ; 2 lsb
Nc2bsn line3 c2 c2b_load vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nc2bsp line3 c2_b c2b_load vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nc2bg vss c2b_load vss vss nmos_lvt l=20n nfin=18 asej=2.6244e-14 adej=2.6244e-14 psej=2.916e-06 pdej=2.916e-06
Nc1asn line2 c1 c1a_load vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=4.86e-07 pdej=4.86e-07
Nc1asp line2 c1_b c1a_load vdd pmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=4.86e-07 pdej=4.86e-07
Nc1ag vss c1a_load vss vss nmos_lvt l=20n nfin=9 asej=1.3122e-14 adej=1.3122e-14 psej=1.458e-06 pdej=1.458e-06 ; 1 lsb
Nc1bsn line3 c1 c1b_load vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=4.86e-07 pdej=4.86e-07
Nc1bsp line3 c1_b c1b_load vdd pmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=4.86e-07 pdej=4.86e-07
Nc1bg vss c1b_load vss vss nmos_lvt l=20n nfin=9 asej=1.3122e-14 adej=1.3122e-14 psej=1.458e-06 pdej=1.458e-06
Nc0sn line2 c0 c0_load vss nmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=4.86e-07 pdej=4.86e-07
Nc0sp line2 c0_b c0_load vdd pmos_lvt l=20n nfin=3 asej=4.374e-15 adej=4.374e-15 psej=4.86e-07 pdej=4.86e-07
Nc0g vss c0_load vss vss nmos_lvt l=20n nfin=9 asej=1.3122e-14 adej=1.3122e-14 psej=1.458e-06 pdej=1.458e-06 ; 1 lsb
* unit loads, 8 lsb a unit over four taps, two of each edge
* on two taps a unit's load held the taps short of the rails for a half period at ss, and the line
* stretched any duty-cycle error until pulses died; a quarter of the load on each tap settles in time
Nunit1asn line4 unit1 unit1a_load vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit1asp line4 unit1_b unit1a_load vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit1ag vss unit1a_load vss vss nmos_lvt l=20n nfin=15 asej=2.187e-14 adej=2.187e-14 psej=2.43e-06 pdej=2.43e-06 ; 2 lsb
Nunit1bsn line5 unit1 unit1b_load vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit1bsp line5 unit1_b unit1b_load vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit1bg vss unit1b_load vss vss nmos_lvt l=20n nfin=15 asej=2.187e-14 adej=2.187e-14 psej=2.43e-06 pdej=2.43e-06
Nunit1csn line6 unit1 unit1c_load vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit1csp line6 unit1_b unit1c_load vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit1cg vss unit1c_load vss vss nmos_lvt l=20n nfin=15 asej=2.187e-14 adej=2.187e-14 psej=2.43e-06 pdej=2.43e-06
Nunit1dsn line7 unit1 unit1d_load vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit1dsp line7 unit1_b unit1d_load vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit1dg vss unit1d_load vss vss nmos_lvt l=20n nfin=15 asej=2.187e-14 adej=2.187e-14 psej=2.43e-06 pdej=2.43e-06
Nunit2asn line8 unit2 unit2a_load vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit2asp line8 unit2_b unit2a_load vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit2ag vss unit2a_load vss vss nmos_lvt l=20n nfin=15 asej=2.187e-14 adej=2.187e-14 psej=2.43e-06 pdej=2.43e-06
Nunit2bsn line9 unit2 unit2b_load vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit2bsp line9 unit2_b unit2b_load vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit2bg vss unit2b_load vss vss nmos_lvt l=20n nfin=15 asej=2.187e-14 adej=2.187e-14 psej=2.43e-06 pdej=2.43e-06
Nunit2csn line10 unit2 unit2c_load vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit2csp line10 unit2_b unit2c_load vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit2cg vss unit2c_load vss vss nmos_lvt l=20n nfin=15 asej=2.187e-14 adej=2.187e-14 psej=2.43e-06 pdej=2.43e-06
Nunit2dsn line11 unit2 unit2d_load vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit2dsp line11 unit2_b unit2d_load vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit2dg vss unit2d_load vss vss nmos_lvt l=20n nfin=15 asej=2.187e-14 adej=2.187e-14 psej=2.43e-06 pdej=2.43e-06
Nunit3asn line12 unit3 unit3a_load vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit3asp line12 unit3_b unit3a_load vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit3ag vss unit3a_load vss vss nmos_lvt l=20n nfin=15 asej=2.187e-14 adej=2.187e-14 psej=2.43e-06 pdej=2.43e-06
Nunit3bsn line13 unit3 unit3b_load vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit3bsp line13 unit3_b unit3b_load vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit3bg vss unit3b_load vss vss nmos_lvt l=20n nfin=15 asej=2.187e-14 adej=2.187e-14 psej=2.43e-06 pdej=2.43e-06
Nunit3csn line14 unit3 unit3c_load vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit3csp line14 unit3_b unit3c_load vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit3cg vss unit3c_load vss vss nmos_lvt l=20n nfin=15 asej=2.187e-14 adej=2.187e-14 psej=2.43e-06 pdej=2.43e-06
Nunit3dsn line15 unit3 unit3d_load vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit3dsp line15 unit3_b unit3d_load vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit3dg vss unit3d_load vss vss nmos_lvt l=20n nfin=15 asej=2.187e-14 adej=2.187e-14 psej=2.43e-06 pdej=2.43e-06
Nunit4asn line16 c5 unit4a_load vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit4asp line16 unit4_b unit4a_load vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit4ag vss unit4a_load vss vss nmos_lvt l=20n nfin=15 asej=2.187e-14 adej=2.187e-14 psej=2.43e-06 pdej=2.43e-06
Nunit4bsn line17 c5 unit4b_load vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit4bsp line17 unit4_b unit4b_load vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit4bg vss unit4b_load vss vss nmos_lvt l=20n nfin=15 asej=2.187e-14 adej=2.187e-14 psej=2.43e-06 pdej=2.43e-06
Nunit4csn line18 c5 unit4c_load vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit4csp line18 unit4_b unit4c_load vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit4cg vss unit4c_load vss vss nmos_lvt l=20n nfin=15 asej=2.187e-14 adej=2.187e-14 psej=2.43e-06 pdej=2.43e-06
Nunit4dsn line19 c5 unit4d_load vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit4dsp line19 unit4_b unit4d_load vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit4dg vss unit4d_load vss vss nmos_lvt l=20n nfin=15 asej=2.187e-14 adej=2.187e-14 psej=2.43e-06 pdej=2.43e-06
Nunit5asn line20 unit5 unit5a_load vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit5asp line20 unit5_b unit5a_load vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit5ag vss unit5a_load vss vss nmos_lvt l=20n nfin=15 asej=2.187e-14 adej=2.187e-14 psej=2.43e-06 pdej=2.43e-06
Nunit5bsn line21 unit5 unit5b_load vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit5bsp line21 unit5_b unit5b_load vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit5bg vss unit5b_load vss vss nmos_lvt l=20n nfin=15 asej=2.187e-14 adej=2.187e-14 psej=2.43e-06 pdej=2.43e-06
Nunit5csn line22 unit5 unit5c_load vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit5csp line22 unit5_b unit5c_load vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit5cg vss unit5c_load vss vss nmos_lvt l=20n nfin=15 asej=2.187e-14 adej=2.187e-14 psej=2.43e-06 pdej=2.43e-06
Nunit5dsn line23 unit5 unit5d_load vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit5dsp line23 unit5_b unit5d_load vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit5dg vss unit5d_load vss vss nmos_lvt l=20n nfin=15 asej=2.187e-14 adej=2.187e-14 psej=2.43e-06 pdej=2.43e-06
Nunit6asn line24 unit6 unit6a_load vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit6asp line24 unit6_b unit6a_load vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit6ag vss unit6a_load vss vss nmos_lvt l=20n nfin=15 asej=2.187e-14 adej=2.187e-14 psej=2.43e-06 pdej=2.43e-06
Nunit6bsn line25 unit6 unit6b_load vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit6bsp line25 unit6_b unit6b_load vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit6bg vss unit6b_load vss vss nmos_lvt l=20n nfin=15 asej=2.187e-14 adej=2.187e-14 psej=2.43e-06 pdej=2.43e-06
Nunit6csn line26 unit6 unit6c_load vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit6csp line26 unit6_b unit6c_load vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit6cg vss unit6c_load vss vss nmos_lvt l=20n nfin=15 asej=2.187e-14 adej=2.187e-14 psej=2.43e-06 pdej=2.43e-06
Nunit6dsn line27 unit6 unit6d_load vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit6dsp line27 unit6_b unit6d_load vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit6dg vss unit6d_load vss vss nmos_lvt l=20n nfin=15 asej=2.187e-14 adej=2.187e-14 psej=2.43e-06 pdej=2.43e-06
Nunit7asn line28 unit7 unit7a_load vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit7asp line28 unit7_b unit7a_load vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit7ag vss unit7a_load vss vss nmos_lvt l=20n nfin=15 asej=2.187e-14 adej=2.187e-14 psej=2.43e-06 pdej=2.43e-06
Nunit7bsn line29 unit7 unit7b_load vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit7bsp line29 unit7_b unit7b_load vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit7bg vss unit7b_load vss vss nmos_lvt l=20n nfin=15 asej=2.187e-14 adej=2.187e-14 psej=2.43e-06 pdej=2.43e-06
Nunit7csn line30 unit7 unit7c_load vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit7csp line30 unit7_b unit7c_load vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit7cg vss unit7c_load vss vss nmos_lvt l=20n nfin=15 asej=2.187e-14 adej=2.187e-14 psej=2.43e-06 pdej=2.43e-06
Nunit7dsn line31 unit7 unit7d_load vss nmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit7dsp line31 unit7_b unit7d_load vdd pmos_lvt l=20n nfin=6 asej=8.748e-15 adej=8.748e-15 psej=9.72e-07 pdej=9.72e-07
Nunit7dg vss unit7d_load vss vss nmos_lvt l=20n nfin=17 asej=2.4786e-14 adej=2.4786e-14 psej=2.754e-06 pdej=2.754e-06 ; line31 also drives the output stage, so the same delay takes more gate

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
Cwout out vss {0.15f*cap_scale*wire_scale}
Cwc2a_load c2a_load vss {2*0.15f*cap_scale*wire_scale}
Cwc2b_load c2b_load vss {2*0.15f*cap_scale*wire_scale}
Cwc1a_load c1a_load vss {0.15f*cap_scale*wire_scale}
Cwc1b_load c1b_load vss {0.15f*cap_scale*wire_scale}
Cwc0_load c0_load vss {0.15f*cap_scale*wire_scale}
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
Cwline17 line17 vss {0.15f*cap_scale*wire_scale}
Cwline18 line18 vss {0.15f*cap_scale*wire_scale}
Cwline19 line19 vss {0.15f*cap_scale*wire_scale}
Cwline20 line20 vss {0.15f*cap_scale*wire_scale}
Cwline21 line21 vss {0.15f*cap_scale*wire_scale}
Cwline22 line22 vss {0.15f*cap_scale*wire_scale}
Cwline23 line23 vss {0.15f*cap_scale*wire_scale}
Cwline24 line24 vss {0.15f*cap_scale*wire_scale}
Cwline25 line25 vss {0.15f*cap_scale*wire_scale}
Cwline26 line26 vss {0.15f*cap_scale*wire_scale}
Cwline27 line27 vss {0.15f*cap_scale*wire_scale}
Cwline28 line28 vss {0.15f*cap_scale*wire_scale}
Cwline29 line29 vss {0.15f*cap_scale*wire_scale}
Cwline30 line30 vss {0.15f*cap_scale*wire_scale}
Cwline31 line31 vss {0.15f*cap_scale*wire_scale}
Cwunit1a_load unit1a_load vss {2*0.15f*cap_scale*wire_scale}
Cwunit1b_load unit1b_load vss {2*0.15f*cap_scale*wire_scale}
Cwunit1c_load unit1c_load vss {2*0.15f*cap_scale*wire_scale}
Cwunit1d_load unit1d_load vss {2*0.15f*cap_scale*wire_scale}
Cwunit2a_load unit2a_load vss {2*0.15f*cap_scale*wire_scale}
Cwunit2b_load unit2b_load vss {2*0.15f*cap_scale*wire_scale}
Cwunit2c_load unit2c_load vss {2*0.15f*cap_scale*wire_scale}
Cwunit2d_load unit2d_load vss {2*0.15f*cap_scale*wire_scale}
Cwunit3a_load unit3a_load vss {2*0.15f*cap_scale*wire_scale}
Cwunit3b_load unit3b_load vss {2*0.15f*cap_scale*wire_scale}
Cwunit3c_load unit3c_load vss {2*0.15f*cap_scale*wire_scale}
Cwunit3d_load unit3d_load vss {2*0.15f*cap_scale*wire_scale}
Cwunit4a_load unit4a_load vss {2*0.15f*cap_scale*wire_scale}
Cwunit4b_load unit4b_load vss {2*0.15f*cap_scale*wire_scale}
Cwunit4c_load unit4c_load vss {2*0.15f*cap_scale*wire_scale}
Cwunit4d_load unit4d_load vss {2*0.15f*cap_scale*wire_scale}
Cwunit5a_load unit5a_load vss {2*0.15f*cap_scale*wire_scale}
Cwunit5b_load unit5b_load vss {2*0.15f*cap_scale*wire_scale}
Cwunit5c_load unit5c_load vss {2*0.15f*cap_scale*wire_scale}
Cwunit5d_load unit5d_load vss {2*0.15f*cap_scale*wire_scale}
Cwunit6a_load unit6a_load vss {2*0.15f*cap_scale*wire_scale}
Cwunit6b_load unit6b_load vss {2*0.15f*cap_scale*wire_scale}
Cwunit6c_load unit6c_load vss {2*0.15f*cap_scale*wire_scale}
Cwunit6d_load unit6d_load vss {2*0.15f*cap_scale*wire_scale}
Cwunit7a_load unit7a_load vss {2*0.15f*cap_scale*wire_scale}
Cwunit7b_load unit7b_load vss {2*0.15f*cap_scale*wire_scale}
Cwunit7c_load unit7c_load vss {2*0.15f*cap_scale*wire_scale}
Cwunit7d_load unit7d_load vss {3*0.15f*cap_scale*wire_scale}
.ends
