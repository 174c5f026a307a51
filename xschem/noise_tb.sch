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
N 400 -590 400 -610 {lab=VDUT}
N 400 -530 400 -510 {lab=0}
N 100 -460 80 -460 {lab=RAMP1}
N 100 -440 80 -440 {lab=V51}
N 300 -420 320 -420 {lab=COMP1}
N 300 -380 320 -380 {lab=WRITE1}
N 100 -380 80 -380 {lab=VBP}
N 100 -360 80 -360 {lab=VBPC}
N 100 -340 80 -340 {lab=VBN}
N 200 -520 200 -540 {lab=VDUT}
N 200 -280 200 -260 {lab=0}
N -40 -280 -40 -300 {lab=RAMP1}
N -40 -220 -40 -200 {lab=0}
N 460 -330 460 -350 {lab=COMP1}
N 460 -270 460 -250 {lab=V51}
N 460 -190 460 -210 {lab=V51}
N 460 -130 460 -110 {lab=0}
N 100 -60 80 -60 {lab=RAMP2}
N 100 -40 80 -40 {lab=V52}
N 300 -20 320 -20 {lab=COMP2}
N 300 20 320 20 {lab=WRITE2}
N 100 20 80 20 {lab=VBP}
N 100 40 80 40 {lab=VBPC}
N 100 60 80 60 {lab=VBN}
N 200 -120 200 -140 {lab=VDUT}
N 200 120 200 140 {lab=0}
N -40 120 -40 100 {lab=RAMP2}
N -40 180 -40 200 {lab=0}
N 460 210 460 190 {lab=V52}
N 460 270 460 290 {lab=0}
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
C {devices/vsource.sym} 400 -560 0 0 {name=Vdut value=\{vdd\}}
C {devices/lab_pin.sym} 400 -610 0 0 {name=l33 sig_type=std_logic lab=VDUT}
C {devices/gnd.sym} 400 -510 0 0 {name=l34 lab=0}
T {open loop} 120 -600 0 0 0.3 0.3 {}
C {mcbs_comparator.sym} 200 -400 0 0 {name=x1}
C {devices/lab_pin.sym} 80 -460 0 0 {name=l35 sig_type=std_logic lab=RAMP1}
C {devices/lab_pin.sym} 80 -440 0 0 {name=l36 sig_type=std_logic lab=V51}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l37 sig_type=std_logic lab=COMP1}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l38 sig_type=std_logic lab=WRITE1}
C {devices/lab_pin.sym} 80 -380 0 0 {name=l39 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 80 -360 0 0 {name=l40 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 80 -340 0 0 {name=l41 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 200 -540 0 0 {name=l42 sig_type=std_logic lab=VDUT}
C {devices/gnd.sym} 200 -260 0 0 {name=l43 lab=0}
C {devices/vsource.sym} -40 -250 0 0 {name=Vramp1 value="dc \{vaz\} ac 1"}
C {devices/lab_pin.sym} -40 -300 0 0 {name=l44 sig_type=std_logic lab=RAMP1}
C {devices/gnd.sym} -40 -200 0 0 {name=l45 lab=0}
C {devices/ind.sym} 460 -300 0 0 {name=L1 m=1 value=1G}
C {devices/lab_pin.sym} 460 -350 0 0 {name=l46 sig_type=std_logic lab=COMP1}
C {devices/lab_pin.sym} 460 -250 0 0 {name=l47 sig_type=std_logic lab=V51}
C {devices/capa.sym} 460 -160 0 0 {name=C1 m=1 value=1}
C {devices/lab_pin.sym} 460 -210 0 0 {name=l48 sig_type=std_logic lab=V51}
C {devices/gnd.sym} 460 -110 0 0 {name=l49 lab=0}
T {autozero loop closed} 120 -200 0 0 0.3 0.3 {}
C {mcbs_comparator.sym} 200 0 0 0 {name=x2}
C {devices/lab_pin.sym} 80 -60 0 0 {name=l50 sig_type=std_logic lab=RAMP2}
C {devices/lab_pin.sym} 80 -40 0 0 {name=l51 sig_type=std_logic lab=V52}
C {devices/lab_pin.sym} 320 -20 0 1 {name=l52 sig_type=std_logic lab=COMP2}
C {devices/lab_pin.sym} 320 20 0 1 {name=l53 sig_type=std_logic lab=WRITE2}
C {devices/lab_pin.sym} 80 20 0 0 {name=l54 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 80 40 0 0 {name=l55 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 80 60 0 0 {name=l56 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 200 -140 0 0 {name=l57 sig_type=std_logic lab=VDUT}
C {devices/gnd.sym} 200 140 0 0 {name=l58 lab=0}
C {devices/vsource.sym} -40 150 0 0 {name=Vramp2 value="dc \{vaz\} ac 1"}
C {devices/lab_pin.sym} -40 100 0 0 {name=l59 sig_type=std_logic lab=RAMP2}
C {devices/gnd.sym} -40 200 0 0 {name=l60 lab=0}
C {devices/capa.sym} 460 240 0 0 {name=C2 m=1 value=\{chold\}}
C {devices/lab_pin.sym} 460 190 0 0 {name=l63 sig_type=std_logic lab=V52}
C {devices/gnd.sym} 460 290 0 0 {name=l64 lab=0}
C {devices/code_shown.sym} 900 -820 0 0 {name=control only_toplevel=true
value=".param vdd=1.8
* tile wiring on COMP: wp_array_2x2 net S of one tile, 4.36 fF, and wp_switch_n net A, 0.90 fF, as extracted
.param cwire=5.26f
.param vaz=\{vdd/2 - 0.18\}
* C_d + C_5 of the pixel, 2.5 pF and 0.75 pF
.param chold=3.25p
.control
set num_threads=1
* Points 0, 10, 20, 30, 40 and 50 of this sweep fall on the decades from 10 Hz to 1 MHz.
noise v(comp1) vramp1 dec 10 10 1meg
setplot noise1
let density_nv_10 = inoise_spectrum[0] * 1e9
let density_nv_100 = inoise_spectrum[10] * 1e9
let density_nv_1k = inoise_spectrum[20] * 1e9
let density_nv_10k = inoise_spectrum[30] * 1e9
let density_nv_100k = inoise_spectrum[40] * 1e9
let density_nv_flat = inoise_spectrum[50] * 1e9
print density_nv_10
print density_nv_100
print density_nv_1k
print density_nv_10k
print density_nv_100k
print density_nv_flat
* The flicker noise under 1 kHz is counted as drift between autozero and decision, so the frozen
* sample is integrated from 1 kHz. The second noise run writes its totals to noise4.
noise v(v52) vramp2 dec 20 1k 1G
setplot noise4
let az_noise_uv = onoise_total * 1e6
print az_noise_uv
.endc"}
N 640 -330 670 -330 {lab=COMP1}
N 600 -300 580 -300 {lab=0}
N 640 -270 670 -270 {lab=V51}
N 640 -300 660 -300 {lab=0}
N 770 -330 770 -350 {lab=COMP1}
N 770 -270 770 -250 {lab=0}
T {autozero switch (wp_switch_n sizes) and tile wiring on COMP1} 580 -410 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 670 -330 0 1 {name=lz1a sig_type=std_logic lab=COMP1}
C {devices/gnd.sym} 580 -300 0 0 {name=lz1b lab=0}
C {devices/lab_pin.sym} 670 -270 0 1 {name=lz1c sig_type=std_logic lab=V51}
C {devices/gnd.sym} 660 -300 0 0 {name=lz1d lab=0}
C {devices/capa.sym} 770 -300 0 0 {name=CW1 m=1 value=\{cwire\}}
C {devices/lab_pin.sym} 770 -350 0 0 {name=lz1e sig_type=std_logic lab=COMP1}
C {devices/gnd.sym} 770 -250 0 0 {name=lz1f lab=0}
N 640 70 670 70 {lab=COMP2}
N 600 100 580 100 {lab=VDD}
N 640 130 670 130 {lab=V52}
N 640 100 660 100 {lab=0}
N 770 70 770 50 {lab=COMP2}
N 770 130 770 150 {lab=0}
T {autozero switch (wp_switch_n sizes) and tile wiring on COMP2} 580 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 100 0 0 {name=MAZ2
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
C {devices/lab_pin.sym} 670 70 0 1 {name=lz2a sig_type=std_logic lab=COMP2}
C {devices/lab_pin.sym} 580 100 0 0 {name=lz2b sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 670 130 0 1 {name=lz2c sig_type=std_logic lab=V52}
C {devices/gnd.sym} 660 100 0 0 {name=lz2d lab=0}
C {devices/capa.sym} 770 100 0 0 {name=CW2 m=1 value=\{cwire\}}
C {devices/lab_pin.sym} 770 50 0 0 {name=lz2e sig_type=std_logic lab=COMP2}
C {devices/gnd.sym} 770 150 0 0 {name=lz2f lab=0}
