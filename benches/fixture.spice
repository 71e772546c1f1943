* bench fixture
.subckt rx vdd vss vslicer ibias inp inn outp outn obsp obsn clk dp dn g1_0 g1_1 g1_2 g2_0 g2_1 g2_2
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 tap1_en tap2_en obs_en swap en
xchain vdd vss inp inn outp outn ibias obsp obsn g1_0 g1_1 g1_2 g2_0 g2_1 g2_2
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 tap1_en tap2_en obs_en swap en chain

* slicer bank on its own supply, and 100 um of route from BUF
xbank vslicer vss outp outn clk dp dn bank_input
cwop outp vss 10f
cwon outn vss 10f

* pad and probe on the observation outputs
cobsp obsp vss 5p
cobsn obsn vss 5p
.ends rx

* Slicer bank as BUF's load, slicer 0 clocked by clk and the other 31 held in reset
.subckt bank_input vdd vss inp inn clk dp dn

* sample on clk with slicer 0
xslicer0 vdd vss inp inn clk dp dn slicer

* hold slicers 1 to 31 in reset
* With its clock low a slicer's inputs see only the pair, the off tail and the pair's drains, which the
* reset pfets hold at vdd, so the idle slicers' latches and outputs are left out.
xidle vdd vss inp inn idle_slicers

* add the bank wire as in cells/bank.spice
cwinp inp vss 35f
cwinn inn vss 35f
.ends bank_input

* Input stages of 31 slicers with their clocks low, devices as in cells/slicer.spice
* The 31 stages are one stage with m=31 on each device, because 31 separate stages made every transient
* about 40% slower. They share one mismatch draw, which moves only their small-signal load.
.subckt idle_slicers vdd vss inp inn
xmt tail vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=31
xmip dn inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=31
xmin dp inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 m=31
xmrdn dn vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=31
xmrdp dp vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=31
cwdn dn vss 31f
cwdp dp vss 31f
.ends idle_slicers

* Test mode off unless a bench sets testmode, which selects tap2 as the logic does
* Stages run unless a bench clears enable
.param testmode=0 enable=1

* Drive the static pins from the global parameters gain1, gain2, code1, code2 and testmode
.subckt levels vdd vss g1_0 g1_1 g1_2 g2_0 g2_1 g2_2
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 tap1_en tap2_en obs_en swap
vg1_0 g1_0 vss {vdd*(floor(gain1/1)-2*floor(gain1/2))}
vg1_1 g1_1 vss {vdd*(floor(gain1/2)-2*floor(gain1/4))}
vg1_2 g1_2 vss {vdd*(floor(gain1/4)-2*floor(gain1/8))}
vg2_0 g2_0 vss {vdd*(floor(gain2/1)-2*floor(gain2/2))}
vg2_1 g2_1 vss {vdd*(floor(gain2/2)-2*floor(gain2/4))}
vg2_2 g2_2 vss {vdd*(floor(gain2/4)-2*floor(gain2/8))}
vc1_0 c1_0 vss {vdd*(floor(code1/1)-2*floor(code1/2))}
vc1_1 c1_1 vss {vdd*(floor(code1/2)-2*floor(code1/4))}
vc1_2 c1_2 vss {vdd*(floor(code1/4)-2*floor(code1/8))}
vc1_3 c1_3 vss {vdd*(floor(code1/8)-2*floor(code1/16))}
vc1_4 c1_4 vss {vdd*(floor(code1/16)-2*floor(code1/32))}
vc1_5 c1_5 vss {vdd*(floor(code1/32)-2*floor(code1/64))}
vc2_0 c2_0 vss {vdd*(floor(code2/1)-2*floor(code2/2))}
vc2_1 c2_1 vss {vdd*(floor(code2/2)-2*floor(code2/4))}
vc2_2 c2_2 vss {vdd*(floor(code2/4)-2*floor(code2/8))}
vc2_3 c2_3 vss {vdd*(floor(code2/8)-2*floor(code2/16))}
vc2_4 c2_4 vss {vdd*(floor(code2/16)-2*floor(code2/32))}
vc2_5 c2_5 vss {vdd*(floor(code2/32)-2*floor(code2/64))}
vtap1 tap1_en vss 0
vtap2 tap2_en vss {vdd*testmode}
vobs obs_en vss {vdd*testmode}
vswap swap vss 0
.ends levels

* Floating 100 ohm antenna whose EMF is v(drive), midpoint tied by 1 GOhm only.
.subckt antenna drive inp inn vss
eemfp sp mid drive vss 0.5
eemfn mid sn drive vss 0.5
rsp sp inp 50
rsn sn inn 50
rmid mid vss 1g
.ends antenna

* Chain, loads and static pins for the benches without logic
.subckt statics vdd vss vslicer ibias inp inn outp outn obsp obsn clk dp dn
xrx vdd vss vslicer ibias inp inn outp outn obsp obsn clk dp dn g1_0 g1_1 g1_2 g2_0 g2_1 g2_2
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 tap1_en tap2_en obs_en swap en rx
ven en vss {vdd*enable}
xlevels vdd vss g1_0 g1_1 g1_2 g2_0 g2_1 g2_2
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 tap1_en tap2_en obs_en swap levels
.ends statics

* Unit PAM pattern of eight pulses, 2 ns at half height with 750 ps edges, 20 ns apart
.subckt pattern out vss delay=0
vpattern out vss pwl(
+ 0 0 18.625n 0 19.375n 1 20.625n 1 21.375n 0 38.625n 0
+ 39.375n -1 40.625n -1 41.375n 0 58.625n 0 59.375n -1 60.625n -1
+ 61.375n 0 78.625n 0 79.375n 1 80.625n 1 81.375n 0 98.625n 0
+ 99.375n -1 100.625n -1 101.375n 0 118.625n 0 119.375n 1 120.625n 1
+ 121.375n 0 138.625n 0 139.375n 1 140.625n 1 141.375n 0 158.625n 0
+ 159.375n -1 160.625n -1 161.375n 0) td={delay}
.ends pattern

* Unit pulses of alternating sign in en windows, eight pulses 100 ns apart, 2 ns at half height with
* 750 ps edges. Each leading edge is at half height 15 ns after its window opens, the first window at delay.
.subckt window_pattern out vss delay=0
vpattern out vss pwl(
+ 0 0 14.625n 0 15.375n 1 16.625n 1 17.375n 0 114.625n 0
+ 115.375n -1 116.625n -1 117.375n 0 214.625n 0 215.375n 1 216.625n 1
+ 217.375n 0 314.625n 0 315.375n -1 316.625n -1 317.375n 0 414.625n 0
+ 415.375n 1 416.625n 1 417.375n 0 514.625n 0 515.375n -1 516.625n -1
+ 517.375n 0 614.625n 0 615.375n 1 616.625n 1 617.375n 0 714.625n 0
+ 715.375n -1 716.625n -1 717.375n 0) td={delay}
.ends window_pattern

