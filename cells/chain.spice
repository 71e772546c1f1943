* chain
.subckt chain vdd vss inp inn outp outn ibias obsp obsn g1_0 g1_1 g1_2 g2_0 g2_1 g2_2
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 tap1_en tap2_en obs_en swap en
xloop vdd vss inp inn outp outn ibias obsp obsn g1_0 g1_1 g1_2 g2_0 g2_1 g2_2
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 tap1_en tap2_en obs_en swap en inp inn chain_open
.ends chain

* The TIA feedback ends are pins here, so that the stability bench can break the loop.
.subckt chain_open vdd vss inp inn outp outn ibias obsp obsn g1_0 g1_1 g1_2 g2_0 g2_1 g2_2
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 tap1_en tap2_en obs_en swap en fbp fbn

* input pads, the kit GPIO pad estimate, and 100 um of wire to the TIA
cpadp inp vss 1.1p
cpadn inn vss 1.1p
cwinp inp vss 10f
cwinn inn vss 10f

xtia vdd vss inp inn tiap tian vbn fbp fbn en tia

xcore vdd vss tiap tian outp outn vbn g1_0 g1_1 g1_2 g2_0 g2_1 g2_2
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 tap1_en tap2_en tracep tracen en core

xpadbuf vdd vss tracep tracen obsp obsn obs_en swap vbi padbuf
xbias vdd vss ibias vbn vbi bias

* observation trace, 400 um to each tap
cwtrp tracep vss 40f
cwtrn tracen vss 40f

* bias lines to every tail
cwvbn vbn vss 100f
cwvbi vbi vss 40f
.ends chain_open
