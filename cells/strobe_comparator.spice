* strobe_comparator: nelda-strobe top level

.subckt strobe_comparator vin vref stbp stbn qp qn pd ibias vddh vdd vss

* input follower, five units, and reference follower, four units, on one gate line
XFIN1 vin sin vbpf vddh vss strobe_follower
XFIN2 vin sin vbpf vddh vss strobe_follower
XFIN3 vin sin vbpf vddh vss strobe_follower
XFIN4 vin sin vbpf vddh vss strobe_follower
XFIN5 vin sin vbpf vddh vss strobe_follower
XFREF1 vref sref vbpf vddh vss strobe_follower
XFREF2 vref sref vbpf vddh vss strobe_follower
XFREF3 vref sref vbpf vddh vss strobe_follower
XFREF4 vref sref vbpf vddh vss strobe_follower

XCORE sin sref lp ln vbpt vbps vbn vddh vdd vss strobe_core

* master latches on the rise of stbp, slave on its fall
XMASTER lp ln stbp stbn mp mn vbn vdd vss strobe_latch
XSLAVE mp mn stbn stbp qp qn vbn vdd vss strobe_latch

XBIAS ibias pd vbpf vbpt vbps vbn vddh vdd vss strobe_bias

* wire load between blocks
CWSIN sin vss 15f
CWSREF sref vss 15f
CWLP lp vss 8f
CWLN ln vss 8f
CWMP mp vss 8f
CWMN mn vss 8f

.ends strobe_comparator
