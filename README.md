# enkamp

enkamp is a 2.44 GHz fully differential class-AB PA driver, a hard IP block for a 2.4 GHz ISM
transceiver on IHP SG13G2. It is built from sg13_hv devices on one 3.0 to 3.6 V supply and is meant
to deliver 14 dBm at 1 dB compression into 100 ohm differential. It carries a published two-stage
0.25 um CMOS PA (a class-A cascode driver and a class-AB cascode output stage with a 10 ohm
parallel-LC input stability network) to SG13G2, and replaces the original's positive body bias with
a replica loop that holds the output-stage quiescent current.

```
          +----------+  +----------+  +-------------+  +-------------+  +------------+
 rfin --->| stab     |->| input    |->| driver      |->| output      |->| output     |---> rfout
 100 ohm  | 10 ohm   |  | match Q7 |  | cascode,    |  | stage       |  | balun (CT  |    100 ohm
 diff     | || LC    |  |          |  | L load Q7   |  | class AB    |  | to VDD),   |    diff
          +----------+  +----------+  +-------------+  +-------------+  | L-match Q7 |
                                            ^ vbias_d         ^ rail    +------------+
  iref -->+------+                          |                 | via R_g
  en   -->| bias |--> i_rep, i_tail ---> replica ---> opamp (Miller) --+
  ib1:0-->+------+
```

## Results

Every figure below is from the schematic (transistors, no layout yet), run with
`signoff sim signoff/enkamp.toml BENCH --corner tt` (tt, 3.3 V, 27 C). The worst corner is from
`signoff run signoff/enkamp.toml` (as `make test` runs it) over the five corners of
`signoff/enkamp.limits.toml`, schematic. Rows that are not met stand in
`signoff/pending` with their reasons.

| Row | Limit | tt figure | Worst corner | Met | Run |
|---|---|---|---|---|---|
| Differential S21, 2.400 to 2.4835 GHz | at least 20 dB | 23.1 dB | 20.2 dB at ss_hot | yes | sparam, schematic |
| S11 in band | -8 dB or lower | -17.0 dB | -15.6 dB at ss_hot | yes | sparam, schematic |
| Differential mu, 10 MHz to 10 GHz | at least 1.05 | 1.070 | 1.063 at ss_hot | yes | sparam, schematic |
| Common-mode mu, 10 MHz to 10 GHz | at least 1.05 | 0.968 | 0.778 at ff_cold | no | sparam, schematic |
| Gain change at 14 dBm (compression) | at most 1 dB | -0.84 dB (expansion) | -0.69 dB at ff_hot | yes | power, schematic |
| PAE at 14 dBm | at least 15 % | 17.3 % | 15.6 % at ff_hot | yes | power, schematic |
| Quiescent power, 3.3 V, 27 C | at most 190 mW | 55.5 mW | tt only | yes | quiescent, schematic |
| Output-stage quiescent current error | within 10 % | +0.25 % | +0.51 % at ff_hot | yes | quiescent, schematic |
| Same, under mismatch (30 samples) | within 10 % | -6.7 to +7.5 % | tt only | yes | quiescent, schematic, tt mismatch |
| Replica loop phase margin | at least 45 deg | 77.2 deg | 72.7 deg at ff_hot | yes | loop, schematic |
| Replica loop gain margin | at least 10 dB | 25.1 dB | 22.2 dB at ss_cold | yes | loop, schematic |
| Start-up after enable | at most 10 us | 3.7 us | 5.6 us at ss_cold | yes | startup, schematic |
| Start-up under mismatch (project's row, 10 samples) | at most 10 us | | 6.5 us at ss_cold | yes | startup, schematic, ss_cold and ff_hot mismatch |
| Tone gain at -25 dBm (function) | at least 20 dB | 23.4 dB | 20.4 dB at ss_hot | yes | tone, schematic |
| Model compression agreement | within 0.5 dB | none | | no | no model yet |
| Saturated output (stretch) | at least 18 dBm | 19.7 dBm | tt only | yes | power, schematic, output at 0 dBm drive |
| Two-tone IM3 (stretch) | -30 dBc or lower | none | | | no model yet |

The power figures read cycles 12 to 20 of each drive level. A continuous wave reads about 0.5 dB
more expansion and 0.1 points less PAE at 14 dBm (design notes, power sweep).

## Use

```
make typ      # Python environment, netlists, every bench at tt, table of figures
make test     # pytest, then signoff run on each configuration, then signoff/pending
```

| Target | What it does |
|---|---|
| `make typ` | sets up `.venv` when missing, netlists the schematics, runs every bench at tt through `signoff sim` |
| `make corners CORNER=ss VDD=3.0 T=85` | the same at one process, supply and temperature (ss and ff map to the hot or cold named corner by T) |
| `make test` | the project's tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `make sizing` | the kit sweeps behind the design notes |
| `make layout`, `make pex`, `make model`, `make datasheet` | not built yet; each exits non-zero and says so |

## Tools

- `signoff`, the sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off.
- ngspice with OSDI (the kit's PSP models), xschem, and the IHP SG13G2 kit under `$PDK_ROOT`.
- Python 3 with numpy, scipy, scikit-rf, matplotlib and pytest, installed into `.venv` by the Makefile.

## Not built yet

The layout of the core, extraction, the Verilog-A model, the datasheet and the planted faults.
Common-mode mu is below its limit, and the power bench measures a burst rather than a continuous
wave. The list with reasons is `signoff/pending`.
