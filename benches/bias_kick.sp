bias_kick: bias-line and aref disturbance after a full-swing step onto the trip point

* pin and reference drive
Vi vs 0 dc 0 pulse(0 2.81 100n 0.5n 0.5n 50u 100u)
Ri vs vin 50
Vr vrs 0 {vref}
.csparam vthresh = {vref}
Rr vrs vref 1k

* supplies and bias
Vh vddh 0 {vddh}
Vd vdd 0 {vdd}
Vpd pd 0 0
Ibias vddh ibias 100u

* the whole comparator, master held in track
.include cells/strobe_comparator.spice
VSTBP stbps 0 {vdd - 0.98}
VSTBN stbns 0 {vdd - 0.38}
RSTBP stbps stbp 50
RSTBN stbns stbn 50
XDUT vin vref stbp stbn qp qn pd ibias vddh vdd 0 strobe_comparator
CQP qp 0 20f
CQN qn 0 20f

.control
set num_threads=1

* DC trip level and slope at the source, 0.5 mV steps
let sweep_low = vthresh - 0.05
let sweep_high = vthresh + 0.05
dc vi $&sweep_low $&sweep_high 0.5m
let diff = v(xdut.xcore.ain) - v(xdut.xcore.aref)
meas dc vtrip when diff=0 cross=1
let slope = deriv(diff)
meas dc dslope find slope at=vtrip
echo "trip_v = $&vtrip"
echo "trip_slope = $&dslope"
set dcplot = $curplot
setplot const
let trip = {$dcplot}.vtrip
let gain = {$dcplot}.dslope

* The transient starts from the operating point at the rest level, so a short rest is enough;
* rest_drift_*_mv confirms it. The settled level is read 5 us after the step, where the slowest
* line (vbpf) has recovered; settle_*_mv is the last microsecond's change at the pin.
let rest = 100n
let ramp = 0.5n
let edge = rest + ramp / 2
let settled = edge + 5u
let late = settled - 1u
let stop = settled + 2n
let early = 2n
let worst_shift = 0
let worst_aref = 0

foreach dir 1 -1
  setplot const
  if $dir > 0
    set name = up
    let v1 = 0
    let v2 = trip + 10m
  else
    set name = down
    let v1 = 3.0
    let v2 = trip - 10m
  end
  alter vi dc = $&v1
  alter @vi[pulse] = [ $&v1 $&v2 $&rest $&ramp $&ramp 50u 100u ]
  tran 0.1n $&stop 0 1n

  let diff = v(xdut.xcore.ain) - v(xdut.xcore.aref)

  * rest check over the lines, aref and the core input
  let drift = 0
  foreach node v(xdut.vbpf) v(xdut.vbpt) v(xdut.vbps) v(xdut.vbn) v(xdut.xcore.aref) diff
    meas tran first find $node at=$&early
    meas tran before find $node at=$&rest
    let delta = abs(before - first)
    if delta > drift
      let drift = delta
    end
  end
  let drift_mv = drift * 1e3
  echo "rest_drift_{$name}_mv = $&drift_mv"

  * settled level at the same input
  meas tran diff_end find diff at=$&settled
  meas tran diff_late find diff at=$&late
  meas tran aref_end find v(xdut.xcore.aref) at=$&settled
  let settle = (diff_end - diff_late) / gain * 1e3
  echo "settle_{$name}_mv = $&settle"

  * bias lines 2.5 ns after the edge, against their rest level
  let t_strobe = edge + 2.5n
  foreach line vbpf vbpt vbps vbn
    meas tran before find v(xdut.$line) at=$&rest
    meas tran after find v(xdut.$line) at=$&t_strobe
    let kick = (after - before) * 1e3
    echo "{$line}_kick_{$name}_mv = $&kick"
  end

  * input-referred trip shift at the next strobe and later
  meas tran diff_strobe find diff at=$&t_strobe
  let shift = (diff_strobe - diff_end) / gain * 1e3
  echo "trip_shift_{$name}_mv = $&shift"
  foreach wait 10 50
    let t_read = edge + $wait * 1n
    meas tran diff_now find diff at=$&t_read
    let shift_later = (diff_now - diff_end) / gain * 1e3
    echo "trip_shift_{$name}_{$wait}ns_mv = $&shift_later"
  end

  * aref alone, at the node and at the pin through the measured gain
  meas tran aref_strobe find v(xdut.xcore.aref) at=$&t_strobe
  let aref_node = (aref_strobe - aref_end) * 1e3
  let aref_pin = aref_node / gain
  echo "aref_kick_node_{$name}_mv = $&aref_node"
  echo "aref_kick_{$name}_mv = $&aref_pin"

  * worst of both steps, kept with its sign
  set tranplot = $curplot
  setplot const
  let step_shift = {$tranplot}.shift
  let step_aref = {$tranplot}.aref_pin
  if abs(step_shift) > abs(worst_shift)
    let worst_shift = step_shift
  end
  if abs(step_aref) > abs(worst_aref)
    let worst_aref = step_aref
  end
  destroy $tranplot
end

setplot const
echo "trip_shift_mv = $&worst_shift"
echo "aref_kick_mv = $&worst_aref"
.endc

.end
