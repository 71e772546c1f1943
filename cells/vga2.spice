* vga2
.subckt vga2 vdd vss inp inn outp outn vbn g0 g1 g2 t0 t1 t2 t3 t4 ts en

* input pair
xinp outn inp sp vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=8.7 as=8.7 pd=62.9 ps=62.9 ; l=0.5 doubles the area for offset at tap2, loads vga1 output
xinn outp inn sn vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=8.7 as=8.7 pd=62.9 ps=62.9

* split tails and their enables
xtailp tp vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.5 ps=41.5 ; 12 units, 0.3 mA a side, so a lower load keeps the drop and the bank's fingers shorten
xtailn tn vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=3 ad=5.8 as=5.8 pd=41.5 ps=41.5
xenp sp en tp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; about 100 ohm, 30 mV at 0.3 mA with sp near 0.75 V
xenn sn en tn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* loads
xrlp vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=5.16 ; one piece, so one head a side, RL about 730 ohm for a 0.22 V drop
xrln vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=5.16

* degeneration
xrsfix sp sn vss sky130_fd_pr__res_high_po w=2.85 l=10.18 ; sets code 0 gain
xsw1 sd1 th1 sp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; switch under an eighth of its branch
xrs1 sd1 sn vss sky130_fd_pr__res_high_po w=1.41 l=18.90 ; branches sized for equal steps in dB
xsw2 sd2 th2 sp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xrs2 sd2 sn vss sky130_fd_pr__res_high_po w=1.41 l=13.88
xsw3 sd3 th3 sp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xrs3 sd3 sn vss sky130_fd_pr__res_high_po w=1.41 l=8.97
xsw4 sd4 g2 sp vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
xrs4 sd4 sn vss sky130_fd_pr__res_high_po w=2.85 l=12.44
xsw5 sd5 th5 sp vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
xrs5 sd5 sn vss sky130_fd_pr__res_high_po w=2.85 l=6.34
xsw6 sd6 th6 sp vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=6 ad=9.28 as=9.28 pd=66.3 ps=66.3
xrs6 sd6 sn vss sky130_fd_pr__res_high_po w=2.85 l=2.60
xsw7 sd7 th7 sp vss sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=16 ad=20.9 as=20.9 pd=149 ps=149
xrs7 sd7 sn vss sky130_fd_pr__res_high_po w=5.73 l=1.14

* gain decode, code k turns on branches 1 to k
xt1p1 t1a g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum logic, static pins
xt1p2 t1b g1 t1a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xt1p3 th1b g0 t1b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xt1n1 th1b g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt1n2 th1b g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt1n3 th1b g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt2p1 t2a g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xt2p2 th2b g1 t2a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xt2n1 th2b g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt2n2 th2b g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt3p1 t3a g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xt3p2 t3a g0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xt3p3 th3b g2 t3a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xt3n1 th3b g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt3n2 th3b g1 t3b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt3n3 t3b g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt5p1 th5b g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xt5p2 t5a g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xt5p3 th5b g0 t5a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xt5n1 th5b g2 t5b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt5n2 t5b g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt5n3 t5b g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt6p1 th6b g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xt6p2 th6b g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xt6n1 th6b g2 t6a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt6n2 t6a g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt7p1 th7b g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xt7p2 th7b g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xt7p3 th7b g0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xt7n1 th7b g2 t7a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt7n2 t7a g1 t7b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt7n3 t7b g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* buffer the decoded word
xti1p th1 th1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xti1n th1 th1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xti2p th2 th2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xti2n th2 th2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xti3p th3 th3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xti3n th3 th3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xti5p th5 th5b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xti5n th5 th5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xti6p th6 th6b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xti6n th6 th6b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xti7p th7 th7b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xti7n th7 th7b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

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
xbankn0f0 outn bn0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; unit finger about 7*31 RL at tt, full bank lowers RL by 1/8
xbankn1f0 outn bn1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn1f1 outn bn1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn2f0 outn bn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn2f1 outn bn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn2f2 outn bn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn2f3 outn bn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn3f0 outn bn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn3f1 outn bn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn3f2 outn bn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn3f3 outn bn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn3f4 outn bn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn3f5 outn bn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn3f6 outn bn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn3f7 outn bn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn4f0 outn bn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn4f1 outn bn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn4f2 outn bn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn4f3 outn bn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn4f4 outn bn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn4f5 outn bn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn4f6 outn bn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn4f7 outn bn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn4f8 outn bn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn4f9 outn bn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn4f10 outn bn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn4f11 outn bn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn4f12 outn bn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn4f13 outn bn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn4f14 outn bn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankn4f15 outn bn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp0f0 outp bp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp1f0 outp bp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp1f1 outp bp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp2f0 outp bp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp2f1 outp bp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp2f2 outp bp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp2f3 outp bp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp3f0 outp bp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp3f1 outp bp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp3f2 outp bp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp3f3 outp bp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp3f4 outp bp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp3f5 outp bp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp3f6 outp bp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp3f7 outp bp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp4f0 outp bp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp4f1 outp bp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp4f2 outp bp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp4f3 outp bp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp4f4 outp bp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp4f5 outp bp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp4f6 outp bp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp4f7 outp bp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp4f8 outp bp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp4f9 outp bp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp4f10 outp bp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp4f11 outp bp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp4f12 outp bp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp4f13 outp bp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp4f14 outp bp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbankp4f15 outp bp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.79 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends
