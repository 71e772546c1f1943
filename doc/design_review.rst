Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each finding below is a case that fails in the plan as first written, with the fix that the design now carries and the bench or test that covers it. A second reading of the revised plan gave findings 10 to 13.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Tails mirrored from a fixed 100 uA lose 1.1 to 2.8 dB a stage at ff_hot (res_high_po low and hot, gm/Id about 12% lower), so the chain falls to 18 to 21 dB against the 23 dB row.
     - Blocks gain_max
     - Constant-gm reference on res_high_po of the loads' width in ``bias``, started by ibias and mirrored to every gain-stage tail, so each gain is a resistor ratio.
     - ``ac`` at every corner, ``startup``
   * - 2
     - VGA1 at 2.6 mS into 1.14 kohm behind a TIA whose gain from the EMF is only 1.25 gives a noise figure of 10.8 dB at tt and 14 dB at ff_hot.
     - Blocks noise_figure
     - Constant-gm bias and VGA1 at 1.0 mA. The VGA1 pair was later widened to gm/Id near 18 (design notes, noise figure at ff_hot).
     - ``noise`` at every corner
   * - 3
     - With the 50 ohm source the TIA loop gain is about 0.8 and never crosses 0 dB, so a stability bench with the source in place gives no margin.
     - Blocks tia_stability
     - The differential loop is broken at the input end of each Rf with the inputs open and the pads kept (loop gain about 16 dB). A loop with no crossing fails the measure, and the common-mode loop gain is printed.
     - ``stb`` at every corner, ``tests/test_measure.py``
   * - 4
     - The sign rule lowered the load on the high side and a straight-wired BUF inverts, so a +6 mV tap1 offset ran to full code and left over 120 mV at the BUF output.
     - Blocks residual_offset and function_typical
     - Every stage is non-inverting (outp is the drain of the device driven by inn). The bank goes on the low side, so cmp = 1 selects the n-side bank.
     - ``trim``, ``system``
   * - 5
     - A bank across half of each load has a first step of 1/188 of the load against a mean of 1/248, so the stage-2 step at ss_cold and its range at ff_hot could not both be met.
     - Puts residual_offset at risk
     - Bank across seven eighths or more of each load. The kit's head resistance forces the whole load (design notes).
     - ``trim``, 10 seeds at each corner
   * - 6
     - The pad buffer budget counted only the input pair, while a follower's sink mismatch adds (dI/I)(Id/gm), which gave 3.05 to 3.37 mV of residual.
     - Puts residual_offset at risk
     - Sinks of 250 um^2 at no less than the inputs' overdrive, and followers of 96 um^2 each. The trim bench prints the pad buffer's own offset.
     - ``trim`` (``padbuf_offset_mv``)
   * - 7
     - A reset after production trim clears the codes, and the untrimmed offset (about 80 mV at 3 sigma) then swamps a 4 mV pulse.
     - Minor for the rows, loses the trim in use
     - ``load`` with ``code1_in`` and ``code2_in`` restores stored codes while test_en is low.
     - Logic bench (not built yet, listed in ``signoff/pending``)
   * - 8
     - test_en falling during a trial bit holds that untested bit, leaving -11 mV with done low.
     - Minor
     - On an early exit the trial bit is cleared, the decided bits are kept and done stays low.
     - Logic bench (not built yet, listed in ``signoff/pending``)
   * - 9
     - Stage corners of 1.5, 1.0, 1.0 and 2.0 GHz cascade to 535 MHz, and an active bank adds output capacitance.
     - Minor
     - Bandwidth is taken as the worst of trim code 0 and both full banks.
     - ``ac`` (``bw_nbank_mhz``, ``bw_pbank_mhz``)
   * - 10
     - Each trim bit is decided by one read of cmp. About 0.6 mV rms of receiver noise reaches the comparator, so a late bit can move by 1.2 mV at 2 sigma. ngspice devices are silent in transient, so no trim run can show it.
     - Puts residual_offset at risk on silicon
     - Still open. A majority of spaced reads per bit, with the remaining noise in the offset budget, is the planned fix.
     - Listed in ``signoff/pending``
   * - 11
     - The trimmed offset depends on the source's DC resistance. A TIA offset reaches its output about 2 times with 100 ohm and about 7.5 times with the inputs shorted, as a balun's secondary does. An edited copy of the trim bench at tt (seeds 1 to 10), trimmed on 100 ohm and then shorted at the inputs, moved the BUF output by up to 25 mV.
     - Moves the trimmed offset in use
     - Trim the part with the antenna's own DC resistance at the inputs (stated in the README). The trim bench also runs through a balun whose secondary shorts the inputs, as the project row ``residual_offset_balun``.
     - ``trim`` with ``balun = 1``, 10 seeds
   * - 12
     - The search nulls the tester comparator's offset too, which the plan's budget leaves no room for. The trim bench applied no comparator offset.
     - Puts residual_offset at risk in production
     - The permitted tester comparator offset is 1 mV (stated in the README), and the trim bench applies it with both signs as the project row ``residual_offset_comparator`` (2.79 mV worst of 20 runs at tt). The swapped and averaged search that would cancel it is not built.
     - ``trim`` with ``comparator_offset`` of -1 and +1 mV, 10 seeds each
   * - 13
     - A start-up measure that compares each tail with the end of its own transient passes with the reference stuck off.
     - Hides a failed start-up
     - The bench first checks that the operating point is live (each load drop above half its typical value), then times every drop to within 2% of that live value after the ramp, and fails if any drop never gets there.
     - ``startup`` at every corner, ``tests/test_measure.py``
