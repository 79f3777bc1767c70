nelda-strobe noise: input-referred noise with the master in track, an estimate from .noise

.include cells/strobe_comparator.spice

.param stbhi = {vdd - 0.38}
.param stblo = {vdd - 0.98}

VH vddh 0 {vddh}
VD vdd 0 {vdd}
VPD pd 0 0
IBIAS vddh ibias 100u

VSIG sig 0 1.5 ac 1
RSIG sig vin 50
VREFS refs 0 1.5
RREF refs vref 1k

* master held in track
VSTBP stbps 0 {stblo}
VSTBN stbns 0 {stbhi}
RSTBP stbps stbp 50
RSTBN stbns stbn 50

XDUT vin vref stbp stbn qp qn pd ibias vddh vdd 0 strobe_comparator
CQP qp 0 20f
CQN qn 0 20f

.control
* ngspice has no periodic noise analysis, so the clocked circuit is taken in its track state
noise v(xdut.mp, xdut.mn) vsig dec 20 1k 2G
setplot noise2
let vn_in_mv = 1000 * inoise_total
echo "vn_in_mv = $&vn_in_mv"
setplot noise1
wrdata noise_density.txt inoise_spectrum
let n = length(frequency)
let k = 0
let e100m = 1
let e1g = 1
let e2g = 1
while k < n
  if (abs(log10(frequency[k] / 1e8)) < e100m)
    let e100m = abs(log10(frequency[k] / 1e8))
    let d100m = inoise_spectrum[k] * 1e9
  end
  if (abs(log10(frequency[k] / 1e9)) < e1g)
    let e1g = abs(log10(frequency[k] / 1e9))
    let d1g = inoise_spectrum[k] * 1e9
  end
  if (abs(log10(frequency[k] / 2e9)) < e2g)
    let e2g = abs(log10(frequency[k] / 2e9))
    let d2g = inoise_spectrum[k] * 1e9
  end
  let k = k + 1
end
echo "density_100mhz_nv = $&d100m"
echo "density_1ghz_nv = $&d1g"
echo "density_2ghz_nv = $&d2g"
.endc

.end
