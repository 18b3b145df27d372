v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=holdp dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=holdn dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=selp dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=seln dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=tin dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
L 7 -100 -30 -80 -30 {}
T {holdp} -75 -36 0 0 0.2 0.2 {}
L 7 -100 -10 -80 -10 {}
T {holdn} -75 -16 0 0 0.2 0.2 {}
L 7 -100 10 -80 10 {}
T {selp} -75 4 0 0 0.2 0.2 {}
L 7 -100 30 -80 30 {}
T {seln} -75 24 0 0 0.2 0.2 {}
L 7 80 -30 100 -30 {}
T {tin} 75 -36 0 1 0.2 0.2 {}
L 7 0 -70 0 -50 {}
T {VDD} 5 -48 0 0 0.2 0.2 {}
L 7 0 50 0 70 {}
T {VSS} 5 36 0 0 0.2 0.2 {}
T {@symname} -60 -80 0 0 0.25 0.25 {}
T {@name} 40 -80 0 0 0.25 0.25 {}
T {test mux} -75 75 0 0 0.15 0.15 {layer=8}
