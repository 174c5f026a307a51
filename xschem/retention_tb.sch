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
T {pixel 0 of each tile autozeroed, a one written into xa and a zero into xb, then both held while BITX toggles and RWL reads} 120 -560 0 0 0.3 0.3 {}
C {mcbs_tile.sym} 300 -300 0 0 {name=xa}
C {devices/lab_pin.sym} 180 -420 0 0 {name=l101 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l102 sig_type=std_logic lab=BITXA}
C {devices/lab_pin.sym} 180 -380 0 0 {name=l103 sig_type=std_logic lab=S0}
C {devices/lab_pin.sym} 180 -360 0 0 {name=l104 sig_type=std_logic lab=OFF}
C {devices/lab_pin.sym} 180 -340 0 0 {name=l105 sig_type=std_logic lab=OFF}
C {devices/lab_pin.sym} 180 -320 0 0 {name=l106 sig_type=std_logic lab=OFF}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l107 sig_type=std_logic lab=AZ}
C {devices/lab_pin.sym} 180 -280 0 0 {name=l108 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 180 -240 0 0 {name=l109 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 180 -220 0 0 {name=l110 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l111 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l112 sig_type=std_logic lab=BLA}
C {devices/lab_pin.sym} 420 -380 0 1 {name=l113 sig_type=std_logic lab=PDA0}
C {devices/lab_pin.sym} 420 -360 0 1 {name=l114 sig_type=std_logic lab=PDA1}
C {devices/lab_pin.sym} 420 -340 0 1 {name=l115 sig_type=std_logic lab=PDA2}
C {devices/lab_pin.sym} 420 -320 0 1 {name=l116 sig_type=std_logic lab=PDA3}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l117 sig_type=std_logic lab=COMPA}
C {devices/lab_pin.sym} 300 -460 0 0 {name=l118 sig_type=std_logic lab=VDUT}
C {devices/gnd.sym} 300 -140 0 0 {name=l119 lab=0}
C {mcbs_tile.sym} 300 200 0 0 {name=xb}
C {devices/lab_pin.sym} 180 80 0 0 {name=l120 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 180 100 0 0 {name=l121 sig_type=std_logic lab=BITXB}
C {devices/lab_pin.sym} 180 120 0 0 {name=l122 sig_type=std_logic lab=S0}
C {devices/lab_pin.sym} 180 140 0 0 {name=l123 sig_type=std_logic lab=OFF}
C {devices/lab_pin.sym} 180 160 0 0 {name=l124 sig_type=std_logic lab=OFF}
C {devices/lab_pin.sym} 180 180 0 0 {name=l125 sig_type=std_logic lab=OFF}
C {devices/lab_pin.sym} 180 200 0 0 {name=l126 sig_type=std_logic lab=AZ}
C {devices/lab_pin.sym} 180 220 0 0 {name=l127 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 180 260 0 0 {name=l128 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 180 280 0 0 {name=l129 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 180 300 0 0 {name=l130 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 420 80 0 1 {name=l131 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 420 120 0 1 {name=l132 sig_type=std_logic lab=PDB0}
C {devices/lab_pin.sym} 420 140 0 1 {name=l133 sig_type=std_logic lab=PDB1}
C {devices/lab_pin.sym} 420 160 0 1 {name=l134 sig_type=std_logic lab=PDB2}
C {devices/lab_pin.sym} 420 180 0 1 {name=l135 sig_type=std_logic lab=PDB3}
C {devices/lab_pin.sym} 420 220 0 1 {name=l136 sig_type=std_logic lab=COMPB}
C {devices/lab_pin.sym} 300 40 0 0 {name=l137 sig_type=std_logic lab=VDUT}
C {devices/gnd.sym} 300 360 0 0 {name=l138 lab=0}
C {devices/vsource.sym} 600 -600 0 0 {name=Vdut value=\{vdd\}}
C {devices/lab_pin.sym} 600 -630 0 0 {name=l139 sig_type=std_logic lab=VDUT}
C {devices/gnd.sym} 600 -570 0 0 {name=l140 lab=0}
C {devices/vsource.sym} 600 -480 0 0 {name=Vramp value="pwl(0 \{vaz\} 65u \{vaz\} 65.01u \{vaz+step\} \{start\} \{vaz+step\} \{start+10n\} \{vaz-step\} \{start+tc\} \{vaz-step\} \{start+tc+10n\} \{vaz-128*lsb\})"}
C {devices/lab_pin.sym} 600 -510 0 0 {name=l141 sig_type=std_logic lab=RAMP}
C {devices/gnd.sym} 600 -450 0 0 {name=l142 lab=0}
C {devices/vsource.sym} 750 -480 0 0 {name=Vaz value="pwl(0 \{vdd\} 60u \{vdd\} 60.01u 0)"}
C {devices/lab_pin.sym} 750 -510 0 0 {name=l143 sig_type=std_logic lab=AZ}
C {devices/gnd.sym} 750 -450 0 0 {name=l144 lab=0}
C {devices/vsource.sym} 900 -480 0 0 {name=Vs0 value="pwl(0 \{vdd\} 62u \{vdd\} 62.01u 0)"}
C {devices/lab_pin.sym} 900 -510 0 0 {name=l145 sig_type=std_logic lab=S0}
C {devices/gnd.sym} 900 -450 0 0 {name=l146 lab=0}
C {devices/vsource.sym} 1050 -480 0 0 {name=Vbitxa value="pulse(\{vdd\} 0 \{start+tc\} 10n 10n \{tc-10n\} \{2*tc\})"}
C {devices/lab_pin.sym} 1050 -510 0 0 {name=l147 sig_type=std_logic lab=BITXA}
C {devices/gnd.sym} 1050 -450 0 0 {name=l148 lab=0}
C {devices/vsource.sym} 1200 -480 0 0 {name=Vbitxb value="pulse(0 \{vdd\} \{start+tc\} 10n 10n \{tc-10n\} \{2*tc\})"}
C {devices/lab_pin.sym} 1200 -510 0 0 {name=l149 sig_type=std_logic lab=BITXB}
C {devices/gnd.sym} 1200 -450 0 0 {name=l150 lab=0}
C {devices/vsource.sym} 1350 -480 0 0 {name=Vrwl value="pulse(\{vdd\} 0 \{start+interval\} 10n 10n 2u \{interval\})"}
C {devices/lab_pin.sym} 1350 -510 0 0 {name=l151 sig_type=std_logic lab=RWL}
C {devices/gnd.sym} 1350 -450 0 0 {name=l152 lab=0}
C {devices/vsource.sym} 1500 -480 0 0 {name=Voff value=0}
C {devices/lab_pin.sym} 1500 -510 0 0 {name=l153 sig_type=std_logic lab=OFF}
C {devices/gnd.sym} 1500 -450 0 0 {name=l154 lab=0}
T {bitline pull-ups} 560 -380 0 0 0.3 0.3 {}
C {devices/res.sym} 600 -300 0 0 {name=Rbla value=100k m=1}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l156 sig_type=std_logic lab=BLA}
C {devices/res.sym} 750 -300 0 0 {name=Rblb value=100k m=1}
C {devices/lab_pin.sym} 750 -330 0 0 {name=l157 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 750 -270 0 0 {name=l158 sig_type=std_logic lab=BLB}
T {photocurrents} 560 -180 0 0 0.3 0.3 {}
C {devices/isource.sym} 600 -100 0 0 {name=Ipha0 value=\{iph\}}
C {devices/lab_pin.sym} 600 -130 0 0 {name=l159 sig_type=std_logic lab=PDA0}
C {devices/gnd.sym} 600 -70 0 0 {name=l160 lab=0}
C {devices/isource.sym} 750 -100 0 0 {name=Ipha1 value=\{iph\}}
C {devices/lab_pin.sym} 750 -130 0 0 {name=l161 sig_type=std_logic lab=PDA1}
C {devices/gnd.sym} 750 -70 0 0 {name=l162 lab=0}
C {devices/isource.sym} 900 -100 0 0 {name=Ipha2 value=\{iph\}}
C {devices/lab_pin.sym} 900 -130 0 0 {name=l163 sig_type=std_logic lab=PDA2}
C {devices/gnd.sym} 900 -70 0 0 {name=l164 lab=0}
C {devices/isource.sym} 1050 -100 0 0 {name=Ipha3 value=\{iph\}}
C {devices/lab_pin.sym} 1050 -130 0 0 {name=l165 sig_type=std_logic lab=PDA3}
C {devices/gnd.sym} 1050 -70 0 0 {name=l166 lab=0}
C {devices/isource.sym} 600 100 0 0 {name=Iphb0 value=\{iph\}}
C {devices/lab_pin.sym} 600 70 0 0 {name=l167 sig_type=std_logic lab=PDB0}
C {devices/gnd.sym} 600 130 0 0 {name=l168 lab=0}
C {devices/isource.sym} 750 100 0 0 {name=Iphb1 value=\{iph\}}
C {devices/lab_pin.sym} 750 70 0 0 {name=l169 sig_type=std_logic lab=PDB1}
C {devices/gnd.sym} 750 130 0 0 {name=l170 lab=0}
C {devices/isource.sym} 900 100 0 0 {name=Iphb2 value=\{iph\}}
C {devices/lab_pin.sym} 900 70 0 0 {name=l171 sig_type=std_logic lab=PDB2}
C {devices/gnd.sym} 900 130 0 0 {name=l172 lab=0}
C {devices/isource.sym} 1050 100 0 0 {name=Iphb3 value=\{iph\}}
C {devices/lab_pin.sym} 1050 70 0 0 {name=l173 sig_type=std_logic lab=PDB3}
C {devices/gnd.sym} 1050 130 0 0 {name=l174 lab=0}
C {devices/code_shown.sym} 900 -820 0 0 {name=control only_toplevel=true
value=".param vdd=1.8
.param vaz=\{vdd/2 - 0.18\}
.param lsb=1.2m
.param iph=1n
* RAMP steps 20 mV below V_az to start the hold, then on down to V_az - 128 LSB one T_c later, as in
* a conversion. Held at 20 mV, it met V5's droop within 4 ms at ff and 85 C, and WRITE rose again.
.param step=20m
.param tc=10u
.param start=105u
.param interval=250u
.param reads=40
.csparam tc=\{tc\}
.csparam start=\{start\}
.csparam interval=\{interval\}
.csparam reads=\{reads\}
* Gear integration, as in the static bench, because the trapezoidal rule lets ST overshoot while M1 charges it.
* reltol at 1e-4, because with the default one step spans WRITE's 0.15 us fall and leaves a stored zero
* near -0.26 V, where steps of 10 ns give -0.05 V.
.option gmin=1e-15 method=gear reltol=1e-4
* pixel 0 of each tile starts at the autozero level; the other pixels start at their clamps
.ic v(xa.x1.v5)=\{vaz\} v(pda0)=\{vaz\} v(xb.x1.v5)=\{vaz\} v(pdb0)=\{vaz\}
.control
set num_threads=1
let stop = start + reads * interval + 5e-6
tran 1u $&stop

* stored levels, before BITX first toggles and after 256 intervals
meas tran supply find v(vdd) at=$&start
let half = supply / 2
let settled = start + tc - 1e-6
let late = start + 2.56e-3
meas tran stored_one_v find v(xa.x1.st) at=$&settled
meas tran stored_zero_v find v(xb.x1.st) at=$&settled
meas tran st_one_end_v find v(xa.x1.st) at=$&late
meas tran st_zero_end_v find v(xb.x1.st) at=$&late

* Each tile holds up to the read before its first wrong one. A tile that reads right every time holds
* for the whole run, 10 ms with 40 reads.
let whole = reads * interval * 1e3
let hold_one_ms = whole
let hold_zero_ms = whole
let one_right = 1
let zero_right = 1
let k = 1
while k le reads
  let sample = start + k * interval + 1.5e-6
  meas tran read_one find v(bla) at=$&sample
  meas tran read_zero find v(blb) at=$&sample
  if one_right & (read_one gt half)
    let hold_one_ms = (k - 1) * interval * 1e3
    let one_right = 0
  end
  if zero_right & (read_zero lt half)
    let hold_zero_ms = (k - 1) * interval * 1e3
    let zero_right = 0
  end
  let k = k + 1
end

let hold_ms = hold_one_ms
if hold_zero_ms lt hold_ms
  let hold_ms = hold_zero_ms
end
print hold_one_ms
print hold_zero_ms
print hold_ms
.endc"}
