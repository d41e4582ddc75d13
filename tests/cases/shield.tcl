case shield_m5_plain {layer metal5 box {0 0 20 12} net VSS}
case shield_m5_min {layer metal5 box {0 0 1.6 2.5} net VSS}
case shield_m5_windows {layer metal5 box {0 0 30 20} openings {{1.6 1.6 3.2 3.2} {4.8 1.6 10 8} {1.6 4.8 3.2 18.4} {11.6 9.6 28.4 18.4}} net VSS}
case shield_m5_periphery {layer metal5 box {-40 -90 100 150} openings {{-10 -10 50 50} {-38.4 10 -34 14} {95 -20 98.4 -16}} net VSS}
case shield_m4_plain {layer metal4 box {0 0 6 4} net GND}
case shield_m4_min {layer metal4 box {0 0 0.3 0.8} net GND}
case shield_m4_windows {layer metal4 box {0 0 20 15} openings {{3.005 3.005 3.405 3.505} {6.41 3.005 10 8} {3.005 11.005 16.995 11.995}} net GND}
