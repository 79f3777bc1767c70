* strobe_bias: mirrors the bench's 100 uA to one decoupled gate line for each kind of current source
* Each diode sits at the Vds of its copies, through a cascode or a replica, so the copies hold their
* design current at every corner. In power-down pd shunts ibias to vss and pulls vbn low; the PMOS
* lines then rise through their starved diodes and every current source in the IP turns off.
* Power-up needs vdd no later than vddh: with vdd low XMDNC is off, and XMPVC charges vbn toward
* vddh across the 1.8 V gates on it.

.subckt strobe_bias ibias pd vbpf vbpt vbps vbn vddh vdd vss

* master diode, four units of w=2.5 l=1 under a cascode diode at the same density
XMN0A mb mb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=1.25 as=1.25 pd=6 ps=6
XMN0B mb mb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=1.25 as=1.25 pd=6 ps=6
XMN0C mb mb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=1.25 as=1.25 pd=6 ps=6
XMN0D mb mb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=1.25 as=1.25 pd=6 ps=6
XMN0K ibias ibias mb vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=3 as=3 pd=21 ps=21

* power-down shunt, takes the whole bench current at pd = vdd
XMPD ibias pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=2.5 as=2.5 pd=11 ps=11

* 25 uA legs, one master unit each, cascoded from ibias so the unit sits at the master's Vds
* Bare, a leg's drain sits near 3 V against the master's 1.2 V, and it gave 7 % more.
XMLF lf mb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=1.25 as=1.25 pd=6 ps=6
XMLFC vbpf ibias lf vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=1.25 as=1.25 pd=6 ps=6
XMLT lt mb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=1.25 as=1.25 pd=6 ps=6
XMLTC vbpt ibias lt vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=1.25 as=1.25 pd=6 ps=6

* 5 V PMOS diodes at 25 uA: the unit of the follower sources (w=1.3 l=1) and of the tail (w=2.5 l=1)
XMDF vbpf vbpf vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1.3 l=1 ad=0.65 as=0.65 pd=3.6 ps=3.6
XMDT vbpt vbpt vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=1 ad=1.25 as=1.25 pd=6 ps=6

* vbn feed, one tail unit from vbpt in place of a 1.8 V copy of vbps, which sat 0.5 V below its diode
* The wide cascode, gate on vdd and body on its source, holds the unit's Vsd at 1.6 to 2.1 V, near
* the diode's and the tail's.
XMPV xv vbpt vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=1 ad=1.25 as=1.25 pd=6 ps=6
XMPVC vbn vdd xv xv sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=3 as=3 pd=21 ps=21

* vbn diode, one w=4 l=2 unit at 25 uA, the unit of the stage and latch tails (20 units each)
* Its narrow cascode, gate on vdd, holds the diode at 0.44 to 0.63 V, where the tails sit (0.36 to
* 0.64 V). At its gate voltage a copy at 0.43 V of the bare diode gave 6 % less.
XMDNC vbn vdd yn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
XMDN yn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMNPD vbn pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6

* pa replica, 12.5 uA into 18 load strips in series, 36 times the preamp's 1.1 kohm load, which
* carries 18 units (16 tail, 2 bleed) at balance
* Half a tail unit at the unit's width: w=1.25 l=1 ran 6 to 10 % high, and l=1.8 copies half a unit
* within 2.5 % at every corner.
XMRP xr vbpt vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=1.8 ad=1.25 as=1.25 pd=6 ps=6
XMRPC vpa vdd xr xr sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=11 ps=11
XRPA1 vpa vpa1 vss sky130_fd_pr__res_high_po w=2.85 l=18.0
XRPA2 vpa1 vpa2 vss sky130_fd_pr__res_high_po w=2.85 l=18.0
XRPA3 vpa2 vpa3 vss sky130_fd_pr__res_high_po w=2.85 l=18.0
XRPA4 vpa3 vpa4 vss sky130_fd_pr__res_high_po w=2.85 l=18.0
XRPA5 vpa4 vpa5 vss sky130_fd_pr__res_high_po w=2.85 l=18.0
XRPA6 vpa5 vpa6 vss sky130_fd_pr__res_high_po w=2.85 l=18.0
XRPA7 vpa6 vpa7 vss sky130_fd_pr__res_high_po w=2.85 l=18.0
XRPA8 vpa7 vpa8 vss sky130_fd_pr__res_high_po w=2.85 l=18.0
XRPA9 vpa8 vpa9 vss sky130_fd_pr__res_high_po w=2.85 l=18.0
XRPA10 vpa9 vpa10 vss sky130_fd_pr__res_high_po w=2.85 l=18.0
XRPA11 vpa10 vpa11 vss sky130_fd_pr__res_high_po w=2.85 l=18.0
XRPA12 vpa11 vpa12 vss sky130_fd_pr__res_high_po w=2.85 l=18.0
XRPA13 vpa12 vpa13 vss sky130_fd_pr__res_high_po w=2.85 l=18.0
XRPA14 vpa13 vpa14 vss sky130_fd_pr__res_high_po w=2.85 l=18.0
XRPA15 vpa14 vpa15 vss sky130_fd_pr__res_high_po w=2.85 l=18.0
XRPA16 vpa15 vpa16 vss sky130_fd_pr__res_high_po w=2.85 l=18.0
XRPA17 vpa16 vpa17 vss sky130_fd_pr__res_high_po w=2.85 l=18.0
XRPA18 vpa17 vss vss sky130_fd_pr__res_high_po w=2.85 l=18.0

* vbps diode, the shifter source unit (w=12 l=0.5 at 25 uA), over a replica shifter with its gate
* on the pa replica, so the unit's drain sits where the shifter sources' drains sit at balance
* (0.27 V from vdd at ss_cold). The bare diode at 1.17 V gave its copies 19 % less.
* The replica runs at half the shifter's density: its drain sits 0.5 V lower, which at minimum
* length raises its Vsg by about 30 mV.
XMDS xs vbps vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=2.6 as=3.5 pd=16 ps=23
XMRS vbps vpa xs xs sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=2.3 as=2.3 pd=17 ps=17

* vbps leg, one vbn unit
XMLS vbps vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6

* decoupling, each line to the supply its sources sit on, so an edge at the drains barely moves Vsg
* vbpf takes the input sources' Cgd times the pin swing; both followers share it, so what is left
* moves sin and sref alike
XCF1 vbpf vddh sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2 vbpf vddh sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF3 vbpf vddh sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF4 vbpf vddh sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF5 vbpf vddh sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF6 vbpf vddh sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF7 vbpf vddh sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF8 vbpf vddh sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF9 vbpf vddh sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF10 vbpf vddh sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF11 vbpf vddh sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT1 vbpt vddh sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT2 vbpt vddh sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT3 vbpt vddh sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCS1 vbps vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCN1 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends strobe_bias
