* buf
.subckt buf vdd vss inp inn outp outn vbn en

* input pair
xinp outn inp tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=4 ad=5.22 as=5.22 pd=37.7 ps=37.7 ; 7.2 um2 a device for offset at tap2, l=0.3 because the kit's mismatch at l=0.15 is a third above its matching constant
xinn outp inn tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=4 ad=5.22 as=5.22 pd=37.7 ps=37.7

* tail and its enable
xtail tailsw vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=6 ad=9.28 as=9.28 pd=66.3 ps=66.3 ; 24 units, 0.6 mA
xen tail en tailsw vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2 ; the tail node sits near 1.0 V, so the switch acts as a cascode and its drop costs no headroom

* loads
xrlp vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=1.67 ; RL about 330 ohm, 0.1 V drop
xrln vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=1.67

.ends
