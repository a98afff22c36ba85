* cml_dlatch_r from ideal CML sources into one cml_buf_x1
xbias iref vbn vbp stby vdd vss cml_bias
iref vdd iref 20u
rvbp vbp 0 1g
vstby stby 0 0
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}
vss vss 0 0
xdut d d_b clk clk_b q q_b vbn vbp stby vdut vss cml_dlatch_r
xload q q_b z z_b vbn vbp stby vdd vss cml_buf_x1

* track D high, hold from 1 ns, D opposes from 2 ns, track D low from 4 ns
.param low = {vdd - 0.35}
vd d 0 pwl(0 {vdd} 2n {vdd} 2.03n {low})
vdb d_b 0 pwl(0 {low} 2n {low} 2.03n {vdd})
vc clk 0 pwl(0 {vdd} 1n {vdd} 1.03n {low} 4n {low} 4.03n {vdd})
vcb clk_b 0 pwl(0 {low} 1n {low} 1.03n {vdd} 4n {vdd} 4.03n {low})

.control
set num_threads=1
tran 1p 5n
let dq = v(q) - v(q_b)
let track_vds = v(xdut.ts) - v(xdut.tail)
let hold_vds = v(xdut.hs) - v(xdut.tail)
meas tran tracked find dq at=0.95n
meas tran held find dq at=3.03n
meas tran q_high find v(q) at=0.95n
meas tran q_low find v(q) at=4.95n
meas tran tail_current find i(vdut) at=0.95n
meas tran tail_track find v(xdut.tail) at=0.95n
meas tran tail_hold find v(xdut.tail) at=1.95n
meas tran clock_track find track_vds at=0.95n
meas tran clock_hold find hold_vds at=1.95n
let hold_margin = held / tracked
let swing_mv = (q_high - q_low) * 1000
let tail_ua = -tail_current * 1e6
let tail_vds_v = tail_hold
if tail_track < tail_hold
  let tail_vds_v = tail_track
end
let clock_vds_v = clock_hold
if clock_track < clock_hold
  let clock_vds_v = clock_track
end
echo "hold_margin = $&hold_margin"
echo "swing_mv = $&swing_mv"
echo "tail_ua = $&tail_ua"
echo "tail_vds_v = $&tail_vds_v"
echo "clock_vds_v = $&clock_vds_v"
.endc
.end
