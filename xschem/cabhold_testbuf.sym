v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inp dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=inn dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=out dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=buf_en dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
L 7 -100 -20 -80 -20 {}
T {inp} -75 -26 0 0 0.2 0.2 {}
L 7 -100 0 -80 0 {}
T {inn} -75 -6 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
T {buf_en} -75 14 0 0 0.2 0.2 {}
L 7 80 -20 100 -20 {}
T {out} 75 -26 0 1 0.2 0.2 {}
L 7 0 -60 0 -40 {}
T {VDD} 5 -38 0 0 0.2 0.2 {}
L 7 0 40 0 60 {}
T {VSS} 5 26 0 0 0.2 0.2 {}
T {@symname} -60 -70 0 0 0.25 0.25 {}
T {@name} 40 -70 0 0 0.25 0.25 {}
T {two-stage Miller amplifier} -75 65 0 0 0.15 0.15 {layer=8}
