noise_kit.cir: writes noise_kit.dat, the kit-device noise table of the tests
* ============================================================================
* noise_kit.cir    generator of noise_kit.dat (ngspice 45, sky130A tt)
* ============================================================================
* Run from this folder: ngspice -b noise_kit.cir, with .spiceinit holding
* "set ngbehavior=hsa". It rewrites noise_kit.dat.

.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.subckt stage in out vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2
XRL vdd out vss sky130_fd_pr__res_high_po w=0.35 l=2
Rf in out 400
.ends
.subckt top in out vdd vss
X1 in mid vdd vss stage
Cc mid out 5p
Rb out vss 10k
.ends
Vdd vdd 0 1.8
Vs src 0 dc 0.6 ac 1
Rs src in 50
Xdut in out vdd 0 top
RL out 0 50 noisy=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
noise v(out) Vs lin 3 3.1e9 5e9 1


setplot previous
wrdata noise_kit.dat inoise_spectrum onoise_spectrum all
.endc
.end
