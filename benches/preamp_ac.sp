nelda-strobe preamp AC: gain and bandwidth of the core loaded by the master in track

.param stbhi = {vdd - 0.38}
.param stblo = {vdd - 0.98}

VH vddh 0 {vddh}
VD vdd 0 {vdd}
VPD pd 0 0
IBIAS vddh ibias 100u

VSIG sig 0 1.5 ac 1
RSIG sig vin 50
VREFS refs 0 1.5
RREF refs vref 1k
VSTBP stbp 0 {stblo}
VSTBN stbn 0 {stbhi}

XFIN1 vin sin vbpi vddh 0 strobe_follower
XFIN2 vin sin vbpi vddh 0 strobe_follower
XFIN3 vin sin vbpi vddh 0 strobe_follower
XFIN4 vin sin vbpi vddh 0 strobe_follower
XFREF vref sref vbpr vddh 0 strobe_follower
XCORE sin sref lp ln vbpt vbps vbn vddh vdd 0 strobe_core
XMASTER lp ln stbp stbn mp mn vbn vdd 0 strobe_latch
XBIAS ibias pd vbpi vbpr vbpt vbps vbn vddh vdd 0 strobe_bias

.control
ac dec 40 1meg 20g
let gain = vm(lp, ln) / vm(xcore.ain, xcore.aref)
let gain_pin = vm(lp, ln)
let ratio = vm(xcore.ain)
meas ac preamp_gain find gain at=1meg
meas ac pin_gain find gain_pin at=1meg
meas ac ain_ratio find ratio at=1meg
let g3 = preamp_gain / sqrt(2)
let p3 = pin_gain / sqrt(2)
let r3 = ain_ratio / sqrt(2)
meas ac preamp_f3db when gain=$&g3 fall=1
meas ac pin_f3db when gain_pin=$&p3 fall=1
meas ac ain_f3db when ratio=$&r3 fall=1
let preamp_bw_ghz = preamp_f3db / 1e9
let pin_bw_ghz = pin_f3db / 1e9
let ain_rc_ps = 1e12 / (2 * pi * ain_f3db)
echo "preamp_bw_ghz = $&preamp_bw_ghz"
echo "pin_bw_ghz = $&pin_bw_ghz"
echo "ain_rc_ps = $&ain_rc_ps"
.endc

.end
