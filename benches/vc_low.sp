VC-low guard threshold of the power stage, as a share of VBAT

* SUPPLY
Vcell emf 0 {vdd}
Rcell emf bat 0.2
Cdecouple bat 0 1u
Vi_power bat vbat_pin 0
Vi_ctl bat vbat_ctl 0
Vlogic vlogic 0 {vlogic}

* INDUCTOR AND VC
* VC is held by a stiff source. Each trial ends just after the wake delay, so
* the top-up that a VC-low decision starts is cut short.
Lx sw lx_mid 10u
Rlx lx_mid vc 5.24
Vvc vc_source 0 {0.15*vdd}
Rvc vc_source vc 0.1
Cvc vc 0 391.4p

* CONTROL
Vwake wake_source 0 PWL(0 0 20n 0 21n {vdd} 620n {vdd} 621n 0)
Rwake wake_source wake 1k
Rharvest harvest 0 1k
Vcode4 code4 0 {vdd}
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0

* STEP CAP
* PWL corners every 2 ns for 30 ns around the end of the wake delay hold the
* time step near 0.2 ns while the latch decides. Steps of 2 ns there gave wrong
* decisions 20 mV from the threshold. The control section places the corners
* once the first run has shown when the wake delay ends.
Vpace pace 0 PWL(0 0 1 0)
Rpace pace 0 1k

* BIAS READY
* The run starts from an operating point, where the bias block's ready detector
* has no start-up to go through. In one tt mismatch sample it sat mid-way and
* held BIAS_READY low, so the power stage takes the flag from a source.
Vready ready_source 0 {vdd}
Rready ready_source bias_ready 1k

* BLOCKS
Xbias vbat_ctl 0 wake nbias pbias nfast pfast bias_ready_own bias
Xenergize vbat_ctl 0 vc code4 code3 code2 code1 code0 en_energize nfast pfast trip energize_comparator
Xzero vbat_ctl 0 sw en_zero nfast pfast vbat_ctl 0 0 0 0 zero zero_current_comparator
Xlatch vbat_ctl 0 vc vbat_pin strobe decision ready strobed_latch
Xpower vbat_pin vbat_ctl 0 sw vc wake harvest trip zero nbias pbias bias_ready
+ en_energize en_zero strobe skip vc_low early power_stage

* LOADS
Xdown_ready vlogic 0 ready ready_l level_down
Xdown_decision vlogic 0 decision decision_l level_down
Xdown_skip vlogic 0 skip skip_l level_down
Xdown_bias vlogic 0 bias_ready_own bias_ready_l level_down
Xdown_vc_low vlogic 0 vc_low vc_low_l level_down
Cw_wake wake 0 20f
Cw_trip trip 0 10f
Cw_zero zero 0 10f
Cw_strobe strobe 0 10f
Cw_nfast nfast 0 20f
Cw_pfast pfast 0 20f
Cw_vc_low vc_low_l 0 10f

* OPERATING POINT
* Each trial starts from an operating point with VBAT on. In one tt mismatch
* sample Newton's first direct iterations took a res_xhigh_po body past the
* range of the kit model's expression (ngspice printed "2.50479e+199, 2 out
* of range for ^") before it converged. noopiter starts with gmin stepping,
* which keeps the iterates bounded; the figures of that sample moved by under
* 0.1%. A numerical aid, not part of the design.
.options noopiter

.control
set num_threads=1
let vbat_v = @vcell[dc]
let half_v = vbat_v/2
let remnant_v = 0.26*vbat_v
set vbat = "$&vbat_v"
set half = "$&half_v"
set faults = 0

* WAKE DELAY
* A first wake from a normal remnant (0.26 VBAT) finds when the wake delay ends,
* so that the trials can pace their time step there. delete all also drops the
* save list, which is therefore given again before every run.
alter vvc dc = $&remnant_v
delete all
save v(xpower.awake)
stop when v(xpower.awake) > $half
tran 0.1n 1.5u 0 2n
let last = length(time) - 1
if v(xpower.awake)[last] lt $half
  echo "guard: the wake delay did not end"
  set faults = 1
  set awake_time = 1.4u
else
  meas tran awake_at when v(xpower.awake)=$half rise=1
  set awake_time = "$&awake_at"
end
let stop_v = $awake_time + 30n
set stop_time = "$&stop_v"

* PACED STEP
let corners = vector(34)
let corners[0] = 0
let corners[1] = 0
let corner = 0
while corner < 16
  let corners[2*corner + 2] = $awake_time - 10n + 2n*corner
  let corners[2*corner + 3] = 1m*(corner % 2)
  let corner = corner + 1
end
alter @vpace[pwl] = corners

* TRIALS
* One wake a trial, ended 30 ns after the wake delay or as soon as VC_LOW is
* set. The first pair sits 0.03 VBAT either side of the design value (0.15
* VBAT). A side that misses steps out to the limit and then to 0.05 or 0.3
* VBAT, so the bracket printed is the highest level that set VC_LOW and the
* lowest that left it clear. Values that must outlive a trial's plot are kept
* in shell variables.
set set_at = 0
set clear_at = 1
set trials = 0
foreach side 0 1
  if $side = 0
    set levels = ( 0.12 0.1 0.05 )
  else
    set levels = ( 0.18 0.2 0.3 )
  end
  foreach ratio $levels
    * a clear level below the design value already closes the bracket
    if $clear_at lt 1
      if $side = 1
        break
      end
    end
    let level_v = $ratio*$vbat
    alter vvc dc = $&level_v
    delete all
    save v(vc_low) v(xpower.awake)
    save @m.xpower.xgds.msky130_fd_pr__pfet_g5v0d10v5[id]
    save @m.xpower.xgt.msky130_fd_pr__pfet_g5v0d10v5[id]
    save @m.xpower.xgckp.msky130_fd_pr__pfet_g5v0d10v5[id]
    save @m.xpower.xgbp.msky130_fd_pr__pfet_g5v0d10v5[id]
    save @m.xpower.xgap.msky130_fd_pr__pfet_g5v0d10v5[id]
    save @m.xpower.xgrp1.msky130_fd_pr__pfet_g5v0d10v5[id]
    save @m.xpower.xgrp2.msky130_fd_pr__pfet_g5v0d10v5[id]
    save @m.xpower.xgrp3.msky130_fd_pr__pfet_g5v0d10v5[id]
    stop when v(xpower.awake) > $half when v(vc_low) > $half
    tran 0.1n $stop_time 0 2n
    let last = length(time) - 1
    let flag_v = v(vc_low)[last] gt $half
    set flag = "$&flag_v"
    let trials_v = $trials + 1
    set trials = "$&trials_v"
    echo "trial $trials: VC at $ratio VBAT, VC_LOW $flag"
    if v(xpower.awake)[last] lt $half
      echo "guard: the wake delay did not end in trial $trials"
      let faults_v = $faults + 1
      set faults = "$&faults_v"
    end
    if $flag = 1
      if $ratio gt $set_at
        set set_at = $ratio
      end
      if $side = 0
        break
      end
    else
      if $ratio lt $clear_at
        set clear_at = $ratio
      end
      * guard charge from VBAT_CTL
      let guard_current = @m.xpower.xgds.msky130_fd_pr__pfet_g5v0d10v5[id]
      let guard_current = guard_current + @m.xpower.xgt.msky130_fd_pr__pfet_g5v0d10v5[id]
      let guard_current = guard_current + @m.xpower.xgckp.msky130_fd_pr__pfet_g5v0d10v5[id]
      let guard_current = guard_current + @m.xpower.xgbp.msky130_fd_pr__pfet_g5v0d10v5[id]
      let guard_current = guard_current + @m.xpower.xgap.msky130_fd_pr__pfet_g5v0d10v5[id]
      let guard_current = guard_current + @m.xpower.xgrp1.msky130_fd_pr__pfet_g5v0d10v5[id]
      let guard_current = guard_current + @m.xpower.xgrp2.msky130_fd_pr__pfet_g5v0d10v5[id]
      let guard_current = guard_current + @m.xpower.xgrp3.msky130_fd_pr__pfet_g5v0d10v5[id]
      meas tran guard_charge integ guard_current from=0 to=$stop_time
      let charge_v = guard_charge*1e12
      set guard_charge_pc = "$&charge_v"
      if $side = 1
        break
      end
    end
  end
end
if $set_at = 0
  echo "guard: VC_LOW clear at 0.05 VBAT"
  let faults_v = $faults + 1
  set faults = "$&faults_v"
end
if $clear_at = 1
  echo "guard: VC_LOW set at 0.3 VBAT"
  let faults_v = $faults + 1
  set faults = "$&faults_v"
end
echo guard_faults = $faults
echo trials = $trials
if $faults = 0
  echo threshold_low = $set_at
  echo threshold_high = $clear_at
end

* CHARGE PER WAKE
* The charge comes from the trial at the bracket's upper edge, which runs the
* whole 30 ns and decides as a normal remnant does. At tt it reads 1.5% above a
* run from 0.26 VBAT, so no wake of its own is spent on it.
if $clear_at lt 1
  echo guard_charge_pc = $guard_charge_pc
  let guard_current_na = $guard_charge_pc*1.3
  echo guard_current_na = $&guard_current_na
end

* RUN TIME
let user_ticks = `cut -d ' ' -f 14 /proc/\$\$/stat`
let system_ticks = `cut -d ' ' -f 15 /proc/\$\$/stat`
let cpu_s = (user_ticks + system_ticks)/100
echo cpu_s = $&cpu_s
.endc
.end
