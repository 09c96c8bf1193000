emmlna tone bench: whole circuit in transient, 4 GHz at -30 dBm
* ============================================================================
* tone.spice    4 GHz tone gain and operating point
* ============================================================================

.include $ROOT/spice/emmlna.spice
.include $ROOT/bench/reference.spice

* ----------------------------------------------------------------------------
* Supply, bench reference, 50 ohm source and load
* ----------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
XIREF   iref   vdd    bench_iref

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
