v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -160 -700 0 1 {name=p1 lab=RAMP}
C {devices/iopin.sym} -160 -660 0 1 {name=p2 lab=BITX}
C {devices/iopin.sym} -160 -620 0 1 {name=p3 lab=S0}
C {devices/iopin.sym} -160 -580 0 1 {name=p4 lab=S1}
C {devices/iopin.sym} -160 -540 0 1 {name=p5 lab=S2}
C {devices/iopin.sym} -160 -500 0 1 {name=p6 lab=S3}
C {devices/iopin.sym} -160 -460 0 1 {name=p7 lab=AZ}
C {devices/iopin.sym} -160 -420 0 1 {name=p8 lab=RWL}
C {devices/iopin.sym} -160 -380 0 1 {name=p9 lab=BL}
C {devices/iopin.sym} -160 -340 0 1 {name=p10 lab=VBP}
C {devices/iopin.sym} -160 -300 0 1 {name=p11 lab=VBPC}
C {devices/iopin.sym} -160 -260 0 1 {name=p12 lab=VBN}
C {devices/iopin.sym} -160 -220 0 1 {name=p13 lab=PD0}
C {devices/iopin.sym} -160 -180 0 1 {name=p14 lab=PD1}
C {devices/iopin.sym} -160 -140 0 1 {name=p15 lab=PD2}
C {devices/iopin.sym} -160 -100 0 1 {name=p16 lab=PD3}
C {devices/iopin.sym} -160 -60 0 1 {name=p17 lab=COMP}
C {devices/iopin.sym} -160 -20 0 1 {name=p18 lab=VDD}
C {devices/iopin.sym} -160 20 0 1 {name=p19 lab=VSS}
T {core} 300 -620 0 0 0.3 0.3 {}
C {mcbs_core.sym} 400 -400 0 0 {name=x1}
C {devices/lab_pin.sym} 280 -520 0 0 {name=l1 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l2 sig_type=std_logic lab=BITX}
C {devices/lab_pin.sym} 280 -480 0 0 {name=l3 sig_type=std_logic lab=S0}
C {devices/lab_pin.sym} 280 -460 0 0 {name=l4 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 280 -440 0 0 {name=l5 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 280 -420 0 0 {name=l6 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l7 sig_type=std_logic lab=AZ}
C {devices/lab_pin.sym} 280 -380 0 0 {name=l8 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 520 -520 0 1 {name=l9 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 280 -320 0 0 {name=l11 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l12 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 520 -480 0 1 {name=l13 sig_type=std_logic lab=PD0}
C {devices/lab_pin.sym} 520 -460 0 1 {name=l14 sig_type=std_logic lab=PD1}
C {devices/lab_pin.sym} 520 -440 0 1 {name=l15 sig_type=std_logic lab=PD2}
C {devices/lab_pin.sym} 520 -420 0 1 {name=l16 sig_type=std_logic lab=PD3}
C {devices/lab_pin.sym} 520 -380 0 1 {name=l17 sig_type=std_logic lab=COMP}
C {devices/lab_pin.sym} 400 -560 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 -240 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {photodiodes} 660 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/diode.sym} 700 -300 0 0 {name=D0
model=diode_pw2nd_05v5
area=4542
perim=269.6
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -330 0 0 {name=l20 sig_type=std_logic lab=PD0}
C {devices/lab_pin.sym} 700 -270 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/diode.sym} 850 -300 0 0 {name=D1
model=diode_pw2nd_05v5
area=4542
perim=269.6
spiceprefix=X
}
C {devices/lab_pin.sym} 850 -330 0 0 {name=l22 sig_type=std_logic lab=PD1}
C {devices/lab_pin.sym} 850 -270 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/diode.sym} 1000 -300 0 0 {name=D2
model=diode_pw2nd_05v5
area=4542
perim=269.6
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 -330 0 0 {name=l24 sig_type=std_logic lab=PD2}
C {devices/lab_pin.sym} 1000 -270 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/diode.sym} 1150 -300 0 0 {name=D3
model=diode_pw2nd_05v5
area=4542
perim=269.6
spiceprefix=X
}
C {devices/lab_pin.sym} 1150 -330 0 0 {name=l26 sig_type=std_logic lab=PD3}
C {devices/lab_pin.sym} 1150 -270 0 0 {name=l27 sig_type=std_logic lab=VSS}
