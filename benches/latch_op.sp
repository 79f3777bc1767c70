strobe_latch operating point in track

* strobe levels and input common mode
.param stb_high = {vdd - 0.38}
.param stb_low = {vdd - 0.98}
.param vcm = {vdd - 0.2}

* supply and bias
vsup vdd 0 {vdd}
ibias vdd vbn 25u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6

* strobes through 50 ohm, hold for 1 ns and then track
vclk clks 0 pulse({stb_high} {stb_low} 1n 100p 100p 100n 200n)
vclkb clkbs 0 pulse({stb_low} {stb_high} 1n 100p 100p 100n 200n)
rclk clks clk 50
rclkb clkbs clkb 50

* inputs at the common mode
vinp inp 0 {vcm}
vinn inn 0 {vcm}

xdut inp inn clk clkb outp outn vbn vdd 0 strobe_latch

* The latch starts in hold with a full-swing state, then tracks the balanced input.
.ic v(outp)={vdd} v(outn)={vdd - 0.4}

.control
save all
+ @m.xdut.xtail.msky130_fd_pr__nfet_01v8[id] @m.xdut.xtail.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xtail.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xch1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xch2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xch3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xch4.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xct1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xct1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xct2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xct2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xct3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xct3.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xct4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xct4.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xtp1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xtp1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xtp2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xtp2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xtp3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xtp3.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xtp4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xtp4.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xtn1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xtn1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xtn2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xtn2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xtn3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xtn3.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xtn4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xtn4.msky130_fd_pr__nfet_01v8[vdsat]
tran 5p 8n

* values at the last time point
let last = length(time) - 1
let itail = @m.xdut.xtail.msky130_fd_pr__nfet_01v8[id][last]
let ihold = @m.xdut.xch1.msky130_fd_pr__nfet_01v8[id][last] + @m.xdut.xch2.msky130_fd_pr__nfet_01v8[id][last]
let ihold = ihold + @m.xdut.xch3.msky130_fd_pr__nfet_01v8[id][last] + @m.xdut.xch4.msky130_fd_pr__nfet_01v8[id][last]
let tail_vds_margin_mv = 1000 * (@m.xdut.xtail.msky130_fd_pr__nfet_01v8[vds][last] - @m.xdut.xtail.msky130_fd_pr__nfet_01v8[vdsat][last])

* worst finger of the track-side clock device and of the track pair
* (a + b - abs(a - b)) / 2 is the smaller of a and b.
let clock_vds_margin_mv = 1000 * (@m.xdut.xct1.msky130_fd_pr__nfet_01v8[vds][last] - @m.xdut.xct1.msky130_fd_pr__nfet_01v8[vdsat][last])
foreach finger xct2 xct3 xct4
  let margin = 1000 * (@m.xdut.{$finger}.msky130_fd_pr__nfet_01v8[vds][last] - @m.xdut.{$finger}.msky130_fd_pr__nfet_01v8[vdsat][last])
  let clock_vds_margin_mv = (clock_vds_margin_mv + margin - abs(clock_vds_margin_mv - margin)) / 2
end
let track_vds_margin_mv = 1000 * (@m.xdut.xtp1.msky130_fd_pr__nfet_01v8[vds][last] - @m.xdut.xtp1.msky130_fd_pr__nfet_01v8[vdsat][last])
foreach finger xtp2 xtp3 xtp4 xtn1 xtn2 xtn3 xtn4
  let margin = 1000 * (@m.xdut.{$finger}.msky130_fd_pr__nfet_01v8[vds][last] - @m.xdut.{$finger}.msky130_fd_pr__nfet_01v8[vdsat][last])
  let track_vds_margin_mv = (track_vds_margin_mv + margin - abs(track_vds_margin_mv - margin)) / 2
end

let tail_current_ua = 1e6 * itail
let hold_clock_current_pa = 1e12 * ihold
let hold_leak_pct = 100 * ihold / itail
print tail_current_ua hold_clock_current_pa hold_leak_pct
print tail_vds_margin_mv clock_vds_margin_mv track_vds_margin_mv
.endc

.end
