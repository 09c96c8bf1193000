===================
emmlna design notes
===================

1 Purpose
=========

Each design failure met while building emmlna is kept here with its cause and
its fix. Sections 2 to 6 cover the first cut, whose figures come from the
schematic with estimated wire loads. Sections 7 to 9 cover closing the corners
and drawing the three signal stages, section 10 the planted faults,
section 11 the real-number model and section 12 the margin work of the third
release (gate resistance, the noise figure at the hot corners, current paths,
the off state without a reference).
Sections 2 to 11 keep the figures of their own releases. Every figure names
the run that made it and its netlist: "schematic" for the SPICE netlists (the
drawn stages' without estimated wire loads, the bias block's with them),
"extracted" for the chain with the three
drawn stages extracted, where only the bias block stays a schematic. Figures
named with a signoff run or bench come from ``signoff run`` or ``signoff sim``.
The others come from scratch benches and are marked so.

2 Measurement
=============

2.1 Source resistor temperature in the noise run
-------------------------------------------------

The NF definition needs the 50 ohm source at 290 K at every corner. ngspice's
``temp=16.85`` instance parameter on a resistor gave 317 K of noise at
``.temp 85`` in a lone-resistor ``.noise`` run. The benches therefore set the
source's ``dtemp`` in the control section from its own ``@rsrc[temp]`` after the
operating point, which gave exactly 290 K at 0, 27 and 85 C. The attenuator
cases of the test suite hold the source at 290 K with the attenuator at another
temperature, so a regression shows as a wrong NF.

2.2 Scratch runs without the kit's compatibility mode
------------------------------------------------------

The first block benches ran ngspice without ``ngbehavior=hsa``, which the
sign-off runs set for sky130. Device currents differed by up to 20% between the
two, and the buffer sink replica, tuned in the scratch runs, gave 6 mA in M6
instead of 5 mA under the sign-off settings, so supply power read 24.9 mW at tt.
Every later figure comes from ``signoff sim`` or ``signoff run``, including the
scratch benches of sections 7 to 9, which ran through ``signoff sim`` on
configurations kept under build/.

2.3 Device probes on extracted stages
-------------------------------------

Extraction renumbers a drawn stage's devices and flattens it, so the first
sp and tone benches, which read ``@r.xdutn.xcore.xs1.xrf.rhead[resistance]``
and M4's ``vdsat``, stopped with an ngspice error once stage 1 was extracted,
which voids every row of the bench. The row-holding benches now read only nets
of the top cell and elements of the coils, which are never drawn. The OUT1
capacitance is taken from a probe current at OUT1 less the currents into the
Lp1 and Ls12 coils, and IN2's the same way from the other side of Ls12. The
device prints and noise shares moved to the diag bench, which holds no row and
runs with ``--schematic``; signoff skips it in ``signoff run``.

2.4 Sign of a PMOS saturation voltage
-------------------------------------

ngspice reports the saturation voltage of a pfet_01v8 as a positive number.
The diag bench first added it to M3's source-drain voltage, so M3's margin
read 0.87 V at tt where VDD less OUT2 is only 0.65 V. The bench now subtracts
it: M3 keeps 0.44 V over saturation at tt and ff_cold (diag bench, schematic).

2.5 The settled P1dB deck
-------------------------

Three ngspice traps were met while writing the settled sweep's deck
(bench/p1db_settled.spice). ``compose`` with ``values -34 -30`` summed the
numbers into one value, a ``>`` inside ``let`` was taken as a redirection, and
``vector(1)`` gives a scalar, so a one-level timing deck first ran at the wrong
level. The levels are now set element by element, as the burst bench does, and
the times taken with the wrong level were discarded. Slicing one level out of
the whole transient works only after a new plot is built with ``setscale``.

3 Stage 1
=========

3.1 Noise figure above budget (first cut)
------------------------------------------

The first cut (M1 W 480 at 5.5 mA, Rf 400 ohm, M1c W 160) gave NF 4.6 dB at
5 GHz and tt, where the budget is 3.8 dB, and 4.98 dB at ss_hot. M1's channel
noise (33%), Rf (12%) and M1c (6%) took most of it. Raising M1's current to
6 mA, Rf to 600 ohm and M1c to W 240 gave 4.26 dB at tt. A sweep of M1's width
at 6 mA then showed that the wide M1 of the plan lost more at 5 GHz through its
gate capacitance than it gained in gm: W 320 with M1c W 200 gave 3.77 dB at tt
and 4.39 dB at ss_hot (first cut, signoff run, sp bench), against 4.26 and
4.98 dB at W 480.

3.2 Headroom of M1c at ss_cold
-------------------------------

With 6 mA through RL1 at the high resistor corner, OUT1 sat at 0.64 V at
ss_cold in the first cut, not the 0.88 V of the plan's headroom table, and M1c
kept less than 0.1 V over saturation under the -24 dBm swing. In this release
M1 carries 5.8 mA at ss_cold and M1's drain sits near 0.34 V, so OUT1 is at
0.71 V and M1c keeps 0.10 V over saturation with the 0.14 V swing of -24 dBm
at 4 GHz on OUT1 (diag bench, ss_cold, schematic). VBC's resistor sets that
balance: at 12 kohm M1c kept 0.06 V (diag bench, ss_cold), and 16 kohm,
which raised M1's drain to 0.40 V and bought 0.03 to 0.08 dB of NF at the hot
corners, leaves it less.

3.3 Start-up held up by the gate network
-----------------------------------------

With a 6 kohm VB1 feed, a 10 kohm gate resistor and a 2 pF Cf, M1's gate
charged with a time constant near 200 ns, because Cin (5 pF) and Cf multiplied
by stage 1's DC gain of about 10 hang on it. The supply current reached 1% of
its final value 1075 ns after the ramp at ss_cold (first cut, startup bench).
Cf was cut to 1 pF, the VB1 feed to 1 kohm with a 14.4 pF bypass (14 ns), and
the gate resistor first to 2 kohm. It is 5 kohm in this release (section 7.3),
and settling is 793 ns at ss_cold (signoff run, extracted).

4 Stage 2 and buffer
====================

4.1 Shunt feedback loading OUT1
-------------------------------

Feedback strong enough for a flat 7 dB in stage 2 (Rf2 near 250 ohm) makes
stage 2's input Rf2 / (1 + A2), about 90 ohm, which pulled A1 down to 9.3 dB
and S21 to 10.1 dB in a scratch run of the first cut. Rf2 near 620 ohm pushed
the chain's gain near 20 dB and the output into the buffer's sink ceiling, so
P1dB fell to -24.9 dBm at ss_cold. Rf2 near 420 ohm with a 3 nH Lp2 gave about
18 dB and P1dB -23.1 dBm at ss_cold (first cut, signoff run).

4.2 OUT2 too low with a plain self-bias
---------------------------------------

A diode-connected M3 leaves OUT2 near 0.56 V at ss_cold. A constant drop was
used, Mls's current times Rls, with Mls an lvt copy on VB2 so the drop tracks
M4's bias. With Mls at W 0.42 it carried only 4.7 uA at ss_cold, so OUT2 sat at
0.67 V. Mls is W 0.84.

4.3 Series output resistor
--------------------------

One res_high_po leg has a head resistance near 59 ohm even at W 5.73, above the
whole 25 to 30 ohm target. Rs is four wide legs in parallel.

4.4 Sink cascode bias
---------------------

VBNC at VBN plus 0.30 V left M6 only 0.05 V above saturation at ss_hot in the
first cut. The bias block sets VBNC near VBN plus 0.35 V.

5 Bias (first cut)
==================

5.1 Mirrors at unequal drain voltages
-------------------------------------

L 0.15 mirrors copied with 25 to 60% error where the copy's drain voltage
differed from the reference's. The PMOS copies are long, and the NMOS copies
are cascoded or have their drain voltages matched.

5.2 A second state with every branch off
-----------------------------------------

The master cascode, gated from VBC, gave the bias a second operating point with
no current. Its gate comes from IREF through a wide lvt cascode. Section 7.2
tried the other way again and kept this one.

5.3 VB2 loop
------------

Two self-biased replica stacks with a comparator latched at ff_cold, with the
level-shift current running away. The replica was split into an M3 copy with a
fixed current and an M4 copy with a fixed current, and the comparator moves VB2
until M4's copy has the drain voltage of M3's copy. The comparator's input pair
then left saturation at ff_cold, so its output sits about 0.4 V above VB2
through a resistor. With IREF absent, power-up charge held VB2 near 0.5 V and
M4 conducted, so a small leak discharges VB2.

6 Bias time constants
=====================

The first stage-2 and buffer cut had gate feeds of 20 kohm into 2 pF (40 ns),
and stage 1's first gate feed was 10 kohm into more than 7 pF. Every feed was
brought into the 10 to 25 ns range of the plan, except M1's gate feed, which
sees the Miller-multiplied Cf in start-up as described in 3.3.

7 Closing the corners
=====================

7.1 Replicas that did not track their devices
---------------------------------------------

The first cut's notes said that its narrow replicas tracked the wide devices
within 5% over the corners. An operating-point deck run through ``signoff sim``
at the five locked corners (first cut, schematic) showed otherwise. M1 against
its replica M1R (W 5.67 in two fingers of 2.8 um) ran from 54 times IREF at
ff_hot to 79 times at ff_cold, so M1 carried 5.43 mA at ff_hot and 7.88 mA at
ff_cold. M4 against M4R (W 2) ran from 16.4 to 28.4 times, so stage 2 carried
1.07 to 1.73 mA. The first cut took the spread for the kit's width bins. The
cause that the runs show is the replica's finger width: a replica drawn as one
finger of the device it copies, with the same width, length and drain voltage,
tracks, and one of another finger width does not.

Every replica is now one finger of its device (M1R and MMN one 5 um finger of
M1, M4R one 5 um lvt finger of M4, M3R one finger of M3, M6R one 10 um L 0.3
finger of M6), every NMOS that sets a stage current from IREF is an M1 finger,
and M1 has 56 fingers. M1 carries 56.3 to 61.5 times IREF over the corners,
stage 2 1.39 to 1.53 mA and M6 4.90 to 5.23 mA (operating-point deck, five
corners, schematic). NF at ff_hot fell from 5.73 dB to 5.47 dB with this and
M1 at 60 fingers (sp bench on scratch copies, schematic with estimated wire
loads), so the currents were only part of the loss.

7.2 The PMOS master's current
-----------------------------

The master's input device MMN is an M1 finger gated by IREF, but its lvt
cascode, gated from IREF, holds its drain 0.05 to 0.15 V below M1R's, and L
0.15 devices lose about 10% of current for 0.1 V of drain. The master first
carried 81 to 92 uA and followed every change of VBC. Two fixes were tried and
dropped:

- A cascode copied from M1CR, gated from VBC, puts MMN's drain on M1R's, but
  the master and VBC then hold each other off. A leak start-up from VDD left
  the block off at ss_cold (0.43 mA, IREF at the supply). A follower from
  IREF into VBC started it at every corner, but settling took 1391 ns at
  ss_cold against the 1000 ns limit (startup bench, schematic).
- The PMOS unit of W 2 L 1 needed 1.3 V of Vsg at the master's current,
  which left PGATE near 0.5 V at tt and little room for the master's cascode
  at 1.62 V.

The PMOS unit is now W 8 L 1, the master carries 87 to 93 uA, and the copies'
ratios are set for that. The wider MPD loads M4R_D, the VB2 loop's second pole,
and the loop's phase margin fell to 42.4 degrees at ss_hot (loop bench). CC went
from 1 to 2 pF, which gives 52.6 to 65.5 degrees at 36 to 70 MHz (signoff run,
loop bench, extracted).

7.3 Junction perimeters of the PMOS copies
------------------------------------------

The wider PMOS unit and the master's cascode were first given drain and source
perimeters of about half what their fingers have (one side of each strip), and
MMC a wrong source area. The values now follow the rule of every other device
in the project: each strip's area is W times 0.29 um and its perimeter
2 (W + 0.29) um. The loop's phase margin moved from 52.7 to 52.6 degrees at
ss_hot and settling stayed at 793 ns at ss_cold (loop and startup benches,
extracted stages, schematic bias).

7.4 Noise figure when hot with low resistors
--------------------------------------------

With the currents held, NF at ff_hot stayed at 5.47 dB. Scratch variants
through ``signoff sim`` (schematic with estimated wire loads, ff_hot) showed
what moves it:

- 25% more current in every branch (IREF at 125 uA): -0.38 dB. M1's current
  alone, 25% more at the same width, gave -0.17 dB in a later run with stages 2
  and 3 extracted. Both cost power at tt, which the specification limits.
- Rf from 600 to 800 ohm: -0.34 dB, with S11 falling from -7.8 to -6.4 dB.
- Rg1 from 2 to 5 kohm: -0.16 dB. M1's drain 0.1 V higher: -0.08 dB.
- A longer M1 (L 0.18) or a wider one (75 fingers): no gain.

S11 was worst at 3.1 GHz with the input capacitive (46 - j51 ohm), so Lg went
from 1.5 to 2 nH, the plan's ceiling, which moved S11 at ff_hot from -6.9 to
-8.5 dB at Rf 700 ohm. The release has Rf near 800 ohm, Rg1 near 5 kohm, Lg
2 nH and M1 with 56 fingers. NF at ff_hot is 4.85 dB on the schematic and
4.98 dB on the extracted chain (signoff sim and signoff run, sp bench), which
meets the 5 dB limit with little margin and misses the 4.6 dB design target.
At ss_hot it is 4.54 dB (extracted).

7.5 Three attempts at the S11 crossing
--------------------------------------

``make crossings`` on the extracted chain found one crossing that misses a row:
S11 -6.92 dB at ff, 1.62 V, 85 C with resistors and capacitors high, where Rf
and the input resistance are highest and gm lowest. NF and S11 at the hot
corners pull Rf in opposite directions, and three attempts did not clear both:

1. Cin from 5 to 10 pF (schematic: S11 at the crossing -6.96 dB, NF at ff_hot
   4.76 dB). Drawn and extracted, the bank's 87 fF bottom plate on RFIN cost
   0.25 dB of NF at ff_hot by itself (lumped-capacitor run), so NF at ff_hot
   read 5.21 dB while S11 at the crossing was -7.64 dB.
2. Cin at 7.5 pF, drawn and extracted: S11 at the crossing -7.38 dB, NF at
   ff_hot 5.08 dB.
3. A bias that holds gm1 instead of M1's current: a core of M1 fingers (one
   against four, with a res_high_po under the four) whose current is set by
   the resistor, fed into VB1. Its current rose to 254 and 293 uA a finger at
   ff_hot and ss_hot against 145 uA at tt, M1 then carried 10.7 to 11.4 mA
   with OUT1 near 0.3 V, and S21 at ff_hot fell to 1.6 dB (scratch copy of
   the bias block with the three extracted stages).

The release keeps Cin at 5 pF, so every locked row is met, and the crossing is
listed in signoff/pending with its figure.

8 Drawing the stages
====================

8.1 What the drawing cost
-------------------------

Each stage was first judged in its own configuration, with only that stage
extracted (signoff run, kind analog), against the schematic without wire loads:

- Stage 1: NF rose by 0.09 to 0.19 dB over the corners. Cin's bottom plate on
  RFIN (44 fF) and G1 (47 fF) cost most of it. The first clean extraction had
  D1 at 61 fF to VSS and 37 fF to OUT1, from metal on every source and drain
  stripe of both devices. Metal on only the part of each stripe that its strap
  row needs brought that to 26 and 17 fF.
- Stage 2: S21 fell by 0.38 to 0.73 dB. OUT2 carries 54 fF against the 20 fF
  estimate, about 22 fF of it between neighbouring stripes inside M3.
- Buffer: S22 rose by 0.6 to 1.2 dB, mostly from Cout's bottom plate on SO
  (58 fF), which the schematic puts there on purpose.

With all three extracted, the chain's NF rose by 0.13 dB at ff_hot and S21 fell
by 0.46 dB there, while S11 improved from -6.70 to -7.65 dB at ff_hot because
the drawn input's capacitance moves the low-edge match (signoff sim with
``--schematic`` and signoff run).

8.2 DRC and LVS on the way
--------------------------

- Magic's via1 is 0.26 um and the generators' source and drain stripes are
  0.23 um of metal1, so every via on a stripe failed its overlap rule. Each
  via gets a 0.26 um metal1 patch.
- Overlapping two generators' guard rings fails Magic's DRC because their
  contact arrays differ. Neighbouring rings stand 0.6 um apart and are joined
  in metal.
- Ring metal on all four sides of a generator gave corner errors even on a lone
  device. The rings carry metal on two sides.
- Magic's ``move`` moves the box with the selection, so the next generated
  cell landed on the one just placed and Magic dropped it as a copy of itself.
  The scripts park the box after each placement.
- A label off its metal split VB1 into two nets in LVS, and a joiner painted
  with its corners in the wrong order shorted every port of the buffer to the
  substrate. Both were caught by ``signoff extract``.
- Metal3 drops beside the bypass MIMs broke the MIM's spacing rule (capm.2b_a
  in KLayout's deck, capm.11 in Magic's rules) and were moved clear.

9 Mismatch
==========

The sp bench was run with 300 fixed-seed mismatch samples at ff_hot, the
corner where the locked mismatch row of NF is tightest, on the extracted chain
of the third release (``signoff sim signoff/emmlna.toml sp --corner ff_hot
--samples 300``, the command of ``make mismatch CORNER=ff_hot``). NF has a
mean of 4.37 dB, a sigma of 0.097 dB and a worst sample of 4.66 dB, and none of
the 300 exceeds 5 dB (the second release had 40 and 53 of 100 over). S21 has a
mean of 15.04 dB, a sigma of 0.41 dB and a worst sample of 13.48 dB.

The paragraphs below record the second release's run at tt.

The sp bench was run with 300 fixed-seed mismatch samples at tt on the
extracted chain (``make mismatch``). S21 has a mean of 18.19 dB, a sigma of
0.46 dB and a worst sample of 16.82 dB. NF has a mean of 3.44 dB, a sigma of
0.085 dB and a worst sample of 3.75 dB.

The diag bench was run with the same 300 seeds on the schematic, with S21 at
4 GHz added to its prints (``signoff sim signoff/emmlna.toml diag --corner tt
--schematic --samples 300``). Its samples draw their own mismatch, because its
netlist holds one copy of the amplifier where the sp bench holds two. S21 there
has a sigma of 0.47 dB, and it follows every stage's current together:
M1 (sigma 5.7%, correlation 0.79), the PMOS master (6.8%, 0.79), M4 (9.2%,
0.77) and M6 (6.8%, 0.77). The common driver is therefore the reference
itself: M1R, which sets VB1, and MMN, which feeds the master, are each one
5 um finger at L 0.15, 0.75 um2 of gate. M1 averages 56 fingers against M1R's
one, and the master's copies carry MMN's offset into stage 2 and the buffer.

Enlarging them at the same current density, which their tracking needs, costs
100 uA a finger, and the supply power at tt stands at 23.04 mW of the 24 mW
limit. They were not enlarged in this release. Two fingers each would cut the
spread by about a factor of 1.4 for 0.2 mA. The mismatch rows hold with wide
margins over the 300 samples.

10 Planted faults
=================

Three slips that a designer could make are kept as patches in tests/faults/
and planted by the faults check of ``signoff run``, each in a copy of the
project and its build. A patch to a drawn stage's SPICE file is never simulated
once the stage is extracted (the design review, section 3, F9), so the two
circuit faults sit in parts that stay schematics, the bias block and the coil
values. The layout fault is planted in stage 1's Magic script, and its entry
rebuilds the stage with ``make layout``. Both circuit faults are aimed at the
S21 row of the sp bench, which takes about 15 s a corner.

The faults, the item that each must fail, and what was measured with each are
listed below. The sp figures come from ``signoff sim signoff/emmlna.toml sp``
on a patched copy of the project (extracted stages, schematic bias) and are
the same as those of the faults check's own runs. ``signoff run
signoff/emmlna.toml --only faults`` and ``signoff run
signoff/emmlna_stage1.toml --only faults`` both report every fault caught.

.. list-table::
   :header-rows: 1
   :widths: 22 20 14 44

   * - Fault
     - Patches
     - Must fail
     - Measured with the fault
   * - bias_loop_inputs_swapped: the VB2 comparator's inputs swapped (MCA on
       OUT2_REF, MCB on M4R_D)
     - spice/emmlna_bias.spice
     - spec:s21 (emmlna.toml)
     - S21 1.17 dB at ff_hot, 2.62 dB at ss_cold, 3.11 dB at tt, 4.32 dB at
       ff_cold (extracted). At tt, ss_hot and ff_hot VB2 falls and M4 carries
       under 0.2 uA (diag bench, schematic). S21 at ss_hot stays at 15.56 dB,
       because the sp bench's operating point there settles on the loop's
       unstable balance point, which a DC analysis cannot tell from a stable
       one.
   * - lp2_digit_slipped: Lp2 typed as 30 nH in place of 3 nH
     - spice/emmlna.spice
     - spec:s21 (emmlna.toml)
     - S21 2.29 dB at ff_hot and at most 8.42 dB at every corner (extracted),
       with S11 and NF also out of their rows at four and two corners.
   * - stage1_vbc_bypass_undrawn: stage 1's 2.5 pF VBC bypass bank left
       undrawn
     - layout/emmlna_stage1.tcl
     - lvs (emmlna_stage1.toml)
     - LVS: "cap_mim_m3_1: 3 in the layout, 4 in the schematic (parallel ones
       as one); in the layout, port VBC lacks 1 cap_mim_m3_1 top plate; in the
       layout, port VSS lacks 1 cap_mim_m3_1 bottom plate". Magic's DRC count
       stays 0. The same bypass removed from the schematic raises NF at ff_hot
       from 4.85 to 5.77 dB and at ss_hot from 4.34 to 5.23 dB (signoff sim
       signoff/emmlna_stage1.toml sp --schematic on a scratch copy).

The Lp2 fault moves the figures that the real-number model is fitted to, the
gain at 4 GHz and the upper band edge. The sp bench gives them with and without
the patch as follows (extracted stages, schematic bias).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - S21 band minimum, dB
     - with the fault
     - S21 at 4 GHz, dB
     - with the fault
     - Upper -3 dB edge, GHz
     - with the fault
   * - tt
     - 18.25
     - 6.87
     - 18.75
     - 12.95
     - 7.03
     - 4.47
   * - ss_hot
     - 15.54
     - 4.35
     - 16.09
     - 10.37
     - 7.16
     - 4.47
   * - ss_cold
     - 19.85
     - 8.42
     - 20.13
     - 14.63
     - 6.71
     - 4.46
   * - ff_cold
     - 17.22
     - 5.92
     - 17.93
     - 11.88
     - 7.59
     - 4.48
   * - ff_hot
     - 13.91
     - 2.29
     - 14.60
     - 8.23
     - 7.07
     - 4.48

The model bench run on the same patched copy (``signoff sim signoff/emmlna.toml
model`` at tt and ff_hot) shows the fault in the fitted model. At tt the fitted
gain falls from 18.80 to 12.05 dB, the upper band edge from 6.14 to 2.77 GHz
and its pole pair's quality factor rises from 1.52 to 3.39, because Lp2 at
30 nH resonates with the buffer's input below the band. At ff_hot the gain
falls from 14.55 to 7.35 dB and the edge to 2.74 GHz. The model still follows
the faulted transistors at 4 GHz (s21_error_db -0.90 dB at tt and -0.89 dB at
ff_hot), with a misfit of 1.08 and 1.14 dB rms against 0.30 and 0.42 dB
without the fault, so the model_s21 row alone would not catch this slip. The
s21 row does.

11 Real-number model
====================

11.1 Equations and filter orders
--------------------------------

``model/emmlna.sv`` takes the incident wave at RFIN and gives the voltage
across the 50 ohm next-stage load. Its transfer function is

   H(s) = G HP(s) LP2(s) LP1(s)

with a second-order Butterworth high-pass HP at F_LOW_HZ, a pole pair LP2 at
F_HIGH_HZ with quality factor Q_HIGH, and one real pole LP1 at F_HIGH_HZ. G
sets the magnitude at 4 GHz to GAIN_DB. Input-referred white Gaussian noise
of density (F - 1) k T0 R0 is added at the input, and a tanh limiter at the
output compresses by 1 dB at the incident amplitude of P1DB_DBM. Each section
is a bilinear transform prewarped at its own corner, stepped every 1 ps.

The orders follow the transistors' S21 over the model bench's sweep (10 MHz
to 20 GHz, and a scratch sweep from 1 MHz to 40 GHz at the five corners).
Below the lower edge S21 falls at about 40 dB a decade, so the lower edge is
second order. Below about 5 MHz, some 50 dB under the passband, a third pole
steepens the fall, where no receiver works. Through the band S21 rises by 1.5 to 2 dB towards 5 GHz,
because Lp1 and Lp2 peak the stage loads, and above 8 GHz it falls at about
90 dB a decade. A Butterworth low-pass cannot make the rise, which is why the
upper edge is a pole pair with a fitted Q. One real pole beside the pair brings
the roll-off above the band close enough for the monocycle, whose spectrum
reaches 10 GHz. An exploratory fit of the same sweep at the five corners
(a scratch script, not kept) gave these misfits over the fit band: pole pair
alone 0.40 to 0.79 dB rms, pair and one real pole 0.23 to 0.67 dB, pair and two
real poles 0.26 to 0.73 dB, and Butterworth low-passes without the pair 0.53
to 1.08 dB with up to 1.4 dB of error at 4 GHz.

11.2 Fit
--------

The fit (``tcl/emmlna_model.tcl``) takes the points around 4 GHz, without a
gap, that lie within 10 dB of S21 at 4 GHz, and minimises the mean square
error in dB by Nelder and Mead from the 3 dB points, restarted four times
from its own result. The noise figure is the transistors' at 4 GHz from the
same bench's .noise run, and P1DB_DBM is the 1 dB point of the p1db bench's
deck run inside the model bench. The model's noise is white, so it gives the
noise figure at 4 GHz everywhere and reads low where the transistors'
noise figure peaks. In that release the peak lay at 5 GHz at tt (3.44 dB
against 3.16 dB) but at 3.1 GHz at ff_hot. In the third release it lies at
5 GHz at every locked corner (section 12). The limiter is
symmetric, while the transistors clip first on the negative half-cycle at the
sink's ceiling, so the model holds no even-order distortion. A tanh limiter's
IIP3 lies 8.96 dB above its 1 dB point.

11.3 Accuracy
-------------

The model bench fits and runs the model at every locked corner in ``signoff
run signoff/emmlna.toml``. Its figures from that run are listed below
(transistors with the three stages extracted and the bias block from its
schematic, model in Icarus).

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 12 13 13 13 13

   * - Corner
     - S21 at 4 GHz, transistors
     - Model less transistors
     - Fit misfit, rms
     - NF, transistors
     - NF, model
     - P1dB, transistors
     - P1dB, model
   * - tt
     - 18.75 dB
     - 0.05 dB
     - 0.30 dB
     - 3.16 dB
     - 3.17 dB
     - -21.27 dBm
     - -21.22 dBm
   * - ss_hot
     - 16.09 dB
     - 0.36 dB
     - 0.67 dB
     - 4.25 dB
     - 4.27 dB
     - -19.48 dBm
     - -19.46 dBm
   * - ss_cold
     - 20.13 dB
     - 0.15 dB
     - 0.23 dB
     - 2.74 dB
     - 2.76 dB
     - -23.19 dBm
     - -23.09 dBm
   * - ff_cold
     - 17.93 dB
     - -0.09 dB
     - 0.37 dB
     - 2.93 dB
     - 2.94 dB
     - -20.05 dBm
     - -20.00 dBm
   * - ff_hot
     - 14.60 dB
     - -0.05 dB
     - 0.42 dB
     - 4.67 dB
     - 4.68 dB
     - -18.81 dBm
     - -18.79 dBm

The model's monocycle peak against its own S21 at 4 GHz is -0.49 dB at tt,
where the pulse bench gives -0.23 dB on the transistors (``make test``, limit
0.5 dB apart). At ss_cold the two are -1.01 and -0.54 dB. The model's peak
falls further under its S21 prediction than the transistors' at every corner
but ff_cold, where both lie above it (0.26 and 0.24 dB).

The model holds no pure delay. Its monocycle leads the transistors' by 55 ps
at tt, from the cross-correlation of the model testbench's output with the
pulse bench's (a scratch comparison of the two waveforms of this state; the
shapes agree lobe for lobe). A receiver model that needs absolute timing must
add this delay.

11.4 Failures on the way
------------------------

- The model bench's deck first ran its noise analysis after two sp analyses,
  and ``setplot noise1`` found no such plot, because each sp analysis takes a
  noise plot name of its own. The noise analysis now runs first.
- Icarus looks for an included file in the working folder and the -I folders,
  never beside the including file, so every compile names the folder of the
  parameter header it means, ahead of model/ for the testbenches' shared
  include. Icarus also refuses an inout argument on a function, so the
  testbenches' Gaussian draw is a task.
- The model's own noise figure first came out 0.05 to 0.07 dB under the
  transistors' at every corner with 400,000 samples of one seed. A run with
  2,000,000 samples at tt came within 0.003 dB, so the gap was the estimate's
  spread; the bench now takes 1,000,000 samples.
- With the fit window taken under S21's peak, the Lp2 fault's resonance left
  no point above 4 GHz in the window and the bench stopped. The window is now
  taken under S21 at 4 GHz, which holds the band centre in every case.

12 Margin at the worst corner
=============================

The second release met NF at ff_hot by 0.02 dB on a netlist with no gate
resistance, and 40 to 53 of 100 mismatch samples there missed the limit. The
third release redraws every RF device for a low gate resistance, raises stage
1's current at the hot corners, and draws the current paths to the kit's
ratings. Figures marked extracted come from ``signoff sim`` or ``signoff run``
on ``signoff/emmlna.toml`` with the three stages extracted and the bias block
a schematic.

12.1 Gate resistance
--------------------

Every RF device now has fingers of 2.5 um, twice as many as before, and the
stage scripts draw a poly bar across each end of the fingers with licons of
their own, so every finger is fed from both ends. The kit's models carry no
gate resistance, so the rg bench puts each device's gate resistance in series
with its gate in the sign-off's own netlist and runs the sp bench's deck.

A barred device is treated as one distributed line of its fingers' poly in
parallel, R = R_sh W / (L N), fed through its two kinds of finger end. With
end resistances Ra and Rb, end a carries the share a = (Rb + R/2) / (Ra + Rb +
R) of the charging current, and the line presents a^2 Ra + b^2 Rb + R (a^2 -
a + 1/3), which is R/12 + Ra/2 when the ends are equal. Each end is a chain
of the following parts, and each part's term below is its resistance weighted
by the square of the current share through it:

- the neck, poly of the finger's width from the gate to the bar,
- bar poly from the neck to the licon row that feeds the end, a licon wide
  where a licon sits over the finger and a finger pitch wide where the end is
  fed from a licon strip,
- the bar's licons, shared evenly over its finger ends (a licon off the mcon
  row reaches its mcon through li), and the mcons,
- the metal along the bar, which picks up its fingers' current evenly and so
  costs a third of its span's resistance, with bars of one kind of end in
  parallel,
- the feed, the leads and via stacks from the bars to the gate's capacitor
  plate.

Sheet and cut values come from the kit's Magic technology file: poly 48.2, li
12.8, metal1 and metal2 0.125, metal3 and metal4 0.047 ohm per square, and
licon 152, mcon 9.3, via1 4.5, via2 and via3 3.41 ohm a cut. Every length,
width and count is counted on the written GDS by ``make geometry``, which
also rechecks the licons after the longer Rf and Rf2: each gate keeps the
count of the previous release (380, 384, 212, 68, 160 and 80).

The previous formula, R_sh W / (12 L) plus 152 ohm over the licons a finger,
left out every part but the finger's own poly and lumped all of a gate's
licons in parallel. The table gives each barred gate by that formula and now,
with the terms that add up to it (the rg bench's report of gate resistances,
the same at every corner).

.. list-table::
   :header-rows: 1
   :widths: 14 12 10 10 10 11 10 10 13

   * - Device (gate)
     - Fingers
     - Previous (ohm)
     - Now (ohm)
     - Fingers' poly
     - Necks, bar poly
     - Contacts
     - Bar metal
     - Feed
   * - M1 (G1)
     - 112 of 2.5 um
     - 0.998
     - 4.25
     - 0.678
     - 0.120, 0.145
     - 0.472
     - 0.347
     - 2.48
   * - M1c (VBC)
     - 80 of 2.5 um
     - 1.23
     - 4.85
     - 0.837
     - 0.161, 0.195
     - 0.473
     - 0.545
     - 2.64
   * - M3 (G3)
     - 56 of 2.5 um
     - 1.91
     - 4.00
     - 1.20
     - 0.215, 0.427
     - 0.843
     - 0.496
     - 0.822
   * - M4 (G4)
     - 18 of 2.5 um
     - 5.95
     - 9.21
     - 3.72
     - 0.670, 1.08
     - 2.63
     - 0.153
     - 0.953
   * - M5 (G5)
     - 80 of 2.5 um
     - 1.79
     - 7.02
     - 0.837
     - 0.221, 0.142
     - 1.01
     - 0.606
     - 4.21
   * - M6c (VBNC)
     - 40 of 5 um
     - 5.25
     - 15.4
     - 3.35
     - 0.442, 0.284
     - 2.02
     - 1.43
     - 7.84

All fingers are at L 0.15 um, and every neck is 0.15 um wide: 0.080 um long
in stage 1, 0.075 um in stage 2 and 0.110 um in the buffer. M6 (VBN, 40
fingers of 10 um at L 0.3) has no bars, since the generator contacts both
ends at that length, and keeps the previous formula's 5.25 ohm. The bias
block is a schematic and keeps it too.

Stage 1 and the buffer put a licon over both ends of every finger. In stage
2 the generator's licon sits over one end of each finger only (odd fingers at
the top, even ones at the bottom), and the other end reaches the bar's licon
strip through 0.575 um of poly from the gate edge on M3 and 0.530 um on M4.
Those ends, with the licons no longer lumped, raise M3 from 1.91 to 2.68 ohm
before any metal is counted.

The feed is the largest new term on four of the gates, and it is fixed by the
drawing, not by the formula:

- Each of M1's three G1 straps reaches the Cin plate through one via2 and one
  via3 (3.41 ohm each), 2.48 ohm of G1's 4.25 ohm.
- VBC's metal3 strap runs 28.45 um at 0.57 um to its riser, and the riser
  lands on three via3.
- Each of the buffer's outer gate bars hops to its trunk on metal2 through one
  via1 at each end (two on M5's middle bar), and VBNC's trunk runs 15.5 and
  21.1 um on metal1 1.1 um wide.

On the extracted chain the gate resistance now adds 0.31 dB to the NF at
ss_hot (4.72 against 4.41 dB) and 0.29 dB at tt (3.75 against 3.46 dB), where
the previous formula added 0.08 and 0.07 dB (4.49 and 3.53 dB);
``signoff sim signoff/emmlna.toml rg`` and ``sp``, ``--corner ss_hot,tt``. A
scratch copy of the step with the feed left out gave 4.54 dB at ss_hot and
3.58 dB at tt, so the feed costs 0.18 and 0.16 dB of it. S21 at ss_hot moves
from 17.29 to 17.21 dB.

The bars cost capacitance that the sign-off does see. Stage 1's first redraw
raised G1's capacitance to VSS from 39 to 68 fF and D1 to G1 from 6 to 15 fF,
and cost 0.6 dB of NF at ss_hot against its schematic, where the old layout
cost 0.2 dB (``signoff sim signoff/emmlna_stage1.toml sp``). Removing groups
of its extracted capacitors in scratch copies of that run gave -0.26 dB for
G1 to VSS, -0.13 dB for D1 to G1 and -0.20 dB for Cin's bottom plate on RFIN,
and nothing measurable for OUT1 or FB. The second redraw puts M1 in two rows
that share a middle bar (81 um of bar in place of 108), feeds G1 from Cin's
top plate with no riser, and turns Cf round so that its bottom plate sits on
FB. G1 to VSS fell to 43 fF and the stage-1 NF at ss_hot from 4.70 to
4.61 dB. D1 to G1 stays at 13 fF, because every drain stripe now meets a bar
at both ends. Stage 2's bars added 30 fF to its input and took 0.5 dB off S21
at tt, and the buffer's about 20 fF on G5.

12.2 Finger width and the model's bins
--------------------------------------

With the same current and total width, M1 in fingers of 2.5 um has 10% more
gm than in fingers of 5 um at ff_hot (56.3 against 51.4 mS at 5.5 mA, diag
bench, schematic), and the chain's NF at ff_hot fell from 4.99 to 4.39 dB
with stage 1's fingers alone changed (sp bench, schematic). The second
release read this as a step at the edge of the kit's width bins, which is
wrong. The bins join without a step. At ff and 85 C the 5 um fingers lose gm
through ff's poly CD shift, which acts through the width terms of the 3 to 5
and 5 to 7 um bins, while at ss and 85 C the order reverses: the review of
the third release measured 280 um of nfet_01v8 at 6 mA, L 0.15 and Vds
0.45 V on the kit's models with 54.2 mS in 2.5 um fingers, 56.3 mS at
3.5 um and 59.1 mS at 5 um (59.0, 59.0 and 54.0 mS at ff and 85 C, and 4%
less for 2.5 um than for 5 um at tt). The finger width chosen at ff_hot
therefore costs gm at ss_hot, which is now the worst corner. Section 13.2
weighs the width again there. The replicas in the bias block (M1R, MMN, M3R,
M4R) follow the finger width as two fingers each, so every copy ratio is
kept.

12.3 Stage 1's reference
------------------------

Current at tt cannot buy the noise margin, since power is bounded there, so
stage 1's reference now rises with temperature and falls with res_high_po. The
VB1 diode (M1B, two M1 fingers) carries the current of a PTAT core times 9 and
two master units, and the IREF pin keeps the master of every other branch.
Four attempts led there:

1. A constant-gm core in strong inversion (one M1 finger against four, with
   1.8 kohm under the four) held gm1 near its tt value at ff_hot (55.5 against
   55.9 mS) and so bought nothing there, while M1 fell 13% at ss_cold (diag
   bench, schematic).
2. A weak-inversion core at 2.5 uA with a 1:36 output mirror gave M1 +18% at
   ff_hot and +30% at ss_hot, but the supply current settled in 1944 ns at
   ss_cold against the 1000 ns limit (startup bench, schematic). The output
   mirror's 2.6 pF of gate hung on the core's 2.5 uA.
3. The core at 8 uA (MA W 80 L 0.5 against four, RCG 6.2 kohm) with a unit
   mirror and a 1:9 output settled in 877 ns at ss_cold, and in 727 ns with
   the injection from the master raised to about 4 uA (MPI W 4 L 1).
4. Two more output units gave M1 another 20% at every corner. NF at ff_hot
   fell by 0.08 dB but rose at ss_hot (4.99 against 4.96 dB, extracted),
   where M1 had run out of headroom, and supply power at tt reached 25.0 mW.
   The core was kept at nine units, and RC went from 10 to 14 kohm instead,
   which lifts M1's drain by 90 mV and brought NF at ss_hot from 4.96 to
   4.83 dB (sp bench, extracted, first stage-1 redraw). It also lowered the
   master's current, which 12.10 records.

M1 carries 5.44, 6.39, 6.81, 4.69 and 5.88 mA at tt, ff_hot, ss_hot,
ss_cold and ff_cold (diag bench, schematic, after the master's change of
12.10). Raising stage 2's current by 15%
as well gave only -0.05 dB at ff_hot (schematic) and was not taken. The core
holds no second state while IREF flows, because the master's injection keeps
it out of the off state, and its start-up is shown by the startup rows. With
IREF absent the core was not off. It started from junction leakage and
pulled VB1 to VDD, and the holds of section 12.11 now keep it off.

12.4 Match and feedback resistor
--------------------------------

The drawn input's capacitance pulls the match down in frequency, and NF peaks
at 5 GHz at every locked corner, so Lg is back at 2 nH. Rf and Lg trade NF at
ss_hot against S11 at ss_cold, whose worst point is the low band edge with
the input capacitive (49.5 - j45 ohm at 3.1 GHz). The sp bench on the extracted
chain (second stage-1 redraw, before the master's change of 12.10, which moved
each figure by under 0.07 dB) gives:

.. list-table::
   :header-rows: 1
   :widths: 30 23 23 24

   * - Variant
     - NF, ss_hot (dB)
     - NF, ff_hot (dB)
     - S11, ss_cold (dB)
   * - Rf 800 ohm, Lg 2.0 nH (release)
     - 4.73
     - 4.39
     - -7.67
   * - Rf 800 ohm, Lg 2.2 nH
     - 4.82
     - 4.49
     - -8.35
   * - Rf 800 ohm, Lg 2.4 nH
     - 4.95
     - 4.62
     - -9.12

Rf at 1.04 kohm (first stage-1 redraw, Lg 2 nH) took 0.24 dB off NF at ss_hot
and left S11 at -6.48 dB at ss_cold. The release keeps NF ahead of the
match, so S11 misses the design aim of -8 dB at ss_cold by 0.40 dB in the
final run (-7.60 dB) and meets the specification's -7 dB. The S11 stretch row (-10 dB) would need Lg near
2.6 nH and cost about 0.3 dB of NF at ss_hot, so it was not pursued.

12.5 Mismatch at the worst corners
----------------------------------

The locked NF mismatch row runs at tt and ff_hot. At ff_hot 300 samples give
a mean of 4.37 dB, a sigma of 0.097 dB and a worst of 4.66 dB, none over 5 dB
(section 9). In this release ss_hot is the corner where the nominal NF is
worst, so 100 samples were also run there on seeds other than the locked ones
(``signoff sim signoff/emmlna.toml sp --corner ss_hot --samples 100 --seed
7``, extracted). NF has a mean of 4.73 dB, a sigma of 0.111 dB and a worst of
5.11 dB, and 3 of the 100 exceed 5 dB, before the gate resistance's 0.31 dB
(section 12.1). The levers of 12.3 and 12.4 do not clear it within the other
rows: more current at ss_hot raised NF there (M1's headroom), and a higher Rf
or a smaller Lg costs S11 at ss_cold, where it has 0.6 dB of margin. The case
stands in signoff/pending as nf_mismatch_ss_hot.

12.6 Current paths
------------------

Every DC path that carries more than 1 mA was drawn to the kit's technology
LEF ratings at Tj 90 C: metal1 and metal2 2.8 mA per um of width, metal3 and
metal4 6.8 mA per um, and 0.36 mA an mcon, 0.29 mA a via1 and 0.48 mA a via2
or via3. li has no rating. The current of each path is taken at the highest
over the locked corners and both supply ends (diag bench on the schematic,
``signoff sim signoff/emmlna.toml diag --schematic``, with ``--at vdd=1.98``
for the high end):

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Stage
     - Device current, highest
     - At each locked corner's own supply
   * - Stage 1 (M1, RL1)
     - 7.50 mA, ss_hot at 1.98 V (7.08 mA at ff_hot)
     - 5.56 tt, 7.06 ss_hot, 6.61 ff_hot, 4.74 ss_cold, 6.04 ff_cold
   * - Stage 2 (M3, M4)
     - 1.71 mA, ss_hot at 1.98 V
     - 1.67 mA at ss_hot
   * - Buffer (M5, M6c, M6)
     - 5.65 mA, ff_hot at 1.98 V (5.62 mA at ss_hot)
     - 5.41 mA at ss_hot

Each path's share of its stage's current follows from where its taps sit,
each tap taking the current of the fingers nearest to it. The VSS strap of
stage 1 and the supply straps of stage 2 are given the whole current, since
the macro's own connection to them is not drawn yet. Where two layers run
together along a strap with cuts between them, they share its current by
conductance. Widths are the narrowest drawn along each path, and cut counts
are those of the path or, for a stripe or a landing, of the one with fewest.
``make geometry`` counts every figure below on the written GDS and prints the
margins. The table gives each path at its highest current, with each rating
in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 27 11 47 15

   * - Path
     - Current (mA)
     - Narrowest metal and cuts (rating, mA)
     - Margin
   * - Stage 1: LP1 pin and riser
     - 7.50
     - metal3 3.00 um (20.4)
     - 2.7 x
   * - Stage 1: RL1, each head
     - 7.50
     - metal1 5.69 um (15.9), 96 mcon (34.6), 102 via1 (29.6), 70 via2
       (33.6)
     - 2.1 x
   * - Stage 1: OUT1 strap, along it
     - 3.75
     - metal2 and metal3 3.08 um carrying 1.02 and 2.73 mA (8.6 and 20.9),
       164 via2 (78.7)
     - 7.7 x
   * - Stage 1: M1c's columns, 6 to OUT1 and 6 to D1
     - 1.26 each
     - metal2 1.10 um (3.08)
     - 2.4 x
   * - Stage 1: M1c's drain and source bands
     - 0.54
     - metal2 0.64 um (1.79)
     - 3.3 x
   * - Stage 1: M1c's stripes
     - 0.19
     - metal1 0.23 um (0.64), 3 mcon (1.08), 2 via1 (0.58)
     - 3.1 x
   * - Stage 1: D1 strap, along it
     - 3.16
     - metal2 and metal3 2.40 um carrying 0.86 and 2.30 mA (6.7 and 16.3),
       485 via2 (233)
     - 7.1 x
   * - Stage 1: M1's drain and source bands, each row
     - 0.77
     - metal2 0.60 um (1.68)
     - 2.2 x
   * - Stage 1: M1's column landings
     - 1.57
     - 6 via2 (2.88)
     - 1.8 x
   * - Stage 1: M1's metal3 columns, 3 to D1 and 3 to VSS
     - 3.13
     - metal3 0.80 um (5.44)
     - 1.7 x
   * - Stage 1: M1's stripes
     - 0.13
     - metal1 0.26 um (0.73), 2 mcon (0.72), 1 via1 (0.29)
     - 2.2 x
   * - Stage 1: VSS strap and pin
     - 7.50
     - metal2 2.83 um and metal3 3.00 um carrying 1.96 and 5.54 mA (7.9 and
       20.4), 426 via2 (204)
     - 3.7 x
   * - Stage 2: VDD strap over M3's sources
     - 1.71
     - metal2 4.10 um (11.5), 87 via1 (25.2)
     - 6.7 x
   * - Stage 2: M3's drain plate to the OUT2 strap
     - 0.76
     - metal2 1.10 um (3.08), 84 via1 (24.4)
     - 4.1 x
   * - Stage 2: OUT2 strap
     - 1.71
     - metal2 3.00 um (8.40)
     - 4.9 x
   * - Stage 2: M4's drain plate
     - 0.55
     - metal2 1.10 um (3.08), 27 via1 (7.83)
     - 5.6 x
   * - Stage 2: VSS strap over M4's sources
     - 1.71
     - metal2 4.10 um (11.5), 30 via1 (8.70)
     - 5.1 x
   * - Stage 2: M4's stripes (M3's carry 0.06 mA)
     - 0.19
     - metal1 0.23 um (0.64), 7 mcon (2.52), 3 via1 (0.87)
     - 3.4 x
   * - Buffer: VDD plate to M5's lower drains, band and riser
     - 2.81
     - metal3 band 1.00 um (6.80), riser 2.10 um (14.3), 38 via2 (18.2)
     - 2.4 x
   * - Buffer: VDD plate over M5's upper drains
     - 2.83
     - 38 via2 (18.2)
     - 6.5 x
   * - Buffer: M5's upper sources to S5, band and riser
     - 2.86
     - metal3 band 1.00 um (6.80), riser 2.10 um (14.3), 38 via2 (18.2)
     - 2.4 x
   * - Buffer: M5's lower sources onto S5
     - 2.83
     - 40 via2 (19.2)
     - 6.8 x
   * - Buffer: M5's stripes
     - 0.14
     - metal1 0.23 um (0.64), 7 mcon (2.52), 2 via1 (0.58)
     - 4.1 x
   * - Buffer: S5 and D6 on M6c's bands
     - 5.65
     - 98 via2 each (47.0)
     - 8.3 x
   * - Buffer: M6c's stripes
     - 0.28
     - metal1 0.23 um (0.64), 14 mcon (5.04), 3 via1 (0.87)
     - 2.3 x
   * - Buffer: D6 plate, M6's sources to the VSS strap
     - 5.65
     - metal3 23.3 um (159), 360 via2 on each of M6's bands (173)
     - 28 x
   * - Buffer: M6's stripes
     - 0.28
     - metal1 0.23 um (0.64), 27 mcon (9.72), 6 via1 (1.74)
     - 2.3 x

No path is over its rating. The lowest margin is 1.7 x, on M1's metal3
columns, which each take a landing from both rows, followed by the landings'
six via2 (1.8 x) and RL1's heads (2.1 x). At the 10 mA that stage 1 was drawn
for, the columns would carry 4.2 mA, 76% of their rating. The via2 counts of
the D1 and VSS straps (485 and 426) replace the 675 and 834 of the previous
table.

DC current passes through li in two places. At each of RL1's heads it goes
from the resistor's 8 licon slots through li to the 96 mcons above them,
0.94 mA a slot at 7.50 mA. In every source and drain stripe it goes from the
diffusion's licons through li to the stripe's mcons: 7 licons a stripe at
0.019 mA each in M1, 0.027 in M1c, 0.009 in M3, 0.027 in M4, 0.020 in M5,
14 licons at 0.020 mA in M6c and 29 at 0.010 mA in M6. M1's stripes have
mcons over their band only and M1c's over half their length, so li carries
up to a stripe's current along 1.5 um of an M1 stripe and 1.1 um of an M1c
stripe. The other resistor heads, the gate bars and the guard rings carry no
DC current.

12.7 Out of band
----------------

S21 stays near its in-band value outside the band, so interferers at
2.4 GHz and in the 5.15 to 5.85 GHz band see full gain. The sp bench prints
S21 at 2.44 and 5.5 GHz (signoff run, extracted):

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - 2.44 GHz
     - 4 GHz
     - 5.5 GHz
     - Upper -3 dB edge
   * - tt
     - 17.0 dB
     - 17.8 dB
     - 17.4 dB
     - 6.56 GHz
   * - ss_hot
     - 14.5 dB
     - 15.3 dB
     - 15.1 dB
     - 6.64 GHz
   * - ss_cold
     - 17.6 dB
     - 18.0 dB
     - 16.8 dB
     - 6.14 GHz
   * - ff_cold
     - 16.3 dB
     - 17.6 dB
     - 18.3 dB
     - 7.19 GHz
   * - ff_hot
     - 14.6 dB
     - 15.7 dB
     - 15.8 dB
     - 6.83 GHz

An interferer at 2.4 GHz and -20 dBm, beside the 4 GHz tone of -30 dBm,
compresses the 4 GHz gain from 17.67 to 15.73 dB at tt and from 17.86 to
15.47 dB at ss_cold (``make blocker``, tone and blocker benches with a 2.5 ns
window, extracted). The input P1dB is near -21 dBm, so an interferer of that
level takes 1.9 to 2.4 dB off the wanted signal. The specification binds no
out-of-band figure, and the datasheet states these.

12.8 Bias feeds
---------------

Each bias feed is a res_high_po from the bias block into a MIM bypass in the
stage, and must keep the bias block's noise out of the band and settle within
the 500 ns wake-up budget of the power-down pin. VB1's 1 kohm into 3.6 pF has
its corner at 44 MHz, 37 dB under the bias block's noise at 3.1 GHz, and a
3.6 ns time constant. VBC, VB2, VBN and VBNC have about 6 kohm into 2.5 pF, a
corner near 11 MHz (49 dB at 3.1 GHz) and 15 ns. M1's gate sits behind Rg1
(5 kohm) on Cin and the Miller-multiplied Cf, which is the slowest node of
start-up (section 3.3): the supply current settles in 739 ns at ss_cold
(signoff run, startup bench, extracted). With IREF absent VB1 rests 0.26 to
0.39 V under its operating value (section 12.11), so G1 starts near its bias.

12.9 Drawing failures
---------------------

- Extra licons between the generator's own gate contacts would leave npc
  notches of 0.11 um against the 0.27 um rule, so the bars' licons sit in rows
  outside the generator's.
- mcon needs 0.19 um of spacing where licon needs 0.17 um, so the bars carry
  an mcon on every second licon row only.
- The generator's guard rings with contacts on all four sides put overlapping
  mcons and thin metal1 at the corners. The rings keep their top and bottom
  contacts, and the scripts draw the metal1 up the sides.
- A one-row MIM bank ends its top-plate metal4 0.395 um inside its edge, so
  the old joining stubs did not connect (met4.5b). The stubs now start 0.4 um
  inside the edge.
- Wide metal1 and metal3 need 0.28 and 0.4 um of spacing, which a bridge
  between two rings and M5's metal3 bands first broke.
- A trial extension of Cin's bottom plate came within 1.34 um of Cf's top
  plate (capm.11) and bought nothing for G1, so it was removed.

12.10 A false operating point with an ideal reference
-----------------------------------------------------

The first 300-sample run at ff_hot had one sample (184 of 300) with S21 at
-40 dB and NF at 43 dB. Its operating point put the IREF pin at 12.6 kV: the
benches fed IREF from an ideal 100 uA source, and ngspice settled on a
solution where the reference diode's cascode carried the current with its
gate near 0.6 V and the pin floating far above the supply. No real source can
reach it. Every bench now feeds IREF from a 1:1 pfet_01v8 mirror of the
bench's 100 uA tied to VDD (bench/reference.spice), as the startup bench
already did with a ramped copy of its own, so the pin cannot pass the
supply. The same sample then settles at 0.81 V on the pin
and gives NF 4.45 dB (scratch rerun of its deck with the mirror in place).

The RC change of 12.3 lifted M1R's drain by about 90 mV, which moved the
master's input device MMN about 0.2 V under it and dropped the master from
90 to 83 uA at tt (diag bench, schematic), taking stage 2 to 1.35 mA and the
buffer's sink to 4.7 mA. MPD went from 22 to 24 units and MPN from 17 to 19,
which brought them back to 1.46 and 5.24 mA at tt.

12.11 Off state and a late reference
------------------------------------

With IREF absent the bias block now sits in a defined off state. MDET, on
the IREF pin, pulls REF_OFF low against the pull-up MDETP only while the
reference flows, and an inverter makes REF_ON. While REF_OFF is high, PMOS
holds keep PGATE and CG_B at VDD, NMOS holds keep CG_A, VBC, VBN, VBNC and
M4R's drain at VSS, and MHI keeps the pin itself at VSS. The arriving
reference overrides MHI, which sinks 1.6 to 3.1 uA at 0.4 V on the pin.
REF_OFF falls with the pin at 0.51 to 0.64 V (DC sweep of the bias block
alone, scratch), while the pin sits at 0.80 to 0.89 V with IREF flowing (diag
bench, schematic). VB1 rests on M1B, which MH1 connects past M1BC and MF1
feeds with 0.3 to 0.9 uA. With IREF flowing every hold is off.

The late bench (bench/late.spice) ramps VDD in 100 ns with IREF absent,
waits 200 us, which outlasts the slowest start of a free core, ramps the
bench's 100 uA in from 200.1 to 200.2 us and runs to 205 us. It prints the
supply current over the last microsecond before the reference
(idd_off_ua) and the peak of M1's current, taken in the Lp1 coil, after the
reference over its mean in the last microsecond (m1_overshoot). The table
gives both at every locked corner and supply end, before and after the
change (``signoff sim signoff/emmlna.toml late --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot``, extracted, the settled current with the
M1 reference of section 13). An overshoot of 1.000
means that M1's current rose without passing its settled value.

.. list-table::
   :header-rows: 1
   :widths: 14 10 16 16 14 14 16

   * - Corner
     - VDD (V)
     - Off current, released (uA)
     - Off current, now (uA)
     - Overshoot, released
     - Overshoot, now
     - M1 settled, now (mA)
   * - tt
     - 1.62
     - 13.9
     - 0.35
     - 1.92
     - 1.000
     - 5.35
   * - tt
     - 1.98
     - 16.7
     - 0.79
     - 2.23
     - 1.000
     - 5.73
   * - ss_hot
     - 1.62
     - 20.0
     - 0.30
     - 1.64
     - 1.000
     - 6.74
   * - ss_hot
     - 1.98
     - 21.3
     - 0.64
     - 1.93
     - 1.000
     - 7.16
   * - ss_cold
     - 1.62
     - 12.3
     - 0.30
     - 2.07
     - 1.000
     - 4.45
   * - ss_cold
     - 1.98
     - 12.2
     - 0.72
     - 2.42
     - 1.000
     - 4.75
   * - ff_cold
     - 1.62
     - 15.0
     - 0.40
     - 1.98
     - 1.000
     - 5.90
   * - ff_cold
     - 1.98
     - 16.2
     - 0.92
     - 2.29
     - 1.000
     - 6.38
   * - ff_hot
     - 1.62
     - 19.3
     - 0.52
     - 1.65
     - 1.000
     - 6.92
   * - ff_hot
     - 1.98
     - 20.9
     - 1.05
     - 1.92
     - 1.000
     - 7.41

In the released block the core started from junction leakage, and with VBC
absent M1BC was off, so MPO pulled VB1 and G1 to VDD. When IREF came, VBC rose
within about 15 ns while G1 needed Rg1's 85 ns time constant to come down,
and M1 peaked at 14.2 mA at ff_cold and 1.98 V. The master also leaked with
its gates low: PGATE sat 0.39 V under VDD at ff_hot and 1.98 V and VBN_INT
at 0.41 V (scratch run of the late deck with these nets saved). The block
reached its present form in three steps, each run as a scratch copy of the
late deck with the bias block swapped:

1. Holds on PGATE, the core, VB1, VBC, VBN and VBNC, with VB1 held at VSS,
   gave an overshoot of 1.000 and an off current of at most 0.19 uA (ff_hot,
   1.98 V). The IREF pin floated at 0.31 V at ff_hot, however, close to the
   detector's trip, so MHI was added. At L 20 it stopped the transient at
   its first time point at ss, and it is L 16 as MLEAK is.
2. At ss_cold and 1.62 V the off current was 0.85 uA. M4R's drain floated at
   0.68 V and turned MCA on, and MCB, with OUT2_REF at 1.41 V, conducted in
   reverse from TAIL into COMP_OUT and MLEAK. MHD holds M4R's drain at VSS,
   and the comparator then draws nothing.
3. VB1 rests on M1B in place of VSS. This is the state that the power-down
   pin will also use, and G1 must charge through Rg1 on every wake within the
   500 ns budget. Held at VSS, G1 starts 0.82 to 0.88 V under its bias. On
   M1B it starts 0.26 to 0.39 V under, for at most 0.86 uA more off current
   (1.05 against 0.19 uA at ff_hot, 1.98 V). In the late bench M1 settles
   within 1% of its current 58 to 122 ns sooner after the reference (631 to
   967 ns with VB1 at VSS, scratch; 570 to 851 ns now, extracted), so the
   rest on M1B was kept. The off current keeps under a quarter of its 5 uA
   bound at every corner.

The other rows stand as before, and M1's current is unchanged, because the
holds carry no current with IREF flowing. The table gives the figures
before and after the change from ``signoff sim`` of each bench (extracted,
the diag bench on the schematic), except the released settling at ss_cold,
which comes from the release's signoff run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Corner
     - Released
     - Now
   * - Supply current settled after the ramp (startup)
     - ss_cold
     - 739 ns
     - 738.9 ns
   * - Supply current settled after the ramp (startup)
     - tt
     - 582.9 ns
     - 582.9 ns
   * - Supply power (startup)
     - tt
     - 23.262 mW
     - 23.263 mW
   * - Output peak to peak, no input (startup)
     - ss_cold
     - under 1e-6 mV
     - 2.7e-7 mV
   * - VB2 loop phase margin (loop)
     - ss_hot
     - 52.38 deg
     - 52.33 deg
   * - M1's current (diag)
     - tt, ff_hot, ss_hot, ss_cold, ff_cold
     - 5.44, 6.39, 6.81, 4.69, 5.88 mA
     - 5.44, 6.39, 6.81, 4.69, 5.88 mA

The late bench caps its step at 10 ns, since it carries no RF, and one run
takes about 45 s of CPU time in ngspice.

13 Noise margin at ss_hot with gate resistance
==============================================

At the end of the third release ss_hot was the worst corner: NF 4.71 dB on the
extracted chain and 4.79 dB with the drawn gates' resistance (rg bench), and
300 mismatch samples there on seed sets 2, 3 and 7 gave a sigma of 0.105 dB
and 3 samples over 5 dB before the gate resistance's 0.085 dB. The aim of this
release is a nominal NF with gate resistance of at most 4.50 dB at every
corner, which leaves the 0.15 dB booked for the mode switches, the whole-core
extraction and the package, the sample mean's 0.02 dB over nominal and three
sigma under 5 dB. Figures marked extracted come from the chain with the three
stages extracted and the bias block a schematic.

13.1 Where the noise comes from
-------------------------------

NF peaks at 5 GHz at every corner on the extracted chain. A scratch copy of
the sp bench's run at ss_hot, with the noise analysis writing every device's
contribution at 3.1, 4.05 and 5 GHz and the extracted fingers summed by
device, gives these terms of F - 1 at 5 GHz, where F - 1 is 1.93:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Source
     - F - 1 term
     - Share of output noise
   * - M1
     - 0.75
     - 26%
   * - Rf
     - 0.32
     - 11%
   * - Stage 2 (M4, Rf2, M3)
     - 0.37
     - 13%
   * - Lg's loss
     - 0.16
     - 5%
   * - M1c
     - 0.15
     - 5%
   * - RL1, Rg1, the buffer and the other coils
     - 0.18
     - 6%

Stage 2 at 5 GHz weighs as much as Rf, because stage 1's gain is no longer
peaked there once the stages are extracted.

13.2 Levers, one at a time
--------------------------

Each lever was first tried alone in scratch copies of the sp bench's runs
(extracted netlist edited in place, S-parameters and noise at the band
edges), at ss_hot for NF and at ss_cold for S11, whose margin is the tightest
of the match. The scratch NF reads about 0.03 dB under the sp bench's.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Change
     - NF at ss_hot (dB)
     - S11 at ss_cold (dB)
     - Cost
   * - None (third release)
     - 4.67
     - -7.62
     -
   * - Lg 1.8 nH
     - 4.62
     - -7.01
     - S11
   * - Rf 6.0 um long (about 860 ohm)
     - 4.59
     - -7.18
     - S11
   * - Rf2 0.8 um long
     - 4.61
     - -7.75
     - gain, P1dB
   * - Stage 2 at 1.7 mA (MPD 28 units)
     - 4.61
     - -7.53
     - 0.45 mW at tt
   * - M1's reference, one more PTAT unit
     - 4.60
     - -7.91
     - 0.9 mW at tt
   * - Rg1 10 kohm
     - 4.63
     - -7.52
     - start-up
   * - RC 17 kohm (M1's drain up)
     - 4.66
     - -7.62
     -
   * - Lp1 4.6 nH
     - 4.63
     - -7.78
     - gain, pulse
   * - M1c with 66 of its 80 fingers
     - 4.74
     - -7.64
     - worse

The levers that cost nothing in power trade NF against S11 at ss_cold (Rf,
Lg), against P1dB at ss_cold through the chain's gain (Rf2, Lp1, Lp2), or
against start-up (Rg1). The levers of current are held by the 24 mW at tt,
where the third release drew 23.26 mW.

13.3 Three attempts
-------------------

1. Rf2 1.0 um long, stage 2 at 26 units of MPD, one master unit of M1's
   reference traded for one PTAT unit (10 core units and 1 master unit, so
   M1 gains more at the hot corners than at tt) and Lp1 4.5 nH: NF at ss_hot
   4.50 dB, S11 at ss_cold -7.98 dB, P1dB at ss_cold -22.61 dBm and power at
   tt 23.72 mW (``signoff sim`` of the sp, p1db and startup benches,
   extracted).
2. Rf 5.8 um long (830 ohm), Rf2 1.2 um (560 ohm) and Lp1 5 nH on top: NF
   at ss_hot 4.39 dB and 4.47 dB with gate resistance, S11 at ss_cold
   -7.92 dB, P1dB at ss_cold -23.12 dBm. The monocycle's peak missed its
   bound at the crossing fs, 1.62 V, 85 C, passives high (-1.58 against
   -1.5 dB, ``signoff sim`` of the pulse bench on the crossings
   configuration), where the third release had -1.40 dB. Lp1 at 4 nH gave
   -1.48 dB there, and Lp2 at 3.5 nH with Lp1 at 4.5 nH gave -1.33 dB, since
   Lp2 holds the gain above the band that the monocycle's peak needs.
3. Rg1 7.5 kohm on top of the release below: NF at ss_hot 4.38 dB, but the
   supply current at ss_cold settled in 948 ns against the 1000 ns limit
   (startup bench, extracted), and the gate's slower time constant would
   also cost the wake time of the power-down pin. Rg1 stays at 5 kohm.

The release takes Rf 830 ohm, Rf2 560 ohm, Lp1 4.5 nH, Lp2 3.5 nH, stage 2
at 26 units (1.57 mA at tt) and M1's reference at 10 core units and 1 master
unit (M1 5.56 mA at tt, 7.06 mA at ss_hot, 7.50 mA at ss_hot and 1.98 V,
diag bench, schematic).

13.4 Finger width at ss_hot
---------------------------

Fingers of 3.5 um would give M1 about 4% more gm at ss_hot and the same at
ff_hot (section 12.2). M1's term of F - 1 is 0.75 at 5 GHz, so 4% is about
0.04 dB. With 80 fingers of 3.5 um fed from both ends, each finger's poly
rises from 67 to 94 ohm, and M1's gate from 1.0 to about 1.7 ohm, which costs
about 0.05 dB at the rate that the rg bench shows (0.085 dB for the whole
chain's gates). The two cancel, so stage 1 was not redrawn.

13.5 Result and mismatch at ss_hot
----------------------------------

In ``signoff run signoff/emmlna.toml`` (extracted) the nominal NF is 4.41 dB
at ss_hot and 4.08 dB at ff_hot, and 4.49 and 4.16 dB with the drawn gates'
resistance as the third release counted it (fingers and contacts, rg bench),
against 4.79 dB at ss_hot in the third release. Section 13.6 counts the rest
of each gate. The
cost is in the chain's gain: S21 rises by about 2.4 dB at every corner, and
P1dB at ss_cold falls from -21.8 to -23.2 dBm, 0.8 dB inside the
specification's limit. S11 at ss_cold improves from -7.60 to -7.79 dB,
because more gain across Cf lowers the input resistance, and supply power at
tt rises from 23.26 to 23.72 mW.

Three hundred mismatch samples at ss_hot on seed sets 2, 3 and 7 (``signoff
sim signoff/emmlna.toml sp --corner ss_hot --samples 100 --seed N``,
extracted) give a mean of 4.42 dB, a sigma of 0.087 dB and a worst of
4.69 dB, none over 5 dB. The sample mean lies 0.01 dB above the nominal
figure, and the mean plus three sigma is 4.68 dB before the gate resistance.

13.6 The whole drawn gate
-------------------------

The rg bench's formula now counts every part of a barred gate, each measured
on the written GDS by layout/geometry.py: the finger's poly, the neck from
the finger to each bar, the bar's poly to its licon row, the licons and li,
the metal over the bars and the feed from the bars to the gate's own net
(via cuts and leads). Section 12.1 tabulates each RF device's gate with
these terms (``signoff sim signoff/emmlna.toml rg --corner ss_hot``, the
bench's gates.txt). M1's gate is 4.25 ohm, of which 2.48 ohm is its feed,
against 1.00 ohm by the third release's formula.

With the whole gate counted, NF with gate resistance is 4.72 dB at ss_hot,
4.39 dB at ff_hot and 3.75 dB at tt, and 4.81 dB at worst over the 10
mismatch samples at ss_hot (``signoff sim signoff/emmlna.toml rg``,
extracted). The aim of 4.50 dB is missed by 0.22 dB. The feeds are the
largest single part: each bar of G1 reaches Cin's top plate through one via2
and one via3 cut (3.41 ohm each in the kit's Magic technology file), and the
buffer's G5 and VBNC feeds are alike. Via arrays at these feeds, with the
leads widened to hold them, are the next lever and were not drawn in this
release. The attempts of 13.3 were weighed with the third release's formula,
which moves every corner by about the same amount, so their ranking stands.
The 300 samples at ss_hot were run again on the rg bench with the whole gate
counted (``signoff sim signoff/emmlna.toml rg --corner ss_hot --samples 100
--seed N`` for seed sets 2, 3 and 7, extracted). NF has a mean of 4.73 dB, a
sigma of 0.089 dB and a worst of 5.00 dB (4.999). No sample exceeds 5 dB,
and 3 exceed 4.95 dB, so the part holds three sigma only before the 0.15 dB
that section 9.1 of the plan books for the modes, the core and the package.
