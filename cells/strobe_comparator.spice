* strobe_comparator: nelda-strobe top level

.subckt strobe_comparator vin vref stbp stbn qp qn pd ibias vddh vdd vss

* input follower, five units, and reference follower, four units, on one gate line
XFIN1 vin sin vbpf vddh vss strobe_follower
XFIN2 vin sin vbpf vddh vss strobe_follower
XFIN3 vin sin vbpf vddh vss strobe_follower
XFIN4 vin sin vbpf vddh vss strobe_follower
XFIN5 vin sin vbpf vddh vss strobe_follower
XFREF1 vrefi sref vbpf vddh vss strobe_follower
XFREF2 vrefi sref vbpf vddh vss strobe_follower
XFREF3 vrefi sref vbpf vddh vss strobe_follower
XFREF4 vrefi sref vbpf vddh vss strobe_follower

* threshold filter, 10 kohm and 7.2 pF (72 ns): the threshold is DC, and whatever noise the source
* driving vref carries would otherwise reach the pair unfiltered
* Four units, not two: the reference followers' gates put about 5 % of a common kick on sref onto a
* 3.6 pF vrefi, and the filter holds it for tens of ns. 7.2 pF halves that share.
XRVREF vref vrefi vss sky130_fd_pr__res_high_po w=1.41 l=43
XCVREF1 vrefi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVREF2 vrefi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVREF3 vrefi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVREF4 vrefi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* reference follower load, 3.6 pF
* With the reference attenuator's well on sref its poly no longer shunts the follower's noise at the
* tap, which raised the noise at ss_hot by about 7 uV. Two units took it back to 0.790 mV, before the
* preamp's neutralizing MIM and the drawn cells' wiring, with which it reads 0.795 mV.
XCSREF1 sref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCSREF2 sref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* The reference attenuator's well hangs on sref, not on vrefi. On vrefi its poly and junction put
* part of every common kick on sref onto the filter, and they slow aref's recovery from the pair's
* gate charge.
XCORE sin sref lp ln vbpt vbps vbn vddh vdd vss vin sref strobe_core

* master latches on the rise of stbp, slave on its fall
XMASTER lp ln stbp stbn mp mn vbn vdd vss strobe_latch
XSLAVE mp mn stbn stbp qp qn vbn vdd vss strobe_latch

XBIAS ibias pd vbpf vbpt vbps vbn vddh vdd vss strobe_bias

* The follower, latch and bias cells are simulated here from their schematics, which carry no wiring,
* since their benches probe devices by name. Their own wiring and wells are added below: the follower's
* well junction and wire as first estimated (its extraction gives 27 fF a unit on out), and the
* latch's from its extraction (outputs 17 fF each and 7 fF between them, inputs 4 fF, so the master's
* outputs carry the slave's inputs too).
XDWIN vss sin sky130_fd_pr__model__parasitic__diode_pd2nw area=550 perim=120
XDWREF vss sref sky130_fd_pr__model__parasitic__diode_pd2nw area=440 perim=96
CFIN sin vss 25f
CFREF sref vss 20f
CLMP mp vss 21f
CLMN mn vss 21f
CLM mp mn 7f
CLQP qp vss 17f
CLQN qn vss 17f
CLQ qp qn 7f
CLLP lp vss 4f
CLLN ln vss 4f

* wire load between blocks
CWSIN sin vss 15f
CWSREF sref vss 15f
CWLP lp vss 8f
CWLN ln vss 8f
CWMP mp vss 8f
CWMN mn vss 8f
CWVBPF vbpf vss 30f
CWVBPT vbpt vss 10f
CWVBPS vbps vss 10f
CWVBN vbn vss 20f

.ends strobe_comparator
