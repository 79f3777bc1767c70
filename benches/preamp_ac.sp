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
.include cells/strobe_comparator.spice
VSTBP stbps 0 {stblo}
RSTBP stbps stbp 50
VSTBN stbns 0 {stbhi}
RSTBN stbns stbn 50

XDUT vin vref stbp stbn qp qn pd ibias vddh vdd 0 strobe_comparator
CQP qp 0 20f
CQN qn 0 20f

.control
ac dec 40 1meg 20g
let gain = vm(xdut.lp, xdut.ln) / vm(xdut.xcore.ain, xdut.xcore.aref)
let gain_pin = vm(xdut.lp, xdut.ln)
let ratio = vm(xdut.xcore.ain)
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
