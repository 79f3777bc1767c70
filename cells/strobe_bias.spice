* strobe_bias: mirrors the bench's 100 uA to one decoupled gate line for each kind of current source
* In power-down pd shunts ibias to vss and pulls vbn low; the PMOS lines then rise through their
* starved diodes and every current source in the IP turns off.

.subckt strobe_bias ibias pd vbpf vbpt vbps vbn vddh vdd vss

* master diode, 100 uA
XMN0 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=21 ps=21

* power-down shunt, takes the whole bench current at pd = vdd
XMPD ibias pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=2.5 as=2.5 pd=11 ps=11

* 25 uA legs, quarter copies of the master diode
XMLF vbpf ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=1.25 as=1.25 pd=6 ps=6
XMLT vbpt ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=1.25 as=1.25 pd=6 ps=6
XMLS vbps ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=1.25 as=1.25 pd=6 ps=6

* 5 V PMOS diodes at 25 uA: the unit of the follower sources (w=1.25 l=0.5) and of the tail (w=2.5 l=1)
XMDF vbpf vbpf vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5 ad=0.63 as=0.63 pd=3.5 ps=3.5
XMDT vbpt vbpt vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=1 ad=1.25 as=1.25 pd=6 ps=6

* 1.8 V PMOS diode, the unit of the shifter sources (w=12 l=0.5 at 25 uA, about 0.2 V overdrive)
XMDS vbps vbps vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=2.6 as=3.5 pd=16 ps=23

* vbn: 100 uA from a 4x copy of the shifter unit into the NMOS diode that the latch and stage tails copy
XMPN vbn vbps vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=4 ad=10.4 as=13.9 pd=50 ps=68
XMDN vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMNPD vbn pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6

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

* wire load
CWF vbpf vss 30f
CWT vbpt vss 10f
CWS vbps vss 10f
CWN vbn vss 20f

.ends strobe_bias
