* buf
.subckt buf vdd vss inp inn outp outn vbn

* input pair
xinp outn inp tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2 ; gm about 3.1 mS at 0.3 mA for -1 dB into RL
xinn outp inn tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2

* tail
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=6 ad=9.28 as=9.28 pd=66.3 ps=66.3 ; 24 units, 0.6 mA

* loads
xrlp vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=1.67 ; RL about 330 ohm, 0.1 V drop
xrln vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=1.67

.ends
