emmlna sp bench: S-parameters 0.1 to 15 GHz, noise figure 3.1 to 5 GHz
* ============================================================================
* sp.spice    S-parameters, noise figure, OUT1 and IN2 capacitance
* ============================================================================

.include $ROOT/spice/emmlna.spice
.include $ROOT/bench/reference.spice

* ----------------------------------------------------------------------------
* Supply and bench reference
* ----------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
XIREF   iref   vdd    bench_iref
XIREFN  irefn  vdd    bench_iref

* ----------------------------------------------------------------------------
* Two-port copy, 50 ohm ports
* ----------------------------------------------------------------------------
Vp1    rfin   0      dc 0 ac 1 portnum 1 z0 50
Vp2    rfout  0      dc 0 ac 0 portnum 2 z0 50
XDUT   rfin   rfout  iref   vdd 0  emmlna

* ----------------------------------------------------------------------------
* Noise copy: 50 ohm source at 290 K, noiseless 50 ohm next-stage load
* ----------------------------------------------------------------------------
Vsn    vsn    0      dc 0 ac 1
Rsrc   vsn    rfinn  50
Rload  rfoutn 0      50 noisy=0
XDUTN  rfinn  rfoutn irefn  vdd 0  emmlna

* OUT1 and IN2 probes, off except in their own runs
Iprb1  0      xdutn.out1  dc 0 ac 0
Iprb2  0      xdutn.in2   dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

op

* ngspice's temp= instance parameter does not give 290 K of noise, so the
* source is moved to 290 K by dtemp from its own operating temperature.
let dtsrc = 16.85 - @rsrc[temp]
alter rsrc dtemp = $&dtsrc

sp lin 150 0.1e9 15e9
wrdata sp.dat S_1_1 S_2_1 S_1_2 S_2_2

noise v(rfoutn) vsn lin 20 3.1e9 5e9
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum

* Node capacitance at 4 GHz on each side of Ls12, from the probe's current
* less what leaves through the coils. The coils are never drawn, so their
* elements keep their names once the stages are extracted.
setplot const
let w       = 2 * pi * 4e9
let rs_lp1  = @r.xdutn.xlp1.rs[resistance]
let rp_lp1  = @r.xdutn.xlp1.rp[resistance]
let rs_ls12 = @r.xdutn.xls12.rs[resistance]
let rp_ls12 = @r.xdutn.xls12.rp[resistance]
alter vsn acmag = 0

alter iprb1 acmag = 1
ac lin 1 4e9 4e9
let i_lp1  = (v(xdutn.lp1) - v(xdutn.xlp1.mid)) / rs_lp1 + v(xdutn.lp1) / rp_lp1
let i_ls12 = (v(xdutn.out1) - v(xdutn.xls12.mid)) / rs_ls12 + (v(xdutn.out1) - v(xdutn.in2)) / rp_ls12
let out1_cap = imag((1 - i_lp1 - i_ls12) / v(xdutn.out1)) / w * 1e15
echo "out1_cap_ff = $&out1_cap"

* the same coil current, now flowing back out of IN2
alter iprb1 acmag = 0
alter iprb2 acmag = 1
ac lin 1 4e9 4e9
let i_ls12 = (v(xdutn.out1) - v(xdutn.xls12.mid)) / rs_ls12 + (v(xdutn.out1) - v(xdutn.in2)) / rp_ls12
let in2_cap = imag((1 + i_ls12) / v(xdutn.in2)) / w * 1e15
echo "in2_cap_ff = $&in2_cap"
.endc
.end
