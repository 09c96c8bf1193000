* ============================================================================
* emmlna_bias.spice    replica bias for all three stages
* ============================================================================
* Every NMOS gated by IREF copies M1R, so its width scales with M1R's.
* The kit's models are binned by total W. A replica sits in the bin of the
* device that it copies (W of 7 um or more) where the current allows it.
* Narrower replicas are kept at W 1 to 3 um, a bin that tracks the wide
* devices within about 5% over the corners, and their ratios were set in
* simulation. Do not use W 3 to 5 um for a replica, because that bin is off
* by up to 50% at ff_cold.

.subckt emmlna_bias IREF VB1 VBC VB2 VBN VBNC VDD VSS

* ----------------------------------------------------------------------------
* Reference pair, VB1
* ----------------------------------------------------------------------------
* VB1 is taken from the IREF pin itself, so M1 copies IREF near 60:1 with no
* mirror in between.
* The pin sits at M1's Vgs, well under the 1.1 V that the source needs.

* M1R W 5.67: near 1/56 of M1, ratio set in simulation for 6 mA in M1
XM1R     REF_D    IREF     VSS      VSS  sky130_fd_pr__nfet_01v8 w=5.67 l=0.15 nf=2
+        ad=0.822 as=1.644 pd=6.25 ps=12.5

* M1CRA to M1CRC 3 x 2.1: W 1 to 3 um devices near M1c's Vgs, so REF_D sits at M1's drain
XM1CRA   IREF     VBC_INT  REF_D    VSS  sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 nf=1
+        ad=0.609 as=0.609 pd=4.78 ps=4.78
XM1CRB   IREF     VBC_INT  REF_D    VSS  sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 nf=1
+        ad=0.609 as=0.609 pd=4.78 ps=4.78
XM1CRC   IREF     VBC_INT  REF_D    VSS  sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 nf=1
+        ad=0.609 as=0.609 pd=4.78 ps=4.78

* ----------------------------------------------------------------------------
* PMOS master
* ----------------------------------------------------------------------------
* The master's cascode takes its gate from IREF, not from VBC. With VBC as
* its gate the block has a second state with every branch off.

* MMN W 1.93: about 21 uA from IREF, scaled with M1R
XMMN     MASTER_M IREF     VSS      VSS  sky130_fd_pr__nfet_01v8 w=1.93 l=0.15 nf=1
+        ad=0.5597 as=0.5597 pd=4.44 ps=4.44

* MMC W 20: lvt, wide, so MMN's drain stays near 0.2 V
XMMC     PGATE    IREF     MASTER_M VSS  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4
+        ad=2.9 as=4.35 pd=21.16 ps=31.74

* MMP W 40 L 0.5: long for low DIBL in the copies
XMMP     PGATE    PGATE    VDD      VDD  sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4
+        ad=5.8 as=8.7 pd=41.16 ps=61.74

* ----------------------------------------------------------------------------
* VBC, wide-swing cascode bias
* ----------------------------------------------------------------------------
* VBC is M1c's Vgs plus I x R, which holds M1's drain near 0.4 V and does
* not follow VDD.

* MPC W 60: 1.5 x master, about 30 uA; keeps 0.19 V above saturation at ss_hot
XMPC     VBC_INT  PGATE    VDD      VDD  sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6
+        ad=8.7 as=11.6 pd=61.74 ps=82.32

* MCD W 2.9: near M1c's density at 30 uA
XMCD     VBC_INT  VBC_INT  VBC_S    VSS  sky130_fd_pr__nfet_01v8 w=2.9 l=0.15 nf=1
+        ad=0.841 as=0.841 pd=6.38 ps=6.38

* RC about 10 kohm: 0.31 V at 30 uA, M1 then keeps 0.2 V over saturation
XRC      VBC_S    VSS      VSS      sky130_fd_pr__res_high_po w=0.35 l=9.5

* ----------------------------------------------------------------------------
* VBN and VBNC, buffer sink
* ----------------------------------------------------------------------------
* MPN W 45: 1.1 x master, ratio set in simulation for 5 mA in M6
XMPN     VBN_INT  PGATE    VDD      VDD  sky130_fd_pr__pfet_01v8 w=45 l=0.5 nf=5
+        ad=7.83 as=7.83 pd=55.74 ps=55.74

* M6CR W 1.5: near M6c's density, sets M6R's drain
XM6CR    VBN_INT  VBNC_INT M6R_D    VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1
+        ad=0.435 as=0.435 pd=3.58 ps=3.58

* M6R W 2.98 L 0.3: M6 copy, ratio set in simulation for 5 mA in M6
XM6R     M6R_D    VBN_INT  VSS      VSS  sky130_fd_pr__nfet_01v8 w=2.98 l=0.3 nf=1
+        ad=0.8642 as=0.8642 pd=6.54 ps=6.54

* MPNC W 60: 1.5 x master, about 30 uA, to charge VBNC's bypass quickly
XMPNC    VBNC_INT PGATE    VDD      VDD  sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6
+        ad=8.7 as=11.6 pd=61.74 ps=82.32

* MNCD W 2: near M6c's density at 30 uA
XMNCD    VBNC_INT VBNC_INT VBNC_S   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58

* RNC about 10 kohm: holds M6's drain near 0.29 V
XRNC     VBNC_S   VSS      VSS      sky130_fd_pr__res_high_po w=0.35 l=10

* ----------------------------------------------------------------------------
* VB2, stage-2 stack replica
* ----------------------------------------------------------------------------
* M3R carries a fixed sink current under the same self-bias as M3, so OUT2_REF
* is OUT2 at 1.5 mA. M4R carries a fixed current from the master, and the
* comparator moves VB2 until M4R's drain equals OUT2_REF. M4 then sees M4R's
* Vgs and Vds, which matters because lvt at L 0.15 gains about 1 mA per volt
* of drain voltage at 1.5 mA. The level shift (RLSR, MLSR) must stay identical
* to Rls and Mls in stage 2.

* M3R W 2.85: M3's density at 19 uA plus the level-shift current
XM3R     OUT2_REF G3_REF   VDD      VDD  sky130_fd_pr__pfet_01v8 w=2.85 l=0.15 nf=1
+        ad=0.8265 as=0.8265 pd=6.28 ps=6.28

* RLSR: same as Rls
XRLSR    OUT2_REF G3_REF   VSS      sky130_fd_pr__res_high_po w=0.35 l=19

* MLSR W 0.84: same as Mls
XMLSR    G3_REF   VB2_INT  VSS      VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1
+        ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* MSNKC W 1: cascode, so the sink ignores OUT2_REF
XMSNKC   OUT2_REF VBC_INT  SINK_M   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58

* MSNK W 1.5: about 19 uA from IREF, scaled with M1R
XMSNK    SINK_M   IREF     VSS      VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1
+        ad=0.435 as=0.435 pd=3.58 ps=3.58

* MPD W 94: 2.35 x master, ratio set in simulation for 1.5 mA in M4
XMPD     M4R_D    PGATE    VDD      VDD  sky130_fd_pr__pfet_01v8 w=94 l=0.5 nf=8
+        ad=13.63 as=17.04 pd=96.32 ps=120.4

* M4R W 2: M4 copy, spread of its bin under 5% over the corners
XM4R     M4R_D    VB2_INT  VSS      VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58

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

* MTAIL W 1.93: about 28 uA from IREF, scaled with M1R
XMTAIL   TAIL     IREF     VSS      VSS  sky130_fd_pr__nfet_01v8 w=1.93 l=0.15 nf=1
+        ad=0.5597 as=0.5597 pd=4.44 ps=4.44

* MBA W 1.73, MBB W 1.33 L 1: long so both match at unequal drains, scaled
* with M1R. MBA also
* covers MLEAK's 2 to 5 uA on the other side of the mirror.
XMBA     MIRROR   IREF     VSS      VSS  sky130_fd_pr__nfet_01v8 w=1.73 l=1 nf=1
+        ad=0.5017 as=0.5017 pd=4.04 ps=4.04
XMBB     VB2_INT  IREF     VSS      VSS  sky130_fd_pr__nfet_01v8 w=1.33 l=1 nf=1
+        ad=0.3857 as=0.3857 pd=3.24 ps=3.24

* RSH about 33 kohm: 0.38 to 0.49 V shift with MBB's and MLEAK's current
XRSH     COMP_OUT VB2_INT  VSS      sky130_fd_pr__res_high_po w=0.35 l=33

* CC 1 pF: dominant pole, 59 to 71 degrees of phase margin at 55 to 70 MHz
XCC      COMP_OUT VSS      sky130_fd_pr__cap_mim_m3_1 w=20 l=25

* MLEAK W 0.42 L 16: 2 to 5 uA that discharges VB2 when IREF is absent.
* Without it VB2 keeps the charge of the power-up step near 0.5 V and M4
* conducts. A leak on MIRROR instead would turn the mirror on with IREF absent.
XMLEAK   VB2_INT  VDD      VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Output feeds
* ----------------------------------------------------------------------------
* VB1 about 1 kohm: with stage 1's 14.4 pF bypass near 14 ns, low enough
* for M1's gate to settle in start-up
XRO1     IREF     VB1      VSS      sky130_fd_pr__res_high_po w=1.41 l=3.1

* About 6 kohm each: with the 2.5 pF bypass in the stage, 12 to 20 ns over the corners
XROC     VBC_INT  VBC      VSS      sky130_fd_pr__res_high_po w=0.69 l=12
XRO2     VB2_INT  VB2      VSS      sky130_fd_pr__res_high_po w=0.69 l=12
XRON     VBN_INT  VBN      VSS      sky130_fd_pr__res_high_po w=0.69 l=12
XRONC    VBNC_INT VBNC     VSS      sky130_fd_pr__res_high_po w=0.69 l=12

* ----------------------------------------------------------------------------
* Estimated wire loads (estimates, not extracted)
* ----------------------------------------------------------------------------
Cw_iref    IREF      VSS  20f
Cw_vbc     VBC_INT   VSS  10f
Cw_vb2     VB2_INT   VSS  10f
Cw_vbn     VBN_INT   VSS  10f
Cw_vbnc    VBNC_INT  VSS  10f
Cw_pgate   PGATE     VSS  15f
Cw_m4r     M4R_D     VSS  5f
Cw_out2    OUT2_REF  VSS  5f
.ends emmlna_bias
