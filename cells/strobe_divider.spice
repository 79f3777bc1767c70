* strobe_divider: res_high_po attenuator of 0.6 to ground
* Five equal units, two above the tap and three below, so the ratio is set by count. Each unit is ten
* parallel strips of w = 1.41, and every strip is its own instance so each draws its own mismatch.
* Input divider: l = 21.7 gives 5.28 kohm a strip, 528 ohm a unit, 2.64 kohm in all (0.63 kohm
* Thevenin), 0.7 of the first divider's (two w = 5.73 strips a unit at l = 25.2) on 1.06 times its
* poly area. The tap recovers from a full swing sooner, and the larger poly area, bootstrapped by the
* pin through the well, raises the attenuator's gain near 2 GHz, where most of the input-referred
* noise lies (design notes, Attenuator strips at 0.7 of the resistance).
* Reference divider: l = 27.39 gives 1.25 times that.
* The strips sit in an n-well of their own (port well). The input divider's well is driven from the
* pin, so its poly capacitance is bootstrapped instead of loading the tap, while the well's junction
* capacitance loads the 50 ohm pin instead of the follower's output. The reference divider's well
* sits on sref.

.subckt strobe_divider top tap vss well w=1.41 l=21.7

* upper leg, two units
XRT1A top n1 well sky130_fd_pr__res_high_po w={w} l={l}
XRT1B top n1 well sky130_fd_pr__res_high_po w={w} l={l}
XRT1C top n1 well sky130_fd_pr__res_high_po w={w} l={l}
XRT1D top n1 well sky130_fd_pr__res_high_po w={w} l={l}
XRT1E top n1 well sky130_fd_pr__res_high_po w={w} l={l}
XRT1F top n1 well sky130_fd_pr__res_high_po w={w} l={l}
XRT1G top n1 well sky130_fd_pr__res_high_po w={w} l={l}
XRT1H top n1 well sky130_fd_pr__res_high_po w={w} l={l}
XRT1I top n1 well sky130_fd_pr__res_high_po w={w} l={l}
XRT1J top n1 well sky130_fd_pr__res_high_po w={w} l={l}
XRT2A n1 tap well sky130_fd_pr__res_high_po w={w} l={l}
XRT2B n1 tap well sky130_fd_pr__res_high_po w={w} l={l}
XRT2C n1 tap well sky130_fd_pr__res_high_po w={w} l={l}
XRT2D n1 tap well sky130_fd_pr__res_high_po w={w} l={l}
XRT2E n1 tap well sky130_fd_pr__res_high_po w={w} l={l}
XRT2F n1 tap well sky130_fd_pr__res_high_po w={w} l={l}
XRT2G n1 tap well sky130_fd_pr__res_high_po w={w} l={l}
XRT2H n1 tap well sky130_fd_pr__res_high_po w={w} l={l}
XRT2I n1 tap well sky130_fd_pr__res_high_po w={w} l={l}
XRT2J n1 tap well sky130_fd_pr__res_high_po w={w} l={l}

* lower leg, three units
XRB1A tap n2 well sky130_fd_pr__res_high_po w={w} l={l}
XRB1B tap n2 well sky130_fd_pr__res_high_po w={w} l={l}
XRB1C tap n2 well sky130_fd_pr__res_high_po w={w} l={l}
XRB1D tap n2 well sky130_fd_pr__res_high_po w={w} l={l}
XRB1E tap n2 well sky130_fd_pr__res_high_po w={w} l={l}
XRB1F tap n2 well sky130_fd_pr__res_high_po w={w} l={l}
XRB1G tap n2 well sky130_fd_pr__res_high_po w={w} l={l}
XRB1H tap n2 well sky130_fd_pr__res_high_po w={w} l={l}
XRB1I tap n2 well sky130_fd_pr__res_high_po w={w} l={l}
XRB1J tap n2 well sky130_fd_pr__res_high_po w={w} l={l}
XRB2A n2 n3 well sky130_fd_pr__res_high_po w={w} l={l}
XRB2B n2 n3 well sky130_fd_pr__res_high_po w={w} l={l}
XRB2C n2 n3 well sky130_fd_pr__res_high_po w={w} l={l}
XRB2D n2 n3 well sky130_fd_pr__res_high_po w={w} l={l}
XRB2E n2 n3 well sky130_fd_pr__res_high_po w={w} l={l}
XRB2F n2 n3 well sky130_fd_pr__res_high_po w={w} l={l}
XRB2G n2 n3 well sky130_fd_pr__res_high_po w={w} l={l}
XRB2H n2 n3 well sky130_fd_pr__res_high_po w={w} l={l}
XRB2I n2 n3 well sky130_fd_pr__res_high_po w={w} l={l}
XRB2J n2 n3 well sky130_fd_pr__res_high_po w={w} l={l}
XRB3A n3 vss well sky130_fd_pr__res_high_po w={w} l={l}
XRB3B n3 vss well sky130_fd_pr__res_high_po w={w} l={l}
XRB3C n3 vss well sky130_fd_pr__res_high_po w={w} l={l}
XRB3D n3 vss well sky130_fd_pr__res_high_po w={w} l={l}
XRB3E n3 vss well sky130_fd_pr__res_high_po w={w} l={l}
XRB3F n3 vss well sky130_fd_pr__res_high_po w={w} l={l}
XRB3G n3 vss well sky130_fd_pr__res_high_po w={w} l={l}
XRB3H n3 vss well sky130_fd_pr__res_high_po w={w} l={l}
XRB3I n3 vss well sky130_fd_pr__res_high_po w={w} l={l}
XRB3J n3 vss well sky130_fd_pr__res_high_po w={w} l={l}

.ends strobe_divider
