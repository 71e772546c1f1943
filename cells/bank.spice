* slicer bank
.subckt bank vdds vss inp inn
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk8 clk9 clk10 clk11 clk12 clk13 clk14 clk15 clk16 clk17 clk18 clk19 clk20 clk21 clk22 clk23 clk24 clk25 clk26 clk27 clk28 clk29 clk30 clk31
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31

* sample on clock k, outn kept inside
xslicer0 vdds vss inp inn clk0 q0 qn0 slicer
xslicer1 vdds vss inp inn clk1 q1 qn1 slicer
xslicer2 vdds vss inp inn clk2 q2 qn2 slicer
xslicer3 vdds vss inp inn clk3 q3 qn3 slicer
xslicer4 vdds vss inp inn clk4 q4 qn4 slicer
xslicer5 vdds vss inp inn clk5 q5 qn5 slicer
xslicer6 vdds vss inp inn clk6 q6 qn6 slicer
xslicer7 vdds vss inp inn clk7 q7 qn7 slicer
xslicer8 vdds vss inp inn clk8 q8 qn8 slicer
xslicer9 vdds vss inp inn clk9 q9 qn9 slicer
xslicer10 vdds vss inp inn clk10 q10 qn10 slicer
xslicer11 vdds vss inp inn clk11 q11 qn11 slicer
xslicer12 vdds vss inp inn clk12 q12 qn12 slicer
xslicer13 vdds vss inp inn clk13 q13 qn13 slicer
xslicer14 vdds vss inp inn clk14 q14 qn14 slicer
xslicer15 vdds vss inp inn clk15 q15 qn15 slicer
xslicer16 vdds vss inp inn clk16 q16 qn16 slicer
xslicer17 vdds vss inp inn clk17 q17 qn17 slicer
xslicer18 vdds vss inp inn clk18 q18 qn18 slicer
xslicer19 vdds vss inp inn clk19 q19 qn19 slicer
xslicer20 vdds vss inp inn clk20 q20 qn20 slicer
xslicer21 vdds vss inp inn clk21 q21 qn21 slicer
xslicer22 vdds vss inp inn clk22 q22 qn22 slicer
xslicer23 vdds vss inp inn clk23 q23 qn23 slicer
xslicer24 vdds vss inp inn clk24 q24 qn24 slicer
xslicer25 vdds vss inp inn clk25 q25 qn25 slicer
xslicer26 vdds vss inp inn clk26 q26 qn26 slicer
xslicer27 vdds vss inp inn clk27 q27 qn27 slicer
xslicer28 vdds vss inp inn clk28 q28 qn28 slicer
xslicer29 vdds vss inp inn clk29 q29 qn29 slicer
xslicer30 vdds vss inp inn clk30 q30 qn30 slicer
xslicer31 vdds vss inp inn clk31 q31 qn31 slicer

* add the bank wire
* About 350 um of input line runs along the 32 slicers, at the 0.1 fF/um of the route from BUF.
* Its resistance, under 100 ohm, puts the line's own pole above 15 GHz, so it is left out as in
* every estimated wire load.
cwinp inp vss 35f
cwinn inn vss 35f
.ends bank
