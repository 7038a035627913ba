# enkamp

enkamp is a 2.44 GHz fully differential class-AB PA driver, a hard IP block for a 2.4 GHz ISM
transceiver on IHP SG13G2. It is built from sg13_hv devices on one 3.0 to 3.6 V supply and is meant
to deliver 14 dBm at 1 dB compression into 100 ohm differential. It carries a published two-stage
0.25 um CMOS PA (a class-A cascode driver and a class-AB cascode output stage with a 10 ohm
parallel-LC input stability network) to SG13G2, and replaces the original's positive body bias with
a replica loop that holds the output-stage quiescent current.

Set up and run the main job, then the tests:

```
make typ      # Python environment, netlists, layout and extraction, every bench at tt
make test     # pytest beside signoff run on each configuration, then signoff/pending
```

| Port | Direction | Level | Function |
|---|---|---|---|
| rfin_p, rfin_n | input | 0 V DC | Differential RF input, 100 ohm, from the transceiver's upconverter on the die |
| rfout_p, rfout_n | output | 0 V DC | Differential RF output into 100 ohm, through pads with ESD devices |
| vdd | supply | 3.0 to 3.6 V | Supply, also the tap of the balun and of the driver load |
| vss | ground | 0 V | Ground and the body of every NMOS |
| iref | input | about 1.4 V | 50 uA reference current into the pin |
| en | input | vdd or vss | High enables; low turns every bias branch off. Raise en only while iref flows: with en high and no iref the replica loop does not hold the output stage, which then draws far more than its quiescent current |
| ib1, ib0 | input | vdd or vss | Bias code, 0.5 to 1.25 times the output stage's quiescent current; specified at 10 |
| pc0, pc1, pc2 | input | vdd or vss | Output-power step: each turns on one segment of the output stage beside the always-on base; all high is the top step, which the specification's rows judge |

The flow needs ngspice (with OSDI), OpenVAF, xschem, KLayout, Magic and netgen (through `signoff
extract` and LVS), ImageMagick's `convert` (for `make schematics`), Python 3 with `venv`, GNU make,
rsync, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and `signoff`, the sign-off
command, whose last line is the verdict: only SIGNOFF PASS is signed off.

```
          +----------+  +----------+  +-------------+  +-------------+  +------------+
 rfin --->| stab     |->| input    |->| driver      |->| output      |->| output     |---> rfout
 100 ohm  | 10 ohm   |  | match Q7 |  | cascode,    |  | stage       |  | balun (CT  |    100 ohm
 diff     | || LC    |  |          |  | CT load Q7  |  | class AB    |  | to VDD),   |    diff
          +----------+  +----------+  +-------------+  +-------------+  | L-match Q7 |
                                            ^ vbias_d         ^ rail    +------------+
  iref -->+------+                          |                 | via R_g
  en   -->| bias |--> i_rep, i_tail ---> replica ---> opamp (Miller) --+
  ib1:0-->+------+                                   pc0..pc2 --> output-stage segments
```

## Results

Each row shows its worst corner over the five corners of `signoff/enkamp.limits.toml`, on the
extracted core, from `signoff run signoff/enkamp.toml` (as `make test` runs it) on 2026-12-23 on
this machine; the clean-clone `.ci/run` of commit e4cbb7f gave the same figures (its datasheet
diff was clean). There `driver`, `output_stage` and `replica` are simulated from their extraction with
the fingers merged back into the schematic's instances (`make pex`) and the other cells from their
schematics; the model rows compare the Verilog-A model, fitted on that extracted core, with its
transistors. Rows marked as the project's are its own, in `signoff/enkamp.toml`; the others are the
specification's. Items not met or not built stand in `signoff/pending` with their reasons.

| Row | Limit | Worst, extracted core | Met | Bench |
|---|---|---|---|---|
| Differential S21, minimum over 2.400 to 2.4835 GHz | at least 20 dB | 23.94 dB at ss_hot | yes | sparam |
| Differential S11, maximum over 2.400 to 2.4835 GHz | at most -8 dB | -14.58 dB at ss_hot | yes | sparam |
| Differential-mode stability factor mu, minimum over 10 MHz to 10 GHz | at least 1.05 | 1.227 at ff_hot | yes | sparam |
| Common-mode stability factor mu, minimum over 10 MHz to 10 GHz | at least 1.05 | 1.147 at ff_cold | yes | sparam |
| Gain compression at 14 dBm output into 100 ohm differential, 2.44 GHz | at most 1 dB | 0.5154 dB at ss_hot | yes | power |
| Power-added efficiency at 14 dBm output, 2.44 GHz | at least 15 % | 16.52 % at ff_hot | yes | power |
| Quiescent power from the supply, no RF drive | at most 190 mW | 66.17 mW at tt | yes | quiescent |
| Untrimmed output-stage quiescent current, error against its nominal | -10 to 10 % | -1.122 % at ss_hot | yes | quiescent |
| Untrimmed output-stage quiescent current under mismatch, error against its nominal | -10 to 10 % | -2.897 % at tt sample 15 | yes | quiescent |
| Phase margin of the replica bias loop | at least 45 deg | 59.56 deg at ff_hot | yes | loop |
| Gain margin of the replica bias loop | at least 10 dB | 15.16 dB at ss_cold | yes | loop |
| Time from enable until the output-stage current stays within 10% of its nominal value | at most 10 us | 1.023 us at ss_cold | yes | startup |
| Whole amplifier, transient gain of a 2.44 GHz tone at -25 dBm available input | at least 20 dB | 27.71 dB at tt | yes | tone |
| Whole amplifier, transient gain of a 2.44 GHz tone at -25 dBm available input | at least 20 dB | 24.71 dB at ss_hot | yes | tone |
| Behavioural model against the transistors: difference in gain compression at 14 dBm output | at most 0.5 dB | 0.1292 dB at ff_hot | yes | model |
| Saturated output power, 2.44 GHz | at least 18 dBm | 19.68 dBm at tt | yes (stretch) | power |
| Two-tone IM3 at 6 dB output back-off from the 1 dB compression point, behavioural model | at most -30 dBc | -24.37 dBc at ss_cold | no (stretch) | model |
| Start-up after enable under mismatch, 10 fixed-seed samples (project's row) | at most 10 us | 0.6078 to 1.078 us | yes | startup |
| Untrimmed output-stage quiescent current under mismatch at ff_cold, 30 fixed-seed samples (project's row) | -8 to 8 % | -3.746 to 3.745 % | yes | quiescent |
| Model's two-tone IM3 less the transistors', at the model's 6 dB back-off drive, tones 20 MHz apart (project's row) | at most 2 dB | 0.1702 dB at tt | yes | twotone |
| Two-tone IM3 of the transistors, worse side, at the model's 6 dB output back-off drive, tones 20 MHz apart (project's row) | at most -30 dBc | -24.32 dBc at ss_hot | no (stretch) | twotone |
| Model's output less the transistors' at the top step's 14 dBm drive, worst of the three lower segment codes (project's row) | at most 1 dB | 0.2620 dB at tt | yes (stretch) | model_steps |
| Power-added efficiency at 14 dBm output, continuous wave after 300 cycles, 2.44 GHz (project's row) | at least 15 % | 16.35 % at ff_hot | yes | power_cw |
| Gain compression at 14 dBm output, continuous wave after 300 cycles, 2.44 GHz (project's row) | at most 1 dB | 0.3120 dB at ss_hot | yes | power_cw |
| Differential second harmonic at the 100 ohm load at 14 dBm output, continuous wave, 2.44 GHz (project's row) | at most -40 dBc | -97.58 dBc at ss_cold | yes | power_cw |
| Differential third harmonic at the 100 ohm load at 14 dBm output, continuous wave, 2.44 GHz (project's row) | at most -40 dBc | -50.59 dBc at ff_cold | yes | power_cw |
| Common-mode second harmonic power in the two 50 ohm legs against the differential output at 14 dBm, continuous wave, 2.44 GHz (project's row) | at most -30 dBc | -38.14 dBc at ss_hot | yes | power_cw |
| Gain compression at 14 dBm output with a 0.5 nH supply loop and 15 pF of decoupling, 2.44 GHz (project's row) | at most 1 dB | 0.8005 dB at ss_hot | yes | power_loop |
| Power-added efficiency at 14 dBm output with a 0.5 nH supply loop and 15 pF of decoupling, 2.44 GHz (project's row) | at least 15 % | 17.03 % at ff_cold | yes | power_loop |
| Differential-mode stability factor mu with the input stability networks left out, minimum over 10 MHz to 10 GHz (project's row) | at least 1.05 | 1.227 at ff_hot | yes (stretch) | sparam_nostab |
| Supply current into vdd with en low, no drive (project's row) | 0 to 1000 nA | 0.01272 nA at ss_cold | yes | disabled |
| Largest gate-to-source or gate-to-drain voltage with en low of every MOS device outside the enable and bias-code logic (project's row) | at most 3.3 V | 3.057 V at ff_cold | yes | disabled |
| Largest gate-to-source or gate-to-drain voltage of the driver, output-stage and replica devices with en low (project's row) | at most 3.3 V | 3.009 V at ff_hot | yes | disabled |
| Largest reverse drain or source to body voltage of any MOS device with en low (project's row) | at most 5.3 V | 3.600 V at ff_cold | yes | disabled |
| Differential S11 at each lower output-power step, maximum over 2.400 to 2.4835 GHz (project's row) | at most -8 dB | -14.50 dB at ss_hot code_pc=0 | yes | sparam |
| Differential-mode stability factor mu at each lower output-power step, minimum over 10 MHz to 10 GHz (project's row) | at least 1.05 | 1.227 at ss_hot code_pc=0 | yes | sparam |
| Common-mode stability factor mu at each lower output-power step, minimum over 10 MHz to 10 GHz (project's row) | at least 1.05 | 1.146 at ff_cold code_pc=0 | yes | sparam |
| Untrimmed output-stage quiescent current at each lower output-power step, error against its share of the nominal (project's row) | -10 to 10 % | 1.797 % at ff_hot code_pc=0 | yes | quiescent |
| Output of each lower step at the top step's 14 dBm drive, less its nominal step (-3, -6 and -9 dB for codes 2, 1 and 0) (project's row) | -1 to 1 dB | 0.7838 dB at ff_hot code_pc=0 | yes | steps |
| Gain compression of each lower step at its nominal output (11, 8 and 5 dBm for codes 2, 1 and 0) (project's row) | at most 1 dB | -0.1743 dB at ss_hot code_pc=0 | yes | steps |
| Power-added efficiency of each lower step at its nominal output (project's row) | at least 4.5 % | 4.047 % at ff_hot code_pc=0 | no (stretch) | steps |

The stretch rows on IM3 at 6 dB back-off miss: the transistor two-tone (bench twotone of the run
above, tones 20 MHz apart at the model's own back-off drive) reads -26.8 dBc at tt and -24.3 dBc at
ss_hot, and the model, whose AM-PM now follows the transistors' knee, agrees within 0.2 dB. Almost
all of the IM3 is AM-PM, and no bias code reaches -30 dBc (`make linearity`). A stretch row gates
nothing, and both items stand in `signoff/pending`. With en low, the 17 inverter and switch devices
of the enable and bias-code logic hold the whole supply (3.6 V at ff, bench disabled of the run
above) gate to source or drain, as they do with en high; the gate row judges every other device, and
the logic rail stands in `signoff/pending`.

The output-power steps land within 0.78 dB of their nominal -3, -6 and -9 dB at ss_hot and ff_hot
at the top step's 14 dBm drive (bench steps of the run above). PAE at code 0 at ff_hot, 4.05 %
against 4.5 %, misses its stretch row. The off segments turn on again at high drive, and no per-code
drive limit is held yet (`off_segments` in `signoff/pending`). The code change on a 14 dBm
continuous wave at ff_cold settles in 279 ns down to code 0 and 233 ns back up (`make
code-change`, recorded in the datasheet).

That `make test` took 2832 s of wall time for `signoff run signoff/enkamp.toml` with two make
targets running beside it. Its runs add up to more than 30 minutes on 8 cores, so CI stays over
the 30 minutes aimed at (see the design notes, "Bench CPU time").

The output network is a low-pass match with a harmonic filter: a parallel LC resonant at 2f0 in
series in each leg, a 3f0 trap at each drain and a common-mode 2f0 trap across the drains, all
capacitors kit MIMs on the die. Each output pin faces a pad with the kit's ESD diode to vdd and a 10
nH on-die spiral to vss, and the benches add each pad's capacitance and bond wire. The filter,
spirals, pads and wires cost 0.22 dB of small-signal gain and 0.24 to 0.33 dB of output at the same
drive at ff_hot (`signoff sim signoff/enkamp.toml power_cw --corner ff_hot` with and without them,
extracted core, recorded in the design notes). The safe operating area from `make soa` holds the
output at or below 16.2 dBm at 3.6 V (ff_cold), and every corner's 14 dBm point lies inside its
limit. The datasheet, `doc/datasheet.md`, gives every row with its run, the power, spectrum and
S-parameter curves, the filter's parts, the pins, the safe operating area, the supply loop, the
disabled state, the model's curves, the two-tone linearity against the model and by bias code, the
drawn cells, the current ledger and the device stress.

The power bench reads cycles 12 to 20 of each drive level, a burst. `power_cw` reads two levels of
300 cycles about the 14 dBm drive at every corner, checks that the supply current has settled, and
gives PAE, compression and the harmonics there.

## Use

```
make typ                               # every bench at tt, with the figures at the end
make corners CORNER=ss VDD=3.0 T=85    # every bench at one process, supply and temperature
make test                              # pytest beside signoff run on each configuration
scripts/crossings                      # the shortest benches at the crossings of the ranges
```

| Target | What it does |
|---|---|
| `make typ` | sets up `.venv` when missing, netlists the schematics, draws and extracts the core, runs every bench at tt through `signoff sim`, and exits non-zero when a bench fails or a row is missed |
| `make corners CORNER=ss VDD=3.0 T=85` | the same at one process (tt, ss or ff), supply and temperature; ss and ff map to the hot or cold named corner by T, and a corner left without T or VDD runs at its own value, which the target names. A supply outside 3.0 to 3.6 V or a temperature outside -40 to 85 C is refused before anything runs. `JOBS=N` limits the cores of each `signoff sim` |
| `make test` | the project's tests beside `signoff run` on each configuration in `signoff/`, then prints the tests' log and `signoff/pending` |
| `make soa` | the safe-operating-area staircase at every corner and at the lower supplies of ff_cold and ss_hot, written to `doc/datasheet/soa.csv` (about an hour of CPU; use `make -j8 soa`) |
| `make linearity` | at tt, the transistor two-tone at each bias code and at code 10 at four drives, and `power_cw` at each code, written to `doc/datasheet/linearity.csv` (about 70 minutes of CPU; use `make -j6 linearity`) |
| `make steps-pae` | the power bench at ff_hot at each output-power step, written to `doc/datasheet/steps_pae.csv` for the datasheet's PAE curves (about 10 minutes of CPU; use `make -j4 steps-pae`) |
| `make code-change` | the code_change bench at ff_cold: a continuous wave at 14 dBm with the segment pins switched from the top step to code 0 and back, written to `doc/datasheet/code_change.csv` and `doc/datasheet/code_change.png` for the datasheet (about 40 minutes of CPU) |
| `make model-bursts CORNER=tt` | the model bench with 200-cycle block bursts beside the 20-cycle ones at three levels of the AM-PM knee |
| `make sizing` | the kit sweeps behind the design notes |
| `make layout` | draws `driver`, `output_stage`, `replica` and the composite `core` that places them together with `layout/core.py` into `build/layout`; `signoff/core.toml` judges the three cells and `signoff/core_top.toml` the composite |
| `make layout-pictures` | the pictures of the drawn cells in `doc/layout` |
| `make pex` | extracts the three drawn cells (`signoff extract`) and merges their fingers into `build/pex` |
| `make model` | compiles the Verilog-A model with OpenVAF and runs the `model` bench at tt: block runs, fit, the model's sweeps and the whole amplifier about 14 dBm |
| `make datasheet` | writes `doc/datasheet.md` and its plots from the last `signoff run` of each configuration (after `make test`) and from `doc/datasheet/soa.csv`, `doc/datasheet/linearity.csv`, `doc/datasheet/steps_pae.csv` and `doc/datasheet/code_change.csv` |
| `make schematics` | exports the leaf schematics as `doc/schematic/*.png` |

Logs of `make typ` and `make corners` are written to `build/figures/CORNER_VDDV_TC.log`, with each
bench's run folder beside it.

## Planted faults

Each is a patch in `tests/faults/` that signoff applies to a copy of the project, and each must turn
a passing row into a failing one.

| Fault | Slip | Caught by |
|---|---|---|
| `driver_load_wrong_sense` | the driver load's second half written from its drain to the tap, so the coupling subtracts | `s21` (sparam), `signoff/enkamp.toml` |
| `bias_code_bits_swapped` | the two bias-code bits swapped where the core instantiates the bias cell | `quiescent_current` (quiescent), `signoff/enkamp.toml` |
| `output_esd_to_vss` | each output pad given the kit's ESD diode to vss, which clips the pin's negative swing | `model_agreement` (model), `signoff/enkamp.toml` |
| `supply_decoupling_left_out` | the on-chip supply decoupling left out of the core | `compression_supply_loop` (power_loop), `signoff/enkamp.toml` |
| `drain_bar_left_out` | the Metal2 drain bar of each cascode half left out of the layout script | LVS, `signoff/core.toml` |

## Tools

- `signoff`, the sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off.
- ngspice with OSDI (the kit's PSP models), OpenVAF for the behavioural model, xschem, KLayout,
  Magic and netgen (extraction and LVS through `signoff`), ImageMagick (`convert`, for
  `make schematics`), GNU make, rsync, and the IHP SG13G2 kit under `$PDK_ROOT`.
- Python 3 with numpy, scipy, scikit-rf, matplotlib and pytest, installed into `.venv` by the Makefile.
