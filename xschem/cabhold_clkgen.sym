v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 -80 110 80 110 {}
L 4 -80 -110 -80 110 {}
L 4 80 -110 80 110 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=clk dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=samp_en dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=trk dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=trkb dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=dis dir=out}
B 5 97.5 17.5 102.5 22.5 {name=gndp dir=out}
B 5 97.5 37.5 102.5 42.5 {name=dbl dir=out}
B 5 97.5 57.5 102.5 62.5 {name=dblb dir=out}
B 5 97.5 77.5 102.5 82.5 {name=stp dir=out}
B 5 -2.5 -132.5 2.5 -127.5 {name=VDD dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=VSS dir=inout}
L 7 -100 -80 -80 -80 {}
T {clk} -75 -86 0 0 0.2 0.2 {}
L 7 -100 -60 -80 -60 {}
T {samp_en} -75 -66 0 0 0.2 0.2 {}
L 7 80 -80 100 -80 {}
T {trk} 75 -86 0 1 0.2 0.2 {}
L 7 80 -60 100 -60 {}
T {trkb} 75 -66 0 1 0.2 0.2 {}
L 7 80 -20 100 -20 {}
T {dis} 75 -26 0 1 0.2 0.2 {}
L 7 80 20 100 20 {}
T {gndp} 75 14 0 1 0.2 0.2 {}
L 7 80 40 100 40 {}
T {dbl} 75 34 0 1 0.2 0.2 {}
L 7 80 60 100 60 {}
T {dblb} 75 54 0 1 0.2 0.2 {}
L 7 80 80 100 80 {}
T {stp} 75 74 0 1 0.2 0.2 {}
L 7 0 -130 0 -110 {}
T {VDD} 5 -106 0 0 0.2 0.2 {}
L 7 0 110 0 130 {}
T {VSS} 5 94 0 0 0.2 0.2 {}
T {@symname} -40 -5 0 0 0.25 0.25 {}
T {@name} 85 -125 0 0 0.2 0.2 {}
