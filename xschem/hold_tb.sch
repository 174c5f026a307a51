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
T {pixel 0 autozeroed, then V5 held for one conversion while all four photocurrents flow} 120 -560 0 0 0.3 0.3 {}
C {mcbs_tile.sym} 300 -300 0 0 {name=xdut}
C {devices/lab_pin.sym} 180 -420 0 0 {name=t1 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 180 -400 0 0 {name=t2 sig_type=std_logic lab=OFF}
C {devices/lab_pin.sym} 180 -380 0 0 {name=t3 sig_type=std_logic lab=S0}
C {devices/lab_pin.sym} 180 -360 0 0 {name=t4 sig_type=std_logic lab=OFF}
C {devices/lab_pin.sym} 180 -340 0 0 {name=t5 sig_type=std_logic lab=OFF}
C {devices/lab_pin.sym} 180 -320 0 0 {name=t6 sig_type=std_logic lab=OFF}
C {devices/lab_pin.sym} 180 -300 0 0 {name=t7 sig_type=std_logic lab=AZ}
C {devices/lab_pin.sym} 180 -280 0 0 {name=t8 sig_type=std_logic lab=HIGH}
C {devices/lab_pin.sym} 180 -240 0 0 {name=t9 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 180 -220 0 0 {name=t10 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 180 -200 0 0 {name=t11 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 420 -420 0 1 {name=t12 sig_type=std_logic lab=HIGH}
C {devices/lab_pin.sym} 420 -380 0 1 {name=t13 sig_type=std_logic lab=PD0}
C {devices/lab_pin.sym} 420 -360 0 1 {name=t14 sig_type=std_logic lab=PD1}
C {devices/lab_pin.sym} 420 -340 0 1 {name=t15 sig_type=std_logic lab=PD2}
C {devices/lab_pin.sym} 420 -320 0 1 {name=t16 sig_type=std_logic lab=PD3}
C {devices/lab_pin.sym} 420 -280 0 1 {name=t17 sig_type=std_logic lab=COMP}
C {devices/lab_pin.sym} 300 -460 0 0 {name=t18 sig_type=std_logic lab=VDUT}
C {devices/gnd.sym} 300 -140 0 0 {name=t19 lab=0}
C {devices/vsource.sym} 600 -600 0 0 {name=Vdut value=\{vdd\}}
C {devices/lab_pin.sym} 600 -630 0 0 {name=l40 sig_type=std_logic lab=VDUT}
C {devices/gnd.sym} 600 -570 0 0 {name=l41 lab=0}
C {devices/vsource.sym} 600 -480 0 0 {name=Vramp value="pwl(0 \{vaz\} 65u \{vaz\} 65.01u \{vaz+step\})"}
C {devices/lab_pin.sym} 600 -510 0 0 {name=l42 sig_type=std_logic lab=RAMP}
C {devices/gnd.sym} 600 -450 0 0 {name=l43 lab=0}
C {devices/vsource.sym} 750 -480 0 0 {name=Vaz value="pwl(0 \{vdd\} 60u \{vdd\} 60.01u 0)"}
C {devices/lab_pin.sym} 750 -510 0 0 {name=l44 sig_type=std_logic lab=AZ}
C {devices/gnd.sym} 750 -450 0 0 {name=l45 lab=0}
C {devices/vsource.sym} 900 -480 0 0 {name=Vs0 value="pwl(0 \{vdd\} 62u \{vdd\} 62.01u 0)"}
C {devices/lab_pin.sym} 900 -510 0 0 {name=l46 sig_type=std_logic lab=S0}
C {devices/gnd.sym} 900 -450 0 0 {name=l47 lab=0}
C {devices/vsource.sym} 1050 -480 0 0 {name=Vhigh value=\{vdd\}}
C {devices/lab_pin.sym} 1050 -510 0 0 {name=l48 sig_type=std_logic lab=HIGH}
C {devices/gnd.sym} 1050 -450 0 0 {name=l49 lab=0}
C {devices/vsource.sym} 1200 -480 0 0 {name=Voff value=0}
C {devices/lab_pin.sym} 1200 -510 0 0 {name=l50 sig_type=std_logic lab=OFF}
C {devices/gnd.sym} 1200 -450 0 0 {name=l51 lab=0}
T {photocurrents} 560 -180 0 0 0.3 0.3 {}
C {devices/isource.sym} 600 -100 0 0 {name=Iph0 value=\{iph\}}
C {devices/lab_pin.sym} 600 -130 0 0 {name=l52 sig_type=std_logic lab=PD0}
C {devices/gnd.sym} 600 -70 0 0 {name=l53 lab=0}
C {devices/isource.sym} 750 -100 0 0 {name=Iph1 value=\{iph\}}
C {devices/lab_pin.sym} 750 -130 0 0 {name=l54 sig_type=std_logic lab=PD1}
C {devices/gnd.sym} 750 -70 0 0 {name=l55 lab=0}
C {devices/isource.sym} 900 -100 0 0 {name=Iph2 value=\{iph\}}
C {devices/lab_pin.sym} 900 -130 0 0 {name=l56 sig_type=std_logic lab=PD2}
C {devices/gnd.sym} 900 -70 0 0 {name=l57 lab=0}
C {devices/isource.sym} 1050 -100 0 0 {name=Iph3 value=\{iph\}}
C {devices/lab_pin.sym} 1050 -130 0 0 {name=l58 sig_type=std_logic lab=PD3}
C {devices/gnd.sym} 1050 -70 0 0 {name=l59 lab=0}
C {devices/code_shown.sym} 900 -820 0 0 {name=control only_toplevel=true
value=".param vdd=1.8
.param vaz=\{vdd/2 - 0.18\}
.param lsb=1.2m
.param iph=1n
.param step=20m
.param tc=10u
.csparam lsb=\{lsb\}
.csparam tc=\{tc\}
* The junction leakage on V5 is a few hundred fA, which ngspice's default gmin of 1e-12 would swamp.
.option gmin=1e-15
* pixel 0 starts at the autozero level; the other three start at their clamps
.ic v(xdut.x1.v5)=\{vaz\} v(pd0)=\{vaz\}
.control
set num_threads=1
let conversion = 255 * tc
let start = 70e-6
let stop = start + conversion

* COMP high, as before a decision
tran 1u $&stop
meas tran v5_start find v(xdut.x1.v5) at=$&start
meas tran v5_stop find v(xdut.x1.v5) at=$&stop
let droop_high_lsb = (v5_start - v5_stop) / lsb
print droop_high_lsb

* COMP low, as after it
alterparam step = -20m
reset
tran 1u $&const.stop
meas tran v5_start find v(xdut.x1.v5) at=$&const.start
meas tran v5_stop find v(xdut.x1.v5) at=$&const.stop
let droop_low_lsb = (v5_start - v5_stop) / $&const.lsb
print droop_low_lsb

let droop_lsb = droop_low_lsb
if abs(tran1.droop_high_lsb) gt abs(droop_low_lsb)
  let droop_lsb = tran1.droop_high_lsb
end
print droop_lsb
.endc"}
