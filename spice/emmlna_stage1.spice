* ============================================================================
* emmlna_stage1.spice    shunt-feedback cascode input stage
* ============================================================================

.subckt emmlna_stage1 RFIN OUT1 LP1 VB1 VBC VDD VSS

* ----------------------------------------------------------------------------
* Input coupling and gate bias
* ----------------------------------------------------------------------------
* Cin 5 pF: 4 x 25 x 25 um, under 13 ohm at 3.1 GHz; bottom plate on the 50 ohm side
XCin1  G1   RFIN  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCin2  G1   RFIN  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCin3  G1   RFIN  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCin4  G1   RFIN  sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* VB1 bypass 2.5 pF: 2 x 25 x 25 um, with the 6 kohm feed in the bias block gives 15 ns
XCb1a  VB1  VSS   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCb1b  VB1  VSS   sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* Rg1 about 10 kohm: 200 x its 50 ohm source, so its shunt noise stays near 0.5% of F
XRg1   VB1  G1    VSS  sky130_fd_pr__res_high_po w=0.69 l=20

* ----------------------------------------------------------------------------
* Cascode pair
* ----------------------------------------------------------------------------
* M1 W 480: gm near 70 mS at 5.5 mA (gm/Id near 12.7), sets the noise
XM1    D1   G1    VSS  VSS  sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=96
+      ad=69.6 as=71.05 pd=507.84 ps=518.42

* M1c W 160: a third of M1 keeps its drain junction off OUT1, gate 1.37 V at 0.4 V source
XM1c   OUT1 VBC   D1   VSS  sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32
+      ad=23.2 as=24.65 pd=169.28 ps=179.86

* VBC bypass 2.5 pF: M1c's gate must be an RF ground, or M1's Miller factor rises
XCbca  VBC  VSS   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCbcb  VBC  VSS   sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* ----------------------------------------------------------------------------
* Load and feedback
* ----------------------------------------------------------------------------
* RL1 about 135 ohm: A1 near 15 dB with Lp1 peaking, OUT1 near 0.88 V at ss_cold
XRL1   OUT1 LP1   VSS  sky130_fd_pr__res_high_po w=5.73 l=1.1

* Rf about 400 ohm: with gm1 near 70 mS it sets the 50 ohm input match
XRf    OUT1 FB    VSS  sky130_fd_pr__res_high_po w=2.85 l=2.25

* Cf 2 pF: DC block only, under 26 ohm at 3.1 GHz; bottom plate on the gate side
XCf1   FB   G1    sky130_fd_pr__cap_mim_m3_1 w=25 l=20
XCf2   FB   G1    sky130_fd_pr__cap_mim_m3_1 w=25 l=20

* ----------------------------------------------------------------------------
* Estimated wire loads and MIM bottom plates (estimates, not extracted)
* ----------------------------------------------------------------------------
Cw_rfin  RFIN  VSS  45f
Cw_g1    G1    VSS  35f
Cw_d1    D1    VSS  10f
Cw_out1  OUT1  VSS  20f
Cw_fb    FB    VSS  5f
.ends emmlna_stage1
