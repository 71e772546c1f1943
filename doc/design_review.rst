Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each finding below is a case that fails in the plan as first written, with the fix that the design now carries and the bench or test that covers it. A second reading of the revised plan gave findings 10 to 13. The plan was revised again for the second release and read once more with the first release's netlists, waveforms and figures, which gave findings 14 to 20. The plan for release 0.4 (power-down, the trim range against mismatch and a faster search) was read with the release 0.3 netlists and figures, and a 100-sample mismatch run of release 0.3 gave finding 26. The plan for release 0.5 (a sign-off within 200 CPU-minutes, then the slicer bank and its DLL) was read with a cycle-by-cycle model of the DLL and the measured split of the release 0.4 sign-off, which gave findings 27 to 31. The plan for release 0.6 (the receiver over corners and mismatch) was read with runs of the release 0.5 circuits, which gave findings 32 to 40. Findings 32, 34, 36 and 37 concern the calibrated slicer bank, which is not built yet, and stand in ``signoff/pending`` with its parts.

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
     - ``logic`` bench (load after reset, after a search and during one), reset test
   * - 8
     - test_en falling during a trial bit holds that untested bit, leaving -11 mV with done low.
     - Minor
     - On an early exit the trial bit is cleared, the decided bits are kept and done stays low.
     - ``logic`` bench, test_en dropped before every clock edge of the search
   * - 9
     - Stage corners of 1.5, 1.0, 1.0 and 2.0 GHz cascade to 535 MHz, and an active bank adds output capacitance.
     - Minor
     - Bandwidth is taken as the worst of trim code 0 and both full banks.
     - ``ac`` (``bw_nbank_mhz``, ``bw_pbank_mhz``)
   * - 10
     - Each trim bit is decided by one read of cmp. About 0.6 mV rms of receiver noise reaches the comparator, so a late bit can move by 1.2 mV at 2 sigma. ngspice devices are silent in transient, so no trim run can show it.
     - Puts residual_offset at risk on silicon
     - Every stage-2 decision is the majority of 11 reads of cmp (15 in the plan, cut for the CI time, see the design notes), and the trim bench adds the receiver noise at the tester comparator (finding 16).
     - ``trim`` with noise, 10 seeds at each corner
   * - 11
     - The trimmed offset depends on the source's DC resistance. A TIA offset reaches its output about 2 times with 100 ohm and about 7.5 times with the inputs shorted, as a balun's secondary does. An edited copy of the trim bench at tt (seeds 1 to 10), trimmed on 100 ohm and then shorted at the inputs, moved the BUF output by up to 25 mV.
     - Moves the trimmed offset in use
     - Trim the part with the antenna's own DC resistance at the inputs (stated in the README). The trim bench also runs through a balun whose secondary shorts the inputs, as the project row ``residual_offset_balun``.
     - ``trim`` with ``balun = 1``, 10 seeds
   * - 12
     - The search nulls the tester comparator's offset too, which the plan's budget leaves no room for. The trim bench applied no comparator offset.
     - Puts residual_offset at risk in production
     - The permitted tester comparator offset is 1 mV (stated in the README), and the trim bench applies it with both signs as the project row ``residual_offset_comparator`` . The swapped stage-2 search of finding 16 cancels it.
     - ``trim`` with ``comparator_offset`` of -1 and +1 mV, 10 seeds each at every corner
   * - 13
     - A start-up measure that compares each tail with the end of its own transient passes with the reference stuck off.
     - Hides a failed start-up
     - The bench first checks that the operating point is live (each load drop above half its typical value), then times every drop to within 2% of that live value after the ramp, and fails if any drop never gets there.
     - ``startup`` at every corner, ``tests/test_measure.py``
   * - 14
     - The residual_offset row had mismatch samples but named no corners, so sign-off drew its 10 seeds at tt alone, while the other corners ran from a make target under a pending reason that blamed the tool.
     - Puts the corners of residual_offset outside sign-off
     - The row names tt, ss_cold and ff_hot, and so do the project rows for the balun and the comparator offset. The make target and its pending row are gone.
     - ``trim``, 10 seeds at each corner in ``signoff run``
   * - 15
     - Three binary-weighted degeneration branches make the gain hyperbolic in the code. The chain stepped by 11.0, 3.8, 2.0, 1.3, 0.9, 0.6 and 0.5 dB at tt, so a gain loop would see an 11 dB jump at the bottom and almost nothing at the top.
     - No row fails, but the gain control is unusable
     - Each stage decodes its pins into seven thermometer-coded branches whose conductances give equal steps in dB. Codes 7 and 0 keep their conductance. Project rows gain_step_max (at most 2.0 dB) and gain_step_min (at least 1.0 dB), each stage stepped with the other at code 7.
     - ``ac`` at every corner
   * - 16
     - About 58 nV/rtHz of the chain's own noise reaches the BUF output and about 1 mV rms reaches cmp. Even with a 15-read majority the budget is 3.6 mV, and the comparator-offset row, met at 2.79 mV without noise, would fail with it.
     - Puts residual_offset and residual_offset_comparator at risk
     - Stage 2 searches twice, with the trace straight and then crossed at the pad buffer input (``swap``), and keeps the rounded mean of the two signed codes, which cancels the pad buffer and comparator offsets. Each stage-2 decision is the majority of 11 reads (3 from release 0.5, finding 29).
     - ``trim``, every residual row at three corners with noise
   * - 17
     - A seeded noise source at the antenna needs a step near 1 ns and a breakpoint at each, so the 6 us trim runs would take 100 s or more each and the 120 residual runs about 50 minutes on 8 cores.
     - Puts the residual rows outside the CI time
     - The noise enters at the bench's tester comparator as one seeded Gaussian sample per test clock, placed midway between clock edges. Its rms is the noise at obsp - obsn from a ``.noise`` run with tap2 selected, which the trim bench runs first at its own corner and sample.
     - ``noise`` (``obs_noise_mv``), ``trim`` (``noise_rms_mv``), trim run time in the design notes
   * - 18
     - With the balun's 0.5 ohm secondary, a noise source in series with the antenna EMF is shorted to 0.5% of its value, so the balun runs would test the search without noise.
     - False pass of residual_offset_balun
     - Covered by finding 17, because the noise enters at the comparator.
     - ``trim`` with ``balun = 1``
   * - 19
     - The startup bench probes the stage outputs v1p and v2p, which are not ports of the core. Under a layout fault only nets labelled in the core's top cell can be probed, so a fault aimed at start-up would crash the bench instead of moving its figure.
     - Minor
     - v1p, v1n, v2p and v2n are labelled on metal in the core's top cell.
     - ``startup`` on the extracted core
   * - 20
     - The trim bench's operating point converged only through ngspice's transient fallback in the balun runs, which can leave latches and high-gain bench elements in an arbitrary state.
     - Minor
     - See the design notes, trim operating point.
     - ``trim`` with ``balun = 1``
   * - 21
     - The untrimmed sigma at tap2 was 5.3 to 5.7 mV by the model, and stage 2 must also remove up to one stage-1 step plus the pad buffer and comparator offsets, times 2.8. Four sigma of that is about 24 mV against a 15.5 mV range at ss_cold.
     - residual_offset at ss_cold on a few percent of parts
     - The offset to be removed was lowered first. The BUF pair has four times its area (w = 24, l = 0.3), the VGA2 pair twice (l = 0.5), the TIA pair twice (w = 800) and the TIA loads four times (w = 5.7). Stage 1 is searched straight and swapped as well, so the pad buffer and comparator offsets stay out of tap2. The VGA2 drop is kept at 0.22 V with 0.6 mA into about 730 ohm, which shortens its bank fingers and pays for the larger pairs' capacitance.
     - ``mismatch``, 30 samples at every corner, project rows trim_coverage_stage1 and trim_coverage_stage2; ``make crossed`` at ss_cold_rlow
   * - 22
     - At ss_cold_rlow a triode finger does not follow the low resistor corner, so both ranges shrink to about three quarters. Widening a range through the drop alone takes the ff_hot step to about 2 mV, and a truncating search keeps almost a whole step.
     - Puts residual_offset and bandwidth at risk
     - No drop was raised. The larger BUF pair raised the BUF's gain, so the stage-2 range and step at the BUF output grew by about 15% at ff_hot, and the worst residual there rose from 1.23 to 1.96 mV, inside the 3 mV row. The residual is budgeted with a whole stage-2 step.
     - ``trim`` at every corner; ``make crossed``
   * - 23
     - A wake bench with a pulse in every window measures the pulse, not the wake. On untrimmed mismatch seeds a 4 mV pulse is misread on a few seeds in a hundred for reasons unrelated to wake.
     - wake_settle could not fail, wake_errors would fail spuriously
     - Settling is measured in windows with no pulse and the slicer idle, against the mean of the window's last 10 ns, with 2 mV of planted EMF and mismatch seeds. Pulse decisions are judged on the matched chain, and the system bench takes its trimmed pulses in en windows at tt.
     - ``wake`` at every corner (project row wake_settle, 10 samples), ``wake_pulse`` at every corner (wake_errors), ``system``
   * - 24
     - The 120 trim runs took 110 to 160 s each, most of a 34 to 47 minute CI.
     - CI over its 30-minute aim
     - A stage-2 decision ends as soon as 6 of its 11 reads agree, every settling wait is 3 test clocks, and the trim transient stops at the search's worst-case length. No row lost seeds or corners.
     - Logic bench (early decisions, waits); CI time in the design notes
   * - 25
     - The trim deck sizes its comparator noise from a ``.noise`` run in which the co-simulated logic is not evaluated, so a new stage enable would sit at 0 V, every tail would be off and only the pad buffer's noise (about 0.05 mV) would reach the comparator.
     - False pass of every residual row
     - The noise run holds the stage enable high with the other test-mode levels. The trim measurement failed on a noise figure under 0.3 mV rms, and from release 0.5 compares it with the stages off instead (finding 30).
     - ``trim`` (``noise_rms_mv``); ``tests/test_measure.py``
   * - 26
     - A 100-sample mismatch run of release 0.3 gave a tap2 sigma after an ideal stage 1 of 7.0 to 7.5 mV against the model's 5.3 to 5.7 mV, and ranges of 2.0 to 3.2 sigma.
     - The model's offset would pass a range that the transistors fail
     - Coverage is measured on mismatch samples of the transistors. The model takes each device's mismatch from the PDK's statistical models at the drawn size and current, over 30 fixed seeds. This found the missing term: short-channel nfets and the w = 2.85 res_high_po loads vary 30 to 70% more than the matching constants give.
     - ``mismatch``; ``model`` (device sigmas); datasheet comparison
   * - 27
     - After rst_n the delay line starts 7 to 12 ns short of a period, and the control voltage must slew about 1 V on 2 pF while each reference cycle delivers at most 60 to 80 fC at 5 uA. A cycle-by-cycle model locks after 71 cycles at tt, 87 at ss_cold and 59 at ff_hot, so a 40-cycle lock row fails at every corner.
     - dll_lock fails at every corner
     - The charge pump runs four times larger while a PFD pulse is wider than about 1 ns (20 to 42 cycles in the model), its current copies the starved current so that the loop gain moves less over the corners, the loop gain lies between 0.1 and 0.5 at lock, and dll_lock allows 50 cycles.
     - ``dll`` at every corner (dll_lock); the lock time and loop gain at each corner in the design notes
   * - 28
     - At about 1000 time points a reference period and 14 to 16 ms a point, the dll bench takes about 15 CPU-minutes a corner and the receiver about 30, so with the PFD fault rerun at every corner the sampler costs 117 to 130 CPU-minutes against the 40 planned.
     - CI over its budget, and over 120 minutes on 2 cores
     - The sampler's benches are sized from a profile of 20 reference periods of the dll deck, the planted fault is aimed at a 15-cycle dll_loop bench, and the receiver deck locks the DLL alone first and starts the whole receiver from that control voltage. The sampler is budgeted at 60 CPU-minutes.
     - The profile of the dll deck and the CI and CPU time in the design notes; ``dll_loop`` with the planted PFD fault
   * - 29
     - Release 0.4's sign-off spent about 400 CPU-minutes, 264 of them in the 120 trim runs and 67 in the wake bench, so a 200 CPU-minute budget could not close. A 3-read majority costs two wait cycles plus two or three reads a decision, so stage 2 takes 50 to 62 test clocks, not 40.
     - The budget could not close, and CI on a 2-core machine would exceed its limit
     - Each trim transient stops about 80 ns after done. The pad buffer carries a pole near 50 MHz, and each stage-2 decision is the majority of 3 reads, so a search takes 91 to 103 test clocks. The wake bench is split into settling on the mismatch samples and pulse decisions on the matched chain (``wake_pulse``). No row lost seeds, samples or corners.
     - Logic bench (3-read decisions, search length); CI and CPU time and one trim run's time in the design notes
   * - 30
     - The observation pole cuts the comparator noise, so the trim measurement's fixed floor of 0.3 mV rms (finding 25) would fail correct runs, and a lower fixed floor leaves little margin over the pad buffer's own noise.
     - Every residual row fails, or the check of finding 25 weakens
     - The trim deck runs a second ``.noise`` with every stage held off, and the measurement fails unless the test-mode figure is at least three times that one.
     - ``trim`` (``noise_rms_mv``, ``noise_floor_mv``); ``tests/test_measure.py``
   * - 31
     - Bits judged only near a pulse's peak pass a word shifted by one tap, because a shifted bit still samples within about 1 ns of the peak of a 2 ns pulse, and bits away from pulses see no input and are not judged.
     - receiver_errors could not catch a one-tap slip
     - One numbering from 0 to 31 serves cells, taps, slicers and word bits. The receiver bench plants -1 mV of DC EMF so that idle bits are decided, and judges every bit whose input at its own tap's edge exceeds 10 mV in magnitude.
     - ``receiver`` at every corner; ``tests/test_sampler_measure.py`` (a word shifted by one tap)
   * - 33
     - The PFD's ref path carried about 9 fF of gate load so that a 200 ps ref edge crossed its threshold as late as tap 31's starved edge. With a 1 ns ref edge the loop settled with tap 31 141 ps off and a worst tap error of 157 ps at tt, outside the 50 ps lock window.
     - dll_tap_error and dll_lock fail for an ordinary clock source
     - ref passes through one more starved cell (``xcellref``) whose output, refd, feeds both cell 0 and the PFD's ref input, so the PFD compares two edges of one shape. The 9 fF load is gone. Tap 31 drives the PFD's input in place of a next cell, so it carries every tap's load.
     - ``dll`` at every corner with ref edges of 0.1 and 1 ns (dll_lock, dll_tap_error)
   * - 35
     - Counted from analysis times, the plan as first written cost about 308 CPU-minutes, and its lightest reading about 211, against 200 and CI's 120 minutes on 2 cores.
     - CI over its budget
     - The dll rows run on the DLL with the bank's clock inputs, dll_tap_error on 10 mismatch samples at tt starts from the matched lock voltage and measures at reltol 3e-4 only after four cycles, and the other corners' samples are a make target. Each new bench was profiled before its rows were written.
     - CI and CPU time, and each bench's CPU time, in the design notes
   * - 38
     - One more starved cell in series puts every tap one cell after the ref pin, and a cell feeding only the PFD would leave 31 cells locked to a period, so that tap k lies (k + 1) x 16.8 ps off.
     - dll_tap_error fails, or measures the wrong thing
     - The extra cell is in series and feeds both cell 0 and the PFD. Every tap is timed from refd, and the datasheet gives the latency from the ref pin to tap 0 for 0.1 and 1 ns edges.
     - ``dll`` (tap_error_ps from refd, latency_ns); ``tests/test_sampler_measure.py`` (refd against the pin)
   * - 39
     - The whole receiver at ss_cold, started from the DLL-alone lock voltage with a 0.2 ns rst_n, lost lock: the reset cleared the start-up gate, tap 31's first edge led ref by 0.39 ns and armed it too late to take that ref edge, and the loop slipped towards two periods.
     - The receiver fails at ss_cold, and a restart near lock can slip a cycle
     - The PFD's flip-flops and its gate are reset only once rst_n has pulled vctrl about two nfet thresholds up (0.4 to 0.6 V above the lock voltage, a line under 10 ns at every corner), so a short rst_n near lock leaves the loop running and the gate drops no ref edge. The pump's down side is held off while rst_n is low, so the reset pfet alone moves vctrl. The datasheet gives the minimum rst_n width from an empty loop capacitor at every corner. The gate itself still needs tap 31 about 1 ns ahead to take the next refd edge, not the 50 ps that the plan named as the alternative, so the receiver deck starts vctrl 8 mV above the DLL-alone lock voltage with the gate closed (design notes, Start of the receiver deck).
     - ``receiver`` at every corner; ``dll_loop`` (a 0.2 ns rst_n near lock, dll_restart) at every corner; ``dll`` (reset_width_ns from vctrl at 0 V)
   * - 40
     - Ten mismatch samples of the release 0.5 DLL at tt gave a worst tap error of 59 to 210 ps, seven of ten over the 100 ps row, and two samples never within the lock window.
     - dll_tap_error and dll_lock fail on most dies
     - Samples of the release 0.5 DLL with each group at four times its area for mismatch alone put 0.55 of the middle taps' variance in the delay cells' inverters, 0.32 in the starving devices, and 0.59 and 0.26 of tap 31's static variance in the pump's sources and the PFD. The inverter nfets are now 2/0.15 um, the starving devices 4/1 um (nfet) and 5.6/0.7 um (pfet), the pump's sources 1/1 and 1.4/1 um, and the bias branch runs at 1.5 times a cell's current so that vcp follows the loop. The PFD's input inverters match the cell's.
     - ``dll_mismatch`` (dll_tap_error_mismatch, 10 samples at tt); ``make dll-mismatch`` at ss_cold and ff_hot; the shares in the design notes
   * - 41
     - A 27 C trim was said to hold about 3.6 mV on any part; other supplies, slow and fast parts exceed 3 mV on some samples.
     - Datasheet overstated
     - Narrowed to tt, 1.8 V; trim at the operating supply.
     - Datasheet
