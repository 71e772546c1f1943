* core
.subckt core vdd vss inp inn outp outn vbn g1_0 g1_1 g1_2 g2_0 g2_1 g2_2
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 tap1_en tap2_en tracep tracen en

* first gain stage and its tap
xvga1 vdd vss inp inn v1p v1n vbn g1_0 g1_1 g1_2 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 en vga1
xtap1 vdd vss v1p v1n tap1_en tracep tracen tap

* second gain stage
xvga2 vdd vss v1p v1n v2p v2n vbn g2_0 g2_1 g2_2 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 en vga2

* slicer buffer and its tap
xbuf vdd vss v2p v2n outp outn vbn en buf
xtap2 vdd vss outp outn tap2_en tracep tracen tap

.ends core
