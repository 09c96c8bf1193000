# emmlna datasheet

## 1 Overview

emmlna is a 3.1 to 5 GHz ultra-wideband low-noise amplifier, built as hard IP in SKY130 (sky130A) for the
impulse-radio receiver of a battery-powered wearable vital-sign patch. It runs from one 1.8 V supply and is
specified from 1.62 to 1.98 V and from 0 to 85 C. A cascoded common-source input stage with
resistive-capacitive shunt feedback sets a wideband 50 ohm match with no narrowband input network and carries
most of the gain. A current-reuse stage follows, and an NMOS source follower drives the 50 ohm input of the
next stage. A replica bias block, fed by a 100 uA reference current, biases all three stages. The four coils
are lumped models with a Q of 10 and lie outside the drawn core.

The three signal stages are drawn in Magic and every row of the specification is judged with all three
extracted. The bias block is simulated from its schematic in this release. The IP holds no logic in this
release. A power-down pin with a defined wake-up time and a switchable high-gain mode come in the next
release.

On the extracted chain the noise figure from 3.1 to 5 GHz is at most {{worst emmlna nf}} and S21 at least
{{worst emmlna s21}} over the five locked corners, for a supply power of {{figure emmlna power tt}} at tt
(signoff run of signoff/emmlna.toml). With each drawn gate's resistance in series with its gate, which
the kit's models leave out, the noise figure is at most {{worst emmlna rg_nf}} (rg bench of the same run).

```
RFIN --[Lg 2 nH]--> emmlna_stage1 --OUT1--[Ls12 1 nH]--> emmlna_stage2 --OUT2--[Lp2 3.5 nH]--> emmlna_buffer --> RFOUT
                    M1, M1c cascode                       M3 pfet over M4 lvt                  M5 lvt follower
                    Rf-Cf shunt feedback                  Rf2-Cf2 shunt feedback               M6, M6c sink, Rs, Cout
                    RL1, then Lp1 4.5 nH to VDD
IREF --> emmlna_bias --> VB1, VBC (stage 1), VB2 (stage 2), VBN, VBNC (buffer)
```

Stage 1 and stage 2 each invert and the follower does not, so RFOUT is in phase with RFIN.

## 2 Pins

The top cell `emmlna` has the five pins below.

| Pin   | Direction | Description |
|-------|-----------|-------------|
| RFIN  | input     | RF input, 50 ohm, DC-blocked on chip |
| RFOUT | output    | RF output into a 50 ohm next-stage load, DC-blocked on chip |
| IREF  | input     | 100 uA into the pin from a current source tied to VDD, the pin near 0.84 V at tt |
| VDD   | supply    | 1.62 to 1.98 V |
| VSS   | supply    | ground and substrate |

## 3 Operating conditions

### 3.1 Locked corners

Every row of the specification is judged at the five corners below. Resistors and capacitors move together
to the kit's low or high corner, and are typical at tt. The hot corners with low resistors are where the
noise figure is worst, and ss_cold is where compression and headroom are tightest.

{{corners}}

### 3.2 Crossings

The sp, p1db and pulse benches were also run once, outside CI, at every combination of process (tt, ss, ff,
sf, fs), passives (both low or both high), supply (1.62 or 1.98 V) and temperature (0 or 85 C) that no locked
corner covers. These runs use the netlists of the sign-off, with the three stages extracted, and no mismatch
(`make crossings`, recorded in the Crossing corners table).

{{crossings}}

## 4 Electrical characteristics

Every figure in this section comes from the last whole sign-off run of each configuration. The runs are
listed below with the blocks that each simulates extracted and from its schematic, and with the verdict of
each run.

{{runs}}

The values table that the sign-off leaves for the emmlna run marks every figure as schematic, because the
bias block is still a schematic there. The three signal stages are simulated extracted all the same, as their
layout keys in signoff/emmlna.toml set. Each stage run judges its one row on the same chain with that stage
alone extracted.

### 4.1 Binding rows

Each binding row is listed below with its least and greatest figure over the locked corners, the corner where
each fell, its figure at tt, its limit, and whether the sign-off found it met. A row that the specification
states at tt alone has one figure. The monocycle row holds for one pulse, the pulse bench's: the first
derivative of a Gaussian, tau 39.8 ps, spectrum peaking at 4 GHz, 20 mV open-circuit peak from 50 ohm into the
50 ohm load. Its figure is stated for that pulse alone; another shape, centre frequency or amplitude gives
another figure.

{{characteristics}}

### 4.2 Mismatch rows

The S21 row is also run with 10 fixed-seed mismatch samples at tt, and the NF row with 10 at tt and 10 at
ff_hot. The table gives the least and greatest sample of each.

{{mismatch}}

### 4.3 Stretch rows

The stretch rows of the specification are printed and gate nothing.

{{stretch}}

## 5 Typical curves

S11, S21, S22 and NF at the five locked corners, from the sp bench of signoff/emmlna.toml with the three
stages extracted and the bias block from its schematic:

![S-parameters and NF at the five locked corners](plots/sp_corners.png)

The settled-tone P1dB sweep (`make p1db-settled`) has no result on this release: on its netlists both of
its corners, tt and ss_cold, stopped at the bench's 40-minute time-out.

The monocycle that the pulse row holds for (first derivative of a Gaussian, tau 39.8 ps, spectrum peaking at
4 GHz, 20 mV open-circuit peak from 50 ohm) and the output into the 50 ohm next-stage load at tt, from
`make pulse CORNER=tt` (pulse bench, three stages extracted, bias block from its schematic). The row's figure
is stated for this pulse alone:

![Monocycle in and out at tt](plots/pulse_tt.png)

S21 of the real-number model against the transistors at tt, from `make model` (the model bench of
signoff/emmlna.toml, the transistors with the three stages extracted and the bias block from its schematic):

![Model S21 against the transistors](plots/model_s21.png)

## 6 Design choices

Every figure in this section is from the signoff run of signoff/emmlna.toml, on the extracted chain with the
bias block from its schematic, unless another run is named beside it.

### 6.1 Shunt feedback against a narrowband match

The input stage is a cascoded common-source stage (M1 under M1c) whose output returns to the gate through Rf,
about 800 ohm, and a 1 pF DC block. The feedback sets an input resistance near 50 ohm across the whole band
with no narrowband input network. An inductively degenerated stage matches at one frequency, and stretching
it over 3.1 to 5 GHz needs several coils in front of M1, whose losses add straight to the noise figure. The
feedback stage needs only Lg, a 2 nH series coil that tunes out the input capacitance at the lower band
edge, where S11 was worst. The same trade is made in *Design of a UWB Low-Noise Amplifier Integrated in a
Passive UHF Tag with Energy Harvesting for Sensing and Monitoring of Vital Signs* (master's dissertation,
2024), section 2.4.2.1, where feedback gives a wideband match with less input inductance and so less noise
from low-Q on-chip coils. Rf's noise is the largest share after M1's at the hot corners, so Rf is as high as
the match allows. S11 is at most {{worst emmlna s11}} and the noise figure at most {{worst emmlna nf}}.

### 6.2 Upper band edge at 5 GHz

The band stops at 5 GHz. M1's gate capacitance shunts the source at the top of the band, so the noise figure
is set at the upper edge, and stopping at 5 GHz keeps margin against the kit's fT. It also keeps the
receiver clear of the crowded 5 to 6 GHz WLAN band, whose narrowband transmitters are far stronger than an
impulse-radio signal. The dissertation cited in 6.1 names 5 to 6 GHz as the band where other protocols
interfere most (section 2.4.2.3), and the impulse receivers that it surveys work from 3 to 5 GHz (section
2.3.2). S21 is still held up to about 7 GHz by Lp2, because the monocycle's spectrum reaches past the band
and its output peak must stay within 1.5 dB of the S21 prediction. That error is at worst {{worst emmlna pulse}}.

### 6.3 Current-reuse stage

Stage 2 stacks the PMOS M3 over the NMOS M4, so both carry the same 1.5 mA and their transconductances add.
The stage gets two devices' gain from one current, which matters because supply power is limited to 24 mW
at tt and stands at {{figure emmlna power tt}} (startup bench). Rf2-Cf2 shunt feedback sets a modest, flat gain, and
the stage is sized near gm/Id 10 so that its input capacitance on OUT1 stays small. M4 is an nfet_01v8_lvt,
as the specification allows where headroom needs it, and M3 biases itself from OUT2 through Rls with a level
shift, so OUT2 stays high enough for M4 at ss_cold. VB2 comes from a replica of the whole M3 over M4 stack
with an lvt copy of M4, because a replica of the wrong device would let M4 take 8 to 18 mA (design review,
finding R4). The dissertation cited in 6.1 describes current reuse as a way to add gain without much more
power, used beside another stage rather than alone (section 2.4.2.7). With stage 2 alone extracted, S21 is at least
{{worst emmlna_stage2 s21}} (signoff run of signoff/emmlna_stage2.toml).

### 6.4 The lvt follower and its series resistor

The output buffer is an NMOS source follower, M5, over a cascoded 5 mA sink (M6 under M6c). With an
nfet_01v8 the follower's source sat too low for the sink cascode, and the output clipped on its negative
half-cycle at -24 dBm (design review, finding R6). M5 is therefore an nfet_01v8_lvt, whose source sits at
0.77 V at ss_cold (diag bench, schematic). The follower alone has 19 to 32 ohm of output resistance, which
would leave S22 between -7 and -13 dB (design review, finding m8), so Rs of about 28 ohm sits ahead of Cout.
Rs is four wide res_high_po legs in parallel, because one leg's head resistance alone is near 60 ohm. S22 is
at most {{worst emmlna s22}} and input P1dB at least {{worst emmlna p1db}}.

### 6.5 The cascode mirror, its replicas and stage 1's reference

The 100 uA reference current into IREF biases all three stages through one replica block. Each bias voltage
comes from a replica built of fingers of the device it biases, with that device's finger width, length and
drain voltage. Replicas of another finger width drifted by up to 30% against their devices over the corners
(design notes, section 7.1). The IREF pin sets the PMOS master of stage 2, the buffer and the cascode bias.
Supply power is bounded at tt alone, while the noise figure is worst at the hot corners, so M1's reference
adds the current of a PTAT core (two weak-inversion devices one against four over a res_high_po) to a share
of the master. M1 then carries 5.6 mA at tt, 6.5 mA at ff_hot and 6.9 mA at ss_hot, and 4.8 mA at ss_cold
(diag bench, schematic). The master's injection keeps the core out of its off state whenever IREF flows. With
IREF absent a detector on the pin holds every branch off, and the supply draws at most
{{worst emmlna off_current}}. When IREF then arrives, the peak of M1's current over its settled value is
{{worst emmlna late_overshoot}} (late bench, design notes, section 12.11). M1c's gate is fed from a wide-swing cascode bias that holds M1's drain
near 0.43 V at tt whatever the supply, and leaves the IREF pin well below the 1.1 V that a real current
source from VDD allows. VB2 is held by a feedback loop whose phase margin is at least
{{worst emmlna bias_loop_margin}} (loop bench). Every bias gate inside a stage has a local MIM bypass, so
cascode and sink gates are RF grounds (design review, finding R2), and each bias feed takes at least 37 dB
off the bias block's noise at 3.1 GHz (design notes, section 12.8). The supply current settles within 1% in
{{worst emmlna startup_settle}} after the supply ramp (startup bench).

### 6.6 Coils with a Q of 10 outside the core

The four coils are lumped models: an inductor with a series loss and a parallel loss that give a Q of 10 at
3.94 GHz and at least 9.7 from 3.1 to 5 GHz. They lie outside the drawn core, between its ports, because the
layout extraction gives capacitance only and a drawn coil would not be simulated as one. The noise figure of
section 4 includes their losses. The dissertation cited in 6.1 names low-Q on-chip coils as a limit on its
own noise figure (section 5.0.1). The coils are listed below.

| Coil | Value  | Between             | Purpose                                                                      |
|------|--------|---------------------|------------------------------------------------------------------------------|
| Lg   | 2 nH   | RFIN, stage 1 input | tunes out the input capacitance at the lower band edge                       |
| Lp1  | 4.5 nH | LP1, VDD            | shunt peaking of RL1 against OUT1's capacitance, S21 flat to 5 GHz           |
| Ls12 | 1 nH   | OUT1, IN2           | splits OUT1 from stage 2's input capacitance                                 |
| Lp2  | 3.5 nH | OUT2, IN3           | series peaking into the buffer, S21 held up to about 7 GHz for the monocycle |

### 6.7 MIM and poly choices

Capacitors are cap_mim_m3_1 and resistors res_high_po, as the specification asks. Each MIM's bottom plate,
with its capacitance to the substrate, is placed on the node that suffers least from it: the 50 ohm side of
Cin, the FB side of Cf, away from the gate, and SO for Cout. Even so, Cin's bottom plate on RFIN (45 fF) and
the gate node G1 (43 fF to VSS, a third of it the gate bars) cost about 0.4 dB of noise figure at ss_hot
against the schematic (design notes, section 12.1, sp bench of signoff/emmlna_stage1.toml). res_high_po has 325 ohm per square and moves by
about 14% at the resistor corners. A drawn one comes in five widths only (0.35, 0.69, 1.41, 2.85 and
5.73 um), and its head resistance dominates small values, which is why Rs is four legs. res_xhigh_po is not
used, because it loses its temperature coefficient in ngspice and can give a false operating point.

## 7 Layout

Each signal stage is drawn by one Magic Tcl script from the kit's device generators and wired by explicit
paths. The table gives each stage's area as the LVS check of its own sign-off run reports it (the figure
CELL.area_um2 of that run's report), the wiring capacitance that extraction added, and the DRC and LVS
results of the same run.

{{layout}}

The MIM banks take most of each stage.

![Stage 1 layout](plots/emmlna_stage1.png)

![Stage 2 layout](plots/emmlna_stage2.png)

![Buffer layout](plots/emmlna_buffer.png)

The README (section 2, Results) gives each binding row at its worst corner on the extracted chain and, for
the noise figure and S21, with the drawn gates' resistance from the rg bench. Both come from `signoff run
signoff/emmlna.toml` at the five locked corners. It reads as follows.

{{extraction}}

## 8 The model

The real-number SystemVerilog model (`model/emmlna.sv`, Icarus with `-g2012`) takes the incident wave at RFIN
as a real voltage and gives the voltage across the 50 ohm next-stage load, one sample every 1 ps. It holds the
gain at 4 GHz, the lower and upper band edges with the upper edge's pole-pair quality factor, the
input-referred noise and the compression. The lower edge is a second-order Butterworth high-pass, because the
transistors' S21 falls at about 40 dB a decade below it. The upper edge is a pole pair with a fitted quality
factor and one real pole at the same corner, because S21 rises by 1.5 to 2 dB through the band (the peaking
coils) and falls at about 90 dB a decade above 8 GHz, which no Butterworth low-pass of any order follows. The
noise is white Gaussian, seeded, at the transistors' noise figure at 4 GHz, so the model reads up to 0.3 dB
low at 5 GHz. Compression is a symmetric tanh limiter at the output, 1 dB compressed at the transistors'
input P1dB, so the model holds no even-order distortion. The parameters are named in the model as
GAIN_DB, F_LOW_HZ, F_HIGH_HZ, Q_HIGH, NF_DB and P1DB_DBM, and `model/emmlna_params.svh`, generated by
`make model`, holds one set for each locked corner as a macro (`EMMLNA_PARAMS_TT` and its kin). At each corner the model bench
of signoff/emmlna.toml runs its own simulations of the transistors (the three stages extracted, the bias
block from its schematic), fits the parameters to them and runs the model in Icarus on that corner's
parameters. The fitted parameters are listed below, with the magnitude misfit of the fit over its band.

{{model_parameters}}

The model is compared with the transistors at 4 GHz on S21, which the locked row model_s21 holds within
1 dB, and on the noise figure and input P1dB, which are printed only.

{{model_accuracy}}

The model's monocycle (model/emmlna_tb.sv, the pulse bench's Gaussian monocycle) peaks 0.93 dB under its own
S21 prediction at tt, against 0.67 dB for the transistors in the pulse bench (`make model-pulse` on this
release's sign-off run); `make test` holds the two
within 0.5 dB on every run, with the parameters that the sign-off fits at tt. The model holds no pure delay,
and its monocycle led the transistors' by 55 ps at tt on the second release's netlists (emmlna design notes,
section 11.3), which was not measured again on this release's.

Records too long for CI run on the model, with the parameters that `make model` commits at its default
corner (tt). The pulse train is 1000 monocycles of the pulse bench (10 mV peak incident wave), one every
10 ns, with the 50 ohm source's noise at 290 K added and the model's own noise on; the peak is the largest
output excursion in each pulse's first 2 ns and the noise is the output's rms between pulses. The
intercept comes from two tones at 3.95 and 4.05 GHz, noise off, at three levels a tone. `make model-records`
writes them, and the table gives the command that made each.

{{model_records}}

## 9 Verification

### 9.1 Corners and mismatch

Every binding row is judged at the five locked corners of section 3.1 on the extracted chain, the S21 row
also over 10 mismatch samples at tt and the NF row over 10 at tt and 10 at ff_hot (section 4). The crossings
outside the locked corners are in section 3.2. The sp bench was also run with 300 mismatch samples at ff_hot
outside CI, with the result quoted below.

{{mismatch_300}}

### 9.2 Planted faults

Each planted fault is a deliberate bug applied to a copy of the project, which must turn a passing check into
a failing one. Circuit faults are planted in the blocks that are still simulated from their schematics, and a
drawn stage's fault in its layout script, so that each fault is simulated.

{{faults}}

### 9.3 Sign-off verdicts

Each configuration's last run ended as below. SIGNOFF OPEN means that everything that failed stands in the
pending list, and only SIGNOFF PASS is signed off.

{{verdicts}}

## 10 Known limits

Every item of the pending list is listed below with its reason. The figure is the worst one of the run for a
row of the sign-off, and an item judged outside the sign-off gives its figure in the reason.

{{pending}}
