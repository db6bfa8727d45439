Off currents of the budget branches at the sleep budget bias, tt at 100 C
* Expand $PDK_ROOT, then run ngspice -b. The devices follow the architecture's off-current probe,
* with each branch's node held at 10% of VDD as in the budget and with the sizes of the buffers.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 100
.option gmin=1e-15
vhigh high 0 1.8

* lvt evaluate device of lbd_buf_1, W 0.59, L 0.15, off
vsingle d1 0 0.18
xn3 d1 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.15

* hvt precharge, W 0.74, L 0.25, off
vp25 s2 0 0.18
xp2 s2 high high high sky130_fd_pr__pfet_01v8_hvt w=0.74 l=0.25

* keeper path: hvt PMOS sleep device, W 0.74, L 0.25, off, behind the keeper, W 0.84, L 1.0, on
vks s3 0 0.18
xp4 s3 0 ks high sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1.0
xp3 ks high high high sky130_fd_pr__pfet_01v8_hvt w=0.74 l=0.25

.control
set num_threads=1
op
let ioff_eval_pa = -1e12 * i(vsingle)
let ioff_pre_pa = 1e12 * i(vp25)
let ioff_keeper_path_pa = 1e12 * i(vks)
print ioff_eval_pa ioff_pre_pa ioff_keeper_path_pa
.endc
.end
