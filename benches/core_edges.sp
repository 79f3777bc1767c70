core_edges: the core's own dispersion, output zero crossing over the 18 dispersion ramps

* pin and threshold drive
Vi vs 0 dc 1.5 pulse(1.4 1.6 1n 0.625n 0.625n 50n 100n)
Ri vs vin 50
Vr vrs 0 1.5
Rr vrs vref 1k

* supplies and bias
Vh vddh 0 {vddh}
Vd vdd 0 {vdd}
Vpd pd 0 0
Ibias vddh ibias 100u
XBIAS ibias pd vbpf vbpt vbps vbn vddh vdd 0 strobe_bias

* followers and the threshold filter, as in the comparator
XFIN1 vin sin vbpf vddh 0 strobe_follower
XFIN2 vin sin vbpf vddh 0 strobe_follower
XFIN3 vin sin vbpf vddh 0 strobe_follower
XFIN4 vin sin vbpf vddh 0 strobe_follower
XFIN5 vin sin vbpf vddh 0 strobe_follower
XRVREF vref vrefi 0 sky130_fd_pr__res_high_po w=1.41 l=43
XCVREF1 vrefi 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVREF2 vrefi 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVREF3 vrefi 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVREF4 vrefi 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XFREF1 vrefi sref vbpf vddh 0 strobe_follower
XFREF2 vrefi sref vbpf vddh 0 strobe_follower
XFREF3 vrefi sref vbpf vddh 0 strobe_follower
XFREF4 vrefi sref vbpf vddh 0 strobe_follower
XCSREF1 sref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCSREF2 sref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

XCORE sin sref lp ln vbpt vbps vbn vddh vdd 0 vin sref strobe_core

* master held in track, slave holding, wiring between blocks as estimated in the comparator
VSTBP stbps 0 {vdd - 0.98}
VSTBN stbns 0 {vdd - 0.38}
RSTBP stbps stbp 50
RSTBN stbns stbn 50
XMASTER lp ln stbp stbn mp mn vbn vdd 0 strobe_latch
XSLAVE mp mn stbn stbp qp qn vbn vdd 0 strobe_latch
CQP qp 0 20f
CQN qn 0 20f
CWSIN sin 0 15f
CWSREF sref 0 15f
CWLP lp 0 8f
CWLN ln 0 8f
CWMP mp 0 8f
CWMN mn 0 8f

.save v(vs) v(lp) v(ln)

.control
set num_threads=1

* DC trip level at the source, 0.5 mV steps
dc vi 1.45 1.55 0.5m
let diff = v(lp) - v(ln)
meas dc vtrip when diff=0 cross=1
echo "trip_v = $&vtrip"
set dcplot = $curplot
setplot const
let trip = {$dcplot}.vtrip

* 18 ramps, 0 to 100 % in 1.25 times the 10-90 % time
let delays = vector(18)
let count = 0
let start = 1n
foreach t1090 0.5 1 3
  foreach swing 0.2 1.0 3.0
    foreach dir 1 -1
      setplot const
      let ramp = 1.25e-9 * $t1090
      let v1 = 1.5 - $dir * $swing / 2
      let v2 = 1.5 + $dir * $swing / 2
      let stop = start + ramp + 2.5n
      let tlabel = $t1090 * 1000
      let slabel = $swing * 1000
      if $dir > 0
        set edge = rise
      else
        set edge = fall
      end
      alter vi dc = $&v1
      alter @vi[pulse] = [ $&v1 $&v2 $&start $&ramp $&ramp 50n 100n ]
      tran 1p $&stop 0 5p
      let diff = v(lp) - v(ln)
      meas tran tcross when diff=0 cross=1
      let tsource = start + ramp * (trip - v1) / (v2 - v1)
      let delay = (tcross - tsource) * 1e12
      echo "delay_{$edge}_{$&tlabel}ps_{$&slabel}mv_ps = $&delay"
      let delays[count] = delay
      let count = count + 1
      destroy $curplot
    end
  end
end

setplot const
let dispersion = vecmax(delays) - vecmin(delays)
echo "dispersion_ps = $&dispersion"
.endc

.end
