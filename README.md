# aegtrimchain

aegtrimchain is a DC-coupled differential receive gain chain for the impulse-UWB receiver of a low-rate ranging radio, on SKY130 (nfet_01v8, pfet_01v8 and res_high_po, 1.71 to 1.89 V, -40 to 85 C). A shunt-feedback TIA matches the 100 ohm differential antenna, two resistor-loaded variable-gain stages set their gain from static pins through seven thermometer-decoded degeneration branches in equal steps of about 1.4 dB, and a resistor-loaded unity-gain pair drives the slicers. There are no coupling capacitors. Each gain stage instead carries a PMOS triode trim bank across its load resistors, and a test mode trims both stages in production by successive approximation through pass-gate taps, a source-follower pad buffer and the tester's comparator. A bank of 32 slicers, clocked by the taps of a delay-locked loop on the 60 MHz system clock, samples the chain at 1.92 GS/s and hands one 32-bit word a reference period to the back end.

```
 ref 60 MHz --> DLL: delay cells 0..31, PFD on tap 31, charge pump, bias --> tap k --> clock of slicer k
                                                                                 |
 outp/outn (BUF) ------------------------------------------------> bank of 32 slicers --> sampler_ctrl --> word[31:0], word_clk
                                                                                          (tap 23, tap 7, tap 15)

            pad 1.1 pF each
 inp/inn --->+-----+   +------+       +------+   +-----+
             | TIA +-->| VGA1 +--+--->| VGA2 +-->| BUF +--+--> outp/outn --> slicer bank
             +-----+   +--^---+  |    +--^---+   +-----+  |
                  gain1, trim1  tap1  gain2, trim2      tap2
                                 +------ obs trace -------+   (grounded when obs_en is low)
                                             |
                                        +----v---+
                                        | PADBUF +--> obsp/obsn --> tester comparator --> cmp
                                        +--------+
 ibias 100 uA --> BIAS (start-up, constant-gm reference) --> every gain-stage tail; PADBUF from ibias
 tclk, rst_n, test_en, cmp, load, stored codes, gain pins --> trim_ctrl --> gains, trim codes, taps, obs_en, swap, done
```

## Results

The receiver's sampler (the DLL, the bank of 32 slicers and the retiming logic, release 0.5) is at transistor level as schematics with estimated wire loads, and its logic is co-simulated in ngspice through d_cosim and Verilator. The chain is at transistor level with the core (both gain stages, both taps and BUF) drawn in Magic and simulated extracted with capacitance only, the TIA, pad buffer and bias block as schematics with estimated wire and pad loads, the trim logic co-simulated the same way, the logic's own bench, reset test and OpenROAD flow, and a Python model of the stages fitted at each corner. Every chain bench loads BUF with the slicer bank. Release 0.4 added power-down for duty-cycled reception and a trim range of at least 4 sigma of the offset that each search must remove. Release 0.5 filters the observation path, decides each stage-2 trim bit on 3 reads, brings the sign-off within its CPU budget, and adds the sampler. Release 0.6 feeds the DLL's line and PFD from one more starved cell, so that the DLL holds for ref edges of 0.1 to 1 ns, resets the PFD only from the fast end, so that a short rst_n near lock cannot slip a cycle, sizes the DLL against mismatch, runs the whole receiver at every corner, and gives the sampler's retiming logic its own bench, reset test and flow. Every figure below comes from the `.ci/run` of commit adb8594 on a clean clone (`signoff run` of both configurations, which ended SIGNOFF PASS on both). "Extracted" marks figures of the chain with the extracted core, "schematic" figures of the sampler alone, and "model" the Python model. The residual offsets are the worst of 10 fixed mismatch seeds at each corner (20 runs for the two comparator offsets), each trimmed and read at that corner, with receiver noise added at the tester comparator. The full tables, plots and the model's figures are in the [datasheet](doc/datasheet.rst).

| Row | Limit | From | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Receiver word errors, 4 mV pulses on -1 mV of DC EMF (judged bits), project row | 0 | extracted chain, schematic sampler | 0 (282) | 0 (280) | 0 (279) |
| Power from vdds with the DLL and bank running in the whole receiver (mW), project row | at most 1 | schematic | 0.72 | 0.64 | 0.93 |
| DLL lock, reference cycles from rst_n until tap 31 stays within 50 ps of refd, ref edges of 0.1 and 1 ns, project row | at most 50 | schematic DLL, the bank's clock inputs | 17 | 14 | 16 |
| Worst tap distance from (k + 1) T / 32 after refd, ref edges of 0.1 and 1 ns (ps), project row | at most 100 | schematic DLL, the bank's clock inputs | 38.4 | 12.6 | 38.0 |
| Worst tap distance over 10 mismatch samples, 1 ns ref edge (ps), project row | at most 100 | schematic DLL, the bank's clock inputs | 75.4 | | |
| Tap-31 error after 15 cycles over its first error, project row | at most 0.5 | schematic DLL, the bank's clock inputs | 0.00031 | 0.0019 | 0.0053 |
| Tap-31 error 10 cycles after a 0.2 ns rst_n near lock over its largest, project row | at most 0.5 | schematic DLL, the bank's clock inputs | 0.031 | 0.086 | 0.004 |
| Bench load against the whole bank's input admittance (%), project row | at most 2 | schematic | 0.06 | 0.08 | 0.04 |
| Maximum gain (dB) | at least 23 | extracted | 28.1 | 27.1 | 28.4 |
| Gain span (dB) | at least 14 | extracted | 20.2 | 20.0 | 20.1 |
| Largest and smallest gain step (dB), project rows | at most 2.0, at least 1.0 | extracted | 1.52, 1.36 | 1.47, 1.36 | 1.56, 1.34 |
| Bandwidth at maximum gain (MHz) | at least 350 (stretch 500 at tt) | extracted | 542 | 486 | 620 |
| S11, 10 to 300 MHz (dB) | at most -9 | extracted | -20.5 | -21.8 | -16.2 |
| S11, 10 to 600 MHz (dB), stretch | at most -10 at tt | extracted | -16.1 | | |
| Noise figure at 100 MHz (dB) | at most 12 | extracted | 9.90 | 9.31 | 10.44 |
| Residual offset after trim, trimmed and read at the same corner (mV) | at most 3 | extracted | 0.93 | 1.18 | 1.06 |
| Residual offset through a balun (mV), project row | at most 3 | extracted | 1.51 | 1.20 | 1.53 |
| Residual offset with 1 mV of comparator offset either way (mV), project row | at most 3 | extracted | 1.45 | 1.52 | 1.65 |
| Stage 1 trim range (sigma of the tap1 offset), project row | at least 4 | extracted, 30 samples | 5.58 | 4.97 | 6.05 |
| Stage 2 trim range (sigma of the offset left after stage 1), project row | at least 4 | extracted, 30 samples | 5.91 | 5.29 | 6.88 |
| Power, test mode off (mW) | at most 13 at tt | extracted | 11.4 | 7.5 | 16.8 |
| Power with en low (mW), project row | at most 0.7 at tt | extracted | 0.56 | 0.42 | 0.75 |
| Wake settling to 1 mV after en rises (ns), 10 mismatch samples, project row | at most 15 | extracted | 12.3 | 13.3 | 10.9 |
| Pulse errors in en windows, project row | 0 | extracted | 0 | 0 | 0 |
| Pulse reception errors | 0 | extracted | 0 | 0 | 0 |
| Whole circuit with logic, errors | 0 at tt | extracted | 0 | | |
| TIA loop phase margin (deg) | at least 45 | extracted | 81.9 | 81.8 | 82.2 |
| Bias start-up, settled within 2% after the ramp (us) | at most 2 | extracted | 0 | 0 | 0 |
| Model gain error (dB) | at most 1 | model | 0.01 | 0.01 | 0.01 |
| Model bandwidth (MHz), project row | at least 350 | model | 645 | 573 | 741 |
| Core gain at code 7 (dB), core row | at least 16 | extracted core alone | 18.7 | 18.3 | 18.6 |
| Core bandwidth into the bank (MHz), core row | at least 500 | extracted core alone | 620 | 565 | 691 |
| Trim logic bench failures, unknown outputs after reset | 0, 0 | RTL in Icarus | 0, 0 | | |
| Trim logic routing violations, setup and hold slack (ns), slow and fast with 5% derate | 0, at least 0 | routed logic | 0, 9.04, 0.16 | | |
| Sampler logic bench failures, unknown outputs after reset, project rows | 0, 0 | RTL in Icarus | 0, 0 | | |
| Sampler logic routing violations, setup and hold slack (ns), slow and fast with 5% derate, project rows | 0, at least 0 | routed logic | 0, 0.56, 0.41 | | |

The sampler's rows are the project's own, from the architecture. The DLL rows run on the DLL with the bank's clock inputs, whose taps lie within 3.1 ps of those with the whole bank at tt, with ref edges of 0.1 and 1 ns at every corner, and the tap error also on 10 mismatch samples at tt. `make dll-mismatch` (commit adb8594) puts the worst tap of 10 samples at 74.2 ps at ss_cold and 64.0 ps at ff_hot. One sample of 10 at tt and three at ss_cold hold their taps within 100 ps but leave tap 31 47 to 65 ps off at the end of the run, outside the 50 ps lock window, which the lock row judges on matched devices only. The receiver rows run the whole receiver at every corner, where every word bit whose input exceeds 10 mV at its slicer's clock edge is judged against the sign of that input. The bank hangs about 130 fF on each of outp and outn, which took about 4% off the chain's bandwidth. The trim range rows hold the sigma of each sample's untrimmed offset over its full-bank swing at most 0.25, which is a range of at least 4 sigma. Power at ss_cold and ff_hot comes from `make power-corners` on commit 0f18ba4, because both power rows hold at tt only. With en high for 40 ns of every microsecond the chain averages 0.99 mW at tt. A bias start-up time of 0 means that every tail was within 2% of its live value when the supply ramp ended. The receiver noise at the tester comparator is 0.40, 0.35 and 0.42 mV rms at tt, ss_cold and ff_hot, and the searches of the trim runs took 91 to 94 test clocks. After one trim at 27 C, at tt and 1.8 V, the offset at the BUF output moves to at most 3.63 mV at -40 C and 2.14 mV at 85 C over 10 seeds (`make drift` on commit 80f7352), so one seed in ten exceeds 3 mV in the cold. The codes null the offset at the trim's supply and temperature only: a part trimmed at 1.8 V and run at 1.71 V, and a slow or fast part trimmed at 27 C and 1.8 V and run at ss_cold or ff_hot, exceed 3 mV on some samples, so the tester trims at the supply that the part will run at. All six planted faults (the TIA feedback resistors drawn ten times long, a TIA wire load with the wrong unit prefix, the TIA tail switch's gate tied to vdd, two trim bits with swapped labels in the layout, the swapped searches reading cmp straight, and the PFD's up and down outputs swapped at the charge pump) are caught. `signoff/pending` lists the drift figure, which gates nothing, and every part of the calibrated slicer bank, which is not built yet. No row of the specification is listed there.

## Use

You need the EDA tools of this machine on PATH (ngspice 45 with d_cosim, Verilator, Icarus Verilog, Magic, Yosys, OpenROAD with OpenSTA, GNU make), the sky130A PDK under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with numpy, scipy and pytest (and matplotlib for the datasheet plots), and `signoff`, the sign-off command that this project is judged by. Only `SIGNOFF PASS`, the last line of a `signoff run`, is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run every bench at the typical corner and print its figures:

```
make typical
```

Run the tests and the whole sign-off, as CI does:

```
make check
```

`make typical` runs every bench once at tt. `signoff sim` draws no fewer than two mismatch samples, so the trim and wake rows take two seeds there, and the mismatch bench runs its 30 short DC samples because its rows judge a sigma. Before the sampler it took about 5 minutes and 17 CPU-minutes on 8 cores. In the sign-off of commit adb8594 each dll run took up to 171 s of analysis and each whole-receiver transient up to 321 s, after its DLL-alone lock, which was not timed, so allow about 10 minutes.

`make check` lints the RTL, builds the Verilator library for d_cosim into `build/cosim`, draws the core into `build/layout/core.gds` (`make layout`), runs the pytest suite, then `signoff run` on both configurations in `signoff/`. `signoff/aegtrimchain.toml` holds every row of the specification on the chain with the extracted core, the sampler's rows, the model bench, both logic blocks' benches and reset tests, and the OpenROAD flow of each. `signoff/core.toml` holds the core's DRC, LVS and extraction and the core's own gain and bandwidth. The `.ci/run` of commit 6fa6df0 on a clean clone with an empty HOME took 1023 s (17 minutes) wall and 116 CPU-minutes (6792 s user and 180 s system) on 8 cores, most of it in the 120 trim runs. The `.ci/run` of commit 8ae860f, with the same circuits, took 1258 s (21 minutes) wall and 133 CPU-minutes (7760 s user and 197 s system) and gave the same figures. With the sampler, the `.ci/run` of commit ba401f1 on a clean clone with an empty HOME took 1640 s (27 minutes) wall and 149 CPU-minutes (8745 s user and 182 s system) on 8 cores, within the 30 minutes and 260 CPU-minutes of the budget. The `.ci/run` of commit ec879db, with the same circuits, took 1592 s (27 minutes) wall and 138 CPU-minutes (8117 s user and 186 s system) and gave the same figures. The `.ci/run` of commit 3f65cfe, whose dll bench biases the bank's inputs at BUF's output common mode, took 1569 s (26 minutes) wall and 140 CPU-minutes (8212 s user and 175 s system), and only the dll rows' figures moved. With release 0.6, the `.ci/run` of commit adb8594 on a clean clone with an empty HOME, alone on the machine, took 1438 s (24 minutes) wall and 135 CPU-minutes (7996 s user and 102 s system) on 8 cores, within the 30 minutes and 200 CPU-minutes of the budget, and that of commit 443bc84 1490 s (25 minutes) wall and 139 CPU-minutes (8251 s user and 104 s system). The `.ci/run` of commit eaa48c2, which changes documents only, ran on a slower machine of 8 cores (AMD EPYC, 2.0 GHz) and took 5729 s (95 minutes) wall and 536 CPU-minutes (31841 s user and 340 s system), over the budget of 30 minutes and 200 CPU-minutes, with the same figures and SIGNOFF PASS on both configurations.

| Target | Does |
|---|---|
| `make logic` | each logic block's self-checking bench and reset test in Icarus |
| `make flow` | the stock OpenROAD flow of each logic block on sky130hd, into `build/flow` and `build/flow_sampler_ctrl` |
| `make power-corners` | power with the test mode off, en high and low, at every corner (the power rows hold at tt) |
| `make crossed` | each block's shortest bench at eight crossed corners outside sign-off, with the trim and mismatch samples at ss_cold_rlow, into `doc/crossed.rst` (about 55 minutes on 8 cores) |
| `make drift` | the offset at -40, 27 and 85 C after one trim at 27 C, over 10 mismatch seeds at tt, outside sign-off, into `doc/drift.rst` (about 1.5 minutes on 8 cores) |
| `make dll-mismatch` | the dll bench on 10 mismatch samples at ss_cold and ff_hot with a 1 ns ref edge, outside sign-off, into `doc/dll_mismatch.rst` (57 CPU-minutes, 17 minutes on 8 cores while a CI run shared them) |
| `make picture` | renders `doc/core_layout.png` from the drawn core |

`python3 doc/plots.py build/signoff/aegtrimchain NAME` draws the datasheet's plots and writes `doc/results.rst` from the run folders of a `signoff run`, naming the run NAME.

## Files

| Folder | Contents |
|---|---|
| `cells/` | One hand-written subcircuit a file (`tia`, `vga1`, `vga2`, `buf`, `tap`, `padbuf`, `bias`, `slicer`, and the sampler's `delay`, `dll_bias`, `pfd` and `cpump`) and the parents `core.spice`, `chain.spice`, `bank.spice`, `dll.spice` and `sampler.spice` |
| `layout/` | `core.tcl` and `vga.tcl`, which draw the core in Magic from the PDK's device generators, `draw.tcl`, the painting procedures that both share, and `render.py`, which draws its picture |
| `rtl/` | `trim_ctrl.sv`, the test-mode logic, and `sampler_ctrl.sv`, the sampler's retiming logic |
| `tb/` | the trim logic's self-checking bench around a plant of the chain, the sampler logic's bench around a plant of the slicer bank, their lists of known misses, and both reset tests; `run.sh` runs either block's pair |
| `flow/` | the OpenROAD flow configuration and constraints of each logic block, and the script that runs either |
| `model/` | `chain_model.py`, the stage model, and `fit.py`, which fits it from block runs at each corner and takes each device's mismatch from the PDK's statistical models |
| `benches/` | ngspice decks, the shared bench fixture, the cosim wrappers, `measure.py`, which turns each chain deck's data into figures, `sampler_measure.py`, which does the same for the DLL and receiver benches, and `receiver.py`, which locks the DLL alone and then runs the whole receiver from its control voltage |
| `signoff/` | The two configurations, the locked limits and the pending list |
| `corners/` | `crossed.toml`, the sign-off configuration with eight crossed corners added, for `make crossed` |
| `tests/` | pytest for the measurements and the model, own test inputs in `tests/cases/`, planted circuit, layout and logic faults in `tests/faults/` |
| `doc/` | Datasheet, design review, design notes, the plots and their generator `plots.py`, `crossed.py`, which writes the crossed-corner tables, and `drift.py` and `dll_mismatch.py`, which write the tables of `make drift` and `make dll-mismatch` |

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| inp, inn | analog in | antenna, 100 ohm differential, DC-coupled |
| outp, outn | analog out | to the slicer bank |
| ibias | analog in | 100 uA reference current, sunk by a diode-connected nfet |
| obsp, obsn | analog out | pad buffer outputs to the tester |
| gain1[2:0], gain2[2:0] | digital in | static gain codes, 7 is maximum gain |
| en | digital in | 1 runs the gain stages, 0 powers them down for duty-cycled reception |
| test_en, tclk, rst_n | digital in | test mode, 50 MHz test clock, reset (active low), which also restarts the DLL when held low for 60 ns or more |
| cmp | digital in | tester decision, 1 when obsp is above obsn |
| load, code1_in[5:0], code2_in[5:0] | digital in | restore stored codes after reset, sampled on tclk while test_en is low |
| swap | digital out | crosses the trace at the pad buffer input during the second search of each stage |
| stage_en | digital out | stage enable to every gain-stage tail switch, en forced high in test mode and in reset |
| done | digital out | both trim codes are found and held |
| code1[5:0], code2[5:0] | digital out | trim codes, bit 5 is the sign (1 selects the bank on the n side) |
| vdds | supply | the sampler's own supply, 1.71 to 1.89 V |
| ref | digital in | 60 MHz system clock, CMOS levels |
| word[31:0] | digital out | the 32 samples of one reference period, bit k from slicer k, 1 when outp was above outn |
| word_clk | digital out | tap 15, the clock on which word changes; take word on its falling edge |

## Trim in production

When test_en is asserted the logic forces both gain codes to 7 and the stage enable high, enables the pad buffer and selects the tap after VGA1. It sets the sign of code1 from the first comparator decision, so that the bank goes on the low side, and then tries each magnitude bit from 4 to 0, clearing a bit if the decision changes. Each stage-1 decision is one read of cmp. Stage 1 is then searched again with swap asserted, so that the pad buffer crosses the trace and cmp is read inverted. The two codes null the tap voltage against the pad buffer and comparator offsets with opposite signs, so their mean in signed code (rounded, halves up) nulls the tap voltage itself, and those offsets never reach stage 2.

Stage 2 is searched in the same way at the BUF output, straight and then swapped. Each of its decisions is the majority of 3 reads of cmp on successive test clocks, and a decision ends as soon as 2 reads agree, which gives exactly the decision of all 3. The pad buffer drives each pad through about 230 ohm with about 3.8 pF on chip, a pole near 50 MHz with the 5 pF of pad and probe, which takes the receiver noise at the comparator from about 0.6 to 0.4 mV rms at tt. Most of what remains is flicker noise below 10 MHz, which no pole that settles within a test clock removes. Every settling wait (after a tap is selected, after swap changes and before the first read of a trial) is 3 test clocks, which covers the two-flop synchroniser and the settling of the trace, pad buffer and pole. done is asserted 91 to 103 test clocks (1.82 to 2.06 us at 50 MHz) after test_en rises, and about 92 with the receiver noise of the chain.

| Condition | Result |
|---|---|
| test_en falls before done | the trial bit is cleared, the decided bits are kept, swap falls, done stays low |
| test_en falls during a swapped search | that stage keeps its straight code |
| test_en falls after done | both codes are held, the gains and the stage enable follow the pins and the trace is grounded |
| rst_n low | codes, done, swap, obs_en and both tap enables clear, the gains go to 7 and the stages are enabled |

Read code1 and code2 after done and restore them through load, code1_in and code2_in after every reset. Trim the part with the antenna's own DC resistance at the inputs (100 ohm for a balanced antenna, a short for a balun), because the trimmed offset depends on it. The tester's comparator may have up to 1 mV of offset, which the swapped searches cancel.

## Power-down

With en low, every gain-stage tail (TIA, VGA1, VGA2 and BUF) is opened by an nfet switch in series with its drain, while the bias block and the vbn line stay on, so the stages wake without waiting for the reference. The switches sit on the drain side of the tails and carry 20 to 40 mV, so they add no offset or noise. While the stages are off their outputs rise to vdd and the inputs follow through the feedback resistors. After en rises, the differential output settles to within 1 mV of its final value within the wake_settle limit of 15 ns, so a receiver can open a 40 ns window for each pulse at 1 Mpulse/s. The test mode forces the stages on, whatever en is.

## Layout

The core (both gain stages, both taps and BUF) is drawn by `layout/core.tcl` from the PDK's device generators and signed off extracted, with capacitance only. The TIA, the pad buffer and the bias block are still schematics with estimated wire loads.

![Drawn core](doc/core_layout.png)
