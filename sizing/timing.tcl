# ROW SEQUENCE
# Times in microseconds from the rising edge of SEL. Each entry gives the
# start of the rising edge and the time to the start of the falling edge.
dict create \
    row_us 10.0 \
    edge_us 0.01 \
    vtxh 2.65 \
    sel {start 0.0 width 10.0} \
    rst {start 0.2 width 0.5} \
    shr {start 0.8 width 2.0} \
    tx {start 3.0 width 1.0} \
    shs {start 4.2 width 2.0} \
    csel {{start 6.6 width 1.0} {start 7.8 width 1.0}} \
    flush {start -2.0 width 1.0}
