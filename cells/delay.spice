* delay cell
.subckt delay vdds vss in out clk vcn vcp

* first starved inverter
xsp1 up1 vcp vdds vdds sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet, equal starved current from vcp
xip1 mid in up1 vdds sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, so the starving device sets the current
xin1 mid in dn1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet, equal edges
xsn1 dn1 vcn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 7.4 ns line at vcn = vdds at ss_cold, long for matching

* second starved inverter
xsp2 up2 vcp vdds vdds sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet, equal starved current from vcp
xip2 out mid up2 vdds sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the first inverter, both edges starved alike
xin2 out mid dn2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the first inverter, both edges starved alike
xsn2 dn2 vcn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 7.4 ns line at vcn = vdds at ss_cold, long for matching

* tap buffer
xbp1 tb out vdds vdds sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small load on the tap
xbn1 tb out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small load on the tap
xbp2 clk tb vdds vdds sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives one slicer clock, about 20 fF
xbn2 clk tb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives one slicer clock, about 20 fF

* add wire loads
cwmid mid vss 2f
cwout out vss 3f
cwtb tb vss 1f
cwclk clk vss 5f
.ends delay
