Design failures
===============

Output-stage gate input with a real part of 36 ohm
--------------------------------------------------

The first RF chain gave 11 dB of differential S21 where about 25 dB was expected. The driver's tank
was loaded by the output-stage gate, which read 36 - j62 ohm at 2.44 GHz. The kit's hv MOS card
adds its gate resistance offset (rgo) once per instance, whatever the finger count, so a single
600 um instance with 120 fingers carried the gate resistance of one small cell. The devices are now
arrays of 30 um cells (6 fingers each), 10 per driver half and 20 per output half, which is also how
they will be drawn. The gate then reads 2.6 ohm in series, and S21 rose to 23 dB.

Balun windings in the wrong sense
---------------------------------

With both halves written from the tap to the drain and a positive coupling, the common mode saw
L(1+k) and the differential mode L(1-k). The halves are now written as one series winding from one
drain through the tap to the other, so the differential mode sees L(1+k) and the 2f0 common mode
L(1-k).

Mixed-mode port pairing
-----------------------

The first mixed-mode conversion paired rfin_p with rfout_p and gave Sdd11 above 0 dB. scikit-rf's
se2gmm pairs ports 1 with 2 and 3 with 4, which is the bench's own order, so no reordering is done.
A test with through lines in both senses now guards the pairing.

Common-mode mu below 1.05
-------------------------

The sparam bench gives a common-mode mu of 0.968 at tt and 0.778 at ff_cold, near 2.37 GHz (the
row needs 1.05). The driver loads are separate inductors, so the common mode has the full driver
gain. Not fixed yet, so it stays in ``signoff/pending``.

Power bench that could not run
------------------------------

The first power deck saved nodes that do not exist (``xdut.xcore.vssi``), wrote every level to one
file (``power_$amp.data`` reads a variable named ``amp.data``), and ran each ``tran`` from the last
solution, so later levels began with the drains near 0 V. Its post script imported functions that
had never been written. The deck now runs ``reset``, the level's ``alter`` and ``tran`` for each
level, writes ``power_{$amp}.data``, and puts the starting output-stage current in each file, which
the post script checks against the nominal. The loop deck had the same kind of fault
(``xdut.vddi``) and now probes ``vdd_pin``.

Gate bias that sags under drive
-------------------------------

With drive applied, the output-stage gates lose part of their DC bias and take about 600 cycles to
recover through R_g (10 kohm) and the coupling capacitor. A 20-cycle level therefore reads a burst:
at 14 dBm a continuous wave gave 0.5 dB more expansion than the bench (600-cycle runs at tt and
ff_hot). Not fixed yet. The offsets are recorded in the design notes and the item stands in
``signoff/pending``.

Operating points reached only through the transient fallback
------------------------------------------------------------

In the sparam, loop, power and tone benches the whole circuit's operating point fails both gmin
stepping methods and converges only through source stepping or ngspice's transient fallback, which
signoff reports as a note. The sparam, loop and power benches check the output-stage current at
that point against its nominal and fail when it is more than 25 % off, and at every corner run it
was within 0.6 %. The tone bench has no such check yet. The cause, most likely the replica loop's high DC gain around the gate rail,
has not been traced yet.
