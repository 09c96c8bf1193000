emmlna tone bench: whole circuit in transient, 4 GHz at -30 dBm
* ============================================================================
* tone.spice    4 GHz tone gain and operating point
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

* -30 dBm available: 20 mV open-circuit amplitude into 50 ohm
Vs     vs     0      dc 0 sin(0 20m 4e9)
Rsrc   vs     rfin   50
XDUT   rfin   rfout  iref  vdd 0  emmlna
Rload  rfout  0      50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* operating point on nets that survive extraction
op
let idd_ma = -i(vdd) * 1e3
let iref_v = v(iref)
let out1_v = v(xdut.out1)
let out2_v = v(xdut.out2)
echo "idd_ma = $&idd_ma"
echo "iref_v = $&iref_v"
echo "out1_v = $&out1_v"
echo "out2_v = $&out2_v"

* 24 periods from the operating point; the post step reads the last 8
tran 1p 6n 0 1p
linearize v(vs) v(rfout)
wrdata tone.dat v(vs) v(rfout)
.endc
.end
