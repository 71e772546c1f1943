* phase-frequency detector
.subckt pfd vdds vss ref tap rst_n vctrl up upb dn dnb

* take ref and tap as a delay cell input does
* Both inputs come from starved cells, the ref side from the cell ahead of the line, so the two edges have one shape.
xirefp refb ref vdds vdds sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a delay cell's input, so tap 31 carries every tap's load
xirefn refb ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a delay cell's input, so tap 31 carries every tap's load
xitapp tapb tap vdds vdds sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a delay cell's input, so tap 31 carries every tap's load
xitapn tapb tap vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a delay cell's input, so tap 31 carries every tap's load

* drive the clocks
xcrefp refc refb vdds vdds sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one flip-flop, about 4 fF
xcrefn refc refb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one flip-flop, about 4 fF
xctapp tapc tapb vdds vdds sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one flip-flop, about 4 fF
xctapn tapc tapb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one flip-flop, about 4 fF

* compare the edges
xfref vdds vss refc refb reset_ref qref pfd_flop
xftap vdds vss tapc tapb reset_tap qtap pfd_flop

* arm the ref side on the first tap edge
* The arm flip-flop is clocked by dn rather than by tap. Its reset and the tap flip-flop's end at different moments after rst_n rises, and a tap edge between the two would arm the ref side without the dn pulse that must come first, which locks the loop at the fast end.
* The balance flip-flop loads up as the arm flip-flop loads dn, so both sides keep one delay.
xfarm vdds vss dn dnb reset_arm arm pfd_flop
xfbal vdds vss up upb reset_arm balance pfd_flop

* reset only after rst_n has held vctrl at the fast end
* A short rst_n near lock must leave the flip-flops and the gate alone, or the first edge after the release could pair the wrong ref edge with tap 31 and slip a cycle. near falls once the reset pfet has pulled vctrl about two nfet thresholds up, 0.4 to 0.6 V above the lock voltage, where the line is well under a period at every corner.
xnearp near vss vdds vdds sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, 1 to 3.4 uA with vctrl at the reset level
xnearn1 near vctrl nears vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on above two thresholds, which track the lock voltage
xnearn2 nears nears vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, the second threshold
xholdp1 holds rst_n vdds vdds sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR of rst_n and near, its pfets doubled
xholdp2 reset_arm near holds vdds sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdn1 reset_arm rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xholdn2 reset_arm near vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrunp run reset_arm vdds vdds sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrunn run reset_arm vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* split each output into phases that cross together
* dna is held high while rst_n is low, so that dn and the pump's boost stay off and the reset pfet alone drives vctrl, whether or not the reset is long enough to reach the flip-flops. The up side carries the same gate, tied on, to keep both delays equal.
* Each pump side switches on one phase and parks on the other, the up side switching on upb and the down side on dn, so the phases must cross together or the two pulse widths differ.
xupap1 upa qref vdds vdds sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the output stage and both reset gates
xupap2 upa vdds vdds vdds sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always off, the down side's gating pfet
xupan1 upa qref upas vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series nfets doubled
xupan2 upas vdds vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always on, the down side's gating nfet
xupp up upa vdds vdds sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset gate, pump switch and boost delay
xupn up upa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset gate, pump switch and boost delay
xupgn upb vdds upa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, as slow as the inverter beside it
xupgp upb vss upa vdds sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always on, as slow as the inverter beside it
xupkp1 up upb vdds vdds sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, pulls the two crossings together
xupkn1 up upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, pulls the two crossings together
xupkp2 upb up vdds vdds sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, pulls the two crossings together
xupkn2 upb up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, pulls the two crossings together

xdnap1 dna qtap vdds vdds sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as upa
xdnap2 dna rst_n vdds vdds sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds dna high while rst_n is low
xdnan1 dna qtap dnas vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series nfets doubled
xdnan2 dnas rst_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off while rst_n is low
xdnp dn dna vdds vdds sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset gate, pump switch and boost delay
xdnn dn dna vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset gate, pump switch and boost delay
xdngn dnb vdds dna vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, as slow as the inverter beside it
xdngp dnb vss dna vdds sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always on, as slow as the inverter beside it
xdnkp1 dn dnb vdds vdds sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, pulls the two crossings together
xdnkn1 dn dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, pulls the two crossings together
xdnkp2 dnb dn vdds vdds sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, pulls the two crossings together
xdnkn2 dnb dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, pulls the two crossings together

* reset both when both are set, and the ref side until armed
* Each reset gate starts the reset from upa and dna, two stages after the clock, so the pulse is short. It ends the reset slowly, so that the master has cleared before q is released.
xrrefp1 rrefs upa vdds vdds sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, the reset starts fast
xrrefp2 reset_ref dna rrefs vdds sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, the reset starts fast
xrrefp3 reset_ref arm vdds vdds sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrrefn1 reset_ref upa rrefm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, the reset ends late
xrrefn2 reset_ref dna rrefm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, the reset ends late
xrrefn3 rrefm arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, the reset ends late
xrtapp1 rtaps upa vdds vdds sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, the reset starts fast
xrtapp2 reset_tap dna rtaps vdds sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, the reset starts fast
xrtapp3 reset_tap run vdds vdds sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrtapn1 reset_tap upa rtapm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, the reset ends late
xrtapn2 reset_tap dna rtapm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, the reset ends late
xrtapn3 rtapm run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, the reset ends late

* add wire loads
cwrefb refb vss 2f
cwtapb tapb vss 2f
cwrefc refc vss 2f
cwtapc tapc vss 2f
cwupa upa vss 1f
cwdna dna vss 1f
cwreset_ref reset_ref vss 2f
cwreset_tap reset_tap vss 2f
cwnear near vss 1f
cwnears nears vss 1f
cwrun run vss 1f
cwup up vss 5f
cwupb upb vss 5f
cwdn dn vss 5f
cwdnb dnb vss 5f
.ends pfd

* rising-edge flip-flop with its input tied high
.subckt pfd_flop vdds vss clk clkb reset q

* load a one while clk is low
xmld1 mld clk vdds vdds sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmld2 m1 reset mld vdds sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off during reset, so the clear does not fight the load

* clear the master on reset
* The reset pulls m1 low directly, so the master holds a zero one stage after the reset starts. The reset usually ends with clk still high and the slave open, and a master still at one would set q again.
xmrst m1 reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overrides the weak feedback

* invert the master
xmip m2 m1 vdds vdds sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* hold the master while clk is high
xmkp1 mkp m2 vdds vdds sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, the reset overrides it
xmkp2 m1 clkb mkp vdds sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, the reset overrides it
xmkn2 m1 clk mkn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkn1 mkn m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pass the master while clk is high
xspn s1 clk m2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xspp s1 clkb m2 vdds sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* drive q, low during reset
xsgp1 sgs s1 vdds vdds sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pfets doubled against the nfets
xsgp2 q reset sgs vdds sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pfets doubled against the nfets
xsgn1 q s1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsgn2 q reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* hold the slave while clk is low
xskp1 skp q vdds vdds sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, the pass gate overrides it at the clock edge
xskp2 s1 clk skp vdds sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, the pass gate overrides it at the clock edge
xskn2 s1 clkb skn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, the pass gate overrides it at the clock edge
xskn1 skn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, the pass gate overrides it at the clock edge

* add wire loads
cwm1 m1 vss 1f
cwm2 m2 vss 1f
cws1 s1 vss 1f
cwq q vss 2f
.ends pfd_flop
