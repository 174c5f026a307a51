v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=RAMP dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=V5 dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=COMP dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=WRITE dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=VBP dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=VBPC dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=VBN dir=inout}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {@symname} 0 -5 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -115 0 0 0.2 0.2 {}
T {RAMP} -75 -65 0 0 0.2 0.2 {}
T {V5} -75 -45 0 0 0.2 0.2 {}
T {COMP} 75 -25 0 1 0.2 0.2 {}
T {WRITE} 75 15 0 1 0.2 0.2 {}
T {VBP} -75 15 0 0 0.2 0.2 {}
T {VBPC} -75 35 0 0 0.2 0.2 {}
T {VBN} -75 55 0 0 0.2 0.2 {}
T {VDD} 5 -95 0 0 0.2 0.2 {}
T {VSS} 5 75 0 0 0.2 0.2 {}
