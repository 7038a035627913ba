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
make test     # pytest, then signoff run on each configuration, then signoff/pending
```

| Port | Direction | Level | Function |
|---|---|---|---|
| rfin_p, rfin_n | input | 0 V DC | Differential RF input, 100 ohm, from the transceiver's upconverter on the die |
| rfout_p, rfout_n | output | 0 V DC | Differential RF output into 100 ohm, through pads with ESD devices |
| vdd | supply | 3.0 to 3.6 V | Supply, also the tap of the balun and of the driver load |
| vss | ground | 0 V | Ground and the body of every NMOS |
| iref | input | about 1.4 V | 50 uA reference current into the pin |
| en | input | vdd or vss | High enables; low turns every bias branch off |
| ib1, ib0 | input | vdd or vss | Bias code, 0.5 to 1.25 times the output stage's quiescent current; specified at 10 |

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
  ib1:0-->+------+
```

## Results

Each row shows its worst corner over the five corners of `signoff/enkamp.limits.toml`, on the
schematic and on the extracted core side by side. The extracted column is from
`signoff run signoff/enkamp.toml` (as `make test` runs it), where `driver`, `output_stage` and
`replica` are simulated from their extraction with the fingers merged back into the schematic's
instances (`make pex`) and the other cells from their schematics. The schematic column is from
`signoff run` on a copy of that configuration without the drawn cells' `layout` and `extracted`
keys, rows only. Both runs were made on 2026-12-22 on this machine. Rows not met stand in
`signoff/pending` with their reasons.

| Row | Limit | Schematic, worst | Extracted, worst | Met | Bench |
|---|---|---|---|---|---|
| Differential S21, 2.400 to 2.4835 GHz | at least 20 dB | 24.93 dB at ss_hot | 24.58 dB at ss_hot | yes | sparam |
| S11 in band | -8 dB or lower | -14.35 dB at ss_hot | -14.66 dB at ss_hot | yes | sparam |
| Differential mu, 10 MHz to 10 GHz | at least 1.05 | 1.182 at ss_hot | 1.113 at ss_hot | yes | sparam |
| Common-mode mu, 10 MHz to 10 GHz | at least 1.05 | 1.182 at ss_hot | 1.182 at ss_hot | yes | sparam |
| Gain change at 14 dBm (compression) | at most 1 dB | +0.67 dB at ss_hot (ss_cold: +0.40 dB, see below) | -0.02 dB at ss_hot | yes | power |
| PAE at 14 dBm | at least 15 % | 17.18 % at ff_hot | 17.40 % at ff_hot | yes | power |
| Quiescent power, 3.3 V, 27 C | at most 190 mW | 63.2 mW | 63.2 mW | yes | quiescent, tt |
| Output-stage quiescent current error | within 10 % | -0.67 % at ss_hot | -0.67 % at ss_hot | yes | quiescent |
| Same, 30 mismatch samples at tt | within 10 % | -7.05 to +6.78 % | -4.78 to +6.93 % | yes | quiescent |
| Same, 30 samples at ff_cold (project's row) | within 10 % | up to +8.64 % | -6.06 to +9.75 % | yes | quiescent |
| Replica loop phase margin | at least 45 deg | 67.7 deg at ff_hot | 67.7 deg at ff_hot | yes | loop |
| Replica loop gain margin | at least 10 dB | 20.9 dB at ss_cold | 21.0 dB at ss_cold | yes | loop |
| Start-up after enable | at most 10 us | 0.80 us at ss_hot | 0.81 us at ss_hot | yes | startup |
| Start-up, 10 samples at ss_cold and ff_hot (project's row) | at most 10 us | 0.78 us at ss_cold | 0.78 us at ss_cold | yes | startup |
| Tone gain at -25 dBm (function) | at least 20 dB | 25.14 dB at ss_hot | 25.14 dB at ss_hot | yes | tone |
| PAE at 14 dBm, continuous wave (project's row) | at least 15 % | 17.02 % at ff_hot | 17.26 % at ff_hot | yes | power_cw, ff_hot only |
| Compression, continuous wave (project's row) | at most 1 dB | +0.06 dB at ff_hot | -0.37 dB at ff_hot | yes | power_cw, ff_hot only |
| Model compression agreement, model against transistors | within 0.5 dB | not run | 0.23 dB at ff_cold (model against the extracted core) | yes | model |
| Saturated output (stretch), tt | at least 18 dBm | 19.97 dBm | 20.00 dBm | yes | power, output at 0 dBm drive |
| Two-tone IM3 at 6 dB back-off (stretch), model | -30 dBc or lower | not run | -31.08 dBc at ss_hot (model fitted on the extracted core) | yes | model |
| Differential mu without the stability networks (project's stretch row) | at least 1.05 | not run | 1.113 at ss_hot | yes | sparam_nostab |

In the schematic run the power bench failed its operating point at three levels at ss_cold. The
power decks now give ngspice a hint at the gate rail (`.nodeset`), and `signoff sim` of that bench
at ss_cold on the schematic then gave +0.40 dB and 21.35 % PAE. The ff_cold mismatch figure on the
schematic is from `signoff sim ... quiescent --corner ff_cold`, not from that run. The schematic
reads 0.3 to 0.7 dB more compression than the extracted core because the kit's schematic models
carry a layout allowance that the extracted devices replace with their drawn areas and wiring.

The model rows come from the `model` bench, which fits the Verilog-A model to block runs of the
extracted core at each corner and compares its gain compression at 14 dBm with the whole amplifier's
transistors; the schematic run predates the model, so those cells read 'not run'.
The datasheet, `doc/datasheet.md`, gives every row with its run, the power and S-parameter curves,
the model's curves, the drawn cells, the current ledger and the device stress at 3.6 V.

The power bench reads cycles 12 to 20 of each drive level, a burst. `power_cw` reads a 300-cycle
continuous wave around 14 dBm at ff_hot, where PAE is least.

## Use

```
make typ                               # every bench at tt, with the figures at the end
make corners CORNER=ss VDD=3.0 T=85    # every bench at one process, supply and temperature
make test                              # pytest, then signoff run on each configuration
scripts/crossings                      # the shortest benches at the crossings of the ranges
```

| Target | What it does |
|---|---|
| `make typ` | sets up `.venv` when missing, netlists the schematics, draws and extracts the core, runs every bench at tt through `signoff sim`, and exits non-zero when a bench fails or a row is missed |
| `make corners CORNER=ss VDD=3.0 T=85` | the same at one process (tt, ss or ff), supply and temperature; ss and ff map to the hot or cold named corner by T, and a corner left without T or VDD runs at its own value, which the target names. A supply outside 3.0 to 3.6 V or a temperature outside -40 to 85 C is refused before anything runs. `JOBS=N` limits the cores of each `signoff sim` |
| `make test` | the project's tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `make soa` | the safe-operating-area staircase at every corner and at the lower supplies of ff_cold and ss_hot, written to `doc/datasheet/soa.csv` (about an hour of CPU; use `make -j8 soa`) |
| `make sizing` | the kit sweeps behind the design notes |
| `make layout` | draws `driver`, `output_stage` and `replica` with `layout/core.py` into `build/layout` |
| `make layout-pictures` | the pictures of the drawn cells in `doc/layout` |
| `make pex` | extracts the three drawn cells (`signoff extract`) and merges their fingers into `build/pex` |
| `make model` | compiles the Verilog-A model with OpenVAF and runs the `model` bench at tt: block runs, fit, the model's sweeps and the whole amplifier about 14 dBm |
| `make datasheet` | writes `doc/datasheet.md` and its plots from the last `signoff run` of each configuration (after `make test`) and from `doc/datasheet/soa.csv` |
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
