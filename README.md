# bedpam

bedpam is a 5 Gb/s PAM-4 transmitter front end on SKY130 for an optical link. Two CML bit streams, MSB and LSB, become four rail-to-rail segment voltages that drive a push-pull segmented Mach-Zehnder modulator. The modulator is the DAC: each arm carries an MSB segment of 988 um and an LSB segment of 512 um, each segment is a lumped load driven by its own CMOS inverter chain, and the ratio of the lengths sets the four optical levels. The IP runs at 1.8 V and 2.5 GBd with 1.8 V devices only. The four lanes (converters and segment drivers) are drawn as one core in Magic, and every whole-circuit figure below is simulated on that core's extraction. A Verilog-A model, whose parameters come from runs of the transistors at each corner, carries the long PRBS15 patterns, and a PAM-8 variant adds a third bit with a third segment on each arm.

The IP holds no logic. The PRBS source, the Gray coding and the decoding into binary-weighted bits belong to the testbench (bedpam.prbs, in Python), so there is no logic bench and no OpenROAD flow.

```
 msb_p/n ─►[cml_rx]─┬─►[cml2cmos]──►[segdrv_msb]──► seg_a_msb   arm A
   (100 Ω term)     │                  ╎ [coupling_msb]
                    └─►[cml2cmos]*─►[segdrv_msb]──► seg_b_msb   arm B, inputs swapped
 lsb_p/n ─►[cml_rx]─┬─►[cml2cmos]──►[segdrv_lsb]──► seg_a_lsb
                    │                  ╎ [coupling_lsb]
                    └─►[cml2cmos]*─►[segdrv_lsb]──► seg_b_lsb
 iref, pd ─►[bias]──► tail currents to both cml_rx and all four cml2cmos
 receivers, converters, bias and driver stages 1-2 on vdd; driver stages 3-4 and the
 A/B coupling at stage 3 on vdrv; the drawn core holds the four lanes and the two couplings
```

No power sequence is needed: every n-well sits on its own PMOS's source rail, and the A/B coupling is enabled from vdd only while the two arms of a bit disagree, so either rail may be at 0 V while the other is up (row rail_off).

## Results

The figures below are the worst over the seven corners of signoff/bedpam.toml: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high), ff_hot (1.98 V, 100 C, resistors and capacitors low), fs_low_hot (fs, 1.62 V, 100 C, low), and three splits of vdd and vdrv: fs_hot_vdrv_high (fs, vdd 1.62 V, vdrv 1.98 V, 100 C), ss_cold_vdrv_low (ss, vdd 1.98 V, vdrv 1.62 V, -40 C) and ss_cold_vdrv_high (ss, vdd 1.62 V, vdrv 1.98 V, -40 C). Every whole-circuit row runs on the extracted core (Magic, capacitance only, parallel fingers merged) with the receivers and bias as schematics; the loop and dcop benches keep the converter on its schematic, the loop bench with the extracted wiring of its nets, and the PAM-8 variant is simulated on its schematic. Unless a row says otherwise, the run is R, `make results` at commit e9d148c, whose every value per corner is in doc/results.rst. S is the schematic view, `signoff sim signoff/bedpam.toml prbs skew --schematic --samples 0` and `signoff sim signoff/bedpam.toml skew --schematic` at commit b189252; C is `make crossings` at commit 55c5b75 (doc/crossings.rst); K is `signoff sim signoff/core.toml lanes` at commit f28e90b.

| Row | Limit | Result | Worst at | View | Run |
|---|---|---|---|---|---|
| symbol errors, PRBS7 at 2.5 GBd | 0 | 0 | every corner | extracted | R |
| RLM at 2.5 GBd | at least 0.92 | 0.9735 | ss_cold_vdrv_low | extracted | R |
| segment 20-80% rise | at most 120 ps | 75.7 ps | ss_cold_vdrv_low | extracted | R |
| segment 20-80% fall | at most 120 ps | 52.4 ps | fs_low_hot | extracted | R |
| MSB-to-LSB skew, mean + 3 sigma of 30 samples at tt | at most 30 ps | 14.9 ps | tt | extracted | R |
| the same on the schematic | at most 30 ps | 16.7 ps | tt | schematic | S |
| the same at every other corner (project row skew_corners) | at most 30 ps | 33.95 ps, missed (signoff/pending); 29.66 ps at the next worst, fs_hot_vdrv_high | ss_cold_vdrv_high | extracted | R |
| the same on the schematic | at most 30 ps | 33.6 ps, missed; 32.6 ps, missed, at fs_hot_vdrv_high | ss_cold_vdrv_high | schematic | S |
| skew without mismatch | (plan budget 12 ps) | 16.5 ps (schematic 15.7 ps, at fs_hot_vdrv_high) | ss_cold_vdrv_low | extracted, schematic | R, S |
| edge displacement under vdrv ripple | at most 25 ps p-p | 11.3 ps | ss_cold_vdrv_low | extracted | R |
| total power at tt | at most 18 mW | 17.7 mW (plan aim 15 mW) | tt | extracted | R |
| segment swing | at least 95% | 98.89% | fs_low_hot | extracted | R |
| feedback-inverter phase margin | at least 45 deg | 59.7 deg | ss_cold_vdrv_low | schematic converter, extracted wiring | R |
| pin amplitude (project row) | at least 150 mV | 154.8 mV | fs_low_hot | extracted | R |
| saturation margin (project row) | at least 50 mV | 88.6 mV | fs_hot_vdrv_high | schematic | R |
| current with pd high (project row) | at most 10 uA | 0.96 uA | ff_hot | extracted | R |
| wake-up after pd falls (project row) | at most 100 ns | 41.3 ns | ss_cold_vdrv_high | extracted | R |
| supply power with no data at the pins and pd low (project row) | at most 18 mW | 13.8 mW | ff_hot | extracted | R |
| largest distance of a segment from its rail in that state (project row) | at most 10% | 0.05% | ss_cold | extracted | R |
| supply current with one rail at 0 V and the other at 1.98 V (project row) | at most 10 uA | 0.80 uA | ff_hot | extracted | R |
| receiver bandwidth (stretch) | at least 3 GHz | 1.87 GHz, missed | ss_cold | extracted | R |
| slowest segment edge of the core alone (core.toml) | at most 120 ps | 58.3 ps | ss_cold | extracted | K |
| RLM at 3.2 GBd (stretch) | at least 0.90 | 0.9927 | tt | extracted | R |
| model agreement: model RLM less transistor RLM, PRBS7 | at most 0.02 | 0.0009 | ss_cold_vdrv_low | model against extracted | R |
| model RLM on PRBS7 (project row) | at least 0.92 | 0.9744 | ss_cold_vdrv_low | model | R |
| model RLM on PRBS15 (stretch) | at least 0.92 | 0.9895 | ff_hot | model | R |
| PAM-8 symbol errors, PRBS7 at 2.5 GBd (project row) | 0 | 0 | every corner | schematic | R |
| PAM-8 step ratio, smallest over mean step (project row) | at least 0.85 | 0.933 | ff_hot | schematic | R |
| PAM-8 segment 20-80% rise (project row) | at most 120 ps | 70.1 ps | ss_cold_vdrv_low | schematic | R |
| PAM-8 segment 20-80% fall (project row) | at most 120 ps | 46.4 ps | fs_low_hot | schematic | R |
| PAM-8 pin amplitude (project row) | at least 150 mV | 154.8 mV | fs_low_hot | schematic | R |
| PAM-8 current with pd high (project row) | at most 10 uA | 1.21 uA | ff_hot | schematic | R |
| PAM-8 wake-up after pd falls (project row) | at most 100 ns | 45.6 ns | ss_cold | schematic | R |
| PAM-8 idle power (project row) | at most 27 mW | 19.8 mW | ff_hot | schematic | R |
| PAM-8 idle distance from a rail (project row) | at most 10% | 0.05% | ss_cold | schematic | R |
| PAM-8 current with one rail off (project row) | at most 10 uA | 1.02 uA | ff_hot | schematic | R |

Over the 25 crossings of doc/crossings.rst (run C) every row holds without mismatch; with 30 mismatch samples the skew exceeds 30 ps at ss_cold_vdrv_high (33.95 ps) and sf_cold_vdrv_high (30.53 ps). On the schematic the sampled skew also exceeds 30 ps at the vdrv-high split (vdd 1.62 V, vdrv 1.98 V) at 27 C and at 100 C, worst with ss transistors at 100 C, which the crossings do not include (listed in signoff/pending). The plan's budgets are missed at the splits: nominal skew up to 16.5 ps against 12 ps, all-on sigma up to 4.7 ps against 3.5 ps at the cold corners. Segments pre-shoot by up to 99.8 mV (6.2% of vdrv) at ss_cold_vdrv_low against a 5% aim. The datasheet gives every corner, the electrical skew of each arm beside the optics' skew, and the skew's mismatch by block (`make mismatch`).

signoff/core.toml also holds the drawn core to zero DRC errors (KLayout deck and Magic's rules) and an LVS match, and its planted layout fault (arm B's converter inputs crossed back) is caught by LVS. The circuit faults of signoff/bedpam.toml are both in the receiver, which stays schematic. Its load resistors at twice their length are caught by the saturation margin (-134.9 mV at fs_hot_vdrv_high). One load resistor at twice its length gives the receiver an output offset that the characterisation carries into the model's receiver, and the model's RLM then misses its project row model_rlm at every corner (0.74 to 0.87 at all seven corners, the fault check of `.ci/run` on a clean clone at commit ba3e248, which also gave the -134.9 mV above).

signoff/pending lists every row that is not met, so `signoff run signoff/bedpam.toml` ends `SIGNOFF OPEN`, and `signoff run signoff/core.toml` ends `SIGNOFF PASS`.

## Setting up

The flow needs ngspice 45, xschem, Magic, netgen, KLayout (with its Python module under `$PYTHON_EXE` for the layout plot), OpenVAF for the Verilog-A model, Python 3.11 or newer, the SKY130 kit under `$PDK_ROOT`, and the project's sign-off command `signoff`, whose last line is the verdict. Only `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that everything that failed stands in signoff/pending. On a fresh machine:

```
make tran optics
make test
```

The first runs the whole circuit on a PRBS7 stream at typical (schematic cells, the core with its extracted wire loads) and prints the optical levels, RLM, edges, skew and jitter. The second runs the tests. Both install the Python package (numpy, spicelib to read ngspice raw files, matplotlib, pytest) on first use. `.ci/run` builds everything from a fresh clone, runs the tests, then runs `signoff run` on signoff/bedpam.toml and signoff/core.toml.

## Make targets

| Target | What it does |
|---|---|
| `make netlist` | xschem netlists of the leaf cells into build/xschem |
| `make stim` | PWL stimulus of the data pins into build/stim |
| `make tran CORNER=ss VDD=1.62 TEMP=-40` | whole circuit on PRBS7, with the schematic cells (VIEW=sch, the default) or the extracted core (VIEW=pex). The schematic view writes out/ss_m40.raw and out/ss_m40.json, the stimulus description with the run's process, supplies, temperature, spreads and view; the extracted view writes out/ss_m40_pex.raw. VDRV, RES and CAP can be set too. The name holds the process, temperature and view only, so runs that differ in supply alone share it unless RAW names another |
| `make optics RAW=out/ss_m40.raw LENGTHS=980,520` | prints a table of a run with units: the raw file, its corner and view where the description or the file name records them, the segment lengths, the optical levels, RLM, each segment's rise and fall, skew, edge jitter, pin amplitude and power. Without `--table`, `python3 -m bedpam.optics` prints the `name = value` lines that signoff reads |
| `make eye CORNER=ss VDD=1.62 TEMP=-40 VIEW=pex` | the run of `make tran` with the same settings, then its optical eye beside it (out/ss_m40_pex_eye.png), titled with the run's process, supplies, temperature and view |
| `make eye RAW=out/ss_m40_pex.raw` | the optical eye of an existing run, with no simulation |
| `make layout` | the drawn core, build/layout/core.gds, from layout/core.tcl |
| `make drc`, `make lvs` | those groups of `signoff run signoff/core.toml` |
| `make pex` | the core's extraction (build/extracted/core.spice) and the same with parallel fingers merged |
| `make wires` | each net's wiring capacitance in the core's extraction, in fF. The cw_ wire-load estimates of spice/core.spice and the leaf schematics are these figures rounded, from the extraction at commit 44fc357; after a change to layout/core.tcl they are read again here |
| `make model` | the Verilog-A model compiled by OpenVAF into build/model |
| `make model-check CORNER=tt` | the model bench at one corner, characterisation and then model and transistors on PRBS7, on the extracted core (VIEW=pex, the default for this target) or on the schematic (VIEW=sch, `signoff sim --schematic`). It prints both RLMs and their difference, each line headed by the view, and signoff's last line, which lists the cells simulated from their schematics. signoff's rows say "on the schematic" in either view, because the receivers and bias have no layout. The runs are kept in build/model/check_CORNER_VIEW |
| `make plots` | the datasheet's plots in doc/plots and its RLM table doc/rlm_supply.rst, from runs of the extracted core at 15 process and supply corners and ss_cold, and of the model on PRBS15 (about 3 minutes on 8 cores at commit e80edbe) |
| `make crossings` | every bench at every crossing of benches/crossings.toml, with the skew's samples, written to doc/crossings.rst (23 minutes on 8 cores at commit 55c5b75) |
| `make results` | every bench of signoff/bedpam.toml at each of its corners, and the skew's samples, written to doc/results.rst, the datasheet's per-corner table (11 minutes on 8 cores at commit e9d148c) |
| `make mismatch CORNER=tt` | the skew bench's mismatch split by block, on the schematic. For each block of bedpam/mismatch.py (cml_rx, cml2cmos, segdrv for both driver cells, coupling for both coupling cells, and bias) the netlists are copied to build/mismatch/BLOCK with the mismatch of every other cell switched off, and 30 fixed-seed samples are run, then 30 more with every block's mismatch on. It prints and writes doc/mismatch_CORNER.rst, with each block's sigma, variance and share of the all-on variance, the sum of the block variances, the variance of the blocks' values added sample by sample, their correlation with the all-on samples (and with each block's samples shuffled), and the all-on mean, sigma and mean plus 3 sigma. A run that leaves fewer samples fails the target. CORNER is tt or a crossing of benches/crossings.toml (about 4 minutes on 8 cores) |
| `make test` | pytest |
| `make signoff` | both sign-off runs |

The core's SPICE level (spice/core.spice) carries wire loads taken net by net from the extraction of the drawn core, so the schematic view stands for the drawn core: the nominal skew agrees within 2.7 ps between the views at every corner of signoff/bedpam.toml, and the worst rise and fall within 8% (runs R and S above, datasheet section Skew on both views).

## Documents

doc/datasheet.rst describes the design, its ports, operating conditions, layout, model, PAM-8 variant and results, and includes doc/results.rst (every row at every corner, `make results`) and doc/rlm_supply.rst (`make plots`). doc/crossings.rst records every bench at every crossing (`make crossings`). doc/mismatch_tt.rst, doc/mismatch_ss_cold.rst, doc/mismatch_ss_cold_vdrv_high.rst and doc/mismatch_fs_hot_vdrv_high.rst, which `make mismatch` generates, split the skew's mismatch by block on the schematic at tt, at ss_cold and at the two splits with the largest sampled skew on the extracted core. doc/design_review.rst keeps the findings of the plan's reviews and the test or run that covers each. doc/failures.rst notes every design failure met, with its cause and fix.
