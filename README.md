# emmlna

emmlna is a 3.1 to 5 GHz ultra-wideband low-noise amplifier, built as hard IP in SKY130 (sky130A) for the
impulse-radio receiver of a wearable vital-sign patch. It runs from one 1.8 V supply (1.62 to 1.98 V) and
0 to 85 C. A cascoded common-source input stage with resistive-capacitive shunt feedback sets a wideband
50 ohm match with no narrowband input network and carries most of the gain. A current-reuse stage follows,
and an NMOS source follower drives the 50 ohm input of the next stage. A replica bias block, fed by a
100 uA reference current, biases all three stages. The coils are lumped models with a Q of 10 and lie outside
the drawn core.

The three signal stages are drawn in Magic, and every row of the specification is judged with all three
extracted in the chain. The bias block is not drawn in this release and is simulated from its schematic. The
IP has no digital control and this release holds no logic.

## 1 Block diagram

```
RFIN --[Lg 2 nH]--> emmlna_stage1 --OUT1--[Ls12 1 nH]--> emmlna_stage2 --OUT2--[Lp2 3.5 nH]--> emmlna_buffer --> RFOUT
                    M1, M1c cascode                       M3 pfet over M4 lvt                  M5 lvt follower
                    Rf-Cf shunt feedback                  Rf2-Cf2 shunt feedback               M6, M6c sink, Rs, Cout
                    RL1, then Lp1 4.5 nH to VDD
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

Each bias voltage is made by a replica built of fingers of the device it biases, with that device's
finger width, length and drain voltage. The IREF pin sets the PMOS master of stage 2, the buffer and the
cascode bias, so stage 2 carries 1.6 mA and the buffer's sink 5.2 mA at tt. M1's reference adds ten units of
a PTAT core's current to one unit of the master, so stage 1 carries 5.56 mA at tt and up to 7.06 mA at the
hot corners (7.50 mA at 1.98 V), where its noise figure is worst (diag bench, schematic). The VB2 replica
loop holds M4's drain at the stage's own output voltage. With IREF absent a detector on the pin holds every
branch and the PTAT core off, so the block draws at most 1.05 uA and VB1 rests on its diode below its
operating value; a reference that arrives late brings M1 up without overshoot (late bench, section 2).

## 2 Results

The table below gives each binding row of the specification at its worst corner, from `signoff run
signoff/emmlna.toml` with the three signal stages extracted (capacitance only) and the bias block a
schematic with its estimated wire loads, at the five locked corners: tt (1.8 V, 27 C), ss_hot and ff_hot
(1.62 V, 85 C, resistors and capacitors low), ss_cold (1.62 V, 0 C, high) and ff_cold (1.98 V, 0 C, low).
The rg column comes from the rg bench of the same run, which puts each drawn gate's resistance (fingers,
necks, bars, contacts and the metal to its capacitor) in series with its gate, because the kit's models
carry none.

| Row | Limit | Extracted, worst corner | With gate resistance (rg bench) | Bench | Met |
|-----|-------|-------------------------|---------------------------------|-------|-----|
| NF, 3.1 to 5 GHz | at most 5 dB | 4.41 dB, ss_hot | 4.72 dB, ss_hot | sp | yes |
| S21, 3.1 to 5 GHz | at least 10 dB | 17.3 dB, ss_hot | 17.2 dB, ss_hot | sp | yes |
| S11, 3.1 to 5 GHz | at most -7 dB | -7.79 dB, ss_cold | | sp | yes |
| S22, 3.1 to 5 GHz | at most -8 dB | -15.4 dB, ff_cold | | sp | yes |
| Input P1dB at 4 GHz | at least -24 dBm | -23.2 dBm, ss_cold | | p1db | yes |
| Rollett K, 0.1 to 15 GHz | above 1 | 17.2, ff_cold | | sp | yes |
| mu, 0.1 to 15 GHz | above 1 | 1.047, ff_cold | | sp | yes |
| Monocycle peak against S21 at 4 GHz | within 1.5 dB | -0.99 dB, ss_cold | | pulse | yes |
| 4 GHz tone gain, whole circuit in transient | at least 10 dB | 17.6 dB, ss_hot | | tone | yes |
| Supply current settled to 1% after the ramp | at most 1000 ns | 762 ns, ss_cold | | startup | yes |
| Output with no input after start-up | at most 10 mV peak to peak | under 1e-6 mV | | startup | yes |
| VB2 replica loop phase margin | at least 45 degrees | 52.3, ss_hot | | loop | yes |
| Supply power at tt | at most 24 mW | 23.72 mW | | startup | yes |
| S21, 10 mismatch samples at tt | at least 10 dB | 18.6 dB | | sp | yes |
| NF, 10 mismatch samples at tt, ff_hot and ss_hot | at most 5 dB | 4.50 dB, ss_hot | 4.81 dB, ss_hot | sp, rg | yes |
| Model S21 at 4 GHz against the transistors | within 1 dB | -0.48 dB, ff_cold | | model | yes |

The project's own rows in the same run are met as well. With IREF absent the supply draws at most 1.05 uA
(ff_hot at 1.98 V, limit 5 uA), and when the reference arrives 200 us after the supply, M1's current rises to
its settled value without passing it (peak over settled 1.000 at every corner and both supply ends, limit
1.2). Both come from the late bench, at the five corners and at 1.62 and 1.98 V.

The rg bench now counts every part of a drawn gate, measured on the GDS: the fingers' poly, the necks to the
bars, the bar poly, the contacts, the metal over the bars and the feed from the bars to the gate's own net.
NF with gate resistance is 4.72 dB at ss_hot and 4.39 dB at ff_hot. The third release gave 4.79 dB at
ss_hot with fingers and contacts alone counted, and the same formula gives 4.49 dB on this release. The aim
of 4.50 dB, which leaves room for the power-down and high-gain switches, the drawn macro and the package, is
missed by 0.22 dB. Most of the gap is in the feeds: M1's gate is 4.25 ohm, of which 2.48 ohm is its feed
through single via2 and via3 cuts (design notes, section 13.6). The case stands in `signoff/pending`. Under mismatch, 300 samples at ss_hot on seed sets 2, 3 and 7 have a mean of 4.42 dB, a
sigma of 0.087 dB and a worst of 4.69 dB, none over 5 dB (`signoff sim` of the sp bench on the same
extracted chain, design notes, section 13). The stretch rows stand as follows: NF at tt 3.46 dB (at most
4 dB, met), S22 -15.4 dB (at most -10 dB, met), S11 -7.79 dB at ss_cold (at most -10 dB, missed). The
margin work of this release (Rf, Rf2, the coils, stage 2's current and M1's reference) is described in the
design notes, section 13, and the bias block's off state in section 12.11.

Each drawn stage also has a configuration of its own (`signoff/emmlna_stage1.toml` and its kin), which runs
DRC, LVS and extraction on that stage and judges one row on the chain with that stage alone extracted. In
`signoff run` on each, all three end in SIGNOFF PASS, with NF 4.31 dB at ss_hot for stage 1, S21 17.5 dB at
ff_hot for stage 2 and S22 -15.6 dB at ff_cold for the buffer.

`make crossings` runs the sp, p1db and pulse benches at the 36 crossings of process, passives, supply and
temperature that no locked corner covers, on the same netlists. Its generated table is `doc/crossings.rst`.
No crossing misses a row. The worst are NF 4.33 dB (fs, 1.62 V, 85 C, passives low), S11 -7.35 dB and the
monocycle peak at -1.33 dB against its 1.5 dB bound (both fs, 1.62 V, 85 C, passives high), and P1dB
-23.4 dBm (ff, 1.62 V, 85 C, passives high).

The real-number model `model/emmlna.sv` runs in Icarus (`-g2012`). It holds the gain at 4 GHz, a
second-order lower band edge, an upper edge made of a peaked pole pair and one real pole, white
input-referred noise at the noise figure of 4 GHz, and a tanh limiter at the input P1dB. Its parameters are
fitted at each corner by the model bench from that corner's own transistor runs, and `model/emmlna_params.svh`
holds the sets of the five locked corners, generated by `make model`. In `signoff run
signoff/emmlna.toml` the model's S21 at 4 GHz lies within 0.48 dB of the transistors' (three stages
extracted, bias block from its schematic) at every corner. The planted faults (the VB2 comparator's inputs
swapped, Lp2 typed as 35 nH, stage 1's VBC bypass left undrawn) are each caught by the faults check. The
model and the faults are described in the design notes, sections 10 (Planted faults) and 11 (Real-number
model), and the datasheet collects every figure.

Typical curves from `make sim CORNER=tt` and `make pulse CORNER=tt` (extracted stages, tt):

![S-parameters and NF at tt](doc/plots/sp_tt.png)

![Monocycle at tt](doc/plots/pulse_tt.png)

Every row that is not met, stretch rows included, and every part of the specification not built yet (the
power-down pin, the high-gain mode, the drawn macro) is listed in `signoff/pending`, which CI prints. The
design review of the plan, with the run that covers each finding, is in `doc/design_review.rst`, and the
design failures met while building are in `doc/design_notes.rst`.

## 3 Layout

Each stage is drawn by one Magic Tcl script in `layout/`, which places the kit's device generators and wires
them by explicit paths. The areas below are those that `signoff run` reports for each stage's configuration.

| Stage | Size | Area |
|-------|------|------|
| emmlna_stage1 | 154 x 77 um | 11,904 um2 |
| emmlna_stage2 | 88 x 59 um | 5,201 um2 |
| emmlna_buffer | 112 x 91 um | 10,202 um2 |

The MIM banks take most of each stage. In stage 1, the Cin bank with Cf above it lies on the left and the VBC
bypass on the right. Between them the 3.6 pF VB1 bypass sits at the bottom with the VSS strap on its top
edge, and M1 (two rows of 56 fingers sharing a middle gate bar), M1c, RL1 and Rf are stacked above it. Every
RF device has fingers of 2.5 um with a poly bar across each end, so its gate is fed from both ends.

![Stage 1 layout](doc/plots/emmlna_stage1.png)

## 4 Use

Two commands do all the set-up on a fresh machine of the project's kind:

```
make sim CORNER=tt     # S11, S21, S22 and NF at one corner, curves in doc/plots/
make test              # tcltest cases, the layout, then signoff run on every configuration in signoff/
```

`make p1db`, `make pulse`, `make tone`, `make startup`, `make late`, `make loop` and `make rg` run one bench at
`CORNER`, and `make diag` prints every device's operating point and its noise share where the noise figure
peaks, on the schematic. `make layout` draws the three stages into `build/layout/`, `make pex` extracts them
and runs the sp bench on the chain that simulates them, `make geometry` prints the gate and current-path
counts of the written GDS, and `make layout-plots` renders the stages into `doc/plots/`. The sweeps outside CI are `make crossings`, `make mismatch CORNER=ff_hot` (300 samples, another
draw with `SEED=N`), `make blocker` (the 4 GHz gain beside a -20 dBm interferer at 2.4 GHz) and
`make p1db-settled`.

`make model` runs the model bench at the five locked corners, writes `model/emmlna_params.svh` with
`CORNER`'s set as its default, and plots the model's S21 over the transistors' at `CORNER`.
`make model-records` runs a train of 1000 monocycles with noise and a two-tone test on the model at its
default corner, and writes `doc/model_records.csv`. `make datasheet` writes `doc/datasheet.md` from the last
`signoff run` of each configuration (and runs them first on a clean clone). `make test` also runs the
model's monocycle testbench on the parameters that the sign-off fitted at tt and compares its peak with the
pulse bench's, within 0.5 dB. `make test` is the test command that CI runs (`.ci/run`,
which installs what the checks use and prints its wall time).

## 5 Tools

The project needs `signoff`, the project's tested sign-off command, installed on the machine; only its last
line SIGNOFF PASS means signed off. While anything stands in `signoff/pending` it ends in SIGNOFF OPEN. It
also needs ngspice 45, Magic, Python 3.11 or later (its tomllib reads the configurations for the datasheet), Icarus Verilog (13 on the machine image; `.ci/run` installs Debian's iverilog
where none is on the path), Tcl 8.6 with tcltest, and the sky130A kit in `$PDK_ROOT`; signoff runs KLayout
and Netgen for DRC and LVS. gnuplot comes from Debian's package gnuplot-nox, which `make` and `.ci/run`
install when it is missing. `make geometry` and `make layout-plots` use KLayout's Python module
(`$PYTHON_EXE`).

## 6 Files

| Path | Content |
|------|---------|
| spice/ | one block a file, the coil model, emmlna_core.spice and emmlna.spice |
| layout/ | one Magic Tcl script a drawn stage, the GDS counting script and the picture script |
| bench/ | the ngspice decks (sp, tone, p1db, pulse, startup, late, diag, p1db_settled, blocker), the bench reference source and the loop, model and rg benches' scripts |
| model/ | the real-number model, its testbenches and the generated parameter header |
| tcl/ | measurement library (emmlna::measure), the gate resistance step (emmlna::gates), the model fit (emmlna::model), the benches' post steps, the crossings sweep, the datasheet generator and the plot scripts |
| signoff/ | sign-off configurations, the locked limits copies, the pending list |
| sweeps/ | the configuration of sweeps too long for CI (settled P1dB, blocker) |
| tests/ | tcltest cases; tests/cases holds the project's own inputs, tests/faults the planted faults |
| doc/ | datasheet, design review, design notes, crossings table, model records, plots |
