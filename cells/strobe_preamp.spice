* strobe_preamp: cascoded 5 V PMOS pair, 1.8 V level shifters and an NMOS gain stage
* Polarity: outp rises when inp is above inn.

.subckt strobe_preamp inp inn outp outn vbpt vbps vbn vddh vdd vss

* tail, 32 times the bias diode, 0.8 mA
XMT1 cs vbpt vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=6.0 as=10.0 pd=26 ps=42
XMT2 cs vbpt vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=6.0 as=10.0 pd=26 ps=42
XMT3 cs vbpt vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=6.0 as=10.0 pd=26 ps=42
XMT4 cs vbpt vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=6.0 as=10.0 pd=26 ps=42

* input pair, four strips a side for the ABBA layout, body on vddh: with the body on cs an off device
* accumulates, and its whole gate capacitance then couples cs steps onto its input
* W*L = 65 um^2 a side, about 4.2 mV of the offset sigma at the pin: 1.5 times the area would take it
* toward 3.4 mV, but its gate charge and capacitance at the taps raised the settling residue at tt
* from 1.7 to 15 mV (schematic), and to 33 mV on the drawn core
XMPA1 dpa inp cs vddh sky130_fd_pr__pfet_g5v0d10v5 w=32.5 l=0.5 nf=2 ad=9.8 as=16.3 pd=40 ps=66
XMPA2 dpa inp cs vddh sky130_fd_pr__pfet_g5v0d10v5 w=32.5 l=0.5 nf=2 ad=9.8 as=16.3 pd=40 ps=66
XMPA3 dpa inp cs vddh sky130_fd_pr__pfet_g5v0d10v5 w=32.5 l=0.5 nf=2 ad=9.8 as=16.3 pd=40 ps=66
XMPA4 dpa inp cs vddh sky130_fd_pr__pfet_g5v0d10v5 w=32.5 l=0.5 nf=2 ad=9.8 as=16.3 pd=40 ps=66
XMPB1 dpb inn cs vddh sky130_fd_pr__pfet_g5v0d10v5 w=32.5 l=0.5 nf=2 ad=9.8 as=16.3 pd=40 ps=66
XMPB2 dpb inn cs vddh sky130_fd_pr__pfet_g5v0d10v5 w=32.5 l=0.5 nf=2 ad=9.8 as=16.3 pd=40 ps=66
XMPB3 dpb inn cs vddh sky130_fd_pr__pfet_g5v0d10v5 w=32.5 l=0.5 nf=2 ad=9.8 as=16.3 pd=40 ps=66
XMPB4 dpb inn cs vddh sky130_fd_pr__pfet_g5v0d10v5 w=32.5 l=0.5 nf=2 ad=9.8 as=16.3 pd=40 ps=66

* bleeds, 50 uA into each cascode source: they keep an off side's cascode conducting, so its source
* node stays near its operating level instead of collapsing by 0.8 V and holding the recovery for 0.35 ns
XMBA dpa vbpt vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=11 ps=11
XMBB dpb vbpt vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=11 ps=11

* cascodes, gates on vss: their sources sit one Vsg up, which keeps the pair saturated down to ain = 0.6 V
* and hides the pair's Cgd from the outputs
XMCA pa vss dpa vddh sky130_fd_pr__pfet_g5v0d10v5 w=65 l=0.5 nf=4 ad=19.5 as=26.0 pd=76 ps=100
XMCB pb vss dpb vddh sky130_fd_pr__pfet_g5v0d10v5 w=65 l=0.5 nf=4 ad=19.5 as=26.0 pd=76 ps=100

* kick neutralization, one 2.83 x 2.83 um MIM (about 16 fF), top plate on inn: on a rising inp, cs
* pushes charge onto inn through the B devices' gate-source capacitance, and inn would shed it through
* the reference attenuator with a 350 ps tail that fast edges cut short. pa falls on the same edge and
* takes most of that charge back. 3.94 um overcorrects and raises the settling residue at ss_hot.
* After a fall from the top rail pa swings 0.5 V as the A side turns on from off (0.16 V after a rise
* from 0 V), and its charge reaches aref about 300 ps after the kick: decide then misses the high bit
* after the 3.0 V rail at 0.2 V at ss_hot and ss_cold. On the rise from 0 V pa swings too little to take
* the kick through the aref side's overlap, and decide misses the high bit after it at 2.8 V at tt and
* ff_cold (design notes, Decide after the 3.0 V rail at 0.2 V).
XCN inn pa sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83

* loads to vss, 1.1 kohm: two 2.2 kohm strips each, 0.5 V drop at balance
* 0.5 V is as high as pa may sit: the shifter's Vsg of 0.85 V and its source's 0.3 V must fit under
* vdd at 1.71 V
XRLA1 pa vss vss sky130_fd_pr__res_high_po w=2.85 l=18.0
XRLA2 pa vss vss sky130_fd_pr__res_high_po w=2.85 l=18.0
XRLB1 pb vss vss sky130_fd_pr__res_high_po w=2.85 l=18.0
XRLB2 pb vss vss sky130_fd_pr__res_high_po w=2.85 l=18.0

* level shifters, 0.25 mA each, body on the source and minimum length, since pfet_01v8's threshold
* is near 1 V at l=0.3 and longer; W*L = 9 um^2 each, 2 mV of Vt mismatch
XMSA vss pa sa sa sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 ad=17.4 as=18.9 pd=70 ps=76
XMSB vss pb sb sb sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 ad=17.4 as=18.9 pd=70 ps=76
* shifter sources, 10 times the bias diode, 0.2 V of Vdsat
XMIA sa vbps vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=12 ad=34.8 as=37.7 pd=140 ps=152
XMIB sb vbps vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=12 ad=34.8 as=37.7 pd=140 ps=152

* 1.8 V stage, 0.25 mA a side into 800 ohm: output common mode vdd - 0.2 V, gain about 3
* W*L = 18 um^2 a device, 0.8 mV of Vt mismatch
XMNA outp sa cn vss sky130_fd_pr__nfet_01v8 w=60 l=0.3 nf=12 ad=17.4 as=18.9 pd=70 ps=76
XMNB outn sb cn vss sky130_fd_pr__nfet_01v8 w=60 l=0.3 nf=12 ad=17.4 as=18.9 pd=70 ps=76
* stage tail, 20 units of the w=4 l=2 vbn diode (500 uA)
XMNT cn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=20 ad=1.16 as=1.16 pd=8.6 ps=8.6
XRDA1 vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=13.0
XRDA2 vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=13.0
XRDB1 vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=13.0
XRDB2 vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=13.0

.ends strobe_preamp
