* strobe_core: both attenuators, the aref capacitor and the preamp, the block that is drawn

.subckt strobe_core sin sref outp outn vbpt vbps vbn vddh vdd vss

* input attenuator, 0.9 kohm at the tap
XDIVI sin ain vss strobe_divider w=5.73 l=25.2

* reference attenuator, 4 times the resistance at a quarter of the current
XDIVR sref aref vss strobe_divider w=5.73 l=104.5

* aref hold, 10.8 pF in six plates; filters the reference divider's noise
XCREF1 aref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCREF2 aref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCREF3 aref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCREF4 aref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCREF5 aref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCREF6 aref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

XPRE ain aref outp outn vbpt vbps vbn vddh vdd vss strobe_preamp

* wire load
CWAIN ain vss 6f
CWAREF aref vss 6f

.ends strobe_core
