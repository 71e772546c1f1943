* bias
.subckt bias vdd vss ibias vbn vbi

* ibias diode
xmbi ibias vbi vss vss sky130_fd_pr__nfet_01v8 w=12.5 l=5 nf=1 ad=3.62 as=3.62 pd=25.6 ps=25.6 $ 100 uA diode, long to match the pad buffer sinks
xrbi ibias vbi vss sky130_fd_pr__res_high_po w=2.85 l=2.85 $ ties the two pins, carries gate current only

* constant-gm core
xmn1 nref nref vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=5.22 as=5.22 pd=37.7 ps=37.7 $ moderate inversion, gm/Id near 14 at 50 uA
xmn2 pref nref src vss sky130_fd_pr__nfet_01v8 w=96 l=1 nf=16 ad=15.7 as=15.7 pd=113 ps=113 $ K = 4
xrs src vss vss sky130_fd_pr__res_high_po w=2.85 l=10.4 $ same width as the gain-stage loads
xmp1 nref pref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=7.25 as=7.25 pd=52.9 ps=52.9 $ wide for headroom at ss_cold
xmp2 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=7.25 as=7.25 pd=52.9 ps=52.9

* unit output leg
xmp3 vbn pref vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16 ad=13 as=13 pd=95.2 ps=95.2 $ twice the core branch
xmnu vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ four units, 8 um fingers like every tail so the mirrors bin alike

* start-up
xmps sense pref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.03 as=2.03 pd=15.2 ps=15.2 $ quarter of the core branch
xmns sense vbi vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak pull-down from ibias
xmst nref sense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kicks the core while sense is low

* wire loads
cwvbn vbn vss 20f
cwpref pref vss 10f
cwnref nref vss 5f
.ends
