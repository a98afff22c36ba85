v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 -80 20 -60 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IREF dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=VBN dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=VBP dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=STBY dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} -40 10 0 0 0.2 0.2 {}
T {IREF} -55 -27 0 0 0.15 0.15 {}
T {VBN} 35 -27 0 0 0.15 0.15 {}
T {VBP} 35 -7 0 0 0.15 0.15 {}
T {STBY} -55 13 0 0 0.15 0.15 {}
T {VDD} 5 -58 0 0 0.15 0.15 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
