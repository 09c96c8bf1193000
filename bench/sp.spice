emmlna sp bench: S-parameters 0.1 to 15 GHz, noise figure 3.1 to 5 GHz
* ============================================================================
* sp.spice    S-parameters, noise figure and OUT1 node capacitance
* ============================================================================

.include $ROOT/spice/emmlna.spice

* ----------------------------------------------------------------------------
* Supply and bench reference
* ----------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Iref   vdd    iref   100u
Irefn  vdd    irefn  100u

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

* OUT1 probe, off except in its own run
Iprobe 0      xdutn.out1  dc 0 ac 0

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

noise v(rfoutn) vsn lin 20 3.1e9 5e9 1
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum all

* OUT1 node capacitance at 4 GHz: the probe's current less what flows into
* the RL1 and Lp1 branch and into the Rf feedback, each taken from the
* voltage across a known series resistor (the coil's Rs, Rf's head)
alter vsn acmag = 0
alter iprobe acmag = 1
ac lin 1 4e9 4e9
let w = 2 * pi * 4e9
let rs_lp1 = @r.xdutn.xlp1.rs[resistance]
let rp_lp1 = @r.xdutn.xlp1.rp[resistance]
let i_lp1 = (v(xdutn.lp1) - v(xdutn.xlp1.mid)) / rs_lp1 + v(xdutn.lp1) / rp_lp1
let rhead_rf = @r.xdutn.xcore.xs1.xrf.rhead[resistance]
let i_rf = (v(xdutn.out1) - v(xdutn.xcore.xs1.xrf.rb)) / rhead_rf
let y_out1 = (1 - i_lp1 - i_rf) / v(xdutn.out1)
let out1_cap = imag(y_out1) / w * 1e15
echo "out1_cap_ff = $&out1_cap"
.endc
.end
