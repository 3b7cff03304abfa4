energize comparator with its tap

* PARAMETERS
.param code=0
* Fast-branch current as a share of typical. By default it is the spread of the
* real bias (0.74 at ss, 1.5 at ff); bias=1 gives the typical current.
.param bias=0
.param ratio={bias > 0 ? bias : (vdd < 3.35 ? 0.74 : (vdd > 3.8 ? 1.5 : 1))}
* feed resistor length, set by hand at each corner for that current
.param feed_l={(vdd < 3.35 ? 190 : (vdd > 3.8 ? 257 : 221)) * (vdd < 3.35 ? 0.74 : (vdd > 3.8 ? 1.5 : 1)) / ratio}
.param tap={vdd*(0.5 + 0.4*code/31)}
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)}

* SUPPLY
VBAT VBAT 0 {vdd}
VDUT VBAT VBAT_DUT 0

* ENABLE
VEN EN_SOURCE 0 dc {vdd} pulse(0 {vdd} 20n 1n 1n 1 2)
REN EN_SOURCE EN 1k
VENB ENB_SOURCE 0 dc 0 pulse({vdd} 0 20n 1n 1n 1 2)
RENB ENB_SOURCE ENB 1k

* CODE
VCODE4 CODE4_SOURCE 0 {vdd*bit4}
VCODE3 CODE3_SOURCE 0 {vdd*bit3}
VCODE2 CODE2_SOURCE 0 {vdd*bit2}
VCODE1 CODE1_SOURCE 0 {vdd*bit1}
VCODE0 CODE0_SOURCE 0 {vdd*bit0}
RCODE4 CODE4_SOURCE CODE4 1k
RCODE3 CODE3_SOURCE CODE3 1k
RCODE2 CODE2_SOURCE CODE2 1k
RCODE1 CODE1_SOURCE CODE1 1k
RCODE0 CODE0_SOURCE CODE0 1k

* FAST BIAS STAND-IN
XBIAS_P PFAST_BIAS PFAST_BIAS VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBIAS_R PFAST_BIAS FEED 0 sky130_fd_pr__res_xhigh_po w=0.35 l={feed_l}
XBIAS_S FEED EN NFAST_BIAS 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBIAS_N NFAST_BIAS NFAST_BIAS 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBIAS_NOFF NFAST_BIAS ENB 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBIAS_POFF PFAST_BIAS EN VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
VNFAST NFAST_BIAS NFAST dc 0 ac 1
VPFAST PFAST_BIAS PFAST dc 0 ac 1

* VC DRIVE
* steps of 100 mV either side of the tap at 200 ns and 300 ns, then a ramp of
* 100 mV/us for the trip point, slow enough that the delay moves it by 0.7 mV
VVC VC_SOURCE 0 dc {tap - 0.1} pwl(0 {tap - 0.1} 200n {tap - 0.1} 200.5n {tap + 0.1} 300n {tap + 0.1} 300.5n {tap - 0.1} 350n {tap - 0.1} 350.5n {tap - 0.05} 1.35u {tap + 0.05})
VDIFF VC_DIFF VC_SOURCE 0
RVC VC_DIFF VC 100
CVC VC 0 2p
* RFORCE ties the tap to the VC source for the range sweep only
RFORCE VC_SOURCE xdut.tap 1e12
VTAP TAP_IDEAL 0 {tap}

* DUT
Xdut VBAT_DUT 0 VC CODE4 CODE3 CODE2 CODE1 CODE0 EN NFAST PFAST TRIP energize_comparator
CTRIP TRIP 0 20f $ sequencer input
Cw_TRIP TRIP 0 10f $ wire estimate, 100 um

* MEASUREMENTS
* Every figure is measured in the control section. ngspice evaluates netlist
* .meas lines a second time after the control section and prints param lines
* there as failed.
.control
set num_threads=1
save v(VC) v(VC_SOURCE) v(TRIP) v(EN) v(xdut.tap) v(xdut.a) v(xdut.b) v(VBAT) v(TAP_IDEAL) v(NFAST) v(PFAST) i(VDUT) i(VBAT) i(VNFAST) i(VPFAST)

* ENABLE AND STEP
tran 0.1n 1.4u 0 0.5n
meas tran vdd_v find v(VBAT) at=1n
meas tran tap_v find v(TAP_IDEAL) at=1n
let half = vdd_v/2
meas tran rise_s trig v(VC) val=$&tap_v rise=1 td=190n targ v(TRIP) val=$&half rise=1 td=190n
meas tran fall_s trig v(VC) val=$&tap_v fall=1 td=290n targ v(TRIP) val=$&half fall=1 td=290n
meas tran en_s when v(EN)=$&half rise=1
meas tran supply_a avg i(VDUT) from=21n to=340n
meas tran idle_a avg i(VDUT) from=2n to=19n
meas tran total_a avg i(VBAT) from=150n to=199n
meas tran dut_a avg i(VDUT) from=150n to=199n
meas tran trip_idle max v(TRIP) from=0 to=19n
meas tran trip_wake max v(TRIP) from=21n to=199n
meas tran tap_end find v(xdut.tap) at=199n
meas tran tap_ramp find v(xdut.tap) at=600n
meas tran trip_vc find v(VC) when v(TRIP)=$&half rise=1 td=340n

* last time before the step that the tap is more than 5 mV from its end value
let tap_out = (abs(v(xdut.tap) - tap_end) gt 5m) * (time gt en_s) * (time lt 199n)
let tap_last = vecmax(tap_out*time)

let delay_rise_ns = rise_s*1e9
let delay_fall_ns = fall_s*1e9
let delay_ns = max(delay_rise_ns, delay_fall_ns)
let supply_ua = supply_a*1e6
let idle_na = idle_a*1e9
let bias_ua = -(total_a + dut_a)*1e6
let tap_settle_ns = (tap_last - en_s)*1e9
echo delay_ns = $&delay_ns
echo delay_rise_ns = $&delay_rise_ns
echo delay_fall_ns = $&delay_fall_ns
echo supply_ua = $&supply_ua
echo idle_na = $&idle_na
echo bias_ua = $&bias_ua
echo tap_settle_ns = $&tap_settle_ns
echo trip_idle_v = $&trip_idle
echo trip_wake_v = $&trip_wake

* OFFSET
* trip point on the ramp, less the ideal tap
let offset_mv = (trip_vc - tap_v)*1e3
let tap_error_mv = (tap_ramp - tap_v)*1e3
echo offset_mv = $&offset_mv
echo tap_error_mv = $&tap_error_mv

* INPUT RANGE
* The tap node is forced to the common-mode level and VC sits 10 mV either
* side of it. The range is the common-mode span, as a share of VBAT, over
* which the differential gain of the input stage (nodes A and B) stays within
* 20 % of its peak. Outside it the pair or the tail leaves saturation.
alter RFORCE 1
let cm_low = 0.1*tran1.vdd_v
* The sweep runs past VBAT, because at a low tail current the gain holds up to
* VBAT and a range that ends at the sweep's end would not be found.
let cm_high = 1.1*tran1.vdd_v
set cm_low = $&cm_low
set cm_high = $&cm_high
alter VDIFF dc=0.01
dc VVC $cm_low $cm_high 50m
let above = v(xdut.a) - v(xdut.b)
let cm = v(VC_SOURCE)
alter VDIFF dc=-0.01
dc VVC $cm_low $cm_high 50m
let gain = (dc1.above - (v(xdut.a) - v(xdut.b)))/0.02
let gain_peak = vecmax(gain)
let gain_limit = 0.8*gain_peak
meas dc cm_at_low when gain=$&gain_limit rise=1
meas dc cm_at_high when gain=$&gain_limit fall=last
let range_low_pct = 100*cm_at_low/tran1.vdd_v
let range_high_pct = 100*cm_at_high/tran1.vdd_v
echo range_low_pct = $&range_low_pct
echo range_high_pct = $&range_high_pct
echo gain_peak = $&gain_peak

alter RFORCE 1e12
alter VDIFF dc=0

* FAST LINE LOAD
ac lin 1 1meg 1meg
let nfast_load_ff = imag(i(VNFAST)/v(NFAST))/(2*pi*1e6)*1e15
let pfast_load_ff = imag(i(VPFAST)/v(PFAST))/(2*pi*1e6)*1e15
echo nfast_load_ff = $&nfast_load_ff
echo pfast_load_ff = $&pfast_load_ff

* RUN TIME
* user and system ticks of this ngspice process, at 100 a second
let user_ticks = `cut -d ' ' -f 14 /proc/\$\$/stat`
let system_ticks = `cut -d ' ' -f 15 /proc/\$\$/stat`
let cpu_s = (user_ticks + system_ticks)/100
echo cpu_s = $&cpu_s
.endc
.end
