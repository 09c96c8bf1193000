=======================
emmlna design review
=======================

1 Scope
=======

The plan of emmlna was reviewed before design work by readers who had no part in it.
They worked concrete cases by hand and ran no simulation. Each finding below is
kept with its failing case, its severity, the fix that was designed in, and the test
or run that covers it. A second reading of the plan and the specification added the
cases marked S. The status column says whether the covering run exists in this
release, and what it showed where it was run. Section 3 holds the review of the
first cut, section 4 the review of the second release and section 5 that of
the third. The figures of
sections 2 and 3 are those of their own releases, and section 4 gives the
present ones.

2 Findings
==========

The table lists every finding with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run, status
   * - R1
     - The noise budget used a halved feedback-resistor term and left out the
       temperature ratio, so NF at ss_hot and 5 GHz came near 5.3 dB.
     - serious
     - Budget rebuilt term by term and a series input coil Lg designed in. The
       built stage has M1 with 56 fingers of 5 um at 5.7 mA, Rf near 800 ohm
       and Lg 2 nH, because a wider M1 lost more NF to its gate capacitance
       than it gained in gm.
     - sp bench nf row at every corner and nf_mismatch; the diag bench prints
       each device's noise share. Run: NF 4.98 dB at ff_hot, 4.54 dB at
       ss_hot, 3.44 dB at tt, 3.58 dB worst mismatch sample (extracted).
   * - R2
     - Cascode and sink gates fed only through the bias resistor had no RF ground,
       so S11 at 5 GHz came near -3 dB.
     - serious
     - A local 2.5 pF cap_mim_m3_1 bypass on the stage side of every bias node
       (VB1, VBC, VB2, VBN, VBNC), isolation resistor on the bias side, so each
       bias RC lies between 10 and 25 ns (VB1: 1 kohm into 14.4 pF, the
       others 6 kohm into 2.5 pF).
     - sp bench s11, rollett_k and stability_mu rows at every corner. Run: S11
       -7.65 dB at ff_hot, K at least 15.6, mu at least 1.049 (extracted). The
       VBC bypass left undrawn is a planted fault of stage 1's layout script,
       caught by LVS (F9).
   * - R3
     - Swings were budgeted with the wrong corner's gain, OUT2 too low for M4 at
       -24 dBm, and the follower's sink ceiling ignored.
     - serious
     - OUT2 lifted by a level shift in M3's self-bias (an lvt copy's current
       through Rls), buffer sink at 5 mA. A2 is above the 7 dB of the plan and
       the chain's gain near 18 dB, which the P1dB row still meets.
     - p1db row at every corner and at the crossings; the diag bench prints
       OUT2's margin over M4's saturation voltage. Run: P1dB -23.2 dBm at
       ss_cold (extracted), OUT2 margin 0.69 V at ss_cold (schematic); the
       crossings are in the Crossing corners table.
   * - R4
     - A VB2 replica of the wrong device type (or with the wrong drain voltage)
       puts stage 2's current far from 1.5 mA and supply power over the limit.
     - serious
     - VB2 from a replica of the stage-2 stack with an lvt NMOS: an M3 copy under
       the same level shift sets a reference OUT2, and a comparator moves VB2
       until an M4 copy carrying a fixed current has that drain voltage.
     - startup bench power row at tt, supply current printed by the tone bench at
       every corner. Run: 23.04 mW at tt, supply current 12.5 to 13.5 mA over the
       corners (extracted).
   * - R5
     - OUT1 carried 0.8 to 0.95 pF, so A1, S21, S11 and NF failed at ss_hot.
     - serious
     - OUT1 limited to 0.5 pF: stage 2 near gm/Id 10, a narrow M1c, gain moved
       into stage 1, a series coil Ls12 between OUT1 and IN2.
     - sp bench s21, s11 and nf rows at ss_hot; the sp bench prints the
       capacitance on each side of Ls12. Run: S21 15.7 dB at ss_hot; at tt 65 fF
       on OUT1's side and 76 fF into stage 2, whose Miller term is included
       (extracted).
   * - R6
     - An nfet_01v8 follower's source sat too low for the sink cascode, so the
       output clipped at -24 dBm.
     - serious
     - M5 is an nfet_01v8_lvt.
     - p1db row at ss_cold; the diag bench prints M5's source voltage. Run: M5's
       source at 0.77 V at ss_cold (schematic).
   * - R7
     - A plain cascoded diode stack put IREF above the supply at ss_cold, and VBC
       under M1c's threshold.
     - serious
     - Wide-swing cascode bias, IREF at 1.1 V or less.
     - startup bench with IREF fed by a PMOS current source from VDD at every
       corner; the tone bench prints the IREF pin voltage. Run: IREF pin at
       0.88 V at ss_cold, settled in 793 ns (extracted).
   * - m1
     - The block diagram drew coils as DC shorts and M3 as OUT1's load.
     - minor
     - Diagram redrawn as a block chain.
     - README block diagram read against spice/emmlna.spice.
   * - m2
     - Stage 2 had no defined load, so its gain tilted 4 to 5 dB across the band.
     - minor
     - Rf2-Cf2 shunt feedback sets A2.
     - sp bench prints the S21 ripple. Run: 0.85 dB at tt (extracted).
   * - m3
     - Taking the pulse's positive lobe moved the error by 2 to 5 dB.
     - minor
     - peak_error_db uses the largest absolute output and input.
     - tcltest case with a negative-dominant monocycle. Exists.
   * - m4
     - IREF's direction was stated two ways.
     - minor
     - IREF is current into the pin from a source tied to VDD.
     - startup bench settles; power row. Run: settles at every corner.
   * - m5
     - The first bench plan did not fit the CI time.
     - minor
     - p1db as short bursts from the operating point; faults aimed at sp and tone.
     - CI wall time printed by .ci/run.
   * - m6
     - A start-up run that ended 1.1 us after the ramp could pass a tail that
       settles late.
     - minor
     - The start-up run lasts 3 us, bias RCs under 25 ns.
     - startup_settle row. Run: 793 ns worst, at ss_cold (extracted).
   * - m7
     - At ss, 85 C, 1.62 V with resistors low, stage 1 loses up to 2.3 dB.
     - minor
     - Worst-corner S21 budget kept at 12 dB.
     - ``make crossings``, outside CI. Run: S21 at least 14.6 dB over the
       crossings (extracted, Crossing corners table).
   * - m8
     - The follower alone gave 19 to 32 ohm of output resistance, so S22 was
       -7 to -13 dB.
     - minor
     - Series Rs of about 25 ohm ahead of Cout.
     - sp bench s22 row at every corner. Run: -16.4 dB at ff_cold (extracted).
   * - m9
     - The headroom table used nominal RL1.
     - minor
     - Table recomputed at the high resistor corner.
     - tone bench DC prints at ss_cold. Run: OUT1 at 0.74 V at ss_cold, so the
       0.88 V of the plan's table is not reached; M1c keeps 0.10 V over
       saturation under the -24 dBm swing (extracted tone, schematic diag).
   * - S1
     - Every row is run on schematics with estimated wire loads, so a drawn
       wiring load on OUT1 could move S21 below 10 dB while CI still passes.
     - serious
     - The three signal stages are drawn and carry their layout key in the
       models configuration, so every locked row, p1db included, is judged with
       all three extracted in the chain; only the bias block stays a
       schematic. Each stage also has a configuration of kind analog with one
       row on the chain with that stage alone extracted.
     - signoff run on the four configurations in signoff/. Run: every binding row
       met on the extracted chain, NF 4.98 dB and S21 13.9 dB at ff_hot; the
       table's note names emmlna_bias alone as a schematic.

3 Review of the first cut
=========================

The landed first cut was read block by block and run at the locked corners and at
crossings outside them. The table lists each finding with the run that covers it.
Figures marked extracted come from ``signoff run signoff/emmlna.toml`` with the
three drawn stages extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 27 38

   * - #
     - Failing case
     - Fix
     - Covering test or run, status
   * - F1
     - NF 5.73 dB at ff_hot: M1 fell to 5.43 mA and gm1 to 53 mS, the stage-2
       stack to 1.11 mA.
     - Replicas fixed (F2); Rf near 800 ohm, Lg 2 nH, Rg1 near 5 kohm, M1 with
       56 fingers. The 4.6 dB target at every corner is not reached.
     - nf row at ff_hot and ``make crossings``. Run: 4.98 dB at ff_hot, 4.54 dB
       at ss_hot (extracted); worst crossing 4.75 dB. Three attempts to gain more
       in design notes 7.4 and 7.5.
   * - F2
     - The bias block's notes claimed its narrow replicas tracked within 5%;
       M1 was 9% and the stack 26% low at ff_hot.
     - Every replica is one finger of the device it copies, with the same
       finger width, length and drain voltage. The claim is corrected in the
       design notes.
     - Operating-point deck at the five corners and the diag bench. Run: M1 at
       56.3 to 61.5 times IREF, stage 2 at 1.39 to 1.53 mA, M6 at 4.90 to
       5.23 mA (schematic).
   * - F3
     - S21 spread with 0.64 dB sigma over the 10 locked mismatch samples; the
       driver was not named.
     - 300 samples run outside CI. The driver is the reference itself: M1R and
       MMN, one M1 finger each, move every stage's current together. They are
       not enlarged, since each added finger costs 100 uA against 0.96 mW of
       power margin at tt.
     - s21_mismatch and nf_mismatch rows; ``make mismatch``. Run: S21 sigma
       0.46 dB, worst 16.8 dB; NF sigma 0.085 dB, worst 3.75 dB over 300
       samples (extracted); design notes 9.
   * - F4
     - P1dB taken from bursts; a settled tone could compress elsewhere.
     - None to the bench. The settled sweep (200 ns a level) on the
       extracted chain compresses about 0.7 dB later than the bursts, not
       within 0.03 dB as first measured, so the bursts are the pessimistic
       figure and the row stands on them.
     - p1db row. Run: -23.2 dBm at ss_cold (extracted). ``make
       p1db-settled``: settled -20.56 and -22.52 dBm against bursts -21.27 and
       -23.19 dBm at tt and ss_cold (extracted), plotted in the datasheet.
   * - F5
     - Device probes in the benches become ngspice errors once a stage is
       extracted, which voids every row of those benches.
     - Row-holding benches read only top-cell nets and coil elements; device
       prints moved to the diag bench, run with ``--schematic``.
     - sp and tone rows on the extracted chain. Run: every row has a figure at
       every corner (extracted); the diag bench is not run by signoff run.
   * - F6
     - The VB2 replica loop's stability was claimed, not shown.
     - Loop bench: loop gain by Tian's double injection, opened inside the bias
       netlist at RSH, which keeps the DC point. CC raised to 2 pF.
     - bias_loop_margin row. Run: 52.6 to 65.5 degrees at 36 to 70 MHz
       (extracted stages, schematic bias).
   * - F7
     - With ss_hot at high resistors the locked corners missed hot with low
       resistors.
     - ss_hot moved to low resistors in the lock; crossings run on the
       extracted chain.
     - nf row at ss_hot; the Crossing corners table. Run: 4.54 dB at ss_hot
       (extracted).
   * - F8
     - M1 and M1c as one array in shared diffusion cannot match LVS.
     - Two generator devices joined by a short strap, for M1 and M1c and for
       M6 and M6c.
     - LVS of stage 1 and the buffer. Run: both match (signoff run, kind
       analog).
   * - F9
     - A circuit fault patched into a drawn stage's SPICE file is not
       simulated once the stage is extracted.
     - Circuit faults go into the bias block or the coils; a drawn stage's
       fault into its layout script.
     - Faults check of ``signoff run signoff/emmlna.toml`` (the VB2
       comparator's inputs swapped in the bias block, Lp2 typed as 30 nH, both
       caught by the s21 row) and of ``signoff run signoff/emmlna_stage1.toml``
       (stage 1's VBC bypass left undrawn, caught by LVS). Design notes 10.
   * - F10
     - A model with committed parameters contradicts the specification.
     - The model bench fits at each corner from its own transistor runs;
       ``make model`` writes the same fit as a generated header for users.
     - model_s21 row of ``signoff run signoff/emmlna.toml``, every corner.
       Design notes 11.

4 Review of the second release
==============================

The second release was run as a new user would run it, then beyond its own
runs: 100 mismatch samples at ff_hot and ss_hot on two seed sets, the schematic
with a series gate resistance on M1 and with other values of Lg, and the three
stage layouts read against the kit's rules and current ratings. The plan's
next steps were then read by one more reviewer (P and p). The table lists each
finding with the run that covers it in this release. Figures marked extracted
come from ``signoff run signoff/emmlna.toml`` (three stages extracted, bias
block a schematic).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run, status
   * - G1
     - NF at ff_hot under mismatch: 40 and 53 of 100 samples over 5 dB on two
       seed sets, and the locked mismatch row ran at tt only.
     - serious
     - nf_mismatch locked at tt and ff_hot. NF budgeted at the hot corners:
       fingers of 2.5 um, stage 1's reference from a PTAT core, M1's drain
       raised (design notes 12).
     - nf_mismatch row: 4.56 dB worst of the 10 samples at ff_hot
       (extracted). ``make mismatch CORNER=ff_hot``: mean 4.37 dB, sigma
       0.097 dB, worst 4.66 dB, none of 300 over 5 dB (design notes 9).
   * - G2
     - Every RF finger was contacted at one end, so M1's gate was near 13 ohm, which
       the models (rgatemod 0) and the capacitance-only extraction do not see.
     - serious
     - RF devices redrawn with 2.5 um fingers and a poly bar with licons
       across both ends (M1 4.25 ohm, M1c 4.85, M3 4.00, M4 9.21, M5 7.02,
       with necks, contacts, bar metal and feeds counted on the GDS, design
       notes 12.1). The rg bench adds each gate's resistance to the
       sign-off's netlist, and the gap in the sign-off stands in pending as a
       'tool:' row.
     - rg bench rows rg_nf and rg_s21: NF 4.79 dB at ss_hot, 4.45 dB at
       ff_hot (extracted). tests/gates.test holds the formula's known
       answers.
   * - G3
     - The input resonated near 5.2 GHz behind Lg, so S11 read -6.70 dB at
       ff_hot on the schematic and -6.92 dB at one crossing.
     - serious
     - The drawn input's larger capacitance now pulls the match down, so Lg
       stays at 2 nH. A larger Lg centres S11 better but costs NF at ss_hot
       (design notes 12.4).
     - s11 row: -7.60 dB at ss_cold (extracted), which misses the design aim
       of -8 dB. ``make crossings``: -7.64 dB at the crossing that missed
       before (ff, 1.62 V, 85 C, passives high), -7.25 dB at the worst one
       (fs, 1.62 V, 85 C, passives high).
   * - G4
     - Current paths over the kit's ratings in stage 1 (RL1's heads, the D1
       strap, OUT1's riser).
     - serious
     - Every path over 1 mA sized for 10 mA in stage 1, 3 mA in stage 2 and
       7 mA in the buffer, with 1.5 times margin aimed at.
     - Path table in the design notes, 12.6, and DRC and LVS of each stage
       (signoff run, kind analog).
   * - G5
     - Stage 1's VSS was a small pin far from M1, and the buffer's rings reached
       VSS through li.
     - serious
     - Wide VSS straps beside the sources carry the pins, and every ring is tied
       by metal1.
     - nf and s21 rows on the extracted stages, and LVS of each stage.
   * - G6
     - The 14.4 pF VB1 bypass bought nothing and took 46% of stage 1.
     - minor
     - Cut to 3.6 pF, stage 1 from 17,485 to 11,904 um2. The bias RC rule is
       now noise attenuation at 3.1 GHz and settling within the wake budget.
     - startup and nf rows: settles in 739 ns at ss_cold (extracted), and the
       feeds' attenuation is in the design notes, 12.8.
   * - G7
     - The diag bench reported noise shares at 5 GHz only, while NF at ff_hot
       peaked at 3.1 GHz.
     - minor
     - The diag bench takes the shares where each corner's NF peaks.
     - tests/post.test cases with the peak at 4 and at 3.1 GHz. NF now peaks
       at 5 GHz at every locked corner (sp bench, extracted).
   * - G8
     - No figure said how out-of-band interferers are amplified.
     - minor
     - The sp bench prints S21 at 2.44 and 5.5 GHz, and the blocker sweep runs a
       -20 dBm interferer at 2.4 GHz beside the 4 GHz tone.
     - Design notes 12.7: S21 14.5 to 17.6 dB at 2.44 GHz and 15.1 to 18.3 dB
       at 5.5 GHz over the corners (extracted), and ``make blocker``.
   * - G9
     - The model's gain is fitted at 4 GHz, the point that model_s21 judges,
       and its noise is white at the 4 GHz figure.
     - minor
     - Fit over the whole curve and noise over the band.
     - Not built yet: comes with the model's two modes in the next step.
   * - G10
     - Every bench has ideal supplies and the IP has no decoupling.
     - serious
     - Package network in every bench, damped on-chip decoupling.
     - Not built yet: comes with the drawn macro (emmlna_core in pending).
   * - P1
     - The NF target at ff_hot needed 0.35 to 0.45 dB that current at tt could
       not buy.
     - serious
     - Stage 1's current rises at the hot corners only (PTAT core), and power
       at tt stays at 23.26 mW.
     - nf_mismatch at ff_hot and the rg bench, as G1 and G2.
   * - P2
     - The gate-resistance budget did not add up with one licon a finger end.
     - serious
     - Fingers of 2.5 um and extra licon rows on the bars. The replicas follow
       the new finger width as two fingers each.
     - rg bench, and the bias currents at every corner (diag bench, design notes
       12.3).
   * - P3
     - A fault in the bias schematic stops being simulated once the bias
       block is drawn.
     - serious
     - The bias fault moves into the bias block's layout script too.
     - Not built yet: comes with the drawn bias block.
   * - P4
     - A microsecond of 4 GHz tone at a 1 ps step does not fit CI.
     - serious
     - The wake bench at a 10 ps step, ending 600 ns after PD falls.
     - Not built yet: comes with the power-down pin.
   * - P5
     - The decoupling and the bond wire form a tank inside the band.
     - serious
     - Damped decoupling, start-up bench with the package network.
     - Not built yet: comes with the drawn macro.
   * - p1
     - A 3.6 pF VB1 bypass with 1 kohm is a 3.6 ns RC, against the 10 to 25 ns
       rule.
     - minor
     - Rule restated as noise attenuation at 3.1 GHz and settling.
     - Design notes 12.8: 37 dB at 3.1 GHz for VB1.
   * - p2
     - P1dB in high-gain mode would miss -24 dBm at ss_cold.
     - minor
     - hg_p1db locked, and printed as unmet after three attempts if so shown.
     - Not built yet: hg_p1db stands in pending. P1dB in normal mode is now
       -21.8 dBm at ss_cold (extracted), 1.4 dB better than before.
   * - p3
     - The high-gain mode moves OUT1's load and the input match.
     - minor
     - hg_s11 and hg_nf budgeted at ff_hot.
     - Not built yet: comes with the high-gain mode.

5 Review of the third release
=============================

The third release was run beyond its own runs: mismatch samples on seed sets
that the project had not run, the rg bench under mismatch, the bias block's
start-up in every order of supply and reference, the kit's MOS model across
finger widths, and the drawn gates and current paths counted on the GDS. Its
findings, and those of one more reading of the repair plan and of the
datasheet (K1), are listed below with the run that covers each in this
release.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run, status
   * - H1
     - With IREF absent the PTAT core started from junction leakage (1.4 us
       after the ramp at ff_hot and 1.98 V, 157 us at ss_cold and 1.62 V),
       MPO pulled VB1 to VDD and the supply drew 12 to 25 uA. A reference
       arriving after the core had started drove M1 to 2.41 times its
       settled current at ff_cold and 1.98 V (schematic).
     - serious
     - A detector on the IREF pin holds the PTAT core, the master and every
       replica off while the reference is absent, and VB1 rests on its diode
       0.26 to 0.39 V under its operating value (design notes, 12.11).
     - late bench, own rows off_current and late_overshoot at every corner
       and both supply ends: at most 1.05 uA (ff_hot, 1.98 V) and an
       overshoot of 1.000 at every corner (extracted, bias schematic).
   * - H2
     - At ss_hot, the worst corner, 300 mismatch samples gave a sigma of
       0.105 dB and 3 over 5 dB, and the gate resistance adds 0.085 dB to
       every sample, so about 5% of parts would miss 5 dB.
     - serious
     - nf_mismatch locked at tt, ff_hot and ss_hot; rg_nf_mismatch as an own
       row; nominal NF with gate resistance aimed at 4.50 dB at every corner
       (design notes, section 13).
     - nf_mismatch at ss_hot: 4.50 dB worst of 10; rg_nf_mismatch 4.81 dB.
       300 samples at ss_hot: 4.69 dB worst on the sp bench and 5.00 dB
       (none over) on the rg bench (design notes 13.5 and 13.6).
   * - H3
     - The design notes credited the kit's width bins with the gm of the
       2.5 um fingers. The bins join without a step, and the 2.5 um fingers
       have 8% less gm than 5 um fingers at ss and 85 C.
     - minor
     - Notes corrected (section 12.2). The width was weighed again at ss_hot
       with the gate resistance that wider fingers bring.
     - Design notes 13.4: 3.5 um fingers gain about as much NF in gm as they
       lose in gate resistance, so stage 1 keeps 2.5 um.
   * - H4
     - The gate formula left out the poly neck of each finger, the metal over
       the bars and the one-ended licons of M3 and M4.
     - minor
     - Every part of a barred gate counted on the GDS by layout/geometry.py:
       necks, bar poly, contacts, bar metal and the feeds.
     - tests/gates.test; rg bench: M1's gate is 4.25 ohm, of which 2.48 ohm
       is its feed through single via cuts (design notes 13.6).
   * - H5
     - The path table's cut counts differed from the GDS, it claimed no DC
       current in li though RL1's heads carry it, and its margins were taken
       at ff_cold instead of the highest current (M1 7.22 mA at ss_hot and
       1.98 V).
     - minor
     - Table recounted on the GDS by layout/geometry.py at each path's highest
       current (M1 7.50 mA at ss_hot and 1.98 V), li paths named.
     - Design notes 12.6: every path within its rating, the lowest margin
       1.74 times (M1's metal3 columns); RL1's heads carry 0.94 mA a licon
       slot through li.
   * - H6
     - Stage 1's size comment and the design notes' statement on the core's
       off state did not follow the design.
     - minor
     - Comments and notes follow the design.
     - Read: stage 1's size comment gives M1's currents from the diag bench
       of this release, and design notes 12.3 no longer says the core is off
       with IREF absent.
   * - H7
     - ``signoff sim`` prints "met on the schematic" for every row of the
       models configuration, because the bias block is a schematic.
     - minor
     - None in this release. The wording follows the configuration's kind and
       goes once the macro is drawn.
     - emmlna_core configuration, still pending as not built.
   * - J1
     - An aim of 4.68 dB with gate resistance at ss_hot leaves nothing for the
       modes' switches, the core and the package.
     - serious
     - Aim 4.50 dB at every corner.
     - rg_nf row: 4.72 dB at ss_hot with the whole gate counted, 0.22 dB over
       the aim, listed in signoff/pending (design notes 13.6).
   * - J2
     - An off state with VB1 at VSS makes every wake a cold start of G1,
       about 560 to 610 ns to within 1 dB at ss_cold, over the 500 ns wake
       limit.
     - serious
     - The off state keeps VB1 at or below its operating value, never at VDD;
       the power-down design must hold G1 or charge it faster.
     - Late bench: VB1 rests 0.26 to 0.39 V under its operating value. The
       wake row comes with the power-down pin and stands in pending.
   * - J3
     - No locked corner is hot at 1.98 V, where leakage is worst.
     - serious
     - The off-state and late-reference rows run at both supply ends.
     - off_current and late_overshoot rows, ``at = {vdd = [1.62, 1.98]}``.
   * - J4
     - Samples added to the met rg_nf row would restrict it to the samples'
       corners.
     - serious
     - A new row, rg_nf_mismatch, and rg_nf unchanged.
     - rg_nf at every corner and rg_nf_mismatch at tt, ff_hot and ss_hot.
   * - j1
     - The start-up bench's 50 ps step over 200 us is four million points.
     - minor
     - The late-reference case has its own bench with a step near 10 ns.
     - late bench: maximum step 10 ns, about 48 s a run.
   * - j2
     - The supply current dilutes M1's overshoot.
     - minor
     - M1's own current, read in Lp1.
     - late_overshoot row.
   * - j3
     - The noise shares behind the levers came from the schematic at 3.1 GHz,
       while the extracted NF peaks at 5 GHz.
     - minor
     - Levers weighed by the sp bench on the extracted chain.
     - Design notes 13.1 to 13.3.
   * - K1
     - Datasheet: Lp1 4 nH, Lp2 3 nH, monocycle row's pulse unnamed,
       settled P1dB sweep predating the noise-margin change.
     - minor
     - Coils and pulse restated; sweep removed, its rerun timed out.
     - Datasheet sections 1, 4.1, 5, 6.6.
