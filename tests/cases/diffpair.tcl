case diffpair_nfet_abba {device nfet_g5v0d10v5 w 2 l 1 fingers 2 rows 1 dummies 1 source shared}
case diffpair_nfet_quad_split {device nfet_g5v0d10v5 w 1.5 l 0.5 fingers 4 rows 2 dummies 2 source split}
case diffpair_pfet_abba_split {device pfet_g5v0d10v5 w 3 l 1 fingers 4 rows 1 dummies 0 source split}
case diffpair_pfet_minimum {device pfet_g5v0d10v5 w 0.42 l 0.5 fingers 2 rows 2 dummies 1 source shared}
case diffpair_pfet_wells {device pfet_g5v0d10v5 w 4 l 2 fingers 2 rows 1 dummies 1 source split well source}
case diffpair_buffer {device pfet_g5v0d10v5 w 80 l 5 fingers 2 rows 2 dummies 0 source split well source}
case diffpair_nfet_reach {device nfet_g5v0d10v5 w 28.75 l 20 fingers 4 rows 2 dummies 2 source split}
case draw_diffpair_1 {device nfet_g5v0d10v5 w 53.535 l 57.31 fingers 2 rows 2 dummies 3 source shared well shared}
case draw_diffpair_2 {device pfet_g5v0d10v5 w 43.675 l 93 fingers 2 rows 1 dummies 3 source shared well shared}
case draw_diffpair_3 {device pfet_g5v0d10v5 w 37.395 l 49.1 fingers 4 rows 1 dummies 3 source shared well shared}
case draw_diffpair_4 {device pfet_g5v0d10v5 w 83.4 l 36.715 fingers 4 rows 1 dummies 3 source split well shared}
case draw_diffpair_5 {device nfet_g5v0d10v5 w 0.445 l 0.685 fingers 4 rows 1 dummies 1 source shared well shared}
