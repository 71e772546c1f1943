* DLL bias
.subckt dll_bias vdds vss vctrl vcp

* copy the starved current into a pfet diode
xmn vcp vctrl vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the starving nfet of one inverter
xmp vcp vcp vdds vdds sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the starving pfet of one inverter

* hold vcp against the gate kicks of 64 starving pfets
xmc vdds vcp vdds vdds sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ about 200 fF
cwvcp vcp vss 20f
.ends dll_bias
