* strobe_core: both attenuators and the preamp, the block that is drawn

.subckt strobe_core sin sref outp outn vbpt vbps vbn vddh vdd vss win wref

* input attenuator, 0.63 kohm at the tap
XDIVI sin ain vss win strobe_divider w=1.41 l=21.7

* reference attenuator, 1.25 times the input one's resistance (0.79 kohm at the tap), to match the
* reference follower's four units against the input's five. It carries DC only, but the pair's gate
* charge kicks aref on every large edge, so its tap must recover as fast as ain: a larger area or a
* MIM from aref to a quiet node slows that recovery. The preamp's neutralizing MIM from pa takes most
* of the kick back instead.
XDIVR sref aref vss wref strobe_divider w=1.41 l=27.39

* feed-forward across the input attenuator, two 3.97 x 3.97 um MIM units (about 34 fF each at the
* nominal corner), top plate on the tap so
* the bottom plate's parasitic sits on the follower output. With the poly bootstrapped by its well it
* makes the attenuator nearly flat in frequency. No MIM goes from either tap to vss: every
* femtofarad there slows the tail after a full-swing step (a tap-to-vss unit on each side tripled the
* residue at the decide strobe), and aref must shed the pair's gate charge as fast as it can.
* Larger units help the 2.8 V decide case and hurt the 0.2 V case at the slow corners. With the
* attenuators' larger poly area doing part of the feed-forward, 0.75 of the first units' area balances
* the two (design notes, Attenuator strips at 0.7 of the resistance).
XCTI1 ain sin sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97
XCTI2 ain sin sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97

XPRE ain aref outp outn vbpt vbps vbn vddh vdd vss strobe_preamp

.ends strobe_core
