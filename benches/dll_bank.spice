* DLL with the whole slicer bank
.include ../cells/bank.spice
.include ../cells/dll.spice
.include ../cells/sampler.spice
.param period=16.667n start=2n edge=200p

vdds vdds 0 {vdd}

* 60 MHz reference through 50 ohm
vref refdrive 0 pulse(0 {vdd} {start} {edge} {edge} {period/2 - edge} {period})
rref refdrive ref 50

* bank inputs at BUF's output common mode through its load, 10 mV apart
* BUF's loads drop about 0.1 V (1.70 V at tt in the chain's operating point), as in bank_load.
vinp inpdrive 0 {vdd - 0.1 + 0.005}
vinn inndrive 0 {vdd - 0.1 - 0.005}
rinp inpdrive inp 330
rinn inndrive inn 330

xs vdds 0 ref rst_n inp inn q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23
+ q24 q25 q26 q27 q28 q29 q30 q31 tap7 tap15 tap23 sampler
