v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -520 0 1 {name=p1 lab=VDD}
C {iopin.sym} -700 -480 0 1 {name=p2 lab=VSS}
C {iopin.sym} 600 60 0 1 {name=p3 lab=vtrim}
C {iopin.sym} -700 -360 0 1 {name=p4 lab=vinp}
C {iopin.sym} -700 240 0 1 {name=p5 lab=vinn}
C {iopin.sym} 1250 -360 0 0 {name=p6 lab=holdp}
C {iopin.sym} 1250 240 0 0 {name=p7 lab=holdn}
C {ipin.sym} -300 -340 0 0 {name=p8 lab=trk}
C {ipin.sym} -300 -320 0 0 {name=p9 lab=trkb}
C {ipin.sym} -300 -300 0 0 {name=p10 lab=dis}
C {ipin.sym} -300 -280 0 0 {name=p11 lab=gndp}
C {ipin.sym} -300 -260 0 0 {name=p12 lab=dbl}
C {ipin.sym} -300 -240 0 0 {name=p13 lab=dblb}
C {ipin.sym} 600 -60 0 0 {name=p14 lab=stp}
C {ipin.sym} 600 -40 0 0 {name=p15 lab=trim0}
C {ipin.sym} 600 -20 0 0 {name=p16 lab=trim1}
C {ipin.sym} 600 0 0 0 {name=p17 lab=trim2}
C {ipin.sym} 600 20 0 0 {name=p18 lab=trim3}
C {ipin.sym} 600 40 0 0 {name=p19 lab=trim4}
C {cabhold_bootsw.sym} 0 -300 0 0 {name=xbootp}
C {cabhold_bootsw.sym} 0 300 0 0 {name=xbootn}
C {sg13g2_pr/cap_cmim.sym} 500 -330 0 0 {name=CSP[15:0]
model=cap_cmim
w=6.4u
l=6.4u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {sg13g2_pr/cap_cmim.sym} 500 270 0 0 {name=CSN[15:0]
model=cap_cmim
w=6.4u
l=6.4u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {sg13g2_pr/cap_cmim.sym} 250 -270 0 0 {name=CXP
model=cap_cmim
w=1.15u
l=1.15u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {sg13g2_pr/cap_cmim.sym} 350 200 2 0 {name=CXN
model=cap_cmim
w=1.15u
l=1.15u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {cabhold_trimarray.sym} 800 0 0 0 {name=xtrim}
T {Track-and-hold core} -720 -640 0 0 0.5 0.5 {layer=4}
T {Each side has its own bootstrapped switch onto 1 pF. The trim array steps both held nodes from stp.} -720 -590 0 0 0.25 0.25 {layer=8}
N -700 -360 -100 -360 {}
N -700 240 -100 240 {}
N -300 -340 -100 -340 {}
N -200 260 -100 260 {}
C {lab_pin.sym} -200 260 0 0 {name=l1 sig_type=std_logic lab=trk}
N -300 -320 -100 -320 {}
N -200 280 -100 280 {}
C {lab_pin.sym} -200 280 0 0 {name=l2 sig_type=std_logic lab=trkb}
N -300 -300 -100 -300 {}
N -200 300 -100 300 {}
C {lab_pin.sym} -200 300 0 0 {name=l3 sig_type=std_logic lab=dis}
N -300 -280 -100 -280 {}
N -200 320 -100 320 {}
C {lab_pin.sym} -200 320 0 0 {name=l4 sig_type=std_logic lab=gndp}
N -300 -260 -100 -260 {}
N -200 340 -100 340 {}
C {lab_pin.sym} -200 340 0 0 {name=l5 sig_type=std_logic lab=dbl}
N -300 -240 -100 -240 {}
N -200 360 -100 360 {}
C {lab_pin.sym} -200 360 0 0 {name=l6 sig_type=std_logic lab=dblb}
C {vdd.sym} 0 -400 0 0 {name=l7 lab=VDD global=false}
C {gnd.sym} 0 -200 0 0 {name=l8 lab=VSS global=false}
C {vdd.sym} 0 200 0 0 {name=l9 lab=VDD global=false}
C {gnd.sym} 0 400 0 0 {name=l10 lab=VSS global=false}
N 100 -360 350 -360 {}
N 350 -360 500 -360 {}
N 500 -360 1050 -360 {}
N 1050 -360 1250 -360 {}
N 100 240 250 240 {}
N 250 240 500 240 {}
N 500 240 1000 240 {}
N 1000 240 1250 240 {}
C {gnd.sym} 500 -300 0 0 {name=l11 lab=VSS global=false}
C {gnd.sym} 500 300 0 0 {name=l12 lab=VSS global=false}
T {CSP, CSN: 1 pF sampling caps, kT/C near 64 uV.
Sixteen 6.4 um units a side, the units of the
common-centroid array that the layout holds.} 560 -300 0 0 0.25 0.25 {layer=8}
C {lab_wire.sym} 170 -340 0 0 {name=l13 sig_type=std_logic lab=gp}
N 100 -340 250 -340 {}
N 250 -340 250 -300 {}
N 250 -240 250 240 {}
C {lab_wire.sym} 170 260 0 0 {name=l14 sig_type=std_logic lab=gn}
N 100 260 350 260 {}
N 350 260 350 230 {}
N 350 170 350 -360 {}
T {CXP, CXN: 2.2 fF from each gate to the opposite held node.
They cancel the overlap of MS and the signal part of its
charge, so the gain is within 0.1 % at every corner (R5).} 380 120 0 0 0.25 0.25 {layer=8}
N 600 -60 700 -60 {}
N 600 -40 700 -40 {}
N 600 -20 700 -20 {}
N 600 0 700 0 {}
N 600 20 700 20 {}
N 600 40 700 40 {}
N 600 60 700 60 {}
N 1050 -360 1050 -60 {}
N 1050 -60 900 -60 {}
N 1000 240 1000 -40 {}
N 1000 -40 900 -40 {}
C {vdd.sym} 800 -100 0 0 {name=l15 lab=VDD global=false}
C {gnd.sym} 800 100 0 0 {name=l16 lab=VSS global=false}
