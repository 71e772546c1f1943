* tia
.subckt tia vdd vss inp inn outp outn vbn fbp fbn en

* input pair
xm1 outp inn tail vss sky130_fd_pr__nfet_01v8 w=800 l=0.2 nf=80 ad=119 as=119 pd=844 ps=844 $ l=0.2 for flicker noise and ro, w=800 because this pair gives the largest share of the tap1 offset
xm2 outn inp tail vss sky130_fd_pr__nfet_01v8 w=800 l=0.2 nf=80 ad=119 as=119 pd=844 ps=844

* tail and its enable
xmt tailsw vbn vss vss sky130_fd_pr__nfet_01v8 w=320 l=0.5 nf=40 ad=48.7 as=48.7 pd=348 ps=348 $ 160 units, 4.0 mA
xmen tail en tailsw vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=12 ad=16.2 as=16.2 pd=116 ps=116 $ about 9 ohm, under 40 mV at 4 mA with the tail node at 0.6 V

* loads
xrl1a vdd outp vss sky130_fd_pr__res_high_po w=5.7 l=7.48 $ two 500 ohm halves make RL = 250 ohm, w=5.7 for a quarter of the mismatch of w=2.85
xrl1b vdd outp vss sky130_fd_pr__res_high_po w=5.7 l=7.48
xrl2a vdd outn vss sky130_fd_pr__res_high_po w=5.7 l=7.48
xrl2b vdd outn vss sky130_fd_pr__res_high_po w=5.7 l=7.48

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
cwtailsw tailsw vss 10f
.ends
