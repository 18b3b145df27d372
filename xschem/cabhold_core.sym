v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 -80 160 80 160 {}
L 4 -80 -160 -80 160 {}
L 4 80 -160 80 160 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=VDD dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=VSS dir=inout}
B 5 -102.5 137.5 -97.5 142.5 {name=vtrim dir=inout}
B 5 -102.5 -142.5 -97.5 -137.5 {name=vinp dir=inout}
B 5 -102.5 -122.5 -97.5 -117.5 {name=vinn dir=inout}
B 5 97.5 -142.5 102.5 -137.5 {name=holdp dir=inout}
B 5 97.5 -122.5 102.5 -117.5 {name=holdn dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=trk dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=trkb dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=dis dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=gndp dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=dbl dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=dblb dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=stp dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=trim0 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=trim1 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=trim2 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=trim3 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=trim4 dir=in}
L 7 -100 -140 -80 -140 {}
T {vinp} -75 -146 0 0 0.2 0.2 {}
L 7 -100 -120 -80 -120 {}
T {vinn} -75 -126 0 0 0.2 0.2 {}
L 7 -100 -100 -80 -100 {}
T {trk} -75 -106 0 0 0.2 0.2 {}
L 7 -100 -80 -80 -80 {}
T {trkb} -75 -86 0 0 0.2 0.2 {}
L 7 -100 -60 -80 -60 {}
T {dis} -75 -66 0 0 0.2 0.2 {}
L 7 -100 -40 -80 -40 {}
T {gndp} -75 -46 0 0 0.2 0.2 {}
L 7 -100 -20 -80 -20 {}
T {dbl} -75 -26 0 0 0.2 0.2 {}
L 7 -100 0 -80 0 {}
T {dblb} -75 -6 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
T {stp} -75 14 0 0 0.2 0.2 {}
L 7 -100 40 -80 40 {}
T {trim0} -75 34 0 0 0.2 0.2 {}
L 7 -100 60 -80 60 {}
T {trim1} -75 54 0 0 0.2 0.2 {}
L 7 -100 80 -80 80 {}
T {trim2} -75 74 0 0 0.2 0.2 {}
L 7 -100 100 -80 100 {}
T {trim3} -75 94 0 0 0.2 0.2 {}
L 7 -100 120 -80 120 {}
T {trim4} -75 114 0 0 0.2 0.2 {}
L 7 -100 140 -80 140 {}
T {vtrim} -75 134 0 0 0.2 0.2 {}
L 7 80 -140 100 -140 {}
T {holdp} 75 -146 0 1 0.2 0.2 {}
L 7 80 -120 100 -120 {}
T {holdn} 75 -126 0 1 0.2 0.2 {}
L 7 0 -180 0 -160 {}
T {VDD} 5 -158 0 0 0.2 0.2 {}
L 7 0 160 0 180 {}
T {VSS} 5 146 0 0 0.2 0.2 {}
T {@symname} -60 -190 0 0 0.25 0.25 {}
T {@name} 40 -190 0 0 0.25 0.25 {}
T {track-and-hold core} -75 185 0 0 0.15 0.15 {layer=8}
