* ============================================================================
* emmlna_coil.spice    lumped coil model with a Q of 10
* ============================================================================
* Model only, never drawn. Q is 10 at w0 = 2 pi 3.94 GHz and stays above 9.7
* from 3.1 to 5 GHz. The series and parallel losses are ideal elements on
* purpose: they stand for a coil outside the drawn core.

.subckt emmlna_coil A B l=2n
.param w0 = {2 * 3.14159265358979 * 3.94e9}

* series loss
Rs   A    mid  {w0 * l / 20}
L1   mid  B    {l}

* substrate and skin loss
Rp   A    B    {20 * w0 * l}
.ends emmlna_coil
