* tap
.subckt tap vdd vss inp inn en tracep tracen

* invert enable
xmip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static control
xmin enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static control

* pass the stage output
* The pfet carries the 1.46 to 1.78 V stage levels. The nfet is kept at minimum width because it only conducts while the trace rises from ground.
xmpp inp enb tracep vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.6 to 3 kohm on, under 2 fF off
xmnp inp en tracep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, helps only near ground
xmpn inn enb tracen vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.6 to 3 kohm on, under 2 fF off
xmnn inn en tracen vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, helps only near ground

.ends
