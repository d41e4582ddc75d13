case guardring_ptap_min {kind ptap voltage 5.0 width 0.23 inner {0 0 0.63 0.63} net VSS}
case guardring_ptap_pair {kind ptap voltage 5.0 width 0.5 inner {0 0 24 40} net VSS}
case guardring_ptap_wide {kind ptap voltage 5.0 width 1.0 inner {-4 -2 8 4} net VSS}
case guardring_ptap_thin {kind ptap voltage 1.8 width 0.17 inner {-2 -1 3 7} net GND}
case guardring_nwell_min {kind nwell voltage 5.0 width 0.17 inner {0 0 2 2} net VDD}
case guardring_nwell_buffer {kind nwell voltage 5.0 width 0.6 inner {0 0 20 8} net VDD}
case guardring_nwell_thin {kind nwell voltage 1.8 width 0.29 inner {0 0 1.27 3} net VPWR}
