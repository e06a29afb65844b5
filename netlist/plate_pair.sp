* plate_pair
.subckt plate_pair seg0 seg1 seg2 seg3 seg4 seg5 rx agg_a agg_b vss

* coupling, overlap width times 70 um at 10 fF per 1000 um2 for a 1 um gap, no fringe
Cc0 seg0 rx {0.7e-15/gap_um*max(0, min(-35.0, offset_um+35) - max(-52.5, offset_um-35))}
Cc1 seg1 rx {0.7e-15/gap_um*max(0, min(-17.5, offset_um+35) - max(-35.0, offset_um-35))}
Cc2 seg2 rx {0.7e-15/gap_um*max(0, min(0.0, offset_um+35) - max(-17.5, offset_um-35))}
Cc3 seg3 rx {0.7e-15/gap_um*max(0, min(17.5, offset_um+35) - max(0.0, offset_um-35))}
Cc4 seg4 rx {0.7e-15/gap_um*max(0, min(35.0, offset_um+35) - max(17.5, offset_um-35))}
Cc5 seg5 rx {0.7e-15/gap_um*max(0, min(52.5, offset_um+35) - max(35.0, offset_um-35))}

* receive plate
Crx rx vss {40f*cap_scale}
Cna rx agg_a 3f
Cnb rx agg_b 3f

* transmit segments
Cs0 seg0 vss {10f*cap_scale}
Cs1 seg1 vss {10f*cap_scale}
Cs2 seg2 vss {10f*cap_scale}
Cs3 seg3 vss {10f*cap_scale}
Cs4 seg4 vss {10f*cap_scale}
Cs5 seg5 vss {10f*cap_scale}
.ends
