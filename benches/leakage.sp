nelda-strobe leakage: pin current in power-down over 0 to 3.0 V

.include cells/strobe_comparator.spice

.param stbhi = {vdd - 0.38}
.param stblo = {vdd - 0.98}

VH vddh 0 {vddh}
VD vdd 0 {vdd}
VPD pd 0 {vdd}
IBIAS vddh ibias 100u

* pin held 200 ns at each of 0, 0.5, ... 3.0 V, 10 ns steps between
VSIG sig 0 PWL(0 0 200n 0 210n 0.5 410n 0.5 420n 1.0 620n 1.0 630n 1.5 830n 1.5
+ 840n 2.0 1040n 2.0 1050n 2.5 1250n 2.5 1260n 3.0 1460n 3.0)
RSIG sig vin 50
VREFS refs 0 1.5
RREF refs vref 1k

VSTBP stbps 0 {stblo}
VSTBN stbns 0 {stbhi}
RSTBP stbps stbp 50
RSTBN stbns stbn 50

XDUT vin vref stbp stbn qp qn pd ibias vddh vdd 0 strobe_comparator

* The input attenuator's n-well hangs on the pin. Extraction gives its capacitance but no junction, so
* its reverse leakage is added here at the drawn size (2358 um2, 214 um of edge) with the kit's
* deep n-well junction, the nearest model the kit has to an n-well on the substrate.
XDWELL 0 vin sky130_fd_pr__model__parasitic__diode_ps2dn area=2358 perim=214
CQP qp 0 20f
CQN qn 0 20f

.save i(vsig) i(vh) i(vd) v(ibias) v(qp) v(qn)
.save v(xdut.lp) v(xdut.ln) v(xdut.mp) v(xdut.mn) v(xdut.vbps) v(xdut.vbn)

.control
tran 1n 1460n

* pin current at the end of each hold
let worst = 0
let k = 0
while k < 7
  let tk = 195n + k * 210n
  meas tran ik find i(vsig) at=$&tk
  if (abs(ik) > worst)
    let worst = abs(ik)
  end
  let k = k + 1
end
let iin_na = 1e9 * worst
echo "iin_na = $&iin_na"

meas tran vib find v(ibias) at=1450n
meas tran ivh find i(vh) at=1450n
meas tran ivd find i(vd) at=1450n
let ivddh_ua = -1e6 * ivh
let ivdd_ua = -1e6 * ivd
echo "ibias_v = $&vib"
echo "ivddh_ua = $&ivddh_ua"
echo "ivdd_ua = $&ivdd_ua"

* highest node on a 1.8 V gate anywhere in the run
* (the core's inner nodes have other names once it is extracted, so its outputs stand for them)
let gates = vecmax(v(xdut.lp))
let gates = max(gates, vecmax(v(xdut.ln)))
let gates = max(gates, vecmax(v(xdut.mp)))
let gates = max(gates, vecmax(v(xdut.mn)))
let gates = max(gates, vecmax(v(qp)))
let gates = max(gates, vecmax(v(qn)))
let gates = max(gates, vecmax(v(xdut.vbps)))
let gates = max(gates, vecmax(v(xdut.vbn)))
echo "gate_max_v = $&gates"
.endc

.end
