v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vin dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=hold dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=trk dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=trkb dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=dis dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=gndp dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=dbl dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=dblb dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=g dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 7 -100 -60 -80 -60 {}
T {vin} -75 -66 0 0 0.2 0.2 {}
L 7 -100 -40 -80 -40 {}
T {trk} -75 -46 0 0 0.2 0.2 {}
L 7 -100 -20 -80 -20 {}
T {trkb} -75 -26 0 0 0.2 0.2 {}
L 7 -100 0 -80 0 {}
T {dis} -75 -6 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
T {gndp} -75 14 0 0 0.2 0.2 {}
L 7 -100 40 -80 40 {}
T {dbl} -75 34 0 0 0.2 0.2 {}
L 7 -100 60 -80 60 {}
T {dblb} -75 54 0 0 0.2 0.2 {}
L 7 80 -60 100 -60 {}
T {hold} 75 -66 0 1 0.2 0.2 {}
L 7 80 -40 100 -40 {}
T {g} 75 -46 0 1 0.2 0.2 {}
L 7 0 -100 0 -80 {}
T {VDD} 5 -78 0 0 0.2 0.2 {}
L 7 0 80 0 100 {}
T {VSS} 5 66 0 0 0.2 0.2 {}
T {@symname} -60 -110 0 0 0.25 0.25 {}
T {@name} 40 -110 0 0 0.25 0.25 {}
T {bootstrapped switch} -75 105 0 0 0.15 0.15 {layer=8}
