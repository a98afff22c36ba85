* Standby currents with STBY asserted: CML latches, cml_bias and the kit's sg13g2_dlhq_1
.param low = {vdd - 0.35}
vss vss 0 0
vstby stby 0 {vdd}

* SHARED BIAS
xbias iref vbn vbp stby vbias vss cml_bias
vbias vbias 0 {vdd}
iref vbias iref 20u

* CML LATCHES
* Each latch is transparent with D high, so its operating point is unique.
vd d 0 {vdd}
vdb d_b 0 {low}
vc clk 0 {vdd}
vcb clk_b 0 {low}
xr d d_b clk clk_b qr qr_b vbn vbp stby vr vss cml_dlatch_r
vr vr 0 {vdd}
xsleep d d_b clk clk_b qs qs_b vbn vbp stby vsleep vss cml_dlatch_r_sleep
vsleep vsleep 0 {vdd}
xp d d_b clk clk_b qp qp_b vbn vbp stby vp vss cml_dlatch_p
vp vp 0 {vdd}
xpsleep d d_b clk clk_b qps qps_b vbn vbp stby vpsleep vss cml_dlatch_p_sleep
vpsleep vpsleep 0 {vdd}

* BIAS ON ITS OWN
xalone irefa vbna vbpa stby valone vss cml_bias
valone valone 0 {vdd}
vref ref 0 {vdd}
irefa ref irefa 20u

* VBN hold for the second op, open in the first
vhold held 0 0
rhold vbna held 1e12

* KIT LATCH
xkit qk dk gk vkit vss sg13g2_dlhq_1
vkit vkit 0 {vdd}
vdk dk 0 {vdd}
vgk gk 0 {vdd}

* LEAKERS OF THE SLEEP LATCH, ONE BY ONE
* Each NMOS copy has gate, source and body on VSS and its drain held at the
* voltage of its net in xsleep. The PMOS is the STBY inverter's, off with its
* drain at VSS. Their sum rebuilds the latch's current from its cut-off
* devices, and the tail fingers carry nearly all of it.
etail ctail 0 xsleep.tail 0 1
vtail ctail dtail 0
xfingers dtail vss vss vss sg13_lv_nmos w=8u l=0.5u ng=2 m=5
vtaildummy ctail dtaildummy 0
xtaildummy dtaildummy vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=2
ets cts 0 xsleep.ts 0 1
vts cts dts 0
xtsdummy dts vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=2
ehs chs 0 xsleep.hs 0 1
vhs chs dhs 0
xhsdummy dhs vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=2
vinverter vinverter 0 {vdd}
xinverter vss stby vinverter vinverter sg13_lv_pmos w=0.15u l=3u ng=1 m=1

.control
set num_threads=1
op
let r_ua = -i(vr) * 1e6
let r_sleep_na = -i(vsleep) * 1e9
let p_ua = -i(vp) * 1e6
let p_sleep_na = -i(vpsleep) * 1e9
let bias_ua = -i(valone) * 1e6
let iref_ua = -i(vref) * 1e6
let kit_na = -i(vkit) * 1e9
let ratio_r = r_sleep_na / (r_ua * 1000)
let ratio_p = p_sleep_na / (p_ua * 1000)
let fingers_na = i(vtail) * 1e9
let tail_dummies_na = i(vtaildummy) * 1e9
let pair_dummies_na = (i(vts) + i(vhs)) * 1e9
let inverter_na = -i(vinverter) * 1e9
let leakers_na = fingers_na + tail_dummies_na + pair_dummies_na + inverter_na
let leakers_ratio = r_sleep_na / leakers_na
let sleep_tail_v = v(xsleep.tail)
let vbna_v = v(vbna)
echo "r_ua = $&r_ua"
echo "r_sleep_na = $&r_sleep_na"
echo "p_ua = $&p_ua"
echo "p_sleep_na = $&p_sleep_na"
echo "bias_ua = $&bias_ua"
echo "iref_ua = $&iref_ua"
echo "kit_na = $&kit_na"
echo "ratio_r = $&ratio_r"
echo "ratio_p = $&ratio_p"
echo "sleep_tail_v = $&sleep_tail_v"
echo "fingers_na = $&fingers_na"
echo "tail_dummies_na = $&tail_dummies_na"
echo "pair_dummies_na = $&pair_dummies_na"
echo "inverter_na = $&inverter_na"
echo "leakers_na = $&leakers_na"
echo "leakers_ratio = $&leakers_ratio"
set vbn_level = $&vbna_v
set bias_total = $&bias_ua

* BIAS SUPPLY PARTS
* Every figure of the first operating point is echoed above, since after the
* second op the same names read its currents. With IREF cut and VBN held at
* its level, the follower is off and the supply current left is the VBP part's.
alter vhold dc = $vbn_level
alter rhold = 1e-3
alter irefa dc = 0
op
let bias_vbp_ua = -i(valone) * 1e6
let bias_vbn_ua = $bias_total - bias_vbp_ua
echo "bias_vbn_ua = $&bias_vbn_ua"
echo "bias_vbp_ua = $&bias_vbp_ua"
.endc
.end
