v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1300 -250 0 0 {name=p1 lab=inp}
C {ipin.sym} -1300 -210 0 0 {name=p2 lab=inn}
C {ipin.sym} -1300 -40 0 0 {name=p3 lab=buf_en}
C {opin.sym} 1120 0 0 0 {name=p4 lab=out}
C {iopin.sym} -1300 -400 0 1 {name=p5 lab=VDD}
C {iopin.sym} -1300 340 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 -100 0 0 {name=MINVP
w=0.6u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 20 0 0 {name=MINVN
w=0.3u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -300 0 0 {name=MSW
w=2u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/rppd.sym} -580 -150 0 1 {name=RREF1
w=0.5u
l=24u
model=rppd
body=VSS
value=12.5k
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"
}
C {sg13g2_pr/rppd.sym} -580 -70 0 1 {name=RREF2
w=0.5u
l=24u
model=rppd
body=VSS
value=12.5k
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"
}
C {sg13g2_pr/rppd.sym} -540 -70 0 0 {name=RREF3
w=0.5u
l=24u
model=rppd
body=VSS
value=12.5k
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"
}
C {sg13g2_pr/rppd.sym} -540 -150 0 0 {name=RREF4
w=0.5u
l=24u
model=rppd
body=VSS
value=12.5k
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"
}
C {sg13g2_pr/rppd.sym} -540 -230 0 0 {name=RREF5
w=0.5u
l=24u
model=rppd
body=VSS
value=12.5k
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"
}
C {sg13g2_pr/rppd.sym} -380 -230 0 0 {name=RREF6
w=0.5u
l=24u
model=rppd
body=VSS
value=12.5k
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"
}
C {sg13g2_pr/rppd.sym} -380 -150 0 0 {name=RREF7
w=0.5u
l=24u
model=rppd
body=VSS
value=12.5k
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"
}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 160 0 1 {name=M8
w=4u
l=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 160 0 0 {name=MPD1
w=0.3u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 160 0 0 {name=M5
w=2u
l=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 1 {name=M1
w=4u
l=0.13u
ng=2
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 0 0 0 {name=M2
w=4u
l=0.13u
ng=2
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -300 0 0 {name=M4
w=2u
l=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -300 0 1 {name=M3
w=2u
l=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_pmos.sym} 430 -300 0 0 {name=MPU1
w=0.3u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_pmos.sym} -170 -300 0 0 {name=MPU2
w=0.3u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=M6
w=40u
l=0.2u
ng=8
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 160 0 0 {name=M7
w=40u
l=1u
ng=10
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 160 0 0 {name=MPD2
w=1u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/rppd.sym} 560 -110 0 1 {name=RZ1
w=0.5u
l=19u
model=rppd
body=VSS
value=10k
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"
}
C {sg13g2_pr/rppd.sym} 590 -50 3 0 {name=RZ2
w=0.5u
l=19u
model=rppd
body=VSS
value=10k
spiceprefix=X
b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"
}
C {sg13g2_pr/cap_cmim.sym} 690 -50 3 0 {name=CC
model=cap_cmim
w=18.3u
l=18.3u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
T {Two-stage Miller amplifier, powered down by buf_en} -1300 -620 0 0 0.5 0.5 {layer=4}
T {The unity-gain connection (out to inn) is made in the top level, so the stability bench can open the loop.} -1300 -570 0 0 0.25 0.25 {layer=8}
N -1300 -400 -1080 -400 {}
N -1080 -400 -580 -400 {}
N -580 -400 -150 -400 {}
N -150 -400 0 -400 {}
N 0 -400 300 -400 {}
N 300 -400 450 -400 {}
N 450 -400 720 -400 {}
N -1080 -130 -1080 -400 {}
N -1080 -100 -1060 -100 {}
N -1060 -100 -1060 -130 {}
N -1060 -130 -1080 -130 {}
N -1080 20 -1060 20 {}
N -1060 20 -1060 50 {}
N -1060 50 -1080 50 {}
C {gnd.sym} -1080 70 0 0 {name=l1 lab=VSS global=false}
N -1080 50 -1080 70 {}
N -1300 -40 -1140 -40 {}
N -1120 -100 -1140 -100 {}
N -1140 -100 -1140 -40 {}
N -1140 -40 -1140 20 {}
N -1140 20 -1120 20 {}
N -1080 -70 -1080 -40 {}
N -1080 -40 -1080 -10 {}
N -1080 -40 -900 -40 {}
C {lab_wire.sym} -990 -40 0 0 {name=l2 sig_type=std_logic lab=en_b}
T {MINVP, MINVN: enable
inverter, minimum size} -1250 110 0 0 0.2 0.2 {layer=8}
N -900 -300 -900 -40 {}
N -900 -40 -900 160 {}
N -580 -330 -580 -400 {}
N -580 -300 -560 -300 {}
N -560 -300 -560 -330 {}
N -560 -330 -580 -330 {}
N -900 -300 -620 -300 {}
N -580 -270 -580 -180 {}
C {lab_wire.sym} -580 -225 3 0 {name=l3 sig_type=std_logic lab=rtop}
T {MSW: reference switch,
drops about 10 mV at 10 uA} -880 -280 0 0 0.2 0.2 {layer=8}
T {RREF1 to RREF7: one 168 um rppd drawn as seven straight
24 um strips in series, about 88 kohm. (VDD - VGS) / R sets
near 9.7 uA at tt, 7.1 uA at ss_cold and 12.8 uA at ff_hot} -360 -100 0 0 0.2 0.2 {layer=8}
N -580 -120 -580 -100 {}
N -580 -40 -540 -40 {}
N -540 -120 -540 -100 {}
N -540 -200 -540 -180 {}
N -540 -260 -380 -260 {}
N -380 -200 -380 -180 {}
N -380 -120 -380 100 {}
N -380 100 -520 100 {}
N -580 100 -580 130 {}
C {lab_wire.sym} -380 0 3 0 {name=l4 sig_type=std_logic lab=nbias}
N -580 160 -600 160 {}
N -600 160 -600 190 {}
N -600 190 -580 190 {}
C {gnd.sym} -580 210 0 0 {name=l5 lab=VSS global=false}
N -580 190 -580 210 {}
N -540 160 -520 160 {}
N -520 160 -520 100 {}
N -520 100 -580 100 {}
N -520 160 -520 240 {}
T {M8: reference diode,
same finger as the sink} -500 40 0 0 0.2 0.2 {layer=8}
N -720 160 -700 160 {}
N -700 160 -700 190 {}
N -700 190 -720 190 {}
C {gnd.sym} -720 210 0 0 {name=l6 lab=VSS global=false}
N -720 190 -720 210 {}
N -720 130 -720 100 {}
N -720 100 -580 100 {}
N -900 160 -760 160 {}
T {MPD1: holds nbias at VSS in power-down,
so the tail and sink are off} -900 280 0 0 0.2 0.2 {layer=8}
N -520 240 90 240 {}
N 90 240 660 240 {}
N -150 -330 -150 -400 {}
N 0 -330 0 -400 {}
N 300 -330 300 -400 {}
N 450 -330 450 -400 {}
N -150 -300 -130 -300 {}
N -130 -300 -130 -330 {}
N -130 -330 -150 -330 {}
N 0 -300 -20 -300 {}
N -20 -300 -20 -330 {}
N -20 -330 0 -330 {}
N 300 -300 320 -300 {}
N 320 -300 320 -330 {}
N 320 -330 300 -330 {}
N 450 -300 470 -300 {}
N 470 -300 470 -330 {}
N 470 -330 450 -330 {}
N -190 -300 -210 -300 {}
N -210 -300 -210 -360 {}
C {lab_pin.sym} -210 -360 0 0 {name=l8 sig_type=std_logic lab=buf_en}
N 410 -300 390 -300 {}
N 390 -300 390 -360 {}
C {lab_pin.sym} 390 -360 0 0 {name=l9 sig_type=std_logic lab=buf_en}
N 40 -300 150 -300 {}
N 150 -300 260 -300 {}
N 150 -300 150 -250 {}
N 150 -250 0 -250 {}
N 0 -270 0 -250 {}
N 0 -250 0 -200 {}
N 0 -200 0 -30 {}
C {lab_wire.sym} 0 -120 3 0 {name=l10 sig_type=std_logic lab=mg}
N -150 -270 -150 -200 {}
N -150 -200 0 -200 {}
T {M3, M4: mirror load, long L for output resistance.
MPU1, MPU2: power-down pull-ups, turn M6 and the mirror off.} -300 -520 0 0 0.2 0.2 {layer=8}
N 0 0 50 0 {}
C {lab_pin.sym} 50 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 300 0 210 0 {}
C {lab_pin.sym} 210 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
N -40 0 -70 0 {}
C {lab_pin.sym} -70 0 0 0 {name=l13 sig_type=std_logic lab=inn}
N 340 0 370 0 {}
C {lab_pin.sym} 370 0 0 1 {name=l14 sig_type=std_logic lab=inp}
N 0 30 0 80 {}
N 0 80 150 80 {}
N 150 80 300 80 {}
N 300 80 300 30 {}
C {lab_wire.sym} 60 80 0 0 {name=l15 sig_type=std_logic lab=tail}
N 150 160 170 160 {}
N 170 160 170 190 {}
N 170 190 150 190 {}
C {gnd.sym} 150 210 0 0 {name=l17 lab=VSS global=false}
N 150 190 150 210 {}
N 150 130 150 80 {}
N 110 160 90 160 {}
N 90 160 90 240 {}
T {M5: tail, half an M8 finger (about 5 uA), still saturated at 70 mV (ss_cold, 0.55 V in).
M1, M2: input pair in weak inversion at 2.5 uA a side, so the tail keeps 70 mV at ss_cold
with 0.55 V in. 4u x 0.13u keeps the input near 3 fF.} -300 340 0 0 0.2 0.2 {layer=8}
N 300 -270 300 -150 {}
N 300 -150 300 -30 {}
N 300 -150 450 -150 {}
N 450 -150 560 -150 {}
N 450 -270 450 -150 {}
C {lab_wire.sym} 380 -150 0 0 {name=l18 sig_type=std_logic lab=o1}
N 720 -330 720 -400 {}
N 720 -300 740 -300 {}
N 740 -300 740 -330 {}
N 740 -330 720 -330 {}
N 560 -150 560 -300 {}
N 560 -300 680 -300 {}
N 560 -150 560 -140 {}
N 560 -80 560 -50 {}
N 620 -50 660 -50 {}
C {lab_wire.sym} 640 -50 0 0 {name=l20 sig_type=std_logic lab=nz}
T {M6: output device. gm near 1.5 mS at 110 uA puts the output pole
near 12 MHz with 20 pF. L=0.2u keeps its off leakage under 0.1 uA
at ff_hot.} 780 -290 0 0 0.2 0.2 {layer=8}
T {RZ1, RZ2: two 19 um strips, about 20 kohm, well above 1/gm6,
so the zero lands near UGF and adds lead.
CC: 0.5 pF Miller cap, UGF near 11 MHz
at tt, 8.5 MHz at ss_cold.} 760 -180 0 0 0.2 0.2 {layer=8}
N 720 -270 720 -50 {}
N 720 -50 720 0 {}
N 720 0 720 80 {}
N 720 80 720 130 {}
N 720 160 740 160 {}
N 740 160 740 190 {}
N 740 190 720 190 {}
C {gnd.sym} 720 210 0 0 {name=l21 lab=VSS global=false}
N 720 190 720 210 {}
N 680 160 660 160 {}
N 660 160 660 240 {}
N 920 160 940 160 {}
N 940 160 940 190 {}
N 940 190 920 190 {}
C {gnd.sym} 920 210 0 0 {name=l22 lab=VSS global=false}
N 920 190 920 210 {}
N 720 80 920 80 {}
N 920 80 920 130 {}
N 880 160 860 160 {}
C {lab_pin.sym} 860 160 0 0 {name=l23 sig_type=std_logic lab=en_b}
T {M7: sink, ten M8 fingers for about 110 uA,
so 20 pF slews down at 5 V/us.
MPD2: parks the output at VSS in power-down.} 700 260 0 0 0.2 0.2 {layer=8}
N 720 0 1120 0 {}
N -960 -40 -960 0 {}
C {sg13g2_pr/cap_cmim.sym} -960 30 0 0 {name=CEN
model=cap_cmim
w=3.5u
l=3.5u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
N -960 60 -960 80 {}
C {gnd.sym} -960 80 0 0 {name=l40 lab=VSS global=false}
T {CEN: damps the kick of buf_en's
edge, which lifted en_b past VDD} -940 50 0 0 0.2 0.2 {layer=8}
