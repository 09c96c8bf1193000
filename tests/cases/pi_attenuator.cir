Matched pi attenuator between 50 ohm ports, noise at 85 C
* ============================================================================
* pi_attenuator.cir   matched pi attenuator for the noise figure tests
* ============================================================================

* loss_db and hold_attenuator are set by ngspice's -D option

.param loss_db  = 3
.param gain     = {10**(-loss_db/20)}
.param r_shunt  = {50*(1+gain)/(1-gain)}
.param r_series = {50*(1-gain*gain)/(2*gain)}
.temp 85

Vs    src 0   dc 0 ac 1
Rsrc  src in  50
Xatt  in  out pi_attenuator
Rload out 0   50 noisy=0

.subckt pi_attenuator a b
R1 a 0 {r_shunt}
R2 a b {r_series}
R3 b 0 {r_shunt}
.ends

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

alterparam loss_db = $loss_db
reset

* The instance temp= parameter gave 317 K of noise at 85 C, so each
* resistor is moved to 290 K by dtemp, read back from the operating point.
op
let to_290k = 16.85 - @rsrc[temp]
alter rsrc dtemp = to_290k
if $hold_attenuator
  alter r.xatt.r1 dtemp = to_290k
  alter r.xatt.r2 dtemp = to_290k
  alter r.xatt.r3 dtemp = to_290k
end

noise v(out) vs lin 20 3.1e9 5e9 1
setplot previous
wrdata noise.dat inoise_spectrum onoise_spectrum all
.endc
.end
