* ============================================================================
* emmlna_buffer.spice    source-follower 50 ohm output buffer
* ============================================================================

.subckt emmlna_buffer IN3 RFOUT VBN VBNC VDD VSS

* ----------------------------------------------------------------------------
* Input coupling and gate bias
* ----------------------------------------------------------------------------
* Cc3 2 pF: 2 x 25 x 20 um, about 20x the follower's input; bottom plate on IN3
XCc3a  G5    IN3   sky130_fd_pr__cap_mim_m3_1 w=25 l=20
XCc3b  G5    IN3   sky130_fd_pr__cap_mim_m3_1 w=25 l=20

* Rb5 about 10 kohm: holds the gate at VDD with no DC current, 20 ns with Cc3
XRb5   VDD   G5    VSS  sky130_fd_pr__res_high_po w=0.35 l=9.5

* ----------------------------------------------------------------------------
* Follower
* ----------------------------------------------------------------------------
* M5 W 200: lvt keeps the source near 0.8 V at ss_cold, 1/gm near 16 ohm. Its 80
* fingers of 2.5 um are fed from both ends, which holds the gate near 1.8 ohm.
XM5    VDD   G5    S5   VSS  sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=80
+      ad=29 as=29.725 pd=223.2 ps=228.78

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------
* Rs about 28 ohm: brings the follower's output resistance up to 50 ohm. Four
* wide legs in parallel, because one leg's head resistance alone is near 60 ohm.
XRsa   S5    SO    VSS  sky130_fd_pr__res_high_po w=5.73 l=0.7
XRsb   S5    SO    VSS  sky130_fd_pr__res_high_po w=5.73 l=0.7
XRsc   S5    SO    VSS  sky130_fd_pr__res_high_po w=5.73 l=0.7
XRsd   S5    SO    VSS  sky130_fd_pr__res_high_po w=5.73 l=0.7

* Cout 6 pF: 4 x 25 x 30 um, under 9 ohm at 3.1 GHz; bottom plate on SO
XCouta RFOUT SO    sky130_fd_pr__cap_mim_m3_1 w=25 l=30
XCoutb RFOUT SO    sky130_fd_pr__cap_mim_m3_1 w=25 l=30
XCoutc RFOUT SO    sky130_fd_pr__cap_mim_m3_1 w=25 l=30
XCoutd RFOUT SO    sky130_fd_pr__cap_mim_m3_1 w=25 l=30

* ----------------------------------------------------------------------------
* Cascoded sink
* ----------------------------------------------------------------------------
* VBN and VBNC bypass 2.5 pF each: 2 x 25 x 25 um, 15 ns with the bias feed
XCbna  VBN   VSS   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCbnb  VBN   VSS   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCbca  VBNC  VSS   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCbcb  VBNC  VSS   sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* M6c W 200: Vdsat near 0.11 V at 5 mA, so most of S5's headroom stays as margin
XM6c   S5    VBNC  D6   VSS  sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40
+      ad=29 as=30.45 pd=211.6 ps=222.2

* M6 W 400 L 0.3: long for output resistance and matching to its replica
XM6    D6    VBN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=400 l=0.3 nf=40
+      ad=58 as=60.9 pd=411.6 ps=432.2
.ends emmlna_buffer
