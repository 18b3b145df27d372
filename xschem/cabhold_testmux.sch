v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -100 0 1 {name=p1 lab=holdp}
C {iopin.sym} -600 300 0 1 {name=p2 lab=holdn}
C {ipin.sym} -600 -370 0 0 {name=p3 lab=selp}
C {ipin.sym} -600 470 0 0 {name=p4 lab=seln}
C {opin.sym} 700 100 0 0 {name=p5 lab=tin}
C {iopin.sym} -600 -540 0 1 {name=p6 lab=VDD}
C {iopin.sym} -600 660 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -420 0 0 {name=MIPp
w=0.6u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -320 0 0 {name=MINp
w=0.3u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -220 1 0 {name=MNp
w=0.15u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 20 3 0 {name=MPp
w=0.3u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 420 0 0 {name=MIPn
w=0.6u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 520 0 0 {name=MINn
w=0.3u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 180 1 0 {name=MNn
w=0.15u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 420 3 0 {name=MPn
w=0.3u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
T {Test mux} -620 -600 0 0 0.4 0.4 {layer=4}
C {vdd.sym} -280 -470 0 0 {name=l1 lab=VDD global=false}
N -280 -470 -280 -450 {}
C {gnd.sym} -280 -270 0 0 {name=l2 lab=VSS global=false}
N -280 -290 -280 -270 {}
N -280 -420 -260 -420 {}
N -260 -420 -260 -450 {}
N -260 -450 -280 -450 {}
N -280 -320 -260 -320 {}
N -260 -320 -260 -290 {}
N -260 -290 -280 -290 {}
N -320 -420 -340 -420 {}
N -340 -420 -340 -370 {}
N -340 -370 -340 -320 {}
N -340 -320 -320 -320 {}
N -600 -370 -340 -370 {}
N -280 -390 -280 -370 {}
N -280 -370 -280 -350 {}
N -280 -370 -200 -370 {}
C {lab_pin.sym} -200 -370 0 1 {name=l3 sig_type=std_logic lab=selp_b}
T {Small select inverters,
each drives only two pass gates} -240 -480 0 0 0.25 0.25 {layer=8}
N 200 -200 200 -130 {}
C {lab_pin.sym} 200 -130 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 200 0 200 -70 {}
C {lab_pin.sym} 200 -70 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 200 -240 200 -260 {}
C {lab_pin.sym} 200 -260 0 0 {name=l6 sig_type=std_logic lab=selp}
N 200 40 200 60 {}
C {lab_pin.sym} 200 60 0 0 {name=l7 sig_type=std_logic lab=selp_b}
N 170 -200 130 -200 {}
N 130 -200 130 -100 {}
N 130 -100 130 0 {}
N 130 0 170 0 {}
N 230 -200 270 -200 {}
N 270 -200 270 -100 {}
N 270 -100 270 0 {}
N 270 0 230 0 {}
N -600 -100 130 -100 {}
N 270 -100 400 -100 {}
C {vdd.sym} -280 370 0 0 {name=l9 lab=VDD global=false}
N -280 370 -280 390 {}
C {gnd.sym} -280 570 0 0 {name=l10 lab=VSS global=false}
N -280 550 -280 570 {}
N -280 420 -260 420 {}
N -260 420 -260 390 {}
N -260 390 -280 390 {}
N -280 520 -260 520 {}
N -260 520 -260 550 {}
N -260 550 -280 550 {}
N -320 420 -340 420 {}
N -340 420 -340 470 {}
N -340 470 -340 520 {}
N -340 520 -320 520 {}
N -600 470 -340 470 {}
N -280 450 -280 470 {}
N -280 470 -280 490 {}
N -280 470 -200 470 {}
C {lab_pin.sym} -200 470 0 1 {name=l11 sig_type=std_logic lab=seln_b}
N 200 200 200 270 {}
C {lab_pin.sym} 200 270 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 200 400 200 330 {}
C {lab_pin.sym} 200 330 0 1 {name=l13 sig_type=std_logic lab=VDD}
N 200 160 200 140 {}
C {lab_pin.sym} 200 140 0 0 {name=l14 sig_type=std_logic lab=seln}
N 200 440 200 460 {}
C {lab_pin.sym} 200 460 0 0 {name=l15 sig_type=std_logic lab=seln_b}
N 170 200 130 200 {}
N 130 200 130 300 {}
N 130 300 130 400 {}
N 130 400 170 400 {}
N 230 200 270 200 {}
N 270 200 270 300 {}
N 270 300 270 400 {}
N 270 400 230 400 {}
N -600 300 130 300 {}
N 270 300 400 300 {}
T {Minimum pass devices keep the held-node load low. Ron peaks at
1.3 Mohm near 0.55 V at ss_cold, and tin still settles to 0.05 mV in 70 ns.} 40 -360 0 0 0.25 0.25 {layer=8}
N 400 -100 400 100 {}
N 400 100 400 300 {}
N 400 100 700 100 {}
C {sg13g2_pr/cap_cmim.sym} -200 -340 0 0 {name=CSp
model=cap_cmim
w=1.3u
l=1.3u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
N -200 -310 -200 -290 {}
C {gnd.sym} -200 -290 0 0 {name=l20 lab=VSS global=false}
T {Slows selp_b against the
edge of selp, which kicks
a bare minimum inverter
past VDD} -170 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 500 0 0 {name=CSn
model=cap_cmim
w=1.3u
l=1.3u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
N -200 530 -200 550 {}
C {gnd.sym} -200 550 0 0 {name=l21 lab=VSS global=false}
