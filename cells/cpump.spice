* charge pump
.subckt cpump vdds vss up upb dn dnb rst_n vctrl vcp

* source the up current
xupsw upsrc upb vdds vdds sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under 10 mV drop at lock
xupoff upsrc up vrep vdds sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as strong as the down side's park
xupcs vctrl vcp upsrc vdds sky130_fd_pr__pfet_01v8 w=1.4 l=1 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ equal to the down current at lock, 5.0 and 4.7 uA at tt, and as long as the bias diode so that the two track

* sink the down current
xdnsw dnsnk dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ under 10 mV drop at lock
xdnoff dnsnk dnb vrep vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as strong as the up side's park
xdncs vctrl vctrl dnsnk vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of a starving nfet at four times the released area, which took the up-to-down spread from 14 to 6% (sigma)

* park the idle sources near vctrl
* Each park device takes the phase opposite to its switch, so an idle source is cut off at once instead of draining into vctrl for the rest of the period, which is worth about 200 ps of static phase error.
* Above about 1.05 V vrep falls below vctrl and the parked up source conducts backwards, sinking up to 19 uA at vdds, which only hastens the descent from the reset level.
xrepp vrep vcp vdds vdds sky130_fd_pr__pfet_01v8 w=1.4 l=1 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ the up source
xrepn vrep vrep vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the down source, so vrep settles at vctrl
xrepc vss vrep vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ about 60 fF against the charge of the idle nodes

* delay up by four starved stages
* The boost delay is starved from vctrl and vcp like the line, so at lock it stays between 0.74 and 0.89 ns at every corner.
xua1p ua1 vcp vdds vdds sky130_fd_pr__pfet_01v8 w=5.6 l=0.7 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ the delay cell's starving pfet
xua2p ua up ua1 vdds sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the delay cell's inverter
xua2n ua up ua3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the delay cell's inverter
xua3n ua3 vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the delay cell's starving nfet
xub1p ub1 vcp vdds vdds sky130_fd_pr__pfet_01v8 w=5.6 l=0.7 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ the delay cell's starving pfet
xub2p ub ua ub1 vdds sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the delay cell's inverter
xub2n ub ua ub3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the delay cell's inverter
xub3n ub3 vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the delay cell's starving nfet
xuc1p uc1 vcp vdds vdds sky130_fd_pr__pfet_01v8 w=5.6 l=0.7 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ the delay cell's starving pfet
xuc2p uc ub uc1 vdds sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the delay cell's inverter
xuc2n uc ub uc3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the delay cell's inverter
xuc3n uc3 vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the delay cell's starving nfet
xud1p ud1 vcp vdds vdds sky130_fd_pr__pfet_01v8 w=5.6 l=0.7 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ the delay cell's starving pfet
xud2p uplate uc ud1 vdds sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the delay cell's inverter
xud2n uplate uc ud3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the delay cell's inverter
xud3n ud3 vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the delay cell's starving nfet

* boost up while up is long
xbugp1 boostupb up vdds vdds sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbugp2 boostupb uplate vdds vdds sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbugn1 boostupb up bugs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair doubled
xbugn2 bugs uplate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair doubled
xbusw bupsrc boostupb vdds vdds sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three times the up switch's current
xbuoff bupsrc boostupb vrep vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow park, the boost only runs far from lock
xbucs vctrl vcp bupsrc vdds sky130_fd_pr__pfet_01v8 w=4.2 l=1 nf=3 ad=1.218 as=1.218 pd=10.14 ps=10.14 $ three fingers of the up source

* delay dnb likewise
xda1p da1 vcp vdds vdds sky130_fd_pr__pfet_01v8 w=5.6 l=0.7 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ the delay cell's starving pfet
xda2p da dnb da1 vdds sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the delay cell's inverter
xda2n da dnb da3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the delay cell's inverter
xda3n da3 vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the delay cell's starving nfet
xdb1p db1 vcp vdds vdds sky130_fd_pr__pfet_01v8 w=5.6 l=0.7 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ the delay cell's starving pfet
xdb2p db da db1 vdds sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the delay cell's inverter
xdb2n db da db3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the delay cell's inverter
xdb3n db3 vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the delay cell's starving nfet
xdc1p dc1 vcp vdds vdds sky130_fd_pr__pfet_01v8 w=5.6 l=0.7 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ the delay cell's starving pfet
xdc2p dc db dc1 vdds sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the delay cell's inverter
xdc2n dc db dc3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the delay cell's inverter
xdc3n dc3 vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the delay cell's starving nfet
xdd1p dd1 vcp vdds vdds sky130_fd_pr__pfet_01v8 w=5.6 l=0.7 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ the delay cell's starving pfet
xdd2p dnblate dc dd1 vdds sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the delay cell's inverter
xdd2n dnblate dc dd3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the delay cell's inverter
xdd3n dd3 vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the delay cell's starving nfet

* boost down while dn is long
xbdgp1 bdgs dnb vdds vdds sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pfets doubled against the nfets
xbdgp2 boostdn dnblate bdgs vdds sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pfets doubled against the nfets
xbdgn1 boostdn dnb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbdgn2 boostdn dnblate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbdsw bdnsnk boostdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three times the down switch's current
xbdoff bdnsnk boostdn vdds vdds sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks at vdds, where the source cannot conduct
xbdcs vctrl vctrl bdnsnk vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ three fingers of the down source

* pull vctrl to the fastest delay while rst_n is low
xrst vctrl rst_n vdds vdds sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long against leakage at lock, wide against the idle pump near vdds

* hold vctrl on the loop capacitor
xcap vss vctrl vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 nf=6 ad=2.9 as=2.9 pd=23.48 ps=23.48 $ 50 um2, the 64 starving gates bring vctrl to 2.7 pF at lock

* add wire loads
cwupsrc upsrc vss 1f
cwdnsnk dnsnk vss 1f
cwvrep vrep vss 2f
cwua ua vss 2f
cwub ub vss 2f
cwuc uc vss 2f
cwuplate uplate vss 2f
cwda da vss 2f
cwdb db vss 2f
cwdc dc vss 2f
cwdnblate dnblate vss 2f
cwboostupb boostupb vss 2f
cwboostdn boostdn vss 2f
.ends cpump
