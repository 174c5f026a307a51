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
T {autozero through pixel 0, AZ and S0 released, then RAMP swept down through the trip; then the autozero from a saturated pixel} 120 -560 0 0 0.3 0.3 {}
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
C {devices/vsource.sym} 600 -480 0 0 {name=Vramp value="pwl(0 \{vaz\} 305u \{vaz\} 305.01u \{vaz+top\} 325u \{vaz+top\} \{325u+sweep\} \{vaz+bottom\})"}
C {devices/lab_pin.sym} 600 -510 0 0 {name=l42 sig_type=std_logic lab=RAMP}
C {devices/gnd.sym} 600 -450 0 0 {name=l43 lab=0}
C {devices/vsource.sym} 750 -480 0 0 {name=Vaz value="pwl(0 \{vdd\} 300u \{vdd\} 300.01u 0)"}
C {devices/lab_pin.sym} 750 -510 0 0 {name=l44 sig_type=std_logic lab=AZ}
C {devices/gnd.sym} 750 -450 0 0 {name=l45 lab=0}
C {devices/vsource.sym} 900 -480 0 0 {name=Vs0 value="pwl(0 \{vdd\} 302u \{vdd\} 302.01u 0)"}
C {devices/lab_pin.sym} 900 -510 0 0 {name=l46 sig_type=std_logic lab=S0}
C {devices/gnd.sym} 900 -450 0 0 {name=l47 lab=0}
C {devices/vsource.sym} 1050 -480 0 0 {name=Vhigh value=\{vdd\}}
C {devices/lab_pin.sym} 1050 -510 0 0 {name=l48 sig_type=std_logic lab=HIGH}
C {devices/gnd.sym} 1050 -450 0 0 {name=l49 lab=0}
C {devices/vsource.sym} 1200 -480 0 0 {name=Voff value=0}
C {devices/lab_pin.sym} 1200 -510 0 0 {name=l50 sig_type=std_logic lab=OFF}
C {devices/gnd.sym} 1200 -450 0 0 {name=l51 lab=0}
C {devices/code_shown.sym} 900 -820 0 0 {name=control only_toplevel=true
value=".param vdd=1.8
.param vaz=\{vdd/2 - 0.18\}
.param top=40m
.param bottom=-160m
.param sweep=200u
* saturated pixel's clamp level, and the LSB that the settling is counted in
.param vsat=0.05
.param vstart=\{vaz\}
.param lsb=1.2m
.csparam vaz=\{vaz\}
.csparam half=\{vdd/2\}
.csparam lsb=\{lsb\}
.csparam vsat=\{vsat\}
* The hold node and the pixel start at the autozero level for the sweeps, and at a saturated pixel's
* clamp for the last run. The .ic also defines their operating point, which with gmin at 1e-15 is
* otherwise undefined.
.ic v(xdut.x1.v5)=\{vstart\} v(pd0)=\{vstart\}
.option gmin=1e-15
.control
set num_threads=1

* coarse sweep, 1 mV/us
tran 0.2u 525u
meas tran coarse find v(ramp) when v(xdut.x1.write)=$&half fall=1 td=326u
meas tran v5_az find v(xdut.x1.v5) at=299u
meas tran v5_held find v(xdut.x1.v5) at=304u
let coarse_mv = (coarse - vaz) * 1e3
let stored_mv = (v5_az - vaz) * 1e3
let injection_mv = (v5_held - v5_az) * 1e3
print coarse_mv
print stored_mv
print injection_mv

* fine sweep from 8 mV above to 2 mV below the coarse trip at 20 uV/us
* The coarse sweep decides about 3 mV late, so the trip lies near the top of the fine one.
let fine_top = coarse - vaz + 8m
let fine_bottom = coarse - vaz - 2m
alterparam top = $&fine_top
alterparam bottom = $&fine_bottom
alterparam sweep = 500u
reset
tran 0.2u 825u
meas tran trip find v(ramp) when v(xdut.x1.write)=$&half fall=1 td=326u
let residual_mv = (trip - $&const.vaz) * 1e3
print residual_mv

* The same autozero from a saturated pixel must end where the sweeps' autozero ended, so that the
* residual holds from that start as well. Without the autozero switch the pixel is never reset from
* there, and the sweeps from the autozero level still give a figure.
alterparam vstart = $&const.vsat
reset
tran 0.2u 300u
meas tran v5_saturated find v(xdut.x1.v5) at=299u
let settle_lsb = (v5_saturated - tran1.v5_az) / $&const.lsb
print settle_lsb
.endc"}
