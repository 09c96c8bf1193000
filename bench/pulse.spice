emmlna pulse bench: Gaussian monocycle through 50 ohm into the next-stage load
* ============================================================================
* pulse.spice    monocycle peak against the S21 prediction at 4 GHz
* ============================================================================

.include $ROOT/spice/emmlna.spice
.include $ROOT/bench/reference.spice

Vdd    vdd    0      {vdd}
XIREF   iref   vdd    bench_iref
XIREFS  irefs  vdd    bench_iref

* ----------------------------------------------------------------------------
* Monocycle source: first derivative of a Gaussian, tau 39.8 ps, spectral
* peak at 1 / (2 pi tau) = 4 GHz, 20 mV open-circuit peak at t0 = 0.4 ns
* ----------------------------------------------------------------------------
.param tau = 39.8p
.param t0  = 0.4n
.param vpk = 20m
Bs     vs     0      v = {vpk / 0.60653066} * ((time - t0) / tau) * exp(-0.5 * ((time - t0) / tau)^2)
Rsrc   vs     rfin   50
XDUT   rfin   rfout  iref  vdd 0  emmlna
Rload  rfout  0      50

* own S21 at 4 GHz, on a second copy with 50 ohm ports
Vp1    rfins  0      dc 0 ac 1 portnum 1 z0 50
Vp2    rfouts 0      dc 0 ac 0 portnum 2 z0 50
XDUTS  rfins  rfouts irefs vdd 0  emmlna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

op
sp lin 3 3.9e9 4.1e9
wrdata pulse_sp.dat S_2_1

save v(vs) v(rfout)
tran 0.5p 2n 0 0.5p
linearize v(vs) v(rfout)
wrdata pulse.dat v(vs) v(rfout)
.endc
.end
