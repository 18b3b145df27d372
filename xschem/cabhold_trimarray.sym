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
B 5 97.5 -62.5 102.5 -57.5 {name=holdp dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=holdn dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=stp dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=trim0 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=trim1 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=trim2 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=trim3 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=trim4 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=vtrim dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 7 -100 -60 -80 -60 {}
T {stp} -75 -66 0 0 0.2 0.2 {}
L 7 -100 -40 -80 -40 {}
T {trim0} -75 -46 0 0 0.2 0.2 {}
L 7 -100 -20 -80 -20 {}
T {trim1} -75 -26 0 0 0.2 0.2 {}
L 7 -100 0 -80 0 {}
T {trim2} -75 -6 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
T {trim3} -75 14 0 0 0.2 0.2 {}
L 7 -100 40 -80 40 {}
T {trim4} -75 34 0 0 0.2 0.2 {}
L 7 -100 60 -80 60 {}
T {vtrim} -75 54 0 0 0.2 0.2 {}
L 7 80 -60 100 -60 {}
T {holdp} 75 -66 0 1 0.2 0.2 {}
L 7 80 -40 100 -40 {}
T {holdn} 75 -46 0 1 0.2 0.2 {}
L 7 0 -100 0 -80 {}
T {VDD} 5 -78 0 0 0.2 0.2 {}
L 7 0 80 0 100 {}
T {VSS} 5 66 0 0 0.2 0.2 {}
T {@symname} -60 -110 0 0 0.25 0.25 {}
T {@name} 40 -110 0 0 0.25 0.25 {}
T {trim array} -75 105 0 0 0.15 0.15 {layer=8}
