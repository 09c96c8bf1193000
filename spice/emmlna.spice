* ============================================================================
* emmlna.spice    top cell: core and lumped coils
* ============================================================================

.include emmlna_coil.spice
.include emmlna_core.spice

* coil values, also read by the benches
.param l_g   = 1.5n
.param l_p1  = 4n
.param l_s12 = 1n
.param l_p2  = 1n

.subckt emmlna RFIN RFOUT IREF VDD VSS
XCORE  RFG  RFOUT IREF LP1 OUT1 IN2 OUT2 IN3 VDD VSS  emmlna_core

* coils
XLG    RFIN RFG   emmlna_coil l={l_g}
XLP1   LP1  VDD   emmlna_coil l={l_p1}
XLS12  OUT1 IN2   emmlna_coil l={l_s12}
XLP2   OUT2 IN3   emmlna_coil l={l_p2}
.ends emmlna
