* VSS rail of four cml_buf_x1 widths between two straps, shared by two rows
.include $ROOT/build/template.spice
.param rsegment = {rail_sheet * width_cml_buf_x1 / rail_width}

xbias iref vbn vbp stby vdd vss cml_bias
iref vdd iref 20u
vdd vdd 0 {vdd}
vss vss 0 0
vstby stby 0 0
va a 0 {vdd}
vab a_b 0 {vdd - 0.35}

* reference cell at the strap
vref vref 0 {vdd}
xref a a_b y0 y0_b vbn vbp stby vref vss cml_buf_x1

* rail: half a segment from each strap to the first and last cell
vstrap vss strap 0
r0 strap m1 {rsegment / 2}
r1 m1 m2 {rsegment}
r2 m2 m3 {rsegment}
r3 m3 m4 {rsegment}
r4 m4 vss {rsegment / 2}
xu1 a a_b u1 u1_b vbn vbp stby vdd m1 cml_buf_x1
xl1 a a_b l1 l1_b vbn vbp stby vdd m1 cml_buf_x1
vmid vmid 0 {vdd}
xu2 a a_b u2 u2_b vbn vbp stby vmid m2 cml_buf_x1
xl2 a a_b l2 l2_b vbn vbp stby vdd m2 cml_buf_x1
xu3 a a_b u3 u3_b vbn vbp stby vdd m3 cml_buf_x1
xl3 a a_b l3 l3_b vbn vbp stby vdd m3 cml_buf_x1
xu4 a a_b u4 u4_b vbn vbp stby vdd m4 cml_buf_x1
xl4 a a_b l4 l4_b vbn vbp stby vdd m4 cml_buf_x1

.control
set num_threads=1
op
let vss_rise_mv = v(m2) * 1000
let tail_drop_pct = (i(vref) - i(vmid)) / i(vref) * 100
let strap_current_ma = abs(i(vstrap)) * 1000
echo "vss_rise_mv = $&vss_rise_mv"
echo "tail_drop_pct = $&tail_drop_pct"
echo "strap_current_ma = $&strap_current_ma"
.endc
.end
