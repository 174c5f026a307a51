v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
L 4 -120 -120 -100 -120 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 100 -120 120 -120 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 -120 100 -100 100 {}
L 4 100 -80 120 -80 {}
L 4 100 -60 120 -60 {}
L 4 100 -40 120 -40 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=RAMP dir=inout}
B 5 -122.5 -102.5 -117.5 -97.5 {name=BITX dir=inout}
B 5 -122.5 -82.5 -117.5 -77.5 {name=S0 dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=S1 dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=S2 dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=S3 dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=AZ dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=RWL dir=inout}
B 5 117.5 -122.5 122.5 -117.5 {name=BL dir=inout}
B 5 -122.5 57.5 -117.5 62.5 {name=VBP dir=inout}
B 5 -122.5 77.5 -117.5 82.5 {name=VBPC dir=inout}
B 5 -122.5 97.5 -117.5 102.5 {name=VBN dir=inout}
B 5 117.5 -82.5 122.5 -77.5 {name=PD0 dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=PD1 dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=PD2 dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=PD3 dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=COMP dir=inout}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
T {@symname} 0 -5 0 0 0.25 0.25 {hcenter=true}
T {@name} 105 -155 0 0 0.2 0.2 {}
T {RAMP} -95 -125 0 0 0.2 0.2 {}
T {BITX} -95 -105 0 0 0.2 0.2 {}
T {S0} -95 -85 0 0 0.2 0.2 {}
T {S1} -95 -65 0 0 0.2 0.2 {}
T {S2} -95 -45 0 0 0.2 0.2 {}
T {S3} -95 -25 0 0 0.2 0.2 {}
T {AZ} -95 -5 0 0 0.2 0.2 {}
T {RWL} -95 15 0 0 0.2 0.2 {}
T {VBP} -95 55 0 0 0.2 0.2 {}
T {VBPC} -95 75 0 0 0.2 0.2 {}
T {VBN} -95 95 0 0 0.2 0.2 {}
T {BL} 95 -125 0 1 0.2 0.2 {}
T {PD0} 95 -85 0 1 0.2 0.2 {}
T {PD1} 95 -65 0 1 0.2 0.2 {}
T {PD2} 95 -45 0 1 0.2 0.2 {}
T {PD3} 95 -25 0 1 0.2 0.2 {}
T {COMP} 95 15 0 1 0.2 0.2 {}
T {VDD} 5 -135 0 0 0.2 0.2 {}
T {VSS} 5 115 0 0 0.2 0.2 {}
