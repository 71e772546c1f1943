* receiver with the sampler and its logic
.include fixture.spice
.include sampler_logic.spice
.include ../cells/chain.spice
.include ../cells/bank.spice
.include ../cells/dll.spice
.include ../cells/sampler.spice
.param gain1=7 gain2=7 code1=0 code2=0
.param amplitude=4m offset=-1m lead=34n period=16.667n start=2n vctrl_lock=0.9 ahead=8m
.tran 0.1n 222n

vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
iibias vdd ibias 100u
ven en 0 {vdd}

* pulse pattern on a DC EMF, so that every sample away from the pulses is decided too
xpattern pat 0 pattern delay={lead}
edrive pulses 0 pat 0 {amplitude}
vdc drive pulses {offset}
xantenna drive inp inn 0 antenna

xchain vdd 0 inp inn outp outn ibias obsp obsn g1_0 g1_1 g1_2 g2_0 g2_1 g2_2 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c2_0
+ c2_1 c2_2 c2_3 c2_4 c2_5 tap1_en tap2_en obs_en swap en chain
xlevels vdd 0 g1_0 g1_1 g1_2 g2_0 g2_1 g2_2 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 tap1_en
+ tap2_en obs_en swap levels
cwop outp 0 10f
cwon outn 0 10f
cobsp obsp 0 5p
cobsn obsn 0 5p

* 60 MHz reference, and a reset of the logic shorter than the first ref edge
* A reset this short leaves the DLL running, because vctrl stays far below the PFD's reset threshold.
vref refdrive 0 pulse(0 {vdd} {start} 200p 200p {period/2 - 200p} {period})
rref refdrive ref 50
vreset rst_n 0 pwl(0 0 100p 0 300p {vdd})

* start the DLL near lock with tap 31 ahead, the PFD idle and its gate closed
* The line starts empty, so the first refd edge has no tap-31 edge to meet and the closed gate drops it.
* vctrl starts 8 mV above the DLL-alone lock voltage, which puts tap 31 about 1 ns ahead of the second
* refd edge, more than the gate needs to arm.
.ic v(xs.xdll.vctrl)={vctrl_lock + ahead} v(xs.xdll.xpfd.qref)=0 v(xs.xdll.xpfd.qtap)=0 v(xs.xdll.xpfd.arm)=0
xs vdds 0 ref rst_n outp outn q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22
+ q23 q24 q25 q26 q27 q28 q29 q30 q31 tap7 tap15 tap23 sampler
xlogic vdds 0 rst_n tap7 tap15 tap23 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20
+ q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 word0 word1 word2 word3 word4 word5 word6 word7 word8 word9
+ word10 word11 word12 word13 word14 word15 word16 word17 word18 word19 word20 word21 word22 word23 word24
+ word25 word26 word27 word28 word29 word30 word31 word_clk sampler_logic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdds vdds#branch ref outp outn xs.xdll.vctrl word_clk word0 word1 word2 word3 word4 word5 word6 word7 word8 word9
+ word10 word11 word12 word13 word14 word15 word16 word17 word18 word19 word20 word21 word22 word23 word24
+ word25 word26 word27 word28 word29 word30 word31 xs.clk0 xs.clk1 xs.clk2 xs.clk3 xs.clk4 xs.clk5 xs.clk6 tap7
+ xs.clk8 xs.clk9 xs.clk10 xs.clk11 xs.clk12 xs.clk13 xs.clk14 tap15 xs.clk16 xs.clk17 xs.clk18 xs.clk19
+ xs.clk20 xs.clk21 xs.clk22 tap23 xs.clk24 xs.clk25 xs.clk26 xs.clk27 xs.clk28 xs.clk29 xs.clk30 xs.clk31
option reltol=1e-3 klu
run
rusage totiter traniter tranpoints time
let supply = v(vdds)
let out = v(outp) - v(outn)
let vctrl = v(xs.xdll.vctrl)
let current = -i(vdds)
* name each slicer's clock by its number
let clk0 = v(xs.clk0)
let clk1 = v(xs.clk1)
let clk2 = v(xs.clk2)
let clk3 = v(xs.clk3)
let clk4 = v(xs.clk4)
let clk5 = v(xs.clk5)
let clk6 = v(xs.clk6)
let clk7 = v(tap7)
let clk8 = v(xs.clk8)
let clk9 = v(xs.clk9)
let clk10 = v(xs.clk10)
let clk11 = v(xs.clk11)
let clk12 = v(xs.clk12)
let clk13 = v(xs.clk13)
let clk14 = v(xs.clk14)
let clk15 = v(tap15)
let clk16 = v(xs.clk16)
let clk17 = v(xs.clk17)
let clk18 = v(xs.clk18)
let clk19 = v(xs.clk19)
let clk20 = v(xs.clk20)
let clk21 = v(xs.clk21)
let clk22 = v(xs.clk22)
let clk23 = v(tap23)
let clk24 = v(xs.clk24)
let clk25 = v(xs.clk25)
let clk26 = v(xs.clk26)
let clk27 = v(xs.clk27)
let clk28 = v(xs.clk28)
let clk29 = v(xs.clk29)
let clk30 = v(xs.clk30)
let clk31 = v(xs.clk31)
wrdata receiver.txt supply ref out vctrl current word_clk word0 word1 word2 word3 word4 word5 word6 word7 word8 word9
+ word10 word11 word12 word13 word14 word15 word16 word17 word18 word19 word20 word21 word22 word23 word24
+ word25 word26 word27 word28 word29 word30 word31 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk8 clk9 clk10
+ clk11 clk12 clk13 clk14 clk15 clk16 clk17 clk18 clk19 clk20 clk21 clk22 clk23 clk24 clk25 clk26 clk27 clk28
+ clk29 clk30 clk31
.endc
.end
