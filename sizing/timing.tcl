# ROW SEQUENCE
# Times in microseconds from the rising edge of SEL. Each entry gives the
# start of the rising edge and the time to the start of the falling edge.
# HOLD rises after the row's signal sample and falls in the next row, so its
# window runs past row_us. VDDPIX drops to vddpix_low for the pulse window,
# which flushes FD at the start of RST, and again for park_pulse, while RST
# pulses once more (park) and falls before VDDPIX comes back. That parks FD
# low after the read, because a deselected follower left at its reset level
# charges its floating source and carries FD past 5.5 V within a row.
# Both samples pulse again in the precharge window, after the reads and
# with the line held, so that each sample starts from the clamp level. It
# runs into the next row and ends just before HOLD is released, so the
# buffer's source and well have settled with it.
# The flush fills and spills. VDDPIX is low for the fill window with RST
# and TX high, so every photodiode floods to the low level through FD,
# whatever its history. TX then stays up for only 0.2 us after VDDPIX is
# back, and the photodiode spills to a barrier level about nkT/q ln(5)
# under the level that a 1 us transfer reaches. That bias charge makes
# every transfer, a dark one too, start well below its end level. Without
# it a dark photodiode goes on settling through its own transfer in weak
# inversion and reads some 25 mV over the line through the lit points.
# HOLD's high level is hold_drop under VDD, so the clamp follows the line's
# reset level when the supply moves. Through each reset sample (the clamp
# window) HOLD sits clamp_drop under VDD instead, which keeps the clamp well
# under the line's reset level but catches the line when an overexposed
# photodiode spills into FD during the sample. Without it such a pixel
# samples 0 V twice and reads black. HOLD falls after SHR is off, so its
# edge does not reach the reset sample.
# Each bus reads one column of each pair per window, first the two
# samples (csel) and then, with CB shorting the hold nodes, the crowbar
# reads (crowbar_csel) in the same slot order. The four reads made the row
# 11 us long, because a bus step kicks PBIAS and the bus needs about
# 0.7 us to come within 0.1 mV. The column's output is the
# first read minus the crowbar read, which takes the buffer pair's offset
# out. CB stays closed through its reads and opens inside the precharge,
# so its turn-off charge lands on the held line and is overwritten.
dict create \
    row_us 11.0 \
    edge_us 0.01 \
    vtxh 2.55 \
    hold_drop 1.5 \
    clamp_drop 2.3 \
    vddpix_low 1.0 \
    sel {start 0.0 width 10.0} \
    pulse {start 0.2 width 0.15} \
    rst {start 0.2 width 0.8} \
    shr {start 1.1 width 2.0} \
    clamp {start 1.1 width 2.05} \
    tx {start 3.2 width 1.0} \
    shs {start 4.4 width 2.0} \
    csel {{start 6.45 width 0.8} {start 7.3 width 0.8}} \
    crowbar {start 8.11 width 2.29} \
    crowbar_csel {{start 8.15 width 0.8} {start 9.0 width 0.8}} \
    hold {start 6.55 width 4.95} \
    park {start 6.6 width 0.1} \
    park_pulse {start 6.6 width 0.2} \
    precharge {start 10.0 width 1.4} \
    flush {start -2.0 width 1.0} \
    fill {start -1.5 width 0.3} \
    flush_tx {start -2.0 width 0.99}
