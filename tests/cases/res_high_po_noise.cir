res_high_po_noise.cir: lone res_high_po, DC resistance and output noise
* ============================================================================
* res_high_po_noise.cir    noise of one res_high_po against 4kTR
* ============================================================================
* Run with .spiceinit holding "set ngbehavior=hsa". Writes resistor.txt with
* the resistance, the temperature and the noise density at 4 GHz.

.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27

* 600 ohm, the size of stage 1's feedback resistor
Vs     in     0      dc 0 ac 1
Rbig   in     a      1e12 noisy=0
XR     a      0      0    sky130_fd_pr__res_high_po w=2.85 l=4.0
Vdc    b      0      dc 1
XRdc   b      0      0    sky130_fd_pr__res_high_po w=2.85 l=4.0

.control
set num_threads=1
op
let r_dc = 1 / abs(i(vdc))
echo "$&r_dc 300.15" > resistor.txt
noise v(a) vs lin 1 4e9 4e9
setplot noise1
echo "$&onoise_spectrum" >> resistor.txt
.endc
.end
