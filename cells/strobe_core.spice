* strobe_core: both attenuators and the preamp, the block that is drawn

.subckt strobe_core sin sref outp outn vbpt vbps vbn vddh vdd vss

* input attenuator, 0.9 kohm at the tap
XDIVI sin ain vss strobe_divider w=5.73 l=25.2

* reference attenuator, 1.25 times the input one's resistance (1.1 kohm at the tap), to match the
* reference follower's four units against the input's five. It carries DC only, but the pair's gate
* charge kicks aref on every large edge, so its tap must recover as fast as ain: a larger area or a
* MIM on aref slows that recovery.
XDIVR sref aref vss strobe_divider w=5.73 l=31.8

* compensation, in 5 x 5 um MIM units (54 fF each), top plate on the tap so the bottom plate's
* parasitic sits on the stiff follower output or on vss. Feed-forward from the attenuator's top
* node with the bootstrapped poly makes it nearly flat in frequency; the unit from tap to vss sets
* the capacitive ratio near the resistive one. Separate units, drawn as one common-centroid array.
XCTI1 ain sin sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCTI2 ain sin sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCBI1 ain vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCTR1 aref sref sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCTR2 aref sref sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCBR1 aref vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

XPRE ain aref outp outn vbpt vbps vbn vddh vdd vss strobe_preamp

.ends strobe_core
