* ============================================================================
* reference.spice    bench reference current into the IREF pin
* ============================================================================
* A 1:1 pfet_01v8 mirror of the bench's 100 uA, tied to VDD, so the pin cannot
* rise past the supply. An ideal source let one mismatch draw settle on a
* false operating point with the pin at kilovolts.

.subckt bench_iref OUT VDD
Iref   pg     0      100u
XPd    pg     pg     VDD    VDD    sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4
+      ad=2.9 as=4.35 pd=21.16 ps=31.74
XPo    OUT    pg     VDD    VDD    sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4
+      ad=2.9 as=4.35 pd=21.16 ps=31.74
.ends bench_iref
