* offset trim search
.include fixture.spice
.include logic.spice
.include ../cells/core.spice
.include ../cells/chain.spice
.param comparator_offset=0 balun=0

vdd vdd 0 {vdd}
vslicer vslicer 0 {vdd}
iibias vdd ibias 100u
vclk clk 0 0

* antenna with no signal, through a balun whose secondary shorts the inputs at DC when balun=1
vin drive 0 dc 0
xantenna drive inp inn 0 antenna
rsecondary inp inn {balun > 0.5 ? 0.5 : 1e12}

* 50 MHz test clock, reset, then test mode
vtclk tclk 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
vreset rst_n 0 pwl(0 0 40n 0 40.2n {vdd})
vtest test_en 0 pwl(0 0 200n 0 200.2n {vdd})

xlogic vdd 0 tclk rst_n test_en cmp g1_0 g1_1 g1_2 g2_0 g2_1 g2_2
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 tap1_en tap2_en obs_en done logic
xtester vdd 0 obsp obsn cmp tester offset={comparator_offset}
xrx vdd 0 vslicer ibias inp inn outp outn obsp obsn clk dp dn g1_0 g1_1 g1_2 g2_0 g2_1 g2_2
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 tap1_en tap2_en obs_en rx

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 0.2n 1.92u 0 1n
let supply = v(vdd)
let test = v(test_en)
let done = v(done)
let out = v(outp) - v(outn)
let obs = v(obsp) - v(obsn)
let trace = v(xrx.xchain.xloop.tracep) - v(xrx.xchain.xloop.tracen)
wrdata trim.txt supply test done out obs trace c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5
.endc
.end
