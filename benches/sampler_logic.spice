* sampler logic in co-simulation
.subckt sampler_logic vdd vss rst_n tap7 tap15 tap23 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+ q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 word0 word1 word2 word3 word4 word5 word6 word7
+ word8 word9 word10 word11 word12 word13 word14 word15 word16 word17 word18 word19 word20 word21 word22 word23
+ word24 word25 word26 word27 word28 word29 word30 word31 word_clk
.model tobits adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p)
.model toanalog dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=200p t_fall=200p)
.model samplerctrl d_cosim simulation="$ROOT/build/cosim/sampler_cosim.so"

* slicer outputs and capture clocks in
ainputs [rst_n tap23 tap15 tap7 q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12
+ q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [drst dtap23 dtap15 dtap7 dq31 dq30 dq29 dq28 dq27 dq26 dq25 dq24 dq23 dq22 dq21 dq20 dq19 dq18 dq17 dq16
+ dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0] tobits

acontrol [drst dtap23 dtap15 dtap7 dq31 dq30 dq29 dq28 dq27 dq26 dq25 dq24 dq23 dq22 dq21 dq20 dq19 dq18 dq17
+ dq16 dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0]
+ [dword_clk dword31 dword30 dword29 dword28 dword27 dword26 dword25 dword24 dword23 dword22 dword21 dword20
+ dword19 dword18 dword17 dword16 dword15 dword14 dword13 dword12 dword11 dword10 dword9 dword8 dword7 dword6
+ dword5 dword4 dword3 dword2 dword1 dword0] samplerctrl

* word and word clock out
aoutputs [dword_clk dword31 dword30 dword29 dword28 dword27 dword26 dword25 dword24 dword23 dword22 dword21
+ dword20 dword19 dword18 dword17 dword16 dword15 dword14 dword13 dword12 dword11 dword10 dword9 dword8 dword7
+ dword6 dword5 dword4 dword3 dword2 dword1 dword0]
+ [word_clk word31 word30 word29 word28 word27 word26 word25 word24 word23 word22 word21 word20 word19 word18
+ word17 word16 word15 word14 word13 word12 word11 word10 word9 word8 word7 word6 word5 word4 word3 word2 word1
+ word0] toanalog
.ends sampler_logic
