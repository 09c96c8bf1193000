emmlna blocker bench: 4 GHz tone gain beside a 2.4 GHz interferer
* ============================================================================
* blocker.spice    4 GHz gain with a -20 dBm interferer at 2.4 GHz
* ============================================================================

.include $ROOT/spice/emmlna.spice

* ----------------------------------------------------------------------------
* Supply, bench reference, 50 ohm source and load
* ----------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
* IREF from a 1:1 pfet_01v8 mirror of the bench's 100 uA, tied to VDD, so
* the pin cannot rise past the supply. An ideal source let one mismatch
* draw settle on a false operating point with the pin at kilovolts.
Iref   pg      0      100u
XPd    pg     pg     vdd    vdd    sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4
+      ad=2.9 as=4.35 pd=21.16 ps=31.74
XPo    iref   pg     vdd    vdd    sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4
+      ad=2.9 as=4.35 pd=21.16 ps=31.74

* -30 dBm at 4 GHz (20 mV open circuit) in series with -20 dBm at 2.4 GHz
* (63.2 mV); v(vs) holds the wanted tone alone
Vs     vs     0      dc 0 sin(0 20m 4e9)
Vi     vi     vs     dc 0 sin(0 63.2m 2.4e9)
Rsrc   vi     rfin   50
XDUT   rfin   rfout  iref  vdd 0  emmlna
Rload  rfout  0      50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op

* 2.5 ns holds 10 periods of 4 GHz and 6 of 2.4 GHz
tran 1p 6n 0 1p
linearize v(vs) v(rfout)
wrdata tone.dat v(vs) v(rfout)
.endc
.end
