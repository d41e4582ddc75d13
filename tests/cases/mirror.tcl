case mirror_line_load {device nfet_g5v0d10v5 w 0.42 l 8 ratio {1 8} dummies 1}
case mirror_bus_load {device pfet_g5v0d10v5 w 4 l 2 ratio {1 1 1} dummies 1}
case mirror_nfet_odd {device nfet_g5v0d10v5 w 1 l 1 ratio {2 1 4} dummies 2}
case mirror_pfet_minimum {device pfet_g5v0d10v5 w 0.42 l 0.5 ratio {2 2} dummies 0}
case mirror_nfet_three {device nfet_g5v0d10v5 w 3 l 1 ratio {1 2 3} dummies 3}
case mirror_column_load {device nfet_g5v0d10v5 w 0.42 l 8 ratio {1 10} dummies 0 rows 5 reference external}
case mirror_pfet_single {device pfet_g5v0d10v5 w 4 l 0.5 ratio {1 1} dummies 0 reference external}
case mirror_nfet_folded {device nfet_g5v0d10v5 w 1 l 1 ratio {1 8} dummies 1 rows 3}
case mirror_pfet_contact {device pfet_g5v0d10v5 w 0.42 l 1.025 ratio {2 2} dummies 1}
case draw_mirror_1 {device nfet_g5v0d10v5 w 97.135 l 26.98 ratio {6 3 3 5} dummies 0 rows 1 reference internal}
case draw_mirror_2 {device nfet_g5v0d10v5 w 50.82 l 40.865 ratio {8 1 7} dummies 1 rows 2 reference internal}
case draw_mirror_3 {device pfet_g5v0d10v5 w 94.795 l 91.475 ratio {5 1} dummies 3 rows 1 reference external}
case draw_mirror_4 {device pfet_g5v0d10v5 w 68.54 l 68.405 ratio {7 3 5 4} dummies 3 rows 1 reference internal}
