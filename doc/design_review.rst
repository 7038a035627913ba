Design review
=============

The plan was reviewed before design work began, by reading and hand calculation from the kit's
process figures and model cards. A later reading of the plan and the specification added cases
13 to 15. Each case is kept here with what changed and the run or test that covers it. Figures
named below come from the runs listed in the design notes.

Serious
-------

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The gain budget credited the devices with more gm than they give and the output stage
       with the differential load line, so S21 came out 14 to 18 dB at tt.
     - serious
     - Driver about 300 um and output stage about 600 um, gain recomputed as transducer gain
       including the input match's voltage step-up, gm taken from kit sweeps.
     - ``s21`` row at every corner; gm/Id sweeps ``sizing/gm_id.sp`` at tt and ss, 85 C
   * - 2
     - mu sat at about 1.00 at 10 MHz, because a series DC block leaves each port looking into an
       open with almost no loss.
     - serious
     - Every RF pin has a resistive path to ground on the port side of its DC block.
     - ``mu_differential`` and ``mu_common`` rows over exactly 10 MHz to 10 GHz
   * - 3
     - Compression at ss, 3.0 V, 85 C passed 1 dB once the choke's DC drop, the cascode's triode
       drop and the output stage's loss of large-signal Gm were counted.
     - serious
     - Output devices widened to about 600 um, quiescent current chosen from the output stage's
       AM-AM sweep, compression budgeted per stage.
     - ``compression`` row at every corner; knee and AM-AM sweeps in ``sizing/``
   * - 4
     - The class-AB second harmonic is common-mode. Separate chokes would let each drain swing 1 to
       2 V at 2f0, into the knee at 3.0 V and past the stress budget at 3.6 V.
     - serious
     - Centre-tapped coupled balun with the tap on VDD, so the common mode sees L(1-k).
     - ``power`` bench prints the common-mode 2f0 drain amplitude and the peak device voltages at
       14 dBm and at saturation
   * - 5
     - The replica loop can rest at zero current after enable, with x and y both at VDD and the
       op-amp blind.
     - serious
     - A 20 uA sink from y, switched by ``en``, sets x - y to about 40 mV at zero current.
     - ``startup`` row at every corner, and the project's ``startup_mismatch`` row (10 samples at
       ss_cold and ff_hot); ``loop`` fails when it finds no unity-gain crossing
   * - 6
     - PAE at 3.6 V had little room against the 46.4 mA that 15 % allows.
     - serious
     - One current ledger at 3.6 V and 14 dBm, kept in the design notes.
     - ``pae`` row at every corner; the ledger in the design notes
   * - 7
     - The CPU budget left out the fault runs and the extracted netlist.
     - serious
     - Ten power levels, the model fault at one corner, and bench times on the extracted core
       before the budget is set.
     - ``.ci/run`` prints its wall time and each configuration's; bench CPU times in the design
       notes
   * - 13
     - With the fixed-R Q7 model a centre-tapped pair has a differential Q of 7(1+k), about 12.6,
       so winding loss is understated by nearly half.
     - serious
     - Each half-winding carries R = 2 pi f0 L (1+k) / 7, so the complete winding has a
       differential Q of 7; efficiency, Ropt and clip margin recomputed from that network.
     - ``spice/networks.spice`` (balun); ``power`` and ``sparam`` rows
   * - 14
     - A model agreement figure taken as a signed difference passes any large negative error.
     - serious
     - ``compression_error_db`` is the absolute difference, with tests in both orders.
     - ``model_agreement`` at every corner; ``tests/test_model_fit.py``
   * - 15
     - The stress budget compared Vds with BVDSS, but the cascode's body sits on the grounded
       substrate, so its drain-to-body voltage reaches the full drain peak.
     - serious
     - The ``power`` bench prints the peak drain-to-body voltage, compared in the design notes with
       the kit's figure for a grounded body.
     - ``power`` bench figures ``vdb_peak_14`` and ``vdb_peak_sat``; design notes

Minor
-----

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 8
     - A tone at -10 dBm drives past Psat and hides lost small-signal gain.
     - The function rows drive at -25 dBm.
     - ``tone`` bench
   * - 9
     - The S-parameter ports and the power load saw different DC circuits.
     - DC blocks toward every port, every bench loads 50 ohm per leg to ground.
     - every bench (shared fixture)
   * - 10
     - At the driver gate the 10 ohm network barely changes out-of-band loss.
     - ``stab`` sits on the 50 ohm side of the input match.
     - ``sparam`` bench; mu with and without it is for the datasheet
   * - 11
     - Body effect puts y near 1.6 V at ss, 3.0 V, -40 C, leaving little room under the op-amp
       pair.
     - Simple uncascoded tail.
     - ``quiescent`` and ``loop`` rows at ss_cold
   * - 12
     - A 1 MHz GBW with an undegenerated pair needs a 32 to 48 pF Miller capacitor.
     - Degenerated input pair, Cc under 10 pF.
     - ``opamp`` schematic; ``loop`` rows

Review of the first cut
-----------------------

The first cut on transistors was run at the five corners on the schematic and read against the
plan. Each case below was seen in one of those runs. Where the first cut's last landing had already
fixed a case, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the power levels in separate files, every level after the first started from the last
       solution, with the drains at -0.04 to -0.09 V and 3 to 8 mA from the supply, and
       ``wrdata power_$amp.data`` wrote every level to one file.
     - serious
     - Already fixed in the first cut's last landing: each level runs ``reset``, its ``alter``,
       then ``tran``, writes ``power_{$amp}.data``, and the post script fails when a level's
       starting idle current is more than 25 % off nominal.
     - ``power`` bench at every corner; ``test_wrong_starting_idle_current_fails``,
       ``test_missing_level_fails``
   * - R2
     - ``loop.sp`` saved ``xdut.vddi`` and ``power.sp`` saved ``xdut.xcore.vssi``, nodes that do
       not exist.
     - minor
     - Already fixed in the first cut's last landing: both decks save only nodes of the netlist.
     - ``loop`` and ``power`` benches (ngspice voids a run on an unknown vector)
   * - R3
     - mu_cc was 0.968 at tt and 0.778 at ff_cold near 2.37 GHz (Scc21 +11 to +16 dB), because the
       driver's separate load inductors gave the common mode the full driver gain.
     - serious
     - The driver load is a centre-tapped coupled winding (``driver_load``, 2.33 nH halves,
       k 0.8) with its tap straight on the decoupled VDD. Tap resistors of 0, 5 and 10 ohm were
       run at four corners and 0 ohm kept (design notes).
     - ``mu_common`` row at every corner; the tap runs in the design notes
   * - R4
     - Sdd21 was 20.16 dB at ss_hot and 26.2 dB at ff_cold, with no margin for extraction at the hot
       corner.
     - serious
     - Gate shunt raised from 200 to 810 ohm with the input leg redone (10 pF, 6.8 nH), output-stage
       idle current raised to 6 mA a side, driver current lowered to 3 mA a side. The stability
       network stays, and ``sparam_nostab`` records what it does.
     - ``s21`` and ``s11`` rows at every corner; ``sparam_nostab`` figures in the design notes
   * - R5
     - PAE at 14 dBm was 15.4 % at ff_hot (162 mW at 3.6 V), too close to the 15 % row before
       extraction.
     - serious
     - Driver current lowered to 3 mA a side with the gain that the shunt and the output-stage idle
       current returned; the ledger at 3.6 V comes from the power bench at ff_hot. The power bench
       reads a burst, so ``power_cw`` reads a 300-cycle continuous wave at ff_hot.
     - ``pae`` row at every corner; the project's ``pae_continuous_wave`` row at ff_hot; the ledger
       in the design notes
   * - R6
     - The minimum of mu_dd, 1.063 at ss_hot, was 1/abs(Sdd22) of the 1.5 kohm output port paths at
       10 MHz.
     - minor
     - Each output pin also has 655 ohm behind a 100 nH Q7 inductor to ground, which loads it at
       10 MHz and costs 0.12 to 0.13 dB of output in band.
     - ``mu_differential`` and ``mu_common`` rows at every corner
   * - R7
     - At 14 dBm the gain stood 0.69 to 0.84 dB above small signal, so ``compression_db`` was
       negative and met the lone maximum only by its sign.
     - minor
     - ``compression_db`` is listed in the power bench's ``as_printed`` (the first cut's last
       landing), and the output-stage idle current was raised from 3.5 to 6 mA a side from the
       AM-AM sweep, which turns the expansion into a small compression.
     - ``compression`` row at every corner; AM-AM sweep in ``sizing/output_stage.md``
   * - R8
     - After enable the output-stage current stayed at zero for about 3.5 us (tt) and 5.9 us
       (ss_cold). The op-amp's first-stage output slewed on about 2 uA, because with the rail at
       0 V the replica squeezes ``i_rep`` and the input pair sees 65 mV.
     - minor
     - A start-up pull-down in the op-amp sinks 25 uA from that node while the rail is low and lets
       go before the rail reaches its working value. Start-up is 0.52 to 0.81 us at the five
       corners (schematic).
     - ``startup`` row at every corner and the project's ``startup_mismatch`` row (10 samples at
       ss_cold and ff_hot)
   * - R9
     - The power sweep cost 230 s a corner at tt (ten levels of 40 cycles).
     - minor
     - Seven levels (small signal, five around 14 dBm, one near saturation) of 20 cycles, read
       over cycles 12 to 20 (the first cut's last landing): 61 s at tt.
     - bench CPU times in the design notes
   * - R10
     - The loss of the stability network's 1.0 nH inductor was 6.28 ohm (Q 2.4) where its comment
       said 2 pi f0 L / 7, and its rsil read 13.5 ohm at tt where 10 ohm was meant.
     - minor
     - The loss is written as ``{twopi*f0*1.0n/7}`` (2.19 ohm) in the cell, and the rsil is 3 um
       by 3 um (9.95 ohm at tt).
     - ``sparam`` and ``sparam_nostab`` at every corner
   * - R11
     - ``python/enkamp.egg-info`` was in git, the bench fixture was written out again in four
       decks, and the rsil of ``stab`` had its body on a signal terminal.
     - minor
     - The egg-info is ignored and out of git, and every bench includes ``benches/fixture.spice``
       (the first cut's last landing). The rsil's body is now on ``vss``, a new pin of ``stab``.
     - ``.gitignore``; every bench deck

Second round
------------

The revision after the first cut was read by a reviewer who had no part in it, with the
specification, the plan and the first cut's netlists, and checked against the first cut's runs.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - A tap resistor of some tens of ohm in the driver's centre-tapped load adds to the
       common-mode load and returns the common-mode gain (+2.9 dB with 30 ohm at tt).
     - serious
     - Tap fed straight from the decoupled VDD, chosen from runs at 0, 5 and 10 ohm.
     - ``mu_common`` row at every corner; the tap runs in the design notes
   * - 17
     - A gm-holding driver bias would spend the PAE margin at ff_hot (about 2.7 mA more).
     - serious
     - Hot gain taken passively (gate shunt, output-stage idle current), driver current lowered;
       no gm-holding bias.
     - ``s21`` and ``pae`` rows at every corner; the ledger from ``power`` at ff_hot
   * - 18
     - A polynomial AM-AM on a Rapp curve is unbounded or folds over.
     - serious
     - Expansion inside the limiter, bounded and monotonic for 0 <= b2 <= 3 a2; the fit keeps
       b = 3 a s with 0 <= s <= 1 and p >= 1.
     - ``tests/test_model_behaviour.py`` (the compiled model rises and stays below Vsat up to
       10 dB past its 1 dB compression drive); ``model_agreement`` at every corner
   * - 19
     - Fitting the driver into a fixed capacitor drops the tank's detuning by the swinging output
       gate capacitance (up to 0.6 dB).
     - serious
     - The model's block run (``benches/model_blocks.spice``) loads the driver's tank with the
       biased output stage on its balun, output legs and load, and reads the output-stage gate
       swing and the load from that one run.
     - ``model_agreement`` at every corner
   * - 20
     - The CPU budget no longer held with the measured power bench, faults and extraction.
     - serious
     - Seven 20-cycle power levels; the continuous wave only at ff_hot; faults aimed at ``sparam``
       and ``quiescent``; every bench timed on the extracted netlist.
     - ``.ci/run`` prints its wall time; bench CPU times in the design notes
   * - 21
     - ``reset`` undoes earlier ``alter`` commands, so a ``reset`` between a level's ``alter`` and
       its ``tran`` runs every level at the deck's own amplitude.
     - minor
     - Order per level: ``reset``, ``alter``, ``tran``.
     - ``power`` and ``power_cw`` decks; the post script's check of each level's starting current
   * - 22
     - The stage expanded by 0.84 dB at 14 dBm at tt with the plan's idle current.
     - minor
     - Idle current chosen from the AM-AM sweep (6 mA a side); ``compression_db`` in
       ``as_printed``.
     - ``compression`` row at every corner; ``compression_continuous_wave`` at ff_hot
   * - 23
     - The envelope has an infinite derivative at zero drive, so the model's operating point fails.
     - minor
     - Work in A^2 with a floor of 1e-18 V^2; p >= 1.
     - ``model/enkamp_model.va``; ``tests/test_model_behaviour.py`` (the floor reaches the
       model, and every sweep level starts from the zero-drive operating point)

Building the model met four more cases, numbered M1 to M4 here so that they stand apart from the
later review's own numbers, each checked by the run or test named with it.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The driver's gate swing rises by 0.3 dB as the output gates retune its tank and then sags
       slowly, which the limiter form follows only to 0.17 dB rms, with 0.32 dB of error at
       small signal (block run at tt).
     - serious
     - One AM-AM from the input port to the load, fitted to the block run (0.03 to 0.06 dB rms).
       The output stage alone is still fitted against its gate swing from the same run and
       printed beside it.
     - ``model_agreement`` at every corner; ``fit_amam_rms_db`` and
       ``output_stage_fit_rms_db`` printed by the model bench
   * - M2
     - A fit is free below the lowest level, and at ff_cold one put its expansion knee there,
       with a small-signal gain of 21.6 dB against the transistors' 31.1 dB, and the bench
       stopped when the model's sweep for the two-tone drive did not reach its target.
     - serious
     - The gain is held flat below the lowest level by one anchor point at a tenth of its
       amplitude.
     - ``tests/test_model_fit.py``; the model bench at ff_cold
   * - M3
     - The transistors' phase rises by 10 to 13 deg and then folds back in saturation, which no
       Saleh curve follows (3.9 deg rms over the whole sweep at tt).
     - minor
     - AM-PM is fitted up to the first level 1 dB into compression, where the model is used, and
       the transistors' AM-PM at 14 dBm is printed beside the model's. The Saleh curve has since
       given way to a law with a rise, a knee and a fold-back (finding 45 below).
     - ``tests/test_model_fit.py``; ``ampm_deg`` and ``ampm_chain_deg`` from the model bench
   * - M4
     - The block run biases the driver from an ideal 50 uA into a copy of the bias cell's diode
       and holds the gate rail by a slow servo, so a slip above the blocks would not reach the
       model.
     - minor
     - The model bench runs the whole amplifier, with its own bias cell, replica loop, supply
       bond wires and decoupling, at small signal and about 14 dBm, and compares.
     - planted fault ``supply_decoupling_left_out``, caught by ``model_agreement``

Third round: beyond the specification
-------------------------------------

The plan's work beyond the specification (the harmonic filter, stepped output power and the
repairs) was read by a reviewer with no part in it, by hand calculation on a per-side model of the
output network, and the signed-off design was read again with its own benches. The rows below keep
that review's numbers. They cover the output network, the pads, the safe operating area, the
disabled state and the supply loop; the review's findings on stepped output power, the drawn core's
repairs and linearity belong to later work and are not listed here.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - Pin traps cost 1.1 dB at f0 once the Q7 match absorbs their shunt reactance, against the
       0.5 dB budget.
     - serious
     - No pin traps. A 2f0 blocker (parallel LC) is each leg's series element, the 3f0 traps and
       a common-mode 2f0 trap sit at the drains and tune them in place of the old series
       capacitors, so the match is derived with them. The filter, shunt spirals, ESD diodes, pads
       and bond wires cost 0.22 dB of small-signal gain and 0.24 to 0.33 dB of output at the same
       drive (``power_cw`` at ff_hot with and without).
     - ``h2_continuous_wave``, ``h3_continuous_wave``, ``common_mode_2f0_continuous_wave`` and
       ``pae_continuous_wave`` at every corner; the cost runs in the design notes
   * - 25
     - The kit MIM moves 10 % at the ss and ff corners while the Q7 inductors don't, so a pin
       trap's 2f0 notch loses 4 to 5 dB there.
     - serious
     - The common mode is kept from the legs by the series blocker (about 20 dB even with the MIM
       off) and taken at the drains by a trap that the differential signal doesn't flow through;
       the trap capacitors are sized 10 % above their typical tuning for the fast corners. The row
       is at -30 dBc.
     - ``common_mode_2f0_continuous_wave`` at every corner, with wcs capacitors at ss and bcs at ff
   * - 29
     - Traps built with Q7 capacitors have 15 and 8.8 ohm of loss and cost 9 % and 24 % at f0.
     - minor
     - Every trap and blocker capacitor is a kit MIM (``cap_cmim``) on the die; only the inductors
       are Q7 parts.
     - ``spice/networks.spice`` (``output_leg``, ``drain_traps``); the harmonic and PAE rows
   * - 30
     - The driver's share of the supply at 3.6 V is 8.0 mA, not 11 mA, which moves the estimates of
       PAE at the lower steps.
     - minor
     - The driver's current at 14 dBm is read from its winding's drop and stated in the
       datasheet's ledger.
     - ``power`` at ff_hot (``idrv_ma_14``); the datasheet's supply-current table
   * - 31
     - A buildable 10 to 20 nH choke ahead of the 655 ohm takes 6 to 7 % of the output, not 1.4 %.
     - minor
     - The choke and the 1.5 kohm are replaced by a 10 nH on-die shunt spiral with 5 ohm of
       winding, whose Q7 loss (about 4.7 % of the output) is counted in the filter's cost.
     - the cost runs in the design notes; ``mu_differential`` and ``mu_common`` at every corner
   * - 32
     - The low-pass L-match lowers the common-mode 2f0 by only about 1.4 dB.
     - minor
     - The common mode is handled by the 2f0 blocker and the common-mode trap, not by the match.
     - ``common_mode_2f0_continuous_wave`` at every corner; the options table in the design notes
       (without the common-mode trap the common mode reads -29.0 dBc at ff_hot)
   * - 33
     - At 3.6 V the datasheet held the drive to -14 dBm, below the drive that 14 dBm needs at
       ff_hot, and the stress came from 20-cycle bursts at 3.6 V only.
     - serious
     - A settled continuous-wave staircase in 0.5 dB steps at every corner, and at ff_cold and
       ss_hot at the lower supplies, places the last drive within the ratings; the datasheet
       states the limit per corner as an output power.
     - ``make soa`` (bench ``soa``, ``tests/test_soa.py``), recorded in ``doc/datasheet/soa.csv``
       and the datasheet's safe-operating-area table
   * - 39
     - The 100 nH Q7 choke on each output pin has its self-resonance far below the band and can't
       be built as modelled.
     - serious
     - A 10 nH TopMetal2 spiral from each pin to vss, modelled with 5 ohm of winding, Q 7 at f0
       and 50 fF for a self-resonance near 7 GHz. Its winding sets mu at 10 MHz (1.227).
     - ``mu_differential`` and ``mu_common`` at every corner
   * - 42
     - With en low the driver cascodes held 3.6 V gate to drain (vcas_d at vss, drains at the
       supply).
     - serious
     - vcas_d rests at vdd while disabled. Four analog devices of the bias cell and op-amp that sat
       between the off rails now share the supply with a series device. The logic still holds
       the whole 3.6 V supply in either state.
     - ``disabled_supply_current``, ``disabled_gate_stress_rf``, ``disabled_junction_stress`` at
       every corner (bench ``disabled``, ``tests/test_disabled.py``); ``disabled_gate_stress``
       pending for the logic
   * - 43
     - The decoupling, the balun tap and the output stage's sources shared one ideal node.
     - serious
     - The tap and the sources reach the decoupling through a stated loop inductance; the
       datasheet states at most 0.5 nH and at least 15 pF, from a power sweep with both.
     - ``compression_supply_loop`` and ``pae_supply_loop`` at ss_hot and ff_cold (bench
       ``power_loop``); the decoupling is not drawn yet
   * - 44
     - The RF pins had no ESD device and the benches no pad or bond wire.
     - serious
     - The output pins face pads and carry the kit's ``diodevdd_2kv`` and the shunt spiral as the
       discharge path to vss, which keeps the swing inside the clamps; every bench with the output
       load puts a 100 fF pad and a 1 nH bond wire between the pin and its load, and the matches
       were derived again with them. The input pins face the transceiver on the die.
     - ``benches/output_pads.spice`` in every such bench; every ``sparam``, ``power`` and
       ``power_cw`` row at every corner

Linearity
~~~~~~~~~

The same review's finding on linearity, covered by the transistor two-tone built for it.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 45
     - The model's two-tone IM3 at 6 dB back-off met the stretch row, but a transistor two-tone
       disagreed by more than 5 dB, toward missing it. The compression agreement at 14 dBm does not
       pin down the curvature below compression, the AM-PM or a bias that follows the envelope.
     - serious
     - A transistor two-tone on the extracted core, 20 MHz apart at the model's own back-off drive,
       found the model 5.5 dB optimistic at tt. The cause is the AM-PM: the phase rises steeply
       below the back-off drive and then stops, which the Saleh law could not follow, while a
       stiff gate rail moved the transistors' IM3 by under 0.1 dB. The model's AM-PM now has a
       rise, a knee and a fold-back, fitted from block levels 1.5 dB apart, and agrees within
       0.26 dB. The stretch rows on IM3 now miss, with the transistors, and no bias code reaches
       -30 dBc.
     - ``im3_model_against_transistors`` and the stretch row ``im3_transistors`` at tt and ss_hot
       (bench ``twotone``, ``tests/test_twotone.py``); the bias-code table of ``make linearity``


Stepped output power and the redrawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same review's findings on the output-power steps, the drawn core and the replica, with the run
that covers each. Where a finding is still open, its item in ``signoff/pending`` says so.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - A segment turned off at its cascode gate alone leaves 3.8 to 4.9 V across that gate and the
       shared drains at 3.6 V, and still conducts at 1.8 V.
     - serious
     - Only the lower gates are segmented (8, 2, 4 and 6 cells a half). An off segment's gates go
       to vss through their own bias resistor, switched at its rail end, and every cascode gate
       stays at the supply.
     - ``disabled`` rows at every corner and code 3; the off segments' stress at high drive is a
       hand-run staircase (code 0, ff_cold and ff_hot, design notes), not yet a row
       (``off_segments`` in ``signoff/pending``)
   * - 27
     - Off gates shorted at RF would put their coupling capacitors on the driver tank and move it
       to about 1.6 GHz. Even biased off, an off gate has less capacitance, so the tank moves up and
       the steps come out uneven.
     - serious
     - Each segment keeps its coupling capacitor and its gates are held only through their bias
       resistor. A switched MIM pair of about 20 fF per cell across the driver drains is joined
       while the segment is off, and the driver load went to 2.15 nH for the trim switches'
       capacitance.
     - ``step_size``, ``step_compression`` at ss_hot and ff_hot; ``s11_lower_steps``,
       ``mu_differential_lower_steps``, ``mu_common_lower_steps`` and
       ``quiescent_current_lower_steps`` at every corner (benches ``steps``, ``sparam``,
       ``quiescent``). Code 0 missed at ss_hot with a 7-cell base and lands within 0.78 dB with 8 cells
   * - 28
     - Power, ``sparam`` and ``quiescent`` at every code and corner, the code change and the model
       per step would take CI past 30 minutes.
     - minor
     - The lower codes' power runs at ss_hot and ff_hot only, the model per step at tt only, and
       the code change is a make target (not built yet, ``code_change`` in ``signoff/pending``).
     - ``.ci/run`` prints its wall time and each configuration's; the CPU table in the design notes
   * - 30
     - The driver's share at 3.6 V is 8.0 mA, not 11 mA, so the step PAE estimates were wrong.
     - minor
     - Estimates of 11.3, 7.2 and 4.5 % at ff_hot.
     - The stretch row ``step_pae`` at ss_hot and ff_hot; PAE against output at each step in the
       datasheet (``make steps-pae``)
   * - 34
     - The three cells placed together had two TGO.e errors, which the sign-off of each cell alone
       did not see.
     - minor
     - The replica was moved into a 50 um gap on the centre line, 2.5 um inside a tap ring from the
       output stage's thick oxide.
     - ``signoff/core_top.toml``: DRC and LVS of the composite ``core`` against
       ``layout/core.spice``, and its row ``composite_mirror``
   * - 35
     - The coupling-capacitor islands were reached by single vias (about 20 ohm against 6.5 ohm of
       reactance at f0) and the gate buses by about 11 ohm.
     - serious
     - Via arrays at every island (about 0.7 ohm) and gate tap, and a via array and wider line on
       the driver's bias path.
     - The wiring-resistance table in the design notes; ``s21`` and the power rows on the
       extracted core
   * - 36
     - The drain and vss bars carried 32 mA on 16 um of Metal2, exactly at 2 mA/um.
     - serious
     - A 24 um vss bar and a 10 um Metal3 strap on each 16 um drain bar, 1.5 and 1.63 times margin.
     - The current-density estimate in the design notes; LVS of ``signoff/core.toml`` and the
       planted ``drain_bar_left_out``
   * - 37
     - The replica sat 1.36 um from one output half and 7.36 um from the other, with no tap between.
     - serious
     - The replica is centred between the halves inside a substrate tap ring, with Mr's four cells
       two either side of Mr2.
     - The layout picture, ``core_top`` DRC, ``quiescent_current_mismatch_ff_cold``
   * - 38
     - dp and dn reached only Metal2.
     - minor
     - A via stack to TopMetal2 at each drain bar's inner end, labelled there. They sit at about
       25 to 31 um either side of the centre line, not on it, to keep the drain swing off the
       replica.
     - ``core_top`` LVS with the exits on the top metal; the layout picture
   * - 40
     - The quiescent current under mismatch reached 9.75 % at ff_cold, because ``Mr`` was one
       instance and so one draw.
     - serious
     - ``Mr`` from four repeated 30 um instances with four times ``i_rep``.
     - ``quiescent_current_mismatch_ff_cold``, now held to 8 %; the sigma per corner in the design
       notes
   * - 41
     - Five or more benches reach their operating point only after singular-matrix warnings.
     - minor
     - Not fixed. The warnings at the extracted replica's resistor segments are a symptom; the
       closed replica loop fails gmin stepping, and a nodeset works only within a few mV of the
       answer at each corner.
     - ``operating_point`` in ``signoff/pending``; the failure note on the transient fallback

Datasheet
---------

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 46
     - The datasheet did not say that en high without iref leaves the output stage unheld, nor
       that its current surges at start-up.
     - minor
     - The pin table and the supply-current section state both, in words.
     - No run; a document change
