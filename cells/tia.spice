* tia
.subckt tia vdd vss inp inn outp outn vbn fbp fbn

* input pair
xm1 outp inn tail vss sky130_fd_pr__nfet_01v8 w=400 l=0.2 nf=40 ad=60.9 as=60.9 pd=432 ps=432 $ l=0.2 for flicker noise and ro, gm near 34 mS at 2 mA
xm2 outn inp tail vss sky130_fd_pr__nfet_01v8 w=400 l=0.2 nf=40 ad=60.9 as=60.9 pd=432 ps=432 

* tail
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=320 l=0.5 nf=40 ad=48.7 as=48.7 pd=348 ps=348 $ 160 units, 4.0 mA

* loads
xrl1a vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=3.1 $ two 500 ohm halves make RL = 250 ohm and halve the current density
xrl1b vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=3.1
xrl2a vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=3.1
xrl2b vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=3.1

* feedback, returned to inp and inn by the parent through fbp and fbn
xrf1a outp fbn vss sky130_fd_pr__res_high_po w=2.85 l=1.8 $ two 350 ohm halves make Rf = 175 ohm
xrf1b outp fbn vss sky130_fd_pr__res_high_po w=2.85 l=1.8
xrf2a outn fbp vss sky130_fd_pr__res_high_po w=2.85 l=1.8
xrf2b outn fbp vss sky130_fd_pr__res_high_po w=2.85 l=1.8

* wire loads
cwinp inp vss 5f
cwinn inn vss 5f
cwop outp vss 15f
cwon outn vss 15f
cwtail tail vss 10f
.ends
