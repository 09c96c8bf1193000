* ============================================================================
* emmlna.spice    top cell: core and lumped coils
* ============================================================================

.include emmlna_coil.spice
.include emmlna_core.spice

* coil values, also read by the benches
.param l_g   = 2n
.param l_p1  = 4.5n
.param l_s12 = 1n
.param l_p2  = 3.5n

.subckt emmlna RFIN RFOUT IREF VDD VSS
XCORE  RFG  RFOUT IREF LP1 OUT1 IN2 OUT2 IN3 VDD VSS  emmlna_core

* Lg 2 nH: tunes out the input's capacitance at the low band edge, where S11
* was worst
XLG    RFIN RFG   emmlna_coil l={l_g}

* Lp1 4.5 nH: shunt peaking of RL1 against OUT1's capacitance. The extra
* gain at 5 GHz, where the noise figure peaks, hides stage 2's noise; 5 nH
* took the monocycle's peak past its bound at the slow, hot crossing.
XLP1   LP1  VDD   emmlna_coil l={l_p1}

* Ls12 1 nH: splits OUT1 from stage 2's input capacitance
XLS12  OUT1 IN2   emmlna_coil l={l_s12}

* Lp2 3.5 nH: series peaking into the buffer, holds S21 up to 7 GHz, which
* keeps the monocycle's peak within its bound as Lp1 rises
XLP2   OUT2 IN3   emmlna_coil l={l_p2}
.ends emmlna
