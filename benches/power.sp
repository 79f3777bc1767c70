nelda-strobe power: supply power strobing at 400 MHz with the pin and the threshold held

.include cells/strobe_comparator.spice

.param stbhi = {vdd - 0.38}
.param stblo = {vdd - 0.98}

* supplies and bias
VH vddh 0 {vddh}
VD vdd 0 {vdd}
VPD pd 0 0
IBIAS vddh ibias 100u

* pin and threshold held, through the function bench's source resistances
VSIG sig 0 {vpin}
RSIG sig vin 50
VREFS refs 0 {vref}
RREF refs vref 1k

* strobe, as in the function bench
VSTBP stbps 0 PULSE({stblo} {stbhi} 1.5125n 100p 100p 1.15n 2.5n)
VSTBN stbns 0 PULSE({stbhi} {stblo} 1.5125n 100p 100p 1.15n 2.5n)
RSTBP stbps stbp 50
RSTBN stbns stbn 50

XDUT vin vref stbp stbn qp qn pd ibias vddh vdd 0 strobe_comparator
CQP qp 0 20f
CQN qn 0 20f

.save v(vddh) v(vdd) i(vh) i(vd) v(xdut.sin) v(xdut.sref)

.control
tran 5p 25n 0 20p

* eight whole strobe periods after the first two
let psupply = -(v(vddh) * i(vh) + v(vdd) * i(vd))
meas tran pavg avg psupply from=5n to=25n
meas tran ivh avg i(vh) from=5n to=25n
meas tran ivd avg i(vd) from=5n to=25n
meas tran vsin avg v(xdut.sin) from=5n to=25n
meas tran vsref avg v(xdut.sref) from=5n to=25n
let power_mw = 1000 * pavg
let ivddh_ma = -1000 * ivh
let ivdd_ma = -1000 * ivd
echo "power_mw = $&power_mw"
echo "ivddh_ma = $&ivddh_ma"
echo "ivdd_ma = $&ivdd_ma"
echo "sin_v = $&vsin"
echo "sref_v = $&vsref"
.endc

.end
