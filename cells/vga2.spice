* vga2
.subckt vga2 vdd vss inp inn outp outn vbn g0 g1 g2 t0 t1 t2 t3 t4 ts

* input pair
xinp outn inp sp vss sky130_fd_pr__nfet_01v8 w=48 l=0.25 nf=8 ad=8.7 as=8.7 pd=62.9 ps=62.9 ; gm about 3.5 mS at 0.2 mA, loads vga1 output
xinn outp inn sn vss sky130_fd_pr__nfet_01v8 w=48 l=0.25 nf=8 ad=8.7 as=8.7 pd=62.9 ps=62.9

* split tails
xtailp sp vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2 ; 8 units, 0.2 mA a side
xtailn sn vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2

* loads
xrlp vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=8.39 ; one piece, so one head a side, RL about 1.1 kohm for a 0.22 V drop
xrln vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=8.39

* degeneration
xrsfix sp sn vss sky130_fd_pr__res_high_po w=2.85 l=10.18 ; sets code 0 gain
xsw0 sd0 g0 sp vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2 ; switch about a sixth of its branch
xrs0 sd0 sn vss sky130_fd_pr__res_high_po w=2.85 l=3.22 ; unit branch
xsw1 sd1 g1 sp vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=6.96 as=6.96 pd=49.7 ps=49.7
xrs1 sd1 sn vss sky130_fd_pr__res_high_po w=5.73 l=3.23 ; twice the unit conductance
xsw2 sd2 g2 sp vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8 ad=11.6 as=11.6 pd=82.9 ps=82.9
xrs2 sd2 sn vss sky130_fd_pr__res_high_po w=5.73 l=0.98 ; four times the unit conductance

* trim decode
xtsinvp tsb ts vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic, static pins
xtsinvn tsb ts vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndn0pa bn0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndn0pb bn0 ts vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndn0na bn0 t0 xn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndn0nb xn0 ts vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndn1pa bn1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndn1pb bn1 ts vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndn1na bn1 t1 xn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndn1nb xn1 ts vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndn2pa bn2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndn2pb bn2 ts vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndn2na bn2 t2 xn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndn2nb xn2 ts vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndn3pa bn3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndn3pb bn3 ts vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndn3na bn3 t3 xn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndn3nb xn3 ts vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndn4pa bn4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndn4pb bn4 ts vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndn4na bn4 t4 xn4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndn4nb xn4 ts vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndp0pa bp0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndp0pb bp0 tsb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndp0na bp0 t0 xp0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndp0nb xp0 tsb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndp1pa bp1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndp1pb bp1 tsb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndp1na bp1 t1 xp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndp1nb xp1 tsb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndp2pa bp2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndp2pb bp2 tsb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndp2na bp2 t2 xp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndp2nb xp2 tsb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndp3pa bp3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndp3pb bp3 tsb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndp3na bp3 t3 xp3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndp3nb xp3 tsb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndp4pa bp4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndp4pb bp4 tsb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndp4na bp4 t4 xp4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndp4nb xp4 tsb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* trim banks
* Bank spans the whole load because one res_high_po head alone exceeds RL/8 at w=2.85.
* Fingers are single instances because ngspice bins a multi-finger pfet by total width and then fails its model check.
xbankn0f0 outn bn0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; unit finger about 7*31 RL at tt, full bank lowers RL by 1/8
xbankn1f0 outn bn1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn1f1 outn bn1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn2f0 outn bn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn2f1 outn bn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn2f2 outn bn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn2f3 outn bn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn3f0 outn bn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn3f1 outn bn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn3f2 outn bn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn3f3 outn bn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn3f4 outn bn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn3f5 outn bn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn3f6 outn bn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn3f7 outn bn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn4f0 outn bn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn4f1 outn bn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn4f2 outn bn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn4f3 outn bn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn4f4 outn bn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn4f5 outn bn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn4f6 outn bn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn4f7 outn bn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn4f8 outn bn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn4f9 outn bn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn4f10 outn bn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn4f11 outn bn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn4f12 outn bn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn4f13 outn bn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn4f14 outn bn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn4f15 outn bn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp0f0 outp bp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp1f0 outp bp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp1f1 outp bp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp2f0 outp bp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp2f1 outp bp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp2f2 outp bp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp2f3 outp bp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp3f0 outp bp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp3f1 outp bp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp3f2 outp bp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp3f3 outp bp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp3f4 outp bp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp3f5 outp bp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp3f6 outp bp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp3f7 outp bp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp4f0 outp bp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp4f1 outp bp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp4f2 outp bp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp4f3 outp bp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp4f4 outp bp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp4f5 outp bp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp4f6 outp bp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp4f7 outp bp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp4f8 outp bp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp4f9 outp bp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp4f10 outp bp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp4f11 outp bp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp4f12 outp bp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp4f13 outp bp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp4f14 outp bp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp4f15 outp bp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.68 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire estimates
cwoutp outp vss 5f
cwoutn outn vss 5f
cwsp sp vss 3f
cwsn sn vss 3f

.ends
