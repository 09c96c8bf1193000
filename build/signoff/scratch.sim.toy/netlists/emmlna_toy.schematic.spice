* emmlna_toy
.subckt emmlna_toy A B VSS
XR1 A B VSS sky130_fd_pr__res_high_po_0p35 l=3.5
.ends emmlna_toy
