v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 60 0 80 0 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 0 -60 0 -40 {}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VB dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=VBC dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
T {@symname} 0 -5 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -55 0 0 0.2 0.2 {}
T {OUT} 55 -5 0 1 0.2 0.2 {}
T {VB} -55 -25 0 0 0.2 0.2 {}
T {VBC} -55 15 0 0 0.2 0.2 {}
T {VDD} -5 -35 0 0 0.2 0.2 {}
