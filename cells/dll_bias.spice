* DLL bias
.subckt dll_bias vdds vss vctrl vcp

* copy the starved current into a pfet diode
xmn vcp vctrl vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one and a half starving nfets, so that vcp's diode keeps up with the loop and lock at tt takes 10 cycles rather than 18
xmp vcp vcp vdds vdds sky130_fd_pr__pfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one and a half starving pfets in W/L, as long as the up source so that the pump's currents track

* hold vcp against the gate kicks of 64 starving pfets
xmc vdds vcp vdds vdds sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ about 200 fF
cwvcp vcp vss 20f
.ends dll_bias
