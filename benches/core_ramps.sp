core_ramps: front-end delay from the pin to the core's decision node over edge rate and swing

* pin and reference drive
Vi vs 0 dc 1.5 pulse(1.4 1.6 1n 0.625n 0.625n 50n 100n) ac 1
Ri vs vin 50
Vr vrs 0 1.5
Rr vrs vref 1k

* supplies and bias
Vh vddh 0 {vddh}
Vd vdd 0 {vdd}
Vpd pd 0 0
Ibias vddh ibias 100u

* the whole comparator, master held in track
.include cells/strobe_comparator.spice
VSTBP stbps 0 {vdd - 0.98}
VSTBN stbns 0 {vdd - 0.38}
RSTBP stbps stbp 50
RSTBN stbns stbn 50
XDUT vin vref stbp stbn qp qn pd ibias vddh vdd 0 strobe_comparator
CQP qp 0 20f
CQN qn 0 20f

.save all
.save @m.xdut.xfin1.xmf.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xfin2.xmf.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xdut.xfin3.xmf.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xfin4.xmf.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xdut.xfin5.xmf.msky130_fd_pr__pfet_g5v0d10v5[id]

.control
set num_threads=1

* DC trip level at the source, 0.5 mV steps
dc vi 1.45 1.55 0.5m
let diff = v(xdut.xcore.ain) - v(xdut.xcore.aref)
meas dc vtrip when diff=0 cross=1
let slope = deriv(diff)
meas dc dslope find slope at=vtrip
echo "trip_v = $&vtrip"
echo "trip_slope = $&dslope"
set dcplot = $curplot
setplot const
let trip = {$dcplot}.vtrip

* single pole at ain, from the source and from the pin
alter vi dc = $&trip
ac dec 100 1meg 100g
let gain_src = db(v(xdut.xcore.ain) / v(vs))
let gain_pin = db(v(xdut.xcore.ain) / v(vin))
let ref_src = gain_src[0] - 3
let ref_pin = gain_pin[0] - 3
meas ac f3_src when gain_src=ref_src fall=1
meas ac f3_pin when gain_pin=ref_pin fall=1
let rc_src = 1e12 / (2 * pi * f3_src)
let rc_pin = 1e12 / (2 * pi * f3_pin)
echo "ain_rc_ps = $&rc_src"
echo "ain_rc_pin_ps = $&rc_pin"

* 18 ramps, 0 to 100 % in 1.25 times the 10-90 % time
setplot const
let lags = vector(18)
let count = 0
let delay = 1n
foreach t1090 0.5 1 3
  foreach swing 0.2 1.0 3.0
    foreach dir 1 -1
      setplot const
      let ramp = 1.25e-9 * $t1090
      let v1 = 1.5 - $dir * $swing / 2
      let v2 = 1.5 + $dir * $swing / 2
      let stop = delay + ramp + 2.5n
      let tlabel = $t1090 * 1000
      let slabel = $swing * 1000
      if $dir > 0
        set edge = rise
      else
        set edge = fall
      end
      alter vi dc = $&v1
      alter @vi[pulse] = [ $&v1 $&v2 $&delay $&ramp $&ramp 50n 100n ]
      tran 1p $&stop 0 5p
      let diff = v(xdut.xcore.ain) - v(xdut.xcore.aref)
      meas tran tcross when diff=0 cross=1
      let tsource = delay + ramp * (trip - v1) / (v2 - v1)
      let lag = (tcross - tsource) * 1e12
      echo "lag_{$edge}_{$&tlabel}ps_{$&slabel}mv_ps = $&lag"
      let lags[count] = lag
      let count = count + 1

      * input follower current on the fastest full-swing rise
      if $t1090 = 0.5
        if $swing = 3.0
          if $dir > 0
            let ifollow = @m.xdut.xfin1.xmf.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xfin2.xmf.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xfin3.xmf.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xfin4.xmf.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xfin5.xmf.msky130_fd_pr__pfet_g5v0d10v5[id]
            meas tran imin min ifollow from=$&delay to=$&stop
            let imin_ma = imin * 1e3
            echo "follower_min_ma = $&imin_ma"
          end
        end
      end
      destroy $curplot
    end
  end
end

setplot const
let spread = vecmax(lags) - vecmin(lags)
echo "ain_spread_ps = $&spread"
.endc

.end
