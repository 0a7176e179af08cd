# bedpam

bedpam is a 5 Gb/s PAM-4 transmitter front end on SKY130 for an optical link. Two CML bit streams, MSB and LSB, become four rail-to-rail segment voltages that drive a push-pull segmented Mach-Zehnder modulator. The modulator is the DAC: each arm carries an MSB segment of 988 um and an LSB segment of 512 um, each segment is a lumped load driven by its own CMOS inverter chain, and the ratio of the lengths sets the four optical levels. The IP runs at 1.8 V and 2.5 GBd with 1.8 V devices only.

```
 msb_p/n ─►[cml_rx]─┬─►[cml2cmos]──►[segdrv_msb]──► seg_a_msb   arm A
   (100 Ω term)     └─►[cml2cmos]*─►[segdrv_msb]──► seg_b_msb   arm B, inputs swapped
 lsb_p/n ─►[cml_rx]─┬─►[cml2cmos]──►[segdrv_lsb]──► seg_a_lsb
                    └─►[cml2cmos]*─►[segdrv_lsb]──► seg_b_lsb
 iref, pd ─►[bias]──► tail currents to both cml_rx and all four cml2cmos
 all blocks on vdd except the final inverter of each segment driver, which is on vdrv
```

## Results

The figures below come from one `signoff run signoff/bedpam.toml` on the schematic netlists: xschem with the kit's junction-area formulas, plus the wire-load estimates of spice/. Each is the worst over the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high), ff_hot (1.98 V, 100 C, resistors and capacitors low) and fs_low_hot (fs, 1.62 V, 100 C, resistors and capacitors low, a crossing kept as a corner). The specification asks for some rows on the extracted layout. Those rows are still schematic here, because the core is not drawn yet. No figure comes from the model, which is not built yet.

| Row | Limit | Result | Worst at |
|---|---|---|---|
| symbol errors, PRBS7 at 2.5 GBd | 0 | 0 | every corner |
| RLM at 2.5 GBd | at least 0.92 | 0.974 | ss_cold |
| segment 20-80% rise | at most 120 ps | 55.3 ps | ss_cold |
| segment 20-80% fall | at most 120 ps | 44.0 ps | fs_low_hot |
| MSB-to-LSB skew, mean + 3 sigma, 30 samples at tt | at most 30 ps | 19.1 ps | tt |
| edge displacement under vdrv ripple | at most 25 ps p-p | 12.1 ps | ss_cold |
| total power at tt | at most 18 mW | 11.8 mW | tt |
| segment swing | at least 95% | 99.9% | ss_cold |
| feedback-inverter phase margin | at least 45 deg | 66.8 deg | ss_cold |
| pin amplitude (project row) | at least 150 mV | 155.0 mV | fs_low_hot |
| saturation margin (project row) | at least 50 mV | 84.7 mV | fs_low_hot |
| current with pd high (project row) | at most 10 uA | 0.89 uA | ff_hot |
| wake-up after pd falls (project row) | at most 100 ns | 38.6 ns | ss_cold |
| RLM at 3.2 GBd (stretch) | at least 0.90 | 0.993 | tt |
| model agreement, model RLM on PRBS15 | 0.02, 0.92 | not built | |

signoff/pending lists every row that is not met and every part of the specification that is not built yet. The run ends `SIGNOFF OPEN`, because the model is still missing. With vdd and vdrv at opposite ends of their range the skew is over its limit, which is also listed there.

## Setting up

The flow needs ngspice 45, xschem, Python 3.10 or newer and the SKY130 kit under `$PDK_ROOT`, and the project's sign-off command `signoff`, whose last line is the verdict. Only `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that everything that failed stands in signoff/pending.

```
python3 -m pip install -e '.[test]'
make tran CORNER=tt VDD=1.8 TEMP=27 && make optics RAW=out/tt_27.raw
make test
```

The first line installs the Python package (numpy, spicelib to read ngspice raw files, matplotlib). The second runs the whole circuit on a PRBS7 stream at typical and prints the optical levels, RLM, skew and edge jitter. The third runs the tests. `.ci/run` does all of this from a fresh clone and then runs `signoff run signoff/bedpam.toml`.

## Make targets

| Target | What it does |
|---|---|
| `make netlist` | xschem netlists of the leaf cells into build/xschem |
| `make stim` | PWL stimulus of the data pins into build/stim |
| `make tran CORNER=ss VDD=1.62 TEMP=-40` | whole circuit, PRBS7, writes out/ss_m40.raw (VDRV, RES and CAP can be set) |
| `make optics RAW=out/ss_m40.raw LENGTHS=980,520` | optical levels, RLM, edges, skew and jitter of a run |
| `make eye RAW=...` | optical eye of a run as a PNG beside it |
| `make test` | pytest |
| `make signoff` | the sign-off run |
| `make drc lvs pex model-check`, `make eye VIEW=pex` | exit with "not built yet" until the layout and the model exist |

## Documents

doc/datasheet.rst describes the design, its ports and its results. doc/design_review.rst keeps the findings of the plan's review and the test that covers each. doc/failures.rst notes every design failure met, with its cause and fix.
