* receiver with the sampler and its logic
.include fixture.spice
.include sampler_logic.spice
.include ../cells/chain.spice
.include ../cells/bank.spice
.include ../cells/dll.spice
.include ../cells/sampler.spice
.param gain1=7 gain2=7 code1=0 code2=0
.param amplitude=4m offset=-1m lead=34n period=16.667n start=2n vctrl_lock=0.9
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

* 60 MHz reference, and a reset shorter than the first ref edge
vref refdrive 0 pulse(0 {vdd} {start} 200p 200p {period/2 - 200p} {period})
rref refdrive ref 50
vreset rst_n 0 pwl(0 0 100p 0 300p {vdd})

* Start the loop capacitor at the control voltage of the DLL locked alone
.ic v(xs.xdll.vctrl)={vctrl_lock}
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
save vdds ref outp outn xs.xdll.vctrl word_clk word0 word1 word2 word3 word4 word5 word6 word7 word8 word9
+ word10 word11 word12 word13 word14 word15 word16 word17 word18 word19 word20 word21 word22 word23 word24
+ word25 word26 word27 word28 word29 word30 word31 xs.xdll.tap0 xs.xdll.tap1 xs.xdll.tap2 xs.xdll.tap3
+ xs.xdll.tap4 xs.xdll.tap5 xs.xdll.tap6 xs.xdll.tap7 xs.xdll.tap8 xs.xdll.tap9 xs.xdll.tap10 xs.xdll.tap11
+ xs.xdll.tap12 xs.xdll.tap13 xs.xdll.tap14 xs.xdll.tap15 xs.xdll.tap16 xs.xdll.tap17 xs.xdll.tap18
+ xs.xdll.tap19 xs.xdll.tap20 xs.xdll.tap21 xs.xdll.tap22 xs.xdll.tap23 xs.xdll.tap24 xs.xdll.tap25
+ xs.xdll.tap26 xs.xdll.tap27 xs.xdll.tap28 xs.xdll.tap29 xs.xdll.tap30 xs.xdll.tap31
option reltol=1e-3 klu
run
rusage totiter traniter tranpoints time
let supply = v(vdds)
let out = v(outp) - v(outn)
let vctrl = v(xs.xdll.vctrl)
wrdata receiver.txt supply ref out vctrl word_clk word0 word1 word2 word3 word4 word5 word6 word7 word8 word9
+ word10 word11 word12 word13 word14 word15 word16 word17 word18 word19 word20 word21 word22 word23 word24
+ word25 word26 word27 word28 word29 word30 word31 xs.xdll.tap0 xs.xdll.tap1 xs.xdll.tap2 xs.xdll.tap3
+ xs.xdll.tap4 xs.xdll.tap5 xs.xdll.tap6 xs.xdll.tap7 xs.xdll.tap8 xs.xdll.tap9 xs.xdll.tap10 xs.xdll.tap11
+ xs.xdll.tap12 xs.xdll.tap13 xs.xdll.tap14 xs.xdll.tap15 xs.xdll.tap16 xs.xdll.tap17 xs.xdll.tap18
+ xs.xdll.tap19 xs.xdll.tap20 xs.xdll.tap21 xs.xdll.tap22 xs.xdll.tap23 xs.xdll.tap24 xs.xdll.tap25
+ xs.xdll.tap26 xs.xdll.tap27 xs.xdll.tap28 xs.xdll.tap29 xs.xdll.tap30 xs.xdll.tap31
.endc
.end
