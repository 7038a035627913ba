# Bias loop sizing

The output-stage quiescent current is set by a replica loop. `replica` holds `Mr`, one output half divided by 20 (30 um, 5 um fingers, L 0.45 um), and a copy of the cascode stack (`Mrc2` over `Mr2`) whose middle node `y` sits at the output stage's cascode-node voltage. The bias block pushes `i_rep` into `x`, and the op-amp moves the gate rail until `x` equals `y`. Then `Mr` sees the same drain voltage as the output devices and each output half carries 20 x `i_rep`. The op-amp drives the rail directly, and the two output gates hang off it through their own 10 kohm resistors.

At the top level the op-amp connects as `inp` = `x` and `inn` = `y`. A rising rail pulls `x` down through `Mr`, so this polarity gives negative feedback. `Rx` (2 kohm, `x` to `y`) sets the replica gain near 6 and carries no current at balance. While `en` is high a 100 kohm sink from `y` draws about 20 uA, which puts 40 to 60 mV between `x` and `y` when the rail is at VSS. The op-amp then drives the rail up from the dead state. At balance the sink only moves `y` by a few millivolts.

## Blocks

| cell | content | current at 3.3 V, tt |
| --- | --- | --- |
| bias | cascoded NMOS mirror from `iref` (self-biased, 0.4 V on `Rn`), cascoded PMOS mirror with 6.25 uA units (2u x 2u), `vcas_d` divider on rhigh | 346 uA, of which `i_rep` 175, `i_tail` 25, `vbias_d` 75, NMOS leg 50, divider 21 |
| opamp | NMOS pair 40u/1u with 20 kohm source resistors on one 25 uA tail, PMOS mirror load, PMOS common-source second stage at 100 uA, Cc 5 pF with Rz 3 kohm | 125 uA from VDD (the 25 uA of `i_tail` is counted in bias) |
| replica | `Mr`, `Mr2`, `Mrc2` at 30 um, `Rx`, start-up sink | 197 uA from VDD (stack 175 uA plus sink 22 uA), `Mr` takes `i_rep` |

The `iref` reference adds 50 uA, so the loop and bias cost 0.72 mA in total (2.4 mW at 3.3 V).

The op-amp uses one tail with a resistor in each source rather than split tails with a resistor between them. A split tail turns its own mismatch into an input offset through the degeneration resistor, and that doubled the spread of the output current in the mismatch runs. The PMOS load is 8u/2u. A longer load lowers its offset share further but drops `d1` so low that the input pair sits in deep triode during start-up (inputs near VDD), and start-up at ss took 14 us with a 4u/4u load.

The codes work as planned: `i_rep` is 87.5, 131.3, 175.1 and 218.8 uA for ib1:ib0 = 00, 01, 10, 11 at tt, giving 3.52, 5.28, 7.03 and 8.78 mA output current (`codes.sp`).

With `en` low the supply current is 50 uA (the bench reference shunted to VSS by `Msr`), the output current is below 1 nA, and the rail, `vbias_d` and `vcas_d` sit within 4 uV of VSS at every corner.

## Testbenches

Each deck holds a stand-in of the output stage (`stage.inc`: two 600 um halves with 600 um cascodes, R_g 10 kohm, 5 pF coupling caps to AC ground, 1 ohm balun halves) and ideal supplies. `run.sh DECK CORNER VSUP TEMP` fills in the placeholders and runs kitsim in `build/B`. `corners.sh` runs the quiescent, loop-gain and start-up decks at the five corners.

| deck | what it does |
| --- | --- |
| `quiescent.sp` | VDD ramps from 0 in 1 us with `en` tied high, 20 us transient, currents averaged over 18 to 20 us |
| `loopgain.sp` | Tian's method at the op-amp output (0 V probe in series plus AC current injection, two AC runs), operating point started on the powered branch with `.nodeset` |
| `startup.sp` | `en` rises at 1 us through 1 kohm with a 10 ns edge, settling time counted from 1 us to the last point outside 7 mA +/- 10 % |
| `opamp_ac.sp` | op-amp alone, open loop, rail load, input trimmed so the output sits at 0.78 V |
| `codes.sp` | the four bias codes at tt |
| `mismatch.sp`, `mismatch.sh` | quiescent deck on `mos_tt_mismatch` with `.option seed=N`, run straight under ngspice because kitsim loads the plain `mos_tt` |

Note that the loop-gain operating point does not converge by Newton at most corners and falls back to a transient operating point. The deck prints the output current of that point, and it was 7.00 to 7.10 mA in every run.

## Results

| corner | Iq (mA) | error | crossover (MHz) | phase margin | gain margin | start-up (us) | vcas_d (V) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt 3.3 V 27 C | 7.029 | +0.42 % | 2.55 | 77.1 | 25.0 dB | 3.7 | 2.04 |
| ss 3.0 V 85 C | 7.002 | +0.03 % | 1.95 | 76.7 | 25.9 dB | 5.6 | 1.84 |
| ss 3.0 V -40 C | 7.012 | +0.17 % | 2.68 | 82.6 | 22.1 dB | 5.6 | 1.86 |
| ff 3.6 V 85 C | 7.088 | +1.25 % | 2.49 | 72.6 | 27.6 dB | 2.6 | 2.21 |
| ff 3.6 V -40 C | 7.096 | +1.37 % | 3.44 | 77.8 | 23.7 dB | 2.6 | 2.23 |

Loop gain at 10 kHz is about 50 dB. The op-amp alone has 77 dB open-loop gain and a unity-gain frequency of 0.89 to 1.2 MHz with the rail load (tt, ss -40 C, ff 85 C).

Over 30 mismatch seeds at tt (3.3 V, 27 C) the output current error has a mean of +2.0 % and a standard deviation of 3.3 %, with extremes of -3.7 % and +8.8 %. The `x` to `y` offset has a standard deviation of 3.0 mV, which is 0.9 % of current through `Rx` and far below the 40 mV start-up margin. Most of the spread comes from `Mr` itself (13.5 um2 of gate at moderate inversion). More margin needs a larger replica, because `Mr` must keep the output device's finger and length.

Simulation cost is about 2 to 5 s of CPU per deck and corner, 65 s for the 30 mismatch seeds.
