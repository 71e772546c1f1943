* whole circuit with logic
.include fixture.spice
.include logic.spice
.include ../cells/core.spice
.include ../cells/chain.spice
.param lag=0.5n start=2.56u search=1

vdd vdd 0 {vdd}
vslicer vslicer 0 {vdd}
iibias vdd ibias 100u

* 2.5 mV of planted DC offset plus 2 mV pulses in en windows once the trim is over
xpattern pat 0 window_pattern delay={start}
vplanted offset 0 2.5m
edrive drive offset pat 0 2m
xantenna drive inp inn 0 antenna

* en low through the trim, which forces the stages on, then open 40 ns of every 100 ns
ven en 0 pulse(0 {vdd} {start - 0.1n} 200p 200p 39.8n 100n)

* slicer clock, one rising edge a window after the pulse and the chain delay
vclock clkdrive 0 pulse(0 {vdd} {start + 16n + lag} 100p 100p 5n 100n)
rclock clkdrive clk 50

* 50 MHz test clock, reset, then test mode for the search only
* The search takes at most 103 test clocks, so test_en falls after 2.4 us.
vtclk tclk 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
vreset rst_n 0 pwl(0 0 40n 0 40.2n {vdd})
vtest test_en 0 pwl(0 0 200n 0 200.2n {search*vdd} 2.4u {search*vdd} 2.4002u 0)

xlogic vdd 0 tclk rst_n test_en cmp en g1_0 g1_1 g1_2 g2_0 g2_1 g2_2
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 tap1_en tap2_en obs_en swap done stage_en logic
xtester vdd 0 obsp obsn cmp tester
xrx vdd 0 vslicer ibias inp inn outp outn obsp obsn clk dp dn g1_0 g1_1 g1_2 g2_0 g2_1 g2_2
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 tap1_en tap2_en obs_en swap stage_en rx

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* with the search, then without it to show that the planted offset matters
foreach search 1 0
  alterparam search = $search
  reset
  tran 0.2n 3.35u 0 0.5n
  let supply = v(vdd)
  let test = v(test_en)
  let done = v(done)
  let enable = v(stage_en)
  let pat = v(pat)
  let clk = v(clk)
  let dp = v(dp)
  let dn = v(dn)
  wrdata system_search{$search}.txt supply test done enable pat clk dp dn
end
.endc
.end
