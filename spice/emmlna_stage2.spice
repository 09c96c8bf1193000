* ============================================================================
* emmlna_stage2.spice    current-reuse second gain stage
* ============================================================================

.subckt emmlna_stage2 IN2 OUT2 VB2 VDD VSS

* ----------------------------------------------------------------------------
* Input coupling
* ----------------------------------------------------------------------------
* Cc2n 1 pF: 25 x 20 um, about 15x M4's gate; bottom plate on IN2
XCc2n  G4    IN2   sky130_fd_pr__cap_mim_m3_1 w=25 l=20

* Cc2p 1 pF: 25 x 20 um, about 6x M3's gate, and 20 ns with Rls; bottom plate on IN2
XCc2p  G3    IN2   sky130_fd_pr__cap_mim_m3_1 w=25 l=20

* ----------------------------------------------------------------------------
* M4 gate bias
* ----------------------------------------------------------------------------
* VB2 bypass 2.5 pF: 2 x 25 x 25 um, 15 ns with the 6 kohm feed in the bias block
XCb2a  VB2   VSS   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCb2b  VB2   VSS   sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* Rb4 about 12 kohm: keeps the bypass off the RF gate, 12 ns with Cc2n
XRb4   VB2   G4    VSS  sky130_fd_pr__res_high_po w=0.35 l=11

* ----------------------------------------------------------------------------
* Current-reuse stack
* ----------------------------------------------------------------------------
* M3 W 140: gm near 11 mS at 1.5 mA, input capacitance within OUT1's budget.
* 2.5 um fingers, each fed from both ends, hold its gate near 1.9 ohm.
XM3    OUT2  G3    VDD  VDD  sky130_fd_pr__pfet_01v8 w=140 l=0.15 nf=56
+      ad=20.3 as=21.025 pd=156.24 ps=161.82

* M4 W 45: gm/Id near 10 at 1.5 mA, Vgs 0.73 V at tt. 2.5 um fingers, each
* fed from both ends, hold its gate near 6 ohm.
XM4    OUT2  G4    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=45 l=0.15 nf=18
+      ad=6.525 as=7.25 pd=50.22 ps=55.8

* ----------------------------------------------------------------------------
* M3 self-bias with level shift
* ----------------------------------------------------------------------------
* M3's gate follows OUT2 less a fixed drop, so M3 carries M4's current. The
* drop is Ils x Rls (near 0.25 V) and lifts OUT2 above M3's diode voltage,
* which alone leaves OUT2 near 0.56 V at ss_cold.

* Rls about 20 kohm: sets the drop, and its RF current is negligible
XRls   OUT2  G3    VSS  sky130_fd_pr__res_high_po w=0.35 l=19

* Mls W 0.84: a small copy of M4 on VB2 (about 12 uA), so the drop tracks M4's bias
XMls   G3    VB2   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Shunt feedback
* ----------------------------------------------------------------------------
* Rf2 about 560 ohm: sets A2 and flattens the output pole. More A2 hides
* stage 2's own noise, and the chain's gain is then held by P1dB at ss_cold
* (0.8 dB of margin). Near 250 ohm it would load OUT1 with Rf2 / (1 + A2),
* about 90 ohm, and cost more in A1 than it saves.
XRf2   IN2   FB2   VSS  sky130_fd_pr__res_high_po w=1.41 l=1.2

* Cf2 1 pF: DC block only; bottom plate on OUT2, away from IN2
XCf2   FB2   OUT2  sky130_fd_pr__cap_mim_m3_1 w=25 l=20

.ends emmlna_stage2
