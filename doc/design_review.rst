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
release, and what it showed where it was run.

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
       built stage has M1 at W 320 and 6 mA with Rf near 600 ohm, because a
       wider M1 lost more NF to its gate capacitance than it gained in gm.
     - sp bench nf row at every corner and nf_mismatch; the sp bench prints each
       device's noise share. Run: NF 4.39 dB at ss_hot, 3.77 dB at tt, 3.97 dB
       worst mismatch sample (schematic).
   * - R2
     - Cascode and sink gates fed only through the bias resistor had no RF ground,
       so S11 at 5 GHz came near -3 dB.
     - serious
     - A local 2.5 pF cap_mim_m3_1 bypass on the stage side of every bias node
       (VB1, VBC, VB2, VBN, VBNC), isolation resistor on the bias side, so each
       bias RC lies between 10 and 25 ns (VB1: 1 kohm into 14.4 pF, the
       others 6 kohm into 2.5 pF).
     - sp bench s11, rollett_k and stability_mu rows at every corner. Run: S11
       -8.7 dB at ss_hot, K at least 16.9 (schematic). A removed bypass as a
       planted fault is not built yet.
   * - R3
     - Swings were budgeted with the wrong corner's gain, OUT2 too low for M4 at
       -24 dBm, and the follower's sink ceiling ignored.
     - serious
     - OUT2 lifted by a level shift in M3's self-bias (an lvt copy's current
       through Rls), buffer sink at 5 mA. A2 is above the 7 dB of the plan and
       the chain's gain near 18 dB, which the P1dB row still meets.
     - p1db row at every corner; the tone bench prints OUT2's margin over M4's
       saturation voltage. Run: P1dB -23.1 dBm at ss_cold, OUT2 margin 0.71 V at
       ss_cold (schematic). The slow and cold crossing run is not made yet.
   * - R4
     - A VB2 replica of the wrong device type (or with the wrong drain voltage)
       puts stage 2's current far from 1.5 mA and supply power over the limit.
     - serious
     - VB2 from a replica of the stage-2 stack with an lvt NMOS: an M3 copy under
       the same level shift sets a reference OUT2, and a comparator moves VB2
       until an M4 copy carrying a fixed current has that drain voltage.
     - startup bench power row at tt, supply current printed by the tone bench at
       every corner. Run: 22.96 mW at tt, supply current 12.9 to 14.5 mA over the
       corners (schematic).
   * - R5
     - OUT1 carried 0.8 to 0.95 pF, so A1, S21, S11 and NF failed at ss_hot.
     - serious
     - OUT1 limited to 0.5 pF: stage 2 near gm/Id 10, a narrow M1c, gain moved
       into stage 1, a series coil Ls12 between OUT1 and IN2.
     - sp bench s21, s11 and nf rows at ss_hot; the sp bench prints the OUT1
       capacitance. Run: S21 18.3 dB at ss_hot, OUT1 susceptance 71 fF at tt
       with the RL1 and Rf branches taken out (schematic).
   * - R6
     - An nfet_01v8 follower's source sat too low for the sink cascode, so the
       output clipped at -24 dBm.
     - serious
     - M5 is an nfet_01v8_lvt.
     - p1db row at ss_cold; the tone bench prints M5's source voltage. Run: M5's
       source at 0.77 V at ss_cold (schematic).
   * - R7
     - A plain cascoded diode stack put IREF above the supply at ss_cold, and VBC
       under M1c's threshold.
     - serious
     - Wide-swing cascode bias, IREF at 1.1 V or less.
     - startup bench with IREF fed by a PMOS current source from VDD at every
       corner; the tone bench prints the IREF pin voltage. Run: IREF pin at
       0.88 V at ss_cold, settled in 523 ns (schematic).
   * - m1
     - The block diagram drew coils as DC shorts and M3 as OUT1's load.
     - minor
     - Diagram redrawn as a block chain.
     - README block diagram read against spice/emmlna.spice.
   * - m2
     - Stage 2 had no defined load, so its gain tilted 4 to 5 dB across the band.
     - minor
     - Rf2-Cf2 shunt feedback sets A2.
     - sp bench prints the S21 ripple. Run: 0.9 dB at tt (schematic).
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
     - startup_settle row. Run: 523 ns worst, at ss_cold (schematic).
   * - m7
     - At ss, 85 C, 1.62 V with resistors low, stage 1 loses up to 2.3 dB.
     - minor
     - Worst-corner S21 budget kept at 12 dB.
     - Crossing run of the sp bench outside CI. Not made yet.
   * - m8
     - The follower alone gave 19 to 32 ohm of output resistance, so S22 was
       -7 to -13 dB.
     - minor
     - Series Rs of about 25 ohm ahead of Cout.
     - sp bench s22 row at every corner. Run: -17.1 dB at ff_cold (schematic).
   * - m9
     - The headroom table used nominal RL1.
     - minor
     - Table recomputed at the high resistor corner.
     - tone bench DC prints at ss_cold. Run: OUT1 at 0.64 V at ss_cold, so the
       0.88 V of the plan's table is not reached with M1 at 6 mA (schematic).
   * - S1
     - Every row is run on schematics with estimated wire loads, so a drawn
       wiring load on OUT1 could move S21 below 10 dB while CI still passes.
     - serious
     - The three signal stages are to be drawn, extracted and substituted into the
       whole chain in a configuration of kind analog for the sp, pulse, tone and
       startup rows at every corner; only p1db and the bias block stay schematic.
     - Not built yet: listed in signoff/pending until the layout exists.
