* strobe_follower: one unit of the body-tied PMOS source follower
* The input and the reference followers are four units each, on one gate line, so they run at the same
* current density and a kick on that line moves both outputs alike.

.subckt strobe_follower in out vbp vddh vss

* follower, body on its own source in its own n-well so Vsg does not move with level
* W*L = 22.5 um^2: with four units a side the pair of followers costs 1.8 mV at the pin
XMF vss in out out sky130_fd_pr__pfet_g5v0d10v5 w=45 l=0.5 nf=3
+ ad=15.0 as=15.0 pd=62 ps=62

* n-well of the follower to substrate, on out
XDW vss out sky130_fd_pr__model__parasitic__diode_pd2nw area=110 perim=44

* current source, 20 times the w=1.25 l=0.5 bias diode, 0.5 mA a unit
* short and narrow to keep its Cgd (the kick onto vbpi) and its drain junction small
XMC out vbp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 nf=2
+ ad=7.3 as=12.5 pd=31 ps=52

* wire load
CW out vss 5f

.ends strobe_follower
