* cml_bias with one x1 tail as its load
xbias iref vbn vbp stby vdd vss cml_bias
xload a a_b y y_b vbn vbp stby vload vss cml_buf_x1
vdd vdd 0 {vdd}
vload vload 0 {vdd}
vss vss 0 0
vstby stby 0 0
rvbp vbp 0 1g
va a 0 {vdd}
vab a_b 0 {vdd - 0.35}
vref ref 0 {vdd}
iref ref iref dc 20u pulse(20u 22u 20n 1n 1n 500n 1u)
.param vbn_extra=1f
cextra vbn 0 {vbn_extra}

.control
set num_threads=1
op
let vbn_v = v(vbn)
let tail_ua = -i(vload) * 1e6
let bias_supply_ua = -i(vdd) * 1e6
let iref_headroom_v = v(ref) - v(iref)
echo "vbn_v = $&vbn_v"
echo "tail_ua = $&tail_ua"
echo "bias_supply_ua = $&bias_supply_ua"
echo "iref_headroom_v = $&iref_headroom_v"

tran 0.2n 500n
meas tran tail_before find i(vload) at=19n
meas tran tail_after find i(vload) at=499n
meas tran tail_peak min i(vload) from=20n to=500n
let step_overshoot_light = (tail_peak - tail_after) / (tail_after - tail_before)
echo "step_overshoot_light = $&step_overshoot_light"

alterparam vbn_extra=35p
reset
tran 0.2n 500n
meas tran tail_before find i(vload) at=19n
meas tran tail_after find i(vload) at=499n
meas tran tail_peak min i(vload) from=20n to=500n
let step_overshoot_heavy = (tail_peak - tail_after) / (tail_after - tail_before)
echo "step_overshoot_heavy = $&step_overshoot_heavy"
.endc
.end
