* delay cell
.subckt delay vdds vss in out clk vcn vcp

* first starved inverter
* A rising tap edge passes xin1 and xsn1, then xip2 and xsp2, so these four set the taps' mismatch. The other four time only the falling edge.
xsp1 up1 vcp vdds vdds sky130_fd_pr__pfet_01v8 w=5.6 l=0.7 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ twice the nfet's W/L for equal starved current from vcp, twice the released area because at 8/1 um vcp's diode lagged the loop
xip1 mid in up1 vdds sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, so the starving device sets the current
xin1 mid in dn1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide against threshold mismatch, at 0.5 um the inverters set over half of the middle taps' spread
xsn1 dn1 vcn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long against current mismatch, at 2/0.5 um the starving devices set a third of the middle taps' spread, 7.7 ns line at vcn = vdds at ss_cold

* second starved inverter
xsp2 up2 vcp vdds vdds sky130_fd_pr__pfet_01v8 w=5.6 l=0.7 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ as the first inverter's, this one times the rising tap edge
xip2 out mid up2 vdds sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the first inverter, both edges starved alike
xin2 out mid dn2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the first inverter, both edges starved alike
xsn2 dn2 vcn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the first inverter, both edges starved alike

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
