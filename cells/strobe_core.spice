* strobe_core: both attenuators and the preamp, the block that is drawn

.subckt strobe_core sin sref outp outn vbpt vbps vbn vddh vdd vss

* input attenuator, 0.9 kohm at the tap
XDIVI sin ain vss strobe_divider w=5.73 l=25.2

* reference attenuator, 1.25 times the input one's resistance (1.1 kohm at the tap), to match the
* reference follower's four units against the input's five. aref must be nearly as stiff as ain,
* because the pair's gate charge kicks it on every large edge and a held aref keeps that step.
XDIVR sref aref vss strobe_divider w=5.73 l=31.8

XPRE ain aref outp outn vbpt vbps vbn vddh vdd vss strobe_preamp

* wire load
CWAIN ain vss 6f
CWAREF aref vss 6f

.ends strobe_core
