* strobe_latch: CML latch, transparent while clk is low

.subckt strobe_latch inp inn clk clkb outp outn vbn vdd vss

* loads, 0.41 V swing at tt and still 0.35 V at ff with low resistors
* w=4 keeps their mismatch near 0.3 %, worth about 2 mV at the outputs
xrp vdd outp vss sky130_fd_pr__res_high_po w=4 l=9.24
xrn vdd outn vss sky130_fd_pr__res_high_po w=4 l=9.24

* track pair, 4 x 5 um a side, wide for a low Vgs and headroom below
xtp1 outn inp track vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtp2 outn inp track vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtp3 outn inp track vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtp4 outn inp track vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtn1 outp inn track vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtn2 outp inn track vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtn3 outp inn track vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtn4 outp inn track vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* neutralization, 2 x 5 um a side, drain and source tied
* Their overlap cancels the track pair's Cgd. Without them a slave entering track kicks the
* master toward its last decision, about 8 mV of input hysteresis at tt.
xdp1 outp inp outp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdp2 outp inp outp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdn1 outn inn outn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdn2 outn inn outn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cross-coupled pair, 2 x 9 um a side at l=0.25: it sets most of the latch's offset (its Vt step appears
* 1.4 times larger at the input). 1.5 times the first cut's area scales the master's 1.9 mV share of
* the offset at the pin toward 1.6 mV; its drains add to the master's output pole
xlp1 outn outp hold vss sky130_fd_pr__nfet_01v8 w=9 l=0.25 ad=2.61 as=2.61 pd=18.58 ps=18.58
xlp2 outn outp hold vss sky130_fd_pr__nfet_01v8 w=9 l=0.25 ad=2.61 as=2.61 pd=18.58 ps=18.58
xln1 outp outn hold vss sky130_fd_pr__nfet_01v8 w=9 l=0.25 ad=2.61 as=2.61 pd=18.58 ps=18.58
xln2 outp outn hold vss sky130_fd_pr__nfet_01v8 w=9 l=0.25 ad=2.61 as=2.61 pd=18.58 ps=18.58

* clock pair, 4 x 10 um a side, low Vov keeps the tail saturated at ss
xct1 track clkb tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xct2 track clkb tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xct3 track clkb tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xct4 track clkb tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xch1 hold clk tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xch2 hold clk tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xch3 hold clk tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xch4 hold clk tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tail, 20 units of the w=4 l=2 vbn diode (500 uA), at the diode's density and length
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=20

.ends strobe_latch
