* strobe_follower: one unit of the body-tied PMOS source follower
* The input follower is five units and the reference follower four, all on one gate line. The reference
* divider has 1.25 times the input divider's resistance, so both followers run at the same current
* density at every level and a kick on the line moves both outputs alike.

.subckt strobe_follower in out vbp vddh vss

* follower, body on its own source in its own n-well so Vsg does not move with level
* W*L = 22.5 um^2: with five and four units the pair of followers costs 1.7 mV at the pin
XMF vss in out out sky130_fd_pr__pfet_g5v0d10v5 w=45 l=0.5 nf=3
+ ad=15.0 as=15.0 pd=62 ps=62

* current source, 17.3 times the w=1.3 l=1 bias diode, 0.43 mA a unit
* Five input units give 2.16 mA: the divider's 0.74 mA at the crossing, 1.3 mA for the 280 fF at sin
* on the 3.0 V, 0.5 ns rise (4.8 V/ns), and what is left in the follower. With the drawn core's
* capacitance at sin that is less than the project's 0.2 mA (row follower_current, pending).
* Its drain sits at sin, so its Vsd spans 0.9 to 3.6 V over the pin range. At l=1 a unit carries
* 0.45 to 0.38 mA over that span at typical, so the power holds at every pin level and threshold.
* The narrow width keeps its drain junction and Cgd at sin small.
XMC out vbp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=22.5 l=1 nf=2
+ ad=6.5 as=11.3 pd=28.5 ps=47

.ends strobe_follower
