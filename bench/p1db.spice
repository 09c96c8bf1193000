emmlna p1db bench: 4 GHz tone bursts stepped in input power
* ============================================================================
* p1db.spice    input 1 dB compression point at 4 GHz
* ============================================================================
* Each level is a separate 4 ns burst from the operating point, so the bias
* networks (10 to 25 ns) hold still within it, as they do under a UWB pulse.

.include $ROOT/spice/emmlna.spice
.include $ROOT/bench/reference.spice

Vdd    vdd    0      {vdd}
XIREF   iref   vdd    bench_iref

Vs     vs     0      dc 0 sin(0 1m 4e9)
Rsrc   vs     rfin   50
XDUT   rfin   rfout  iref  vdd 0  emmlna
Rload  rfout  0      50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* input levels in dBm: coarse far from compression, 1 dB steps near it
setplot const
let levels = vector(20)
let levels[0] = -40
let levels[1] = -34
let levels[2] = -30
let levels[3] = -28
let levels[4] = -27
let levels[5] = -26
let levels[6] = -25
let levels[7] = -24
let levels[8] = -23
let levels[9] = -22
let levels[10] = -21
let levels[11] = -20
let levels[12] = -19
let levels[13] = -18
let levels[14] = -17
let levels[15] = -16
let levels[16] = -15
let levels[17] = -14
let levels[18] = -13
let levels[19] = -12
let k = 0

save v(vs) v(rfout)
foreach tag 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19
  setplot const
  let amp = sqrt(8 * 50 * 1e-3 * 10^(levels[k] / 10))
  alter vs sin = [ 0 $&amp 4e9 ]
  tran 1p 4n 0 1p
  linearize v(vs) v(rfout)
  wrdata p1db_{$tag}.dat v(vs) v(rfout)
  destroy all
  setplot const
  let k = k + 1
end
.endc
.end
