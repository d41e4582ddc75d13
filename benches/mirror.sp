* mirror_line_load: drawn ratio and output current
x1 ref out 0 0 mirror_line_load
iref 0 ref dc 1u
eout out 0 ref 0 1
x2 ref2 out2 0 0 mirror_line_load
iref2 0 ref2 dc 1u
vout2 out2 0 dc 1.0
.control
set num_threads=1
op
let ratio = -i(eout) / 1u
let error = 100 * abs(ratio / 8 - 1)
let current = -i(vout2) * 1e6
echo "ratio_error_pct = $&error"
echo "output_current_ua = $&current"
.endc
.end
