* cml_buf_x1 between a driver and a load of its own kind
xbias iref vbn vbp stby vdd vss cml_bias
iref vdd iref 20u
vstby stby 0 0
xdrv in in_b a a_b vbn vbp stby vdd vss cml_buf_x1
xdut a a_b y y_b vbn vbp stby vdut vss cml_buf_x1
xload y y_b z z_b vbn vbp stby vdd vss cml_buf_x1
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}
vss vss 0 0
vin in 0 pulse({vdd - 0.35} {vdd} 1n 30p 30p 0.97n 2n)
vinb in_b 0 pulse({vdd} {vdd - 0.35} 1n 30p 30p 0.97n 2n)

.control
set num_threads=1
op
let tail_ua = -i(vdut) * 1e6
let tail_vds_v = v(xdut.tail)
echo "tail_ua = $&tail_ua"
echo "tail_vds_v = $&tail_vds_v"

tran 1p 5n
meas tran y_low find v(y) at=0.9n
meas tran y_high find v(y) at=1.9n
let swing_mv = (y_high - y_low) * 1000
echo "swing_mv = $&swing_mv"
meas tran in_rise when v(a)=v(a_b) rise=1
meas tran out_rise when v(y)=v(y_b) rise=1
meas tran in_fall when v(a)=v(a_b) fall=1
meas tran out_fall when v(y)=v(y_b) fall=1
let delay_rise_ps = (out_rise - in_rise) * 1e12
let delay_fall_ps = (out_fall - in_fall) * 1e12
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
.endc
.end
