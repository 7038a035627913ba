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
50 ohm load to about 75 ohm at the drain and also blocks DC.

The driver load is a centre-tapped winding of the same kind (``driver_load``, halves of 2.33 nH,
k = 0.8, each half with its share of the Q7 loss), tuned with the output-stage gates through 5 pF
couplings. Its tap is fed straight from the decoupled VDD. The first cut used two separate 4.2 nH
loads, which gave the common mode the full driver gain (Scc21 up to +16 dB) and mu_cc down to 0.778
at ff_cold. With the coupled winding the common mode sees only L(1-k) and the winding loss. A tap
resistor adds to that common-mode load and gives gain back, so we ran the three tap values below
with the centre-tapped load as the only change to the first cut (``sparam``, schematic; mu_cc in
band is the minimum over 2 to 3 GHz).

.. list-table::
   :header-rows: 1

   * - Tap
     - Corner
     - Sdd21
     - mu_cc in band
     - mu_cc, 5 to 10 GHz
     - Scc21 in band
   * - 0 ohm
     - tt / ff_cold / ss_cold / ss_hot
     - 25.49 / 28.60 / 27.21 / 22.58 dB
     - 1.488 / 1.475 / 1.474 / 1.494
     - 1.843 / 1.704 / 1.751 / 1.920
     - -17.6 / -14.1 / -15.4 / -20.9 dB
   * - 5 ohm
     - tt / ff_cold / ss_cold / ss_hot
     - 25.48 / 28.59 / 27.19 / 22.57 dB
     - 1.476 / 1.454 / 1.454 / 1.489
     - 1.835 / 1.721 / 1.765 / 1.896
     - -15.5 / -11.4 / -12.3 / -20.0 dB
   * - 10 ohm
     - tt / ff_cold / ss_cold / ss_hot
     - 25.47 / 28.58 / 27.18 / 22.56 dB
     - 1.463 / 1.432 / 1.434 / 1.481
     - 1.831 / 1.727 / 1.772 / 1.888
     - -12.7 / -8.8 / -9.5 / -16.7 dB

Every step of tap resistance raises Scc21 in band and buys at most 0.02 of mu_cc from 5 to 10 GHz,
where the minimum sits at 5.0 to 5.6 GHz rather than at the L(1-k) resonance near 7.4 GHz. The tap
therefore has no resistor.

The input leg is a 10 pF DC block, the stability network, and a 6.8 nH series inductor into the
driver gate, which is shunted by 810 ohm (rppd, 2 um by 6 um) to a decoupled bias node. The first
cut's 200 ohm shunt cost about 3 dB of gain, which the hot corners could not spare. At 810 ohm the
gate reads about 22.5 - j104 ohm at 2.44 GHz, and the series inductor's own Q7 loss (about 15 ohm)
lifts the real part towards 50 ohm, so the two-part leg still matches once its reactance is
redone. Each RF pin has 1.5 kohm (rppd) to ground on its port side.

At low frequency the output pins see only their port paths, so both mu figures at 10 MHz are
1/|S22| of those paths: 1.063 at ss_hot with 1.5 kohm alone. A lower resistor would cost output
power at every frequency. Each output pin therefore also has 655 ohm (rppd) behind a 100 nH Q7
inductor to ground, which loads the pin at 10 MHz and looks like about 3.6 kohm in band. It costs
0.13 dB of output at tt and 0.12 dB at ss_hot, and raises the 10 MHz minimum to 1.18 (table below).
A 150 nH part halves the cost, but 100 nH is the more ordinary part.

.. list-table::
   :header-rows: 1

   * - Output path per pin
     - Corner
     - Sdd21
     - mu_dd minimum
     - mu_cc minimum
   * - 1.5 kohm only
     - tt / ss_hot
     - 28.95 / 26.02 dB
     - 1.070 / 1.063 (10 MHz)
     - 1.070 / 1.063 (10 MHz)
   * - and 100 nH with 655 ohm
     - tt / ss_hot
     - 28.82 / 25.90 dB
     - 1.192 (6.31 GHz) / 1.182 (10 MHz)
     - 1.200 / 1.182 (10 MHz)

These two runs were made before the driver current was lowered (see below), so their Sdd21 is
higher than the final figures.

Stability network
~~~~~~~~~~~~~~~~~

``stab`` is the original's 10 ohm resistor in parallel with a series 1.0 nH and 4.25 pF, resonant at
2.44 GHz, one in each input leg on the 50 ohm side of the match. The inductor carries its Q7 loss,
2 pi f0 L / 7 = 2.19 ohm, written as that expression in the cell. The first cut had 6.28 ohm there
(Q 2.4) and a 13.5 ohm rsil at tt where 10 ohm was meant, so the network was about 3.9 ohm in band
instead of 1.8. The rsil is now 3 um by 3 um (9.95 ohm at tt), with its body on ``vss``.

The ``sparam_nostab`` bench joins each network's two nodes straight through, so the same circuit
runs with and without it (``sparam`` and ``sparam_nostab``, schematic, final circuit):

.. list-table::
   :header-rows: 1

   * - Corner
     - Sdd21 with / without
     - Sdd11 with / without
     - mu_dd minimum with / without
     - mu_cc minimum with / without
   * - tt
     - 27.11 / 27.28 dB
     - -15.74 / -15.09 dB
     - 1.192 / 1.192
     - 1.200 / 1.200
   * - ss_hot
     - 24.19 / 24.38 dB
     - -14.45 / -13.60 dB
     - 1.182 / 1.182
     - 1.182 / 1.182
   * - ss_cold
     - 28.69 / 28.88 dB
     - -15.24 / -14.27 dB
     - 1.185 / 1.185
     - 1.185 / 1.185
   * - ff_hot
     - 25.47 / 25.65 dB
     - -16.54 / -16.21 dB
     - 1.198 / 1.198
     - 1.218 / 1.218
   * - ff_cold
     - 30.24 / 30.41 dB
     - -17.35 / -16.51 dB
     - 1.200 / 1.200
     - 1.220 / 1.220

On the schematic the network costs 0.17 to 0.19 dB of Sdd21, improves Sdd11 by 0.3 to 1.0 dB and
raises mu_cc from 5 to 10 GHz by 0.01 to 0.04. It does not move either minimum, which the port
paths set at 10 MHz and the differential mode near 6.5 GHz. The cascodes' reverse isolation is what
keeps mu above 1 here. The network stays, as the specification asks, and the figures
with and without it are kept for the datasheet.

Gain and PAE over the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The driver runs at a fixed current, so its gm falls with temperature, and the first cut's gain spread
from 20.2 dB at ss_hot to 26.2 dB at ff_cold. Holding gm with the bias would have spent the PAE that
ff_hot did not have. The hot gain came passively instead: the 810 ohm gate shunt, and the output
stage's idle current raised from 3.5 to 6 mA a side from its AM-AM sweep. That gain then allowed
the driver current to be lowered from 4.5 to about 3.0 mA a side (8 units of the bias cell's driver
reference, 50 uA, mirrored 1:60), which raised PAE at ff_hot from 15.2 % to 17.3 %. With 7 units
PAE at ff_hot was 17.6 % but Sdd21 at ss_hot fell to 23.58 dB, so we kept 8 units, which leaves
1.2 dB over the 23 dB aim for extraction.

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
