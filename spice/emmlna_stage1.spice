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

* VB1 bypass 14.4 pF: 8 x 30 x 30 um. With the 1 kohm feed in the bias block
* it is a 14 ns RC, and the low feed resistance lets M1's gate settle in
* start-up, where Cin and the Miller-multiplied Cf (about 17 pF) hang on it.
XCb1a  VB1  VSS   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb1b  VB1  VSS   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb1c  VB1  VSS   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb1d  VB1  VSS   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb1e  VB1  VSS   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb1f  VB1  VSS   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb1g  VB1  VSS   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb1h  VB1  VSS   sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Rg1 about 2 kohm: 40x the source, so its shunt noise adds near 0.1 dB, and
* with the gate's 17 pF a 35 ns start-up time constant
XRg1   VB1  G1    VSS  sky130_fd_pr__res_high_po w=0.69 l=3.1

* ----------------------------------------------------------------------------
* Cascode pair
* ----------------------------------------------------------------------------
* M1 W 320: 6 mA at 19 uA/um. A wider M1 gains gm but its gate capacitance
* costs more NF at 5 GHz (W 480 gave 4.26 dB at tt against 3.77 dB here).
XM1    D1   G1    VSS  VSS  sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=64
+      ad=46.4 as=47.85 pd=338.56 ps=349.14

* M1c W 200: near two thirds of M1, enough gm that its noise through M1's
* drain node stays small at 5 GHz, with its drain junction still small on OUT1
XM1c   OUT1 VBC   D1   VSS  sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40
+      ad=29 as=30.45 pd=211.6 ps=222.2

* VBC bypass 2.5 pF: M1c's gate must be an RF ground, or M1's Miller factor rises
XCbca  VBC  VSS   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCbcb  VBC  VSS   sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* ----------------------------------------------------------------------------
* Load and feedback
* ----------------------------------------------------------------------------
* RL1 about 135 ohm: gain with Lp1 peaking, OUT1 near 0.96 V at tt, 0.64 V at ss_cold
XRL1   OUT1 LP1   VSS  sky130_fd_pr__res_high_po w=5.73 l=1.1

* Rf about 600 ohm: with M1 at 6 mA and the Lg tuning it still matches
* 50 ohm, and its noise share at 5 GHz falls from 12% (400 ohm) to 10%
XRf    OUT1 FB    VSS  sky130_fd_pr__res_high_po w=2.85 l=4.0

* Cf 1 pF: DC block only, 51 ohm at 3.1 GHz against Rf's 600. Stage 1's DC
* gain multiplies it on the gate during start-up, so it is kept small.
* Bottom plate on the gate side.
XCf    FB   G1    sky130_fd_pr__cap_mim_m3_1 w=25 l=20

* ----------------------------------------------------------------------------
* Estimated wire loads and MIM bottom plates (estimates, not extracted)
* ----------------------------------------------------------------------------
Cw_rfin  RFIN  VSS  45f
Cw_g1    G1    VSS  35f
Cw_d1    D1    VSS  10f
Cw_out1  OUT1  VSS  20f
Cw_fb    FB    VSS  5f
.ends emmlna_stage1
