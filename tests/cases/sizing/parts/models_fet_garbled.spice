* nfet_01v8 of a cut-down kit, two bins
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_01v8_mc}
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w} nf = {nf}
+ delvto = {swx_vth*(0.1*2/l+0.8)*(0.5/w+1.0}
.model nshort_model.1 nmos
+ level = 54 lmin = 1E-6 lmax = 4E-6 wmin = 1E-6
+ wmax = 1E-5 version = 4.5
.model nshort_model.2 nmos
+ level = 54 lmin = 4E-6 lmax = 8E-6 wmin = 1E-6
+ wmax = 1E-5 version = 4.5
.ends sky130_fd_pr__nfet_01v8
