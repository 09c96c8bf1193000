* ============================================================================
* emmlna_bias.spice    replica bias for all three stages
* ============================================================================
* Every replica is made of fingers of the device that it copies, with that
* device's finger width, length and drain voltage. Keep it so: replicas of
* another finger width drifted by up to 30% against their devices over the
* corners.

.subckt emmlna_bias IREF VB1 VBC VB2 VBN VBNC VDD VSS

* ----------------------------------------------------------------------------
* Reference diode
* ----------------------------------------------------------------------------
* The pin sits at M1's Vgs, well under the 1.1 V that the source needs, and
* sets the PMOS master for every branch but M1's.

* M1R: two M1 fingers of 2.5 um
XM1R     REF_D    IREF     VSS      VSS  sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2
+        ad=0.725 as=1.45 pd=5.58 ps=11.16

* M1CR W 3.2: M1c's current density, so REF_D sits at M1's drain
XM1CR    IREF     VBC_INT  REF_D    VSS  sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 nf=1
+        ad=0.928 as=0.928 pd=6.98 ps=6.98

* ----------------------------------------------------------------------------
* PMOS master, about 90 uA
* ----------------------------------------------------------------------------
* The master's cascode takes its gate from IREF, not from VBC. With VBC as
* its gate the block has a second state with every branch off, and the
* start-up that it then needs slowed settling past 1 us at ss_cold.

* MMN: a copy of M1R beside it
XMMN     MASTER_M IREF     VSS      VSS  sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2
+        ad=0.725 as=1.45 pd=5.58 ps=11.16

* MMC W 30 lvt: MMN's drain sits about 0.2 V below REF_D, so the master
* carries 80 to 86 uA over the corners, and the PMOS ratios below are set for
* that current
XMMC     PGATE    IREF     MASTER_M VSS  sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6
+        ad=4.35 as=5.8 pd=31.74 ps=42.32

* MMP: 12 fingers of W 8 L 1, the unit of every PMOS copy. Long for low
* DIBL, wide for a small Vsg: PGATE sits at 0.64 V at tt and 0.41 V at
* ss_cold, which keeps MMC saturated.
XMMP     PGATE    PGATE    VDD      VDD  sky130_fd_pr__pfet_01v8 w=96 l=1 nf=12
+        ad=13.92 as=16.24 pd=99.48 ps=116.06

* ----------------------------------------------------------------------------
* VBC, wide-swing cascode bias
* ----------------------------------------------------------------------------
* VBC is M1c's Vgs plus I x R, which sets M1's drain voltage and does not
* follow VDD.

* MPC 4 units: 30 uA
XMPC     VBC_INT  PGATE    VDD      VDD  sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4
+        ad=4.64 as=6.96 pd=33.16 ps=49.74

* MCD W 1.1: M1c's current density at 30 uA
XMCD     VBC_INT  VBC_INT  VBC_S    VSS  sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 nf=1
+        ad=0.319 as=0.319 pd=2.78 ps=2.78

* RC about 14 kohm: M1's drain near 0.43 V at tt and 0.35 V at ss_hot, where
* M1's current is highest. M1's noise at the hot corners falls as its drain
* rises, and M1c's headroom under the swing at ss_cold sets the top.
XRC      VBC_S    VSS      VSS      sky130_fd_pr__res_high_po w=0.35 l=15

* ----------------------------------------------------------------------------
* VBN and VBNC, buffer sink
* ----------------------------------------------------------------------------
* MPN 19 units: 127 uA, one M6 finger's share of 5 mA
XMPN     VBN_INT  PGATE    VDD      VDD  sky130_fd_pr__pfet_01v8 w=152 l=1 nf=19
+        ad=23.2 as=23.2 pd=165.8 ps=165.8

* M6CR W 5: M6c's current density, so M6R's drain sits at M6's
XM6CR    VBN_INT  VBNC_INT M6R_D    VSS  sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
+        ad=1.45 as=1.45 pd=10.58 ps=10.58

* M6R: one M6 finger, W 10 L 0.3
XM6R     M6R_D    VBN_INT  VSS      VSS  sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=1
+        ad=2.9 as=2.9 pd=20.58 ps=20.58

* MPNC 4 units: 30 uA, to charge VBNC's bypass quickly
XMPNC    VBNC_INT PGATE    VDD      VDD  sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4
+        ad=4.64 as=6.96 pd=33.16 ps=49.74

* MNCD W 1.3: M6c's current density at 30 uA
XMNCD    VBNC_INT VBNC_INT VBNC_S   VSS  sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1
+        ad=0.377 as=0.377 pd=3.18 ps=3.18

* RNC about 10 kohm: holds M6's drain near 0.3 V
XRNC     VBNC_S   VSS      VSS      sky130_fd_pr__res_high_po w=0.35 l=10

* ----------------------------------------------------------------------------
* VB2, stage-2 stack replica
* ----------------------------------------------------------------------------
* M3R carries a fixed sink current under the same self-bias as M3, so OUT2_REF
* is OUT2 at M3's current density. M4R carries two M4 fingers' share from the
* master, and the comparator moves VB2 until M4R's drain equals OUT2_REF. M4
* then sees M4R's Vgs and Vds, which matters because lvt at L 0.15 gains about
* 1 mA per volt of drain voltage at 1.5 mA. The level shift (RLSR, MLSR) must
* stay identical to Rls and Mls in stage 2.

* M3R: two M3 fingers of 2.5 um
XM3R     OUT2_REF G3_REF   VDD      VDD  sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2
+        ad=0.725 as=1.45 pd=5.58 ps=11.16

* RLSR: same as Rls
XRLSR    OUT2_REF G3_REF   VSS      sky130_fd_pr__res_high_po w=0.35 l=19

* MLSR W 0.84: same as Mls
XMLSR    G3_REF   VB2_INT  VSS      VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1
+        ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* MSNKC W 2: cascode, so the sink ignores OUT2_REF
XMSNKC   OUT2_REF VBC_INT  SINK_M   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58

* MSNK W 2.1: about 42 uA, so M3R with the level shift's current carries
* two M3 fingers' share of 1.5 mA
XMSNK    SINK_M   IREF     VSS      VSS  sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 nf=1
+        ad=0.609 as=0.609 pd=4.78 ps=4.78

* MPD 26 units: about 180 uA, two M4 fingers' share of 1.6 mA. Stage 2's
* noise at 5 GHz falls with its current, and 26 units is what the power at
* tt leaves.
XMPD     M4R_D    PGATE    VDD      VDD  sky130_fd_pr__pfet_01v8 w=208 l=1 nf=26
+        ad=30.16 as=32.48 pd=215.54 ps=232.12

* M4R: two M4 fingers of 2.5 um, lvt
XM4R     M4R_D    VB2_INT  VSS      VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2
+        ad=0.725 as=1.45 pd=5.58 ps=11.16

* ----------------------------------------------------------------------------
* VB2 comparator
* ----------------------------------------------------------------------------
* An lvt pair keeps its tail above 0.15 V with OUT2_REF at 0.8 V (ss_cold).
* Its output sits about 0.4 V above VB2 through RSH, so MCB stays saturated
* with OUT2_REF at 1.25 V (ff_cold).

* MCA, MCB W 10 L 0.5: long for low offset, wide for the tail's headroom
XMCA     MIRROR   M4R_D    TAIL     VSS  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2
+        ad=1.45 as=2.9 pd=10.58 ps=21.16
XMCB     COMP_OUT OUT2_REF TAIL     VSS  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2
+        ad=1.45 as=2.9 pd=10.58 ps=21.16

* MLA, MLB W 16 L 0.5: mirror load, wide so MCA keeps its headroom at ss_cold
XMLA     MIRROR   MIRROR   VDD      VDD  sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4
+        ad=2.32 as=3.48 pd=17.16 ps=25.74
XMLB     COMP_OUT MIRROR   VDD      VDD  sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4
+        ad=2.32 as=3.48 pd=17.16 ps=25.74

* MTAIL W 1.93: about 28 uA from IREF
XMTAIL   TAIL     IREF     VSS      VSS  sky130_fd_pr__nfet_01v8 w=1.93 l=0.15 nf=1
+        ad=0.5597 as=0.5597 pd=4.44 ps=4.44

* MBA W 1.73, MBB W 1.33 L 1: long so both match at unequal drains. MBA
* also covers MLEAK's 2 to 5 uA on the other side of the mirror.
XMBA     MIRROR   IREF     VSS      VSS  sky130_fd_pr__nfet_01v8 w=1.73 l=1 nf=1
+        ad=0.5017 as=0.5017 pd=4.04 ps=4.04
XMBB     VB2_INT  IREF     VSS      VSS  sky130_fd_pr__nfet_01v8 w=1.33 l=1 nf=1
+        ad=0.3857 as=0.3857 pd=3.24 ps=3.24

* RSH about 33 kohm: 0.38 to 0.49 V shift with MBB's and MLEAK's current.
* The loop bench opens the VB2 loop at its COMP_OUT end, by this instance's
* name, so keep both.
XRSH     COMP_OUT VB2_INT  VSS      sky130_fd_pr__res_high_po w=0.35 l=33

* CC 2 pF: dominant pole of the VB2 loop, which crosses unity near 60 MHz,
* well under the pole of MPD's drain at M4R_D
XCCa     COMP_OUT VSS      sky130_fd_pr__cap_mim_m3_1 w=20 l=25
XCCb     COMP_OUT VSS      sky130_fd_pr__cap_mim_m3_1 w=20 l=25

* MLEAK W 0.42 L 16: 2 to 5 uA that discharges VB2 when IREF is absent.
* Without it VB2 keeps the charge of the power-up step near 0.5 V and M4
* conducts. A leak on MIRROR instead would turn the mirror on with IREF absent.
XMLEAK   VB2_INT  VDD      VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* PTAT core
* ----------------------------------------------------------------------------
* MA and MB run in weak inversion, so RCG carries their Vgs difference,
* n kT/q ln 4, and the core's current rises with temperature and falls with
* res_high_po. Most of M1's reference comes from here, so stage 1 gains
* current at the hot corners, where its noise figure is worst, and keeps its
* current at tt. The injection from the master holds the core out of its off
* state whenever IREF flows, so it needs no start-up circuit. With IREF absent
* the holds below keep it off, because it would otherwise start from junction
* leakage within 1.4 to 157 us.

* MA W 80 L 0.5: weak inversion at 8 uA
XMA      CG_A     CG_A     VSS      VSS  sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16
+        ad=11.6 as=13.05 pd=84.64 ps=95.22

* MB: four MA
XMB      CG_B     CG_A     CG_S     VSS  sky130_fd_pr__nfet_01v8 w=320 l=0.5 nf=64
+        ad=46.4 as=47.85 pd=338.56 ps=349.14

* RCG about 6.2 kohm: 50 mV over 8 uA
XRCG     CG_S     VSS      VSS      sky130_fd_pr__res_high_po w=0.69 l=13

* MPA, MPB: one PMOS unit each, the core's mirror
XMPA     CG_B     CG_B     VDD      VDD  sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1
+        ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPB     CG_A     CG_B     VDD      VDD  sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1
+        ad=2.32 as=2.32 pd=16.58 ps=16.58

* MPI W 4 L 1: about 4 uA from the master, which holds the core out of its
* off state and starts it within the 1 us budget
XMPI     CG_A     PGATE    VDD      VDD  sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
+        ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* VB1 diode
* ----------------------------------------------------------------------------
* M1B carries the master's share and the core's, so M1 carries their sum
* times half its finger count.

* MPO 10 units: the core's current times 10
XMPO     VB1_INT  CG_B     VDD      VDD  sky130_fd_pr__pfet_01v8 w=80 l=1 nf=10
+        ad=11.6 as=13.92 pd=82.9 ps=99.48

* MPJ 1 unit: the master's share, about 7 uA. The core's share is PTAT, so
* trading a master unit for a core unit raises M1 at the hot corners more
* than at tt.
XMPJ     VB1_INT  PGATE    VDD      VDD  sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1
+        ad=2.32 as=2.32 pd=16.58 ps=16.58

* M1BC W 3.2: M1c's current density, so M1B_D sits at M1's drain
XM1BC    VB1_INT  VBC_INT  M1B_D    VSS  sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 nf=1
+        ad=0.928 as=0.928 pd=6.98 ps=6.98

* M1B: two M1 fingers of 2.5 um
XM1B     M1B_D    VB1_INT  VSS      VSS  sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2
+        ad=0.725 as=1.45 pd=5.58 ps=11.16

* ----------------------------------------------------------------------------
* Off state with IREF absent
* ----------------------------------------------------------------------------
* REF_OFF is high while the IREF pin stays low. It holds PGATE and CG_B at
* VDD and the core's and the outputs' NMOS gates at VSS, so the block draws
* only leakage. VB1 then rests on M1B at under 1 uA, 0.26 to 0.39 V below its
* operating value, so M1's gate starts near its bias when the reference comes.
* Without these holds the core started on its own, MPO pulled VB1 to VDD, and
* M1 took up to 2.4 times its current when IREF arrived late.

* MDET W 2 L 0.5: trips with the pin at 0.51 to 0.64 V, at least 0.19 V
* under the pin's 0.80 to 0.89 V with IREF flowing
XMDET    REF_OFF  IREF     VSS      VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58

* MDETP W 0.42 L 20: 0.3 to 0.9 uA pull-up, which MDET overrides
XMDETP   REF_OFF  VSS      VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* MINVN, MINVP: minimum inverter for the PMOS holds
XMINVN   REF_ON   REF_OFF  VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMINVP   REF_ON   REF_OFF  VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+        ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* MHI W 0.42 L 16: holds the pin at VSS against the source's leakage, which
* left it at 0.31 V at ff_hot. It sinks 1.6 to 3.1 uA at 0.4 V, so an
* arriving reference overrides it. At L 20 the transient stopped at its first
* time point at ss.
XMHI     IREF     REF_OFF  VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* MHP, MHB: minimum, they carry no current in either state
XMHP     PGATE    REF_ON   VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHB     CG_B     REF_ON   VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NMOS holds W 0.42 L 0.5: no current when on, and L 0.5 keeps their leakage
* off the bias nodes when off. MHD keeps the comparator's mirror off, which
* otherwise ran 0.4 uA through MCA and a reversed MCB into MLEAK at ss_cold.
XMHA     CG_A     REF_OFF  VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHC     VBC_INT  REF_OFF  VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHD     M4R_D    REF_OFF  VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHN     VBN_INT  REF_OFF  VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHNC    VBNC_INT REF_OFF  VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* MH1 W 0.42 L 0.5: bypasses M1BC, whose gate is held low, so M1B is VB1's
* diode in the off state
XMH1     VB1_INT  REF_OFF  M1B_D    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* MF1 W 0.42 L 20: 0.3 to 0.9 uA into M1B, the rest current of VB1
XMF1     VB1_INT  REF_ON   VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Output feeds
* ----------------------------------------------------------------------------
* VB1 about 1 kohm: with stage 1's 3.6 pF bypass a 3.6 ns RC, 37 dB under the
* bias block's noise at 3.1 GHz, and low enough for M1's gate to settle in
* start-up
XRO1     VB1_INT  VB1      VSS      sky130_fd_pr__res_high_po w=1.41 l=3.1

* About 6 kohm each: with the 2.5 pF bypass in the stage, 12 to 20 ns over the corners
XROC     VBC_INT  VBC      VSS      sky130_fd_pr__res_high_po w=0.69 l=12
XRO2     VB2_INT  VB2      VSS      sky130_fd_pr__res_high_po w=0.69 l=12
XRON     VBN_INT  VBN      VSS      sky130_fd_pr__res_high_po w=0.69 l=12
XRONC    VBNC_INT VBNC     VSS      sky130_fd_pr__res_high_po w=0.69 l=12

* ----------------------------------------------------------------------------
* Estimated wire loads (estimates, not extracted)
* ----------------------------------------------------------------------------
Cw_iref    IREF      VSS  20f
Cw_vb1     VB1_INT   VSS  10f
Cw_cg      CG_A      VSS  5f
Cw_vbc     VBC_INT   VSS  10f
Cw_vb2     VB2_INT   VSS  10f
Cw_vbn     VBN_INT   VSS  10f
Cw_vbnc    VBNC_INT  VSS  10f
Cw_pgate   PGATE     VSS  15f
Cw_m4r     M4R_D     VSS  5f
Cw_out2    OUT2_REF  VSS  5f
Cw_off     REF_OFF   VSS  5f
Cw_on      REF_ON    VSS  5f
.ends emmlna_bias
