* padbuf
.subckt padbuf vdd vss tracep tracen obsp obsn obs_en swap vbi

* invert enable
xmip enb obs_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static control
xmin enb obs_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static control

* cross the trace when swap is high
xmsip swapb swap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static control
xmsin swapb swap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static control
xmxpp tracep swap followp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the taps, the pfet carries the 1.4 to 1.8 V levels
xmxpn tracep swapb followp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, helps only near ground
xmxnp tracen swap follown vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmxnn tracen swapb follown vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcpp tracep swapb follown vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcpn tracep swap follown vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcnp tracen swapb followp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcnn tracen swap followp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* follow the trace
* The follower gates draw no DC current, so the crossbar's on-resistance adds no offset.
xmfp vdd followp sourcep vss sky130_fd_pr__nfet_01v8 w=192 l=0.5 nf=32 ad=29.6 as=29.6 pd=214 ps=214 $ 96 um^2 sets 0.49 mV pair sigma, short l leaves sink headroom
xmfn vdd follown sourcen vss sky130_fd_pr__nfet_01v8 w=192 l=0.5 nf=32 ad=29.6 as=29.6 pd=214 ps=214 $ 96 um^2 sets 0.49 mV pair sigma, short l leaves sink headroom

* mirror vbi into the sinks
xmsp sourcep sinkg vss vss sky130_fd_pr__nfet_01v8 w=50 l=5 nf=4 ad=10.9 as=10.9 pd=76.7 ps=76.7 $ 4x the vbi diode, 0.4 mA, 250 um^2
xmsn sourcen sinkg vss vss sky130_fd_pr__nfet_01v8 w=50 l=5 nf=4 ad=10.9 as=10.9 pd=76.7 ps=76.7 $ 4x the vbi diode, 0.4 mA, 250 um^2

* filter the observed noise
* The tester decides once a test clock, so a pole near 50 MHz with the 5 pF of pad and probe takes
* about a third off the chain noise at its comparator. It must settle a trial within one test clock,
* and the flicker noise below 10 MHz passes anyway, so a lower pole gains little. The sinks sit ahead
* of the resistors, and the pads draw no DC current, so the filter adds no offset.
xrfp sourcep obsp vss sky130_fd_pr__res_high_po w=2.85 l=0.8 $ about 230 ohm, with 1/gm of the follower about 3 ns into 9 pF
xrfn sourcen obsn vss sky130_fd_pr__res_high_po w=2.85 l=0.8
xmcp vss obsp vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=17.4 as=17.4 pd=124 ps=124 $ 3.7 to 3.8 pF of gate at the 0.8 to 1.1 V output level, inverted
xmcn vss obsn vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 nf=10 ad=17.4 as=17.4 pd=124 ps=124 $ keeps the pole on chip with a lighter probe

* gate the sinks
* Switch the sink gates rather than the sink sources, because a series switch would add its own mismatch to the sink current.
xmgn sinkg obs_en vbi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak near vbi at ss_cold, the pfet carries it
xmgp sinkg enb vbi vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes vbi (about 1.1 V) at every corner
xmgd sinkg enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the sinks off

* ground the trace when off
xmtp tracep enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel for low leakage on the trace
xmtn tracen enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel for low leakage on the trace

* add wire loads
cwobsp obsp vss 10f
cwobsn obsn vss 10f
cwsourcep sourcep vss 5f
cwsourcen sourcen vss 5f
cwsinkg sinkg vss 5f
cwenb enb vss 3f
cwswapb swapb vss 3f
cwfollowp followp vss 5f
cwfollown follown vss 5f
.ends
