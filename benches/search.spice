* trim search set-up
.include fixture.spice
.include logic.spice
.include ../cells/core.spice
.include ../cells/chain.spice
.param comparator_offset=0 balun=0 noise_rms=0
.param stages=1 fixed=0 code1=0 code2=0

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
+ lc1_0 lc1_1 lc1_2 lc1_3 lc1_4 lc1_5 lc2_0 lc2_1 lc2_2 lc2_3 lc2_4 lc2_5 tap1_en ltap2 lobs swap done lstage logic
xtester vdd 0 obsp obsn cmp tester offset={comparator_offset} noise={noise_rms}
xrx vdd 0 vslicer ibias inp inn outp outn obsp obsn clk dp dn g1_0 g1_1 g1_2 g2_0 g2_1 g2_2
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 tap1_en tap2_en obs_en swap stage_en rx

* Stop the search run this long after done, for the residual reading
rlate done late 120k
clate late 0 1p

* The logic is not evaluated at DC, so the noise runs hold the test-mode levels (stages on or off), and
* runs with fixed codes hold the levels of use. Each source passes the logic's output in the search.
.subckt hold in out vss pass=1 level=0
epass out high in vss {pass}
vhigh high vss {level}
.ends hold
.param forced = {max(testmode, fixed)}
xhold1_0 l1_0 g1_0 0 hold pass={1 - forced} level={forced * vdd}
xhold1_1 l1_1 g1_1 0 hold pass={1 - forced} level={forced * vdd}
xhold1_2 l1_2 g1_2 0 hold pass={1 - forced} level={forced * vdd}
xhold2_0 l2_0 g2_0 0 hold pass={1 - forced} level={forced * vdd}
xhold2_1 l2_1 g2_1 0 hold pass={1 - forced} level={forced * vdd}
xhold2_2 l2_2 g2_2 0 hold pass={1 - forced} level={forced * vdd}
xholdtap ltap2 tap2_en 0 hold pass={1 - forced} level={testmode * vdd}
xholdobs lobs obs_en 0 hold pass={1 - forced} level={testmode * vdd}
xholdstage lstage stage_en 0 hold pass={1 - forced} level={forced * stages * vdd}
xhold3_0 lc1_0 c1_0 0 hold pass={1 - fixed} level={fixed * vdd * (floor(code1 / 1) - 2 * floor(code1 / 2))}
xhold3_1 lc1_1 c1_1 0 hold pass={1 - fixed} level={fixed * vdd * (floor(code1 / 2) - 2 * floor(code1 / 4))}
xhold3_2 lc1_2 c1_2 0 hold pass={1 - fixed} level={fixed * vdd * (floor(code1 / 4) - 2 * floor(code1 / 8))}
xhold3_3 lc1_3 c1_3 0 hold pass={1 - fixed} level={fixed * vdd * (floor(code1 / 8) - 2 * floor(code1 / 16))}
xhold3_4 lc1_4 c1_4 0 hold pass={1 - fixed} level={fixed * vdd * (floor(code1 / 16) - 2 * floor(code1 / 32))}
xhold3_5 lc1_5 c1_5 0 hold pass={1 - fixed} level={fixed * vdd * (floor(code1 / 32) - 2 * floor(code1 / 64))}
xhold4_0 lc2_0 c2_0 0 hold pass={1 - fixed} level={fixed * vdd * (floor(code2 / 1) - 2 * floor(code2 / 2))}
xhold4_1 lc2_1 c2_1 0 hold pass={1 - fixed} level={fixed * vdd * (floor(code2 / 2) - 2 * floor(code2 / 4))}
xhold4_2 lc2_2 c2_2 0 hold pass={1 - fixed} level={fixed * vdd * (floor(code2 / 4) - 2 * floor(code2 / 8))}
xhold4_3 lc2_3 c2_3 0 hold pass={1 - fixed} level={fixed * vdd * (floor(code2 / 8) - 2 * floor(code2 / 16))}
xhold4_4 lc2_4 c2_4 0 hold pass={1 - fixed} level={fixed * vdd * (floor(code2 / 16) - 2 * floor(code2 / 32))}
xhold4_5 lc2_5 c2_5 0 hold pass={1 - fixed} level={fixed * vdd * (floor(code2 / 32) - 2 * floor(code2 / 64))}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Size the comparator noise from the noise at obsp - obsn in test mode, as the noise bench does
alterparam testmode = 1
reset
noise v(obsp, obsn) vin dec 20 100k 10g
setplot noise2
let rms = onoise_total
set test_rms = "$&rms"

* Repeat with every stage off, which leaves the pad buffer's own noise as a floor
alterparam stages = 0
reset
noise v(obsp, obsn) vin dec 20 100k 10g
setplot noise4
let rms = onoise_total
set floor_rms = "$&rms"
setplot new
let index = vector(1)
let rms = index * 0 + $test_rms
let floor = index * 0 + $floor_rms
wrdata trim_noise.txt index rms floor
alterparam noise_rms = $test_rms
alterparam testmode = 0
alterparam stages = 1
reset

* Stop about 80 ns after done, or 140 ns after the latest possible done (103 test clocks)
* The residual is read from a settled state, and the search's codes came out the same to six
* digits at ten times the sign-off's tolerance, so the transient runs at reltol = 1e-3.
option reltol=1e-3
stop when v(late) > 0.9
tran 0.2n 2.3u 0 1n
rusage time tranpoints traniter trancuts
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
