v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -680 -410 -650 -410 {lab=VBP}
N -720 -440 -740 -440 {lab=VBP}
N -680 -470 -650 -470 {lab=VDD}
N -680 -440 -660 -440 {lab=VDD}
N -680 -370 -680 -390 {lab=VBP}
N -680 -310 -680 -290 {lab=0}
N -480 -410 -450 -410 {lab=NC1}
N -520 -440 -540 -440 {lab=VBPC}
N -480 -470 -450 -470 {lab=VDD}
N -480 -440 -460 -440 {lab=VDD}
N -480 -290 -450 -290 {lab=NC2}
N -520 -320 -540 -320 {lab=VBPC}
N -480 -350 -450 -350 {lab=NC1}
N -480 -320 -460 -320 {lab=VDD}
N -480 -170 -450 -170 {lab=NC3}
N -520 -200 -540 -200 {lab=VBPC}
N -480 -230 -450 -230 {lab=NC2}
N -480 -200 -460 -200 {lab=VDD}
N -480 -50 -450 -50 {lab=VBPC}
N -520 -80 -540 -80 {lab=VBPC}
N -480 -110 -450 -110 {lab=NC3}
N -480 -80 -460 -80 {lab=VDD}
N -480 50 -480 30 {lab=VBPC}
N -480 110 -480 130 {lab=0}
N -300 -470 -300 -490 {lab=VDD}
N -300 -410 -300 -390 {lab=VBN}
N -280 -350 -250 -350 {lab=VBN}
N -320 -320 -340 -320 {lab=VBN}
N -280 -290 -250 -290 {lab=0}
N -280 -320 -260 -320 {lab=0}
N -900 -630 -900 -650 {lab=VDD}
N -900 -570 -900 -550 {lab=0}
N 200 -730 200 -750 {lab=VDUT}
N 200 -670 200 -650 {lab=0}
N 100 -460 80 -460 {lab=RAMP}
N 100 -440 80 -440 {lab=V5}
N 300 -420 320 -420 {lab=COMP}
N 300 -380 320 -380 {lab=WRITE}
N 100 -380 80 -380 {lab=VBP}
N 100 -360 80 -360 {lab=VBPC}
N 100 -340 80 -340 {lab=VBN}
N 200 -520 200 -540 {lab=VDUT}
N 200 -280 200 -260 {lab=0}
N -40 -280 -40 -300 {lab=RAMP}
N -40 -220 -40 -200 {lab=0}
N 460 -330 460 -350 {lab=COMP}
N 460 -270 460 -250 {lab=V5}
N 460 -190 460 -210 {lab=V5}
N 460 -130 460 -110 {lab=0}
N 120 -30 120 -50 {lab=VREP}
N 120 30 120 50 {lab=0}
N 320 -30 350 -30 {lab=TAILD}
N 280 -60 260 -60 {lab=VBP}
N 320 -90 350 -90 {lab=VREP}
N 320 -60 340 -60 {lab=VREP}
N 320 30 320 10 {lab=TAILD}
N 320 90 320 110 {lab=TAILS}
N 320 170 320 150 {lab=TAILS}
N 320 230 320 250 {lab=0}
T {bias references} -760 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 -440 0 0 {name=MRP
L=2
W=1
nf=1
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
C {devices/lab_pin.sym} -650 -410 0 1 {name=l1 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -740 -440 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -650 -470 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -660 -440 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/isource.sym} -680 -340 0 0 {name=Ibp value=40n}
C {devices/lab_pin.sym} -680 -390 0 0 {name=l5 sig_type=std_logic lab=VBP}
C {devices/gnd.sym} -680 -290 0 0 {name=l6 lab=0}
C {sky130_fd_pr/pfet_01v8.sym} -500 -440 0 0 {name=MRC1
L=8
W=0.42
nf=1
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
C {devices/lab_pin.sym} -450 -410 0 1 {name=l7 sig_type=std_logic lab=NC1}
C {devices/lab_pin.sym} -540 -440 0 0 {name=l8 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} -450 -470 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -460 -440 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -500 -320 0 0 {name=MRC2
L=8
W=0.42
nf=1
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
C {devices/lab_pin.sym} -450 -290 0 1 {name=l11 sig_type=std_logic lab=NC2}
C {devices/lab_pin.sym} -540 -320 0 0 {name=l12 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} -450 -350 0 1 {name=l13 sig_type=std_logic lab=NC1}
C {devices/lab_pin.sym} -460 -320 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -500 -200 0 0 {name=MRC3
L=8
W=0.42
nf=1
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
C {devices/lab_pin.sym} -450 -170 0 1 {name=l15 sig_type=std_logic lab=NC3}
C {devices/lab_pin.sym} -540 -200 0 0 {name=l16 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} -450 -230 0 1 {name=l17 sig_type=std_logic lab=NC2}
C {devices/lab_pin.sym} -460 -200 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -500 -80 0 0 {name=MRC4
L=8
W=0.42
nf=1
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
C {devices/lab_pin.sym} -450 -50 0 1 {name=l19 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} -540 -80 0 0 {name=l20 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} -450 -110 0 1 {name=l21 sig_type=std_logic lab=NC3}
C {devices/lab_pin.sym} -460 -80 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/isource.sym} -480 80 0 0 {name=Ibpc value=40n}
C {devices/lab_pin.sym} -480 30 0 0 {name=l23 sig_type=std_logic lab=VBPC}
C {devices/gnd.sym} -480 130 0 0 {name=l24 lab=0}
C {devices/isource.sym} -300 -440 0 0 {name=Ibn value=1n}
C {devices/lab_pin.sym} -300 -490 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -300 -390 0 0 {name=l26 sig_type=std_logic lab=VBN}
C {sky130_fd_pr/nfet_01v8.sym} -300 -320 0 0 {name=MRN
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -250 -350 0 1 {name=l27 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -340 -320 0 0 {name=l28 sig_type=std_logic lab=VBN}
C {devices/gnd.sym} -250 -290 0 0 {name=l29 lab=0}
C {devices/gnd.sym} -260 -320 0 0 {name=l30 lab=0}
C {devices/vsource.sym} -900 -600 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} -900 -650 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} -900 -550 0 0 {name=l32 lab=0}
C {devices/code_shown.sym} 900 -900 0 0 {name=models only_toplevel=true
value="tcleval(.lib $::PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt)"}
C {devices/vsource.sym} 200 -700 0 0 {name=Vdut value=\{vdd\}}
C {devices/lab_pin.sym} 200 -750 0 0 {name=l33 sig_type=std_logic lab=VDUT}
C {devices/gnd.sym} 200 -650 0 0 {name=l34 lab=0}
C {mcbs_comparator.sym} 200 -400 0 0 {name=x1}
C {devices/lab_pin.sym} 80 -460 0 0 {name=l35 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 80 -440 0 0 {name=l36 sig_type=std_logic lab=V5}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l37 sig_type=std_logic lab=COMP}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l38 sig_type=std_logic lab=WRITE}
C {devices/lab_pin.sym} 80 -380 0 0 {name=l39 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 80 -360 0 0 {name=l40 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 80 -340 0 0 {name=l41 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 200 -540 0 0 {name=l42 sig_type=std_logic lab=VDUT}
C {devices/gnd.sym} 200 -260 0 0 {name=l43 lab=0}
C {devices/vsource.sym} -40 -250 0 0 {name=Vramp value="dc \{vaz\} ac 1"}
C {devices/lab_pin.sym} -40 -300 0 0 {name=l44 sig_type=std_logic lab=RAMP}
C {devices/gnd.sym} -40 -200 0 0 {name=l45 lab=0}
C {devices/ind.sym} 460 -300 0 0 {name=L1 m=1 value=1G}
C {devices/lab_pin.sym} 460 -350 0 0 {name=l46 sig_type=std_logic lab=COMP}
C {devices/lab_pin.sym} 460 -250 0 0 {name=l47 sig_type=std_logic lab=V5}
C {devices/capa.sym} 460 -160 0 0 {name=C1 m=1 value=1}
C {devices/lab_pin.sym} 460 -210 0 0 {name=l48 sig_type=std_logic lab=V5}
C {devices/gnd.sym} 460 -110 0 0 {name=l49 lab=0}
T {tail replica, drain held at v(x1.S)} 200 -140 0 0 0.3 0.3 {}
C {devices/vsource.sym} 120 0 0 0 {name=Vrep value=\{vdd\}}
C {devices/lab_pin.sym} 120 -50 0 0 {name=l50 sig_type=std_logic lab=VREP}
C {devices/gnd.sym} 120 50 0 0 {name=l51 lab=0}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MTR
L=2.35
W=1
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
C {devices/lab_pin.sym} 350 -30 0 1 {name=l52 sig_type=std_logic lab=TAILD}
C {devices/lab_pin.sym} 260 -60 0 0 {name=l53 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 350 -90 0 1 {name=l54 sig_type=std_logic lab=VREP}
C {devices/lab_pin.sym} 340 -60 0 1 {name=l55 sig_type=std_logic lab=VREP}
C {devices/vsource.sym} 320 60 0 0 {name=Vtail value=0}
C {devices/lab_pin.sym} 320 10 0 0 {name=l56 sig_type=std_logic lab=TAILD}
C {devices/lab_pin.sym} 320 110 0 0 {name=l57 sig_type=std_logic lab=TAILS}
C {devices/bsource.sym} 320 200 0 0 {name=B1 VAR=V FUNC=v(x1.S) m=1}
C {devices/lab_pin.sym} 320 150 0 0 {name=l58 sig_type=std_logic lab=TAILS}
C {devices/gnd.sym} 320 250 0 0 {name=l59 lab=0}
C {devices/code_shown.sym} 900 -820 0 0 {name=control only_toplevel=true
value=".param vdd=1.8
* tile wiring on COMP: wp_array_2x2 net S of one tile, 4.36 fF, and wp_switch_n net A, 0.90 fF, as extracted
.param cwire=5.26f
.param vaz=\{vdd/2 - 0.18\}
.control
set num_threads=1
op
let tail_na = i(vtail) * 1e9
let supply_na = -i(vdut) * 1e9
let comp_v = v(comp)
print tail_na
print supply_na
print comp_v
* The product of the low-frequency gain and the -3 dB frequency is the GBW. The unity-gain
* frequency is printed beside it, but it does not follow the tail current. The tail node S follows
* RAMP by about half at every frequency: through the pair's transconductances at low frequency, and
* above about 1 MHz through MR's gate-to-well capacitance (its well is on S). Up there the divider, not
* the tail current, sets the pair's transconductance, so a starved tail lowers the gain and the GBW
* but hardly moves the unity frequency. The follow of S is printed at four frequencies.
ac dec 40 1 1G
meas ac gain_db find vdb(comp) at=10
let corner_db = gain_db - 3
meas ac pole_hz when vdb(comp)=corner_db fall=1
meas ac unity_hz when vm(comp)=1 fall=1
let gbw_mhz = 10^(gain_db/20) * pole_hz / 1e6
let unity_mhz = unity_hz / 1e6
print gbw_mhz
print unity_mhz
meas ac s_follow_1k find vm(x1.S) at=1e3
meas ac s_follow_100k find vm(x1.S) at=1e5
meas ac s_follow_1meg find vm(x1.S) at=1e6
meas ac s_follow_10meg find vm(x1.S) at=1e7
.endc"}
N 640 -330 670 -330 {lab=COMP}
N 600 -300 580 -300 {lab=0}
N 640 -270 670 -270 {lab=V5}
N 640 -300 660 -300 {lab=0}
N 770 -330 770 -350 {lab=COMP}
N 770 -270 770 -250 {lab=0}
T {autozero switch (wp_switch_n sizes) and tile wiring on COMP} 580 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -300 0 0 {name=MAZ1
L=0.15
W=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 670 -330 0 1 {name=lz1a sig_type=std_logic lab=COMP}
C {devices/gnd.sym} 580 -300 0 0 {name=lz1b lab=0}
C {devices/lab_pin.sym} 670 -270 0 1 {name=lz1c sig_type=std_logic lab=V5}
C {devices/gnd.sym} 660 -300 0 0 {name=lz1d lab=0}
C {devices/capa.sym} 770 -300 0 0 {name=CW1 m=1 value=\{cwire\}}
C {devices/lab_pin.sym} 770 -350 0 0 {name=lz1e sig_type=std_logic lab=COMP}
C {devices/gnd.sym} 770 -250 0 0 {name=lz1f lab=0}
