* Floating-well pair with its end dummies on S and on VDD, ss 85 C, VDD 1.98 V

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 85
.option gmin=1e-15 abstol=1e-17

* the pair off (gates on S), drains at 0.2 V, S fed from VDD at 1.0 V
vdd_s vdd_s 0 1.98
vs_s vdd_s s_s 0.98
vd_s d_s 0 0.2
xa_s d_s s_s s_s s_s sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4
xb_s d_s s_s s_s s_s sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4
xdummy_s s_s s_s s_s s_s sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2

* the same with the dummies' gate and diffusions on VDD, in the well on S
vdd_v vdd_v 0 1.98
vs_v vdd_v s_v 0.98
vd_v d_v 0 0.2
xa_v d_v s_v s_v s_v sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4
xb_v d_v s_v s_v s_v sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4
vdummy vdd_v dummy_v 0
xdummy_v dummy_v dummy_v dummy_v s_v sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2
+ ad=1.16 pd=6.58 as=1.16 ps=6.58

.control
set num_threads=1
op
let dummies_on_s_na = -i(vdd_s) * 1e9
let dummies_on_vdd_na = -i(vdd_v) * 1e9
let dummy_forward_na = i(vdummy) * 1e9
print dummies_on_s_na
print dummies_on_vdd_na
print dummy_forward_na
.endc
.end
