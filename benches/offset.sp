nelda-strobe offset: signed trip point at the pin minus the threshold, one mismatch sample a run

.include cells/strobe_comparator.spice

.param stbhi = {vdd - 0.38}
.param stblo = {vdd - 0.98}
.param trip = {vref}
.csparam vthresh = {vref}

VH vddh 0 {vddh}
VD vdd 0 {vdd}
VPD pd 0 0
IBIAS vddh ibias 100u

VSIG sig 0 {trip}
RSIG sig vin 50
VREFS refs 0 {vref}
RREF refs vref 1k

* one strobe, 50 % of the rising stbp at 3.5625 ns
VSTBP stbps 0 PWL(0 {stblo} 3.5125n {stblo} 3.6125n {stbhi})
VSTBN stbns 0 PWL(0 {stbhi} 3.5125n {stbhi} 3.6125n {stblo})
RSTBP stbps stbp 50
RSTBN stbns stbn 50

XDUT vin vref stbp stbn qp qn pd ibias vddh vdd 0 strobe_comparator
CQP qp 0 20f
CQN qn 0 20f

.save v(qp) v(qn)

.control
* bisect the DC pin level over +-60 mV to 29 uV
let lo = vthresh - 0.06
let hi = vthresh + 0.06
let step = 0
let weakest = 10
while step < 12
  let mid = (lo + hi) / 2
  alterparam trip = $&mid
  reset
  tran 20p 4.6n
  let dq = v(qp) - v(qn)
  meas tran dmid find dq at=4.5625n
  if (abs(dmid) < weakest)
    let weakest = abs(dmid)
  end
  if (dmid > 0)
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let offset_mv = 1000 * ((lo + hi) / 2 - vthresh)
let bracket_mv = 1000 * (hi - lo)
echo "offset_mv = $&offset_mv"
echo "bracket_mv = $&bracket_mv"
.endc

.end
