* ============================================================================
* emmlna_core.spice    drawn core: three signal stages and the bias
* ============================================================================
* The coils sit outside the core, between the ports LP1, OUT1/IN2 and OUT2/IN3.

.include emmlna_stage1.spice
.include emmlna_stage2.spice
.include emmlna_buffer.spice
.include emmlna_bias.spice

.subckt emmlna_core RFIN RFOUT IREF LP1 OUT1 IN2 OUT2 IN3 VDD VSS
XS1    RFIN OUT1 LP1 VB1 VBC VDD VSS           emmlna_stage1
XS2    IN2  OUT2 VB2 VDD VSS                   emmlna_stage2
XS3    IN3  RFOUT VBN VBNC VDD VSS             emmlna_buffer
XB     IREF VB1 VBC VB2 VBN VBNC VDD VSS       emmlna_bias
.ends emmlna_core
