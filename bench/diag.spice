emmlna diag bench: device operating points, headroom and noise shares
* ============================================================================
* diag.spice    device operating points and noise shares (schematic only)
* ============================================================================
* Reads device parameters, which extraction renumbers: run it with
* signoff sim ... --schematic. It holds no row.

.include $ROOT/spice/emmlna.spice
.include $ROOT/bench/reference.spice

Vdd    vdd    0      {vdd}
XIREF   iref   vdd    bench_iref

* 50 ohm source at 290 K, noiseless 50 ohm next-stage load
Vs     vs     0      dc 0 ac 1
Rsrc   vs     rfin   50
XDUT   rfin   rfout  iref  vdd 0  emmlna
Rload  rfout  0      50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
op
let m1_id_ma    = @m.xdut.xcore.xs1.xm1.msky130_fd_pr__nfet_01v8[id] * 1e3
let m1_gm_ms    = @m.xdut.xcore.xs1.xm1.msky130_fd_pr__nfet_01v8[gm] * 1e3
let m1_vds_v    = v(xdut.xcore.xs1.d1)
let m1_margin_v = m1_vds_v - @m.xdut.xcore.xs1.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let m1c_vds_v   = v(xdut.out1) - v(xdut.xcore.xs1.d1)
let m1c_margin_v = m1c_vds_v - @m.xdut.xcore.xs1.xm1c.msky130_fd_pr__nfet_01v8[vdsat]
let m4_id_ma    = @m.xdut.xcore.xs2.xm4.msky130_fd_pr__nfet_01v8_lvt[id] * 1e3
let out2_margin_v = v(xdut.out2) - @m.xdut.xcore.xs2.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m3_margin_v = v(vdd) - v(xdut.out2) - @m.xdut.xcore.xs2.xm3.msky130_fd_pr__pfet_01v8[vdsat]
let m5_source_v = v(xdut.xcore.xs3.s5)
let m6_id_ma    = @m.xdut.xcore.xs3.xm6.msky130_fd_pr__nfet_01v8[id] * 1e3
let m6_margin_v = v(xdut.xcore.xs3.d6) - @m.xdut.xcore.xs3.xm6.msky130_fd_pr__nfet_01v8[vdsat]
let m6c_margin_v = v(xdut.xcore.xs3.s5) - v(xdut.xcore.xs3.d6) - @m.xdut.xcore.xs3.xm6c.msky130_fd_pr__nfet_01v8[vdsat]
let master_ua   = @m.xdut.xcore.xb.xmmn.msky130_fd_pr__nfet_01v8[id] * 1e6
let iref_v      = v(iref)
let idd_ma      = -i(vdd) * 1e3
echo "m1_id_ma = $&m1_id_ma"
echo "m1_gm_ms = $&m1_gm_ms"
echo "m1_vds_v = $&m1_vds_v"
echo "m1_margin_v = $&m1_margin_v"
echo "m1c_margin_v = $&m1c_margin_v"
echo "m4_id_ma = $&m4_id_ma"
echo "out2_margin_v = $&out2_margin_v"
echo "m3_margin_v = $&m3_margin_v"
echo "m5_source_v = $&m5_source_v"
echo "m6_id_ma = $&m6_id_ma"
echo "m6_margin_v = $&m6_margin_v"
echo "m6c_margin_v = $&m6c_margin_v"
echo "master_ua = $&master_ua"
echo "iref_v = $&iref_v"
echo "idd_ma = $&idd_ma"

* ----------------------------------------------------------------------------
* OUT1 swing at 4 GHz for -24 dBm available, 40 mV open circuit, and S21
* ----------------------------------------------------------------------------
ac lin 1 4e9 4e9
let out1_swing_v = abs(v(xdut.out1)) * 0.04
let m1c_swing_margin_v = op1.m1c_margin_v - out1_swing_v
let s21_4g_db = db(2 * abs(v(rfout)))
echo "out1_swing_v = $&out1_swing_v"
echo "s21_4g_db = $&s21_4g_db"
echo "m1c_swing_margin_v = $&m1c_swing_margin_v"

* ----------------------------------------------------------------------------
* Noise of every device
* ----------------------------------------------------------------------------
* The source is moved to 290 K by dtemp, as in the sp bench.
let dtsrc = 16.85 - @rsrc[temp]
alter rsrc dtemp = $&dtsrc
noise v(rfout) vs lin 20 3.1e9 5e9 1
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum all
.endc
.end
