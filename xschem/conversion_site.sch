v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -700 0 1 {name=p1 lab=RAMP}
C {devices/iopin.sym} -900 -660 0 1 {name=p2 lab=BITX}
C {devices/iopin.sym} -900 -620 0 1 {name=p3 lab=S}
C {devices/iopin.sym} -900 -580 0 1 {name=p4 lab=AZ}
C {devices/iopin.sym} -900 -540 0 1 {name=p5 lab=RWL}
C {devices/iopin.sym} -900 -500 0 1 {name=p6 lab=BL}
C {devices/iopin.sym} -900 -460 0 1 {name=p7 lab=VBP}
C {devices/iopin.sym} -900 -420 0 1 {name=p8 lab=VBPC}
C {devices/iopin.sym} -900 -380 0 1 {name=p9 lab=VBN}
C {devices/iopin.sym} -900 -340 0 1 {name=p10 lab=EN}
C {devices/iopin.sym} -900 -300 0 1 {name=p11 lab=FORCE}
C {devices/iopin.sym} -900 -260 0 1 {name=p12 lab=VDD}
C {mcbs_tile.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -120 -120 0 0 {name=l1 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l2 sig_type=std_logic lab=BITX}
C {devices/lab_pin.sym} -120 -80 0 0 {name=l3 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} -120 -60 0 0 {name=l4 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -120 -40 0 0 {name=l5 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -120 -20 0 0 {name=l6 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -120 0 0 0 {name=l7 sig_type=std_logic lab=AZ}
C {devices/lab_pin.sym} -120 20 0 0 {name=l8 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} -120 60 0 0 {name=l9 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -120 80 0 0 {name=l10 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} -120 100 0 0 {name=l11 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l12 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 120 -80 0 1 {name=l13 sig_type=std_logic lab=PD0}
C {devices/lab_pin.sym} 120 -60 0 1 {name=l14 sig_type=std_logic lab=PD1}
C {devices/lab_pin.sym} 120 -40 0 1 {name=l15 sig_type=std_logic lab=PD2}
C {devices/lab_pin.sym} 120 -20 0 1 {name=l16 sig_type=std_logic lab=PD3}
C {devices/lab_pin.sym} 120 20 0 1 {name=l17 sig_type=std_logic lab=COMP}
C {devices/lab_pin.sym} 0 -160 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 160 0 0 {name=l19 sig_type=std_logic lab=0}
T {noise of this pixel's conversion, referred to RAMP} -700 -380 0 0 0.3 0.3 {}
C {devices/vsource.sym} -600 -300 0 0 {name=Vnaz value="trrandom(2 1 \{taz\} \{sig_az\} 0)"}
C {devices/lab_pin.sym} -600 -330 0 0 {name=l20 sig_type=std_logic lab=RN1}
C {devices/lab_pin.sym} -600 -270 0 0 {name=l21 sig_type=std_logic lab=RAMP}
C {devices/vsource.sym} -450 -300 0 0 {name=Vnkt value="trrandom(2 1 \{tkt\} \{sig_kt\} 0)"}
C {devices/lab_pin.sym} -450 -330 0 0 {name=l22 sig_type=std_logic lab=RN2}
C {devices/lab_pin.sym} -450 -270 0 0 {name=l23 sig_type=std_logic lab=RN1}
C {devices/bsource.sym} -300 -300 0 0 {name=Bdec VAR=V FUNC="v(NZ)*v(EN)"}
C {devices/lab_pin.sym} -300 -330 0 0 {name=l24 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} -300 -270 0 0 {name=l25 sig_type=std_logic lab=RN2}
C {devices/vsource.sym} -150 -300 0 0 {name=Vnz value="trrandom(2 \{tc\} 0 \{nz_rms\} 0)"}
C {devices/lab_pin.sym} -150 -330 0 0 {name=l26 sig_type=std_logic lab=NZ}
C {devices/lab_pin.sym} -150 -270 0 0 {name=l27 sig_type=std_logic lab=0}
T {light, and the forced level of a range end} -700 220 0 0 0.3 0.3 {}
C {devices/isource.sym} -600 300 0 0 {name=Iph0 value=\{iph\}}
C {devices/lab_pin.sym} -600 270 0 0 {name=l28 sig_type=std_logic lab=PD0}
C {devices/lab_pin.sym} -600 330 0 0 {name=l29 sig_type=std_logic lab=0}
C {devices/isource.sym} -450 300 0 0 {name=Iph1 value=\{iph\}}
C {devices/lab_pin.sym} -450 270 0 0 {name=l30 sig_type=std_logic lab=PD1}
C {devices/lab_pin.sym} -450 330 0 0 {name=l31 sig_type=std_logic lab=0}
C {devices/isource.sym} -300 300 0 0 {name=Iph2 value=\{iph\}}
C {devices/lab_pin.sym} -300 270 0 0 {name=l32 sig_type=std_logic lab=PD2}
C {devices/lab_pin.sym} -300 330 0 0 {name=l33 sig_type=std_logic lab=0}
C {devices/isource.sym} -150 300 0 0 {name=Iph3 value=\{iph\}}
C {devices/lab_pin.sym} -150 270 0 0 {name=l34 sig_type=std_logic lab=PD3}
C {devices/lab_pin.sym} -150 330 0 0 {name=l35 sig_type=std_logic lab=0}
C {devices/bsource.sym} 0 300 0 0 {name=Bforce VAR=I FUNC="\{force\}*v(FORCE)*(v(PD0)-\{vforce\})/1k"}
C {devices/lab_pin.sym} 0 270 0 0 {name=l36 sig_type=std_logic lab=PD0}
C {devices/lab_pin.sym} 0 330 0 0 {name=l37 sig_type=std_logic lab=0}
