Design notes
============

Each entry is a design failure met while the chain was built, with its cause and the fix that went in.

Mirror currents in the sign-off simulator
-----------------------------------------

The first full chain drew 12.7 mW at tt against a 6.3 mA budget. The sign-off runs of ngspice use HSPICE compatibility, in which the kit's BSIM4 bins are chosen by finger width. The vbn reference diode had 2 um fingers while the tails had 8 to 10 um fingers, so every tail ran about 12% above its nominal current. The cells had been sized in a plain ngspice run, where the same devices bin by total width and agree.

Fix: the reference diode and every tail use 8 to 10 um fingers at l = 0.5, and every figure is taken from ``signoff sim`` runs, which use the same simulator set-up as sign-off. Power at tt is 11.1 mW after the fix.

Gain after the mirror fix
-------------------------

With the tails at their nominal currents the maximum gain fell to 24.1 dB at tt, because the loads had been sized for the extra 12% of current. VGA1 and VGA2 gave 8.9 and 8.7 dB against 9.5 dB, and BUF -1.7 dB.

Fix: the loads were resized for the planned drops at nominal current (VGA1 about 620 ohm, VGA2 about 1.1 kohm, BUF about 330 ohm), and the trim bank fingers were lengthened by the same ratio so that a full bank still lowers the load by one eighth. The maximum gain is now 27.3 to 29.4 dB over the corners.

Noise figure at ff_hot
----------------------

The noise figure was 12.03 dB at ff_hot against the 12 dB row. After the TIA, whose gain from the antenna EMF is only about 2 dB, VGA1's input pair is the largest contributor.

Fix: the VGA1 pair was widened from w = 60 to w = 120 at l = 0.25 (gm/Id near 18 at 0.5 mA). The noise figure fell to 11.26 dB at ff_hot, and the bandwidth with a full trim bank fell from 820 to 745 MHz, which still meets the stretch row at tt.

Trim bank across the whole load
-------------------------------

A res_high_po of w = 2.85 um has a head resistance of about 115 ohm, more than one eighth of the VGA1 load (about 75 ohm), so no lower segment of RL/8 can be drawn. The first VGA cut kept two equal segments with the bank across both, which put two heads on each side and raised the untrimmed offset at tap1 to about 9 mV rms over eight seeds.

Fix: the bank spans the whole load (seven eighths or more, as required) and each load is one resistor, so each side carries one head.

Bank fingers as single devices
------------------------------

A multi-finger pfet_01v8 with 0.42 um fingers and l of 1 um or more failed the model check (negative saturation velocity) in plain ngspice, which bins it by total width.

Fix: each unit finger of a trim bank is its own nf = 1 instance, grouped into the five binary-weighted devices (1, 2, 4, 8 and 16 fingers) by their shared gate. Each finger draws its own mismatch, which is the physical case.

Bias mirror headroom
--------------------

The first constant-gm reference used pfet mirrors of w = 20, l = 1. The pfet_01v8 threshold is about 1.0 V, so at 50 uA the mirror needed 1.27 V of source-gate voltage and pushed the core nfet into triode.

Fix: the mirror pfets are w = 40, l = 0.5, and the start-up and output legs are scaled to match.

Bias in strong inversion
------------------------

With the reference device at gm/Id of 7 the load drops spread from -41% to +61% over the corners. Moving it to moderate inversion (gm/Id near 14) brought the TIA drop to -22% and +22%.

TIA input pair length
---------------------

At l = 0.15 the TIA pair's output resistance (about 0.5 kohm) loaded RL, so the gain from the pins was only 6.2 dB, and its flicker noise was above its channel noise at 100 MHz. The pair is now w = 400, l = 0.2, which gives 8.2 dB.

Pad buffer headroom and offset
------------------------------

Followers of w = 48, l = 1 left obsp at 0.55 V against a sink saturation voltage of 0.57 V at ff_hot with the trace at 1.46 V, because the vbi diode runs at a high overdrive. The followers are now l = 0.5. Their first area (48 um^2 each) met 0.5 mV per device, but a pair's offset is larger by the square root of two, so the followers are now 96 um^2 each and the measured input-referred sigma is 0.47 mV over 20 seeds.

Slicer output latch
-------------------

A NAND set-reset latch driven straight from the StrongARM nodes loaded them unequally, depending on its state, and gave wrong decisions at 10 mV. An inverter on each latch node now drives a NOR set-reset latch.

Gain steps
----------

The first gain stages switched three binary-weighted degeneration branches, so the stage gain followed 1/(1 + gm/2G) and the chain stepped by 11 dB from code 0 to 1 and by 0.5 dB from 6 to 7. A fit of that law to the ac bench (one stage stepped, the other at code 7) gave an effective gm of 9.0 mS for vga1 and 3.8 mS for vga2 and about 90 to 120 ohm for a w = 16 switch.

Fix: each stage decodes its three pins into seven thermometer-coded branches. The branch conductances were taken from the fitted law for equal steps in dB between the unchanged code 0 and code 7 conductances, with each switch under an eighth of its branch resistance. The steps are now 1.30 to 1.57 dB at every corner on the schematic, and the maximum gain moved by less than 0.05 dB.

Trim bench stalled at a noise step
----------------------------------

The first trim run with receiver noise stopped at 40 ns with "timestep too small". The Gaussian source stepped at exact multiples of 20 ns, on the same instant as the reset ramp and the test clock's falling edge, and the two breakpoints a rounding error apart stalled the time step.

Fix: the noise steps 0.3 ns after each falling edge of the test clock, still midway between the rising edges on which cmp is sampled.

Trim noise sized at the wrong gain
----------------------------------

The noise run at the start of the trim bench first gave 0.30 mV rms against 0.81 mV from the noise bench. The d_cosim logic is not evaluated at DC, so its outputs sat at zero in the operating point and the chain ran at gain code 0 with the pad buffer off.

Fix: for the noise run only, the bench holds the gain pins, tap2_en and obs_en at their test-mode levels, through linear controlled sources that pass the logic's outputs unchanged in the transient run.

Stage-2 codes not visible
-------------------------

The trim bench read the straight and swapped codes just before swap rose and fell, but the logic replaced the trial word with the next word on the same clock edge on which it decided bit 0, so the bench saw the trial word with bit 0 still set.

Fix: the logic holds each decided stage-2 code on code2 for one test clock (state RESULT) before it clears it for the swapped search or replaces it with the mean. The search now takes 290 test clocks.

Layout of the gain stages
-------------------------

Each failure below was met while layout/vga.tcl was written, with its fix.

- LVS gave widths ten times too large on every multi-finger device, because the device generator takes w per finger. The script passes w/nf.
- DRC (nwell.1, in both decks) flagged the n-tap well patch, 0.8 um wide, where it stuck out of the row's well. The patch is 1.0 um and counted in the tap's box.
- Magic's latch-up rules (LU.3 and LU.2) flagged pdiff in the bank rows and ndiff in the branch row and the pair more than 15 um from a tap. The bank has an n-tap every two fingers, and a p-tap sits beside each switch and between the two B units of the pair.
- The extracted outputs coupled 27 fF to each other where their lanes ran side by side. They now run at opposite sides of each channel with 1 um of space.
- The first drawing left 92 to 120 fF of wiring on each stage output, most of it in output lanes that crossed four rows of trim fingers and their wells. It cut the extracted core's bandwidth to 519 MHz at tt and 474 MHz at ss_cold (893 MHz on the schematic) and the chain's to 424 MHz at tt. The trim bank is now its own cell beside the loads, two columns of 33 stacked fingers whose drains face one 2 um channel with a single metal2 spine per side, and the pair sits under the outputs. The outputs now carry 60 to 62 fF (vga1) and 34 fF (vga2), with under 2 fF between the p and n side, and the chain's bandwidth is 530 MHz at tt.
- LVS shorted outp to outn where the drain stubs of the two bank columns met in the spine channel. The right column sits half a row higher.
- DRC (licon.7) flagged the end contacts of the bank's n-tap column. They start 0.3 um in from the tap ends.

Layout of the core
------------------

Each failure below was met while layout/core.tcl was written, with its fix.

- LVS read every resistor as a generic poly resistor, because a Magic DRC check in the same session switched the GDS output style and dropped the resistor marker layer. The script writes the GDS before any DRC check.
- DRC (met1.6) flagged the generator's unused gate-contact pads as under minimum area. Each is grown 0.07 um away from its device.
- Turning off a generator's top or bottom gate contacts shifted the device by 0.18 um and shorted metal1. Both contacts are kept.
- DRC (li.5) flagged one local-interconnect square per contact in a tap column. The column has one continuous strip.
- DRC (met3.6) flagged the trace via stacks at the taps. The pins are 0.5 by 0.5 um.
- Magic's latch-up rule LU.2 flagged the BUF pair more than 15 um from a p-tap. p-tap columns sit under the vss straps beside it.
- Magic's findlabel silently kept a stale box after a load into another cell, which painted wires in the wrong places and shorted every port to a supply. The script selects the top cell before each findlabel.
- port make refused a label whose box touched a neighbouring label. The core's labels are 0.1 um boxes at the centre of their shapes.

Gain outputs unknown in reset
-----------------------------

The reset test drove every input of the logic unknown and found all six gain outputs unknown with rst_n low, because g1 and g2 passed the gain pins straight through while obs_en was low.

Fix: the logic forces both gain outputs to 7 while rst_n is low, as it does in test mode. The reset test now counts no unknown output.

Stage-2 read count
------------------

With 15 reads a decision the search took 290 test clocks and a 6.1 us trim run took 123 s of one core with the extracted core, alone on the machine, and about 200 s each when eight ran together. The residual rows take 120 such runs (10 seeds, plain, through a balun and with both comparator offsets, at three corners), about 50 minutes of CI on 8 cores against the 30 minutes aimed at. Neither the solver (KLU), device bypass, a larger XSPICE time-step tolerance, slower test-clock edges nor a larger maximum step took more than 10% off a run, because every test clock forces a breakpoint and about 25 extra time points. A test clock made as a digital ring of one XSPICE gate, with no analog edges, made the run more than twice as long.

Fix: each stage-2 decision is the majority of 11 reads, which the plan allows before anything else is cut. The search takes 242 test clocks and a trim run 5.15 us. The remaining noise after the majority grows from 0.32 to 0.38 of the rms at the comparator, about 0.3 mV, which the residual budget holds.

Trim range left to stage 2
--------------------------

The logic bench showed two limits of the plan's budget, kept as listed misses of the bench. Stage 1 nulled the tap1 voltage plus the pad buffer and comparator offsets, so up to 2.7 mV could stay at tap1, or about 7.6 mV at tap2, and stage 2 had to take it on top of its own offset. A plant offset of 6 mV at tap2 with 7 mV left from tap1 saturated the swapped search at ss_cold and left 1.8 mV.

Fix: stage 1 is searched straight and swapped as well, with single reads, and code1 takes the rounded mean, so the pad buffer and comparator offsets never reach tap2. The two cases now end at codes 7 and 17 (mean 12) and -12 and -24 (mean -18) with residuals of 0.06 and 0.14 mV, and the logic bench lists no misses.

Logic through the OpenROAD flow
-------------------------------

- Yosys's own Verilog reader stopped at the signed mean of trim_ctrl.sv. The flow reads the RTL through its slang front end (SYNTH_HDL_FRONTEND = slang).
- The flow's tool paths pointed to a folder that is not installed. flow/run.sh passes the OpenROAD, OpenSTA and Yosys executables from PATH.
- The 20 ns bound on test_en and cmp, which enter synchronisers, left them unconstrained because a maximum delay needs a start point. Both ports get a zero input delay.
- The flow's final timing report covers one corner. flow/timing.tcl times the routed block at the slow and fast libraries with a 5% derate on cell and net delays, and flow/run.sh takes the worst of the two. Both corners use the one parasitic extraction that the flow's RC rules give.

Untrimmed offset at tap2
------------------------

The model's offset sigma at tap2, from the PDK's matching constants and the drawn device areas, is 5.3 to 5.7 mV over the corners, against 3.6 mV in the plan's budget. Most of it is the BUF input pair (w = 12, l = 0.15, 1.8 um2 a device), which alone gives about 3.6 mV. Four sigma of tap2 then exceeds the 20 mV trim range. The largest stage-2 code over the 120 trim runs of commit c49a31a was 25 of 31, so this is a yield risk that the rows with 10 seeds cannot fully show. At the crossed corner ss_cold_rlow (slow and cold with low passives, ``make crossed`` on commit 500d1f9), where each triode device shunts the smallest share of its load, the largest stage-2 code over 40 runs was -26 of 31 and the worst residual 0.74 mV. A larger BUF pair was the fix, held back in release 0.3 because its gate capacitance at the VGA2 output would have cost the bandwidth stretch row. Release 0.4 makes it, and pays for it with a lower VGA2 load (see trim range against mismatch).

Trim operating point
--------------------

The design review reported that sign-off had noted the trim bench's operating point converging only through ngspice's transient fallback in the balun runs of the first release, which can leave latches and high-gain bench elements in an arbitrary state. At the operating point the trace is grounded, obsp and obsn are equal, and the bench's tester comparator (a tanh of 2e4 per volt) sat in the middle of its steepest slope.

Fix: the comparator's gain ramps up from zero over the first 50 ns of the run, so the operating point holds no high-gain element, and it is at full gain long before test_en rises at 100 ns. In the 120 trim runs of the sign-off run of commit c49a31a, 53 runs converged directly at both operating points (the noise run's and the transient's), 51 needed ngspice's dynamic gmin stepping for the noise run's operating point only and 16 for the transient's, and none used source stepping or the transient fallback.

Trim run time and CI time
-------------------------

With the extracted core and 11 reads a decision, one trim run at tt (5.15 us) takes 109 s of one core alone and 150 to 164 s when eight run together, in the sign-off run of commit c49a31a. That whole `.ci/run`, on a clean clone with an empty HOME, took 2494 s (42 minutes) on 8 cores, of which the specification rows took 2345 s. A second `.ci/run` on a clean clone, of commit 63f1d55 (documents and one measurement refactor later), took 2727 s (45 minutes) and gave identical figures. A third, of commit 449300d (the crossed-corner target and its tables, with no circuit change), took 2024 s (34 minutes) and gave identical tables, so the time varies with the machine more than with the project. The landing CI of commit 26c53c3 (one table check later, again with no circuit change) passed in 2803 s (47 minutes). This is 4 to 17 minutes over the 30 minutes aimed at. The 120 trim runs take most of it, and the read count was already cut to 11 (see stage-2 read count).

Stage bandwidths in place
-------------------------

The model's fits, each stage probed in place in the chain with the extracted core, show VGA1 at code 7 with its own -3 dB corner near 1.06 GHz at tt, below the 1.5 GHz of the plan's stage budget, and VGA2 at codes 0 and 1 peaking by about 2.3 dB near 1.5 GHz. The chain's bandwidth rows are met (473 MHz at ss_cold against 350, 530 MHz at tt against the 500 MHz stretch row), so nothing was changed. Two real poles cannot follow the VGA2 peaking, so the model's fit allows a log error of 0.35 (about 3 dB or 20 degrees), and its bandwidth reads 2 to 5% above the transistors'.

Trim range against mismatch
---------------------------

A DC mismatch bench (``mismatch``) prints, for each sample, the untrimmed tap1 offset over stage 1's full-bank swing on the side that must null it, and the offset left at the BUF output after a search of stage 1 at DC over stage 2's swing. The sigma of these shares must be at most 0.25, which is a range of 4 sigma. On the release 0.3 cells, with 30 samples on the schematic, the shares' sigma was 0.236, 0.264 and 0.218 for stage 1 and 0.259, 0.354 and 0.246 for stage 2 at tt, ss_cold and ff_hot. Stage 2 covered only 2.8 sigma at ss_cold.

Each attempt below was run at ss_cold with the same 30 seeds, with the chain's bandwidth at tt from the ac bench on the schematic (683 MHz before any change).

1. TIA loads at w = 5.7 (four times the area) and the BUF pair at w = 24, l = 0.3 (four times). Stage 1 went to 0.242 and stage 2 to 0.274, and the bandwidth fell to 612 MHz, because the larger BUF pair loads the VGA2 output.
2. As 1, with 0.6 mA in VGA2 through the same 1.1 kohm loads, for a 1.5 times larger drop and range. Stage 2 went to 0.249, and the maximum gain rose by 1.9 dB.
3. As 2, with the VGA2 pair at l = 0.5 (twice the area). Stage 2 went to 0.161, but the bandwidth fell to 554 MHz, about 400 MHz once drawn.
4. As 1, with 0.6 mA in VGA2 into about 730 ohm, which keeps the 0.22 V drop, the VGA2 pair at l = 0.5, and the bank's unit fingers shortened from l = 5.68 to 3.79 to keep the one-eighth rule. A unit finger's gate area grows as the square of its length, and so as the square of the load, so the full bank's capacitance at the VGA2 output fell to about 0.44 of its value. Stage 2 went to 0.173, and the bandwidth rose to 705 MHz.
5. As 4, with the TIA pair at w = 800. Its offset reaches tap1 about 14 times. Stage 1 went to 0.206, stage 2 to 0.176, and the bandwidth was 680 MHz.

Attempt 5 is the design. On the schematic it gives 0.181, 0.206 and 0.164 for stage 1 and 0.150, 0.176 and 0.142 for stage 2 at tt, ss_cold and ff_hot, or 4.9 to 7.0 sigma of range. S11 is -20.3 dB and the noise figure 9.9 dB at tt. No drop was raised, but the larger BUF pair raised the BUF's gain, so stage 2's range at the BUF output is about 15% larger at ff_hot (34 to 39 mV on the extracted core, against 27 to 36 mV on the release 0.3 schematic), and so is its step. The worst residual at ff_hot rose from 1.23 to 1.96 mV in the sign-off run of commit 0f18ba4, inside the 3 mV row.

Missing term of the offset model
--------------------------------

The model took each device's mismatch from the PDK's matching constants (3.4 mV um for nfet_01v8, 2.1 % um for res_high_po), and gave 5.3 to 5.7 mV at tap2 where the transistors gave 7.0 to 7.5 mV. Pairs of devices run with 30 fixed seeds under the PDK's statistical models show where it differs. At l = 0.15 to 0.25 the nfet pairs vary 15 to 33% more than the constant gives (w = 12, l = 0.15: 4.8 mV against 3.6 mV), while l = 0.5 agrees. The w = 2.85 res_high_po loads vary 55 to 70% more (w = 2.85, l = 4.2: 1.45% against 0.86%), while w = 5.7 agrees.

Fix: the model bench runs that probe itself at each corner, two copies of each pair, tail and load at the stage's current over 30 fixed seeds, and takes each stage's offset from the measured sigmas. It prints the offsets from the constants too, for comparison.

Core redrawn with tail switches
-------------------------------

Each failure below was met while the core was redrawn with the tail switches and the new pairs, and the painting procedures of both scripts moved into layout/draw.tcl.

- The VGA1 pair row's lanes no longer fitted between its stripes, because the 0.8 um tail-drain lanes (tp, tn) shared a track with outn and made it 0.8 um tall. The tail sources and end dummies now connect to the vss lane above the row, and the vss column stays right of the tails, so the tail drains share the track of the vss shield between the outputs.
- DRC (met2.2 in Magic, m2.2 in KLayout) flagged a 0.01 um notch between the via2 on the BUF's en pin and the metal2 line from the switch's lower gate contact. The pin is 0.2 um lower.

The stage outputs now carry 57 and 60 fF (v1p, v1n) and 33 fF (v2p, v2n) of extracted capacitance, 1 to 3 fF less than in release 0.3. The BUF outputs gained 1 to 2 fF of coupling to the larger pair's source stripes.

Wake settling window
--------------------

The first wake measure closed each window when en fell to 90% of the supply, and failed one mismatch sample with "never enters the band". The tail switches' gate charge couples to the stage outputs, so the output had already moved 1.7 mV before en reached that level. Each window now closes 0.5 ns before en falls to half the supply, and its final value is the mean of the 10 ns before that.

Search waits and the logic bench
--------------------------------

- With 3-cycle waits the logic bench passes with its plant slowed to a 4 ns time constant plus an 8 ns comparator delay, and fails 41 cases at 8 ns plus 12 ns. The wait therefore assumes that the tap, trace, pad buffer and tester comparator settle within about one test clock, which the trim bench shows on the transistors.
- Icarus miscounted ``$countones`` of an element of a two-dimensional array indexed by loop variables. The bench copies the element into a plain vector before counting.

Search length and trim run time
-------------------------------

With the early stage-2 decision, the 3-cycle waits and stage 1 searched twice, done rises at most 199 test clocks (3.98 us) after test_en, when every stage-2 decision takes all 11 reads, and after 139 when every decision takes 6. The logic bench's noise cases average 150 to 153 test clocks, and the longest over 600 noise seeds was 161. In the 40 trim runs at tt of ``make typical`` on commit c57d89a, with the extracted core, done rose 2.95 to 3.23 us into the run, or 142 to 157 test clocks after test_en. The trim transient now stops at 4.15 us, 80 ns after the latest possible done, instead of 5.15 us.

One trim run at tt with the extracted core took 141 s in that run, with eight runs sharing the machine. Every test clock still forces its breakpoints, about 48 time points a clock, so the run time follows the transient's length.

The ``.ci/run`` of commit 0f18ba4 on a clean clone with an empty HOME passed in 3519 s (59 minutes) on 8 cores, against the 30 minutes aimed at and 34 to 47 minutes for release 0.3. The specification rows took 3292 s of it. The trim transient is a fifth shorter than before, but the release adds the mismatch bench (90 samples), the wake bench (33 runs) and the planted power-down fault, and no row lost seeds or corners. The aim is still missed, and the 120 trim runs remain the largest share. A second ``.ci/run`` on a clean clone, of commit 4980d2d (one shared bench pattern and documents later), passed in 3013 s (50 minutes).

Mismatch bench and crossed tables
---------------------------------

- The first mismatch deck kept its trim words and results in vectors across ``op`` runs, but each ``op`` opens a new plot, so the next step found no vector, and a comparison written with ``>`` inside ``let`` was read as an output redirection. The deck now passes results between steps as variables and compares with ``gt``.
- ``make crossed`` first ran every block bench with ``--samples 2`` so that the wake bench would draw two samples, but sign-off then drew mismatch samples for every bench in that call. The run was stopped, and the wake bench now runs in a call of its own.
- The crossed and datasheet tables read a statistic row's corner from the first word of its place, which is "tt," for "tt, sigma of 30 samples". The corner is now read with the comma taken out, with a test.
- The first coverage table took the shares' population sigma, which gave 4.17 sigma at ss_cold_rlow where sign-off's sample sigma gives 4.10. The tables use the sample sigma.


Sign-off cost
-------------

The ``.ci/run`` of commit 5a5f1d6 (release 0.4) on a clean clone took 3219 s wall and about 400 CPU-minutes on 8 cores. Its 120 trim runs took 132 s each (10079 time points over a 4.15 us transient) and its 33 wake runs 122 s each. On a 2-core machine that run would last about two and a half hours, past CI's limit of 120 minutes. The sign-off is therefore budgeted at 30 minutes wall and 200 CPU-minutes on 8 cores, with no row losing seeds, samples or corners.

CPU time on this machine moved by up to a factor of two with the load of other runs, so every comparison below was made on an otherwise idle machine, or between runs of one call. One trim run at tt was timed alone (its deck run by ngspice on its own) and with eight in parallel (``signoff sim signoff/aegtrimchain.toml trim --corner tt --samples 2 -j 8``, the plain, balun and comparator-offset runs of two seeds).

.. list-table::
   :header-rows: 1

   * - Trim run at tt
     - Time points
     - CPU alone (s)
     - CPU a run, eight in parallel (s)
   * - Release 0.4, commit 5a5f1d6
     - 10073
     - 74
     - 75
   * - Commit 80f7352 at the sign-off's tolerance (reltol = 1e-4)
     - 5831 to 6035
     - not run
     - 32
   * - Commit 80f7352 (reltol = 1e-3 in the transient)
     - 4936 to 5073
     - 29
     - 23

The levers, in the order they were tried:

#. Stop at done. The bench passes done through a 120 kohm and 1 pF delayed copy, and ``stop when`` ends the transient when the copy crosses 0.9 V, 78 to 90 ns after done over the supply corners. The residual is read from done + 20 ns to the end. With release 0.4's search, whose done came about 3.0 us into a 4.15 us run, this lever alone would take about a quarter off a run. It was not timed on its own.
#. Observation pole and 3 reads. See the next entry. A search now takes 91 to 103 test clocks instead of 139 to 199, and the transient ends near 2.0 us instead of 4.15 us.
#. Tolerance. The trim transient runs at reltol = 1e-3. On the same eight runs it took 16% fewer time points and iterations and 28% less CPU, and every code and residual came out the same to the digits printed. The sign-off's 1e-4 still holds for the noise runs and for every other bench, and ``make drift`` returns to it before its operating points. The first comparison, made while other runs loaded the machine, showed no change in CPU time at all.
#. Wake bench. See splitting the wake bench below.
#. Profile. The extracted core has 484 MOSFETs, 28 resistors and 1616 capacitors, against 338 MOSFETs and 22 resistors on its schematic, the difference being the dummies. The capacitors come from the sign-off's extraction and were left as they are. With eight in parallel a trim run now costs about 4.6 ms of CPU a time point (7.4 ms in release 0.4) and takes about 50 time points a test clock.
#. System bench. Its test mode now ends at 2.4 us instead of 4.3 us, after the longest possible search, so its two transients are 3.35 us instead of 5.25 us.

``make typical`` runs every bench once at tt, with two seeds for the trim and wake rows (``signoff sim`` refuses a single sample) and the mismatch bench's 30 DC samples, whose rows judge a sigma that two seeds cannot give. A first version ran every bench in one call with two samples, which ran the unsampled benches on two mismatch draws as well and failed trim_coverage_stage1 on a sigma of two samples (0.37 against 0.25, where the 30 samples give 0.18). On the circuits of commit 6fa6df0 it took 283 s wall and 17 CPU-minutes on 8 cores, most of the wall time in the system bench, whose two transients run one after the other.

The ``.ci/run`` of commit 6fa6df0 on a clean clone with an empty HOME passed in 1023 s (17 minutes) wall on 8 cores, with 6792 s of user and 180 s of system time (116 CPU-minutes), against release 0.4's 3219 s and about 400 CPU-minutes. It ended SIGNOFF PASS on both configurations (27 of 27 rows and 4 of 4 faults on the chain) with 128 pytest cases. The chain's specification rows took 884 s of it and its faults 88 s. Every row kept its seeds, samples and corners. A second ``.ci/run`` on a clean clone, of commit 8ae860f (comments and documents later, the same circuits), passed in 1258 s (21 minutes) wall with 7760 s of user and 197 s of system time (133 CPU-minutes), with every figure the same as in the run of 6fa6df0. Both are within the 30 minutes and 200 CPU-minutes of the budget. The review of the change before release found that the dll deck held the bank's inputs at vdd - 0.35 V (1.45 V at tt) while BUF's output sits at about vdd - 0.1 V (1.70 V at tt, the figure that bank_load uses), so the slicers' pairs ran at the wrong bias. The deck now drives them at vdd - 0.1 V. The ``.ci/run`` of commit 3f65cfe with that fix passed in 1569 s (26 minutes) wall with 8212 s of user and 175 s of system time (140 CPU-minutes), SIGNOFF PASS on both configurations and 187 pytest cases. Only the dll rows moved: lock 14, 13 and 12 cycles (was 14, 15 and 11), tap error 43.3, 50.7 and 60.5 ps (was 42.9, 51.4 and 59.8) and power from vdds 0.62, 0.54 and 0.80 mW (was 0.60, 0.52 and 0.79) at tt, ss_cold and ff_hot. No 2-core machine was tried. From the CPU time alone such a machine would need about 58 minutes, and less where each run is faster on a less loaded machine, which is inside CI's limit of 120 minutes. The sign-off with the sampler may take 260 CPU-minutes, so 144 remain, of which the sampler's benches are budgeted at 60.

Observation pole
----------------

A pole on the observation path was planned to cut the noise at the tester's comparator about three times, so that each stage-2 decision could take 3 reads instead of 11. The pad buffer now drives each pad through a res_high_po of about 230 ohm, with an nfet gate capacitor of 3.7 to 3.8 pF (tt, 0.8 to 1.1 V) on chip at the pad side. A lone resistor of that size reads 234 ohm at tt. The follower sinks sit ahead of the resistors and the pads draw no DC current, so the filter adds no offset.

- The first filter (about 440 ohm, a pole near 40 MHz) left 1.0 mV of a 14 mV stage-2 trial unsettled at the first read, which samples cmp one test clock after the code changes. A stage-1 decision is that single read. The chain itself takes about 10 ns to settle a trial, so the pole has only the second half of that clock. With about 230 ohm (a pole near 55 MHz) the first read sees 0.08 mV of a 14 mV stage-2 trial and 0.06 mV of an 18 mV stage-1 trial at tt.
- The noise at obsp - obsn fell from 0.62 to 0.43 mV rms at tt (the noise bench), not three times. A ``.noise`` run at tt shows 294 nV/rtHz at 100 kHz and 55 nV/rtHz at 10 MHz, and 0.26 mV of the total lies below 10 MHz, where the chain's flicker noise is. No pole that settles a trial within a test clock can remove it, and the 40 MHz pole gave 0.39 mV.
- The trim bench draws its comparator noise as one independent sample a test clock, so it treats that flicker noise as if successive reads were independent. A real search sees it as a slowly moving offset that no majority removes. This was so before release 0.5 as well.

The logic bench passes with its plant's observation path slowed to a 5 ns time constant and up to 6.6 ns, and its noise cases pass at 0.2 to 0.4 mV rms and at the old 0.65 to 1.0 mV rms with 3 reads (worst residual 1.34 mV over 200 seeds at 1.0 mV). The logic bench first failed one case at 3 reads, stage_enable_en_toggled_in_search. Its en toggle every 7.3 ns landed, in the shorter run, on the instant at which the bench checks the outputs, and raced stage_en's update. The toggle now starts 50 ps off the 1 ns grid, and the case is unchanged.

In the architecture's terms the residual budget is one whole stage-2 step (about 1.2 mV at ff_hot), two sigma of the noise left after a 3-read majority and the mean of two searches (about 0.4 mV), and 0.1 mV of settling, about 1.7 mV against the 3 mV row.

Splitting the wake bench
------------------------

The wake bench ran its settling transient and its pulse transient in every run, although wake_settle reads only the first and wake_errors only the second, so sign-off simulated the pulses on all 30 mismatch samples. The pulse decisions now have their own bench, ``wake_pulse``, on the matched chain at every corner, and the wake bench settles in two windows with a 0.2 ns maximum step instead of three windows at 0.1 ns. Both decks take their circuit from ``benches/wake_circuit.spice``.

On two mismatch samples at each of tt, ss_cold and ff_hot, the third window gave the second window's figure to within 0.001 ns. The first window wakes from the operating point with en low and settled 0.02 to 0.04 ns sooner. Every later window wakes after a settled window and the same 60 ns off, so the second stands for all of them. At tt a 0.2 ns step read 0.003 ns shorter than 0.1 ns, 0.5 ns up to 0.03 ns shorter and 1 ns up to 0.08 ns shorter. Measured in one call of ``signoff sim``, an old wake run took about 95 s of CPU (20992 solver iterations), a settling run 10 to 12 s at a 0.5 ns step (1929 iterations) and a wake_pulse run 53 to 56 s (12542 iterations). wake_pulse gave 0 errors at tt, ss_cold and ff_hot.

Offset after a room-temperature trim
------------------------------------

``make drift`` on commit 80f7352 trimmed 10 seeds at 27 C and held their codes at -40 and 85 C. One seed (code1 -6, code2 0) reached -3.63 mV at -40 C, over the 3 mV that the residual row holds at the trim temperature, and the worst at 85 C was 2.14 mV. The codes null the offset at 27 C only, and the banks' pfet triode fingers, the res_high_po loads and the pairs' gm/Id each follow temperature in their own way. No run has separated these shares, and nothing was changed in this release. The figure is a stretch row of corners/drift.toml that gates nothing, and the datasheet states what a user should expect.

Delay line range
----------------

This section and the next three describe the release 0.5 cells, whose devices were later resized against mismatch (see DLL over mismatch). Each delay cell is two current-starved inverters (inverter pfet 1 um and nfet 0.5 um at 0.15 um, starving nfet 2/0.5 um on vcn and pfet 4/0.5 um on vcp) followed by a tap buffer, with vcn taken straight from vctrl and vcp from a pfet diode fed by a copy of the starving nfet. The line of 32 cells, loaded by the bank's clock inputs and the PFD's tap input, was swept with vctrl held by a source (a 48 ns transient at each setting, reltol = 1e-3).

.. list-table::
   :header-rows: 1

   * - Line delay (ns)
     - vctrl 0.70 V
     - 0.75 V
     - 0.80 V
     - 0.85 V
     - 0.90 V
     - 1.00 V
     - vdds
   * - tt (1.80 V)
     - over 46
     - 33.95
     - 19.97
     - 13.74
     - 10.49
     - 7.55
     - 5.45
   * - ss_cold (1.71 V)
     - over 46
     - over 46
     - 38.05
     - 22.05
     - 15.02
     - 9.87
     - 7.39
   * - ff_hot (1.89 V)
     - 44.13
     - 24.17
     - 15.24
     - 10.90
     - 8.52
     - 6.29
     - 5.42

The fastest line at ss_cold is 7.39 ns, inside the 10 ns that reset must leave below one period. At ff_hot the starving nfet's threshold is 0.56 V, and 0.2 V above it the line is about 22 ns, a little short of the 25 ns planned, but the line still reaches 44 ns at 0.70 V and locks at 0.79 V. The loop locks 0.18 to 0.23 V above the threshold at every corner (0.822, 0.884 and 0.789 V), where the line is steep.

Loop gain at lock
-----------------

The line's slope at lock is 121, 119 and 147 ns/V at tt, ss_cold and ff_hot, about twice the 60 ns/V that the plan assumed. The pump copies the starved current (nfet 0.5/0.5 um and pfet 0.72/0.5 um against the 2/0.5 and 4/0.5 um starving devices) and gives 4.4, 4.5 and 5.0 uA at lock, and the loop capacitor (an nfet of 54/5 um in 6 fingers with the bias gate) measures 2.07, 2.11 and 2.04 pF at lock from a 1 MHz AC run. The starving gates of the 64 inverters add an estimated 0.4 pF, which was not measured. G = Kdl Icp / C is therefore 0.26, 0.25 and 0.37 without those gates and about 0.22, 0.22 and 0.31 with them, inside 0.1 to 0.5 at every corner. The pump runs 3.8 to 4.2 times larger while a PFD pulse is longer than the delay of four starved inverters on the same bias, 0.83 to 0.97 ns at lock and longer when the line is slow. While boosted at ff_hot G reaches about 1.4, and that loop overshoots tap 31 by 1.1 ns for one cycle before it settles.

Static phase error
------------------

With the ref and tap inputs of the PFD built alike, the closed loop settled with tap 31 87 ps early at tt and 97 ps early at ss_cold, outside the 50 ps lock window. Two causes were found. A pump source left floating between pulses drained about 1 fC a cycle into vctrl when it next switched on, worth about 200 ps. Each idle source is now parked by the opposite phase, the up source to a replica of vctrl. The larger share comes from the edges. Tap 31 leaves a starved cell with a 0.55 to 0.71 ns edge against about 0.2 ns on ref, so its input inverter switches about 80 ps later for the same crossing of half supply. About 9 fF of gate load on the ref side after its input inverter slows the ref path to match, and both pins still present one delay-cell input. With a ramp on the tap input shaped like tap 31's edge, the net charge a cycle at lock is +0.022, +0.044 and -0.096 fC, a static error of 5 ps early, 10 ps early and 19 ps late.

The start-up gate first armed the ref flip-flop from the tap clock. Releasing rst_n within about 40 ps of a tap edge armed it without a DN pulse, and the loop then received a 5.8 ns UP pulse every cycle and stayed at its fastest setting. The arm flip-flop is now clocked by dn, so it can only arm after a DN pulse has started, and a matching flip-flop on up keeps both outputs equally loaded. A sweep of the release in 10 to 20 ps steps at tt and ss_cold always gave DN first.

Control voltage wander in the simulator
---------------------------------------

At ngspice's default reltol of 1e-3 the locked loop wandered by up to about 170 ps from cycle to cycle, while at 1e-4 and 3e-4 it converged smoothly. The loop capacitor integrates every solver error on vctrl, and a relative tolerance of 1e-3 on 0.82 V at 120 ns/V is up to about 100 ps of line delay each step. The dll deck therefore acquires at 1e-3 for the first eight cycles after reset, whose errors are still 167 to 644 ps at every corner, and measures at 3e-4 from there (``stop when``, ``delete all``, ``option reltol=3e-4``, ``resume``). At 3e-4 the errors of the last cycles differ from those at 1e-4 by up to about 30 ps in a DLL-alone run at tt. dll_loop's row and the receiver's judgements do not depend on tens of picoseconds, so both run at 1e-3. The sampler's transients use KLU, which took 55 s against 99 s for Sparse on the same short run of the dll deck, with the same time points.

Profile of the dll deck
-----------------------

Before the sampler's rows were written, 20.5 reference periods of the dll deck (the line, PFD, pump and bias with the whole bank, about 1190 MOSFETs) were run at tt with ``signoff sim ... dll --corner tt --at cycles=18``, at reltol = 3e-4 with KLU throughout. The run took 567.5 s of CPU for 16778 time points and 77553 solver iterations, that is 818 points a period, 4.6 iterations a point and 7.3 ms an iteration, or 28 s a period. The plan's estimate of about 1000 points a period at 14 to 16 ms a point was close on points and about twice as high on the cost of a point. A DLL-alone run (the line with the bank's clock inputs only) at the same tolerance took 632 points and 7 s a period, and at reltol = 1e-3 about 250 points and 4.5 s.

The same run showed tap 31 settling about 80 ps early, outside the lock window (see static phase error above), and gave 0.60 mW from vdds.

From this profile the benches were set as follows, against the 60 CPU-minutes of the sampler's budget.

.. list-table::
   :header-rows: 1

   * - Bench
     - Length
     - Tolerance
     - Runs
     - Estimate (CPU-minutes)
   * - dll
     - 30.5 periods, lock by cycle 18 and 10 cycles after it
     - 1e-3 for 8 cycles, then 3e-4
     - 3 corners
     - 36
   * - dll_loop
     - 16.5 periods
     - 1e-3
     - 3 corners and 3 fault runs
     - 8
   * - receiver
     - 20 periods of the DLL alone, then 13.3 periods of the whole receiver
     - 1e-3
     - tt
     - 14

In the sign-off of commit ba401f1 the dll runs took 501, 497 and 492 s of analysis at tt, ss_cold and ff_hot, the dll_loop runs 48 to 52 s, the three runs of the PFD fault 30 to 48 s and the receiver's whole-receiver transient 564 s (15676 time points for 13.3 periods), about 38 CPU-minutes of analysis in all without the receiver's DLL-alone lock, which was not timed. These are ngspice's own analysis times, without parsing and the post scripts.

Bank as BUF's load
------------------

The 32 slicers of the bank with their clocks low load each of outp and outn with 128 to 133 fF differentially (121 fF in common mode), about 35 fF of it bank wire, rather than the 200 fF that the plan assumed. With its tail off a slicer's pair sits in subthreshold, its tail node near 1.4 V for a 1.7 V input, so each input gate shows about 2.9 fF rather than 5 fF. The benches whose clocks are idle or that clock one slicer load BUF with slicer 0 in full and the input stage alone of the other 31 (the pair, the tail device off and the reset pfets on the pair's drains, with the bank wire). bank_load compares that load's admittance with the whole bank's over 10 MHz to 2 GHz, and the worst difference is 0.060, 0.085 and 0.043% at tt, ss_cold and ff_hot.

The 31 idle stages are one stage with m = 31 on each kit device. Written out as 31 stages they made every transient about 40% slower (17.7 s against 25.3 s of device evaluation in the pulse deck at tt). They share one mismatch draw, which moves only their small-signal load and never a DC level. In ngspice 45 an ``m`` on the X line of a subcircuit was silently ignored when the subcircuit was defined ahead of the instance, which left the load about three times too small, so ``m`` sits on the device lines. bank_load would show a relapse as a 68% error.

With the bank the chain's bandwidth at maximum gain fell by about 3.7% at every corner (563 to 542 MHz at tt, 504 to 486 at ss_cold, 643 to 620 at ff_hot, from the sign-off of commit 6fa6df0 to that of ba401f1), and the gain, S11, noise figure, steps, power and loop margin stayed within the last digit printed. The core's own bench now loads the core with the whole bank too.

Lock time
---------

The plan's cycle-by-cycle model locked after 71, 87 and 59 cycles at a fixed 5 uA and in 20 to 42 cycles with the boost. On the transistors the line starts 9.2 to 12.2 ns short of a period, and the pump, which copies the starved current, runs at tens of microamps near the fastest setting. In the dll bench (the whole bank) tap 31 reached within 0.6 ns of ref six cycles after reset, overshot by up to 0.26 ns at tt and ss_cold and 1.08 ns at ff_hot, and stayed within 50 ps from cycle 15, 14 and 14 in a ``signoff sim`` of the deck before its tolerance switch moved from five to eight cycles, from cycle 14, 15 and 11 in the sign-off of commit ba401f1, and from cycle 14, 13 and 12 in that of 3f65cfe, whose bank inputs sit at BUF's output common mode. The last approach shrinks the error by about a quarter each cycle, as G predicts. The lock row allows 50 cycles. The dll deck runs 28 cycles after reset, so a loop that took longer than 18 cycles to lock would fail the bench as unlocked rather than pass the row.

Receiver judged at the slicers' clocks
--------------------------------------

The receiver bench first judged each word bit by the input at the edge of its delay cell's output. At tt it judged 280 bits in 9 words and found one error, bit 12 of one word at +10.4 mV on the falling edge of a pulse, which moves about 55 mV/ns there. Each slicer is clocked through its cell's tap buffer, whose first inverter sees the starved cell's 0.6 ns edge, so the slicer's clock crosses half supply 232 ps after the cell's output at tt. A sweep of a ramp through zero past a slicer on its own tap buffer put the decision 30 to 60 ps after that clock edge. The slicer had therefore sampled about 0.28 ns after the cell's edge, where the input was already below zero. The bench now judges every bit at the edge of the clock that its slicer receives, with the same 10 mV threshold. A bit judged there has at least 180 ps before the input can cross zero on the steepest edge of the pattern, against the slicer's 30 to 60 ps. A word shifted by one tap moves every judged instant by 520.8 ps and still fails (``tests/test_sampler_measure.py``). Every slicer samples the same 0.28 ns after its tap, so the samples stay evenly spaced, and the datasheet gives that latency.

Open items of the sampler
-------------------------

- One of ten mismatch samples at tt (sign-off of commit adb8594) and three of ten at ss_cold (``make dll-mismatch`` on commit adb8594) hold their taps within 100 ps but leave tap 31 47 to 65 ps off at the end of the run, outside the 50 ps lock window. The pump's remaining up and down mismatch over the PFD's reset pulse sets most of that static error, and a shorter reset pulse was not tried.
- Above about 1.05 V the parked up source conducts backwards. It only speeds the descent from the reset level.
- Far from lock the up and down currents differ widely, which changes only the acquisition.
- Each slicer samples about 0.28 ns after its tap at tt. The tap buffers' own mismatch moves each slicer's clock, and no run has measured it.
- The start-up gate needs tap 31 about 1 ns ahead of refd to take that refd edge (see Start of the receiver deck). It engages only after a reset that reaches the fast end, where tap 31 leads by 6 ns or more, so it never meets a smaller lead in use.

Reference edge and the cell ahead of the line
---------------------------------------------

The release 0.5 PFD slowed its ref path by about 9 fF so that a 200 ps ref edge crossed its input inverter as late as tap 31's starved edge, which left the loop 141 ps off with a 1 ns ref edge. ref now passes through one more starved cell, whose output refd feeds cell 0 and the PFD's ref input, and the 9 fF load is gone. Every tap is timed from refd.

The first cut added a dummy cell after tap 31 and 5 fF of route on both PFD inputs, so that refd and tap 31 carried the same load. In ``signoff sim ... dll --corner tt --at edge=1n`` the loop locked in 14 cycles with tap 31 within 3 ps, but the worst tap was 342 ps off. Tap 30 was 331 ps early and tap 31 on time, because the extra load on tap 31 alone slowed cell 31 by about 330 ps. A starved cell drives about 10 fF a node, so each femtofarad there is worth about 40 ps. The dummy cell and the route capacitors are gone. Tap 31 now drives the PFD's input inverter in place of a next cell, which is the same inverter, so every tap carries the same load. refd carries one cell input more than tap 31, which changes only the edge's slope at the PFD. The line must be drawn folded, with the PFD beside both of its ends.

DLL over mismatch
-----------------

Ten fixed mismatch samples of the release 0.5 DLL with the bank's clock inputs at tt gave a worst tap error of 59 to 210 ps, and three samples never held tap 31 within the 50 ps lock window. To find what sets the spread, the same ten samples were run with one group of devices at a time given ``mult=4``. The PDK's models scale a device's threshold mismatch by 1/sqrt(l w mult) and use mult for nothing else, so this is four times the area for mismatch alone with the circuit unchanged. Doubling W and L instead moved the lock voltage and the edges too far for a share to be read. Twice a sample's drop from the base run is that group's part of its error, and the table gives each group's share of the variance of the middle taps (12 to 19, less their part of tap 31's static error) and of tap 31's static error. With ten samples each share is good to about 0.2.

.. list-table::
   :header-rows: 1

   * - Group at four times its area
     - Middle taps (base sigma 66 ps)
     - Tap 31 static (base sigma 47 ps)
   * - Starving devices and the bias copy
     - 0.32
     - 0.07
   * - Delay cells' inverters
     - 0.55
     - 0.01
   * - Pump's sources and replica
     - 0.00
     - 0.59
   * - PFD
     - 0.00
     - 0.26
   * - Tap buffers, pump switches and parks, reset pfet
     - 0.00
     - 0.07

The rising tap edge passes only the first inverter's nfet and starving nfet and the second inverter's pfet and starving pfet, and those four devices alone hold all of the line's spread. The PDK gives a 0.5/0.15 um nfet about 44 mV of threshold sigma, against 4.3 mV for the 2/0.5 um starving nfet, so the small inverter nfets weighed more than the estimate from the matching constants. The cell now has inverter nfets of 2/0.15 um and starving devices of 4/1 um (nfet) and 5.6/0.7 um (pfet). Starving pfets of 8/1 um hung so much gate on vcp that its diode lagged the loop, tap 31 overshot by 390 ps and lock took 25 cycles. The bias branch now runs at 1.5 times a cell's current (6/1 and 12/1 um), the pump's sources are 1/1 and 1.4/1 um (5.0 uA up and 4.7 uA down at lock at tt, up and down 5.6% apart in sigma over ten samples with vctrl held, against 13.6% before), and the loop capacitor is 50 um2 because the 64 starving gates bring vctrl to 2.7 pF. A larger pump with larger switches settled 62 to 88 ps late at ss_cold, and sources of length 2 um left up and down 28% apart at tt, so neither was kept. Inverter pfets of 2/0.15 um took the DLL alone to 0.51 mW at tt and were not kept.

With the final cells the DLL with the bank's clock inputs gives, over ten samples at each corner (0.1 and 1 ns ref edges, in the sizing runs, which used the dll deck's start and tolerance switch and are not part of the sign-off), a worst tap error of 33 to 72 ps at tt, 34 to 78 ps at ss_cold and 24 to 65 ps at ff_hot, with tap 31 settling 56 ps early to 52 ps late. Two of the ten samples at ss_cold never held tap 31 within 50 ps (it settled 52 and 47 ps late), so the lock row is met on matched devices only. The sign-off's own ten samples at tt, with the last cycles at reltol 1e-4, hold every tap within 32 to 75 ps, and ``make dll-mismatch`` on commit adb8594 within 35 to 74 ps at ss_cold and 25 to 64 ps at ff_hot (doc/dll_mismatch.rst). The largest term left in tap 31's static error is the pump's remaining mismatch over the 334 ps a cycle that both switches conduct at lock, about 19 ps in sigma. A shorter PFD reset pulse would reduce it and was not tried. On matched devices the loop gain G is 0.215, 0.193 and 0.272 at tt, ss_cold and ff_hot (Kdl 119, 103 and 128 ns/V, from held-vctrl runs, with vctrl's capacitance from a 1 MHz AC run), the fastest line is 7.7 ns at ss_cold, and the DLL with the bank's clock inputs draws 0.44, 0.39 and 0.58 mW.

The PFD's input inverters must match the cell's input. While they were still 0.5/0.15 um, tap 31 carried less load than every other tap, which put a 50 to 66 ps ramp along the line on matched devices and left 3 of 10 samples unlocked at tt. They are now 2/0.15 um.

With the larger devices vctrl moves by about 1 mV within a period, against 0.05 mV before. The ripple is absent with vctrl held by a source, so it is charge from the starving gates' channels and their coupling, and it leaves a step of 10 to 30 ps in mid-line on matched devices. A loop capacitor of 270 um2 removes it but slows lock to 23 cycles, so it is left as it stands.

Clock inputs against the whole bank
-----------------------------------

The dll rows run on the DLL with the bank's clock inputs (benches/dll_circuit.spice), about three times faster than with the whole bank. The same deck with the sampler and its bank in place of the clock inputs (bank inputs at BUF's output common mode through 330 ohm, as the release 0.5 dll deck had them) ran at tt with a 0.1 ns ref edge and the last cycles at reltol 1e-4. Each tap's mean delay over the last ten cycles differs by at most 3.1 ps between the two (``signoff sim`` runs with the cells of commit c2f5f43, 495 s of analysis for the whole bank against about 140 s, both while other runs shared the machine). With the cells before the mismatch sizing the two differed by up to 10.9 ps in a bow along the line (6.7 ps with the last cycles at 3e-4), whose cause was not found. The whole bank stays in the receiver bench, which also measures the sampler's power.

Reset of the PFD and the start-up gate
--------------------------------------

A short rst_n near lock must not touch the PFD, because clearing the flip-flops and the gate there is what slipped the receiver at ss_cold. The PFD's own reset (``reset_arm``) is therefore the NOR of rst_n and a detector that falls once vctrl is near the fast end, and it clears the tap flip-flop and the arm flip-flop only then. The first detector was an inverter with a strong pfet and a weak, long nfet on vctrl. Its threshold was 1.13, 0.88 and 1.41 V at tt, ss_cold and ff_hot, which at ss_cold lies below the 0.884 V lock voltage. The detector is now two nfets of 4/0.5 um in series (the lower one a diode) against a weak pfet, which switches about two nfet thresholds up: 1.32, 1.44 and 1.22 V at tt, ss_cold and ff_hot (DC sweep of the PFD alone), against lock voltages of 0.80, 0.86 and 0.78 V with the final cells and reset levels of about 1.76, 1.67 and 1.85 V.

With the flip-flops no longer held by rst_n, the PFD kept pumping while rst_n was low. Started from vctrl at 0 V, vctrl rose to 1.35 V at tt within 27 ns, and at ss_cold reached 1.47 V and then fell back to 1.31 V with rst_n still low, because the line ran fast and the boosted down current outgrew the reset pfet. The PFD's first stage on the down side is now a NAND with rst_n, so dn and the pump's boost stay off while rst_n is low and the reset pfet alone drives vctrl. The up side carries the same gate with its input tied high, so both sides keep one delay.

From vctrl at 0 V the detector first tripped after 20.9 ns at tt, too close to the 27 ns release that the dll deck had used, so the deck now releases rst_n 3.5 periods (60 ns) after the start. With the final cells the PFD's reset asserts 21.5, 35.6 and 15.6 ns after the start at tt, ss_cold and ff_hot (``dll`` bench, reset_width_ns, in the sign-off of commit adb8594), and the datasheet asks for 60 ns.

Restart near lock
-----------------

The dll_loop deck locks from the fast end, then drops rst_n for 0.2 ns about 0.4 ns ahead of a refd edge. The reset pfet raises vctrl by about 10 mV, which puts tap 31 0.74 to 1.70 ns ahead of refd over the next cycles (sign-off of commit adb8594), and the loop must take that back without a slip. With the new reset the PFD does not see the pulse. The same run with the release 0.5 PFD (its gate clocked by dn and cleared by rst_n through a small inverter) recovered too, to a ratio of 0.28 at ss_cold, because a 0.2 ns pulse is too short to clear that gate. The release 0.5 failure needed the gate cleared, as it was when the receiver deck computed its operating point with rst_n low.

Start of the receiver deck
--------------------------

The receiver deck starts the whole receiver near lock through ``.ic`` rather than from a reset, to save the acquisition. Its line starts empty, so the first refd edge has no tap-31 edge to meet. With the PFD's gate open at the start, that refd edge set the ref flip-flop for a whole period, the boosted up current raised vctrl by about 0.1 V, and the loop then compared each refd edge with the tap-31 edge it had launched itself and ran to the fast end (a deck of the DLL with the bank's clock inputs ended 10.9 ns off with vctrl at 1.67 V, at tt). With the gate closed it drops the first refd edge, and it then needs tap 31 well ahead of the second one: started 2 to 4 mV above the lock voltage (tap 31 0.31 to 0.52 ns ahead) the gate armed too late, dropped the refd edge and the line slipped past a period and a half at tt and at ss_cold, while 8 mV (about 1 ns ahead) locked on every try. The gate's arming runs through the tap flip-flop, dn, the arm flip-flop and the weak end of the ref reset, about 0.5 to 1 ns. The receiver deck therefore starts vctrl 8 mV above the DLL-alone lock voltage with the gate closed, which its bits, judged at their own clock edges, do not mind. A start from vctrl near lock with only a few tens of picoseconds of lead, as the receiver bench of release 0.5 made, would slip the same way, which is why the gate engages only after a reset that reaches the fast end. The mismatch samples of the dll rows start from a reset like the matched runs, because a start from the matched lock voltage still had tap 31 53 ps off after 17 cycles at G of about 0.13 there.

Measurement of taps after the release
-------------------------------------

The first dll measurements trimmed every edge list at the reset release. A tap-31 edge launched before the release but arriving after it was then paired with the next refd edge, which fails the pairing or shifts a figure by a whole period whenever tap 31 lags refd at the release. At ss_cold tap 31's last edge before the release came only 0.37 ns ahead of it. The tests of the new measurements found this (``tests/test_sampler_measure.py``). Edges are now paired from the start of the run, where the line is empty, and the cycles after the release are selected afterwards. The receiver's lock check had also kept timing tap 31 from the ref pin, which reads refd's own 0.8 to 1 ns latency as error, and now reads refd.

Measurement of a sign-off with mismatch samples
-----------------------------------------------

Two ``.ci/run`` attempts failed on the dll_tap_error_mismatch row before commit adb8594, both in the measurement. In the first (commit 574ed15), one sample at tt held its taps within 74 ps but left tap 31 outside the 50 ps lock window, and the measurement raised an error for the unlocked run, so signoff voided the sample and the row had no value. A run that never locks now prints ``locked = 0`` and no lock count, which still fails the lock row on a matched run, while its tap error is judged. In the second (commit 4a16d35), six of ten samples failed the pairing with 34 refd edges against 31 tap edges: while vctrl rises from 0 V at the start of the dll deck, a slow cell in some samples swallowed an early edge, which index pairing from the start of the run cannot survive. The deck holds the line at its fast end, under half a period, through the last period of its reset, so refd's edges are now taken from one period before the release and each tap's from refd's first edge on, which pairs every tap edge with the refd edge that launched it. A line that lagged there would fail the pairing rather than give a figure.

Sampler logic after reset
-------------------------

The sampler logic's own bench (``tb/sampler_tb.sv``) released rst_n at eleven phases of the period. When rst_n rose between tap 23 and the next tap 7, the late half took slicers 16 to 31 while the early half was still cleared, so the first word after the release held half a period beside zeros. A flag set by the first capture on tap 23 now holds the late half clear until then, and every word after a release is either cleared or one whole period. The flow timed the new flip-flop with positive slack at both corners.

CI time with the sampler
------------------------

The ``.ci/run`` of commit ba401f1 on a clean clone with an empty HOME, under ``/usr/bin/time``, passed in 1640 s (27 minutes) wall with 8745 s of user and 182 s of system time (149 CPU-minutes) on 8 cores. It ended SIGNOFF PASS on both configurations, 33 of 33 items of the chain's specification rows in 1452 s and 5 of 5 faults in 121 s, with 182 pytest cases. That is within the 30 minutes and 260 CPU-minutes of the budget. The same run without the sampler, of commit 8ae860f, took 133 CPU-minutes, so the sampler and the bank load cost about 16 CPU-minutes of user and system time more, far less than the 38 CPU-minutes of the sampler's own analyses. CPU time on this machine moves with the load of other runs, and the runs of commit 8ae860f and ba401f1 were not made under the same load. A second ``.ci/run`` on a clean clone, of commit ec879db (tests of the receiver bench's set-up, a clean failure for a missing include, and documents after ba401f1), passed in 1592 s (27 minutes) wall with 8117 s of user and 186 s of system time (138 CPU-minutes), SIGNOFF PASS on both configurations with every sampler figure the same and 187 pytest cases. The review of the change before release found that the dll deck held the bank's inputs at vdd - 0.35 V (1.45 V at tt) while BUF's output sits at about vdd - 0.1 V (1.70 V at tt, the figure that bank_load uses), so the slicers' pairs ran at the wrong bias. The deck now drives them at vdd - 0.1 V. The ``.ci/run`` of commit 3f65cfe with that fix passed in 1569 s (26 minutes) wall with 8212 s of user and 175 s of system time (140 CPU-minutes), SIGNOFF PASS on both configurations and 187 pytest cases. Only the dll rows moved: lock 14, 13 and 12 cycles (was 14, 15 and 11), tap error 43.3, 50.7 and 60.5 ps (was 42.9, 51.4 and 59.8) and power from vdds 0.62, 0.54 and 0.80 mW (was 0.60, 0.52 and 0.79) at tt, ss_cold and ff_hot. No 2-core machine was tried. From the CPU time alone such a machine would need about 70 to 75 minutes, inside CI's limit of 120 minutes.

Sampler logic in co-simulation
------------------------------

The sampler logic first went through d_cosim with one 36-bit input vector and one 33-bit output vector, as the trim logic does with 24 bits each way, and read word as 80000000 or 00000000 whatever its inputs. ngspice's Verilator shim sets and reads port bits with a shift of a 32-bit integer, so a port wider than 32 bits is scrambled. The wrapper now has a 4-bit control input (rst_n and the three capture clocks) and the 32-bit q, and a 1-bit word_clk and the 32-bit word out. Verilator lists ports by width class and keeps their order within a class, so the pins run rst_n, tap23, tap15, tap7, q[31] to q[0] in and word_clk, word[31] to word[0] out, the order of the single vectors that were planned. A deck that drove distinct patterns on every q bit read every word back right, and an Icarus run of the logic with 32 taps 520.8 ps apart found every word equal to the samples of exactly one period. Neither check is committed. The logic's own self-checking bench, reset test and flow are listed in signoff/pending as not built yet.

CI time with the calibrated DLL
-------------------------------

Before their rows were written, one run of each new bench was profiled with ``signoff sim`` at tt: the dll deck (32.5 periods of the DLL with the bank's clock inputs, acquisition at reltol 1e-3 and the last 16 cycles at 1e-4) took 140 s of analysis, against 495 s for the same deck with the whole bank, the dll_loop deck (28.5 periods at 1e-3) 68 to 102 s, and the whole receiver's transient 221 to 372 s at a corner with its DLL-alone lock run beside it. The tail of the dll deck costs the same at reltol 1e-4 as at 3e-4 (140 s either way at tt), so it runs at the sign-off's 1e-4, which also removes the 5 to 8 ps of cycle-to-cycle wander that 3e-4 left on the middle taps.

In the ``.ci/run`` of commit adb8594 on a clean clone with an empty HOME, ngspice's own analysis times add up to 74.3 CPU-minutes for the 120 trim runs, 41.7 for the 16 dll runs (six matched runs at two ref edges and three corners, and ten mismatch samples, the longest 171 s), 15.5 for the three whole-receiver transients and 3.0 for the three dll_loop runs, without the runs that print no analysis time (the receiver's DLL-alone lock, the DC and AC benches, the faults). That run ended SIGNOFF PASS on both configurations (40 of 40 items of the chain's specification rows and 5 of 5 faults, and the core's DRC, LVS, extraction, 3 rows and layout fault) with 222 pytest cases, in 1858 s (31 minutes) wall and 8510 s of user and system time (142 CPU-minutes) on 8 cores. ``make dll-mismatch`` (20 dll runs, 57 CPU-minutes) ran beside it for 17 of those minutes, so its wall time is longer than a run alone. A second ``.ci/run`` of commit adb8594 on a clean clone with an empty HOME, alone on the machine, was green in 1438 s (24 minutes) wall with 7996 s of user and 102 s of system time (135 CPU-minutes), SIGNOFF PASS on both configurations with the same figures and 222 pytest cases. That is within the 30 minutes and 200 CPU-minutes of the budget. Release 0.5's run of commit 3f65cfe took 140 CPU-minutes with the whole bank in the dll bench at one ref edge, so the second ref edge, the ten mismatch samples, the receiver at two more corners and the sampler logic's bench and flow cost about what the bank's clock inputs saved. No 2-core machine was tried. From the CPU time alone such a machine would need about 70 minutes, inside CI's limit of 120 minutes, and the calibrated slicer bank is budgeted at about 27 CPU-minutes more. The ``.ci/run`` of commit 443bc84 (two loop tests merged into one case list and a comment in the DLL parent, after adb8594) on a clean clone with an empty HOME was green in 1490 s (25 minutes) wall with 8251 s of user and 104 s of system time (139 CPU-minutes), SIGNOFF PASS on both configurations and 222 pytest cases.

The ``.ci/run`` of commit eaa48c2 (documents only after c1d910f) on a clean clone with an empty HOME, alone on another machine of 8 cores (AMD EPYC at 2.0 GHz under KVM), was green in 5729 s (95 minutes) wall with 31841 s of user and 340 s of system time (536 CPU-minutes), SIGNOFF PASS on both configurations with the figures of adb8594 and 222 pytest cases. That is over the 30 minutes and 200 CPU-minutes of the budget, and inside CI's limit of 120 minutes. The circuits and benches are those of 443bc84, and ngspice's analysis times grew by 1.7 to 5 times: 163.2 CPU-minutes for the 120 trim runs (74.3 in adb8594), 177.7 for the 16 dll runs (41.7, the longest now 738 s), 54.4 for the three whole-receiver transients (15.5) and 15.7 for the three dll_loop runs (3.0). One trim run of that sign-off, run again alone on the idle machine, took 50 s of analysis against 85 s beside seven other runs, where the trim runs of adb8594 averaged 37 s beside seven others, so running eight at once slows this machine's cores far more than it slowed the first machine's. Nothing in the sign-off was cut for this; on such a machine the budget is not met.

