* strobe_follower: one unit of the body-tied PMOS source follower
* The input follower is four of these in parallel, the reference follower one, so both run at the same
* current density and their Vsg match at the trip point.

.subckt strobe_follower in out vbp vddh vss

* follower, body on its own source in its own n-well so Vsg does not move with level
* W*L = 45 um^2 holds its share of the offset (1.8 mV at the pin for the 1-unit reference side)
XMF vss in out out sky130_fd_pr__pfet_g5v0d10v5 w=90 l=0.5 nf=6
+ ad=24.3 as=29.7 pd=100.8 ps=123.0

* n-well of the follower to substrate (follower well is on out)
XDW vss out sky130_fd_pr__model__parasitic__diode_pd2nw area=190 perim=56

* current source, 20 times the bias diode, 0.5 mA a unit
* L = 1 keeps gm_cs/gm_f near 0.35, so its mismatch costs under 1 mV at the pin
XMC out vbp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 nf=4
+ ad=15.0 as=20.0 pd=64.0 ps=86.0

* wire load
CW out vss 8f

.ends strobe_follower
