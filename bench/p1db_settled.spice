emmlna p1db_settled bench: continuous 4 GHz tone stepped in input power
* ============================================================================
* p1db_settled.spice    settled input 1 dB compression point at 4 GHz
* ============================================================================
* One transient from the operating point. The tone never stops, and each
* level is held for 200 ns against the bias networks' 10 to 25 ns, so the
* bias settles under the signal. The post step compares each level's last
* two 50 ns windows to show that it did (settle_drift_db).

.include $ROOT/spice/emmlna.spice
.include $ROOT/bench/reference.spice

Vdd    vdd    0      {vdd}
XIREF   iref   vdd    bench_iref

* tone of open-circuit amplitude v(env); the envelope is set in .control
Venv   env    0      pwl(0 0 1n 0)
Bs     vs     0      v = v(env) * sin(2 * pi * 4e9 * time)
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
let levels = vector(15)
let levels[0] = -34
let levels[1] = -30
let levels[2] = -28
let levels[3] = -27
let levels[4] = -26
let levels[5] = -25
let levels[6] = -24
let levels[7] = -23
let levels[8] = -22
let levels[9] = -21
let levels[10] = -20
let levels[11] = -19
let levels[12] = -18
let levels[13] = -17
let levels[14] = -16
let count = length(levels)

* timing: dwell per level, envelope ramp, record kept per level, output step
let dwell  = 200n
let ramp   = 1n
let record = 100n
let step   = 5p
let stop   = count * dwell

* envelope: each level ramps in over 1 ns and holds to the end of its dwell
let points = vector(4 * count)
let k = 0
while k < count
  let amp = sqrt(8 * 50 * 1e-3 * 10^(levels[k] / 10))
  let points[4 * k] = k * dwell + ramp
  let points[4 * k + 1] = amp
  let points[4 * k + 2] = (k + 1) * dwell
  let points[4 * k + 3] = amp
  let k = k + 1
end
alter @venv[pwl] = [ $&points ]

* The internal step is held at the 5 ps output step, 50 points a period.
* A single -20 dBm level at tt read 0.013 dB less gain than at 1 ps, in a
* quarter of the time.
save v(vs) v(rfout)
tran $&step $&stop 0 $&step
linearize v(vs) v(rfout)
set sweep = $curplot

* last 100 ns of each level, one file a level, numbered as the bursts' files
let k = 0
while k < const.count
  let last = floor((k + 1) * const.dwell / const.step + 0.5)
  let first = last - floor(const.record / const.step + 0.5)
  if k < 10
    set tag = "0$&k"
  else
    set tag = "$&k"
  end
  setplot new
  let time = {$sweep}.time[{$sweep}.first, {$sweep}.last]
  let v(vs) = {$sweep}.v(vs)[{$sweep}.first, {$sweep}.last]
  let v(rfout) = {$sweep}.v(rfout)[{$sweep}.first, {$sweep}.last]
  setscale time
  wrdata p1db_{$tag}.dat v(vs) v(rfout)
  destroy $curplot
  setplot $sweep
  let k = k + 1
end
.endc
.end
