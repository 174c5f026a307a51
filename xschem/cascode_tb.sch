v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cascoded reference, MBR and MCR copy MB and MC finger by finger as extracted} 40 -560 0 0 0.3 0.3 {}
C {wp_cascode_p.sym} 420 -200 0 0 {name=x1}
C {devices/lab_pin.sym} 340 -220 0 0 {name=l1 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 340 -180 0 0 {name=l2 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 500 -200 0 1 {name=l3 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 420 -260 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/vsource.sym} 80 -200 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} 80 -230 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 80 -170 0 0 {name=l6 lab=0}
C {sky130_fd_pr/pfet_01v8.sym} 180 -480 0 0 {name=MBR
L=2
W=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -510 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 160 -480 0 0 {name=l8 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 200 -450 0 1 {name=l9 sig_type=std_logic lab=MIDR}
C {devices/lab_pin.sym} 200 -480 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 180 -380 0 0 {name=MCR
L=2
W=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -410 0 1 {name=l11 sig_type=std_logic lab=MIDR}
C {devices/lab_pin.sym} 160 -380 0 0 {name=l12 sig_type=std_logic lab=VBC}
C {devices/lab_pin.sym} 200 -350 0 1 {name=l13 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 200 -380 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/vsource.sym} 200 -200 0 0 {name=Vref value=0}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l15 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l16 sig_type=std_logic lab=SINK}
C {devices/isource.sym} 200 -100 0 0 {name=Iref value=\{iref\}}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l17 sig_type=std_logic lab=SINK}
C {devices/gnd.sym} 200 -70 0 0 {name=l18 lab=0}
C {devices/vsource.sym} 300 -300 0 0 {name=Vbc value=\{vshift\}}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l21 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l22 sig_type=std_logic lab=VBC}
C {devices/vsource.sym} 620 -200 0 0 {name=Vout value="dc \{vdd/2\} ac 1"}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l19 sig_type=std_logic lab=OUT}
C {devices/gnd.sym} 620 -170 0 0 {name=l20 lab=0}
C {devices/code_shown.sym} 760 -620 0 0 {name=models only_toplevel=true
value="tcleval(.lib $::PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt)"}
C {devices/code_shown.sym} 760 -540 0 0 {name=control only_toplevel=true
value=".param vdd=1.8
.param hand_ratio=1
.param iref=25n
.param vshift=0.45
.csparam hand_ratio=\{hand_ratio\}
.csparam supply=\{vdd\}
.csparam step_low=\{0.9*iref\}
.csparam step_high=\{1.1*iref\}
.csparam step=\{0.1*iref\}
.control
set num_threads=1
op
let iref_na = i(vref) * 1e9
let iout_na = i(vout) * 1e9
let ratio_error_pct = 100 * (iout_na / iref_na / hand_ratio - 1)
let vsg_v = v(vdd) - v(vb)
let vsd_v = v(vdd) - v(x1.mid)
print iref_na
print iout_na
print ratio_error_pct
print vsg_v
print vsd_v

* subthreshold slope n U_T of the source device, from a 10 % step of the reference either way
dc iref $&step_low $&step_high $&step
let source_gate = v(vdd) - v(vb)
let slope_mv = 1000 * (source_gate[2] - source_gate[0]) / ln(i(vref)[2] / i(vref)[0])
print slope_mv

* output resistance at half the supply
ac lin 1 1 1
let rout_gohm = 1e-9 / abs(i(vout))
print rout_gohm

* output sweep for the compliance, written for the post script
dc vout 0 $&supply 0.005
let out_v = v(out)
let in_a = i(vref)
let out_a = i(vout)
set wr_singlescale
set wr_vecnames
wrdata sweep.txt out_v in_a out_a
.endc"}
