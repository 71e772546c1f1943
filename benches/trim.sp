* offset trim search
.include fixture.spice
.include logic.spice
.include ../cells/core.spice
.include ../cells/chain.spice
.param comparator_offset=0 balun=0 noise_rms=0

vdd vdd 0 {vdd}
vslicer vslicer 0 {vdd}
iibias vdd ibias 100u
vclk clk 0 0
ven en 0 {vdd}

* antenna with no signal, through a balun whose secondary shorts the inputs at DC when balun=1
vin drive 0 dc 0 ac 1
xantenna drive inp inn 0 antenna
rsecondary inp inn {balun > 0.5 ? 0.5 : 1e12}

* 50 MHz test clock, reset, then test mode
vtclk tclk 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
vreset rst_n 0 pwl(0 0 40n 0 40.2n {vdd})
vtest test_en 0 pwl(0 0 100n 0 100.2n {vdd})

xlogic vdd 0 tclk rst_n test_en cmp en l1_0 l1_1 l1_2 l2_0 l2_1 l2_2
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 tap1_en ltap2 lobs swap done lstage logic
xtester vdd 0 obsp obsn cmp tester offset={comparator_offset} noise={noise_rms}
xrx vdd 0 vslicer ibias inp inn outp outn obsp obsn clk dp dn g1_0 g1_1 g1_2 g2_0 g2_1 g2_2
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 tap1_en tap2_en obs_en swap stage_en rx

* The logic is not evaluated at DC, so the noise run holds the test-mode levels itself.
.subckt hold in out vss
epass out high in vss {1 - testmode}
vhigh high vss {testmode * vdd}
.ends hold
xhold1_0 l1_0 g1_0 0 hold
xhold1_1 l1_1 g1_1 0 hold
xhold1_2 l1_2 g1_2 0 hold
xhold2_0 l2_0 g2_0 0 hold
xhold2_1 l2_1 g2_1 0 hold
xhold2_2 l2_2 g2_2 0 hold
xholdtap ltap2 tap2_en 0 hold
xholdobs lobs obs_en 0 hold
xholdstage lstage stage_en 0 hold

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Size the comparator noise from the noise at obsp - obsn in test mode, as the noise bench does.
alterparam testmode = 1
reset
noise v(obsp, obsn) vin dec 20 100k 10g
setplot noise2
let rms = onoise_total
let index = vector(1)
wrdata trim_noise.txt index rms
alterparam noise_rms = $&rms
alterparam testmode = 0
reset

* Stop 80 ns after the latest done, when every stage-2 decision takes all 11 reads (199 test clocks)
tran 0.2n 4.15u 0 1n
let supply = v(vdd)
let test = v(test_en)
let done = v(done)
let out = v(outp) - v(outn)
let obs = v(obsp) - v(obsn)
let trace = v(xrx.xchain.xloop.tracep) - v(xrx.xchain.xloop.tracen)
let stage1 = v(xrx.xchain.xloop.xcore.v1p) - v(xrx.xchain.xloop.xcore.v1n)
let swapped = v(swap)
wrdata trim.txt supply test done swapped out obs trace stage1 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5
.endc
.end
