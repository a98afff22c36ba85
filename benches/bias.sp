* cml_bias with one x1 tail on VBN and its own VBP loop
xbias iref vbn vbp stby vdd vss cml_bias
xload a a_b y y_b vbn vbp stby vload vss cml_buf_x1
vdd vdd 0 {vdd}
vload vload 0 {vdd}
vss vss 0 0
vstby stby 0 0
va a 0 {vdd}
vab a_b 0 {vdd - 0.35}
vref ref 0 {vdd}
iref ref iref dc 20u pulse(20u 22u 20n 1n 1n 500n 1u)
.param vbn_extra=1f vbp_extra=1f
cextra vbn 0 {vbn_extra}
cvbp vbp 0 {vbp_extra}

* holds VBN at its own level once IREF is cut, to part the supply current
vhold held 0 0
rhold vbn held 1e12

.control
set num_threads=1
op
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let vbp_match_mv = (v(xbias.vp) - v(xbias.vr)) * 1000
let tail_ua = -i(vload) * 1e6
let supply_ua = -i(vdd) * 1e6
let iref_headroom_v = v(ref) - v(iref)
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "vbp_match_mv = $&vbp_match_mv"
echo "tail_ua = $&tail_ua"
echo "iref_headroom_v = $&iref_headroom_v"
set vbn_level = $&vbn_v
set supply_total = $&supply_ua

* STEP RESPONSE
tran 0.2n 500n
meas tran tail_before find i(vload) at=19n
meas tran tail_after find i(vload) at=499n
meas tran tail_peak min i(vload) from=20n to=500n
let step_overshoot_light = (tail_peak - tail_after) / (tail_after - tail_before)
meas tran vbp_final find v(vbp) at=499n
let vbp_away = abs(v(vbp) - vbp_final)
meas tran vbp_settled when vbp_away=2m cross=LAST from=20n
meas tran vbp_ripple pp v(vbp) from=400n to=500n
let vbp_settle_light_ns = (vbp_settled - 20n) * 1e9
let vbp_ripple_light_mv = vbp_ripple * 1000
echo "step_overshoot_light = $&step_overshoot_light"
echo "vbp_settle_light_ns = $&vbp_settle_light_ns"
echo "vbp_ripple_light_mv = $&vbp_ripple_light_mv"

alterparam vbn_extra=35p
alterparam vbp_extra=2p
reset
tran 0.2n 500n
meas tran tail_before find i(vload) at=19n
meas tran tail_after find i(vload) at=499n
meas tran tail_peak min i(vload) from=20n to=500n
let step_overshoot_heavy = (tail_peak - tail_after) / (tail_after - tail_before)
meas tran vbp_final find v(vbp) at=499n
let vbp_away = abs(v(vbp) - vbp_final)
meas tran vbp_settled when vbp_away=2m cross=LAST from=20n
meas tran vbp_ripple pp v(vbp) from=400n to=500n
let vbp_settle_heavy_ns = (vbp_settled - 20n) * 1e9
let vbp_ripple_heavy_mv = vbp_ripple * 1000
echo "step_overshoot_heavy = $&step_overshoot_heavy"
echo "vbp_settle_heavy_ns = $&vbp_settle_heavy_ns"
echo "vbp_ripple_heavy_mv = $&vbp_ripple_heavy_mv"

* SUPPLY PARTS
* With IREF cut and VBN held at its level, the follower is off and every
* sink of the VBP part carries its normal current, so the supply current
* left is the VBP part's.
alterparam vbn_extra=1f
alterparam vbp_extra=1f
reset
alter vhold dc = $vbn_level
alter rhold = 1e-3
alter iref dc = 0
op
let vbp_supply_ua = -i(vdd) * 1e6
let vbn_supply_ua = $supply_total - vbp_supply_ua
echo "bias_supply_ua = $supply_total"
echo "vbn_supply_ua = $&vbn_supply_ua"
echo "vbp_supply_ua = $&vbp_supply_ua"
.endc
.end
