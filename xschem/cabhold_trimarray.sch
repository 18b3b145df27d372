v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim array, 15 units a side (written by cabhold_trimarray.py)} -600 -340 0 0 0.2 0.2 {layer=8}
T {Units are 1.15 um cap_cmim squares (2.17 fF). A selected group steps its bottom plate from VSS to vtrim on stp.} -600 -310 0 0 0.2 0.2 {layer=8}
T {NANDs: stp on the upper NMOS, a static pin on the lower one, so the series node is tied to VSS or follows the output on every stp edge.} -600 -280 0 0 0.2 0.2 {layer=8}
C {devices/iopin.sym} -500 -200 0 0 {name=p1 lab=holdp}
C {devices/iopin.sym} -500 -170 0 0 {name=p2 lab=holdn}
C {devices/ipin.sym} -500 -140 0 0 {name=p3 lab=stp}
C {devices/ipin.sym} -500 -110 0 0 {name=p4 lab=trim0}
C {devices/ipin.sym} -500 -80 0 0 {name=p5 lab=trim1}
C {devices/ipin.sym} -500 -50 0 0 {name=p6 lab=trim2}
C {devices/ipin.sym} -500 -20 0 0 {name=p7 lab=trim3}
C {devices/ipin.sym} -500 10 0 0 {name=p8 lab=trim4}
C {devices/iopin.sym} -500 40 0 0 {name=p9 lab=vtrim}
C {devices/iopin.sym} -500 70 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -500 100 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=ISP
w=0.3u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=trim4_b}
C {devices/lab_pin.sym} -20 0 2 0 {name=l2 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {minimum static gates, the trim pins are static} 90 -20 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=ISN
w=0.15u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 sig_type=std_logic lab=trim4_b}
C {devices/lab_pin.sym} -20 100 2 0 {name=l6 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=SPPA
w=0.3u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 20 230 0 0 {name=l9 sig_type=std_logic lab=stp_pb}
C {devices/lab_pin.sym} -20 200 2 0 {name=l10 sig_type=std_logic lab=stp}
C {devices/lab_pin.sym} 20 170 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 200 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=SPPB
w=0.3u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 20 330 0 0 {name=l13 sig_type=std_logic lab=stp_pb}
C {devices/lab_pin.sym} -20 300 2 0 {name=l14 sig_type=std_logic lab=trim4_b}
C {devices/lab_pin.sym} 20 270 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 300 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=SPNA
w=0.3u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 20 370 0 0 {name=l17 sig_type=std_logic lab=stp_pb}
C {devices/lab_pin.sym} -20 400 2 0 {name=l18 sig_type=std_logic lab=stp}
C {devices/lab_pin.sym} 20 430 0 0 {name=l19 sig_type=std_logic lab=sp_m}
C {devices/lab_pin.sym} 20 400 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=SPNB
w=0.3u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 20 470 0 0 {name=l21 sig_type=std_logic lab=sp_m}
C {devices/lab_pin.sym} -20 500 2 0 {name=l22 sig_type=std_logic lab=trim4_b}
C {devices/lab_pin.sym} 20 530 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 500 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=SPIP
w=0.3u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 20 630 0 0 {name=l25 sig_type=std_logic lab=stp_p}
C {devices/lab_pin.sym} -20 600 2 0 {name=l26 sig_type=std_logic lab=stp_pb}
C {devices/lab_pin.sym} 20 570 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 600 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=SPIN
w=0.15u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 20 670 0 0 {name=l29 sig_type=std_logic lab=stp_p}
C {devices/lab_pin.sym} -20 700 2 0 {name=l30 sig_type=std_logic lab=stp_pb}
C {devices/lab_pin.sym} 20 730 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 700 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=SNPA
w=0.3u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 20 830 0 0 {name=l33 sig_type=std_logic lab=stp_nb}
C {devices/lab_pin.sym} -20 800 2 0 {name=l34 sig_type=std_logic lab=stp}
C {devices/lab_pin.sym} 20 770 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 800 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=SNPB
w=0.3u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 20 930 0 0 {name=l37 sig_type=std_logic lab=stp_nb}
C {devices/lab_pin.sym} -20 900 2 0 {name=l38 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 20 870 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 900 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=SNNA
w=0.3u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 20 970 0 0 {name=l41 sig_type=std_logic lab=stp_nb}
C {devices/lab_pin.sym} -20 1000 2 0 {name=l42 sig_type=std_logic lab=stp}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l43 sig_type=std_logic lab=sn_m}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=SNNB
w=0.3u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l45 sig_type=std_logic lab=sn_m}
C {devices/lab_pin.sym} -20 1100 2 0 {name=l46 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=SNIP
w=0.3u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l49 sig_type=std_logic lab=stp_n}
C {devices/lab_pin.sym} -20 1200 2 0 {name=l50 sig_type=std_logic lab=stp_nb}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=SNIN
w=0.15u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l53 sig_type=std_logic lab=stp_n}
C {devices/lab_pin.sym} -20 1300 2 0 {name=l54 sig_type=std_logic lab=stp_nb}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=CSPB
model=cap_cmim
w=1.3u
l=1.3u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l57 sig_type=std_logic lab=stp_pb}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {damps the kick of stp's edge through the NAND, which put 0.1 V past VDD at ss_cold} 90 1380 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=CSNB
model=cap_cmim
w=1.3u
l=1.3u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l59 sig_type=std_logic lab=stp_nb}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=GP0PA
w=0.3u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 620 30 0 0 {name=l61 sig_type=std_logic lab=off_p0}
C {devices/lab_pin.sym} 580 0 2 0 {name=l62 sig_type=std_logic lab=stp_p}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 0 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=GP0PB
w=0.3u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 620 130 0 0 {name=l65 sig_type=std_logic lab=off_p0}
C {devices/lab_pin.sym} 580 100 2 0 {name=l66 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 620 70 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 100 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=GP0NA
w=0.3u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 620 170 0 0 {name=l69 sig_type=std_logic lab=off_p0}
C {devices/lab_pin.sym} 580 200 2 0 {name=l70 sig_type=std_logic lab=stp_p}
C {devices/lab_pin.sym} 620 230 0 0 {name=l71 sig_type=std_logic lab=gp0_m}
C {devices/lab_pin.sym} 620 200 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=GP0NB
w=0.3u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 620 270 0 0 {name=l73 sig_type=std_logic lab=gp0_m}
C {devices/lab_pin.sym} 580 300 2 0 {name=l74 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 620 330 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 300 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=DP0P
w=0.3u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 620 430 0 0 {name=l77 sig_type=std_logic lab=on_p0}
C {devices/lab_pin.sym} 580 400 2 0 {name=l78 sig_type=std_logic lab=off_p0}
C {devices/lab_pin.sym} 620 370 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 400 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=DP0N
w=0.15u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 620 470 0 0 {name=l81 sig_type=std_logic lab=on_p0}
C {devices/lab_pin.sym} 580 500 2 0 {name=l82 sig_type=std_logic lab=off_p0}
C {devices/lab_pin.sym} 620 530 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 500 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MTP0
w=0.5u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 620 570 0 0 {name=l85 sig_type=std_logic lab=bot_p0}
C {devices/lab_pin.sym} 580 600 2 0 {name=l86 sig_type=std_logic lab=on_p0}
C {devices/lab_pin.sym} 620 630 0 0 {name=l87 sig_type=std_logic lab=vtrim}
C {devices/lab_pin.sym} 620 600 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {NMOS-only drivers: vtrim is 0.2 V, well inside an NMOS pass range (R7)} 690 580 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MZP0
w=0.5u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 620 670 0 0 {name=l89 sig_type=std_logic lab=bot_p0}
C {devices/lab_pin.sym} 580 700 2 0 {name=l90 sig_type=std_logic lab=off_p0}
C {devices/lab_pin.sym} 620 730 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 700 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=CUP0_0
model=cap_cmim
w=1.15u
l=1.15u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {devices/lab_pin.sym} 600 770 0 0 {name=l93 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 600 830 0 0 {name=l94 sig_type=std_logic lab=bot_p0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=GP1PA
w=0.3u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l95 sig_type=std_logic lab=off_p1}
C {devices/lab_pin.sym} 1180 0 2 0 {name=l96 sig_type=std_logic lab=stp_p}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l98 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=GP1PB
w=0.3u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l99 sig_type=std_logic lab=off_p1}
C {devices/lab_pin.sym} 1180 100 2 0 {name=l100 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=GP1NA
w=0.3u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l103 sig_type=std_logic lab=off_p1}
C {devices/lab_pin.sym} 1180 200 2 0 {name=l104 sig_type=std_logic lab=stp_p}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l105 sig_type=std_logic lab=gp1_m}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=GP1NB
w=0.3u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l107 sig_type=std_logic lab=gp1_m}
C {devices/lab_pin.sym} 1180 300 2 0 {name=l108 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=DP1P
w=0.3u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l111 sig_type=std_logic lab=on_p1}
C {devices/lab_pin.sym} 1180 400 2 0 {name=l112 sig_type=std_logic lab=off_p1}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l114 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=DP1N
w=0.15u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l115 sig_type=std_logic lab=on_p1}
C {devices/lab_pin.sym} 1180 500 2 0 {name=l116 sig_type=std_logic lab=off_p1}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MTP1
w=0.5u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l119 sig_type=std_logic lab=bot_p1}
C {devices/lab_pin.sym} 1180 600 2 0 {name=l120 sig_type=std_logic lab=on_p1}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l121 sig_type=std_logic lab=vtrim}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MZP1
w=0.5u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l123 sig_type=std_logic lab=bot_p1}
C {devices/lab_pin.sym} 1180 700 2 0 {name=l124 sig_type=std_logic lab=off_p1}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=CUP1_0
model=cap_cmim
w=1.15u
l=1.15u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l127 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l128 sig_type=std_logic lab=bot_p1}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=CUP1_1
model=cap_cmim
w=1.15u
l=1.15u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l129 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l130 sig_type=std_logic lab=bot_p1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=GP2PA
w=0.3u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l131 sig_type=std_logic lab=off_p2}
C {devices/lab_pin.sym} 1780 0 2 0 {name=l132 sig_type=std_logic lab=stp_p}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l134 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 100 0 0 {name=GP2PB
w=0.3u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l135 sig_type=std_logic lab=off_p2}
C {devices/lab_pin.sym} 1780 100 2 0 {name=l136 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l137 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l138 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=GP2NA
w=0.3u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l139 sig_type=std_logic lab=off_p2}
C {devices/lab_pin.sym} 1780 200 2 0 {name=l140 sig_type=std_logic lab=stp_p}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l141 sig_type=std_logic lab=gp2_m}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=GP2NB
w=0.3u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l143 sig_type=std_logic lab=gp2_m}
C {devices/lab_pin.sym} 1780 300 2 0 {name=l144 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=DP2P
w=0.3u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l147 sig_type=std_logic lab=on_p2}
C {devices/lab_pin.sym} 1780 400 2 0 {name=l148 sig_type=std_logic lab=off_p2}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l150 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=DP2N
w=0.15u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l151 sig_type=std_logic lab=on_p2}
C {devices/lab_pin.sym} 1780 500 2 0 {name=l152 sig_type=std_logic lab=off_p2}
C {devices/lab_pin.sym} 1820 530 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 500 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MTP2
w=0.5u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l155 sig_type=std_logic lab=bot_p2}
C {devices/lab_pin.sym} 1780 600 2 0 {name=l156 sig_type=std_logic lab=on_p2}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l157 sig_type=std_logic lab=vtrim}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=MZP2
w=0.5u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 1820 670 0 0 {name=l159 sig_type=std_logic lab=bot_p2}
C {devices/lab_pin.sym} 1780 700 2 0 {name=l160 sig_type=std_logic lab=off_p2}
C {devices/lab_pin.sym} 1820 730 0 0 {name=l161 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 700 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 800 0 0 {name=CUP2_0
model=cap_cmim
w=1.15u
l=1.15u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {devices/lab_pin.sym} 1800 770 0 0 {name=l163 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 1800 830 0 0 {name=l164 sig_type=std_logic lab=bot_p2}
C {sg13g2_pr/cap_cmim.sym} 1800 900 0 0 {name=CUP2_1
model=cap_cmim
w=1.15u
l=1.15u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {devices/lab_pin.sym} 1800 870 0 0 {name=l165 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 1800 930 0 0 {name=l166 sig_type=std_logic lab=bot_p2}
C {sg13g2_pr/cap_cmim.sym} 1800 1000 0 0 {name=CUP2_2
model=cap_cmim
w=1.15u
l=1.15u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {devices/lab_pin.sym} 1800 970 0 0 {name=l167 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 1800 1030 0 0 {name=l168 sig_type=std_logic lab=bot_p2}
C {sg13g2_pr/cap_cmim.sym} 1800 1100 0 0 {name=CUP2_3
model=cap_cmim
w=1.15u
l=1.15u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {devices/lab_pin.sym} 1800 1070 0 0 {name=l169 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 1800 1130 0 0 {name=l170 sig_type=std_logic lab=bot_p2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=GP3PA
w=0.3u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l171 sig_type=std_logic lab=off_p3}
C {devices/lab_pin.sym} 2380 0 2 0 {name=l172 sig_type=std_logic lab=stp_p}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l173 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l174 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 100 0 0 {name=GP3PB
w=0.3u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 2420 130 0 0 {name=l175 sig_type=std_logic lab=off_p3}
C {devices/lab_pin.sym} 2380 100 2 0 {name=l176 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 2420 70 0 0 {name=l177 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 100 0 0 {name=l178 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=GP3NA
w=0.3u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l179 sig_type=std_logic lab=off_p3}
C {devices/lab_pin.sym} 2380 200 2 0 {name=l180 sig_type=std_logic lab=stp_p}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l181 sig_type=std_logic lab=gp3_m}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=GP3NB
w=0.3u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l183 sig_type=std_logic lab=gp3_m}
C {devices/lab_pin.sym} 2380 300 2 0 {name=l184 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l185 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=DP3P
w=0.3u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l187 sig_type=std_logic lab=on_p3}
C {devices/lab_pin.sym} 2380 400 2 0 {name=l188 sig_type=std_logic lab=off_p3}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l189 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l190 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 500 0 0 {name=DP3N
w=0.15u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 2420 470 0 0 {name=l191 sig_type=std_logic lab=on_p3}
C {devices/lab_pin.sym} 2380 500 2 0 {name=l192 sig_type=std_logic lab=off_p3}
C {devices/lab_pin.sym} 2420 530 0 0 {name=l193 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 500 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MTP3
w=0.5u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l195 sig_type=std_logic lab=bot_p3}
C {devices/lab_pin.sym} 2380 600 2 0 {name=l196 sig_type=std_logic lab=on_p3}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l197 sig_type=std_logic lab=vtrim}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 700 0 0 {name=MZP3
w=0.5u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 2420 670 0 0 {name=l199 sig_type=std_logic lab=bot_p3}
C {devices/lab_pin.sym} 2380 700 2 0 {name=l200 sig_type=std_logic lab=off_p3}
C {devices/lab_pin.sym} 2420 730 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 700 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2400 800 0 0 {name=CUP3_0
model=cap_cmim
w=1.15u
l=1.15u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {devices/lab_pin.sym} 2400 770 0 0 {name=l203 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 2400 830 0 0 {name=l204 sig_type=std_logic lab=bot_p3}
C {sg13g2_pr/cap_cmim.sym} 2400 900 0 0 {name=CUP3_1
model=cap_cmim
w=1.15u
l=1.15u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {devices/lab_pin.sym} 2400 870 0 0 {name=l205 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 2400 930 0 0 {name=l206 sig_type=std_logic lab=bot_p3}
C {sg13g2_pr/cap_cmim.sym} 2400 1000 0 0 {name=CUP3_2
model=cap_cmim
w=1.15u
l=1.15u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {devices/lab_pin.sym} 2400 970 0 0 {name=l207 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 2400 1030 0 0 {name=l208 sig_type=std_logic lab=bot_p3}
C {sg13g2_pr/cap_cmim.sym} 2400 1100 0 0 {name=CUP3_3
model=cap_cmim
w=1.15u
l=1.15u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {devices/lab_pin.sym} 2400 1070 0 0 {name=l209 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 2400 1130 0 0 {name=l210 sig_type=std_logic lab=bot_p3}
C {sg13g2_pr/cap_cmim.sym} 2400 1200 0 0 {name=CUP3_4
model=cap_cmim
w=1.15u
l=1.15u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {devices/lab_pin.sym} 2400 1170 0 0 {name=l211 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 2400 1230 0 0 {name=l212 sig_type=std_logic lab=bot_p3}
C {sg13g2_pr/cap_cmim.sym} 2400 1300 0 0 {name=CUP3_5
model=cap_cmim
w=1.15u
l=1.15u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {devices/lab_pin.sym} 2400 1270 0 0 {name=l213 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 2400 1330 0 0 {name=l214 sig_type=std_logic lab=bot_p3}
C {sg13g2_pr/cap_cmim.sym} 2400 1400 0 0 {name=CUP3_6
model=cap_cmim
w=1.15u
l=1.15u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {devices/lab_pin.sym} 2400 1370 0 0 {name=l215 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 2400 1430 0 0 {name=l216 sig_type=std_logic lab=bot_p3}
C {sg13g2_pr/cap_cmim.sym} 2400 1500 0 0 {name=CUP3_7
model=cap_cmim
w=1.15u
l=1.15u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {devices/lab_pin.sym} 2400 1470 0 0 {name=l217 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 2400 1530 0 0 {name=l218 sig_type=std_logic lab=bot_p3}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1800 0 0 {name=GN0PA
w=0.3u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l219 sig_type=std_logic lab=off_n0}
C {devices/lab_pin.sym} 580 1800 2 0 {name=l220 sig_type=std_logic lab=stp_n}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l221 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l222 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1900 0 0 {name=GN0PB
w=0.3u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 620 1930 0 0 {name=l223 sig_type=std_logic lab=off_n0}
C {devices/lab_pin.sym} 580 1900 2 0 {name=l224 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 620 1870 0 0 {name=l225 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 1900 0 0 {name=l226 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2000 0 0 {name=GN0NA
w=0.3u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 620 1970 0 0 {name=l227 sig_type=std_logic lab=off_n0}
C {devices/lab_pin.sym} 580 2000 2 0 {name=l228 sig_type=std_logic lab=stp_n}
C {devices/lab_pin.sym} 620 2030 0 0 {name=l229 sig_type=std_logic lab=gn0_m}
C {devices/lab_pin.sym} 620 2000 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2100 0 0 {name=GN0NB
w=0.3u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 620 2070 0 0 {name=l231 sig_type=std_logic lab=gn0_m}
C {devices/lab_pin.sym} 580 2100 2 0 {name=l232 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 620 2130 0 0 {name=l233 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 2100 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2200 0 0 {name=DN0P
w=0.3u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 620 2230 0 0 {name=l235 sig_type=std_logic lab=on_n0}
C {devices/lab_pin.sym} 580 2200 2 0 {name=l236 sig_type=std_logic lab=off_n0}
C {devices/lab_pin.sym} 620 2170 0 0 {name=l237 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 2200 0 0 {name=l238 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2300 0 0 {name=DN0N
w=0.15u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 620 2270 0 0 {name=l239 sig_type=std_logic lab=on_n0}
C {devices/lab_pin.sym} 580 2300 2 0 {name=l240 sig_type=std_logic lab=off_n0}
C {devices/lab_pin.sym} 620 2330 0 0 {name=l241 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 2300 0 0 {name=l242 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2400 0 0 {name=MTN0
w=0.5u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 620 2370 0 0 {name=l243 sig_type=std_logic lab=bot_n0}
C {devices/lab_pin.sym} 580 2400 2 0 {name=l244 sig_type=std_logic lab=on_n0}
C {devices/lab_pin.sym} 620 2430 0 0 {name=l245 sig_type=std_logic lab=vtrim}
C {devices/lab_pin.sym} 620 2400 0 0 {name=l246 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2500 0 0 {name=MZN0
w=0.5u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 620 2470 0 0 {name=l247 sig_type=std_logic lab=bot_n0}
C {devices/lab_pin.sym} 580 2500 2 0 {name=l248 sig_type=std_logic lab=off_n0}
C {devices/lab_pin.sym} 620 2530 0 0 {name=l249 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 2500 0 0 {name=l250 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 2600 0 0 {name=CUN0_0
model=cap_cmim
w=1.15u
l=1.15u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {devices/lab_pin.sym} 600 2570 0 0 {name=l251 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 600 2630 0 0 {name=l252 sig_type=std_logic lab=bot_n0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=GN1PA
w=0.3u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l253 sig_type=std_logic lab=off_n1}
C {devices/lab_pin.sym} 1180 1800 2 0 {name=l254 sig_type=std_logic lab=stp_n}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l255 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l256 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1900 0 0 {name=GN1PB
w=0.3u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 1220 1930 0 0 {name=l257 sig_type=std_logic lab=off_n1}
C {devices/lab_pin.sym} 1180 1900 2 0 {name=l258 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 1220 1870 0 0 {name=l259 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 1900 0 0 {name=l260 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=GN1NA
w=0.3u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 1220 1970 0 0 {name=l261 sig_type=std_logic lab=off_n1}
C {devices/lab_pin.sym} 1180 2000 2 0 {name=l262 sig_type=std_logic lab=stp_n}
C {devices/lab_pin.sym} 1220 2030 0 0 {name=l263 sig_type=std_logic lab=gn1_m}
C {devices/lab_pin.sym} 1220 2000 0 0 {name=l264 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=GN1NB
w=0.3u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 1220 2070 0 0 {name=l265 sig_type=std_logic lab=gn1_m}
C {devices/lab_pin.sym} 1180 2100 2 0 {name=l266 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 1220 2130 0 0 {name=l267 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 2100 0 0 {name=l268 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2200 0 0 {name=DN1P
w=0.3u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 1220 2230 0 0 {name=l269 sig_type=std_logic lab=on_n1}
C {devices/lab_pin.sym} 1180 2200 2 0 {name=l270 sig_type=std_logic lab=off_n1}
C {devices/lab_pin.sym} 1220 2170 0 0 {name=l271 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 2200 0 0 {name=l272 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2300 0 0 {name=DN1N
w=0.15u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 1220 2270 0 0 {name=l273 sig_type=std_logic lab=on_n1}
C {devices/lab_pin.sym} 1180 2300 2 0 {name=l274 sig_type=std_logic lab=off_n1}
C {devices/lab_pin.sym} 1220 2330 0 0 {name=l275 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 2300 0 0 {name=l276 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=MTN1
w=0.5u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 1220 2370 0 0 {name=l277 sig_type=std_logic lab=bot_n1}
C {devices/lab_pin.sym} 1180 2400 2 0 {name=l278 sig_type=std_logic lab=on_n1}
C {devices/lab_pin.sym} 1220 2430 0 0 {name=l279 sig_type=std_logic lab=vtrim}
C {devices/lab_pin.sym} 1220 2400 0 0 {name=l280 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2500 0 0 {name=MZN1
w=0.5u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 1220 2470 0 0 {name=l281 sig_type=std_logic lab=bot_n1}
C {devices/lab_pin.sym} 1180 2500 2 0 {name=l282 sig_type=std_logic lab=off_n1}
C {devices/lab_pin.sym} 1220 2530 0 0 {name=l283 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 2500 0 0 {name=l284 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 2600 0 0 {name=CUN1_0
model=cap_cmim
w=1.15u
l=1.15u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {devices/lab_pin.sym} 1200 2570 0 0 {name=l285 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 1200 2630 0 0 {name=l286 sig_type=std_logic lab=bot_n1}
C {sg13g2_pr/cap_cmim.sym} 1200 2700 0 0 {name=CUN1_1
model=cap_cmim
w=1.15u
l=1.15u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {devices/lab_pin.sym} 1200 2670 0 0 {name=l287 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 1200 2730 0 0 {name=l288 sig_type=std_logic lab=bot_n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1800 0 0 {name=GN2PA
w=0.3u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 1820 1830 0 0 {name=l289 sig_type=std_logic lab=off_n2}
C {devices/lab_pin.sym} 1780 1800 2 0 {name=l290 sig_type=std_logic lab=stp_n}
C {devices/lab_pin.sym} 1820 1770 0 0 {name=l291 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 1800 0 0 {name=l292 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1900 0 0 {name=GN2PB
w=0.3u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 1820 1930 0 0 {name=l293 sig_type=std_logic lab=off_n2}
C {devices/lab_pin.sym} 1780 1900 2 0 {name=l294 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1820 1870 0 0 {name=l295 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 1900 0 0 {name=l296 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2000 0 0 {name=GN2NA
w=0.3u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 1820 1970 0 0 {name=l297 sig_type=std_logic lab=off_n2}
C {devices/lab_pin.sym} 1780 2000 2 0 {name=l298 sig_type=std_logic lab=stp_n}
C {devices/lab_pin.sym} 1820 2030 0 0 {name=l299 sig_type=std_logic lab=gn2_m}
C {devices/lab_pin.sym} 1820 2000 0 0 {name=l300 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2100 0 0 {name=GN2NB
w=0.3u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 1820 2070 0 0 {name=l301 sig_type=std_logic lab=gn2_m}
C {devices/lab_pin.sym} 1780 2100 2 0 {name=l302 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1820 2130 0 0 {name=l303 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 2100 0 0 {name=l304 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2200 0 0 {name=DN2P
w=0.3u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 1820 2230 0 0 {name=l305 sig_type=std_logic lab=on_n2}
C {devices/lab_pin.sym} 1780 2200 2 0 {name=l306 sig_type=std_logic lab=off_n2}
C {devices/lab_pin.sym} 1820 2170 0 0 {name=l307 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 2200 0 0 {name=l308 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2300 0 0 {name=DN2N
w=0.15u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 1820 2270 0 0 {name=l309 sig_type=std_logic lab=on_n2}
C {devices/lab_pin.sym} 1780 2300 2 0 {name=l310 sig_type=std_logic lab=off_n2}
C {devices/lab_pin.sym} 1820 2330 0 0 {name=l311 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 2300 0 0 {name=l312 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2400 0 0 {name=MTN2
w=0.5u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 1820 2370 0 0 {name=l313 sig_type=std_logic lab=bot_n2}
C {devices/lab_pin.sym} 1780 2400 2 0 {name=l314 sig_type=std_logic lab=on_n2}
C {devices/lab_pin.sym} 1820 2430 0 0 {name=l315 sig_type=std_logic lab=vtrim}
C {devices/lab_pin.sym} 1820 2400 0 0 {name=l316 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2500 0 0 {name=MZN2
w=0.5u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 1820 2470 0 0 {name=l317 sig_type=std_logic lab=bot_n2}
C {devices/lab_pin.sym} 1780 2500 2 0 {name=l318 sig_type=std_logic lab=off_n2}
C {devices/lab_pin.sym} 1820 2530 0 0 {name=l319 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 2500 0 0 {name=l320 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 2600 0 0 {name=CUN2_0
model=cap_cmim
w=1.15u
l=1.15u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {devices/lab_pin.sym} 1800 2570 0 0 {name=l321 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 1800 2630 0 0 {name=l322 sig_type=std_logic lab=bot_n2}
C {sg13g2_pr/cap_cmim.sym} 1800 2700 0 0 {name=CUN2_1
model=cap_cmim
w=1.15u
l=1.15u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {devices/lab_pin.sym} 1800 2670 0 0 {name=l323 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 1800 2730 0 0 {name=l324 sig_type=std_logic lab=bot_n2}
C {sg13g2_pr/cap_cmim.sym} 1800 2800 0 0 {name=CUN2_2
model=cap_cmim
w=1.15u
l=1.15u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {devices/lab_pin.sym} 1800 2770 0 0 {name=l325 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 1800 2830 0 0 {name=l326 sig_type=std_logic lab=bot_n2}
C {sg13g2_pr/cap_cmim.sym} 1800 2900 0 0 {name=CUN2_3
model=cap_cmim
w=1.15u
l=1.15u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {devices/lab_pin.sym} 1800 2870 0 0 {name=l327 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 1800 2930 0 0 {name=l328 sig_type=std_logic lab=bot_n2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1800 0 0 {name=GN3PA
w=0.3u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 2420 1830 0 0 {name=l329 sig_type=std_logic lab=off_n3}
C {devices/lab_pin.sym} 2380 1800 2 0 {name=l330 sig_type=std_logic lab=stp_n}
C {devices/lab_pin.sym} 2420 1770 0 0 {name=l331 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 1800 0 0 {name=l332 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1900 0 0 {name=GN3PB
w=0.3u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 2420 1930 0 0 {name=l333 sig_type=std_logic lab=off_n3}
C {devices/lab_pin.sym} 2380 1900 2 0 {name=l334 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 2420 1870 0 0 {name=l335 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 1900 0 0 {name=l336 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2000 0 0 {name=GN3NA
w=0.3u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 2420 1970 0 0 {name=l337 sig_type=std_logic lab=off_n3}
C {devices/lab_pin.sym} 2380 2000 2 0 {name=l338 sig_type=std_logic lab=stp_n}
C {devices/lab_pin.sym} 2420 2030 0 0 {name=l339 sig_type=std_logic lab=gn3_m}
C {devices/lab_pin.sym} 2420 2000 0 0 {name=l340 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2100 0 0 {name=GN3NB
w=0.3u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 2420 2070 0 0 {name=l341 sig_type=std_logic lab=gn3_m}
C {devices/lab_pin.sym} 2380 2100 2 0 {name=l342 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 2420 2130 0 0 {name=l343 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 2100 0 0 {name=l344 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2200 0 0 {name=DN3P
w=0.3u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 2420 2230 0 0 {name=l345 sig_type=std_logic lab=on_n3}
C {devices/lab_pin.sym} 2380 2200 2 0 {name=l346 sig_type=std_logic lab=off_n3}
C {devices/lab_pin.sym} 2420 2170 0 0 {name=l347 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 2200 0 0 {name=l348 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2300 0 0 {name=DN3N
w=0.15u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 2420 2270 0 0 {name=l349 sig_type=std_logic lab=on_n3}
C {devices/lab_pin.sym} 2380 2300 2 0 {name=l350 sig_type=std_logic lab=off_n3}
C {devices/lab_pin.sym} 2420 2330 0 0 {name=l351 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 2300 0 0 {name=l352 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2400 0 0 {name=MTN3
w=0.5u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 2420 2370 0 0 {name=l353 sig_type=std_logic lab=bot_n3}
C {devices/lab_pin.sym} 2380 2400 2 0 {name=l354 sig_type=std_logic lab=on_n3}
C {devices/lab_pin.sym} 2420 2430 0 0 {name=l355 sig_type=std_logic lab=vtrim}
C {devices/lab_pin.sym} 2420 2400 0 0 {name=l356 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2500 0 0 {name=MZN3
w=0.5u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {devices/lab_pin.sym} 2420 2470 0 0 {name=l357 sig_type=std_logic lab=bot_n3}
C {devices/lab_pin.sym} 2380 2500 2 0 {name=l358 sig_type=std_logic lab=off_n3}
C {devices/lab_pin.sym} 2420 2530 0 0 {name=l359 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 2500 0 0 {name=l360 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2400 2600 0 0 {name=CUN3_0
model=cap_cmim
w=1.15u
l=1.15u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {devices/lab_pin.sym} 2400 2570 0 0 {name=l361 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 2400 2630 0 0 {name=l362 sig_type=std_logic lab=bot_n3}
C {sg13g2_pr/cap_cmim.sym} 2400 2700 0 0 {name=CUN3_1
model=cap_cmim
w=1.15u
l=1.15u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {devices/lab_pin.sym} 2400 2670 0 0 {name=l363 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 2400 2730 0 0 {name=l364 sig_type=std_logic lab=bot_n3}
C {sg13g2_pr/cap_cmim.sym} 2400 2800 0 0 {name=CUN3_2
model=cap_cmim
w=1.15u
l=1.15u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {devices/lab_pin.sym} 2400 2770 0 0 {name=l365 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 2400 2830 0 0 {name=l366 sig_type=std_logic lab=bot_n3}
C {sg13g2_pr/cap_cmim.sym} 2400 2900 0 0 {name=CUN3_3
model=cap_cmim
w=1.15u
l=1.15u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {devices/lab_pin.sym} 2400 2870 0 0 {name=l367 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 2400 2930 0 0 {name=l368 sig_type=std_logic lab=bot_n3}
C {sg13g2_pr/cap_cmim.sym} 2400 3000 0 0 {name=CUN3_4
model=cap_cmim
w=1.15u
l=1.15u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {devices/lab_pin.sym} 2400 2970 0 0 {name=l369 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 2400 3030 0 0 {name=l370 sig_type=std_logic lab=bot_n3}
C {sg13g2_pr/cap_cmim.sym} 2400 3100 0 0 {name=CUN3_5
model=cap_cmim
w=1.15u
l=1.15u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {devices/lab_pin.sym} 2400 3070 0 0 {name=l371 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 2400 3130 0 0 {name=l372 sig_type=std_logic lab=bot_n3}
C {sg13g2_pr/cap_cmim.sym} 2400 3200 0 0 {name=CUN3_6
model=cap_cmim
w=1.15u
l=1.15u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {devices/lab_pin.sym} 2400 3170 0 0 {name=l373 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 2400 3230 0 0 {name=l374 sig_type=std_logic lab=bot_n3}
C {sg13g2_pr/cap_cmim.sym} 2400 3300 0 0 {name=CUN3_7
model=cap_cmim
w=1.15u
l=1.15u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {devices/lab_pin.sym} 2400 3270 0 0 {name=l375 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 2400 3330 0 0 {name=l376 sig_type=std_logic lab=bot_n3}
