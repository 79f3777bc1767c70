* strobe_divider: res_high_po attenuator of 0.6 to ground
* Five equal units, two above the tap and three below, so the ratio is set by count. Each unit is two
* parallel strips, and every strip is its own instance so each draws its own mismatch.
* Input divider: l = 25.2 gives 1.5 kohm a strip, 750 ohm a unit, 3.75 kohm in all (0.9 kohm Thevenin).
* Reference divider: l = 31.8 gives 1.25 times that.
* The strips sit in an n-well of their own (port well). The input divider's well is driven from the
* pin, so its poly capacitance is bootstrapped instead of loading the tap, while the well's junction
* capacitance (317 fF on win in the extraction, wiring included) loads the 50 ohm pin instead of the
* follower's output. The reference divider's well sits on sref.

.subckt strobe_divider top tap vss well w=5.73 l=25.2

* upper leg, two units
XRT1A top n1 well sky130_fd_pr__res_high_po w={w} l={l}
XRT1B top n1 well sky130_fd_pr__res_high_po w={w} l={l}
XRT2A n1 tap well sky130_fd_pr__res_high_po w={w} l={l}
XRT2B n1 tap well sky130_fd_pr__res_high_po w={w} l={l}

* lower leg, three units
XRB1A tap n2 well sky130_fd_pr__res_high_po w={w} l={l}
XRB1B tap n2 well sky130_fd_pr__res_high_po w={w} l={l}
XRB2A n2 n3 well sky130_fd_pr__res_high_po w={w} l={l}
XRB2B n2 n3 well sky130_fd_pr__res_high_po w={w} l={l}
XRB3A n3 vss well sky130_fd_pr__res_high_po w={w} l={l}
XRB3B n3 vss well sky130_fd_pr__res_high_po w={w} l={l}

.ends strobe_divider
