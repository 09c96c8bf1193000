emmlna startup bench: supply and reference ramp, settling and quiet output
* ============================================================================
* startup.spice    supply ramp, settling, idle output and supply power
* ============================================================================

.include $ROOT/spice/emmlna.spice

* ----------------------------------------------------------------------------
* Supply and reference ramp together in 100 ns
* ----------------------------------------------------------------------------
Vdd    vdd    0      pwl(0 0 100n {vdd})
Vbench vbench 0      pwl(0 0 100n {vdd})

* IREF from a real PMOS current source tied to VDD: a 1:1 pfet_01v8 mirror,
* its diode fed by the bench's 100 uA on a supply of its own, its output
* device on VDD so that IREF counts in the IP's supply current
Iideal pgate  0      pwl(0 0 100n 100u)
XPd    pgate  pgate  vbench vbench sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4
+      ad=2.9 as=4.35 pd=21.16 ps=31.74
XPo    iref   pgate  vdd    vdd    sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4
+      ad=2.9 as=4.35 pd=21.16 ps=31.74

* no input: the source rests at 0 V behind 50 ohm
Rsrc   rfin   0      50
XDUT   rfin   rfout  iref  vdd 0  emmlna
Rload  rfout  0      50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

save i(vdd) v(rfout) v(iref)
tran 50p 3u 0 50p uic
let iref_v = v(iref)[length(v(iref)) - 1]
echo "iref_final_v = $&iref_v"
linearize i(vdd) v(rfout)
wrdata startup.dat i(vdd) v(rfout)
.endc
.end
