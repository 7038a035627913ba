Design notes
============

Sizing from the kit
-------------------

The figures below come from ``sizing/gm_id.sp`` (a DC sweep of the hv NMOS at Vds 1.2 V), run with
``scripts/kitsim`` at tt 27 C and at ss 85 C.

.. list-table::
   :header-rows: 1

   * - Device and bias
     - tt, 27 C
     - ss, 85 C
   * - Driver, 300 um, 4.5 mA: Vgs, gm, gm/Id
     - 0.919 V, 27.7 mS, 6.2 /V
     - 1.001 V, 23.7 mS, 5.3 /V
   * - Output device, 600 um, 3.5 mA: Vgs, gm, gm/Id
     - 0.795 V, 32.8 mS, 9.4 /V
     - 0.855 V, 28.1 mS, 8.0 /V
   * - Output device, 600 um, 43 mA peak: Vgs, gm
     - 1.320 V, 107 mS
     - 1.473 V, 91 mS

The hv devices give about 6 /V at the driver's current density, so the driver gets its gain from a
high-Q tank rather than from gm.

The knee of one output half at 43 mA is 0.825 V at tt and 0.823 V at ss, 85 C, where the current has
fallen 10 % (``sizing/knee.sp``, schematic). With the balun half-winding's DC drop the knee is 1.18 V at
43 mA or 0.96 V at the 16 mA average that a side draws at 14 dBm, against the 0.85 V of the budget.
14 dBm then sits 3.7 dB below the clip point at tt and 2.5 dB below it at ss, 3.0 V.

The AM-AM sweep of the output stage on its real balun and load (``sizing/amam.sp``, tt 27 C and ss
85 C, gates driven from a stiff source) shows that the first cut's 3.5 mA per side expands by 1.76 dB
at tt and 1.67 dB at ss at 14 dBm. The stage alone is flattest at 6.5 mA per side (+0.02 and
-0.10 dB), at a cost of 6 mA more idle current and about 1.2 mA more at 14 dBm. The circuit still runs
3.5 mA per side, and the choice between 5 and 6.5 mA is left to power runs on the whole amplifier,
because the driver and the gate network take off part of the expansion. The figures and the CPU time
of both decks are in ``sizing/output_stage.md``.

The kit's hv NMOS breakdown (process specification, HV NMOS section) is BVDSS 5.3 V minimum and
6.1 V typical, with 12 V for the n+ to p-well junction; the peak drain-to-body voltage of the
cascode is to be compared with these once the power bench runs on the circuit.

Every transistor of the RF path is an array of 30 um cells with 6 fingers. The kit's card adds its
gate resistance offset once per instance, so one wide instance would carry about 36 ohm of gate
resistance (see the failure notes).

Networks
--------

All values are in ``spice/networks.spice`` and ``spice/enkamp.spice``. Each half of the output
winding is 2.1 nH with k = 0.8, carrying R = 2 pi f0 L (1+k) / 7 so that the complete winding has a
differential Q of 7. The drains then see 3.8 nH per side in the differential mode and 0.42 nH
(13 ohm at 4.88 GHz) in the common mode. The L-match is a series 1.84 pF per leg, which steps the
50 ohm load to about 75 ohm at the drain and also blocks DC. The driver loads are 4.2 nH, tuned
with the output-stage gates through 5 pF couplings. The input leg is a 5 pF DC block, the stability
network, and a 5.7 nH series inductor into a gate shunted by 200 ohm to a decoupled bias node. Each
RF pin has 1.5 kohm (rppd) to ground on its port side.

Power sweep
-----------

The power bench drives the amplifier at seven levels (-30 dBm available for small signal, five
levels from -14.75 to -5.75 dBm in 2.25 dB steps around 14 dBm out, and 0 dBm near saturation). Each
level starts from the same verified bias (``reset``, then the level's ``alter``, then ``tran``), and
the post script checks every level's starting output-stage current against the nominal 7.0 mA. The
figures come from ``signoff sim signoff/enkamp.toml power --corner C``, schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Small-signal gain
     - Gain change at 14 dBm
     - PAE at 14 dBm
     - Supply current at 14 dBm
     - Top output
   * - tt
     - 23.40 dB
     - +0.84 dB
     - 17.3 %
     - 43.9 mA
     - 19.7 dBm
   * - ss_hot
     - 20.46 dB
     - +0.71 dB
     - 18.9 %
     - 43.9 mA
     - 18.0 dBm
   * - ss_cold
     - 25.39 dB
     - +1.00 dB
     - 19.3 %
     - 43.3 mA
     - 19.5 dBm
   * - ff_hot
     - 21.38 dB
     - +0.69 dB
     - 15.6 %
     - 44.5 mA
     - 19.7 dBm
   * - ff_cold
     - 26.57 dB
     - +0.73 dB
     - 15.7 %
     - 44.4 mA
     - 21.1 dBm

The gain rises towards 14 dBm at every corner, because the output stage at 3.5 mA per side expands
(see the AM-AM sweep above), so ``compression_db`` is negative and the bench lists it in
``as_printed``. The top output is the output at the 0 dBm level, not an extrapolated saturation
power.

Each level runs 20 cycles and the figures are read over cycles 12 to 20, where the tanks have
settled. That costs 61 s of CPU at tt against 230 s for the first draft's ten levels of 40 cycles.
It measures a burst, not a continuous wave. The drive pulls down the DC bias of the output gates
(R_g of 10 kohm with the 5 pF coupling capacitor) and of the cascode gate, which recovers over about
600 cycles. Runs of 600 cycles on the two levels beside 14 dBm gave 0.5 dB more expansion, 0.1 points
less PAE and 0.3 to 0.4 mA more supply current at 14 dBm (tt and ff_hot, schematic). This stands in
``signoff/pending`` until the bias network is faster or the bench reads a continuous wave.

Device stress at 3.6 V, from the same runs: at 14 dBm the largest drain-to-body peak of an output
device is 4.82 V and the largest gate-drain peak 2.85 V (ff_hot). At the 0 dBm drive level they reach
5.89 V and 3.69 V at ff_hot and 6.37 V and 3.99 V at ff_cold, beyond the kit's 5.3 V minimum BVDSS and
3.3 V gate rating. The drains' common-mode 2f0 amplitude is 0.10 to 0.12 V at every corner run.

Current ledger
--------------

At 3.3 V and tt with no drive, the quiescent bench gives 55.5 mW from the bench supply
(``quiescent``, schematic, tt). The bias-loop blocks draw 0.72 mA of that (bias 0.35 mA, op-amp
0.13 mA, replica 0.20 mA, reference 0.05 mA), from the block decks in ``sizing/loop`` at tt.

At 3.6 V and 14 dBm the power bench at ff_hot gives 44.5 mA and 160.1 mW from the supply, against
the 46.4 mA that 15 % PAE allows. That leaves 1.9 mA, or 1.5 mA once the continuous-wave offset
above is taken. Of the 44.5 mA the driver takes about 9 mA and the bias loop 0.7 mA at their idle
values, which leaves about 35 mA for the output stage by difference.

Against the plan at tt
---------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Plan
     - Schematic, tt
     - Cause of the difference
   * - Differential S21
     - about 30 dB
     - 23.1 dB (sparam)
     - The driver reaches only about 6 /V gm/Id at its current, and the 200 ohm gate shunt that
       sets the input match costs about 3 dB.
   * - PAE at 14 dBm
     - 19.8 %
     - 17.3 % (power)
     - The whole amplifier draws 43.9 mA at 14 dBm against 37.8 mA in the plan, and the knee with
       the balun's DC drop is 0.96 V rather than 0.85 V.
   * - Quiescent power
     - 56 mW
     - 55.5 mW (quiescent)
     - met
   * - Replica loop phase margin
     - 60 deg
     - 77.2 deg (loop)
     - met

Replica loop and start-up
-------------------------

The loop bench breaks the gate rail between the op-amp output and the output-stage gates with
Tian's probe and runs two AC sweeps from 1 Hz to 10 GHz. The startup bench raises ``en`` at 1 us
through 1 kohm with a 10 ns edge and times the output-stage current until it stays within 10 % of
its nominal 7.0 mA. Figures from ``signoff sim signoff/enkamp.toml loop|startup --corner C``,
schematic; the start-up spread is over 10 fixed-seed mismatch samples.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin
     - Gain margin
     - Start-up, nominal
     - Start-up, worst of 10 samples
   * - tt
     - 77.2 deg
     - 25.1 dB
     - 3.69 us
     - not run
   * - ss_hot
     - 76.8 deg
     - 26.0 dB
     - 5.57 us
     - 6.24 us
   * - ss_cold
     - 82.8 deg
     - 22.2 dB
     - 5.61 us
     - 6.46 us
   * - ff_hot
     - 72.7 deg
     - 27.7 dB
     - 2.57 us
     - 2.77 us
   * - ff_cold
     - 78.0 deg
     - 23.8 dB
     - 2.56 us
     - 2.80 us

Most of the start-up time is dead time. At ff_cold the output-stage current is still zero 2 us
after the enable edge and then reaches its final value within about 1 us (startup bench, ff_cold,
schematic). The node that sets the dead time has not been traced yet.

Bench CPU time
--------------

Measured with ``signoff sim`` at tt on this machine, one ngspice thread a run, schematic.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU a run
   * - tone
     - 42 s
   * - sparam
     - 9 s
   * - quiescent
     - 11 s (the 30 mismatch samples run in parallel)
   * - loop
     - 9 s
   * - startup
     - 11 s
   * - power
     - 61 s (65 to 72 s at ff_hot and ss_hot)
