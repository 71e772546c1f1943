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
