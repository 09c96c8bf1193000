emmlna tone bench: whole circuit in transient, 4 GHz at -30 dBm
* ============================================================================
* tone.spice    4 GHz tone gain and DC operating margins
* ============================================================================

.include $ROOT/spice/emmlna.spice

* ----------------------------------------------------------------------------
* Supply, bench reference, 50 ohm source and load
* ----------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Iref   vdd    iref   100u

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

* DC margins at the operating point
op
let idd_ma   = -i(vdd) * 1e3
let iref_v   = v(iref)
let out1_v   = v(xdut.out1)
let out2_v   = v(xdut.out2)
let m4_vdsat = @m.xdut.xcore.xs2.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let out2_margin_v = out2_v - m4_vdsat
let m5_source_v   = v(xdut.xcore.xs3.s5)
echo "idd_ma = $&idd_ma"
echo "iref_v = $&iref_v"
echo "out1_v = $&out1_v"
echo "out2_v = $&out2_v"
echo "out2_margin_v = $&out2_margin_v"
echo "m5_source_v = $&m5_source_v"

* 24 periods from the operating point; the post step reads the last 8
tran 1p 6n 0 1p
linearize v(vs) v(rfout)
wrdata tone.dat v(vs) v(rfout)
.endc
.end
