divider_ratio: tap ratio and unit resistance of the input attenuator at the top of its range

* the core with its preamp biased off, so only the attenuators carry current
VH vddh 0 {vddh}
VD vdd 0 {vdd}
Vtop top 0 4.1
Vref rtop 0 4.1
XCORE top rtop outp outn vddh vdd 0 vddh vdd 0 top rtop strobe_core

.control
set num_threads=1
op
let current = -i(vtop)
let ratio = v(xcore.ain) / v(top)
let total_ohm = v(top) / current
* The extracted core leaves the divider's inner nodes unnamed, so a unit is read as a fifth of the string.
let unit_ohm = total_ohm / 5
print ratio unit_ohm total_ohm
.endc

.end
