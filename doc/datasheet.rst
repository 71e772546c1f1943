aegtrimchain datasheet
======================

aegtrimchain is the DC-coupled differential receive gain chain of an impulse-UWB ranging receiver on SKY130. It takes the 100 ohm differential antenna straight onto its pins, gives 27 to 28.5 dB of gain over 480 MHz or more at maximum gain, and drives a bank of 32 slicers clocked by a delay-locked loop on the 60 MHz system clock, which hands the back end one 32-bit word of samples at 1.92 GS/s each reference period. An enable pin powers the gain stages down between pulses, so that a receiver at 1 Mpulse/s can run the chain for 40 ns of each microsecond for about 1 mW. There are no coupling capacitors. Each of the two gain stages carries a PMOS triode trim bank across its load resistors, and a test mode lets a production tester trim the chain's offset to within 3 mV at the slicer inputs, at the supply and temperature of the trim, through a pad buffer and its own comparator.

The chain contains a shunt-feedback TIA that matches the antenna, two resistor-loaded variable-gain stages (VGA1, VGA2) with seven equal steps of about 1.4 dB each, a unity-gain buffer (BUF) to the slicers, pass-gate taps after VGA1 and BUF with a source-follower pad buffer, a constant-gm bias reference, and the test-mode logic. The core (VGA1, VGA2, both taps and BUF) is drawn and every figure below that involves it comes from its extracted layout. The TIA, pad buffer and bias block and the whole sampler (delay line, PFD, charge pump, bias and slicer bank) are schematics with estimated wire loads, and both logic blocks are synthesisable SystemVerilog. Every figure in this datasheet comes from the sign-off run of commit adb8594 (``.ci/run`` on a clean clone) unless another run is named beside it.

.. image:: core_layout.png
   :alt: Drawn core, VGA1 on the left, then tap1, VGA2, BUF and tap2

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
   * - inp, inn
     - analog in
     - antenna, 100 ohm differential, DC-coupled, floating
   * - outp, outn
     - analog out
     - to the slicer bank
   * - ibias
     - analog in
     - 100 uA reference current, sunk by a diode-connected nfet
   * - obsp, obsn
     - analog out
     - pad buffer outputs to the tester, 5 pF of pad and probe each
   * - gain1[2:0], gain2[2:0]
     - digital in
     - static gain codes, 7 is maximum gain
   * - en
     - digital in
     - 1 runs the gain stages, 0 powers them down for duty-cycled reception
   * - test_en, tclk, rst_n
     - digital in
     - test mode, 50 MHz test clock, reset (active low), which also restarts the DLL when held low for 60 ns or more
   * - cmp
     - digital in
     - tester decision, 1 when obsp is above obsn
   * - load, code1_in[5:0], code2_in[5:0]
     - digital in
     - restore stored codes after reset, sampled on tclk while test_en is low
   * - done
     - digital out
     - both trim codes are found and held
   * - code1[5:0], code2[5:0]
     - digital out
     - trim codes, bit 5 is the sign (1 selects the bank on the n side)
   * - vdds
     - supply
     - the sampler's own supply, 1.71 to 1.89 V, which keeps the slicers' and delay line's switching currents off vdd
   * - ref
     - digital in
     - 60 MHz system clock, CMOS levels
   * - word[31:0]
     - digital out
     - the 32 samples of one reference period, bit k from slicer k, 1 when outp was above outn
   * - word_clk
     - digital out
     - tap 15, the clock on which word changes

Normal operation
----------------

Supply the chain from 1.71 to 1.89 V and sink 100 uA into ibias. The bias block starts from that current and holds a constant-gm reference on res_high_po, so every stage's gain is a resistor ratio and holds over process, supply and temperature. Every tail has settled within 2% by the end of a supply and bias ramp of 1 us or 100 us.

Hold test_en low in use. The gain of each stage then follows its three gain pins. Code 7 is maximum gain, and each code below it takes about 1.5 dB (VGA1) or 1.4 dB (VGA2) off, with every step between 1.33 and 1.56 dB at every corner. Code 0 on both stages gives about 20 dB less than code 7. The observation trace is grounded, the pad buffer draws no current, and the chain draws 11.4 mW at tt with the 100 uA of ibias counted.

The input common mode is set by the TIA's feedback resistors at about 1.3 V, so the antenna must float (a balun or a balanced antenna) with no DC path of its own to ground. The input pins present 100 ohm differentially with S11 below -16 dB from 10 to 300 MHz at every corner.

.. image:: gain.png
   :alt: Chain gain at each code and the frequency response at codes 7 and 0

The figure shows the chain gain from the antenna pins to the BUF output, loaded by the slicer's input pair and 10 fF of wire, at each code with both stages at the same code, and the frequency response at codes 7 and 0. The bandwidth row takes the worst of trim code 0 and both full trim banks, because a full bank adds channel capacitance at a stage output. With trim code 0 the bandwidth at maximum gain is about 18% higher than the row's figure.

The next figure carries the specification's pulse (2 ns at half height, 750 ps edges, 4 mV of antenna EMF) through the chain at code 7 and tt, once through the model and once through the transistors with the extracted core.

.. image:: pulse.png
   :alt: Pulse at the chain output, model and transistors

Receiver sampling
-----------------

A bank of 32 StrongARM slicers samples outp and outn at 1.92 GS/s. Slicer k is clocked by tap k of a delay-locked loop on ref. ref first passes through one more starved cell, like those of the line, whose output refd feeds cell 0 and the PFD's ref input, so that the PFD compares two edges of one shape whatever edge ref has. Tap k lies (k + 1)/32 of a reference period after refd, so the 32 taps of one period are 520.8 ps apart at 60 MHz. The same numbering from 0 to 31 serves delay cells, taps, slicers and word bits. Retiming logic captures slicers 0 to 15 on tap 23 and slicers 16 to 31 on tap 7 of the next period, and loads word on tap 15 of the next period, so that every register samples a slicer output that has been held for at least a quarter period.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - delay (33)
     - two current-starved inverters in series (inverters 1/0.15 and 2/0.15 um, nfet starved from vctrl through 4/1 um and pfet from vcp through 5.6/0.7 um) and a tap buffer of two inverters that drives one slicer's clock. One cell ahead of the line turns ref into refd
   * - dll_bias
     - vcp from a pfet diode fed by a copy of 1.5 times the starving nfet, so that the pull-up and pull-down currents match and vcp follows the loop
   * - pfd
     - two resettable flip-flops on the rising edges of refd and tap 31, a start-up gate that arms the refd side only after the first DN pulse, and a reset of its own that acts only once rst_n has pulled vctrl near the fast end
   * - cpump
     - up and down currents of about 5 uA copied from the starved current and switched at the sources, four times larger while a PFD pulse is longer than about 0.8 ns, a pfet that pulls vctrl to vdds while rst_n is low, and a 50 um2 nfet capacitor, which with the 64 starving gates gives about 2.7 pF on vctrl
   * - bank
     - 32 slicers on outp and outn with 35 fF of bank wire a side
   * - sampler_ctrl
     - the retiming logic, synthesisable SystemVerilog

Timing. word_clk is tap 15, and rises about half a period after each refd edge. word changes just after that edge and then holds for a whole period, so you should take word on the falling edge of word_clk. The word loaded on the word_clk edge of period n + 1 holds the samples of period n, taken at taps 0 to 31 after refd edge n. A sample therefore reaches word 0.5 to 1.5 periods (8 to 25 ns) after it is taken, tap 31 first and tap 0 last. Each slicer takes its sample about 0.28 ns after its tap at tt, the delay of its tap buffer and of its own decision, which is the same for every slicer and leaves the samples 520.8 ps apart.

Reference input. Drive ref with CMOS levels at 60 MHz and edges of 0.1 to 1 ns. The delay from ref crossing half supply to tap 0 crossing half supply is one cell for refd and one for tap 0, and moves a little with the edge.

.. list-table::
   :header-rows: 1

   * - Latency from ref to tap 0 (ns)
     - tt
     - ss_cold
     - ff_hot
   * - 0.1 ns ref edge
     - 1.17
     - 1.13
     - 1.16
   * - 1 ns ref edge
     - 1.16
     - 1.15
     - 1.19

Start-up and reset. Hold rst_n low for at least 60 ns, as the dll bench does. The reset pfet then pulls vctrl to the fast end, where the whole line is at most 7.7 ns (ss_cold), and once vctrl is about 0.5 V above its lock voltage the PFD and its start-up gate are reset. After rst_n rises, the first tap-31 edge arms the gate, and the loop lengthens the line until tap 31 lines up with the next refd edge. Because the line starts below one period and is driven only towards it, it cannot lock at two periods. Discard the words of the first 50 reference cycles after rst_n rises. A shorter rst_n pulse resets the retiming logic but leaves the DLL running, and the loop takes back the small step that the reset pfet gives vctrl (about 10 mV for a 0.2 ns pulse) within a few cycles. The DLL runs from vdds whatever en is. While the chain wakes (wake_settle, at most 15 ns after en rises) its output carries the wake transient, so the samples of the first 15 ns after en rises, about 29 taps, are not valid. The table below gives the time that each corner needs from the worst state, an empty loop capacitor.

.. list-table::
   :header-rows: 1

   * - rst_n
     - tt
     - ss_cold
     - ff_hot
   * - Time from an empty loop capacitor until the PFD's reset asserts (ns)
     - 21.5
     - 35.6
     - 15.6

Input load. The bank adds about 130 fF to each of outp and outn (the slicers' input gates with the tails off, and the bank wire), which lowers the chain's bandwidth by about 4%. Every row of the chain is signed off with the bank as BUF's load.

Over mismatch. The delay cells' inverters and starving devices and the pump's sources are sized so that every tap holds 100 ps on mismatch samples. The sign-off runs the dll bench on 10 samples at tt with a 1 ns ref edge, and ``make dll-mismatch`` runs 10 samples at ss_cold and ff_hot. Tap 31's static error spreads over about 100 ps from sample to sample, mostly from the pump's up and down mismatch, so some samples (one of 10 at tt, three of 10 at ss_cold) hold their taps within 100 ps while tap 31 stays 47 to 65 ps off, outside the 50 ps lock window.

In the sign-off run the 10 samples at tt hold every tap within 32 to 75 ps of (k + 1) T / 32 after refd (1 ns ref edge). The samples at ss_cold and ff_hot are in the table below.

.. include:: dll_mismatch.rst

The slicers' own offsets over mismatch (about 15 mV sigma), the duty-cycled DLL and the drawn sampler come in later releases. The DLL rows are signed off on the DLL with the bank's clock inputs, whose taps lie within 3.1 ps of those with the whole bank at tt, and the receiver and sampler power rows on the whole receiver.

.. list-table::
   :header-rows: 1

   * - Sampler figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Lock, reference cycles from rst_n until tap 31 stays within 50 ps of refd, worst of 0.1 and 1 ns edges
     - at most 50
     - 17
     - 14
     - 16
   * - Worst tap k distance from (k + 1) T / 32 after refd over the last 10 cycles, worst of both edges (ps)
     - at most 100
     - 38.4
     - 12.6
     - 38.0
   * - The same on 10 mismatch samples, 1 ns edge (ps)
     - at most 100
     - 75.4
     - 
     - 
   * - Tap-31 error after 15 cycles over its first error after rst_n
     - at most 0.5
     - 0.00031
     - 0.0019
     - 0.0053
   * - Tap-31 error 10 cycles after a 0.2 ns rst_n near lock over its largest (largest, ps)
     - at most 0.5
     - 0.031 (1251)
     - 0.086 (739)
     - 0.004 (1698)
   * - Word bits against the sign of the input at their tap, 4 mV pulses on -1 mV of DC EMF (judged bits)
     - 0 errors
     - 0 (282)
     - 0 (280)
     - 0 (279)
   * - Power from vdds, DLL and bank running in the whole receiver (mW)
     - at most 1
     - 0.72
     - 0.64
     - 0.93

.. image:: dll_lock.png
   :alt: Tap 31 against refd after rst_n rises at tt, ss_cold and ff_hot, ref edges of 0.1 and 1 ns

The sampler's retiming logic passes its self-checking bench (every word equal to the 32 samples of exactly one period over 1600 words, with tap skews up to 100 ps and slicers settling 0.3 to 1 ns after their taps, and releases of rst_n at eleven phases of the period), its reset test, and the stock OpenROAD flow on sky130hd with no routing violation. Its worst setup slack is 0.56 ns and its worst hold slack 0.41 ns over the slow and fast libraries with a 5% derate.

Power-down for duty-cycled reception
------------------------------------

A ranging receiver at 1 Mpulse/s needs the chain for about 40 ns of each microsecond. Hold en low between pulses, and every gain-stage tail (TIA, VGA1, VGA2 and BUF) is opened by an nfet switch in series with its drain. The bias block and the vbn line stay on, so the stages wake without waiting for the reference, and the chain then draws only the bias block and the 100 uA of ibias. The switches sit on the drain side of the tails and carry 20 to 40 mV at full current, so they add no offset or noise.

While the stages are off their outputs rise to vdd, and the TIA pulls its inputs up with them through its feedback resistors. When en rises the inputs return to their common mode, and each later stage rides its driver's common mode down. Open the window about 15 ns before the pulse is expected, because the differential output settles to within 1 mV of its final value within the wake_settle limit of 15 ns at every corner (13.3 ns at worst, on a mismatch sample at ss_cold). The test mode forces the stages on, whatever en is.

.. list-table::
   :header-rows: 1

   * - Corner
     - en high (mW)
     - en low (mW)
     - 40 ns a microsecond (mW)
   * - tt
     - 11.39
     - 0.559
     - 0.99
   * - ss_cold
     - 7.46
     - 0.420
     - 0.70
   * - ff_hot
     - 16.83
     - 0.753
     - 1.40

The duty-cycled figure is the power with en low plus 4% of the difference, which neglects the charge of each wake. The power rows hold at tt, and the other corners come from ``make power-corners`` on commit 0f18ba4.

.. image:: wake.png
   :alt: Chain output in two en windows with 2 mV of DC EMF at the antenna, mismatch sample 1

The figure shows the differential output of mismatch sample 1 at tt in two windows of 40 ns, each after 60 ns with en low, with 2 mV of DC EMF at the antenna. The EMF gives about 24 mV at the output, and the sample's own untrimmed offset adds to it. Each window opens with a short differential spike as the stages start, then an overshoot that settles within the wake_settle limit. The first window wakes from the operating point with en low, and every later window from a settled window and 60 ns off, so the second window stands for all later ones.

Offset trim in production
-------------------------

The chain has no coupling capacitors, so its own offset reaches the slicers. Before trim it is 14 to 17 mV rms at the BUF output over the mismatch seeds, so at three sigma it is as large as the 47 mV peak that a 4 mV pulse gives at code 7. The test mode trims it once in production, and you store the two codes and restore them after every reset.

Hold the gain pins at any code, apply tclk at 50 MHz and raise test_en. en may be high or low. The logic then works as follows.

#. Both gains are forced to 7, the stages are enabled, the pad buffer is enabled and the tap after VGA1 is selected.
#. The sign of code1 is taken from one read of cmp, so that the bank goes on the low side (cmp = 1 selects the n-side bank). Each magnitude bit from 4 to 0 is set, the chain is allowed to settle for 3 test clocks, and the bit is cleared again if cmp now differs from the sign decision. This is stage 1's straight code.
#. swap is raised, the pad buffer crosses the trace, code1 is cleared and searched again with cmp read inverted. code1 is set to the mean of the straight and swapped codes in signed form, rounded to the nearest code with halves up, and swap falls. The pad buffer and comparator offsets therefore stay out of what stage 2 must remove.
#. The tap after BUF is selected and code2 is searched straight and then swapped in the same way, with every decision the majority of 3 reads of cmp on successive clocks. A decision ends as soon as 2 reads agree, which gives exactly the decision of all 3.
#. code2 is set to the rounded mean of its two codes, swap falls, done rises and tap2 stays selected while test_en stays high.

done rises 91 to 103 test clocks (1.82 to 2.06 us) after test_en, depending on how many stage-2 decisions take all 3 reads, and after about 91 to 93 with the chain's own receiver noise at the comparator. Read code1 and code2, lower test_en, and store both codes. After every reset, restore them by holding load high for one tclk edge with the codes on code1_in and code2_in while test_en is low.

.. list-table::
   :header-rows: 1

   * - Event
     - Result
   * - test_en falls before done
     - the trial bit is cleared, the decided bits are kept, swap falls, done stays low
   * - test_en falls during a swapped search
     - that stage keeps its straight code
   * - test_en falls after done
     - both codes are held, the gains and the stage enable follow the pins and the trace is grounded
   * - rst_n low
     - codes, done, swap, obs_en and both tap enables clear, the gains are forced to 7 and the stages are enabled

Tester requirements
-------------------

The tester must meet these conditions, which the residual rows below are run with.

- Trim at the supply that the part will run at, because the codes null the offset at the trim's supply and temperature only.
- Trim the part with the antenna's own DC resistance at the inputs (100 ohm for a balanced antenna, a short for a balun). A TIA offset reaches the output about 2 times with 100 ohm and about 7.5 times with the inputs shorted, so a part trimmed on one source and used on the other is off by up to 25 mV.
- The comparator may have up to 1 mV of offset. The swapped searches cancel it together with the pad buffer's own offset.
- The comparator's decision must be settled by the rising tclk edge that follows it, and cmp must be 1 when obsp is above obsn.
- obsp and obsn carry up to 5 pF each. Each trial allows 3 test clocks for the chain, the trace, the pad buffer and the comparator to settle before cmp is read through a two-flop synchroniser, so the comparator must decide within about one test clock.
- The pad buffer drives each pad through about 230 ohm with about 3.8 pF on chip, which with 5 pF of pad and probe places a pole near 50 MHz. A 16-step trial has settled to within 0.1 mV when the first read is taken. A lighter probe raises the pole and the noise and shortens the settling.
- Receiver noise of about 0.40 mV rms reaches the comparator at tt, against 0.62 mV without the pole (release 0.4's load of one slicer). Most of what remains is flicker noise below 10 MHz, which no pole that settles within a test clock can remove. The majority of 3 reads takes the noise that changes from read to read down to about three quarters of its rms.

.. image:: offset_trim.png
   :alt: Offset before and after trim over the mismatch seeds

The figure shows the offset at the VGA1 output and at the BUF output before and after trim, over 10 fixed mismatch seeds at each corner, with receiver noise added at the tester comparator. The VGA1 output keeps up to about one stage-1 step after trim, because each search stops at the largest code that does not flip cmp and the mean of two equal codes keeps that step. Stage 2 removes what is left, and the residual at the BUF output is budgeted with one whole stage-2 step.

Trim range against mismatch
---------------------------

Each stage's bank lowers a load by at most one eighth, so its range is fixed by its load drop, and the offset that its search must remove was lowered to fit it. The TIA pair (w = 800) and loads (w = 5.7), the VGA2 pair (l = 0.5) and the BUF pair (w = 24, l = 0.3) are sized for offset, and VGA2 runs 0.6 mA into about 730 ohm, which keeps its bank's fingers short and pays for the larger pairs' capacitance. Stage 1 is searched straight and swapped, so the pad buffer and comparator offsets never reach stage 2.

The mismatch bench measures the coverage on the transistors. For each of 30 fixed samples at each corner it prints the untrimmed tap1 offset over stage 1's full-bank swing on the side that must null it, and the BUF output's offset after a search of stage 1 at DC over stage 2's swing. The project rows trim_coverage_stage1 and trim_coverage_stage2 hold the sigma of these shares at 0.25 or less, a range of at least 4 sigma. Stage 1 covers 5.6, 5.0 and 6.1 sigma and stage 2 5.9, 5.3 and 6.9 sigma at tt, ss_cold and ff_hot (the table under figures). At the crossing ss_cold_rlow, where a triode finger shunts the smallest share of its load, they covered 4.10 and 4.30 sigma in release 0.4 (``make crossed`` on commit 48e4535).

Offset after a room-temperature trim
------------------------------------

The tester trims each part once at 27 C, and you restore the codes through load after every reset, at whatever temperature the part then runs. The offset at the BUF output then moves with temperature, because the codes null the offset at 27 C only. The trim banks are pfet triode fingers, whose resistance follows the pfet's mobility and threshold while the loads follow res_high_po, and the pairs' offset at the output follows gm/Id. No run has yet separated these shares.

``make drift`` trims 10 mismatch seeds at tt with the trim bench, including its receiver noise, then holds each seed's codes in normal use (gains at 7, test mode off) and reads the operating point at -40, 27 and 85 C. The offset at 27 C must agree with the search's own residual to within 0.1 mV. In the run of ``make drift`` on commit 80f7352 the residual after the trim is at most 0.93 mV, and with the same codes the offset reaches 3.63 mV at -40 C and 2.14 mV at 85 C. One seed of 10 exceeds 3 mV, in the cold. On tt transistors at 1.8 V you should therefore expect up to about 3.6 mV over the whole temperature range, which is over the 3 mV that the residual row holds at the trim temperature. The codes also null the offset at the trim's supply only. A part trimmed at 1.8 V and run at 1.71 V, and a slow or fast part trimmed at 27 C and 1.8 V and run at the slow-cold or fast-hot corner, exceed 3 mV on some samples. The row on this figure (drift_offset, in corners/drift.toml) gates nothing.

.. include:: drift.rst

Figures
-------

Every figure below comes from one run, named at the top of the included table. Rows marked extracted ran on the chain with the extracted core and the TIA, pad buffer and bias block as schematics. The model rows come from the Python model, whose parameters are fitted from block runs on the same netlist at the same corner.

.. include:: results.rst

The three residual rows run the search and read the offset at the same corner, so their ss_cold and ff_hot figures are for a part trimmed at that corner, not for a part trimmed at 27 C as in the production flow (see Offset after a room-temperature trim).

Power, test mode off, at every corner (``make power-corners`` on commit 0f18ba4): 11.39 mW at tt, 7.46 mW at ss_cold and 16.83 mW at ff_hot. The power row holds at tt. The spread follows the constant-gm bias, whose currents scale with the inverse of the sheet resistance and with gm/Id.

Crossed corners
---------------

The sign-off corners pair slow transistors with low supply, cold and high passives, and fast transistors with high supply, heat and low passives. ``make crossed`` runs each block's shortest bench once more at eight other combinations that the supply and temperature ranges and the PDK's corners allow, outside sign-off. These are slow transistors hot, slow and cold at high supply, slow and cold with low passives, fast and hot at low supply, fast and cold, fast and hot with high passives, and the two skewed corners. The S11, TIA loop, gain, start-up, power, pulse and noise benches run once at each, the wake bench with two mismatch samples, and the trim bench with two mismatch seeds at each. At ss_cold_rlow, where a triode finger shunts the smallest share of its load, the trim bench runs all 10 seeds and the mismatch bench its 30 samples.

The crossed runs are of release 0.4 and were not repeated with release 0.5's observation filter, 3-read search and slicer bank. In the run of ``make crossed`` on commit 48e4535, every row that holds at every corner held at every crossing, and so did the three residual offset rows and both trim range rows, which hold at tt, ss_cold and ff_hot. The tightest figures are the wake settling (14.5 ns at ff_hot_rhigh on a mismatch sample, against 15 ns), the bandwidth (478 MHz at ss_hot) and the noise figure (10.94 dB at ff_hot_low). At ss_cold_rlow the trim ranges cover 4.10 sigma (stage 1) and 4.30 sigma (stage 2) of the offsets that the searches must remove, and the largest stage-2 code over 40 trim runs is -20 of 31. At ff_hot_low the chain draws 14.1 mW with en high and 0.66 mW with en low, which the power rows do not judge because they hold at tt.

.. include:: crossed.rst

Model
-----

The model describes each stage (TIA, VGA1, VGA2, BUF) by its gain at each code, two real poles, an input-referred offset sigma and an input-referred noise density. Each stage's gain and poles are fitted from its own transfer in place in the chain, probed at the TIA outputs and at the stage outputs v1p, v1n, v2p and v2n of the extracted core, and the chain is their cascade. The model's maximum gain is within 0.02 dB of the transistors at every corner, and its bandwidth is a few percent high because two real poles cannot follow the slight peaking of VGA2 at low codes.

Each stage's offset comes from its input pair, its loads and, in VGA1 and VGA2, its split tails. The model bench takes each of these devices' mismatch from the PDK's statistical models, with two copies of the device at the stage's current over 30 fixed seeds, and prints the offsets that the PDK's matching constants would give beside them. The constants miss a term: at l = 0.15 to 0.25 the nfet pairs vary 15 to 33% more than 3.4 mV um gives, and the w = 2.85 res_high_po loads vary 55 to 70% more than 2.1 % um gives, while l = 0.5 and w = 5.7 agree. The table under trim range against mismatch compares the model's sigma with the 30 mismatch samples of the transistors at each corner. At tap2 the model's sigma from VGA2 and BUF alone (4.2 to 5.3 mV) lies 2 to 11% below the samples' offset after the stage-1 search (4.7 to 5.4 mV), which also carries what stage 1 leaves. At tap1 the model is 25 to 34% high (7.6 to 10.2 mV against 6.1 to 7.6 mV). The TIA pair's term is the largest there, and the model refers it through the TIA's gain from the pins. No run has yet separated the TIA's own share at DC, so that difference is left open.
