v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 10 -60 10 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=D dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=D_b dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=CLK dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=CLK_b dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=Q dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=Q_b dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=VBN dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=VBP dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=STBY dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} -40 10 0 0 0.2 0.2 {}
T {D} -55 -47 0 0 0.15 0.15 {}
T {D_b} -55 -27 0 0 0.15 0.15 {}
T {Q} 40 -47 0 0 0.15 0.15 {}
T {Q_b} 35 -27 0 0 0.15 0.15 {}
T {CLK} -55 -7 0 0 0.15 0.15 {}
T {CLK_b} -55 3 0 0 0.12 0.12 {}
T {VBN} -55 13 0 0 0.15 0.15 {}
T {VBP} -55 33 0 0 0.15 0.15 {}
T {STBY} -55 53 0 0 0.15 0.15 {}
T {VDD} 5 -78 0 0 0.15 0.15 {}
T {VSS} 5 65 0 0 0.15 0.15 {}
