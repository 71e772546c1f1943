* receiver sampler
.subckt sampler vdds vss ref rst_n inp inn q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18
+ q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 tap7 tap15 tap23

* clock the retiming logic from the clocks of slicers 7, 15 and 23
xdll vdds vss ref rst_n clk0 clk1 clk2 clk3 clk4 clk5 clk6 tap7 clk8 clk9 clk10 clk11 clk12 clk13 clk14 tap15
+ clk16 clk17 clk18 clk19 clk20 clk21 clk22 tap23 clk24 clk25 clk26 clk27 clk28 clk29 clk30 clk31 dll
xbank vdds vss inp inn clk0 clk1 clk2 clk3 clk4 clk5 clk6 tap7 clk8 clk9 clk10 clk11 clk12 clk13 clk14 tap15
+ clk16 clk17 clk18 clk19 clk20 clk21 clk22 tap23 clk24 clk25 clk26 clk27 clk28 clk29 clk30 clk31 q0 q1 q2 q3
+ q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ bank
.ends sampler
