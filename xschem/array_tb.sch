v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {wp_array_2x2.sym} 420 -200 0 0 {name=x1}
C {devices/gnd.sym} 420 -60 0 0 {name=l0 lab=0}
C {devices/vsource.sym} 80 -200 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} 80 -230 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 80 -170 0 0 {name=l2 lab=0}
C {devices/lab_pin.sym} 320 -290 0 0 {name=l3 sig_type=std_logic lab=DA0}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l4 sig_type=std_logic lab=DB0}
C {devices/lab_pin.sym} 320 -250 0 0 {name=l5 sig_type=std_logic lab=GA0}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l6 sig_type=std_logic lab=GB0}
C {devices/lab_pin.sym} 320 -210 0 0 {name=l7 sig_type=std_logic lab=S0}
C {devices/vsource.sym} -200 200 0 0 {name=Vda0 value=\{vdd/2\}}
C {devices/lab_pin.sym} -200 170 0 0 {name=l8 sig_type=std_logic lab=DA0}
C {devices/gnd.sym} -200 230 0 0 {name=l9 lab=0}
C {devices/vsource.sym} -150 200 0 0 {name=Vdb0 value=\{vdd/2\}}
C {devices/lab_pin.sym} -150 170 0 0 {name=l10 sig_type=std_logic lab=DB0}
C {devices/gnd.sym} -150 230 0 0 {name=l11 lab=0}
C {devices/vsource.sym} -100 200 0 0 {name=Vga0 value=\{vcm\}}
C {devices/lab_pin.sym} -100 170 0 0 {name=l12 sig_type=std_logic lab=GA0}
C {devices/gnd.sym} -100 230 0 0 {name=l13 lab=0}
C {devices/vsource.sym} -50 200 0 0 {name=Vgb0 value=0}
C {devices/lab_pin.sym} -50 170 0 0 {name=l14 sig_type=std_logic lab=GB0}
C {devices/lab_pin.sym} -50 230 0 0 {name=l15 sig_type=std_logic lab=GA0}
C {devices/isource.sym} 0 200 0 0 {name=Itail0 value=\{itail\}}
C {devices/lab_pin.sym} 0 170 0 0 {name=l16 sig_type=std_logic lab=S0}
C {devices/gnd.sym} 0 230 0 0 {name=l17 lab=0}
C {devices/lab_pin.sym} 320 -190 0 0 {name=l18 sig_type=std_logic lab=DA1}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l19 sig_type=std_logic lab=DB1}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l20 sig_type=std_logic lab=GA1}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l21 sig_type=std_logic lab=GB1}
C {devices/lab_pin.sym} 320 -110 0 0 {name=l22 sig_type=std_logic lab=S1}
C {devices/vsource.sym} 50 200 0 0 {name=Vda1 value=\{vdd/2\}}
C {devices/lab_pin.sym} 50 170 0 0 {name=l23 sig_type=std_logic lab=DA1}
C {devices/gnd.sym} 50 230 0 0 {name=l24 lab=0}
C {devices/vsource.sym} 100 200 0 0 {name=Vdb1 value=\{vdd/2\}}
C {devices/lab_pin.sym} 100 170 0 0 {name=l25 sig_type=std_logic lab=DB1}
C {devices/gnd.sym} 100 230 0 0 {name=l26 lab=0}
C {devices/vsource.sym} 150 200 0 0 {name=Vga1 value=\{vcm\}}
C {devices/lab_pin.sym} 150 170 0 0 {name=l27 sig_type=std_logic lab=GA1}
C {devices/gnd.sym} 150 230 0 0 {name=l28 lab=0}
C {devices/vsource.sym} 200 200 0 0 {name=Vgb1 value=0}
C {devices/lab_pin.sym} 200 170 0 0 {name=l29 sig_type=std_logic lab=GB1}
C {devices/lab_pin.sym} 200 230 0 0 {name=l30 sig_type=std_logic lab=GA1}
C {devices/isource.sym} 250 200 0 0 {name=Itail1 value=\{itail\}}
C {devices/lab_pin.sym} 250 170 0 0 {name=l31 sig_type=std_logic lab=S1}
C {devices/gnd.sym} 250 230 0 0 {name=l32 lab=0}
C {devices/lab_pin.sym} 520 -290 0 1 {name=l33 sig_type=std_logic lab=DA2}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l34 sig_type=std_logic lab=DB2}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l35 sig_type=std_logic lab=GA2}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l36 sig_type=std_logic lab=GB2}
C {devices/lab_pin.sym} 520 -210 0 1 {name=l37 sig_type=std_logic lab=S2}
C {devices/vsource.sym} 300 200 0 0 {name=Vda2 value=\{vdd/2\}}
C {devices/lab_pin.sym} 300 170 0 0 {name=l38 sig_type=std_logic lab=DA2}
C {devices/gnd.sym} 300 230 0 0 {name=l39 lab=0}
C {devices/vsource.sym} 350 200 0 0 {name=Vdb2 value=\{vdd/2\}}
C {devices/lab_pin.sym} 350 170 0 0 {name=l40 sig_type=std_logic lab=DB2}
C {devices/gnd.sym} 350 230 0 0 {name=l41 lab=0}
C {devices/vsource.sym} 400 200 0 0 {name=Vga2 value=\{vcm\}}
C {devices/lab_pin.sym} 400 170 0 0 {name=l42 sig_type=std_logic lab=GA2}
C {devices/gnd.sym} 400 230 0 0 {name=l43 lab=0}
C {devices/vsource.sym} 450 200 0 0 {name=Vgb2 value=0}
C {devices/lab_pin.sym} 450 170 0 0 {name=l44 sig_type=std_logic lab=GB2}
C {devices/lab_pin.sym} 450 230 0 0 {name=l45 sig_type=std_logic lab=GA2}
C {devices/isource.sym} 500 200 0 0 {name=Itail2 value=\{itail\}}
C {devices/lab_pin.sym} 500 170 0 0 {name=l46 sig_type=std_logic lab=S2}
C {devices/gnd.sym} 500 230 0 0 {name=l47 lab=0}
C {devices/lab_pin.sym} 520 -190 0 1 {name=l48 sig_type=std_logic lab=DA3}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l49 sig_type=std_logic lab=DB3}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l50 sig_type=std_logic lab=GA3}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l51 sig_type=std_logic lab=GB3}
C {devices/lab_pin.sym} 520 -110 0 1 {name=l52 sig_type=std_logic lab=S3}
C {devices/vsource.sym} 550 200 0 0 {name=Vda3 value=\{vdd/2\}}
C {devices/lab_pin.sym} 550 170 0 0 {name=l53 sig_type=std_logic lab=DA3}
C {devices/gnd.sym} 550 230 0 0 {name=l54 lab=0}
C {devices/vsource.sym} 600 200 0 0 {name=Vdb3 value=\{vdd/2\}}
C {devices/lab_pin.sym} 600 170 0 0 {name=l55 sig_type=std_logic lab=DB3}
C {devices/gnd.sym} 600 230 0 0 {name=l56 lab=0}
C {devices/vsource.sym} 650 200 0 0 {name=Vga3 value=\{vcm\}}
C {devices/lab_pin.sym} 650 170 0 0 {name=l57 sig_type=std_logic lab=GA3}
C {devices/gnd.sym} 650 230 0 0 {name=l58 lab=0}
C {devices/vsource.sym} 700 200 0 0 {name=Vgb3 value=0}
C {devices/lab_pin.sym} 700 170 0 0 {name=l59 sig_type=std_logic lab=GB3}
C {devices/lab_pin.sym} 700 230 0 0 {name=l60 sig_type=std_logic lab=GA3}
C {devices/isource.sym} 750 200 0 0 {name=Itail3 value=\{itail\}}
C {devices/lab_pin.sym} 750 170 0 0 {name=l61 sig_type=std_logic lab=S3}
C {devices/gnd.sym} 750 230 0 0 {name=l62 lab=0}
C {devices/code_shown.sym} 760 -620 0 0 {name=models only_toplevel=true
value="tcleval(.lib $::PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt)"}
C {devices/code_shown.sym} 760 -540 0 0 {name=control only_toplevel=true
value=".param vdd=1.8
.param vcm=\{vdd/2\}
.param itail=50n
.control
set num_threads=1
op
let id0_na = -i(vda0) * 1e9
print id0_na
let id1_na = -i(vda1) * 1e9
print id1_na
let id2_na = -i(vda2) * 1e9
print id2_na
let id3_na = -i(vda3) * 1e9
print id3_na

* offset of each tile: its GB is swept around its GA until both drain currents are equal
dc vgb0 -0.05 0.05 0.0001
let unbalance = i(vdb0) - i(vda0)
meas dc balance0_v find v-sweep when unbalance=0
let offset0_mv = -1000 * balance0_v
print offset0_mv
dc vgb1 -0.05 0.05 0.0001
let unbalance = i(vdb1) - i(vda1)
meas dc balance1_v find v-sweep when unbalance=0
let offset1_mv = -1000 * balance1_v
print offset1_mv
dc vgb2 -0.05 0.05 0.0001
let unbalance = i(vdb2) - i(vda2)
meas dc balance2_v find v-sweep when unbalance=0
let offset2_mv = -1000 * balance2_v
print offset2_mv
dc vgb3 -0.05 0.05 0.0001
let unbalance = i(vdb3) - i(vda3)
meas dc balance3_v find v-sweep when unbalance=0
let offset3_mv = -1000 * balance3_v
print offset3_mv
.endc"}
