# emmlna

emmlna is a 3.1 to 5 GHz ultra-wideband low-noise amplifier, built as hard IP in SKY130 (sky130A) for the
impulse-radio receiver of a wearable vital-sign patch. It runs from one 1.8 V supply (1.62 to 1.98 V) and
0 to 85 C. A cascoded common-source input stage with resistive-capacitive shunt feedback sets a wideband
50 ohm match with no narrowband input network and carries most of the gain. A current-reuse stage follows,
and an NMOS source follower drives the 50 ohm input of the next stage. A replica bias block, fed by a
100 uA reference current, biases all three stages. The coils are lumped models with a Q of 10 and lie outside
the drawn core.

This release is the first cut of the whole circuit as transistors, on the schematic with estimated wire loads.
No block is drawn yet. The IP has no digital control and this release holds no logic.

## 1 Block diagram

```
RFIN --[Lg 1.5 nH]--> emmlna_stage1 --OUT1--[Ls12 1 nH]--> emmlna_stage2 --OUT2--[Lp2 3 nH]--> emmlna_buffer --> RFOUT
                      M1, M1c cascode                       M3 pfet over M4 lvt                  M5 lvt follower
                      Rf-Cf shunt feedback                  Rf2-Cf2 shunt feedback               M6, M6c sink, Rs, Cout
                      RL1, then Lp1 4 nH to VDD
IREF --> emmlna_bias --> VB1, VBC (stage 1), VB2 (stage 2), VBN, VBNC (buffer)
```

Stage 1 and stage 2 each invert and the follower does not, so RFOUT is in phase with RFIN.

| Port  | Direction | Description |
|-------|-----------|-------------|
| RFIN  | input     | RF input, 50 ohm, DC-blocked on chip |
| RFOUT | output    | RF output into a 50 ohm next-stage load, DC-blocked on chip |
| IREF  | input     | 100 uA into the pin from a current source tied to VDD; the pin sits near 0.84 V at tt |
| VDD   | supply    | 1.62 to 1.98 V |
| VSS   | supply    | ground and substrate |

## 2 Results

The table below gives each binding row of the specification at its worst corner. Every figure comes from
`signoff run signoff/emmlna.toml` on the schematic with estimated wire loads (no extracted layout yet), at the
corners tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, 0 C) and ff_cold (1.98 V, 0 C); the bench
and the worst corner are named beside it.

| Row | Limit | Worst figure (schematic) | Bench, worst corner | Met |
|-----|-------|--------------------------|---------------------|-----|
| NF, 3.1 to 5 GHz | at most 5 dB | 4.39 dB | sp, ss_hot | yes |
| S21, 3.1 to 5 GHz | at least 10 dB | 16.5 dB | sp, ff_cold | yes |
| S11, 3.1 to 5 GHz | at most -7 dB | -8.7 dB | sp, ss_hot | yes |
| S22, 3.1 to 5 GHz | at most -8 dB | -17.1 dB | sp, ff_cold | yes |
| Input P1dB at 4 GHz | at least -24 dBm | -23.1 dBm | p1db, ss_cold | yes |
| Rollett K, 0.1 to 15 GHz | above 1 | 16.9 | sp, tt | yes |
| mu, 0.1 to 15 GHz | above 1 | 1.04 | sp, ff_cold | yes |
| Monocycle peak against S21 at 4 GHz | within 1.5 dB | -0.54 dB | pulse, ss_hot | yes |
| 4 GHz tone gain, whole circuit in transient | at least 10 dB | 17.0 dB (18.4 dB at tt) | tone, ff_cold | yes |
| Supply current settled to 1% after the ramp | at most 1000 ns | 523 ns | startup, ss_cold | yes |
| Output with no input after start-up | at most 10 mV peak to peak | under 1e-9 mV | startup, every corner | yes |
| Supply power at tt | at most 24 mW | 22.96 mW | startup, tt | yes |
| S21, 10 mismatch samples at tt | at least 10 dB | 16.4 dB | sp, tt | yes |
| NF, 10 mismatch samples at tt | at most 5 dB | 3.97 dB | sp, tt | yes |
| Model S21 at 4 GHz against the transistors | within 1 dB | no figure | model bench not built | open |

The stretch rows stand as follows: NF at tt 3.77 dB (at most 4 dB, met), S22 -17.1 dB (at most -10 dB, met),
S11 -8.7 dB (at most -10 dB, missed at every corner). mu is close to 1 at the low end of the sweep because the
amplifier is nearly unilateral, so mu there is close to 1 / |S22|, and |S22| approaches 1 below 0.2 GHz where Cout
blocks the output.

Typical curves from `make sim CORNER=tt` and `make pulse CORNER=tt` (schematic, tt):

![S-parameters and NF at tt](doc/plots/sp_tt.png)

![Monocycle at tt](doc/plots/pulse_tt.png)

Everything that is not built yet, and every row that is not met, is listed in `signoff/pending`, which CI
prints. The design review of the plan, with the run that covers each finding, is in `doc/design_review.rst`,
and the design failures met while building are in `doc/design_notes.rst`.

## 3 Use

Two commands do all the set-up on a fresh machine of the project's kind:

```
make sim CORNER=tt     # S11, S21, S22 and NF at one corner, curves in doc/plots/
make test              # tcltest cases, then signoff run on every configuration in signoff/
```

`make p1db`, `make pulse`, `make tone` and `make startup` run one bench at `CORNER`. `make test` is the test
command that CI runs (`.ci/run`, which installs what the checks use and prints its wall time).

## 4 Tools

The project needs `signoff`, the project's tested sign-off command, installed on the machine; only its last
line SIGNOFF PASS means signed off. While anything stands in `signoff/pending` it ends in SIGNOFF OPEN. It
also needs ngspice 45, Tcl 8.6 with tcltest, and the sky130A kit in `$PDK_ROOT`. gnuplot comes from Debian's
package gnuplot-nox, which `make` and `.ci/run` install when it is missing.

## 5 Files

| Path | Content |
|------|---------|
| spice/ | one block a file, the coil model, emmlna_core.spice and emmlna.spice |
| bench/ | the ngspice decks: sp, tone, p1db, pulse, startup |
| tcl/ | measurement library (emmlna::measure), the benches' post steps and the plot scripts |
| signoff/ | sign-off configuration, the locked limits copy, the pending list |
| tests/ | tcltest cases; tests/cases holds the project's own inputs |
| doc/ | design review, design notes, plots |
