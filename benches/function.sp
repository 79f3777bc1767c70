nelda-strobe function: full-swing PRBS about 1.5 V, strobed mid-bit at 400 MHz

.include cells/strobe_comparator.spice

.param stbhi = {vdd - 0.38}
.param stblo = {vdd - 0.98}

* supplies and bias
VH vddh 0 {vddh}
VD vdd 0 {vdd}
VPD pd 0 0
IBIAS vddh ibias 100u

* DUT pin: 24 PRBS bits of 0 to 3.0 V, 0.5 ns 10-90 % edges, after two settling bits
VSIG sig 0 PWL(
+ 0n 0 5n 0 5.625n 3 10n 3 10.625n 0 12.5n 0 13.125n 3 22.5n 3 23.125n 0 25n 0 25.625n 3 30n 3 30.625n
+ 0 37.5n 0 38.125n 3 42.5n 3 43.125n 0 45n 0 45.625n 3 47.5n 3 48.125n 0 52.5n 0 53.125n 3 55n 3
+ 55.625n 0 57.5n 0 58.125n 3 67n 3 )
RSIG sig vin 50
VREFS refs 0 1.5
RREF refs vref 1k

* strobe, rising edge of stbp 1.5625 ns into every bit
VSTBP stbps 0 PULSE({stblo} {stbhi} 1.5125n 100p 100p 1.15n 2.5n)
VSTBN stbns 0 PULSE({stbhi} {stblo} 1.5125n 100p 100p 1.15n 2.5n)
RSTBP stbps stbp 50
RSTBN stbns stbn 50

XDUT vin vref stbp stbn qp qn pd ibias vddh vdd 0 strobe_comparator
CQP qp 0 20f
CQN qn 0 20f

.save v(qp) v(qn) v(vddh) v(vdd) i(vh) i(vd)
.save @m.xdut.xfin1.xmc.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xdut.xfref1.xmc.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xdut.xcore.xpre.xmt1.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xdut.xcore.xpre.xmia.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xcore.xpre.xmnt.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xbias.xmdf.msky130_fd_pr__pfet_g5v0d10v5[id]

.control
tran 2p 67n 0 20p

* whole cycles from the first counted bit
let psupply = -(v(vddh) * i(vh) + v(vdd) * i(vd))
meas tran pavg avg psupply from=5n to=65n
meas tran ivh avg i(vh) from=5n to=65n
meas tran ivd avg i(vd) from=5n to=65n
let power_mw = 1000 * pavg
echo "power_mw = $&power_mw"
let ivddh_ma = -1000 * ivh
let ivdd_ma = -1000 * ivd
echo "ivddh_ma = $&ivddh_ma"
echo "ivdd_ma = $&ivdd_ma"

* branch currents
meas tran ifin avg @m.xdut.xfin1.xmc.msky130_fd_pr__pfet_g5v0d10v5[id] from=5n to=65n
meas tran ifref avg @m.xdut.xfref1.xmc.msky130_fd_pr__pfet_g5v0d10v5[id] from=5n to=65n
meas tran itail avg @m.xdut.xcore.xpre.xmt1.msky130_fd_pr__pfet_g5v0d10v5[id] from=5n to=65n
meas tran ishift avg @m.xdut.xcore.xpre.xmia.msky130_fd_pr__pfet_01v8[id] from=5n to=65n
meas tran istage avg @m.xdut.xcore.xpre.xmnt.msky130_fd_pr__nfet_01v8[id] from=5n to=65n
meas tran idiode avg @m.xdut.xbias.xmdf.msky130_fd_pr__pfet_g5v0d10v5[id] from=5n to=65n
let i_follower_in_ma = 5000 * abs(ifin)
let i_follower_ref_ma = 4000 * abs(ifref)
let i_tail_ma = 4000 * abs(itail)
let i_shifter_ma = 1000 * abs(ishift)
let i_stage_ma = 1000 * abs(istage)
let i_bias_line_ua = 1e6 * abs(idiode)
echo "i_follower_in_ma = $&i_follower_in_ma"
echo "i_follower_ref_ma = $&i_follower_ref_ma"
echo "i_tail_ma = $&i_tail_ma"
echo "i_shifter_ma = $&i_shifter_ma"
echo "i_stage_ma = $&i_stage_ma"
echo "i_bias_line_ua = $&i_bias_line_ua"

* decisions: 1 ns after each rising stbp, and again just before the next one
compose bits values 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1
let dq = v(qp) - v(qn)
let nbits = length(bits)
let errors = 0
let weakest = 10
let k = 0
while k < nbits
  let tedge = 5n + k * 2.5n + 1.5625n
  let ta = tedge + 1n
  let tb = tedge + 2.4n
  meas tran da find dq at=$&ta
  meas tran db find dq at=$&tb
  let want = 2 * bits[k] - 1
  if (da * want < 0.1)
    let errors = errors + 1
  end
  if (db * want < 0.1)
    let errors = errors + 1
  end
  if (da * want < weakest)
    let weakest = da * want
  end
  if (db * want < weakest)
    let weakest = db * want
  end
  let k = k + 1
end
let weakest_mv = 1000 * weakest
echo "errors = $&errors"
echo "weakest_margin_mv = $&weakest_mv"
.endc

.end
