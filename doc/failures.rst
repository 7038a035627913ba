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

The sparam bench gave a common-mode mu of 0.968 at tt and 0.778 at ff_cold, near 2.37 GHz (the row
needs 1.05). The driver loads were separate inductors, so the common mode had the full driver gain.
The load is now a centre-tapped winding with its tap on VDD, and mu_cc in band is about 1.48 at
every corner (sparam, schematic).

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

When the drive starts, the nonlinear gate capacitance of the output devices takes charge, and the
output gates and the rail both drop by 10 to 15 mV. They come back through R_g (10 kohm) and the
replica loop over a few hundred cycles, so a 20-cycle level reads a burst with a sagged bias. At
ff_hot and 14 dBm the supply current rose by 1.0 mA and the output by 0.2 dB between cycle 20 and
cycle 300 (300-cycle run, schematic). The power bench keeps its short levels for the sweep, and
``power_cw`` reads the two levels around 14 dBm after 300 cycles at ff_hot, where PAE is least.

Operating points reached only through the transient fallback
------------------------------------------------------------

In the sparam, loop, power and tone benches the whole circuit's operating point fails both gmin
stepping methods and converges only through source stepping or ngspice's transient fallback, which
signoff reports as a note. The sparam, loop and power benches check the output-stage current at
that point against its nominal and fail when it is more than 25 % off, and at every corner run it
was within 0.6 %. The tone bench now makes the same check at the start of its transient. The cause, most likely the replica loop's high DC gain around the gate rail,
has not been traced yet.

Power levels that no longer bracketed 14 dBm
--------------------------------------------

Once the gain rose by the gate shunt, the cold corners reached 14 dBm below the lowest of the
middle levels, and the post script failed at ss_cold and ff_cold, as it should. The middle levels
are now -19 to -9 dBm available in 2.5 dB steps.

Stability network's resistor at 13.5 ohm
-----------------------------------------

The rsil of ``stab`` was drawn 2 um by 2.6 um and read 13.5 ohm at tt, where the original network
has 10 ohm. It is now 3 um by 3 um, 9.95 ohm at tt.

Start-up dead time
------------------

After enable the rail stayed at 0 V for 2 to 5 us. With the rail low, the replica crushes ``i_rep``
against VDD, so the op-amp's input pair sees only 65 mV and its first-stage output slews on about
2 uA into the 5 pF compensation capacitor. A start-up pull-down on that node, released by the rail
itself, brought start-up to 0.52 to 0.81 us at the five corners (startup, schematic).

MIM above the kit's largest device
----------------------------------

The 10 pF cascode-gate capacitor of ``output_stage`` was one 81.6 um square MIM, which fails MIM.g
(at most 5625 um2 a device) in DRC. It is now two 57.7 um MIMs (``m=2``).

Drawn rppd with an even number of segments
------------------------------------------

The replica's 190 um sink resistor is drawn as eight PCell segments. With an even count the PCell
leaves both free ends at its bottom, and LVS found five resistors against three until the resistor
was placed upside down.

Gate-bus via beyond the strap and a notch at the MIM stub
----------------------------------------------------------

The first drawn cells had one Via1 gate tap too many at the outer end of each gate bus (V1.c1) and
a 0.5 um notch where the MIM top-plate stub started below the inset plate (TM1.a). Taps now sit only
between devices, and the stub starts level with the plate.

Drain-to-source coupling in the output rows
-------------------------------------------

The first extracted output stage gave mu_dd 1.022 at 7.5 GHz. Full-height source and drain Metal2
stripes side by side put 84 fF between dp and mp. Source vias and stripes now sit on the lower half
of each row and drain ones on the upper half, which leaves 39 fF.

Extracted core ten times slower
-------------------------------

Simulated from Magic's extraction, the power bench took about 13 minutes at tt against 1 minute on
the schematic, and the continuous-wave bench would have taken about an hour. Magic writes each
5 um finger as a device, and the kit's card gives each its own gate-resistance offset and internal
nodes. ``make pex`` now merges the fingers back into the schematic's 30 um instances and keeps
every wiring capacitance, and the benches take about the schematic's time.

Operating point lost at ss_cold
-------------------------------

In a run of the power bench on the schematic, three of the seven levels at ss_cold stopped with
'Transient op failed, timestep too small', though every level starts from the same deck. The power
decks now give ngspice a ``.nodeset`` at the gate rail's working value, and the levels converge.

Driver curve the model's limiter could not follow
-------------------------------------------------

The model was first two cascaded stages, the driver fitted from the input to the output-stage gate
swing and the output stage from that swing to the load. At tt the driver's swing rises by 0.3 dB up
to -17 dBm available, as the output gates retune its tank, and then sags by 3.4 dB up to 0 dBm. The
limiter with expansion fitted it only to 0.17 dB rms, with 0.32 dB of error at small signal, while
the port-to-load curve of the same run fits to 0.035 dB. The model is now one AM-AM from the input
port to the load, and the output stage's own fit is printed for the record.

Expansion knee below the sweep at ff_cold
-----------------------------------------

At ff_cold the fit placed its expansion knee below the lowest level, so the model's small-signal
gain was 21.6 dB where the transistors give 31.1 dB. The model's sweep for the two-tone drive then
did not reach its target, and the bench stopped. The fit now holds the gain flat below the lowest
level with one anchor point at a tenth of its amplitude.

Saleh AM-PM over the whole sweep
--------------------------------

The transistors' phase rises by 10 to 13 deg and folds back in saturation. A Saleh curve fitted to
every level gave 4.4 deg at 14 dBm where the whole amplifier gives 12 deg (tt). AM-PM is now fitted
up to the first level 1 dB into compression.

Level files named by ngspice
----------------------------

The first model bench named each level's file by its amplitude in a ``foreach`` loop, and ngspice
wrote ``0.0872`` where the script looked for ``0.087200``. The control lines are now written out level
by level with numbered files.

Model parameter called floor
----------------------------

OpenVAF rejects ``floor`` as a parameter name, since it is a Verilog-A function, and its escaped form
was exported as ``floo``, which ngspice then ignored with a warning. The parameter is ``a2_floor``, and
a model run fails on any 'unrecognized parameter' line.

Model output off its equation at the default tolerance
------------------------------------------------------

With ngspice's default reltol of 1e-3 the model's output settled up to 2e-4 of its swing away from
its equation, which moved an IM3 near -55 dBc by 0.2 dB. The model's decks run at reltol 1e-5.

Driver cascodes stressed while disabled
---------------------------------------

The first run of the disabled bench at ff_cold found both driver cascodes with 3.6 V from gate to
drain. The divider that sets ``vcas_d`` had its switch at the top, so with ``en`` low the lower leg
pulled ``vcas_d`` to vss while the driver drains stayed at vdd through their load. The switch is now
an NMOS at the bottom of the lower leg, and ``vcas_d`` rests at vdd, as the output cascode gate
does. The worst device of the RF path then holds 3.05 V.

Enable logic beyond the gate rating at 3.6 V
--------------------------------------------

The same bench reads 3.6 V from gate to source or drain at ff_hot and ff_cold on 19 devices of
``bias`` and ``opamp``. Each inverter of ``en`` and of the bias code puts the whole supply across
the device that is off, each switch that is on has its gate at one rail and both diffusions at the
other, and ``Mnc1``, ``Mpc4``, ``Mpc5`` and the op-amp's ``M6`` sit between the rails they are
pulled to. The four analog devices are fixed (next note). The 17 logic devices are not: they need
the logic on a rail at or below 3.3 V, or switches driven through level shifters, in both cells,
and stand in the pending list as ``logic_rail``. The gate row judges every other device.

Analog devices between the off rails
------------------------------------

Of the 19 devices at 3.6 V in the disabled bench, four were analog: ``Mnc1``, ``Mpc4`` and
``Mpc5`` in ``bias`` and ``M6`` in ``opamp``. Each had its gate on a node that the off state parks
at one rail and a diffusion on a node parked at the other (``iref`` at vss against ``pa`` at vdd,
``pa`` against ``i_tail`` and ``vbias_d`` at vss, ``o1`` at vdd against ``out`` at vss). Moving the
existing switches could not help, because with ``en`` low only the rails are defined, and any node
a switch parks lands on one of them. ``Mpc4`` and ``Mpc5`` now take their gates from ``pc`` and
``Mnc1`` from ``nc``, two new nodes that follow ``pa`` and ``iref`` through two devices in series
when on and are parked at the opposite rail when off. ``M6`` got ``M6c`` in series, with its gate
at vss. None of them adds a current path, and the quiescent point did not move (63.3 mW at tt), but
``M6c`` cost 1.4 to 2.2 dB of loop gain margin (22.3 dB at tt). The start-up devices ``Mkp`` and
``Mk`` then stood out at 3.21 and 3.24 V at ff_hot, with ``kick`` left at 0.36 V by leakage, so
they got series devices of their own (``Mkc``, ``Mkn``) and now hold 2.67 and 3.02 V. Every device
but the 17 of the enable and bias-code logic holds 3.05 V or less.

Common-mode mu at 10 GHz with low-pass output legs
--------------------------------------------------

With the 2f0 blockers in the output legs, mu_cc fell to 1.052 at 10 GHz at tt (``sparam``,
extracted core), where the signed-off network gave 1.89. Above 2f0 the blocker's capacitor carries
the leg's current, so the path from the output port through the bond wire and the legs to the drains
had almost no loss left. Leaving the common-mode trap's inductor out (1.061) or putting 50 ohm
behind 0.2 pF on each pin (1.051) did not help. 5 ohm (rsil) in series with each blocker's
capacitor damps the legs there: mu_cc is 1.178 at tt and at least 1.147 at every corner, for
0.05 dB of Sdd21.

Drain tuning at the fast corner
-------------------------------

The drain traps were first sized so that the drains saw the signed-off load at f0 with the MIMs at
their typical value. At ff_hot, where the MIMs are 10 % low, Sdd21 then came out 0.29 dB below the
signed-off network, whose series capacitor was a Q7 model that doesn't move with the cap corner, and
the output at the same drive 0.40 dB below it (``power_cw``). The four trap capacitors are now 10 %
larger, with their inductors lowered to keep each resonance, which returned 0.2 dB at ff_hot and
took 0.1 dB from ss_hot, where the gain has room.

Harmonics at the load with the signed-off network
-------------------------------------------------

The new continuous-wave rows read H3 at -24.9 to -27.9 dBc and the common-mode 2 f0 at -19.3 to
-19.7 dBc at the five corners (``power_cw``, extracted core), against -40 and -30 dBc. The L-match is
high-pass, so only the drain tank filters 3 f0, and about a fifth of the drains' common-mode 2 f0
current reaches the legs. The fix is the harmonic filter in the output network, with which both
rows are met at every corner.

Drive limit under P1dB at ff_cold
---------------------------------

At ff_cold and 3.6 V the staircase of the ``soa`` bench stays within the ratings only up to
-13.68 dBm available (16.93 dBm out). One step further the output cascode's drain reaches 5.35 V
above its body, the kit's minimum BVDSS being 5.3 V, while the model puts P1dB at 17.7 dBm there. The
drain swings about the supply, so at 3.6 V its peak reaches the breakdown voltage before the stage
compresses. It is not fixed in the circuit, so the datasheet states the drive limit per corner from
``make soa``.

Comparisons in ngspice control lines
------------------------------------

In a probe of the ``soa`` bench's stop rule, ``let window = time > 3.2n`` wrote a file named
``3.2n`` and left a wrong mask, because ``>`` redirects output in ngspice's control language. The
decks compare with ``gt`` and ``lt``.

Staircase record a fraction of a picosecond short
-------------------------------------------------

The ``soa`` run at ff_cold and 3.0 V failed in its post script, which found the record ending
0.44 ps before the last step's end. The deck hands its pause times to ``stop when`` through
``$&``, which ngspice formats to 6 digits, so each pause comes up to 0.5 ps early at 500 ns. The
post script now matches a step's end within 2 ps.

Model IM3 at ss_hot with the output filter
------------------------------------------

With the output filter in place, the model's two-tone IM3 at ss_hot read -28.4 dBc (``model``,
extracted core) against -31.1 dBc with the signed-off network, missing the -30 dBc stretch row,
while tt (-32.3 dBc) and ff_cold (-38.5 dBc) still meet it. The stage now compresses by 0.41 dB at
14 dBm at ss_hot, where the MIMs of the traps are 10 % high, instead of staying flat. The traps'
tuning is not the cause: with the trap capacitors at their exact tuning IM3 at ss_hot is
-29.6 dBc, and 5 % above it -29.0 dBc (PAE at ff_hot 16.55 % and 16.65 %, against 16.72 % for the
design). The model was right to lose the row: the transistor two-tone built since reads
-24.2 dBc at ss_hot (see the note on the model's optimistic IM3 below), and the remaining shortfall
is the amplifier's own linearity.

Decoupling fault no longer caught
---------------------------------

Leaving the 30 pF of supply decoupling out of the core (the model's planted fault) moved the model
agreement to only 0.25 dB at tt, 0.36 dB at ss_hot and 0.25 dB at ff_cold once the common-mode
trap was in place, against a 0.5 dB row. The trap now returns the 2f0 common mode to vss beside the
output stage, so the decoupling carries little of it and the fault no longer trips. The slip stays
as it was and is now judged by ``compression_supply_loop``, the power sweep with a 0.5 nH supply
loop and 15 pF of decoupling, which reads 1.11 dB at ss_hot with the decoupling left out
(``signoff sim ... power_loop --corner ss_hot`` on a patched copy, extracted core). The model's own
fault is now ``output_esd_to_vss``: each output pad takes the kit's ESD diode to vss, which clips
the pin's negative swing in the whole amplifier while the model's block run keeps the right diode,
and the model agreement reads 1.00 dB at tt (``signoff sim ... model --corner tt`` on a patched
copy).

Model two-tone IM3 5 to 6 dB optimistic
---------------------------------------

The first ``twotone`` runs (extracted core) put the transistors' IM3 at the model's 6 dB back-off
drive at -26.6 dBc at tt and -24.2 dBc at ss_hot, where the model gave -32.3 and -28.4 dBc. Its
compression agreed within 0.11 dB, so the error lay in the AM-PM. The block run's phase grows faster
than A^2 from -27 dBm, stops within 3 dB near -15 dBm at tt and then folds back, and the AM-AM is
nearly flat there, so almost all of the IM3 comes from that knee. The Saleh law (2.1 deg rms at tt)
could not follow it, and the block run had no level between -30 and -20 dBm to show it. Holding the
gate rail with 1 uF moved the transistors' IM3 by under 0.1 dB, so the replica loop riding on the
envelope was not the cause. The block run now steps 1.5 dB through the knee, and the AM-PM law has
a rise, a knee and a fold-back (see the design notes), fitted to 0.06 deg rms at tt. The model now
gives -27.1 dBc at tt and -24.4 dBc at ss_hot, 0.26 and 0.14 dB from the transistors
(``signoff sim signoff/enkamp.toml twotone``). The model's stretch row on IM3 is now missed at tt,
ss_hot and ss_cold, as the transistors miss it.

Bias code out of range in the fixture
-------------------------------------

The first guard against a code bit other than 0 or 1 in ``benches/fixture.spice`` used an undefined
parameter in the unused ``.if`` branch. ngspice fills in the parameters of every branch, taken or
not, so every run stopped. The branch now holds a diode with no model, which stops the run only
when that branch is taken.

Continuous wave at the lowest bias code
---------------------------------------

``power_cw`` at code 00 (tt) placed both of its levels above 14 dBm, because it centres them 0.2 dB
under the small-signal estimate and the stage expands by about 2 dB at 14 dBm at that code. Its
supply current also moved 0.164 mA between the last two 50-cycle windows after 300 cycles, against
the 0.15 mA bound. The bench now takes the expected expansion and the length as parameters
(``cw_expansion_db``, ``cw_cycles``, defaults 0.2 dB and 300 cycles), and ``make linearity`` runs
code 00 with 2.0 dB and 400 cycles.

Operating point by the transient fallback
-----------------------------------------

Every bench whose analysis starts from an operating point (``loop``, ``tone``, ``power`` and the
model's chain runs among them) fails direct Newton, dynamic and true gmin stepping and source
stepping, and ngspice falls back to a transient operating point. It lands on the right bias (11.98
mA at tt), but it is not a solved operating point. The logs show singular-matrix warnings at the
extracted replica's folded ``Rs`` segments and at the output segments' gate nodes, so we first
took those nodes for the cause. They are not. A 1 Gohm shunt on every node (``rshunt``) removes the
warnings at tt and the fallback stays. The warnings come from Newton steps that throw those
resistor-only nodes far out, where the kit's ``rppd`` model all but stops conducting.

The cause is the replica loop. With the gate rail held at its solved value, dynamic gmin stepping
converges at tt and at ss_cold. The replica and the op-amp alone, with ideal bias currents, fail
gmin stepping as well, with the schematic replica too and with the op-amp's start-up detector
removed. Even the op-amp alone as a buffer needs gmin stepping. A nodeset on every node of the bias
cell and the op-amp, at the corner's own solved values, converges directly at tt and at ss_cold.
With the bias cell's values rounded to 10 mV it still does, but with the op-amp's rounded to 10 mV
it falls back again. A nodeset with fixed offsets from vdd, taken from tt, converges directly at
tt and ff_hot and falls back at ss_cold, where the op-amp's nodes sit about 70 mV lower. No fixed
nodeset covers the corners, so none has been added, and the benches still rely on the fallback and
on the idle-current check at the start of every transient. This is not fixed.

Thick oxide too close in the composite core
-------------------------------------------

With the replica beside the output stage's p half, the three cells placed together had two TGO.e
errors (thick-oxide edges 0.82 um apart against 0.86 um). The sign-off judged each cell alone, so
it never saw them. The output halves are now 50 um apart with the replica and its ptap ring on the
centre line between them, 2.5 um from the output stage's thick oxide, and the composite has its own
configuration (``signoff/core_top.toml``) with DRC, LVS and one row.

Gain lost to the first via arrays
---------------------------------

The first cut of the redrawn core cost 0.93 dB of S21 (25.97 dB against 26.90 dB at tt, ``sparam``,
extracted core). Each drain had gained 23 fF and each lower-gate segment 4 to 8 fF. The gate taps
were 1.8 um wide and reached 0.7 um above the gate strap, so they sat 0.09 um from the drain stripes
and 0.3 um under the bar above them, and the Metal3 strap covered the whole drain bar 0.3 um from
the cascode gate bus (which also broke M3.f, 0.6 um for wide lines). The taps are now 1.5 um wide
and reach 0.35 um above the strap, and the strap is 10 um along the top of the drain bar. S21 came
back to 26.41 dB. The rest, about 16 fF on each drain, comes from the TopMetal2 exit, the strap and
the wider cascode gate bus, which the repairs need.

Layout fault lost to the redraw
-------------------------------

After the redraw, ``tests/faults/drain_bar_left_out.patch`` no longer applied, and signoff reported
the fault as an error rather than as caught. The patch now matches the new script. The strap's vias
start above the ends of the drain stripes, so that the stripes reach the strap only through the
Metal2 bar and leaving the bar out still floats every upper-row drain.

Top step's gain after the output stage was split
------------------------------------------------

Splitting the output gates into four segments, each with its own bias resistor of 38 um times
20 over its cells in rppd, took S21 at the top step from 27.58 to 26.90 dB (``sparam``, tt,
extracted core). The four resistors came to 680 um of rppd a side against 38 um before, and their
body capacitance at the gate ends pulled the driver tank 40 MHz low. With ideal resistors in their
place S21 came back to 27.68 dB. The resistors are now rhigh, 0.5 um wide and 9.5 to 22 um long,
with the same values.

Tank trims at the top step
--------------------------

The first trims, a switched MIM pair per segment with switches of 12 to 24 um, put the steps within
0.5 dB of their targets but took S21 at the top step to 26.74 dB (tt): each off switch still
loads the driver drains through its MIMs. Doubling the switches' width, which cut their loss at the
lowest step by 0.45 dB, moved the top step's tank peak to 2.34 GHz. The driver load is now
2.15 nH (2.33 nH before), which puts the top step at 27.59 dB with its peak at 2.40 to 2.42 GHz.

Segment switches with en low
----------------------------

The segment switches first took their gates straight from pc0 to pc2. With en low the gate rail
falls to vss, so a switch with its pin at vdd held 3.6 V gate to source at ff_cold, and the trim
switches' gate divider, hung from vdd, drew 1.28 uA against the 1 uA row (``disabled``, ff_cold).
The gates now come from 0.75 of the pin, and the trim gates from half of en, which leaves 2.90 V
as the largest gate stress and 3.2 nA of supply current.

Power benches after the split
-----------------------------

The power, power_cw and soa benches probe the output gates as ``gp`` and ``gn``, which the split
renamed. Segment 0, which is always on, keeps those names at the top level, so the benches and their
post scripts still read the gate of an on device.

Off segments at ss_cold
-----------------------

At ss_cold the lower steps started 35 to 73 % above their share of the quiescent current
(``sparam``, codes 0 to 2). The operating point there falls back to a transient one, which ended
before the off segments' gates had discharged through the 1.4 Mohm rhigh pull-down (the off rails
still at 0.30 to 0.90 V). A switch ``Md`` now pulls each off segment's resistors to vss, driven by a
resistor-loaded inverter from the pin, and code 0 starts at 4.27 mA against 4.2 mA.

Off segments at high drive
--------------------------

A drive staircase at code 0, ff_cold, 3.6 V (2 dB steps, 40 cycles each, extracted core, device
currents read from the extracted devices by hand outside the sign-off) gave the off segments 44 uA
of mean drain current at -16 dBm available (0.56 % of their 7.8 mA share) and 475 uA at -14 dBm
(6.1 %), and the off lower devices 3.16 and 3.28 V gate to drain. At 0 dBm available they carried
33 mA, more than four times their share, with 4.54 V gate to drain and the off gates swinging
1.9 V peak. The gate swing is a fixed fraction of the drive, so the bias switches can't hold a
segment off, and a series switch in each gate path would need hundreds of um to stay under 10 ohm
at the top step. The lower steps therefore get a drive limit of their own (see the design notes).
The same staircase at ff_hot gave 3.6 % of the share at -12 dBm available, the top step's 14 dBm
drive there, so the drive limit for code 0 (near -13.6 dBm at ff_hot) still falls short of it.

Lowest step at ss_hot
---------------------

At code 0 the step at the top step's 14 dBm drive came out at -10.47 dB at ss_hot against -9 dB
nominal (``steps``, extracted core). The tank was centred at every code, and the trims' loss was
only part of it: raising the trim switches' gate drive to 0.6 of en gave back 0.2 dB (-10.28 dB).
The rest comes from the unsplit cascodes, which at code 0 carry 7/20 of their current at full width.
Segment 0 now has 8 cells and segment 1 has 2, so codes 1 to 3 keep 10, 14 and 20 cells. Code 0
steps -8.97 dB at ss_hot and -8.22 dB at ff_hot (``signoff sim signoff/enkamp.toml steps --corner C
--at code_pc=0``, extracted core), within 0.78 dB of nominal at both.

Model agreement after the segments
----------------------------------

With the segments, trims and the 2.15 nH driver load in the core, ``model_agreement`` rose to
0.72 dB at ss_hot against 0.5 dB (``signoff run signoff/enkamp.toml``, extracted core). The model's
block run still loaded the driver with the old single coupling capacitor and rppd resistors and no
trims, so its tank sat about 60 MHz away from the whole amplifier's. The coupling, segment switches
and trims are now one subcircuit, ``output_coupling``, which the core and the block run both
place. Its switches' pull-downs then loaded the block run's 1 Mohm servo resistor and left the
output stage at a quarter of its current, so the servo now feeds the rail through 1 kohm into 1 mF
(the same 1 s). The agreement is 0.02 dB at tt, 0.04 dB at ss_hot and 0.13 dB at ff_hot
(``signoff sim signoff/enkamp.toml model --corner C``).

Decoupling fault stopped at the operating point
-----------------------------------------------

Once the segment switches and trims came in, the planted fault ``supply_decoupling_left_out`` no
longer reached its row. With the decoupling left out, ``power_loop`` at ff_cold failed Newton and
both stepping methods as every whole-amplifier bench does, and then ngspice's transient operating
point stopped on the output pads' ESD diodes (timestep too small, default 100 ns steps over
10 us). The fault gave no value at ff_cold instead of a miss. ``power`` and ``power_loop`` now go
straight to the transient operating point in 10 ns steps over 2 us (``optran 0 0 0 10n 2u 0``),
which converges with and without the decoupling and skips the stepping methods that fail anyway.
With the fault, compression at 14 dBm is 0.79 dB at ff_cold and 1.15 dB at ss_hot, so the row
catches it at ss_hot; without it, 0.27 dB at ff_cold, and ``power`` gives the same bias at tt and
ss_cold (``signoff sim signoff/enkamp.toml power_loop --corner C`` on a patched copy and on the
design).

Operating points after the 8-cell base segment
----------------------------------------------

The first whole run with the 8-cell base segment (``make test``) lost three S-parameter runs,
``sparam`` at tt and at ff_cold code 0 and ``sparam_nostab`` at ss_cold, to the same stall of
ngspice's default transient operating point that the decoupling fault had met. The S-parameter
runs now go straight to the transient operating point in 10 ns steps over 2 us as the power
benches do, and all three converge to their verified bias (``signoff sim signoff/enkamp.toml
sparam --corner C``).

Code change held too briefly
----------------------------

The first ``code_change`` run held code 0 for 400 cycles (164 ns). The post script refused it,
because the output still moved 1.26 dB over the last 50 cycles before the pins rose again. The
output takes about 250 to 300 ns to settle within 0.1 dB, which we put down to each segment's gates
reaching their new bias through its rhigh bias resistors (25 to 99 kohm) into the coupling
capacitors. The bench now
holds each code for 1200 cycles (492 ns), and signoff's limit for it is 90 minutes, because the
run took longer than the 30 minutes first allowed with a sign-off running beside it.
