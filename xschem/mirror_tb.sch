v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 200 -270 200 -250 {lab=SENSE}
N 200 -250 200 -230 {lab=SENSE}
C {wp_mirror_n.sym} 420 -200 0 0 {name=x1}
C {devices/lab_pin.sym} 340 -220 0 0 {name=l1 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 500 -220 0 1 {name=l2 sig_type=std_logic lab=IOUT}
C {devices/gnd.sym} 420 -140 0 0 {name=l3 lab=0}
C {devices/vsource.sym} 80 -200 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} 80 -230 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 80 -170 0 0 {name=l5 lab=0}
C {devices/isource.sym} 200 -300 0 0 {name=Iin value=\{iin\}}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/vsource.sym} 200 -200 0 0 {name=Vin value=0}
C {devices/lab_pin.sym} 200 -250 0 1 {name=l10 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l7 sig_type=std_logic lab=IIN}
C {devices/vsource.sym} 620 -200 0 0 {name=Vout value="dc \{vdd/2\} ac 1"}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l8 sig_type=std_logic lab=IOUT}
C {devices/gnd.sym} 620 -170 0 0 {name=l9 lab=0}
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
let vgs_v = v(iin)
print iin_na
print iout_na
print ratio_error_pct
print vgs_v

* subthreshold slope n U_T of the input device, from a 10 % step of its current either way
dc iin $&step_low $&step_high $&step
let slope_mv = 1000 * (v(iin)[2] - v(iin)[0]) / ln(1.1 / 0.9)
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
set wr_singlescale
set wr_vecnames
wrdata sweep.txt out_v in_a out_a
.endc"}
