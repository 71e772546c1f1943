* trim logic in co-simulation
* Tester pins and en in, chain pins out, through bridges with 200 ps edges.
.subckt logic vdd vss tclk rst_n test_en cmp en g1_0 g1_1 g1_2 g2_0 g2_1 g2_2
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 tap1_en tap2_en obs_en swap done stage_en
.model tobits adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p)
.model toanalog dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=200p t_fall=200p)
.model trimctrl d_cosim simulation="$ROOT/build/cosim/trim_cosim.so"

* load low, stored codes zero and gain pins at maximum
ainputs [tclk rst_n test_en cmp en vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd vdd vdd vdd vdd vdd]
+ [dclk drst dtest dcmp den dload di1_5 di1_4 di1_3 di1_2 di1_1 di1_0 di2_5 di2_4 di2_3 di2_2 di2_1 di2_0
+ dg1_2 dg1_1 dg1_0 dg2_2 dg2_1 dg2_0] tobits

acontrol [dclk drst dtest dcmp den dload di1_5 di1_4 di1_3 di1_2 di1_1 di1_0 di2_5 di2_4 di2_3 di2_2 di2_1 di2_0
+ dg1_2 dg1_1 dg1_0 dg2_2 dg2_1 dg2_0]
+ [do1_2 do1_1 do1_0 do2_2 do2_1 do2_0 dc1_5 dc1_4 dc1_3 dc1_2 dc1_1 dc1_0 dc2_5 dc2_4 dc2_3 dc2_2 dc2_1 dc2_0
+ dtap1 dtap2 dobs dswap ddone dstage] trimctrl

aoutputs [do1_2 do1_1 do1_0 do2_2 do2_1 do2_0 dc1_5 dc1_4 dc1_3 dc1_2 dc1_1 dc1_0 dc2_5 dc2_4 dc2_3 dc2_2 dc2_1 dc2_0
+ dtap1 dtap2 dobs dswap ddone dstage]
+ [g1_2 g1_1 g1_0 g2_2 g2_1 g2_0 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0
+ tap1_en tap2_en obs_en swap done stage_en] toanalog
.ends logic

* Production tester comparator after the pads, 1 when obsp is above obsn by more than its offset
.subckt tester vdd vss obsp obsn cmp offset=0 noise=0

* Add receiver noise, one seeded Gaussian sample per test clock. The samples change 0.3 ns after
* each falling edge, midway between the rising edges that read cmp, because a step on the edge
* itself stalled the time step.
vnoise noise vss dc 0 trrandom(2 20n 0.3n {noise} 0)

* Ramp the gain up over the first 50 ns, so that the operating point holds no high-gain element.
bcompare cmp vss v = v(vdd, vss) / 2 * (1 + tanh(2e4 * min(time / 50n, 1) * (v(obsp, obsn) + v(noise, vss) - offset)))
.ends tester
