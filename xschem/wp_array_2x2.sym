v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
L 4 -100 90 -80 90 {}
L 4 80 -90 100 -90 {}
L 4 80 -70 100 -70 {}
L 4 80 -50 100 -50 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 80 30 100 30 {}
L 4 80 50 100 50 {}
L 4 80 70 100 70 {}
L 4 80 90 100 90 {}
L 4 0 120 0 140 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=DA0 dir=inout}
B 5 -102.5 -72.5 -97.5 -67.5 {name=DB0 dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=GA0 dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=GB0 dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=S0 dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=DA1 dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=DB1 dir=inout}
B 5 -102.5 47.5 -97.5 52.5 {name=GA1 dir=inout}
B 5 -102.5 67.5 -97.5 72.5 {name=GB1 dir=inout}
B 5 -102.5 87.5 -97.5 92.5 {name=S1 dir=inout}
B 5 97.5 -92.5 102.5 -87.5 {name=DA2 dir=inout}
B 5 97.5 -72.5 102.5 -67.5 {name=DB2 dir=inout}
B 5 97.5 -52.5 102.5 -47.5 {name=GA2 dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=GB2 dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=S2 dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=DA3 dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=DB3 dir=inout}
B 5 97.5 47.5 102.5 52.5 {name=GA3 dir=inout}
B 5 97.5 67.5 102.5 72.5 {name=GB3 dir=inout}
B 5 97.5 87.5 102.5 92.5 {name=S3 dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {@symname} 0 -5 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -135 0 0 0.2 0.2 {}
T {DA0} -75 -95 0 0 0.2 0.2 {}
T {DB0} -75 -75 0 0 0.2 0.2 {}
T {GA0} -75 -55 0 0 0.2 0.2 {}
T {GB0} -75 -35 0 0 0.2 0.2 {}
T {S0} -75 -15 0 0 0.2 0.2 {}
T {DA1} -75 5 0 0 0.2 0.2 {}
T {DB1} -75 25 0 0 0.2 0.2 {}
T {GA1} -75 45 0 0 0.2 0.2 {}
T {GB1} -75 65 0 0 0.2 0.2 {}
T {S1} -75 85 0 0 0.2 0.2 {}
T {DA2} 75 -95 0 1 0.2 0.2 {}
T {DB2} 75 -75 0 1 0.2 0.2 {}
T {GA2} 75 -55 0 1 0.2 0.2 {}
T {GB2} 75 -35 0 1 0.2 0.2 {}
T {S2} 75 -15 0 1 0.2 0.2 {}
T {DA3} 75 5 0 1 0.2 0.2 {}
T {DB3} 75 25 0 1 0.2 0.2 {}
T {GA3} 75 45 0 1 0.2 0.2 {}
T {GB3} 75 65 0 1 0.2 0.2 {}
T {S3} 75 85 0 1 0.2 0.2 {}
T {VSS} 5 105 2 1 0.2 0.2 {}
