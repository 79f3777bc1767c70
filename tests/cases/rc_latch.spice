* Stand-in for strobe_comparator: RC input, fixed offset and an ideal track-and-hold on the STBP rising edge
.subckt strobe_comparator vin vref stbp stbn qp qn pd ibias vddh vdd vss tau=200p offset=20m swing=0.4

* input low-pass, buffered so that the pin carries no current
Ebuf buf vss vin vss 1
R1 buf filt {tau/1p}
C1 filt vss 1p

* track while stbp is below stbn
Btrack track vss v = 0.5*(1 - tanh((v(stbp) - v(stbn))/1m))
Bhold vss hold i = 10*v(track)*(v(filt) - v(vref) - offset - v(hold))
Chold hold vss 1p

* Rleak keeps the held node from floating, which ngspice would report as a singular matrix.
Rleak hold vss 1T
Rbias ibias vss 1k

* Outputs sit at vdd - 0.2 V while tracking and split by up to swing each way once held. A quarter of
* the split grows with the held overdrive, so that decisions differ in size.
Bsplit split vss v = swing*(1 - v(track))*(0.75*tanh(v(hold)/1n) + 0.25*tanh(v(hold)/10m))
Bqp qp vss v = v(vdd, vss) - 0.2 + v(split)
Bqn qn vss v = v(vdd, vss) - 0.2 - v(split)
.ends strobe_comparator
