* strobe_core: both attenuators and the preamp, the block that is drawn

.subckt strobe_core sin sref outp outn vbpt vbps vbn vddh vdd vss

* input attenuator, 0.9 kohm at the tap
XDIVI sin ain vss strobe_divider w=5.73 l=25.2

* reference attenuator, 1.25 times the input one's resistance (1.1 kohm at the tap), to match the
* reference follower's four units against the input's five. aref must be nearly as stiff as ain,
* because the pair's gate charge kicks it on every large edge and a held aref keeps that step.
XDIVR sref aref vss strobe_divider w=5.73 l=31.8

* feed-forward across each attenuator: with the bootstrapped poly it makes the attenuator nearly flat in
* frequency, which takes RC at ain from 230 ps to under 60 ps at ss_hot. The input side carries the pair's
* input capacitance and gets 98 fF; the reference side, whose tap sees mostly kicks, 50 fF.
XCFI ain sin sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCFR aref sref sky130_fd_pr__cap_mim_m3_1 w=5 l=5

XPRE ain aref outp outn vbpt vbps vbn vddh vdd vss strobe_preamp

* wire load
CWAIN ain vss 6f
CWAREF aref vss 6f

.ends strobe_core
