emmlna blocker bench: 4 GHz tone gain beside a 2.4 GHz interferer
* ============================================================================
* blocker.spice    4 GHz gain with a -20 dBm interferer at 2.4 GHz
* ============================================================================

.include $ROOT/spice/emmlna.spice
.include $ROOT/bench/reference.spice

* ----------------------------------------------------------------------------
* Supply, bench reference, 50 ohm source and load
* ----------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
XIREF   iref   vdd    bench_iref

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
