* strobe_core: both attenuators and the preamp, the block that is drawn

.subckt strobe_core sin sref outp outn vbpt vbps vbn vddh vdd vss win wref

* input attenuator, 0.9 kohm at the tap
XDIVI sin ain vss win strobe_divider w=5.73 l=25.2

* reference attenuator, 1.25 times the input one's resistance (1.1 kohm at the tap), to match the
* reference follower's four units against the input's five. It carries DC only, but the pair's gate
* charge kicks aref on every large edge, so its tap must recover as fast as ain: a larger area or a
* MIM from aref to a quiet node slows that recovery. The preamp's neutralizing MIM from pa takes most
* of the kick back instead.
XDIVR sref aref vss wref strobe_divider w=5.73 l=31.8

* feed-forward across the input attenuator, two 4.58 x 4.58 um MIM units (about 45 fF each at the
* nominal corner), top plate on the tap so
* the bottom plate's parasitic sits on the follower output. With the poly bootstrapped by its well it
* makes the attenuator nearly flat in frequency. No MIM goes from either tap to vss: every
* femtofarad there slows the tail after a full-swing step (a tap-to-vss unit on each side tripled the
* residue at the decide strobe), and aref must shed the pair's gate charge as fast as it can.
* Larger units help the 2.8 V decide case at tt and ff_cold and hurt the 0.2 V case at the slow corners,
* and no size holds both (design notes, The 2.8 V case and the feed-forward MIM).
XCTI1 ain sin sky130_fd_pr__cap_mim_m3_1 w=4.58 l=4.58
XCTI2 ain sin sky130_fd_pr__cap_mim_m3_1 w=4.58 l=4.58

XPRE ain aref outp outn vbpt vbps vbn vddh vdd vss strobe_preamp

.ends strobe_core
