nelda-strobe function: full-swing PRBS about 1.5 V, strobed mid-bit at 400 MHz

.include cells/strobe_comparator.spice

.param stbhi = {vdd - 0.38}
.param stblo = {vdd - 0.98}

* supplies and bias
VH vddh 0 {vddh}
VD vdd 0 {vdd}
VPD pd 0 0
IBIAS vddh ibias 100u

* DUT pin: held at the threshold for 5 ns, where the branch currents are read, then 24 PRBS bits
* of 0 to 3.0 V with 0.5 ns 10-90 % edges after two settling bits
VSIG sig 0 PWL(
+ 0n 1.5 5n 1.5 5.3125n 0 10n 0 10.625n 3 15n 3 15.625n 0 17.5n 0 18.125n 3 27.5n 3 28.125n 0 30n 0
+ 30.625n 3 35n 3 35.625n 0 42.5n 0 43.125n 3 47.5n 3 48.125n 0 50n 0 50.625n 3 52.5n 3 53.125n 0
+ 57.5n 0 58.125n 3 60n 3 60.625n 0 62.5n 0 63.125n 3 72n 3 )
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
.save @m.xdut.xfin2.xmc.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xdut.xfin3.xmc.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xdut.xfin4.xmc.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xdut.xfin5.xmc.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xdut.xfref1.xmc.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xdut.xfref2.xmc.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xdut.xfref3.xmc.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xdut.xfref4.xmc.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xdut.xmaster.xtail.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xslave.xtail.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xbias.xmlf.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xdut.xbias.xmlt.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xdut.xbias.xmpv.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xdut.xbias.xmls.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xbias.xmrp.msky130_fd_pr__pfet_g5v0d10v5[id]

.control
tran 2p 72n 0 20p

* whole cycles from the first counted bit
let psupply = -(v(vddh) * i(vh) + v(vdd) * i(vd))
meas tran pavg avg psupply from=10n to=70n
meas tran ivh avg i(vh) from=10n to=70n
meas tran ivd avg i(vd) from=10n to=70n
let power_mw = 1000 * pavg
echo "power_mw = $&power_mw"
let ivddh_ma = -1000 * ivh
let ivdd_ma = -1000 * ivd
echo "ivddh_ma = $&ivddh_ma"
echo "ivdd_ma = $&ivdd_ma"

* branch currents at balance, over the last strobe period before the pattern
* Each "branch" line gives the current and its design value in uA; the post step takes the errors.
* The core's own branches are read by core_bias at its supply pins, since the extracted core's
* devices carry no names.
let follower_in = 1e6 * abs(@m.xdut.xfin1.xmc.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xfin2.xmc.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xfin3.xmc.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xfin4.xmc.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xfin5.xmc.msky130_fd_pr__pfet_g5v0d10v5[id])
meas tran i_follower_in_ua avg follower_in from=2.5n to=5n
echo "branch follower_in $&i_follower_in_ua 2163"
let follower_ref = 1e6 * abs(@m.xdut.xfref1.xmc.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xfref2.xmc.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xfref3.xmc.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xfref4.xmc.msky130_fd_pr__pfet_g5v0d10v5[id])
meas tran i_follower_ref_ua avg follower_ref from=2.5n to=5n
echo "branch follower_ref $&i_follower_ref_ua 1731"
let master_tail = 1e6 * abs(@m.xdut.xmaster.xtail.msky130_fd_pr__nfet_01v8[id])
meas tran i_master_tail_ua avg master_tail from=2.5n to=5n
echo "branch master_tail $&i_master_tail_ua 500"
let slave_tail = 1e6 * abs(@m.xdut.xslave.xtail.msky130_fd_pr__nfet_01v8[id])
meas tran i_slave_tail_ua avg slave_tail from=2.5n to=5n
echo "branch slave_tail $&i_slave_tail_ua 500"
let leg_vbpf = 1e6 * abs(@m.xdut.xbias.xmlf.msky130_fd_pr__nfet_g5v0d10v5[id])
meas tran i_leg_vbpf_ua avg leg_vbpf from=2.5n to=5n
echo "branch leg_vbpf $&i_leg_vbpf_ua 25"
let leg_vbpt = 1e6 * abs(@m.xdut.xbias.xmlt.msky130_fd_pr__nfet_g5v0d10v5[id])
meas tran i_leg_vbpt_ua avg leg_vbpt from=2.5n to=5n
echo "branch leg_vbpt $&i_leg_vbpt_ua 25"
let leg_vbn = 1e6 * abs(@m.xdut.xbias.xmpv.msky130_fd_pr__pfet_g5v0d10v5[id])
meas tran i_leg_vbn_ua avg leg_vbn from=2.5n to=5n
echo "branch leg_vbn $&i_leg_vbn_ua 25"
let leg_vbps = 1e6 * abs(@m.xdut.xbias.xmls.msky130_fd_pr__nfet_01v8[id])
meas tran i_leg_vbps_ua avg leg_vbps from=2.5n to=5n
echo "branch leg_vbps $&i_leg_vbps_ua 25"
let leg_pa_replica = 1e6 * abs(@m.xdut.xbias.xmrp.msky130_fd_pr__pfet_g5v0d10v5[id])
meas tran i_leg_pa_replica_ua avg leg_pa_replica from=2.5n to=5n
echo "branch leg_pa_replica $&i_leg_pa_replica_ua 12.5"

* decisions: 1 ns after each rising stbp, and again just before the next one
compose bits values 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1
let dq = v(qp) - v(qn)
let nbits = length(bits)
let errors = 0
let weakest = 10
let k = 0
while k < nbits
  let tedge = 10n + k * 2.5n + 1.5625n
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
