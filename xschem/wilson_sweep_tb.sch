v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {p-channel feed, as the pair's drain in the comparator} 40 -520 0 0 0.3 0.3 {}
C {wp_wilson_n.sym} 420 -200 0 0 {name=x1}
C {devices/lab_pin.sym} 340 -220 0 0 {name=l1 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 500 -220 0 1 {name=l2 sig_type=std_logic lab=IOUT}
C {devices/gnd.sym} 420 -140 0 0 {name=l3 lab=0}
C {devices/vsource.sym} 80 -200 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} 80 -230 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 80 -170 0 0 {name=l5 lab=0}
C {sky130_fd_pr/pfet_01v8.sym} 60 -420 0 0 {name=MPR
L=2
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -450 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 40 -420 0 0 {name=l7 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 80 -390 0 1 {name=l8 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 80 -420 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/isource.sym} 80 -300 0 0 {name=Iref value=\{iin\}}
C {devices/lab_pin.sym} 80 -330 0 0 {name=l10 sig_type=std_logic lab=PREF}
C {devices/gnd.sym} 80 -270 0 0 {name=l11 lab=0}
C {sky130_fd_pr/pfet_01v8.sym} 180 -420 0 0 {name=MPF
L=2
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -450 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 160 -420 0 0 {name=l13 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 200 -390 0 1 {name=l14 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 200 -420 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/vsource.sym} 200 -200 0 0 {name=Vin value=0}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l16 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l17 sig_type=std_logic lab=IIN}
C {devices/vsource.sym} 620 -200 0 0 {name=Vout value="dc \{vdd/2\} ac 1"}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l18 sig_type=std_logic lab=IOUT}
C {devices/gnd.sym} 620 -170 0 0 {name=l19 lab=0}
C {devices/code_shown.sym} 760 -620 0 0 {name=models only_toplevel=true
value="tcleval(.lib $::PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt)"}
C {devices/code_shown.sym} 760 -540 0 0 {name=control only_toplevel=true
value=".param vdd=1.8
.param hand_ratio=2
.param iin=25n
.csparam hand_ratio=\{hand_ratio\}
.csparam supply=\{vdd\}
.csparam step_low=\{0.9*iin\}
.csparam step_high=\{1.1*iin\}
.csparam step=\{0.1*iin\}
.control
set num_threads=1
op
let iin_na = i(vin) * 1e9
let iout_na = -i(vout) * 1e9
let ratio_error_pct = 100 * (iout_na / iin_na / hand_ratio - 1)
let vgs_v = v(x1.gate)
let vin_v = v(iin)
print iin_na
print iout_na
print ratio_error_pct
print vgs_v
print vin_v

* subthreshold slope n U_T of the mirror devices, from a 10 % step of the feed either way
dc iref $&step_low $&step_high $&step
let slope_mv = 1000 * (v(x1.gate)[2] - v(x1.gate)[0]) / ln(i(vout)[2] / i(vout)[0])
print slope_mv

* output resistance at half the supply
ac lin 1 1 1
let rout_gohm = 1e-9 / abs(i(vout))
print rout_gohm

* output sweep for the compliance, written for the post script
dc vout 0 $&supply 0.005
let out_v = v(iout)
let in_a = i(vin)
let out_a = -i(vout)
let in_v = v(iin)
set wr_singlescale
set wr_vecnames
wrdata sweep.txt out_v in_a out_a in_v
.endc"}
