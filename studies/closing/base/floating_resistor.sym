v {xschem version=3.4.7 file_version=1.2}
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
L 4 60 -30 80 -30 {}
L 4 60 30 80 30 {}
L 4 -80 0 -60 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 60 -30 40 -30 {}
L 4 40 -30 40 -20 {}
L 4 40 -20 47.5 -16.25 {}
L 4 47.5 -16.25 32.5 -8.75 {}
L 4 32.5 -8.75 47.5 -1.25 {}
L 4 47.5 -1.25 32.5 6.25 {}
L 4 32.5 6.25 47.5 13.75 {}
L 4 47.5 13.75 40 17.5 {}
L 4 40 17.5 40 30 {}
L 4 40 30 60 30 {}
L 4 22.5 15 52.5 -15 {}
P 4 4 57.5 -20 47.5 -15 52.5 -10 57.5 -20 {fill=true}
B 5 77.5 -32.5 82.5 -27.5 {name=X dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=Y dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=VC dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {X} 67.5 -45 0 0 0.2 0.2 {}
T {Y} 67.5 15 0 0 0.2 0.2 {}
T {VC} -55 -6 0 0 0.2 0.2 {}
T {VDD} 5 -56 0 0 0.2 0.2 {}
T {VSS} 5 44 0 0 0.2 0.2 {}
T {@symname} -55 -35 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.25 0.25 {}
