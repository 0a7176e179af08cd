# bedpam

bedpam is a 5 Gb/s PAM-4 transmitter front end on SKY130 for an optical link. Two CML bit streams, MSB and LSB, become four rail-to-rail segment voltages that drive a push-pull segmented Mach-Zehnder modulator. The modulator is the DAC: each arm carries an MSB segment of 988 um and an LSB segment of 512 um, each segment is a lumped load driven by its own CMOS inverter chain, and the ratio of the lengths sets the four optical levels. The IP runs at 1.8 V and 2.5 GBd with 1.8 V devices only. The four lanes (converters and segment drivers) are drawn as one core in Magic, and every whole-circuit figure below is simulated on that core's extraction. A Verilog-A model, whose parameters come from runs of the transistors at each corner, carries the long PRBS15 patterns, and a PAM-8 variant adds a third bit with a third segment on each arm.

The IP holds no logic. The PRBS source, the Gray coding and the decoding into binary-weighted bits belong to the testbench (bedpam.prbs, in Python), so there is no logic bench and no OpenROAD flow.

```
 msb_p/n ─►[cml_rx]─┬─►[cml2cmos]──►[segdrv_msb]──► seg_a_msb   arm A
   (100 Ω term)     └─►[cml2cmos]*─►[segdrv_msb]──► seg_b_msb   arm B, inputs swapped
 lsb_p/n ─►[cml_rx]─┬─►[cml2cmos]──►[segdrv_lsb]──► seg_a_lsb
                    └─►[cml2cmos]*─►[segdrv_lsb]──► seg_b_lsb
 iref, pd ─►[bias]──► tail currents to both cml_rx and all four cml2cmos
 all blocks on vdd except the final inverter of each segment driver, which is on vdrv;
 the drawn core holds the four cml2cmos and segdrv lanes
```

## Results

The figures below are the worst over the corners of signoff/bedpam.toml: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high), ff_hot (1.98 V, 100 C, resistors and capacitors low), fs_low_hot (fs, 1.62 V, 100 C, resistors and capacitors low) and the two worst split crossings, fs_hot_vdrv_high (fs, vdd 1.62 V, vdrv 1.98 V, 100 C) and sf_cold_vdrv_high (sf, vdd 1.62 V, vdrv 1.98 V, -40 C). Every whole-circuit row runs on the extracted core (Magic, capacitance only, parallel fingers merged) with the receivers and bias as schematics. The loop and dcop rows keep the converter on its schematic, because the flat extraction has no hierarchy to probe, and the loop bench adds the extracted wiring of its nets. Runs: A is `signoff sim signoff/bedpam.toml prbs rate32 ripple skew loop dcop pd --samples 0` at commit 9ceb5d1, B is the 30 skew samples of `signoff sim signoff/bedpam.toml skew` at commit e7326f0, C is `make crossings` at commit cd363de, D is `signoff sim signoff/core.toml lanes` at commit 9ceb5d1, E is `signoff sim signoff/bedpam.toml loop` at commit 08d7998, after the loop bench took the converter output's wiring from the extraction, F is `signoff sim signoff/bedpam.toml model model15 --samples 0` at commit 84766e3, and G is `signoff sim signoff/bedpam.toml prbs8 pd8 --samples 0` at commit 1ab67e9. The model rows compare the Verilog-A model, whose parameters come from that corner's runs of the receivers, bias and extracted core, with those transistors. The PAM-8 variant is simulated on the schematic with wire-load estimates.

| Row | Limit | Result | Worst at | View | Run |
|---|---|---|---|---|---|
| symbol errors, PRBS7 at 2.5 GBd | 0 | 0 | every corner | extracted | A |
| RLM at 2.5 GBd | at least 0.92 | 0.974 | fs_low_hot | extracted | A |
| segment 20-80% rise | at most 120 ps | 68.8 ps | ss_cold | extracted | A |
| segment 20-80% fall | at most 120 ps | 58.9 ps | fs_hot_vdrv_high | extracted | A |
| MSB-to-LSB skew, mean + 3 sigma, 30 samples at tt | at most 30 ps | 28.5 ps | tt | extracted | B |
| the same at the two split corners (project row) | at most 30 ps | 69.4 ps, not met | fs_hot_vdrv_high | extracted | C |
| edge displacement under vdrv ripple | at most 25 ps p-p | 10.4 ps | ss_cold | extracted | A |
| total power at tt | at most 18 mW | 13.6 mW | tt | extracted | A |
| segment swing | at least 95% | 99.85% | ss_cold | extracted | A |
| feedback-inverter phase margin | at least 45 deg | 63.6 deg | sf_cold_vdrv_high | schematic converter, extracted wiring | E |
| pin amplitude (project row) | at least 150 mV | 154.8 mV | fs_low_hot | extracted | A |
| saturation margin (project row) | at least 50 mV | 63.9 mV | fs_low_hot | schematic | A |
| current with pd high (project row) | at most 10 uA | 3.75 uA | fs_hot_vdrv_high | extracted | A |
| wake-up after pd falls (project row) | at most 100 ns | 41.8 ns | sf_cold_vdrv_high | extracted | A |
| slowest segment edge of the core alone (core.toml) | at most 120 ps | 56.3 ps | ss_cold | extracted | D |
| RLM at 3.2 GBd (stretch) | at least 0.90 | 0.993 | tt | extracted | A |
| model agreement: model RLM less transistor RLM, PRBS7 | at most 0.02 | 0.00016 | fs_hot_vdrv_high | model against extracted | F |
| model RLM on PRBS7 (project row) | at least 0.92 | 0.974 | fs_low_hot | model | F |
| model RLM on PRBS15 (stretch) | at least 0.92 | 0.989 | ff_hot | model | F |
| PAM-8 symbol errors, PRBS7 at 2.5 GBd (project row) | 0 | 0 | every corner | schematic | G |
| PAM-8 step ratio, smallest over mean step (project row) | at least 0.85 | 0.929 | ff_hot | schematic | G |
| PAM-8 segment 20-80% rise (project row) | at most 120 ps | 61.6 ps | ss_cold | schematic | G |
| PAM-8 segment 20-80% fall (project row) | at most 120 ps | 51.2 ps | fs_hot_vdrv_high | schematic | G |
| PAM-8 pin amplitude (project row) | at least 150 mV | 155.0 mV | fs_low_hot | schematic | G |
| PAM-8 current with pd high (project row) | at most 10 uA | 4.72 uA | fs_hot_vdrv_high | schematic | G |
| PAM-8 wake-up after pd falls (project row) | at most 100 ns | 45.8 ns | sf_cold_vdrv_high | schematic | G |

signoff/core.toml also holds the drawn core to zero DRC errors (KLayout deck and Magic's rules) and an LVS match, and its planted layout fault (arm B's converter inputs crossed back) is caught by LVS. The circuit faults of signoff/bedpam.toml are both in the receiver, which stays schematic. Its load resistors at twice their length are caught by the saturation margin. One load resistor at twice its length gives the receiver an output offset of about 0.33 V, which the characterisation carries into the model's receiver, and the model's RLM then misses its project row model_rlm at every corner (0.62 to 0.90 in the fault check of `.ci/run` at commit be0dd05).

signoff/pending lists every row that is not met, so `signoff run signoff/bedpam.toml` ends `SIGNOFF OPEN`, and `signoff run signoff/core.toml` ends `SIGNOFF PASS`. With vdd and vdrv at opposite ends of their range, the skew is over its limit at the two split corners, and doc/crossings.rst lists the crossings of process, supply and temperature where the skew without mismatch passes 30 ps.

## Setting up

The flow needs ngspice 45, xschem, Magic, netgen, KLayout (with its Python module under `$PYTHON_EXE` for the layout plot), OpenVAF for the Verilog-A model, Python 3.11 or newer, the SKY130 kit under `$PDK_ROOT`, and the project's sign-off command `signoff`, whose last line is the verdict. Only `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that everything that failed stands in signoff/pending. On a fresh machine:

```
make tran optics
make test
```

The first runs the whole circuit on a PRBS7 stream at typical (schematic cells) and prints the optical levels, RLM, edges, skew and jitter. The second runs the tests. Both install the Python package (numpy, spicelib to read ngspice raw files, matplotlib, pytest) on first use. `.ci/run` builds everything from a fresh clone, runs the tests, then runs `signoff run` on signoff/bedpam.toml and signoff/core.toml.

## Make targets

| Target | What it does |
|---|---|
| `make netlist` | xschem netlists of the leaf cells into build/xschem |
| `make stim` | PWL stimulus of the data pins into build/stim |
| `make tran CORNER=ss VDD=1.62 TEMP=-40` | whole circuit on PRBS7, with the schematic cells (VIEW=sch, the default) or the extracted core (VIEW=pex). It writes out/ss_m40_sch.raw and out/ss_m40_sch.json, the stimulus description with the run's process, supplies, temperature, spreads and view. VDRV, RES and CAP can be set too. The name holds the process, temperature and view only, so runs that differ in supply alone share it unless RAW names another |
| `make optics RAW=out/ss_m40_sch.raw LENGTHS=980,520` | prints a table of a run with units: the raw file, its corner and view where the description or the file name records them, the segment lengths, the optical levels, RLM, each segment's rise and fall, skew, edge jitter, pin amplitude and power. Without `--table`, `python3 -m bedpam.optics` prints the `name = value` lines that signoff reads |
| `make eye CORNER=ss VDD=1.62 TEMP=-40 VIEW=pex` | the run of `make tran` with the same settings, then its optical eye beside it (out/ss_m40_pex_eye.png), titled with the run's process, supplies, temperature and view |
| `make eye RAW=out/ss_m40_pex.raw` | the optical eye of an existing run, with no simulation |
| `make layout` | the drawn core, build/layout/core.gds, from layout/core.tcl |
| `make drc`, `make lvs` | those groups of `signoff run signoff/core.toml` |
| `make pex` | the core's extraction (build/extracted/core.spice) and the same with parallel fingers merged |
| `make model` | the Verilog-A model compiled by OpenVAF into build/model |
| `make model-check CORNER=tt` | the model bench at one corner, characterisation and then model and transistors on PRBS7, on the extracted core (VIEW=pex, the default for this target) or on the schematic (VIEW=sch, `signoff sim --schematic`). It prints both RLMs and their difference, each line headed by the view, and signoff's last line, which lists the cells simulated from their schematics. signoff's rows say "on the schematic" in either view, because the receivers and bias have no layout. The runs are kept in build/model/check_CORNER_VIEW |
| `make plots` | the datasheet's plots in doc/plots and its RLM table doc/rlm_supply.rst, from runs of the extracted core at 15 process and supply corners and ss_cold, and of the model on PRBS15 (about 10 minutes with JOBS=3) |
| `make crossings` | every bench at every crossing of benches/crossings.toml, with the skew's samples, written to doc/crossings.rst (about 35 minutes on 8 cores) |
| `make mismatch CORNER=tt` | the skew bench's mismatch split by block, on the schematic. For each block of bedpam/mismatch.py (cml_rx, cml2cmos, segdrv for both driver cells, and bias) the netlists are copied to build/mismatch/BLOCK with the mismatch of every other cell switched off, and 30 fixed-seed samples are run, then 30 more with every block's mismatch on. It prints and writes doc/mismatch_CORNER.rst, with each block's sigma, variance and share of the all-on variance, the sum of the block variances, the variance of the blocks' values added sample by sample, and the all-on mean, sigma and mean plus 3 sigma. A run that leaves fewer samples fails the target. CORNER is tt or a crossing of benches/crossings.toml (about 8 minutes on 8 cores, 11 with other runs sharing them) |
| `make test` | pytest |
| `make signoff` | both sign-off runs |

The schematic view of `make tran` leaves out the core's wiring, which the extraction supplies. The LSB lanes are sized against the extracted wiring, so on the schematic the MSB and LSB lanes part by about 16 ps (`make tran optics` at tt, the skew between the bits of an arm).

## Documents

doc/datasheet.rst describes the design, its ports, operating conditions, layout, model, PAM-8 variant and results, and includes doc/rlm_supply.rst, which `make plots` generates. doc/crossings.rst records every bench at every crossing. doc/mismatch_tt.rst, which `make mismatch` generates, splits the skew's mismatch at tt by block on the schematic. doc/design_review.rst keeps the findings of the plan's reviews and the test that covers each. doc/failures.rst notes every design failure met, with its cause and fix.
