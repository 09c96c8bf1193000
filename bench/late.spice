emmlna late bench: supply up with IREF absent, the reference 200 us later
* ============================================================================
* late.spice    off current without IREF, stage 1 overshoot on its arrival
* ============================================================================

.include $ROOT/spice/emmlna.spice

* ----------------------------------------------------------------------------
* Supply ramp, reference 200 us later
* ----------------------------------------------------------------------------
* 200 us outlasts the slowest start of an unheld core from junction leakage
* (157 us at ss, 0 C, 1.62 V), so the off state is shown by the transient and
* not by an operating point.
Vdd    vdd    0      pwl(0 0 100n {vdd})
Vbench vbench 0      pwl(0 0 100n {vdd})

* IREF from a real PMOS current source tied to VDD, as in the startup bench,
* its 100 uA ramped from 200.1 to 200.2 us
Iideal pgate  0      pwl(0 0 200.1u 0 200.2u 100u)
XPd    pgate  pgate  vbench vbench sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4
+      ad=2.9 as=4.35 pd=21.16 ps=31.74
XPo    iref   pgate  vdd    vdd    sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4
+      ad=2.9 as=4.35 pd=21.16 ps=31.74

Rsrc   rfin   0      50
XDUT   rfin   rfout  iref  vdd 0  emmlna
Rload  rfout  0      50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* No RF here, so the step is capped at 10 ns and the solver strides through
* the idle 200 us. M1's current is the Lp1 coil's, which extraction keeps.
save i(vdd) i(l.xdut.xlp1.l1)
tran 10n 205u 0 10n uic
wrdata late.dat i(vdd) i(l.xdut.xlp1.l1)
.endc
.end
