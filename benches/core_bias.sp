nelda-strobe core bias: the core's supply currents at balance against their design values

* The blocks are placed as in the comparator, with the core's supplies through ammeters, because the
* extracted core's devices carry no names to probe.

Vh vddh 0 {vddh}
Vd vdd 0 {vdd}
Vpd pd 0 0
Ibias vddh ibias 100u
XBIAS ibias pd vbpf vbpt vbps vbn vddh vdd 0 strobe_bias

* pin and threshold both at 1.5 V, through their source resistances
Vi vs 0 1.5
Ri vs vin 50
Vr vrs 0 1.5
Rr vrs vref 1k

XFIN1 vin sin vbpf vddh 0 strobe_follower
XFIN2 vin sin vbpf vddh 0 strobe_follower
XFIN3 vin sin vbpf vddh 0 strobe_follower
XFIN4 vin sin vbpf vddh 0 strobe_follower
XFIN5 vin sin vbpf vddh 0 strobe_follower
XRVREF vref vrefi 0 sky130_fd_pr__res_high_po w=1.41 l=43
XCVREF1 vrefi 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVREF2 vrefi 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVREF3 vrefi 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVREF4 vrefi 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XFREF1 vrefi sref vbpf vddh 0 strobe_follower
XFREF2 vrefi sref vbpf vddh 0 strobe_follower
XFREF3 vrefi sref vbpf vddh 0 strobe_follower
XFREF4 vrefi sref vbpf vddh 0 strobe_follower
XCSREF1 sref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCSREF2 sref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* core supplies through ammeters
Vcoreh vddh vddh_core 0
Vcored vdd vdd_core 0
XCORE sin sref lp ln vbpt vbps vbn vddh_core vdd_core 0 vin sref strobe_core

* master in track, slave holding
VSTBP stbps 0 {vdd - 0.98}
VSTBN stbns 0 {vdd - 0.38}
RSTBP stbps stbp 50
RSTBN stbns stbn 50
XMASTER lp ln stbp stbn mp mn vbn vdd 0 strobe_latch
XSLAVE mp mn stbn stbp qp qn vbn vdd 0 strobe_latch
CQP qp 0 20f
CQN qn 0 20f

.control
* a short transient, so the latches start from a defined state
tran 10p 10n
meas tran ih avg i(vcoreh) from=8n to=10n
meas tran id avg i(vcored) from=8n to=10n
let core_vddh_ua = 1e6 * ih
let core_vdd_ua = 1e6 * id

* vddh: four tail units of 200 uA and two 50 uA bleeds; vdd: two 250 uA shifter sources and the
* 500 uA stage tail, which draws through the stage loads
echo "branch core_vddh $&core_vddh_ua 900"
echo "branch core_vdd $&core_vdd_ua 1000"
.endc

.end
