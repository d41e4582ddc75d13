case mirror_line_load {device nfet_g5v0d10v5 w 0.42 l 8 ratio {1 8} dummies 1}
case mirror_bus_load {device pfet_g5v0d10v5 w 4 l 2 ratio {1 1 1} dummies 1}
case mirror_nfet_odd {device nfet_g5v0d10v5 w 1 l 1 ratio {2 1 4} dummies 2}
case mirror_pfet_minimum {device pfet_g5v0d10v5 w 0.42 l 0.5 ratio {2 2} dummies 0}
case mirror_nfet_three {device nfet_g5v0d10v5 w 3 l 1 ratio {1 2 3} dummies 3}
case mirror_column_load {device nfet_g5v0d10v5 w 0.42 l 8 ratio {1 8} dummies 0 rows 4 reference external}
case mirror_pfet_single {device pfet_g5v0d10v5 w 4 l 0.5 ratio {1 1} dummies 0 reference external}
case mirror_nfet_folded {device nfet_g5v0d10v5 w 1 l 1 ratio {1 8} dummies 1 rows 3}
