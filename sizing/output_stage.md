# Output stage sizing

Each half of `output_stage` is a cascode of 20 lower and 20 cascode sg13_hv_nmos cells (30 um, 6 fingers,
L 0.45 um), with the cascode gates tied to VDD through 5 kohm. Two block decks set its swing budget and
its quiescent current. Both run on the schematic netlist `build/xschem/output_stage.spice` with the Q7
networks from `spice/networks.spice`. Each deck recognizes the slow card by its oxide thickness parameter
and then runs at 85 C and 3.0 V (ss MOS with wcs resistors and capacitors). At tt it runs at 27 C and
3.3 V:

```
scripts/kitsim tt sizing/knee.sp build/sizing/knee.tt
scripts/kitsim ss sizing/amam.sp build/sizing/amam.ss
```

The decks include the netlists by paths relative to the run folder, so the folder must sit three levels
below the project, as it does for `make sizing` (tt only) and for the kitsim default.

## Knee at 43 mA

`knee.sp` drives one half of the stage with the other half off. It finds the gate voltage that gives
43 mA with the drain at the supply and then sweeps the drain from the supply down to 0 V. The knee is the
drain voltage where the current has fallen 10 % (or 5 %) below its value at the supply. The deck adds the
DC drop of one balun half-winding (`balun_rw`, 8.28 ohm) at 43 mA.

| Figure | tt, 27 C, vcas 3.3 V | ss, 85 C, vcas 3.0 V |
|---|---|---|
| Gate voltage for 43 mA | 1.304 V | 1.468 V |
| Knee, current 10 % down | 0.825 V | 0.823 V |
| Knee, current 5 % down | 1.241 V | 1.101 V |
| Balun DC drop at 43 mA | 0.356 V | 0.356 V |
| Knee (10 %) and DC drop | 1.18 V | 1.18 V |
| Knee (5 %) and DC drop | 1.60 V | 1.46 V |

Every figure in the table is from `knee.sp` on the schematic at the corner of its column.

The 10 % knee alone nearly uses the 0.85 V that the swing budget allowed for knee and DC drop together.
The 5 % point is much higher because the current falls gradually. The cascode node sits at 1.72 V with the
drain at 3.3 V (tt), so once the cascode enters triode below about 2 V, the current follows the lower
device's output conductance. Note that the winding carries the average current, not the peak. At 14 dBm
the stage draws 16.3 to 16.4 mA per side at 6.5 mA quiescent (`amam.sp`, tt and ss), which gives a drop
of 0.14 V and a knee plus drop of 0.96 V. With 1.53 V of drain swing needed for 14 dBm, 14 dBm then sits
3.7 dB below the clip point at tt and 2.5 dB below it at ss and 3.0 V. These margins are 2.8 and 1.5 dB if
the drop is taken at 43 mA. The budget assumed 4.1 and 2.9 dB.

## AM-AM and quiescent current

`amam.sp` drives both gates of `output_stage` in anti-phase at 2.44 GHz from ideal voltage sources on a
common DC bias. The cascode gates are at VDD, the centre-tapped `balun` is fed from VDD, and each drain
reaches 50 ohm through its `output_leg`. The gate bias for each quiescent current comes from a DC sweep
on this load. Every gate amplitude (nine levels, 20 mV to 1.4 V peak on each gate) is its own 15-cycle
transient after `reset`. The fundamental of the differential output is taken over the last 5 cycles, where
the output has settled to within 0.002 dB. The gain is output power over the square of the gate amplitude,
and the gain change is taken against the 20 mV level, so a positive change is expansion. Gain change and
stage supply current at 14 dBm are interpolated between the two levels around 14 dBm. The deck fails if
any level does not start from its quiescent current or if the levels do not bracket 14 dBm.

| Quiescent per side | Gate bias tt / ss | Gain change at 14 dBm, tt | ss | 1 dB compression, tt | ss | Stage supply at 14 dBm, tt | ss |
|---|---|---|---|---|---|---|---|
| 2 mA | 0.719 / 0.777 V | +4.05 dB | +4.04 dB | above 19.2 dBm | above 17.7 dBm | 30.9 mA | 31.0 mA |
| 3 mA | 0.757 / 0.822 V | +2.34 dB | +2.26 dB | above 19.3 dBm | above 17.9 dBm | 31.1 mA | 31.5 mA |
| 3.5 mA | 0.773 / 0.841 V | +1.76 dB | +1.67 dB | above 19.4 dBm | above 17.9 dBm | 31.4 mA | 31.7 mA |
| 5 mA | 0.815 / 0.889 V | +0.64 dB | +0.52 dB | 19.1 dBm | 17.6 dBm | 31.9 mA | 32.2 mA |
| 6 mA | 0.838 / 0.917 V | +0.19 dB | +0.07 dB | 18.8 dBm | 17.3 dBm | 32.4 mA | 32.5 mA |
| 6.5 mA | 0.850 / 0.930 V | +0.02 dB | -0.10 dB | 18.7 dBm | 17.2 dBm | 32.7 mA | 32.8 mA |
| 7 mA | 0.860 / 0.943 V | -0.12 dB | -0.25 dB | 18.5 dBm | 16.8 dBm | 33.0 mA | 33.1 mA |

Every figure in the table is from `amam.sp` on the schematic, tt at 27 C and 3.3 V, ss at 85 C and
3.0 V. The stage supply current is both halves from VDD. Where the gain never fell 1 dB below small signal,
the table gives the output at the top level (1.4 V), where the gain still stood 3.1 dB (2 mA), 0.85 dB
(3 mA) and 0.04 dB (3.5 mA) above it at both corners.

The sweep points to 6 to 6.5 mA per side, and the circuit now runs 6 mA. 6.5 mA gives the smallest gain change at 14 dBm at both corners (+0.02 dB at tt,
-0.10 dB at ss), well inside the 0.4 dB that the compression budget gives the output stage, while 3.5 mA
expands by 1.7 to 1.8 dB. 6 mA is nearly as flat (+0.19 and +0.07 dB) for 1 mA less. The small-signal
gain also rises by 3.2 dB at both corners from 3.5 to 6.5 mA (output at the 20 mV level), which helps the
hot corners.

The cost of 6.5 mA is mostly idle current. The stage's quiescent current goes from 7 to 13 mA, about 20 mW more at
3.3 V. At 14 dBm the stage draws only 1.3 mA more at tt and 1.1 mA more at ss than at 3.5 mA, because class
AB takes most of its current from the drive. Three things follow from it:

- The replica loop must deliver 13 mA at code 10, so `i_rep` becomes about 0.33 mA. The codes reach only
  8.78 mA today (code 11).
- PAE at ff_hot had about 1.3 mA of room at 14 dBm. The extra 1.1 to 1.3 mA, plus 0.15 mA more `i_rep`,
  takes all of it. ff was not run here.
- The first cut's power bench on the whole amplifier expanded by 0.84 dB at tt and 0.71 dB at ss_hot with
  3.5 mA per side, against 1.76 and 1.67 dB for the stage alone here. So the driver and the gate network
  took off about 0.9 dB, and with a flat output stage the whole amplifier could land near -0.9 dB at 14 dBm,
  close to the 1 dB row. The 3.2 dB of extra output-stage gain lowers the driver's swing and its share, so
  the power bench on the whole amplifier must choose between 5 and 6.5 mA.

Not run here: the ff and cold corners, mismatch, and the real gate network (coupling capacitors, R_g and
the driver's source impedance).

## CPU time

One ngspice thread on this machine, CPU time from `rusage` inside each deck. The machine was shared with
other runs, and two runs of the same deck at tt differed by a quarter.

| Deck | tt | ss |
|---|---|---|
| `knee.sp` | 3.1 to 5.1 s | 3.0 s |
| `amam.sp` (7 currents, 9 levels) | 122 to 156 s | 119 s |

`make sizing` (`gm_id.sp`, `knee.sp` and `amam.sp` at tt) took 125 s and 161 s of CPU in two runs.
