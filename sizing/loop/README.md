# Bias loop sizing

The output-stage quiescent current is set by a replica loop. `replica` holds `Mr`, one output half divided by 20 (30 um, 5 um fingers, L 0.45 um), and a copy of the cascode stack (`Mrc2` over `Mr2`) whose middle node `y` sits at the output stage's cascode-node voltage. The bias block pushes `i_rep` into `x`, and the op-amp moves the gate rail until `x` equals `y`. Then `Mr` sees the same drain voltage as the output devices and each output half carries 20 x `i_rep`. The op-amp drives the rail directly, and the two output gates hang off it through their own 10 kohm resistors.

At the top level the op-amp connects as `inp` = `x` and `inn` = `y`. A rising rail pulls `x` down through `Mr`, so this polarity gives negative feedback. `Rx` (2 kohm, `x` to `y`) sets the replica gain near 6 and carries no current at balance. While `en` is high a 100 kohm sink from `y` draws about 20 uA, which puts 40 to 60 mV between `x` and `y` when the rail is at VSS. At balance the sink only moves `y` by a few millivolts.

That offset alone is a slow start. The 40 to 60 mV across the degenerated pair unbalances it by only about 2 uA, and `o1` must fall about 1.1 V from VDD across the 5 pF of `Cc` before `M6` turns on, so the output current stayed at zero for about 3.5 us after enable at tt. The op-amp therefore has a start-up pull-down on `o1`. `Mkd` (5u/0.45u, the output finger's length) watches the rail against a 3 uA load (`Mkp`, a quarter of `M3`), and while the rail is below its threshold `Mk` connects a 25 uA sink (`Mkt`, 1:1 with `Mb`) to `o1`. The rail crosses that threshold when an output finger carries about 20 uA, far below the 150 uA a finger carries at the lowest code, so `kick` sits at 7 to 16 mV in every steady state (all four codes, ss and ff at 3.0 and 3.6 V, -40 and 85 C) and the sink adds no offset. Both `Mkp` and `Mkt` follow the tail, so the pull-down is off whenever the op-amp is.

## Blocks

| cell | content | current at 3.3 V, tt |
| --- | --- | --- |
| bias | cascoded NMOS mirror from `iref` (40u/8u, self-biased, 0.4 V on `Rn`), cascoded PMOS mirror with 6.25 uA units (2u x 2u), `vcas_d` divider on rhigh | 471 uA, of which `i_rep` 300, `i_tail` 25, `vbias_d` 75, NMOS leg 50, divider 21 |
| opamp | NMOS pair 40u/1u with 20 kohm source resistors on one 25 uA tail, PMOS mirror load 16u/4u, PMOS common-source second stage at 100 uA, Cc 5 pF with Rz 3 kohm, start-up pull-down on `o1` | 128 uA from VDD (the 25 uA of `i_tail` is counted in bias) |
| replica | `Mr`, `Mr2`, `Mrc2` at 30 um, `Rx`, start-up sink | 322 uA from VDD (stack 300 uA plus sink 22 uA), `Mr` takes `i_rep` |

The `iref` reference adds 50 uA, so the loop and bias cost 0.97 mA in total (3.2 mW at 3.3 V).

The op-amp uses one tail with a resistor in each source rather than split tails with a resistor between them. A split tail turns its own mismatch into an input offset through the degeneration resistor, and that doubled the spread of the output current in the mismatch runs. The PMOS load is 16u/4u, which keeps the W/L of the earlier 8u/2u and so the voltage of `d1`, and halves the load's share of the current spread (0.43 % to 0.21 % at tt). A longer load at a lower W/L would drop `d1` and squeeze the input pair at ss and 3.0 V. The NMOS reference pair `Mn0`/`Mn1` went from 20u/4u to 40u/8u for the same reason, and its share fell from 0.66 % to 0.33 %.

The codes work as planned: `i_rep` is 150.1, 225.1, 300.0 and 375.0 uA for ib1:ib0 = 00, 01, 10, 11 at tt, giving 6.03, 9.04, 12.03 and 15.04 mA output current (`codes.sp`).

With `en` low the supply current is 50 uA (the bench reference shunted to VSS by `Msr`), the output current is below 1 nA, and the rail, `vbias_d` and `vcas_d` sit within 4 uV of VSS at every corner.

## Testbenches

Each deck holds a stand-in of the output stage (`stage.inc`: two 600 um halves with 600 um cascodes, R_g 10 kohm, 5 pF coupling caps to AC ground, 1 ohm balun halves) and ideal supplies, and judges the output current against the nominal in `benches/nominal.spice`. `run.sh DECK CORNER VSUP TEMP` fills in the placeholders and runs kitsim in `build/B` on the netlists of `make netlist`. `corners.sh` runs the quiescent, loop-gain and start-up decks at the five corners.

| deck | what it does |
| --- | --- |
| `quiescent.sp` | VDD ramps from 0 in 1 us with `en` tied high, 20 us transient, currents averaged over 18 to 20 us |
| `loopgain.sp` | Tian's method at the op-amp output (0 V probe in series plus AC current injection, two AC runs), operating point started on the powered branch with `.nodeset` |
| `startup.sp` | `en` rises at 1 us through 1 kohm with a 10 ns edge, settling time counted from 1 us to the last point outside the nominal +/- 10 % |
| `opamp_ac.sp` | op-amp alone, open loop, rail load, input trimmed so the output sits at 0.78 V |
| `codes.sp` | the four bias codes at tt |
| `mismatch.sp`, `mismatch.sh` | quiescent deck on `mos_tt_mismatch` with `.option seed=N`, run straight under ngspice because kitsim loads the plain `mos_tt` |

Note that the loop-gain operating point does not converge by Newton at most corners and falls back to a transient operating point. The deck prints the output current of that point, and it was 7.00 to 7.10 mA in every run.

## Results

| corner | Iq (mA) | error | crossover (MHz) | phase margin | gain margin | start-up (us) | vcas_d (V) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt 3.3 V 27 C | 12.033 | +0.27 % | 3.18 | 73.3 | 24.3 dB | 0.65 | 2.04 |
| ss 3.0 V 85 C | 11.923 | -0.64 % | 2.35 | 73.1 | 24.8 dB | 0.80 | 1.84 |
| ss 3.0 V -40 C | 12.010 | +0.08 % | 3.34 | 80.2 | 21.4 dB | 0.76 | 1.86 |
| ff 3.6 V 85 C | 12.123 | +1.02 % | 3.09 | 67.4 | 26.9 dB | 0.55 | 2.21 |
| ff 3.6 V -40 C | 12.146 | +1.22 % | 4.29 | 73.6 | 23.1 dB | 0.51 | 2.23 |

Loop gain at 10 kHz is about 53 dB at tt. The op-amp alone has 78 dB open-loop gain and a unity-gain frequency of 1.03 MHz with the rail load (tt). The start-up peak is 12.33 mA (+2.7 %) at tt, and with `en` low the output current is under 0.1 nA.

Over 30 mismatch seeds at tt (3.3 V, 27 C, MOS mismatch only) the output current error has a mean of -0.4 % and a standard deviation of 3.1 %, with extremes of -6.3 % and +6.5 %. The `x` to `y` offset has a standard deviation of 2.1 mV, which is 0.35 % of current through `Rx`. Most of the spread comes from `Mr` itself. The kit draws one gate-length error (3 nm) for a whole instance, whatever its `ng`, and at L 0.45 um that length error outweighs the threshold mismatch of the 13.5 um2 gate. The 20 cells of each output half average their own draws out, so `Mr` alone sets the spread. More margin needs either a larger replica at more current, or `Mr` drawn as six one-finger instances, which is what extraction of the drawn cell gives.

Simulation cost is about 2 to 3 s of CPU per deck and corner, 70 s for the 30 mismatch seeds.
