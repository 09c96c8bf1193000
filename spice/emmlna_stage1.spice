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

* VB1 bypass 3.6 pF: 2 x 30 x 30 um. With the 1 kohm feed in the bias block it
* is a 3.6 ns RC, whose 44 MHz corner takes 37 dB off the bias block's noise
* at 3.1 GHz.
XCb1a  VB1  VSS   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb1b  VB1  VSS   sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Rg1 about 5 kohm: 100x the source, so its shunt noise stays near 0.05 dB
* (2 kohm cost 0.15 dB at the hot corners), and with the gate's 17 pF a
* start-up time constant under 100 ns
XRg1   VB1  G1    VSS  sky130_fd_pr__res_high_po w=0.35 l=5

* ----------------------------------------------------------------------------
* Cascode pair
* ----------------------------------------------------------------------------
* M1 W 280: 112 fingers of 2.5 um, each pair copying the bias block's M1B, so
* 5.56 mA at tt and up to 7.50 mA hot (ss, 85 C, 1.98 V). More width bought under 0.05 dB of NF at
* the hot corners for 0.7 mW, and a wider M1's gate capacitance costs NF at
* 5 GHz. Fingers are short and fed from both ends, so the drawn gate stays
* within 1 ohm.
XM1    D1   G1    VSS  VSS  sky130_fd_pr__nfet_01v8 w=280 l=0.15 nf=112
+      ad=40.6 as=41.325 pd=312.48 ps=318.06

* M1c W 200, 80 fingers of 2.5 um: near two thirds of M1, enough gm that its
* noise through M1's drain node stays small at 5 GHz, with its drain junction
* still small on OUT1
XM1c   OUT1 VBC   D1   VSS  sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=80
+      ad=29 as=29.725 pd=223.2 ps=228.78

* VBC bypass 2.5 pF: M1c's gate must be an RF ground, or M1's Miller factor rises
XCbca  VBC  VSS   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCbcb  VBC  VSS   sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* ----------------------------------------------------------------------------
* Load and feedback
* ----------------------------------------------------------------------------
* RL1 about 135 ohm: gain with Lp1 peaking, OUT1 near 1.04 V at tt, 0.79 V at ff_hot
XRL1   OUT1 LP1   VSS  sky130_fd_pr__res_high_po w=5.73 l=1.1

* Rf about 830 ohm: its noise share at the hot corners is the largest after
* M1's. Longer costs S11 at ss_cold, where Lg 2 nH leaves 0.7 dB of margin.
XRf    OUT1 FB    VSS  sky130_fd_pr__res_high_po w=2.85 l=5.8

* Cf 1 pF: DC block only, 51 ohm at 3.1 GHz against Rf's 800. Stage 1's DC
* gain multiplies it on the gate during start-up, so it is kept small.
* Bottom plate on the Rf side, to keep its substrate capacitance off the gate.
XCf    G1   FB    sky130_fd_pr__cap_mim_m3_1 w=25 l=20

.ends emmlna_stage1
