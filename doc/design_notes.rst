===================
emmlna design notes
===================

1 Purpose
=========

Each design failure met while building the first cut of emmlna is kept here
with its cause and its fix. Every figure is from the schematic with estimated
wire loads. Figures named with a signoff run or bench come from ``signoff run``
or ``signoff sim``. The others come from the scratch block benches of the first
cut, run in plain ngspice without the kit's compatibility mode (see 2.2), and
are indicative only.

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
The M6 replica was re-sized under the sign-off settings (``signoff sim``, tone
bench, tt), and every later figure comes from ``signoff sim`` or ``signoff run``.

3 Stage 1
=========

3.1 Noise figure above budget
------------------------------

The first cut (M1 W 480 at 5.5 mA, Rf 400 ohm, M1c W 160) gave NF 4.6 dB at
5 GHz and tt, where the budget is 3.8 dB, and 4.98 dB at ss_hot. M1's channel
noise (33%), Rf (12%) and M1c (6%) took most of it. Raising M1's current to
6 mA, Rf to 600 ohm and M1c to W 240 gave 4.26 dB at tt. A sweep of M1's width
at 6 mA then showed that the wide M1 of the plan lost more at 5 GHz through its
gate capacitance than it gained in gm: W 320 with M1c W 200 gives 3.77 dB at tt
and 4.39 dB at ss_hot (signoff run, sp bench, schematic), against 4.26 and
4.98 dB at W 480.

3.2 Headroom of M1c at ss_cold
-------------------------------

With 6 mA through RL1 at the high resistor corner, OUT1 sits at 0.64 V at
ss_cold, not the 0.88 V of the plan's headroom table. The wide-swing bias was
moved to hold M1's drain near 0.34 V at ss_cold (VBC's resistor cut from
15 kohm to 10 kohm), which raised the P1dB at ss_cold from -24.9 dBm to
-24.3 dBm (p1db bench, schematic). A lower stage-2 gain (Rf2 near 420 ohm,
see 4.1) and a 3 nH Lp2 then brought it to -23.1 dBm. M1c still keeps less than the plan's 0.3 V
over saturation under a 0.15 V swing there; the P1dB row is met, and the
crossing runs that would show the margin are not made yet.

3.3 Start-up held up by the gate network
-----------------------------------------

With a 6 kohm VB1 feed, a 10 kohm gate resistor and a 2 pF Cf, M1's gate
charged with a time constant near 200 ns, because Cin (5 pF) and Cf multiplied
by stage 1's DC gain of about 10 hang on it. The supply current reached 1% of
its final value 1075 ns after the ramp at ss_cold (startup bench). Cf was cut
to 1 pF (51 ohm at 3.1 GHz against Rf's 600), the VB1 feed to 1 kohm with a
14.4 pF bypass (14 ns), and the gate resistor to 2 kohm, which gives 375 ns at
tt and 523 ns at ss_cold in this release (signoff run, startup bench).

4 Stage 2 and buffer
====================

4.1 Shunt feedback loading OUT1
-------------------------------

Feedback strong enough for a flat 7 dB in stage 2 (Rf2 near 250 ohm) makes
stage 2's input Rf2 / (1 + A2), about 90 ohm, which pulled A1 down to 9.3 dB
and S21 to 10.1 dB in a scratch run. A load at OUT2 instead of feedback was
tried and gave 15.2 dB, but the feedback form kept the gain flatter and the
pulse figure closer. Rf2 was next near 620 ohm, where the chain's gain of
about 20 dB pushed the output into the buffer's sink ceiling and P1dB to
-24.9 dBm at ss_cold, and the monocycle peak fell 2.0 dB short at ss_hot.
Rf2 near 420 ohm with a 3 nH Lp2 gives about 18 dB, P1dB -23.1 dBm at ss_cold
and a peak error of -0.54 dB at ss_hot (signoff run, schematic).

4.2 OUT2 too low with a plain self-bias
---------------------------------------

A diode-connected M3 leaves OUT2 near 0.56 V at ss_cold, and a resistive
divider in M3's gate feed would leave M3 only 0.13 V above saturation at
ff_cold. A constant drop was used, Mls's current times Rls, with Mls an lvt
copy on VB2 so the drop tracks M4's bias. With Mls at W 0.42 it carried only
4.7 uA at ss_cold (narrow-width lvt), so OUT2 sat at 0.67 V. Mls is W 0.84.

4.3 Series output resistor
--------------------------

One res_high_po leg has a head resistance near 59 ohm even at W 5.73, above the
whole 25 to 30 ohm target. Rs is four wide legs in parallel.

4.4 Sink cascode bias
---------------------

VBNC at VBN plus 0.30 V left M6 only 0.05 V above saturation at ss_hot. The
bias block sets VBNC near VBN plus 0.35 V.

5 Bias
======

5.1 Mirrors at unequal drain voltages
-------------------------------------

L 0.15 mirrors copied with 25 to 60% error where the copy's drain voltage
differed from the reference's. The PMOS copies are L 0.5, and the NMOS copies
are cascoded or have their drain voltages matched.

5.2 Replicas in another width bin
---------------------------------

The kit's models are binned by width. An lvt replica at W 0.75 carried 45% less
per micron than M4, and one at W 5 was 50% off at ff_cold. Replicas are W 7 or
more where the current allows, otherwise W 1 to 3, with the ratio set in
simulation.

5.3 A second state with every branch off
-----------------------------------------

The master cascode, gated from VBC, gave the bias a second operating point with
no current. Its gate now comes from IREF through a wide lvt cascode.

5.4 Reference coupling
----------------------

VB1 is taken from the IREF pin itself, and every NMOS copy gated by IREF
(the PMOS master, the VB2 sink, the comparator's tail and balance sinks)
copies M1R. Resizing M1R for M1's new width first raised every branch and
put supply power at 29.2 mW at tt (signoff run, startup bench). Each NMOS
gated by IREF is now scaled with M1R, which brought the supply power back to
22.96 mW.

5.5 VB2 loop
------------

Two self-biased replica stacks with a comparator latched at ff_cold, with the
level-shift current running away. The replica was split into an M3 copy with a
fixed current and an M4 copy with a fixed current, and the comparator moves VB2
until M4's copy has the drain voltage of M3's copy. The comparator's input pair
then left saturation at ff_cold, so its output sits about 0.4 V above VB2
through a resistor. Its offset first reached 60 mV and was cut by a larger tail
and long matched balance sinks. With IREF absent, power-up charge held VB2 near
0.5 V and M4 conducted, so a small leak discharges VB2.

6 Bias time constants
=====================

The first stage-2 and buffer cut had gate feeds of 20 kohm into 2 pF (40 ns),
and stage 1's first gate feed was 10 kohm into more than 7 pF. Every feed was
brought into the 10 to 25 ns range of the plan, except M1's gate feed, which
sees the Miller-multiplied Cf in start-up as described in 3.3.
