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
85 C, gates driven from a stiff source) showed that the first cut's 3.5 mA per side expands by 1.76 dB
at tt and 1.67 dB at ss at 14 dBm. The stage alone is flattest at 6 to 6.5 mA per side (+0.19 and
+0.07 dB at 6 mA). The circuit now idles at 6 mA per side (12 mA in all, ``i_rep`` 300 uA at code
10). The whole amplifier then changes its gain by -0.4 to -0.1 dB at 14 dBm at the five corners
(power bench below). The figures and the CPU time of both decks are in ``sizing/output_stage.md``.

The kit's hv NMOS breakdown (process specification, HV NMOS section) is BVDSS 5.3 V minimum and
6.1 V typical, with 12 V for the n+ to p-well junction. The power bench prints the peak
drain-to-body voltage of the cascode for comparison with these.

Every transistor of the RF path is an array of 30 um cells with 6 fingers. The kit's card adds its
gate resistance offset once per instance, so one wide instance would carry about 36 ohm of gate
resistance (see the failure notes).

Networks
--------

All values are in ``spice/networks.spice`` and ``spice/enkamp.spice``. Each half of the output
winding is 2.1 nH with k = 0.8, carrying R = 2 pi f0 L (1+k) / 7 so that the complete winding has a
differential Q of 7. The drains then see 3.8 nH per side in the differential mode and 0.42 nH
(13 ohm at 4.88 GHz) in the common mode. The legs, traps and pins that follow the winding are
described under `Output network and pins`_ below.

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
redone. Each input pin has 1.5 kohm (rppd) to ground on its port side.

Output network and pins
~~~~~~~~~~~~~~~~~~~~~~~

The signed-off output network was high-pass (the balun's shunt inductance, then a series 1.84 pF per
leg), so only the drain tank filtered. On a settled continuous wave at 14 dBm it gave -27.1 dBc of
differential H3 and -19.7 dBc of common-mode 2f0 in the two 50 ohm legs (``power_cw``, ff_hot,
extracted core). The class-AB second harmonic is common-mode, and a fifth of it reached the load.
We now want H2 and H3 at most -40 dBc and the common mode at most -30 dBc at every corner, with the
filter costing at most 0.5 dB at f0.

The network that does this keeps the balun (2.1 nH halves, k = 0.8) and makes each leg low-pass.
Each leg's series element is a parallel LC resonant at 2f0, which looks like about 1.6 nH at f0 and
blocks both the differential and the common-mode 2f0. At 3f0 the blocker turns capacitive, so each
drain gets a series trap at 3f0. A common-mode trap across the drains takes the rest of the 2f0
common mode: a MIM capacitor from each drain to a shared node, and one inductor from that node to
vss, resonant at 2f0 with both capacitors. The differential signal holds the shared node at ground,
so it burns nothing in that inductor. The low-pass legs no longer give the drains the capacitance
that the old series capacitors did, and the four trap capacitors take its place, so the balun
needs no change.

.. list-table::
   :header-rows: 1

   * - Part, each
     - Value
     - Where
     - Q assumed
   * - 2f0 blocker, in series in each leg
     - 1.22 nH with 0.873 pF and 5 ohm (rsil, 6 um by 3 um) in series with the capacitor
     - die
     - 7 at f0 (inductor), kit MIM
   * - DC block, in each leg after the blocker
     - 8 pF (73 um square)
     - die
     - kit MIM
   * - 3f0 trap, each drain to vss
     - 0.645 nH in series with 0.728 pF
     - die
     - 7 at f0, kit MIM
   * - Common-mode 2f0 trap
     - 0.55 pF from each drain to a shared node, 0.963 nH from it to vss
     - die
     - 7 at f0, kit MIM
   * - Shunt spiral, each output pin to vss
     - 10 nH, 5 ohm DC, 50 fF of its own capacitance
     - die
     - 7 at f0
   * - ESD diode, each output pin to vdd
     - ``diodevdd_2kv``
     - die, at the pad
     - kit model
   * - Pad, each output pin
     - 100 fF to the substrate
     - die
     - lossless
   * - Bond wire, each output pin
     - 1 nH and 0.1 ohm
     - package
     - as given

Every inductor is the project's fixed-R Q7 model (R = 2 pi f0 L / 7), so its Q rises above f0.
Every capacitor is a kit MIM (``cap_cmim``, 55 mohm in series), never a Q7 capacitor. A Q7
capacitor in a trap would have 15 ohm at 3f0 and 8.8 ohm at 2f0, which costs 9 % and 24 % of the
output at f0. The traps hang from the drains, so they must sit on the die, beside the core, like
the decoupling capacitors. The kit MIM is about 10 % high at the ss corners and 10 % low at the ff
corners, while the inductors don't move, so every notch and the drain tuning shift there. We
sized the traps so that the drains see the signed-off load at f0 (7.87 - j4.13 mS differential)
with the MIMs at their typical value, on a passive model of the network, and then raised the four
trap capacitors by 10 % with their inductors lowered to keep each resonance. That raised Sdd21 at
ff_hot from 25.46 to 25.64 dB and lowered it at ss_hot from 24.57 to 24.46 dB (``sparam``), where
the gain has room.

Above 2f0 the blocker's capacitor carries the leg's current, and without a resistor the path from
the output port to the drains had almost no loss there: mu_cc fell to 1.05 at 10 GHz (see the
failure notes). 5 ohm in series with that capacitor damps the legs above 2f0 and costs 0.05 dB in
band, while the blocker still keeps the 2f0 common mode about 20 dB down.

**Pins.** ``rfout_p`` and ``rfout_n`` face pads to the package and board. ``rfin_p`` and
``rfin_n`` face the transceiver's on-chip upconverter and get no pad, and ``vdd`` and ``vss`` reach
their pads through the bond wires of the test fixture. Each output pin sits at 0 V DC into the
DC-grounded 50 ohm load, and swings about 1.1 V peak at 14 dBm and 2.2 V at the top drive (2.17 V
at the 0 dBm level, ``power``, tt). A diode to vss would clip that swing, so each pin gets the kit's
``diodevdd_2kv`` to vdd and a 10 nH on-die spiral to vss, which is the discharge path to vss. The
diode to vdd conducts only when the pin rises a diode drop above vdd, about 3.6 V even at 3.0 V,
while the top swing peaks near 2.3 V at the pin. A 2 kV HBM pulse (1.33 A peak, 10 ns rise) pulls
the pad about 8 V below vss through the spiral's 5 ohm and 10 nH, within the diode's 11.8 V
breakdown.

The spiral also replaces the signed-off 1.5 kohm and the 100 nH Q7 choke with 655 ohm that loaded
each pin at low frequency. A 100 nH part resonates far below the band, so it could not be built as
modelled. At 10 MHz the output port looks into the pin's shunt path alone, so both mu figures are
``1/|S22|`` of that path there. A spiral's winding resistance sets that figure, so we model it with
an explicit 5 ohm for about 6 turns of 8 um TopMetal2 (11 mohm per square) 250 um across, a
parallel resistor that gives Q 7 at f0, and 50 fF for a self-resonance near 7 GHz. The fixed-R Q7
model alone would give it 22 ohm at DC and an optimistic mu. With 5 ohm, both mu figures at 10 MHz
are 1.227 at every corner. At f0 the spiral is a 153 ohm shunt reactance that the blocker's
inductance absorbs, and its Q7 loss takes about 4.7 % of the output, less than the 1.5 kohm and
the choke took together (about 6 %).

**Pads and bond wires.** The kit's ``bondpad`` model has no capacitance, so we estimate it. An
80 um pad on TopMetal2 and TopMetal1, with the lower metals cleared under it, is about 30 fF to the
substrate (parallel plate over about 9 um of oxide, with its fringe). We take 100 fF a pad, which
also covers the route from the pad to the pin. With 200 fF a pad, Sdd21 falls by 0.06 to 0.12 dB
and both mu minima stay at 1.15 or more (``sparam`` at tt, ss_hot and ff_cold). Each bond wire is 1 nH with 0.1 ohm, like the
supply wires. ``benches/output_pads.spice`` holds both, between the IP's pins (``pad_p``,
``pad_n``) and the board nodes ``rfout_p`` and ``rfout_n``, where the ports and loads sit. Every
bench with the output load includes it (``tone``, ``sparam``, ``sparam_nostab``, ``quiescent``,
``startup``, ``loop``, the power benches through ``power_drive.spice``, ``model_blocks.spice`` and
``core_output``). The bond wire is part of the match: it supplies about 15 ohm of the series
reactance at f0 that the blocker would otherwise need.

We ran the options below, one change at a time, on the extracted core (driver, output stage and
replica from ``build/pex``, the other cells from their schematics). Sdd21 and the mu minima come
from ``signoff sim signoff/enkamp.toml sparam --corner tt``. The harmonics, PAE and gain change come
from ``signoff sim signoff/enkamp.toml power_cw --corner ff_hot``, at the bench's own levels, read
over the last 8 cycles of ``v(rfout_p)`` and ``v(rfout_n)`` of the two 300-cycle levels and
interpolated in dB at 14 dBm. H2 and H3 are differential, against the differential fundamental.
CM is the 2f0 common-mode power in the two 50 ohm legs against the differential fundamental in the
100 ohm load. Every option from the second row on has the pads, bond wires, ESD diodes and shunt
spirals in place.

.. list-table::
   :header-rows: 1

   * - Option
     - Sdd21, tt
     - mu_dd, mu_cc minimum, tt
     - H2, H3, CM at ff_hot
     - PAE, ff_hot
     - Gain change at 14 dBm, ff_hot
   * - signed-off network, no pads
     - 27.44 dB
     - 1.118, 1.200
     - -97.1, -27.1, -19.7 dBc
     - 17.26 %
     - -0.37 dB
   * - blockers, 3f0 and common-mode drain traps, no damping
     - 27.43 dB
     - 1.108, 1.052 (10 GHz)
     - not run
     -
     -
   * - the same, common-mode trap inductor left out
     - 27.43 dB
     - 1.108, 1.061
     - not run
     -
     -
   * - the same, 0.2 pF with 50 ohm from each pin to vss
     - 27.21 dB
     - 1.108, 1.051
     - not run
     -
     -
   * - 5 ohm with each blocker capacitor, traps at the exact tuning
     - 27.38 dB
     - 1.227, 1.178
     - -98.9, -50.3, -37.0 dBc
     - 16.55 %
     - -0.42 dB
   * - traps 10 % larger (the design)
     - 27.44 dB
     - 1.227, 1.173
     - -98.9, -54.4, -38.7 dBc
     - 16.72 %
     - -0.26 dB
   * - the design without the common-mode trap, legs and 3f0 traps retuned
     - 27.37 dB
     - 1.178, 1.163
     - -99.4, -55.5, -29.0 dBc
     - 16.67 %
     - +0.08 dB

Without the common-mode trap the blockers alone leave the common mode at -29.0 dBc at ff_hot, and
the drains' common-mode 2f0 swing at 14 dBm is 0.19 V instead of 0.063 V. With both, the common
mode stays near -38 dBc even at the MIM corners.

The design at every corner, extracted core. The continuous-wave figures come from
``signoff sim signoff/enkamp.toml power_cw --corner CORNER``, the others from the ``sparam`` and
``power`` benches at the same corner. The ``power_cw`` levels bracket 14 dBm at ff_hot only, so at
the other corners we moved the bench's two upper levels for the run (available power, in dBm: tt
-15.4 and -12.5, ss_hot -11.6 and -8.7, ss_cold -17.0 and -14.1, ff_cold -18.3 and -15.4).

.. list-table::
   :header-rows: 1

   * - Corner
     - H2, H3, CM at 14 dBm
     - PAE, continuous wave
     - Gain change, continuous wave
     - Sdd21, Sdd11
     - mu_dd, mu_cc minimum
     - Top output (``power``)
   * - tt
     - -97.4, -61.9, -44.4 dBc
     - 18.76 %
     - -0.13 dB
     - 27.44, -15.64 dB
     - 1.227, 1.173
     - 19.70 dBm
   * - ss_hot
     - -96.6, -53.4, -38.2 dBc
     - 20.33 %
     - +0.28 dB
     - 24.46, -14.65 dB
     - 1.227, 1.202
     - 18.06 dBm
   * - ss_cold
     - -97.1, -60.5, -39.0 dBc
     - 20.89 %
     - +0.09 dB
     - 29.00, -15.13 dB
     - 1.227, 1.151
     - 19.11 dBm
   * - ff_hot
     - -98.9, -54.4, -38.7 dBc
     - 16.72 %
     - -0.26 dB
     - 25.64, -16.43 dB
     - 1.227, 1.192
     - 20.20 dBm
   * - ff_cold
     - -100.1, -50.4, -39.7 dBc
     - 17.02 %
     - -0.28 dB
     - 30.41, -16.76 dB
     - 1.227, 1.143
     - 21.12 dBm

Every harmonic figure has at least 8 dB to its row. No row judges the higher orders: in the final
``signoff run`` at tt the common mode at 4f0 reads -36.9 dBc in the legs, which the 2f0 blocker
does not stop, and the differential fifth harmonic -44.1 dBc (the datasheet's spectrum). H3 is least at the MIM corners (ff_cold,
ss_hot), where the 3f0 notch moves by about 5 %. It rises with drive, and at the upper level
(15.1 to 15.6 dBm) it is -44.9 dBc at worst (ss_hot). mu_dd is least at 10 MHz at every corner,
set by the shunt spirals, and mu_cc at 10 GHz. On the same runs the burst ``power`` bench gives
PAE 16.9 % to 21.1 % and a gain change of -0.12 to +0.41 dB, ``tone`` 25.0 to 31.0 dB, and at tt
``quiescent`` 63.2 mW, ``startup`` 0.66 us and ``loop`` 73.6 deg of phase margin with 24.1 dB of
gain margin.

**Cost at f0.** At ff_hot and the same drive, the network with the filter, the shunt spirals, the
ESD diodes, the pads and the bond wires gives 0.22 dB less small-signal gain than the signed-off
network with neither pads nor wires (26.01 against 26.23 dB), 0.33 dB less output at the
-13.5 dBm level (12.90 against 13.23 dBm) and 0.24 dB less at the -10.5 dBm level (15.57 against
15.81 dBm), all from ``power_cw``. That is inside the 0.5 dB allowed, with the pads counted
against the filter. PAE at 14 dBm falls from 17.26 % to 16.72 %, because the supply current there
rises from 40.3 to 41.6 mA. The top output at ss_hot falls from 18.4 to 18.06 dBm (``power``).

**Effect on the model.** The model agrees with the whole amplifier within 0.04 dB at tt, ss_hot and
ff_cold (``signoff sim signoff/enkamp.toml model``, extracted core), but its two-tone IM3 at ss_hot
is now -28.4 dBc, against -31.1 dBc with the signed-off network, which misses the -30 dBc stretch
row. At ss_hot, where the MIMs are 10 % high, the stage now compresses by 0.41 dB at 14 dBm in the
burst bench, where it was flat before (-0.02 dB). Trap capacitors at their exact tuning give only
-29.6 dBc there (see the failure notes).

The common-mode trap also returns the 2f0 common mode to vss beside the output stage, so the
supply decoupling carries little of it. With the decoupling left out (the model's planted fault),
the model agreement is now 0.25 dB at tt, 0.36 dB at ss_hot and 0.25 dB at ff_cold, against 2.14
to 2.65 dB with the signed-off network, so that fault no longer trips its row and needs a new aim.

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

On the extracted core (``sparam`` from ``signoff run`` in CI, ``sparam_nostab`` from
``signoff sim`` at each corner, both 2026-12-22):

.. list-table::
   :header-rows: 1

   * - Corner
     - Sdd21 with / without
     - Sdd11 with / without
     - mu_dd minimum with / without
     - mu_cc minimum with / without
   * - tt
     - 27.44 / 27.63 dB
     - -15.64 / -14.83 dB
     - 1.118 / 1.118
     - 1.200 / 1.200
   * - ss_hot
     - 24.58 / 24.77 dB
     - -14.66 / -13.68 dB
     - 1.113 / 1.113
     - 1.182 / 1.182
   * - ss_cold
     - 29.09 / 29.28 dB
     - -15.14 / -14.08 dB
     - 1.119 / 1.119
     - 1.185 / 1.185
   * - ff_hot
     - 25.75 / 25.94 dB
     - -16.43 / -15.83 dB
     - 1.120 / 1.120
     - 1.218 / 1.218
   * - ff_cold
     - 30.51 / 30.69 dB
     - -16.76 / -15.75 dB
     - 1.126 / 1.126
     - 1.220 / 1.220

Extracted, the differential minimum moves to 7.5 to 8.4 GHz, where it is 1/abs(Sdd22) of the output
network with the drawn drain capacitance, and the network again leaves both minima where they are.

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
levels from -19 to -9 dBm in 2.5 dB steps around 14 dBm out, and 0 dBm near saturation). Each level
starts from the same verified bias (``reset``, then the level's ``alter``, then ``tran``), and the
post script checks every level's starting output-stage current against the nominal 12 mA. Figures
from ``signoff run signoff/enkamp.toml``, extracted core, with the harmonic filter, pads and bond
wires, 2026-12-23:

.. list-table::
   :header-rows: 1

   * - Corner
     - Small-signal gain
     - Gain change at 14 dBm
     - PAE at 14 dBm
     - Supply current at 14 dBm
     - Top output
   * - tt
     - 27.98 dB
     - -0.04 dB
     - 19.0 %
     - 40.0 mA
     - 19.7 dBm
   * - ss_hot
     - 25.06 dB
     - +0.39 dB
     - 20.5 %
     - 40.8 mA
     - 18.1 dBm
   * - ss_cold
     - 29.67 dB
     - +0.16 dB
     - 21.1 %
     - 39.7 mA
     - 19.1 dBm
   * - ff_hot
     - 26.05 dB
     - -0.06 dB
     - 16.9 %
     - 41.3 mA
     - 20.2 dBm
   * - ff_cold
     - 30.94 dB
     - -0.12 dB
     - 17.2 %
     - 40.6 mA
     - 21.1 dBm

A negative gain change is expansion, so the bench lists ``compression_db`` in ``as_printed``. On
the schematic the same bench reads +0.30 to +0.67 dB at four corners (``signoff run`` of the
schematic copy, same day), because the kit's schematic models carry a layout allowance that the
extracted devices replace with their drawn areas. The top output is the output at the 0 dBm level,
not an extrapolated saturation power.

Each level runs 20 cycles and the figures are read over cycles 12 to 20, where the tanks have
settled. That reads a burst. When the drive starts, the output gates and the rail drop by 10 to
15 mV and recover over a few hundred cycles through R_g and the replica loop (see the failure
notes). ``power_cw`` therefore reads a settled continuous wave around 14 dBm at every corner (see
below). At ff_hot the same run reads PAE 16.74 % and a gain change of -0.30 dB on the continuous
wave, against 16.87 % and -0.06 dB from the burst.

Device stress at 3.6 V, extracted, same run: at 14 dBm the largest drain-to-body peak of an output
device is 4.90 V and the largest gate-drain peak 2.51 V (ff_hot). At the 0 dBm drive level they
reach 6.52 V and 3.69 V at ff_hot and 7.12 V and 4.09 V at ff_cold, beyond the kit's 5.3 V minimum
BVDSS and 3.3 V gate rating. That level is 12 to 17 dB past the 14 dBm drive, so the datasheet
states the limit on drive from the staircase of `Safe operating area`_.

Harmonics at the load
---------------------

``power_cw`` reads three harmonic figures at the 50 ohm loads, each over the last 8 whole cycles of
a level with a single-bin DFT:

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``h2_dbc``, ``h3_dbc``
     - Harmonic 2 or 3 of the differential output v(rfout_p) - v(rfout_n) against its fundamental,
       20 log(abs(Vn) / abs(V1))
   * - ``cm2f0_dbc``
     - Power of the common mode vc = (v(rfout_p) + v(rfout_n)) / 2 at 2 f0 in the two 50 ohm legs,
       2 abs(Vc2)^2 / (2 * 50), against the differential fundamental power in the 100 ohm load,
       abs(Vd1)^2 / (2 * 100)

For example, legs of 1.1 V peak in anti-phase with 0.11 V of common mode at 2 f0 deliver 24.2 mW
differential and 0.242 mW common mode, so ``cm2f0_dbc`` is -20 dBc. Each figure is read at both
continuous-wave levels and interpolated linearly in dB against output dBm to 14 dBm, like PAE and
compression. The rows hold H2 and H3 to -40 dBc and the common mode to -30 dBc at every corner.

Continuous wave
---------------

``power_cw`` first runs 20 cycles at -30 dBm available and takes the small-signal gain from the
peaks of the differential output over the last 8 cycles. That gain places the two continuous-wave
levels 1 dB either side of the drive for 14 dBm out, with the centre 0.2 dB under the small-signal
estimate because class AB expands by 0.2 to 0.4 dB there. The levels therefore follow the corner's
gain (25 to 31 dB) and any change of the output network, and the post script still fails when their
outputs do not bracket 14 dBm. Each level runs 300 cycles from the verified bias, and its figures
come from the last 8 cycles.

When the drive starts, the supply current keeps rising as the output gates and the rail recover
through R_g and the replica loop. Successive 50-cycle means of the supply current change by a
factor of about 0.72 every 50 cycles (a time constant of about 150 cycles), so the current still to
come after a window is about three times that window's change. The post script fails a level whose
mean supply current over its last 50 cycles differs from the 50 cycles before by more than 0.15 mA.
That bounds the rest of the rise to about 0.45 mA, 1 % of the current at 14 dBm or about 0.2 points
of PAE. At ff_hot the change was 0.159 mA after 250 cycles and 0.114 mA after 300, so 300 cycles is
the shortest run that passes with margin. A corner took 4.9 to 6.5 minutes of CPU on one thread
(``signoff sim`` on this machine, shared with other runs).

Figures at 14 dBm from ``signoff sim signoff/enkamp.toml power_cw --corner CORNER``, extracted core,
with the output network that was signed off (no harmonic filter):

.. list-table::
   :header-rows: 1

   * - Corner
     - Small-signal gain
     - Outputs of the two levels
     - Gain change
     - PAE
     - Supply-current change
     - H2
     - H3
     - Common-mode 2 f0
   * - tt
     - 28.02 dB
     - 13.29, 14.98 dBm
     - -0.38 dB
     - 19.23 %
     - 0.094 mA
     - -100.3 dBc
     - -26.2 dBc
     - -19.5 dBc
   * - ss_hot
     - 25.11 dB
     - 13.14, 14.79 dBm
     - -0.17 dB
     - 21.05 %
     - 0.101 mA
     - -100.2 dBc
     - -27.9 dBc
     - -19.5 dBc
   * - ss_cold
     - 29.74 dB
     - 13.29, 14.93 dBm
     - -0.36 dB
     - 21.55 %
     - 0.075 mA
     - -100.2 dBc
     - -25.8 dBc
     - -19.3 dBc
   * - ff_hot
     - 26.23 dB
     - 13.28, 15.04 dBm
     - -0.39 dB
     - 17.29 %
     - 0.114 mA
     - -99.2 dBc
     - -27.1 dBc
     - -19.7 dBc
   * - ff_cold
     - 31.15 dB
     - 13.30, 14.93 dBm
     - -0.36 dB
     - 17.60 %
     - 0.069 mA
     - -99.9 dBc
     - -24.9 dBc
     - -19.5 dBc

H3 and the common mode missed their rows by 12 to 14 dB and about 10 dB, as the review of the
signed-off design predicted from the high-pass L-match. With the harmonic filter (`Output network
and pins`_) every corner meets them, and the figures of the final run are in the datasheet. The differential H2 reads -99 to -100 dBc because the two halves are exactly
alike without mismatch. It will rise with mismatch and any asymmetry of the layout, and the row
judges it as it stands.

Safe operating area
-------------------

The ratings that the design holds are those of the device stress in the datasheet: abs(Vgs) and
abs(Vgd) at most 3.3 V, abs(Vds) and Vdb at most 5.3 V, for every output and driver device. The
post script reads them from these nodes of the core (``xdut.xcore``), each device in both halves,
with the body at ``vss_pin``:

.. list-table::
   :header-rows: 1

   * - Device
     - Drain
     - Gate
     - Source
   * - Output cascode (M4)
     - dp, dn
     - xout.cg
     - xout.mp, xout.mn
   * - Output lower device (M3)
     - xout.mp, xout.mn
     - gp, gn
     - vss_pin
   * - Driver cascode (M2)
     - ddp, ddn
     - vcas_d
     - xdrv.sp, xdrv.sn
   * - Driver input device (M1)
     - xdrv.sp, xdrv.sn
     - gdp, gdn
     - vss_pin

The ``soa`` bench drives a staircase in one transient. It takes the corner's gain from 20 cycles of
small signal, starts 0.5 dB under the drive for 14 dBm out and climbs in 0.5 dB steps towards 0 dBm
available. At the end of each step ngspice pauses (``stop when time = ...``), the deck raises both
sources' amplitude with ``alter`` and ``resume`` runs the next step. The first step runs 100 cycles
to carry the drive's onset, and every later step 40 cycles. The deck stops after the second step that
takes the p half beyond a rating, from a quick check of the drains' and gates' peaks in its control
lines. The post script then judges both halves and every device from the data. Every step up to the
first one beyond the ratings must have settled, with its last 8 cycles within 0.02 dB in output and
0.01 V in every peak of the 8 cycles before, or the bench fails. A separate 300-cycle run at each step
would have cost about seven times as much.

The post script writes the last step within the ratings, its output and the figure that limits it
(the one furthest past its rating at the next step) to ``soa.json`` in the run folder. ``make soa``
(with ``-j3``) runs the five corners, and ff_cold at 3.3 and 3.0 V and ss_hot at 3.3 V, and writes the
table ``doc/datasheet/soa.csv`` from them.

The table is from ``make -j8 soa`` on the output network with its harmonic filter, pads and bond
wires, each run ``signoff sim signoff/enkamp.toml soa --corner CORNER``, with ``--at vdd=...`` for
the lower supplies, extracted core. The next step is the first one beyond the ratings, and the
limiting figure is its peak there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply
     - Last drive within
     - Output there
     - Next step
     - Limited by
   * - tt
     - 3.3 V
     - -9.49 dBm
     - 17.35 dBm
     - -8.99 dBm, 17.63 dBm
     - output cascode Vdb, 5.31 V
   * - ss_hot
     - 3.0 V
     - -0.06 dBm, the top step
     - 18.16 dBm
     - none
     - within at every step
   * - ss_cold
     - 3.0 V
     - -7.18 dBm
     - 18.31 dBm
     - -6.68 dBm, 18.42 dBm
     - output cascode Vdb, 5.34 V
   * - ff_hot
     - 3.6 V
     - -9.56 dBm
     - 16.34 dBm
     - -9.06 dBm, 16.74 dBm
     - output cascode Vdb, 5.36 V
   * - ff_cold
     - 3.6 V
     - -14.45 dBm
     - 16.23 dBm
     - -13.95 dBm, 16.61 dBm
     - output cascode Vdb, 5.32 V
   * - ff_cold
     - 3.3 V
     - -12.08 dBm
     - 17.55 dBm
     - -11.58 dBm, 17.87 dBm
     - output cascode Vdb, 5.33 V
   * - ff_cold
     - 3.0 V
     - -9.18 dBm
     - 18.35 dBm
     - -8.68 dBm, 18.49 dBm
     - output cascode Vdb, 5.33 V
   * - ss_hot
     - 3.3 V
     - -6.45 dBm
     - 17.29 dBm
     - -5.95 dBm, 17.52 dBm
     - output cascode Vdb, 5.34 V

At 3.6 V the output must therefore stay at or below 16.2 dBm (ff_cold), 2.2 dB above the 14 dBm
point, and every corner's 14 dBm point lies inside its limit. The output cascode's drain-to-body
voltage limits at every corner where a limit was reached, because the drain swings about the
supply, and at ss_hot the sweep reached 0 dBm available within the ratings. The filter lowered the
limits at 3.6 V by 0.4 to 0.7 dB against the signed-off network (16.76 dBm at ff_hot and 16.93 dBm
at ff_cold, same bench), and at ss_cold the driver cascode's gate-drain voltage, which limited
there before, no longer comes first. A continuous wave held at one step keeps settling for about
150 cycles more, which adds under 0.02 dB and a few mV at the drain. The eight runs of
``make soa`` took about an hour of CPU in all.

Supply loop
-----------

The balun's tap and the output stage's sources reach the decoupling through ``Ltap`` and ``Lsrc``,
each half of ``supply_loop_l``, and the four decoupling MIMs are ``supply_decap_w`` on a side. The
defaults are 1 pH and 70 um (30 pF). At 1 pH the loop is 0.015 ohm at f0 and 0.05 ohm at 3 f0, and
``power`` at ss_hot reads a gain change of -0.013 dB and 21.16 % PAE against -0.015 dB and 21.2 % as
signed off (``signoff sim``, extracted core). The output stage's sources now sit on ``vss_out``, so
with a real loop the stress figures, which take ``vss_pin`` as the source of the lower devices, read
the loop's drop as well.

The loop carries the output stage's even-harmonic current. At 2 f0 0.5 nH is 15 ohm, against 1 to
2 ohm for 15 to 30 pF of decoupling, so the drains' common-mode 2 f0 swing rises and takes headroom
from the fundamental. ``power_loop`` runs the power bench's sweep (one include of ``power.sp``) with
the two parameters set after it. Figures at 14 dBm from ``signoff sim signoff/enkamp.toml
power_loop`` with each row's parameters in the deck (and ``power`` for 1 pH), extracted core:

.. list-table::
   :header-rows: 1

   * - Loop
     - Decoupling
     - Corner
     - Gain change
     - PAE
     - Drains' common-mode 2 f0
   * - 1 pH
     - 30 pF
     - ss_hot
     - -0.01 dB
     - 21.16 %
     - 0.142 V
   * - 0.25 nH
     - 15 pF
     - ss_hot
     - 0.42 dB
     - 20.73 %
     - 0.199 V
   * - 0.5 nH
     - 15 pF
     - ss_hot
     - 0.64 dB
     - 19.70 %
     - 0.237 V
   * - 0.5 nH
     - 30 pF
     - ss_hot
     - 0.59 dB
     - 19.46 %
     - 0.236 V
   * - 0.75 nH
     - 15 pF
     - ss_hot
     - 0.51 dB
     - 18.70 %
     - 0.242 V
   * - 1 nH
     - 15 pF
     - ss_hot
     - 0.09 dB
     - 18.10 %
     - 0.237 V
   * - 0.5 nH
     - 15 pF
     - ff_cold
     - 0.40 dB
     - 16.28 %
     - 0.216 V

The decoupling moves the figures little between 15 and 30 pF, because the loop's impedance at 2 f0
is mostly its inductance. The inductance's effect does not grow steadily. At ss_hot the gain change
peaks near 0.5 nH and falls again by 1 nH, while PAE keeps falling (18.1 % at 1 nH), so both rows
keep their margins over the whole range run. We state a loop of at most 0.5 nH and at least 15 pF of
decoupling (four MIMs of 50 um), and the rows ``compression_supply_loop`` and ``pae_supply_loop``
judge ``power_loop`` at that loop at ss_hot and ff_cold. The layout must draw the capacitors beside
the tap so that the loop stays within it.

Current ledger
--------------

At 3.3 V and tt with no drive, the quiescent bench gives 63.2 mW from the bench supply
(``quiescent``, extracted, tt): the output stage idles at 12.0 mA, the driver at about 6 mA
(3 mA a side) and the bias loop at about 1 mA.

At 3.6 V and 14 dBm the power bench at ff_hot gives 41.3 mA from the supply (burst), and
``power_cw`` gives 41.6 mA for a continuous wave (both extracted, ``signoff run`` with the harmonic
filter), against the 46.4 mA that 15 % PAE allows. That leaves 4.8 mA. The filter, pads and shunt
spirals took 1.3 mA of it, because the stage draws more for the same output. The first cut drew 44.5 mA there;
the driver's current went from 9 to 6 mA, and the output stage's idle rose from 7 to 12 mA but
adds little at 14 dBm, because class AB takes most of its current from the drive.

Against the plan at tt
----------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Plan
     - First cut, schematic
     - Extracted core, this revision
     - Cause of the difference
   * - Differential S21
     - about 30 dB
     - 23.1 dB
     - 27.5 dB (sparam)
     - The hv devices give about 6 /V gm/Id at the driver's current. The 810 ohm gate shunt and
       the 6 mA idle current returned most of what the first cut lost.
   * - PAE at 14 dBm
     - 19.8 %
     - 17.3 %
     - 19.0 % (power)
     - The knee with the balun's DC drop is 0.96 V rather than 0.85 V, and the harmonic filter
       takes about 0.3 dB of output.
   * - Quiescent power
     - 56 mW
     - 55.5 mW
     - 63.2 mW (quiescent)
     - The output stage idles at 12 mA instead of 7 mA, for a flat AM-AM.
   * - Replica loop phase margin
     - 60 deg
     - 77.2 deg
     - 73.4 deg (loop)
     - met

Replica loop and start-up
-------------------------

The loop bench breaks the gate rail between the op-amp output and the output-stage gates with
Tian's probe and runs two AC sweeps from 1 Hz to 10 GHz. The startup bench raises ``en`` at 1 us
through 1 kohm with a 10 ns edge and times the output-stage current until it stays within 10 % of
its nominal 12 mA. Figures from ``signoff sim signoff/enkamp.toml BENCH --corner CORNER``, one
bench and corner a run, with ``driver``, ``output_stage`` and ``replica`` from their extraction and
``opamp`` and ``bias`` from their schematics (``--samples 0`` except for the start-up spread, which
is over the project's 10 fixed-seed mismatch samples at ss_cold and ff_hot).

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin
     - Gain margin
     - Start-up, nominal
     - Start-up, worst of 10 samples
   * - tt
     - 73.4 deg
     - 22.3 dB
     - 0.65 us
     - not run
   * - ss_hot
     - 73.2 deg
     - 23.1 dB
     - 0.77 us
     - not run
   * - ss_cold
     - 80.3 deg
     - 19.5 dB
     - 0.76 us
     - 0.78 us
   * - ff_hot
     - 67.6 deg
     - 24.7 dB
     - 0.54 us
     - 0.55 us
   * - ff_cold
     - 73.8 deg
     - 21.3 dB
     - 0.50 us
     - not run

The first cut took 2.6 to 5.9 us, mostly dead time. With the rail at 0 V the replica squeezes
``i_rep`` against VDD, the op-amp's input pair sees only 65 mV, and its first-stage output slewed
on about 2 uA into the 5 pF compensation capacitor. A pull-down of 25 uA on that node, held on by
a small sense device while the rail is low, now starts the loop. In steady state its control node
sits at 7 to 16 mV at every corner and bias code checked, so it adds no offset (the nominal current
moved by 0.01 %). The larger op-amp load and reference pair cost about 4 deg of phase margin.

Quiescent current under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The replica's ``Mr`` used to be one 30 um instance, and it dominated the mismatch (2.7 % sigma
alone at tt, 4.2 % at ff_cold, schematic), mostly through the kit's gate-length error, which is
drawn once per instance. Each output half averages 20 such draws. ``Mr`` is now four repeated
30 um instances (no ``m``), so each cell draws its own offsets, and ``i_rep`` is four times larger
to keep the 1:5 ratio to an output half (1.2 mA at code 10, 0.9 mA more than before).

Thirty fixed seeds, ``signoff sim signoff/enkamp.toml quiescent --corner CORNER --samples 30``,
with ``driver``, ``output_stage`` and ``replica`` from their extraction:

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma
     - Range over 30 samples
   * - tt
     - 1.25 %
     - -1.65 to +2.85 %
   * - ff_cold
     - 1.75 %
     - -2.00 to +3.91 % (sample 23)
   * - ff_cold, ``--schematic``
     - 1.50 %
     - -3.41 to +2.71 % (sample 12)

With a single ``Mr`` the worst sample at ff_cold was -9.04 % extracted. The project's ff_cold row
is now held to 8 %, which leaves about 4 points of margin. The bias codes keep their nominal
current at tt (``--at code_ib1=B1 --at code_ib0=B0``): +0.02 % at code 00 (6.00 mA), -0.05 % at
01, -0.13 % at 10 and -0.14 % at 11, and each code's 30 samples at tt stay within -1.7 to +4.1 %.
The replica loop keeps its margins (71.4 deg and 17.4 dB at tt, 83.0 deg and 16.1 dB at ss_cold,
``loop``), and start-up settles in 0.74 us at tt and 0.85 us at ss_cold (``startup``).

Disabled state
--------------

With ``en`` low every bias branch is off: ``iref`` is shunted to vss, the PMOS mirror gates go to
vdd, ``vbias_d`` and the gate rail go to vss, and the output cascode gate stays at vdd through its
5 kohm feed. The cascode gate of the driver, ``vcas_d``, rests at vdd too. Its divider's switch
sits at the bottom of the lower leg (an NMOS on ``en``), so with the switch open the upper leg
pulls ``vcas_d`` to the supply and no current flows. With both cascode gates at vdd, the node under
each cascode settles where its leakage balances that of the lower device, 0.55 to 0.6 V below the
supply, so the lower devices, whose gates are at vss, hold about 3.05 V at 3.6 V.

Only the rails are defined with ``en`` low, so an analog device whose gate is parked at one rail
and whose drain is parked at the other holds the whole supply. We give such a device a node of its
own, or a partner in series, so that the supply is shared across two devices. None of the new
devices adds a current path, on or off. ``M6c`` carries the current of ``M6``, and the others carry
none.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Off-state problem
     - Change
   * - ``bias``
     - ``Mpc4``, ``Mpc5``
     - gate on ``pa`` at vdd, drains ``i_tail`` and ``vbias_d`` at vss
     - gates on a new node ``pc``, joined to ``pa`` through ``Mxa`` (gate ``enb``) and ``Mxb``
       (gate vss) in series, parked at vss by ``Mpk``
   * - ``bias``
     - ``Mnc1``
     - gate on ``iref`` at vss, drain ``pa`` at vdd
     - gate on a new node ``nc``, joined to ``iref`` through ``Mya`` (gate ``en``) and ``Myb``
       (gate vdd) in series, parked at vdd by ``Mnk``
   * - ``opamp``
     - ``M6``
     - gate ``o1`` at vdd, drain ``out`` at vss
     - ``M6c`` (64u/0.45u, gate vss) in series with the drain
   * - ``opamp``
     - ``Mkp``, ``Mk``
     - ``kick`` left at 0.36 V by leakage, against ``d1`` and ``o1`` near vdd
     - ``Mkc`` (gate vss) under ``Mkp``, ``Mkn`` (gate vdd) over ``Mk``

When the part is on, ``pc`` equals ``pa`` and ``nc`` equals ``iref``, because nothing draws current
from them. When it is off, each series pair splits the supply between its two devices, and the
devices beside them see only part of it. For example, at ff_hot ``pc`` is parked at vss and the
node between ``Mxa`` and ``Mxb`` settles at 0.95 V, so ``Mxa`` holds 2.65 V and ``Mpc4`` 1.0 V. The
start-up devices ``Mkp`` and ``Mk`` held 3.21 and 3.24 V at ff_hot before, inside the rating but
within 0.1 V of it. With ``Mkc`` and ``Mkn`` the drain of ``Mk`` rests a threshold below vdd and
that of ``Mkp`` at least a threshold above vss, and ``Mkp`` and ``Mk`` hold 2.67 and 3.02 V there.

The ``disabled`` bench holds ``en`` low for the whole run (the fixture's ``en_start`` is negative),
with no drive and 50 ohm on every RF pin. It writes the operating point, and its post script
flattens the run's own netlist to find every MOS device of the whole circuit (179 with the drawn
cells extracted), so that a new or re-extracted cell is covered without a device list. For each
device it takes the larger gate voltage to either diffusion, since source and drain are only a
netlist order, and the larger reverse junction voltage of either diffusion to the body. A device
node without a voltage fails the run. The supply current is the current through the two supply
bond wires, averaged over the last 1 us of a 5 us transient. The bench's 50 uA reference source
feeds ``iref`` from the bench supply and not through ``vdd_pin``, so it is left out.

Figures from ``signoff sim signoff/enkamp.toml disabled --corner CORNER``, one corner at a time,
with ``driver``, ``output_stage`` and ``replica`` from their extraction and ``bias``, ``opamp`` and
``stab`` from their schematics. "RF path" means the devices of those three extracted cells, and
"other devices" means every device except the 17 logic devices listed further down.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply current
     - Gate to diffusion, all
     - Gate to diffusion, other devices
     - Gate to diffusion, RF path
     - Junction to body
   * - tt
     - 0.14 nA
     - 3.30 V
     - 2.78 V (``Mya``)
     - 2.75 V
     - 3.30 V
   * - ss_hot
     - 1.16 nA
     - 3.00 V
     - 2.49 V (``Mya``)
     - 2.45 V
     - 3.00 V
   * - ss_cold
     - 0.4 pA
     - 3.00 V
     - 2.43 V (output stage)
     - 2.43 V
     - 3.00 V
   * - ff_hot
     - 31.7 nA
     - 3.60 V
     - 3.04 V (``Mya``)
     - 3.01 V
     - 3.60 V
   * - ff_cold
     - 18 pA
     - 3.60 V
     - 3.05 V (``Mya``)
     - 3.05 V
     - 3.60 V

The supply current row allows 1 uA. Only leakage is left with every branch off, and 1 uA still
catches the smallest branch that an enable slip could leave on, the op-amp's 3 uA start-up
detector. The junction row holds 5.3 V, the minimum BVDSS, and no device reverse-biases a junction
by more than the supply.

Over the whole circuit the worst gate voltage is the supply itself at 3.6 V, and the 17 devices
that reach it are all logic. Static logic on the supply always puts the whole supply across one
device of each inverter, and a switch that is on has its gate at one rail and both diffusions at
the other, in either state of en. The bench prints them apart (``vgd_max_logic``, and
``vgd_max`` over every device), and the gate row (``disabled_gate_stress``, 3.3 V) judges every
other device (``vgd_max_analog``). The post script names the logic devices per cell and fails when
one of them is missing from the netlist, so a renamed device can't drop out of the split.

.. list-table::
   :header-rows: 1

   * - Cell
     - Inverters
     - Switches that are on
   * - ``bias``
     - ``Mi0p``, ``Mi0n``, ``Mi1p``, ``Mi1n``, ``Mi2p``, ``Mi2n``
     - ``Msr``, ``Msp``, ``Msd``, ``Msc``, ``Mpk``, ``Mnk``
   * - ``opamp``
     - ``Mip``, ``Min``
     - ``Mso``, ``Msp``, ``Msb``

Holding the logic to 3.3 V needs a logic rail at or below 3.3 V or level-shifted switches, which
are not built; the pending list carries it as ``logic_rail``. At tt the logic reads exactly 3.3 V
for the same reason. The RF path has its own row at 3.3 V, which is met with at least 0.25 V to
spare.

The added devices moved the enabled circuit very little, except for the loop gain margin, which
lost 1.4 to 2.2 dB to ``M6c``. Figures from ``signoff sim signoff/enkamp.toml BENCH --corner CORNER
--samples 0``, one bench and corner a run, with the same cells extracted as above. Every row is met.

.. list-table::
   :header-rows: 1

   * - Corner
     - Quiescent power
     - Output current error
     - Phase margin
     - Gain margin
     - Start-up
   * - tt
     - 63.3 mW
     - +0.13 %
     - 73.4 deg
     - 22.3 dB
     - 0.65 us
   * - ss_hot
     - 56.2 mW
     - -0.67 %
     - 73.2 deg
     - 23.1 dB
     - 0.77 us
   * - ss_cold
     - 56.4 mW
     - +0.04 %
     - 80.3 deg
     - 19.5 dB
     - 0.76 us
   * - ff_hot
     - 70.4 mW
     - +0.36 %
     - 67.6 deg
     - 24.7 dB
     - 0.54 us
   * - ff_cold
     - 70.8 mW
     - +0.23 %
     - 73.8 deg
     - 21.3 dB
     - 0.50 us

The S-parameters at tt did not move (``sparam``: S21 at least 27.47 dB, S11 at most -15.63 dB,
mu 1.118 differential and 1.200 common). The locked mismatch row at tt,
from ``signoff sim signoff/enkamp.toml quiescent --corner tt`` with its 30 samples, reads -3.30 to
+6.53 % (sigma 2.38 %) against the 10 % limit, and the project's row at ff_cold (the same command
with ``--corner ff_cold``) reads -4.59 to +8.72 % (sigma 3.25 %).

Crossings of the ranges
-----------------------

``scripts/crossings`` runs the shortest benches once at the crossings that the named corners leave
out: slow and cold at 3.6 V, fast and hot at 3.0 V, and the passives against the transistors (ss MOS
with bcs resistors and capacitors at 85 C and 3.0 V, ff MOS with wcs at -40 C and 3.6 V, corners of
a small configuration the script writes, because ``--at`` can't set the passive corner). Run on
2026-12-22 on the extracted core, outside CI. The loop row was run again on 2026-12-23, after
``M6c`` was added to the op-amp, with the same configuration and ``signoff sim ... loop``:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, -40 C, 3.6 V
     - ff, 85 C, 3.0 V
     - ss MOS, bcs R and C
     - ff MOS, wcs R and C
   * - Quiescent current error
     - +0.14 %
     - -0.14 %
     - -0.60 %
     - +0.17 %
   * - Loop phase / gain margin
     - 80.5 deg / 19.4 dB
     - 67.4 deg / 24.3 dB
     - 67.1 deg / 25.4 dB
     - 81.6 deg / 18.5 dB
   * - Start-up
     - 0.73 us
     - 0.58 us
     - 0.64 us
     - 0.67 us
   * - S21 / S11 in band
     - 29.87 / -14.99 dB
     - 24.97 / -16.73 dB
     - 24.63 / -15.26 dB
     - 30.24 / -15.67 dB
   * - mu_dd / mu_cc minimum
     - 1.119 / 1.185
     - 1.120 / 1.218
     - 1.125 / 1.218
     - 1.114 / 1.185
   * - Gain change at 14 dBm
     - -0.34 dB
     - +0.005 dB
     - +0.33 dB
     - -0.42 dB
   * - PAE at 14 dBm
     - 17.9 %
     - 21.0 %
     - 21.1 %
     - 17.7 %

Every block works and every row is met at the four crossings. The first run of the script, on the
revision before the driver's changes, had found mu_cc below 1 at all four, 1.05 dB of compression
with ss MOS and bcs passives, and a power sweep whose levels did not bracket 14 dBm with ff MOS and
wcs passives; the driver load, the gain changes and the new power levels closed those.

Drawn core
----------

``layout/core.py`` draws ``driver``, ``output_stage`` and ``replica`` from the kit's PCells
(``make layout``, GDS in ``build/layout``), and ``doc/layout`` holds a picture of each and of the
composite ``core`` (``make layout-pictures``). Each cascode half is built from the bottom up: a
24 um Metal2 vss bar under a ptap row, the lower row of 30 um cells, a 3 um middle bar over a second
ptap row, the cascode row and a 16 um Metal2 drain bar with a 10 um Metal3 strap along its top. Each
row ends in a tied-off dummy, and one ThickGateOx rectangle covers it. The two halves are mirrored
about x = 0. Gates are strapped on Metal1 and fed from a Metal3 bus that is tapped in the gap
between every pair of cells.

In the output stage the lower gates form four segments a half (8, 2, 4 and 6 cells from the centre
out). Each segment's bus leaves from its middle tap on a 2 um Metal4 line down to the cell's lower
edge, where its pin (gp0 to gp3, gn0 to gn3) is labelled, so that the segment's coupling
capacitor can be placed between the driver and the output stage. The drains go up to TopMetal2
through a 6 um by 15 um via stack at the inner end of each drain bar, either side of the centre
line, and dp and dn are labelled there on TopMetal2.

The halves of the output stage are 50 um apart, and the replica sits in that gap on the centre
line, in the same row heights as the output devices. Its lower row is Mr, Mr, Mr2, Mr, Mr between
two dummies, so a linear gradient across the row reaches Mr's four cells and Mr2 alike, and Mrc2
sits above Mr2. A ptap ring tied to vss encloses both rows, 0.8 um outside the replica's outer
dummies (0.53 um from its ThickGateOx), and leaves 2.5 um to the output stage's ThickGateOx. The
resistors and the start-up sink sit below the vss bar. The driver is placed 10 um below the
replica's lowest shape.

The composite ``core`` is judged on its own in ``signoff/core_top.toml``, against
``layout/core.spice``, which instantiates the three cells with the nets as labelled in the
composite. Every port of a cell is labelled again in the composite, renamed where two cells use
the same name for different nets (vcas_out, vcas_drv and vcas_rep, vdd_drv and vdd_rep). Its one
row closes the replica loop with an ideal amplifier at i_rep = 0.3 mA and ties every output gate
to the replica's rail, so the output stage must idle at ten times i_rep (40 output cells against
Mr's four). It reads 10.05 at tt, 10.04 at ss_hot and 10.07 at ff_cold (``signoff run
signoff/core_top.toml``, extracted composite).

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Wiring capacitance, all nets
     - Main nets
   * - driver
     - 22,253 um2
     - 448 fF
     - outp/outn 70 fF each (the estimate was 50 fF)
   * - output_stage
     - 38,055 um2
     - 805 fF
     - dp/dn 136 fF each (the estimate was 80 fF), 38 fF of it to mp
   * - replica
     - 3,215 um2
     - 100 fF
     - g 26 fF
   * - core
     - 93,604 um2
     - 1,355 fF
     - the three cells placed together

Areas are from ``signoff run signoff/core.toml`` and ``signoff run signoff/core_top.toml``, wiring
from ``signoff extract`` (both on the drawn cells). The first configuration runs DRC, LVS and
extraction of the three cells, one row on each block alone at the five corners (driver gain into
its tanks, output-stage gain into balun and load, the replica's headroom under VDD), and the layout
fault. It took 27 s of wall time on this machine, and the composite took 45 s.

The redraw added about 16 fF to each drain and 4 to 5 fF to each lower-gate segment. On the whole
amplifier at tt (``sparam`` and ``quiescent``, extracted driver, output stage and replica), S21 went
from 26.90 to 26.41 dB, S11 from -15.75 to -15.90 dB, mu_cc from 1.174 to 1.175, while mu_dd
(1.227) and the idle current (11.98 mA) did not move.

Wiring resistance and current density
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The extraction carries capacitance only, so the resistance of the paths that carry RF or the DC
current is estimated by hand. The kit's figures are from the SG13G2 Process Specification
(sections 2.13 to 2.15). We use the typical values and give the maximum in brackets.

.. list-table::
   :header-rows: 1

   * - Layer
     - Sheet or cut resistance
     - Current rating (11 years at 105 C)
   * - Metal1
     - 110 mohm/sq (135)
     - 1 mA/um
   * - Metal2 to Metal5
     - 88 mohm/sq (103)
     - 2 mA/um
   * - Via1 to Via4
     - 9 ohm each (20)
     - 0.4 mA each
   * - TopVia1
     - 2.2 ohm each (4)
     - 1.4 mA each
   * - TopVia2
     - 1.1 ohm each (2.2)
     - 10 mA each

Each capacitor's top plate reaches Metal3 through its own island with 8 TopVia1 and 40 each of
Via4 and Via3, about 0.7 ohm (1.5 ohm) against 20 ohm for the single vias that were there before.
Two TopVia1 columns are all that fit, because the two plates' TopMetal1 must stay 1.64 um apart.
The paths below are taken to the middle of the devices they feed, and a bus fed from one end with
its load spread along it counts as a third of its end-to-end resistance.

.. list-table::
   :header-rows: 1

   * - Path
     - Resistance
     - Impedance at 2.44 GHz
   * - Output cascode gate cg to one half: both islands, the Metal3 crossing and riser, the row bus
     - about 5 ohm (before: about 22 ohm)
     - 6.5 ohm, Cg of 2 x 5 pF
   * - Driver cascode gate vcas: one island, crossing, riser and bus
     - about 4 ohm
     - 13 ohm, Cc of 5 pF
   * - Driver gate bias vbi: one island, the 2.1 um Metal4 line and a 3 by 3 via stack at the shunts
     - about 5 ohm (before: about 52 ohm)
     - 13 ohm, Cb of 5 pF
   * - Segment gp0/gn0 (8 cells): Metal4 exit, 16 Via3, bus, 7 taps
     - about 3.8 ohm (estimated for 7 cells)
     - 33 ohm, its 2.0 pF coupling capacitor
   * - Segment gp1/gn1 (2 cells), 1 tap
     - about 5.3 ohm (estimated for 3 cells, 2 taps)
     - 130 ohm, 0.5 pF
   * - Segment gp2/gn2 (4 cells), 3 taps
     - about 4.6 ohm
     - 65 ohm, 1.0 pF
   * - Segment gp3/gn3 (6 cells), 5 taps
     - about 3.9 ohm
     - 44 ohm, 1.5 pF
   * - Drain exit dp/dn: 372 each of Via2 to Via4, 102 TopVia1, 21 TopVia2
     - under 0.15 ohm
     - the drain's load, tens of ohms

Each gate tap holds three Via1 and three Via2 (6 ohm), and the 2 um Metal4 exit is 1.3 ohm. The
taps are small because the Metal2 between two cells is only 1.97 um wide between drain stripes,
and a wider or taller tap adds Miller capacitance (see the failure notes). The cascode gate's
share is still most of its capacitor's reactance. Only the common mode sees it, because the two
halves' cascode gate currents cancel at the crossing in the differential mode.

Each output half carries up to 32 mA. The vss bar is 24 um of Metal2 (48 mA) and the drain bar 16 um
of Metal2 with 10 um of Metal3 (52 mA), so they have 1.5 and 1.63 times margin on the rating,
which is given at 105 C and is higher at 85 C. The drain exit's cuts carry at most 0.09 mA each
(Via2 to Via4), 0.31 mA (TopVia1) and 1.5 mA (TopVia2). The vss crossing between the halves is
24 um by 51 um, so the two halves' 64 mA can leave through its lower edge at 1.25 mA/um. A vss
connection at one corner of the crossing would not hold that, so the supply pads must reach the
crossing or the outer ends of the bars along their width.

Magic extracts every finger as a device of its own, and the kit's card then gives each 5 um finger
its own gate-resistance offset and internal nodes. Simulated that way, the power bench took about
13 minutes at tt against 1 minute on the schematic, and the continuous-wave bench would have taken
about an hour. ``make pex`` therefore merges the fingers that share their nets back into the
schematic's 30 um, 6-finger instances (``python/enkamp/pex.py``, with the junction areas summed
and shorted dummies dropped) and keeps every wiring capacitance. ``signoff/enkamp.toml`` names these
netlists as the cells' ``extracted`` netlists, and signoff checks them against the schematic and
Magic's capacitance. Finger by finger, the gate resistance is lower, and S21 at ss_hot read 25.4 dB
against 24.2 dB on the schematic (sparam, one run each).

Behavioural model
-----------------

The model is one Verilog-A module, ``model/enkamp_model.va``, which OpenVAF compiles at build time
(``make model-osdi``). Its input is a resistor ``rin`` across the differential pins. An internal
node carries the quadrature, V(q) = (dx/dt) / w0, so the squared envelope is
A^2 = x^2 + V(q)^2 + 1e-18 V^2 and no step of the model divides by A. The output is a Thevenin
source behind ``rout`` with

.. code-block:: text

   Vout = Vsat u / (1 + u^(2p))^(1/(2p)),   u = g A (1 + a A^2) / (1 + b A^2) / Vsat
   phi  = phi0 + ampm s^n / (1 + s^(2 q n))^(r / (2 q)),   s = A^2 / a2_knee

where n, q and r are the module's ``rise``, ``sharpness`` and ``fold``. The AM-AM is bounded and
monotonic for 0 <= b <= 3a and p >= 1. The expansion sits inside the limiter because the class-AB
stage gains up to 0.4 dB before it compresses. The AM-PM rises as s^n, knees near s = 1 and then
falls back as s^(n (1 - r)), so it never exceeds ``ampm`` for r >= 1. With n = 1, q = 0.5 and
r = 1 it is Saleh's alpha A^2 / (1 + beta A^2), with alpha = ampm / a2_knee and beta = 1 / a2_knee.
The module takes 1 + s^(2qn) in logs, so a sharp knee far below the drive can't overflow.

The knee is what sets the two-tone IM3. At tt the block run's phase is 0.5 deg at -27 dBm
available, 4.5 deg at -21 dBm, 10.6 deg at -18 dBm and 14.2 deg at -15 dBm, and it falls back to
10.4 deg at -9.5 dBm. It grows faster than A^2 and stops within 3 dB. The AM-AM is nearly flat
there, because the expansion and the compression cancel, so almost all of the IM3 comes from the
AM-PM. At 6 dB back-off the two tones' envelope peaks 3 dB above the single-tone drive of the same
total power, right at the knee.

``rin`` and ``rout`` are the 100 ohm differential that the amplifier is matched to. A is taken as
the voltage a matched port would see, half the source's open-circuit swing, so the small
mismatch of the real input (Sdd11 of -14.7 dB at worst) sits inside ``g``.

The ``model`` bench (``python/enkamp/model/bench.py``, a command bench) does the following at each
corner, on the corner's models and the extracted core:

1. The block run, ``benches/model_blocks.spice``: both input legs with their stability networks,
   the driver on its centre-tapped load, the couplings and gate-bias resistors, and the output stage
   on its balun, output legs and 100 ohm load. The driver is biased as the bias cell biases it
   (50 uA into a copy of its 5u/0.45u diode, cascode gate at 66/105 of vdd), and a servo with a 1 s
   time constant holds the gate rail at the nominal 12 mA in place of the replica loop. Fourteen
   levels from -30 to 0 dBm available, 3 dB apart up to -21 dBm and 1.5 dB apart from there to
   -12 dBm, then -9.5, -7, -3.5 and 0 dBm. Each is a burst of 20 cycles, read over the last 8.
2. The fit (scipy least squares) of g, Vsat, p, a and b to the gain from the matched input port to
   the load, with b = 3 a s, 0 <= s <= 1, and the gain held flat below the lowest level. The AM-PM
   (ampm, a2_knee, rise, sharpness and fold, with rise and fold at least 1) is fitted up to the
   first level 1 dB into compression from eight starts, with the phase held at zero a tenth of the
   lowest amplitude. The fit fails above 0.15 dB or 0.5 deg rms.
3. The model's sweep from -30 to +5 dBm in 0.5 dB steps, which gives its compression at 14 dBm,
   its P1dB and its AM-PM at 14 dBm.
4. The whole amplifier on its transistors, with the power bench's drive and load, at -30 dBm and
   at the model's 14 dBm drive and 1.5 dB either side. ``compression_error_db`` is the absolute
   difference of the two compressions at 14 dBm.
5. Two tones 20 MHz apart at a total output 6 dB below the model's P1dB, 3 us with the last 2 us
   on exact FFT bins. ``im3_dbc`` is the worse of the two third-order products against the tones.

We first fitted two cascaded stages, the driver up to the output-stage gate swing and the output
stage from there. The driver's swing rises as the output gates retune its tank and then sags
slowly, which the limiter could not follow (see the failure notes), so the model's AM-AM runs from
port to load. The driver's tank is still loaded by the swinging output gates, which is what the
block run is for. The output stage alone is fitted against its gate swing from the same run, and
its limit is printed with the fit.

From ``signoff sim signoff/enkamp.toml model --corner C`` at each corner (model against the
extracted core), with the harmonic filter, pads and bond wires in the block run and in the whole
amplifier:

.. list-table::
   :header-rows: 1

   * - Corner
     - Fit rms, AM-AM / AM-PM
     - Compression at 14 dBm, model / transistors
     - Error
     - Model P1dB
     - AM-PM at 14 dBm, model / transistors
     - Model IM3 at 6 dB back-off
   * - tt
     - 0.050 dB / 0.06 deg
     - -0.06 / -0.04 dB
     - 0.02 dB
     - 17.00 dBm
     - 13.9 / 14.5 deg
     - -27.1 dBc
   * - ss_hot
     - 0.047 dB / 0.04 deg
     - +0.36 / +0.33 dB
     - 0.03 dB
     - 15.46 dBm
     - 15.6 / 16.2 deg
     - -24.4 dBc
   * - ss_cold
     - 0.065 dB / 0.05 deg
     - +0.15 / +0.11 dB
     - 0.04 dB
     - 16.05 dBm
     - 14.3 / 14.7 deg
     - -24.5 dBc
   * - ff_hot
     - 0.037 dB / 0.09 deg
     - -0.23 / -0.09 dB
     - 0.14 dB
     - 18.09 dBm
     - 14.3 / 14.4 deg
     - -31.8 dBc
   * - ff_cold
     - 0.081 dB / 0.28 deg
     - -0.23 / -0.15 dB
     - 0.08 dB
     - 18.19 dBm
     - 12.8 / 12.8 deg
     - -33.0 dBc

The model agrees with the whole amplifier's compression within 0.14 dB at every corner, and its
AM-PM at 14 dBm is now within 0.7 deg of the transistors' (2 to 8 deg short with the Saleh law).
The stretch row on the model's IM3 (-30 dBc at most) is missed at tt and at the slow corners. That
is the transistors' own linearity, which the model now follows.

The ``twotone`` bench (``signoff sim signoff/enkamp.toml twotone --corner C``) fits the model as
above, finds its 6 dB back-off drive with tones 20 MHz apart, and drives the whole amplifier's
transistors with the same tones (extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Drive, total available
     - Output, model / transistors
     - IM3, model / transistors (low / high)
     - IM5, model / transistors (low / high)
     - ``im3_error_db``
   * - tt
     - -17.1 dBm
     - 10.92 / 11.09 dBm
     - -27.1 / -26.9 / -27.8 dBc
     - -31.4 / -31.5 / -32.4 dBc
     - 0.26 dB
   * - ss_hot
     - -15.6 dBm
     - 9.41 / 9.60 dBm
     - -24.4 / -24.2 / -25.0 dBc
     - -35.4 / -35.4 / -36.7 dBc
     - 0.14 dB

The transistors' two sidebands differ by 0.75 to 0.9 dB, which a static model can't show. The
model lies between them, close to the worse one.

**Burst length.** The block run's levels are bursts of 20 cycles. The output gates' common mode
drops at the start of a burst, because the swing pumps charge through the nonlinear gate
capacitance, and R_g then pulls it back to the rail with a time constant of about 54 ns
(130 cycles). At -15 dBm and tt it sits 10 mV under its idle 838 mV after 20 cycles and 2.6 mV
under after 200. Against 200-cycle bursts (``make model-bursts CORNER=tt``, extracted core, which
runs the model bench with the long bursts added and writes ``model_bursts.csv``):

.. list-table::
   :header-rows: 1

   * - Available power
     - Gain, 200 less 20 cycles
     - Phase, 200 less 20 cycles
   * - -18 dBm
     - +0.08 dB
     - -0.6 deg
   * - -16.5 dBm
     - +0.09 dB
     - -1.1 deg
   * - -15 dBm
     - +0.09 dB
     - -1.6 deg

So the burst is not the continuous wave, whose phase at -15 dBm would sit about 2 deg under the
20-cycle burst's by the time constant above.
The model is still fitted from the 20-cycle bursts, because those are what a two-tone 20 MHz apart
sees. Its envelope repeats every 50 ns, faster than R_g can follow, so the gates' common mode swings
with the envelope about the rail much as it does at the start of a burst. With every block level
run for 200 cycles instead (the ``twotone`` bench at tt with the block run's cycles set to 200,
18 minutes of CPU against 9), the model gave -29.5 dBc against the transistors' -27.0 dBc, 2.5 dB
apart, where the 20-cycle fit is 0.26 dB apart. Tones closer than a few MHz let R_g pull the gates
back to the rail within each beat, so they would see the continuous-wave curve. The model does not
cover that, which would need a gate-bias state with R_g's time constant.

The model's fault is ``output_esd_to_vss``: each output pad takes the kit's ESD diode to vss, which
conducts when the pin swings a diode drop below vss and clips the whole amplifier's output, while
the model's block run keeps the diode to vdd. The signed-off fault, ``supply_decoupling_left_out``,
moved the agreement by only 0.25 to 0.36 dB once the common-mode trap returned the second harmonic
beside the output stage, so that slip is now judged by ``compression_supply_loop`` (see the failure
notes). Both faults run in the faults check of ``signoff run signoff/enkamp.toml``.

Model per output step
~~~~~~~~~~~~~~~~~~~~~

The model's ``fraction`` parameter is the share of output-stage cells that the segment code turns
on. We take the load line as fixed, so a fraction f scales the output stage's gm and its peak
current alike. In the equations above g and Vsat both become f g and f Vsat, u is unchanged, and
the output is f times the whole stage's at every drive. Small-signal gain and the output at which
the stage compresses both move by 20 log f, and the drive at which it compresses stays put.

.. list-table::
   :header-rows: 1

   * - Code (pc2:0)
     - Cells on a half
     - f
     - 20 log f
   * - 3 (111)
     - 20
     - 1
     - 0
   * - 2 (011)
     - 14
     - 0.70
     - -3.10 dB
   * - 1 (001)
     - 10
     - 0.50
     - -6.02 dB
   * - 0 (000)
     - 8
     - 0.40
     - -7.96 dB

The ``model_steps`` bench fits the model at the top step as the model bench does, finds the model's
14 dBm drive there (-13.60 dBm available at tt), and runs the whole amplifier's transistors and the
model with each code's fraction at small signal (-30 dBm) and at that drive. At tt, with
``driver``, ``output_stage`` and ``replica`` from their extraction and the 8-cell base segment
(``signoff sim signoff/enkamp.toml model_steps --corner tt``):

.. list-table::
   :header-rows: 1

   * - Code
     - Transistors at the drive
     - Model at the drive
     - Transistors, small signal
     - Model, small signal
   * - 3
     - 14.00 dBm
     - 14.00 dBm
     - 27.71 dB
     - 27.68 dB
   * - 2
     - 11.17 dBm
     - 10.90 dBm
     - 24.33 dB
     - 24.58 dB
   * - 1
     - 7.97 dBm
     - 7.98 dBm
     - 21.18 dB
     - 21.66 dB
   * - 0
     - 5.83 dBm
     - 6.04 dBm
     - 19.11 dB
     - 19.72 dB

The model's output is within 0.26 dB of the transistors' at every lower code, so the stretch row
``model_steps_against_transistors`` (1 dB) is met. The transistors' steps at the drive are -2.84,
-6.03 and -8.17 dB against the equation's -3.10, -6.02 and -7.96 dB. The small-signal gain falls
faster than 20 log f (0.61 dB more at code 0), because the unsplit cascodes lose more of the signal
at a part of their current, and on the continuous wave the lower codes expand more than the top
one, which takes most of that back. The fraction is kept as the plain equation, and the steps are
judged on the transistors.

Bias code and linearity
-----------------------

The bias code (``ib1``, ``ib0``) sets the output stage's quiescent current to 0.5, 0.75, 1 or 1.25
times its nominal 12 mA. We tried it as a linearity mode. A bench runs at another code with
``--at code_ib1=0 --at code_ib0=1`` (for code 01), which the fixture turns into the pins' levels and
``benches/nominal.spice`` into the nominal current that the benches check their start against, so
every bench keeps code 10 by default. The model is fitted at code 10 only, so the other codes run
the transistor two-tone at code 10's back-off drive as given (bench ``twotone_drive``, which no row
gates). ``make linearity`` runs the two-tone at every code and at code 10 at three more drives, and
``power_cw`` at every code, all at tt on the extracted core, and writes
``doc/datasheet/linearity.csv``.

.. list-table::
   :header-rows: 1

   * - Code
     - Supply current, two-tone
     - Two-tone output
     - IM3 low / high
     - Two-tone PAE
     - PAE at 14 dBm, continuous wave
     - Compression at 14 dBm
   * - 00
     - 24.6 mA
     - 9.32 dBm
     - -23.3 / -23.1 dBc
     - 10.5 %
     - 19.4 %
     - -2.15 dB
   * - 01
     - 28.1 mA
     - 10.42 dBm
     - -25.5 / -25.7 dBc
     - 11.9 %
     - 19.2 %
     - -0.87 dB
   * - 10
     - 31.0 mA
     - 11.09 dBm
     - -26.9 / -27.8 dBc
     - 12.6 %
     - 18.8 %
     - -0.16 dB
   * - 11
     - 33.6 mA
     - 11.55 dBm
     - -27.8 / -29.2 dBc
     - 12.9 %
     - 18.4 %
     - +0.31 dB

More current helps IM3 by 1 to 2 dB a step. We did not separate the cause; with a larger share of
each cycle in conduction, the output devices' gate capacitance, which loads the driver's tank,
should move less with the envelope. Even code 11 stays 2.2 dB short of -30 dBc at the back-off drive, so the code is
not offered as a linearity mode and only code 10 is specified. The lower codes expand by up to
2.15 dB at 14 dBm (a negative compression), which a power sweep at those codes would need to place
its levels (``power_cw`` there runs with ``cw_expansion_db`` set by ``make linearity``), and at code
00 the supply current settles more slowly, so ``power_cw`` runs 400 cycles there.

At code 10 the transistors' IM3 against drive is not a third-order curve. It reads -29.9 dBc at
6 dB under the back-off drive, -24.4 dBc at 3 dB under, -26.9 dBc at the back-off drive and
-27.4 dBc at 3 dB over, following the AM-PM knee, whose phase rise sits over the 5 dB below the
back-off drive.

Stepped output power
--------------------

The output stage's lower gates are split into four segments a half, of 8, 2, 4 and 6 cells of
30 um. Segment 0 is always on, and pins ``pc0``, ``pc1`` and ``pc2`` turn on segments 1 to 3, so a
thermometer code on the three pins gives four steps. The cascodes are not split and their gates
stay at the supply. With a fixed load line the gain and the output at which the stage compresses
both move by about 20 log of the fraction that is on, so 20, 14, 10 and 8 cells give 0, -3.1,
-6.0 and -8.0 dB by fraction. The cascodes are not split, so at the lower codes they run at a part
of their current at full width and the node under them loses more of the signal. That loss is
about 1 dB at code 0 at ss_hot, so the base segment has 8 cells, not the 7 that the fraction alone
would give for -9 dB.

.. list-table::
   :header-rows: 1

   * - Code (pins ``pc2 pc1 pc0``)
     - Cells on a half
     - Nominal step
     - Nominal output at the top step's 14 dBm drive
   * - 3 (``111``)
     - 20
     - 0 dB
     - 14 dBm
   * - 2 (``011``)
     - 14
     - -3 dB
     - 11 dBm
   * - 1 (``001``)
     - 10
     - -6 dB
     - 8 dBm
   * - 0 (``000``)
     - 8
     - -9 dB
     - 5 dBm

Each segment has its own coupling capacitor (its share of the 57.7 um square) and its own gate
bias resistor, whose value keeps its share of the 9.9 kohm that fed all 20 cells. The resistors are
rhigh, 0.5 um wide. In rppd they came to 680 um a side, and their body capacitance cost the top step
0.7 dB (see the failure notes). A segment is turned off at the rail end of its resistors, where no
RF flows: ``Ms`` opens and ``Md`` pulls the resistors' common end to vss, so the off gates sit at
vss and keep their coupling capacitors. ``Md`` takes the gates down in tens of ns. A weak rhigh
pull-down alone took several us, and at ss_cold the transient operating point ended with the off
segments still half on.

An off gate has less capacitance than an on one, so the driver tank would move up by 140 to
335 MHz. Each segment brings a trim, a MIM pair on the driver drains (about 20 fF a cell a side)
joined by a switch that is on while the segment is off. The switch has no ground. Its source and
drain rest at 0.85 of the segment's pin and its gate at 0.6 of ``en``, so a high pin holds it off
with 0.75 to 0.9 V to spare, and a low pin turns it on with 1.8 to 2.2 V. The off switches still
load the drains through their MIMs, so the driver load went from 2.33 to 2.15 nH to keep the top
step's tank centred.

.. list-table::
   :header-rows: 1

   * - Segment
     - Pin
     - Cells
     - Coupling MIM
     - Bias resistor (rhigh, 0.5 um)
     - Trim MIM
     - Trim switch
   * - 0
     - none
     - 8
     - 36.49 um square
     - 8.31 um
     - none
     - none
   * - 1
     - ``pc0``
     - 2
     - 18.25 um square
     - 33.1 um
     - 5.15 um square
     - 16 um
   * - 2
     - ``pc1``
     - 4
     - 25.8 um square
     - 16.6 um
     - 7.3 um square
     - 32 um
   * - 3
     - ``pc2``
     - 6
     - 31.6 um square
     - 11.1 um
     - 8.9 um square
     - 48 um

Every gate in the switches is fed from 0.85 of a pin or from a divider on ``en``, so no device holds
more than 3.06 V at 3.6 V, enabled or not, and with ``en`` low the dividers draw nothing from vdd
(``disabled``, ff_cold: 3.2 nA and 3.06 V at code 3, 34.6 nA and 2.90 V at code 0). A pin draws
about 3 uA from its driver when high, and ``en`` about 10 uA.

Small-signal S21 per code, from ``signoff sim signoff/enkamp.toml sparam --corner C --at
code_pc=N`` on the extracted core of the earlier drawing (before the trims' gate drive was raised,
which added 0.16 dB at code 0, ss_hot, and before the redrawn core, which took about 0.5 dB at tt).
The datasheet has the figures of the final run. S11 stays at -14.4 dB or better and mu_dd and mu_cc at 1.146 or more at every
code and corner run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 3
     - Code 2
     - Code 1
     - Code 0
   * - tt
     - 27.59 dB
     - 24.23 dB
     - 21.09 dB
     - 17.78 dB
   * - ss_hot
     - 24.54 dB
     - 20.69 dB
     - 17.26 dB
     - 13.76 dB
   * - ff_hot
     - 25.68 dB
     - 22.29 dB
     - 18.96 dB
     - 15.45 dB
   * - ff_cold
     - 30.63 dB
     - 27.89 dB
     - 24.76 dB
     - 21.32 dB

The small-signal steps are larger than 20 log of the fraction, by 0.7 dB at code 0 at tt and 1.7 dB
at ss_hot, with the tank centred at every code. The cascodes are not split, so at the lower codes
they carry a fraction of their current at their full width and the node under them loses more of
the signal. On a continuous wave the lower codes expand more than the top one, which takes back
part of it. The ``steps`` bench runs the top step at the drive for 14 dBm (from its small-signal
gain, as ``power_cw`` does), the lower step at that drive, and a third level 0.5 dB across the
step's nominal output for its compression and PAE (``signoff sim signoff/enkamp.toml steps
--corner C --at code_pc=N``, extracted core, 300-cycle levels).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Step at the 14 dBm drive
     - Against nominal
     - Compression at the nominal output
     - PAE at the nominal output
   * - ss_hot
     - 2
     - -3.18 dB
     - -0.18 dB
     - -0.38 dB
     - 13.0 %
   * - ss_hot
     - 1
     - -6.69 dB
     - -0.69 dB
     - -0.34 dB
     - 8.2 %
   * - ss_hot
     - 0
     - -8.97 dB
     - +0.03 dB
     - -0.17 dB
     - 5.0 %
   * - ff_hot
     - 2
     - -2.92 dB
     - +0.08 dB
     - -0.68 dB
     - 10.6 %
   * - ff_hot
     - 1
     - -6.11 dB
     - -0.11 dB
     - -0.75 dB
     - 6.7 %
   * - ff_hot
     - 0
     - -8.22 dB
     - +0.78 dB
     - -0.59 dB
     - 4.0 %

All six are from ``make test`` of 2026-12-23 (``signoff run signoff/enkamp.toml``, extracted core)
with the 8-cell base. With 7 cells code 0 stepped -10.28 dB at ss_hot and missed the 1 dB window,
and -9.59 dB at ff_hot. PAE at ff_hot falls a little short of the estimates of 11.3,
7.2 and 4.5 % at codes 2, 1 and 0, because the driver's share is larger than estimated at the
lower outputs.

Off segments at high drive
~~~~~~~~~~~~~~~~~~~~~~~~~~

The off segments keep their coupling capacitors, so their gates carry the same RF as the on ones,
a fixed fraction of the drive at every code. A drive staircase at code 0 with the 7-cell base, ff_cold, 3.6 V (extracted
core, device currents read by hand; see the failure notes) gave:

.. list-table::
   :header-rows: 1

   * - Available drive
     - Output
     - Off segments' mean drain current
     - Off gate peak
     - Off lower devices' Vgd
   * - -16 dBm
     - 6.2 dBm
     - 44 uA (0.56 % of their share)
     - 0.57 V
     - 3.16 V
   * - -14 dBm
     - 8.7 dBm
     - 475 uA (6.1 %)
     - 0.69 V
     - 3.28 V
   * - -12 dBm
     - 11.4 dBm
     - 1.96 mA (25 %)
     - 0.83 V
     - 3.42 V
   * - 0 dBm
     - 20.2 dBm
     - 32.7 mA (419 %)
     - 1.91 V
     - 4.54 V

The trim switches stay within 2.3 V at every level. A switch in each segment's gate path would
need about 1 kohm um over its width at 2 V of overdrive, so hundreds of um to stay under 10 ohm,
and its capacitance would sit on the top step's tank. A smaller driver swing at the lower codes
can't both keep the off gates under the threshold at 0 dBm and let the on gates reach their step's
output. We therefore state a drive limit for the lower codes: at ff_cold the off segments reach 1 %
of their share near -15.5 dBm available and 3.3 V gate to drain near -14 dBm, just above the top
step's 14 dBm drive there (about -16 dBm). The same staircase at ff_hot gave 0.67 % at -14 dBm,
3.6 % at -12 dBm and 12.6 % at -10 dBm, with 3.10, 3.20 and 3.32 V gate to drain, so 1 % falls near
-13.6 dBm. The top step needs -12.1 dBm for 14 dBm at ff_hot (``steps``, ff_hot), so the limit
does not yet include the top step's drive at every corner. Code 0 is the worst case (13 cells
off in the drawing with the 7-cell base, 12 now); codes 1 and 2 were not run, and the staircase
was not run again on the 8-cell base.

Code change
~~~~~~~~~~~

``make code-change`` runs the ``code_change`` bench at ff_cold: the top step on a continuous wave at
the drive for 14 dBm (from its small-signal gain, as in ``steps``), then all three pins low with
1 ns edges through 10 ohm, and high again 1200 cycles later. The post script takes the output of
every cycle from its fundamental, the settling time to within 0.1 dB of the level of the last 50
cycles at each code, the peak gate-to-drain of the lower devices of every segment and of the
cascodes, and the largest spectral component 0.1 to 10 GHz away from the harmonics over the last
256 cycles at each code. On the extracted core (``make code-change`` of 2026-12-23) the output
went from 13.9 to 6.5 dBm and settled in 279 ns, and back to 14.1 dBm in 233 ns. The lower devices
peaked at 3.11 V gate to drain and the cascodes at 1.61 V. We expect both waits to come from the
segments' gate bias, rhigh resistors of 25 to 99 kohm into their coupling capacitors, though that
was not run on its own. The component nearest the carrier, 28.6 MHz off, reads -72.8 dBc at code 0,
and the output a cycle shows one dip and then a smooth creep, with no ringing.

Bench CPU time
--------------

Measured once with ``signoff sim`` on this machine on the extracted core (fingers merged), one
ngspice thread a run, with eight benches running side by side. The CPU time includes signoff's own
work; quiescent and startup include their mismatch samples, which run in parallel.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - CPU
     - Wall
   * - tone
     - tt
     - 43 s
     - 79 s
   * - sparam
     - tt
     - 12 s
     - 28 s
   * - sparam_nostab
     - tt
     - 13 s
     - 29 s
   * - quiescent (30 samples)
     - tt
     - 319 s
     - 84 s
   * - loop
     - tt
     - 13 s
     - 32 s
   * - startup (10 samples of the project's row)
     - tt
     - 152 s
     - 74 s
   * - power
     - tt
     - 77 s
     - 113 s
   * - power_cw
     - ff_hot
     - 207 s
     - 246 s
   * - model
     - tt
     - 93 s
     - 95 s

On Magic's finger-by-finger extraction the power bench had taken about 13 minutes at tt. The whole
``signoff run signoff/enkamp.toml`` (five corners, three faults, the model bench at every corner)
took 13.6 minutes of wall time in ``make test``, of which the faults took 5.5.

The five block levels added through the AM-PM knee lengthen the model's block run at tt from 47 s
to 73 s, and the whole model bench from 103 s to 141 s of CPU (``signoff sim signoff/enkamp.toml
model --corner tt``, one other run beside it; the whole-amplifier levels took 43 s and 53 s of that
with the machine shared).

With the harmonic rows, ``power_cw`` runs at every corner (4.9 to 6.5 minutes of CPU each, two
300-cycle levels), and ``power_loop`` at two corners, ``disabled`` at five and a fourth fault were
added. In a clean-clone ``.ci/run`` of this revision, ``signoff run signoff/enkamp.toml`` took
1677 s of wall time on 8 cores (spec 1159 s, faults 516 s), and the whole CI 1858 s, over the
30 minutes aimed at. ``make test`` now runs pytest (about two minutes on one core) beside the
sign-off, and the next clean-clone run took 1773 s in all (``signoff run signoff/enkamp.toml``
1705 s, spec 1184 s, faults 520 s). The faults' time is about the sum of each fault's slowest
corner (``power_loop`` at ff_cold, 242 s, and the model at ss_cold, 215 s, in the first run). Once
an added chain level of the model bench ran on its own instead of with the whole chain again, the
faults took 410 s and the clean-clone CI 1648 s. ``make soa`` stays
outside CI (about an hour of CPU). The ``twotone`` bench at tt and ss_hot (about 9 and 6 minutes of CPU, the
block run and fit included) and the denser model block levels (141 s at tt, 103 s before) came next;
in ``make test`` on this machine ``signoff run signoff/enkamp.toml`` then took 1254 s (spec 854 s,
faults 399 s). ``make linearity`` stays outside CI (about 70 minutes of CPU). With the output-power steps (``sparam`` and
``quiescent`` at three more codes at every corner, ``steps`` at three codes at ss_hot and ff_hot,
about 8 minutes of wall time each on the shared machine, and ``model_steps`` at tt), the spec part
of ``signoff run signoff/enkamp.toml`` took 2007 s in a clean-clone ``.ci/run``, and the whole run
2747 s. In ``make test`` of 2026-12-23 with ``make steps-pae`` and ``make code-change`` beside it,
the spec part took 2041 s and the faults 788 s (2832 s in all). The spec part's runs of the first
``make test`` that day add up to about 12300 s, so on 8 cores it can't come under about 26
minutes, and CI stays over the 30 minutes aimed at. The largest shares are ``power_cw`` (five
corners, about 3100 s), ``steps`` (six runs, about 2900 s), ``power`` and ``twotone``.
