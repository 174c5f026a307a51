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
N -40 -130 -40 -150 {lab=BASE}
N -40 -70 -40 -50 {lab=0}
N -40 -280 -40 -300 {lab=RAMP}
N -40 -220 -40 -200 {lab=BASE}
N 460 -280 460 -300 {lab=V5}
N 460 -220 460 -200 {lab=0}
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
C {devices/vsource.sym} -40 -100 0 0 {name=Vlevel value=\{vaz\}}
C {devices/lab_pin.sym} -40 -150 0 0 {name=l44 sig_type=std_logic lab=BASE}
C {devices/gnd.sym} -40 -50 0 0 {name=l45 lab=0}
C {devices/vsource.sym} -40 -250 0 0 {name=Vstep value="dc 0 pwl(\{0\} \{0*lsb\} \{10n\} \{128*lsb\} \{20u\} \{128*lsb\} \{20u+10n\} \{-0.25*lsb\} \{1*slot\} \{-0.25*lsb\} \{1*slot+10n\} \{128*lsb\} \{1*slot+20u\} \{128*lsb\} \{1*slot+20u+10n\} \{-0.5*lsb\} \{2*slot\} \{-0.5*lsb\} \{2*slot+10n\} \{128*lsb\} \{2*slot+20u\} \{128*lsb\} \{2*slot+20u+10n\} \{-1*lsb\} \{3*slot\} \{-1*lsb\} \{3*slot+10n\} \{128*lsb\} \{3*slot+20u\} \{128*lsb\} \{3*slot+20u+10n\} \{-2*lsb\} \{4*slot\} \{-2*lsb\} \{4*slot+10n\} \{128*lsb\} \{4*slot+20u\} \{128*lsb\} \{4*slot+20u+10n\} \{0.25*lsb\} \{5*slot\} \{0.25*lsb\} \{5*slot+10n\} \{64*lsb\} \{5*slot+20u\} \{64*lsb\} \{5*slot+20u+10n\} \{1.75*lsb\} \{5*slot+40u\} \{1.75*lsb\} \{5*slot+40u+10n\} \{-0.25*lsb\} \{5*slot+1*slotf\} \{-0.25*lsb\} \{5*slot+1*slotf+10n\} \{64*lsb\} \{5*slot+1*slotf+20u\} \{64*lsb\} \{5*slot+1*slotf+20u+10n\} \{1.5*lsb\} \{5*slot+1*slotf+40u\} \{1.5*lsb\} \{5*slot+1*slotf+40u+10n\} \{-0.5*lsb\} \{5*slot+2*slotf\} \{-0.5*lsb\} \{5*slot+2*slotf+10n\} \{64*lsb\} \{5*slot+2*slotf+20u\} \{64*lsb\} \{5*slot+2*slotf+20u+10n\} \{1*lsb\} \{5*slot+2*slotf+40u\} \{1*lsb\} \{5*slot+2*slotf+40u+10n\} \{-1*lsb\} \{5*slot+3*slotf\} \{-1*lsb\} \{5*slot+3*slotf+10n\} \{64*lsb\} \{5*slot+3*slotf+20u\} \{64*lsb\} \{5*slot+3*slotf+20u+10n\} \{0*lsb\} \{5*slot+3*slotf+40u\} \{0*lsb\} \{5*slot+3*slotf+40u+10n\} \{-2*lsb\} \{5*slot+4*slotf\} \{-2*lsb\} \{5*slot+4*slotf+10n\} \{64*lsb\} \{5*slot+4*slotf+20u\} \{64*lsb\} \{5*slot+4*slotf+20u+10n\} \{2.25*lsb\} \{5*slot+4*slotf+40u\} \{2.25*lsb\} \{5*slot+4*slotf+40u+10n\} \{0.25*lsb\})"}
C {devices/lab_pin.sym} -40 -300 0 0 {name=l46 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l47 sig_type=std_logic lab=BASE}
C {devices/vsource.sym} 460 -250 0 0 {name=Vv5 value=\{vaz\}}
C {devices/lab_pin.sym} 460 -300 0 0 {name=l48 sig_type=std_logic lab=V5}
C {devices/gnd.sym} 460 -200 0 0 {name=l49 lab=0}
C {devices/code_shown.sym} 900 -820 0 0 {name=control only_toplevel=true
value=".param vdd=1.8
* tile wiring on COMP: wp_array_2x2 net S of one tile, 4.36 fF, and wp_switch_n net A, 0.90 fF, as extracted
.param cwire=5.26f
.param vaz=\{vdd/2 - 0.18\}
.param lsb=1.2m
.param tc=10u
.param slot=\{20u + 3*tc\}
.param slotf=\{40u + 3*tc\}
.csparam half=\{vdd/2\}
.csparam vaz=\{vaz\}
.csparam lsb=\{lsb\}
.csparam tc=\{tc\}
.csparam slot=\{slot\}
.csparam slotf=\{slotf\}
.control
set num_threads=1

* trip point
let fine_start = vaz - 20*lsb
let fine_stop = vaz + 20*lsb
let fine_step = lsb/50
dc vlevel $&fine_start $&fine_stop $&fine_step
meas dc vtrip find v(ramp) when v(write)=$&half cross=1
meas dc comp_trip find v(comp) when v(write)=$&half cross=1
let rest_at = vtrip + 128*lsb
set vtrip = $&vtrip
set comp_trip = $&comp_trip
set rest_at = $&rest_at

* resting COMP level
* The wide sweep takes whole LSB steps, because above the trip point most finer steps fall back to gmin stepping.
let wide_stop = vaz + 200*lsb
dc vlevel $&fine_start $&wide_stop $&lsb
meas dc comp_rest find v(comp) at=$rest_at
let trip_gap_v = comp_rest - $comp_trip
print trip_gap_v

* steps about the trip point
* The time that WRITE spends low in each window of 3 tc gives the decision time, and unlike a
* trig/targ measure it has a value when nothing decides.
alter vlevel dc = $vtrip
let stop = 5*slot + 5*slotf
tran 20n $&stop
let low = v(write) lt $&half
let step = 20e-6
let until = step + 3*tc
meas tran low_coarse_quarter integ low from=$&step to=$&until
let step = 1*slot+20e-6
let until = step + 3*tc
meas tran low_coarse_half integ low from=$&step to=$&until
let step = 2*slot+20e-6
let until = step + 3*tc
meas tran low_coarse_one integ low from=$&step to=$&until
let step = 3*slot+20e-6
let until = step + 3*tc
meas tran low_coarse_two integ low from=$&step to=$&until
let step = 4*slot+20e-6
let until = step + 3*tc
meas tran low_coarse_negative integ low from=$&step to=$&until
let step = 5*slot+40e-6
let until = step + 3*tc
meas tran low_fine_quarter integ low from=$&step to=$&until
let step = 5*slot+1*slotf+40e-6
let until = step + 3*tc
meas tran low_fine_half integ low from=$&step to=$&until
let step = 5*slot+2*slotf+40e-6
let until = step + 3*tc
meas tran low_fine_one integ low from=$&step to=$&until
let step = 5*slot+3*slotf+40e-6
let until = step + 3*tc
meas tran low_fine_two integ low from=$&step to=$&until
let step = 5*slot+4*slotf+40e-6
let until = step + 3*tc
meas tran low_fine_negative integ low from=$&step to=$&until

* decision times
let t_coarse_half_us = (3*tc - low_coarse_half) * 1e6
let t_coarse_one_us = (3*tc - low_coarse_one) * 1e6
let t_fine_half_us = (3*tc - low_fine_half) * 1e6
let t_fine_one_us = (3*tc - low_fine_one) * 1e6
print t_coarse_half_us
print t_coarse_one_us
print t_fine_half_us
print t_fine_one_us
let false_trips = (low_coarse_negative gt 0) + (low_fine_negative gt 0)
print false_trips

* overdrive that decides in tc
* Where even 0.25 LSB decides within tc, the first segment is extended below it. Where two
* overdrives decide within tc at the same time, the decision does not follow the overdrive (a step
* that kicks COMP through the trip), so the smaller one is taken and the false trips show the fault.
* Equal times beyond tc are left to the division, which fails the run.
compose ovs values 0.25 0.5 1 2
let coarse = vector(4)
let coarse[0] = 3*tc - low_coarse_quarter
let coarse[1] = 3*tc - low_coarse_half
let coarse[2] = 3*tc - low_coarse_one
let coarse[3] = 3*tc - low_coarse_two
let fine = vector(4)
let fine[0] = 3*tc - low_fine_quarter
let fine[1] = 3*tc - low_fine_half
let fine[2] = 3*tc - low_fine_one
let fine[3] = 3*tc - low_fine_two
let k = 2
if coarse[2] le tc
  let k = 1
end
if coarse[1] le tc
  let k = 0
end
let take_lower = 0
if coarse[k+1] eq coarse[k]
  if coarse[k] le tc
    let take_lower = 1
  end
end
if take_lower
  let ov_coarse_lsb = ovs[k]
else
  let ov_coarse_lsb = exp(ln(ovs[k]) + (tc - coarse[k]) * (ln(ovs[k+1]) - ln(ovs[k])) / (coarse[k+1] - coarse[k]))
end
let k = 2
if fine[2] le tc
  let k = 1
end
if fine[1] le tc
  let k = 0
end
let take_lower = 0
if fine[k+1] eq fine[k]
  if fine[k] le tc
    let take_lower = 1
  end
end
if take_lower
  let ov_fine_lsb = ovs[k]
else
  let ov_fine_lsb = exp(ln(ovs[k]) + (tc - fine[k]) * (ln(ovs[k+1]) - ln(ovs[k])) / (fine[k+1] - fine[k]))
end
let plane_spread_lsb = abs(ov_coarse_lsb - ov_fine_lsb)
print ov_coarse_lsb
print ov_fine_lsb
print plane_spread_lsb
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
