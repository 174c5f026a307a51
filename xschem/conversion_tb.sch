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

T {sixteen tiles in four rows of four; row r reads on RWLr, column c on BLc} 200 -1000 0 0 0.3 0.3 {}
C {conversion_site.sym} 400 -700 0 0 {name=xs0 iph=\{i0\} force=\{f0\} vforce=\{v0\}}
C {devices/lab_pin.sym} 280 -820 0 0 {name=l101 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l102 sig_type=std_logic lab=BITX}
C {devices/lab_pin.sym} 280 -780 0 0 {name=l103 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 280 -760 0 0 {name=l104 sig_type=std_logic lab=AZ}
C {devices/lab_pin.sym} 280 -740 0 0 {name=l105 sig_type=std_logic lab=RWL0}
C {devices/lab_pin.sym} 280 -720 0 0 {name=l106 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l107 sig_type=std_logic lab=FORCE}
C {devices/lab_pin.sym} 280 -660 0 0 {name=l108 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 280 -640 0 0 {name=l109 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 280 -620 0 0 {name=l110 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 520 -820 0 1 {name=l111 sig_type=std_logic lab=BL0}
C {devices/lab_pin.sym} 400 -860 0 0 {name=l112 sig_type=std_logic lab=VDUT}
C {conversion_site.sym} 800 -700 0 0 {name=xs1 iph=\{i1\} force=\{f1\} vforce=\{v1\}}
C {devices/lab_pin.sym} 680 -820 0 0 {name=l113 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 680 -800 0 0 {name=l114 sig_type=std_logic lab=BITX}
C {devices/lab_pin.sym} 680 -780 0 0 {name=l115 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 680 -760 0 0 {name=l116 sig_type=std_logic lab=AZ}
C {devices/lab_pin.sym} 680 -740 0 0 {name=l117 sig_type=std_logic lab=RWL0}
C {devices/lab_pin.sym} 680 -720 0 0 {name=l118 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 680 -700 0 0 {name=l119 sig_type=std_logic lab=FORCE}
C {devices/lab_pin.sym} 680 -660 0 0 {name=l120 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 680 -640 0 0 {name=l121 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 680 -620 0 0 {name=l122 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 920 -820 0 1 {name=l123 sig_type=std_logic lab=BL1}
C {devices/lab_pin.sym} 800 -860 0 0 {name=l124 sig_type=std_logic lab=VDUT}
C {conversion_site.sym} 1200 -700 0 0 {name=xs2 iph=\{i2\} force=\{f2\} vforce=\{v2\}}
C {devices/lab_pin.sym} 1080 -820 0 0 {name=l125 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 1080 -800 0 0 {name=l126 sig_type=std_logic lab=BITX}
C {devices/lab_pin.sym} 1080 -780 0 0 {name=l127 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1080 -760 0 0 {name=l128 sig_type=std_logic lab=AZ}
C {devices/lab_pin.sym} 1080 -740 0 0 {name=l129 sig_type=std_logic lab=RWL0}
C {devices/lab_pin.sym} 1080 -720 0 0 {name=l130 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1080 -700 0 0 {name=l131 sig_type=std_logic lab=FORCE}
C {devices/lab_pin.sym} 1080 -660 0 0 {name=l132 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1080 -640 0 0 {name=l133 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1080 -620 0 0 {name=l134 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1320 -820 0 1 {name=l135 sig_type=std_logic lab=BL2}
C {devices/lab_pin.sym} 1200 -860 0 0 {name=l136 sig_type=std_logic lab=VDUT}
C {conversion_site.sym} 1600 -700 0 0 {name=xs3 iph=\{i3\} force=\{f3\} vforce=\{v3\}}
C {devices/lab_pin.sym} 1480 -820 0 0 {name=l137 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 1480 -800 0 0 {name=l138 sig_type=std_logic lab=BITX}
C {devices/lab_pin.sym} 1480 -780 0 0 {name=l139 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1480 -760 0 0 {name=l140 sig_type=std_logic lab=AZ}
C {devices/lab_pin.sym} 1480 -740 0 0 {name=l141 sig_type=std_logic lab=RWL0}
C {devices/lab_pin.sym} 1480 -720 0 0 {name=l142 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1480 -700 0 0 {name=l143 sig_type=std_logic lab=FORCE}
C {devices/lab_pin.sym} 1480 -660 0 0 {name=l144 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1480 -640 0 0 {name=l145 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1480 -620 0 0 {name=l146 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1720 -820 0 1 {name=l147 sig_type=std_logic lab=BL3}
C {devices/lab_pin.sym} 1600 -860 0 0 {name=l148 sig_type=std_logic lab=VDUT}
C {conversion_site.sym} 400 -300 0 0 {name=xs4 iph=\{i4\} force=\{f4\} vforce=\{v4\}}
C {devices/lab_pin.sym} 280 -420 0 0 {name=l149 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l150 sig_type=std_logic lab=BITX}
C {devices/lab_pin.sym} 280 -380 0 0 {name=l151 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 280 -360 0 0 {name=l152 sig_type=std_logic lab=AZ}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l153 sig_type=std_logic lab=RWL1}
C {devices/lab_pin.sym} 280 -320 0 0 {name=l154 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l155 sig_type=std_logic lab=FORCE}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l156 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l157 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 280 -220 0 0 {name=l158 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 520 -420 0 1 {name=l159 sig_type=std_logic lab=BL0}
C {devices/lab_pin.sym} 400 -460 0 0 {name=l160 sig_type=std_logic lab=VDUT}
C {conversion_site.sym} 800 -300 0 0 {name=xs5 iph=\{i5\} force=\{f5\} vforce=\{v5\}}
C {devices/lab_pin.sym} 680 -420 0 0 {name=l161 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l162 sig_type=std_logic lab=BITX}
C {devices/lab_pin.sym} 680 -380 0 0 {name=l163 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 680 -360 0 0 {name=l164 sig_type=std_logic lab=AZ}
C {devices/lab_pin.sym} 680 -340 0 0 {name=l165 sig_type=std_logic lab=RWL1}
C {devices/lab_pin.sym} 680 -320 0 0 {name=l166 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l167 sig_type=std_logic lab=FORCE}
C {devices/lab_pin.sym} 680 -260 0 0 {name=l168 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 680 -240 0 0 {name=l169 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 680 -220 0 0 {name=l170 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 920 -420 0 1 {name=l171 sig_type=std_logic lab=BL1}
C {devices/lab_pin.sym} 800 -460 0 0 {name=l172 sig_type=std_logic lab=VDUT}
C {conversion_site.sym} 1200 -300 0 0 {name=xs6 iph=\{i6\} force=\{f6\} vforce=\{v6\}}
C {devices/lab_pin.sym} 1080 -420 0 0 {name=l173 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l174 sig_type=std_logic lab=BITX}
C {devices/lab_pin.sym} 1080 -380 0 0 {name=l175 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1080 -360 0 0 {name=l176 sig_type=std_logic lab=AZ}
C {devices/lab_pin.sym} 1080 -340 0 0 {name=l177 sig_type=std_logic lab=RWL1}
C {devices/lab_pin.sym} 1080 -320 0 0 {name=l178 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l179 sig_type=std_logic lab=FORCE}
C {devices/lab_pin.sym} 1080 -260 0 0 {name=l180 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1080 -240 0 0 {name=l181 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1080 -220 0 0 {name=l182 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1320 -420 0 1 {name=l183 sig_type=std_logic lab=BL2}
C {devices/lab_pin.sym} 1200 -460 0 0 {name=l184 sig_type=std_logic lab=VDUT}
C {conversion_site.sym} 1600 -300 0 0 {name=xs7 iph=\{i7\} force=\{f7\} vforce=\{v7\}}
C {devices/lab_pin.sym} 1480 -420 0 0 {name=l185 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l186 sig_type=std_logic lab=BITX}
C {devices/lab_pin.sym} 1480 -380 0 0 {name=l187 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1480 -360 0 0 {name=l188 sig_type=std_logic lab=AZ}
C {devices/lab_pin.sym} 1480 -340 0 0 {name=l189 sig_type=std_logic lab=RWL1}
C {devices/lab_pin.sym} 1480 -320 0 0 {name=l190 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l191 sig_type=std_logic lab=FORCE}
C {devices/lab_pin.sym} 1480 -260 0 0 {name=l192 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1480 -240 0 0 {name=l193 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1480 -220 0 0 {name=l194 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1720 -420 0 1 {name=l195 sig_type=std_logic lab=BL3}
C {devices/lab_pin.sym} 1600 -460 0 0 {name=l196 sig_type=std_logic lab=VDUT}
C {conversion_site.sym} 400 100 0 0 {name=xs8 iph=\{i8\} force=\{f8\} vforce=\{v8\}}
C {devices/lab_pin.sym} 280 -20 0 0 {name=l197 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 280 0 0 0 {name=l198 sig_type=std_logic lab=BITX}
C {devices/lab_pin.sym} 280 20 0 0 {name=l199 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 280 40 0 0 {name=l200 sig_type=std_logic lab=AZ}
C {devices/lab_pin.sym} 280 60 0 0 {name=l201 sig_type=std_logic lab=RWL2}
C {devices/lab_pin.sym} 280 80 0 0 {name=l202 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 280 100 0 0 {name=l203 sig_type=std_logic lab=FORCE}
C {devices/lab_pin.sym} 280 140 0 0 {name=l204 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 280 160 0 0 {name=l205 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 280 180 0 0 {name=l206 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 520 -20 0 1 {name=l207 sig_type=std_logic lab=BL0}
C {devices/lab_pin.sym} 400 -60 0 0 {name=l208 sig_type=std_logic lab=VDUT}
C {conversion_site.sym} 800 100 0 0 {name=xs9 iph=\{i9\} force=\{f9\} vforce=\{v9\}}
C {devices/lab_pin.sym} 680 -20 0 0 {name=l209 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 680 0 0 0 {name=l210 sig_type=std_logic lab=BITX}
C {devices/lab_pin.sym} 680 20 0 0 {name=l211 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 680 40 0 0 {name=l212 sig_type=std_logic lab=AZ}
C {devices/lab_pin.sym} 680 60 0 0 {name=l213 sig_type=std_logic lab=RWL2}
C {devices/lab_pin.sym} 680 80 0 0 {name=l214 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 680 100 0 0 {name=l215 sig_type=std_logic lab=FORCE}
C {devices/lab_pin.sym} 680 140 0 0 {name=l216 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 680 160 0 0 {name=l217 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 680 180 0 0 {name=l218 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 920 -20 0 1 {name=l219 sig_type=std_logic lab=BL1}
C {devices/lab_pin.sym} 800 -60 0 0 {name=l220 sig_type=std_logic lab=VDUT}
C {conversion_site.sym} 1200 100 0 0 {name=xs10 iph=\{i10\} force=\{f10\} vforce=\{v10\}}
C {devices/lab_pin.sym} 1080 -20 0 0 {name=l221 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l222 sig_type=std_logic lab=BITX}
C {devices/lab_pin.sym} 1080 20 0 0 {name=l223 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1080 40 0 0 {name=l224 sig_type=std_logic lab=AZ}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l225 sig_type=std_logic lab=RWL2}
C {devices/lab_pin.sym} 1080 80 0 0 {name=l226 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l227 sig_type=std_logic lab=FORCE}
C {devices/lab_pin.sym} 1080 140 0 0 {name=l228 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1080 160 0 0 {name=l229 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1080 180 0 0 {name=l230 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1320 -20 0 1 {name=l231 sig_type=std_logic lab=BL2}
C {devices/lab_pin.sym} 1200 -60 0 0 {name=l232 sig_type=std_logic lab=VDUT}
C {conversion_site.sym} 1600 100 0 0 {name=xs11 iph=\{i11\} force=\{f11\} vforce=\{v11\}}
C {devices/lab_pin.sym} 1480 -20 0 0 {name=l233 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l234 sig_type=std_logic lab=BITX}
C {devices/lab_pin.sym} 1480 20 0 0 {name=l235 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1480 40 0 0 {name=l236 sig_type=std_logic lab=AZ}
C {devices/lab_pin.sym} 1480 60 0 0 {name=l237 sig_type=std_logic lab=RWL2}
C {devices/lab_pin.sym} 1480 80 0 0 {name=l238 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l239 sig_type=std_logic lab=FORCE}
C {devices/lab_pin.sym} 1480 140 0 0 {name=l240 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1480 160 0 0 {name=l241 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1480 180 0 0 {name=l242 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1720 -20 0 1 {name=l243 sig_type=std_logic lab=BL3}
C {devices/lab_pin.sym} 1600 -60 0 0 {name=l244 sig_type=std_logic lab=VDUT}
C {conversion_site.sym} 400 500 0 0 {name=xs12 iph=\{i12\} force=\{f12\} vforce=\{v12\}}
C {devices/lab_pin.sym} 280 380 0 0 {name=l245 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 280 400 0 0 {name=l246 sig_type=std_logic lab=BITX}
C {devices/lab_pin.sym} 280 420 0 0 {name=l247 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 280 440 0 0 {name=l248 sig_type=std_logic lab=AZ}
C {devices/lab_pin.sym} 280 460 0 0 {name=l249 sig_type=std_logic lab=RWL3}
C {devices/lab_pin.sym} 280 480 0 0 {name=l250 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 280 500 0 0 {name=l251 sig_type=std_logic lab=FORCE}
C {devices/lab_pin.sym} 280 540 0 0 {name=l252 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 280 560 0 0 {name=l253 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 280 580 0 0 {name=l254 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 520 380 0 1 {name=l255 sig_type=std_logic lab=BL0}
C {devices/lab_pin.sym} 400 340 0 0 {name=l256 sig_type=std_logic lab=VDUT}
C {conversion_site.sym} 800 500 0 0 {name=xs13 iph=\{i13\} force=\{f13\} vforce=\{v13\}}
C {devices/lab_pin.sym} 680 380 0 0 {name=l257 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 680 400 0 0 {name=l258 sig_type=std_logic lab=BITX}
C {devices/lab_pin.sym} 680 420 0 0 {name=l259 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 680 440 0 0 {name=l260 sig_type=std_logic lab=AZ}
C {devices/lab_pin.sym} 680 460 0 0 {name=l261 sig_type=std_logic lab=RWL3}
C {devices/lab_pin.sym} 680 480 0 0 {name=l262 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 680 500 0 0 {name=l263 sig_type=std_logic lab=FORCE}
C {devices/lab_pin.sym} 680 540 0 0 {name=l264 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 680 560 0 0 {name=l265 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 680 580 0 0 {name=l266 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 920 380 0 1 {name=l267 sig_type=std_logic lab=BL1}
C {devices/lab_pin.sym} 800 340 0 0 {name=l268 sig_type=std_logic lab=VDUT}
C {conversion_site.sym} 1200 500 0 0 {name=xs14 iph=\{i14\} force=\{f14\} vforce=\{v14\}}
C {devices/lab_pin.sym} 1080 380 0 0 {name=l269 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l270 sig_type=std_logic lab=BITX}
C {devices/lab_pin.sym} 1080 420 0 0 {name=l271 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1080 440 0 0 {name=l272 sig_type=std_logic lab=AZ}
C {devices/lab_pin.sym} 1080 460 0 0 {name=l273 sig_type=std_logic lab=RWL3}
C {devices/lab_pin.sym} 1080 480 0 0 {name=l274 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l275 sig_type=std_logic lab=FORCE}
C {devices/lab_pin.sym} 1080 540 0 0 {name=l276 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1080 560 0 0 {name=l277 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1080 580 0 0 {name=l278 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1320 380 0 1 {name=l279 sig_type=std_logic lab=BL2}
C {devices/lab_pin.sym} 1200 340 0 0 {name=l280 sig_type=std_logic lab=VDUT}
C {conversion_site.sym} 1600 500 0 0 {name=xs15 iph=\{i15\} force=\{f15\} vforce=\{v15\}}
C {devices/lab_pin.sym} 1480 380 0 0 {name=l281 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l282 sig_type=std_logic lab=BITX}
C {devices/lab_pin.sym} 1480 420 0 0 {name=l283 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1480 440 0 0 {name=l284 sig_type=std_logic lab=AZ}
C {devices/lab_pin.sym} 1480 460 0 0 {name=l285 sig_type=std_logic lab=RWL3}
C {devices/lab_pin.sym} 1480 480 0 0 {name=l286 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l287 sig_type=std_logic lab=FORCE}
C {devices/lab_pin.sym} 1480 540 0 0 {name=l288 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1480 560 0 0 {name=l289 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1480 580 0 0 {name=l290 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1720 380 0 1 {name=l291 sig_type=std_logic lab=BL3}
C {devices/lab_pin.sym} 1600 340 0 0 {name=l292 sig_type=std_logic lab=VDUT}
C {devices/vsource.sym} 600 -1200 0 0 {name=Vdut value=\{vdd\}}
C {devices/lab_pin.sym} 600 -1230 0 0 {name=l293 sig_type=std_logic lab=VDUT}
C {devices/gnd.sym} 600 -1170 0 0 {name=l99 lab=0}
T {bitline pull-ups} 2100 -760 0 0 0.3 0.3 {}
C {devices/res.sym} 2100 -650 0 0 {name=Rbl0 value=100k m=1}
C {devices/lab_pin.sym} 2100 -680 0 0 {name=l294 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2100 -620 0 0 {name=l295 sig_type=std_logic lab=BL0}
C {devices/res.sym} 2250 -650 0 0 {name=Rbl1 value=100k m=1}
C {devices/lab_pin.sym} 2250 -680 0 0 {name=l296 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2250 -620 0 0 {name=l297 sig_type=std_logic lab=BL1}
C {devices/res.sym} 2400 -650 0 0 {name=Rbl2 value=100k m=1}
C {devices/lab_pin.sym} 2400 -680 0 0 {name=l298 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2400 -620 0 0 {name=l299 sig_type=std_logic lab=BL2}
C {devices/res.sym} 2550 -650 0 0 {name=Rbl3 value=100k m=1}
C {devices/lab_pin.sym} 2550 -680 0 0 {name=l300 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2550 -620 0 0 {name=l301 sig_type=std_logic lab=BL3}
C {devices/code_shown.sym} 2100 -400 0 0 {name=control only_toplevel=true
value="* RAMP, BITX, AZ, S, EN, FORCE and RWL0 to RWL3, the levels i0 to i15 and the forced nodes f0 to f15
* and v0 to v15, and the noise figures come from python -m winplane.conversion for each run.
* The junction leakage on V5 is a few hundred fA, which ngspice's default gmin of 1e-12 would swamp.
.option gmin=1e-15"}
