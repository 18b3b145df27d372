v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1250 -760 0 1 {name=p1 lab=vin}
C {iopin.sym} 1040 -760 0 0 {name=p2 lab=hold}
C {ipin.sym} -1250 -320 0 0 {name=p3 lab=trk}
C {ipin.sym} -1250 -280 0 0 {name=p4 lab=trkb}
C {ipin.sym} -1250 -240 0 0 {name=p5 lab=dis}
C {ipin.sym} -1250 -200 0 0 {name=p6 lab=gndp}
C {ipin.sym} -1250 -160 0 0 {name=p7 lab=dbl}
C {ipin.sym} -1250 -120 0 0 {name=p8 lab=dblb}
C {opin.sym} 1040 -560 0 0 {name=p9 lab=g}
C {iopin.sym} -1250 -40 0 1 {name=p10 lab=VDD}
C {iopin.sym} -1250 0 0 1 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -740 3 0 {name=MS
w=3.4u
l=0.13u
ng=2
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 160 3 0 {name=MB
w=2u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 210 0 0 {name=MG
w=0.3u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/cap_cmim.sym} -300 -10 0 0 {name=CB
model=cap_cmim
w=20.5u
l=20.5u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -220 2 0 {name=MP
w=1.5u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 70 0 0 {name=MLPN
w=0.5u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -90 0 0 {name=MLPP
w=0.6u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 70 0 1 {name=MLWN
w=0.5u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -90 0 1 {name=MLWP
w=0.5u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/cap_cmim.sym} 80 70 0 0 {name=CKW
model=cap_cmim
w=4u
l=4u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {sg13g2_pr/cap_cmim.sym} 520 30 0 1 {name=CKP
model=cap_cmim
w=6u
l=6u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -470 0 0 {name=MK
w=20u
l=0.3u
ng=4
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -390 0 0 {name=MXU
w=0.5u
l=0.13u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -270 0 0 {name=MD
w=0.3u
l=0.6u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -270 0 0 {name=MDF
w=0.5u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -400 0 0 {name=MC
w=2u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} -780 -500 0 0 {name=MN1
w=0.5u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} -980 -500 0 1 {name=MN2
w=0.5u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/cap_cmim.sym} -760 -330 0 0 {name=CD1
model=cap_cmim
w=4u
l=4u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {sg13g2_pr/cap_cmim.sym} -1000 -250 0 1 {name=CD2
model=cap_cmim
w=4u
l=4u
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"
}
C {sg13g2_pr/sg13_lv_nmos.sym} -660 -330 0 0 {name=MCL1
w=0.3u
l=0.3u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {sg13g2_pr/sg13_lv_nmos.sym} -660 -230 0 0 {name=MCL2
w=0.3u
l=0.3u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
T {Bootstrapped switch, one side} -1260 -980 0 0 0.5 0.5 {layer=4}
T {In track the floating latch closes MP and MB, so CB sits between vin and g and lifts the gate of MS to vin + k*VDD.
In hold MK, MD and MDF pull g down, MG grounds b, and the doubler charges CB back to VDD through MC.} -1260 -930 0 0 0.25 0.25 {layer=8}
N -60 -760 -60 -830 {}
C {lab_pin.sym} -60 -830 0 1 {name=l1 sig_type=std_logic lab=VSS}
N -1250 -760 -1160 -760 {}
N -1160 -760 -90 -760 {}
N -30 -760 1040 -760 {}
T {MS: 3.4u keeps its channel charge small, since the share of it that
reaches Cs depends on vin at ff_hot. Ron near 400 ohm at ss_cold.} 20 -850 0 0 0.25 0.25 {layer=8}
N -60 -720 -60 -560 {}
N -60 -560 -60 -250 {}
N -60 -560 720 -560 {}
N 720 -560 1040 -560 {}
C {vdd.sym} -1000 -550 0 0 {name=l3 lab=VDD global=false}
N -1000 -550 -1000 -530 {}
C {vdd.sym} -760 -550 0 0 {name=l4 lab=VDD global=false}
N -760 -550 -760 -530 {}
N -1000 -500 -1050 -500 {}
C {lab_pin.sym} -1050 -500 0 0 {name=l5 sig_type=std_logic lab=VSS}
N -760 -500 -710 -500 {}
C {lab_pin.sym} -710 -500 0 1 {name=l6 sig_type=std_logic lab=VSS}
N -960 -500 -920 -500 {}
N -920 -500 -840 -440 {}
N -840 -440 -760 -440 {}
N -800 -500 -840 -500 {}
N -840 -500 -920 -440 {}
N -920 -440 -1000 -440 {}
N -1000 -470 -1000 -440 {}
N -1000 -440 -1000 -280 {}
N -760 -470 -760 -440 {}
N -760 -440 -760 -400 {}
N -760 -400 -760 -360 {}
C {lab_wire.sym} -1000 -400 3 0 {name=l7 sig_type=std_logic lab=d2}
C {lab_wire.sym} -760 -460 3 0 {name=l8 sig_type=std_logic lab=d1}
N -1000 -220 -1000 -190 {}
C {lab_pin.sym} -1000 -190 0 0 {name=l9 sig_type=std_logic lab=dblb}
N -760 -300 -760 -270 {}
C {lab_pin.sym} -760 -270 0 0 {name=l10 sig_type=std_logic lab=dbl}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -600 0 1 {name=MH1
w=0.3u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {vdd.sym} -620 -660 0 0 {name=l40 lab=VDD global=false}
N -620 -660 -620 -645 {}
N -620 -645 -620 -630 {}
N -580 -600 -580 -645 {}
N -580 -645 -620 -645 {}
N -620 -600 -700 -600 {}
C {lab_pin.sym} -700 -600 0 0 {name=l41 sig_type=std_logic lab=VSS}
N -620 -570 -620 -400 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -600 0 0 {name=MH2
w=0.3u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
C {vdd.sym} -480 -660 0 0 {name=l42 lab=VDD global=false}
N -480 -660 -480 -645 {}
N -480 -645 -480 -630 {}
N -520 -600 -520 -645 {}
N -520 -645 -480 -645 {}
N -480 -600 -450 -600 {}
C {lab_pin.sym} -450 -600 0 1 {name=l43 sig_type=std_logic lab=VSS}
N -480 -570 -480 -540 {}
C {lab_pin.sym} -480 -540 0 1 {name=l44 sig_type=std_logic lab=d2}
T {MH1, MH2: hold d1 and d2 a little under VDD while the clock is stopped,
so the first edge after a pause cannot pull d1 or d2 below ground.
Off whenever the doubler node is at or above VDD.} -700 -745 0 0 0.25 0.25 {layer=8}
T {MN1, MN2: cross-coupled doubler} -1140 -660 0 0 0.25 0.25 {layer=8}
T {CD1, CD2: 25 fF against about 22 fF on d1 with its drawn wiring,
eta near 0.5, below k (R4)} -1100 -150 0 0 0.25 0.25 {layer=8}
N -760 -400 -640 -400 {}
N -640 -400 -620 -400 {}
N -620 -400 -520 -400 {}
C {vdd.sym} -480 -450 0 0 {name=l11 lab=VDD global=false}
N -480 -450 -480 -430 {}
N -480 -400 -430 -400 {}
C {lab_pin.sym} -430 -400 0 1 {name=l12 sig_type=std_logic lab=VSS}
N -480 -370 -480 -160 {}
T {MC: charges CB
to VDD in hold} -420 -470 0 0 0.25 0.25 {layer=8}
N -640 -400 -640 -380 {}
N -640 -380 -640 -360 {}
N -640 -380 -700 -380 {}
N -700 -380 -700 -330 {}
N -700 -330 -680 -330 {}
N -640 -300 -640 -280 {}
N -640 -280 -640 -260 {}
N -640 -280 -700 -280 {}
N -700 -280 -700 -230 {}
N -700 -230 -680 -230 {}
C {lab_wire.sym} -700 -280 0 1 {name=l13 sig_type=std_logic lab=dm}
N -640 -330 -590 -330 {}
C {lab_pin.sym} -590 -330 0 1 {name=l14 sig_type=std_logic lab=VSS}
N -640 -230 -590 -230 {}
C {lab_pin.sym} -590 -230 0 1 {name=l15 sig_type=std_logic lab=VSS}
N -640 -200 -640 -160 {}
T {MCL1, MCL2: two-diode clamp from d1 to t, long for a low threshold.
Bounds the VGS of MC near 1.35 V at ss_cold while CB is still empty
after power-up (C4)} -900 -120 0 0 0.25 0.25 {layer=8}
N -640 -160 -480 -160 {}
N -480 -160 -300 -160 {}
N -300 -160 -60 -160 {}
N -60 -160 200 -160 {}
N 200 -160 400 -160 {}
C {lab_wire.sym} -560 -160 0 0 {name=l16 sig_type=std_logic lab=t}
N -300 -40 -300 -160 {}
N -300 20 -300 140 {}
T {CB: about 640 fF, k near 0.86 at 1.32 V with the drawn wiring on g, t and w,
sized with MS so MK and MS see no more than before} -320 40 0 1 0.25 0.25 {layer=8}
N -1160 -760 -1160 140 {}
N -1160 140 -730 140 {}
N -700 140 -700 80 {}
C {lab_pin.sym} -700 80 0 1 {name=l18 sig_type=std_logic lab=VSS}
N -700 180 -700 210 {}
C {lab_pin.sym} -700 210 0 0 {name=l19 sig_type=std_logic lab=w}
T {MB: bottom plate to vin, gated by the floating
latch so it opens before the gate falls. 2u, so that b follows
an input falling 0.8 V in 1 ns closely enough to keep w within 1.4 V of it} -1100 250 0 0 0.25 0.25 {layer=8}
N -670 140 -560 140 {}
N -560 140 -300 140 {}
N -300 140 200 140 {}
N 200 140 400 140 {}
C {lab_wire.sym} -620 140 0 0 {name=l20 sig_type=std_logic lab=b}
N -560 140 -560 180 {}
N -560 210 -540 210 {}
N -540 210 -540 240 {}
N -540 240 -560 240 {}
C {gnd.sym} -560 260 0 0 {name=l21 lab=VSS global=false}
N -560 240 -560 260 {}
N -600 210 -620 210 {}
C {lab_pin.sym} -620 210 0 0 {name=l22 sig_type=std_logic lab=gndp}
T {MG: grounds the bottom plate after cut-off,
slow enough for the floating latch to follow t. 0.3u, because the
drawn CKP loads p and let it lag b by 1.41 V with 0.5u} -520 280 0 0 0.25 0.25 {layer=8}
N -60 -190 -60 -160 {}
N -60 -220 -80 -220 {}
N -80 -220 -80 -190 {}
N -80 -190 -60 -190 {}
N -20 -220 0 -220 {}
C {lab_pin.sym} 0 -220 0 1 {name=l24 sig_type=std_logic lab=p}
T {MP: well tied to t. Its gate is at b in track (R1) and at t from
the first hold step (R2). 1.5u keeps the gate rise near 1 ns
and the kick on g near 50 mV.} 20 -330 0 0 0.25 0.25 {layer=8}
N 200 -120 200 -160 {}
N 400 -120 400 -160 {}
N 200 100 200 140 {}
N 400 100 400 140 {}
N 200 -90 220 -90 {}
N 220 -90 220 -120 {}
N 220 -120 200 -120 {}
N 400 -90 380 -90 {}
N 380 -90 380 -120 {}
N 380 -120 400 -120 {}
N 200 70 240 70 {}
C {lab_pin.sym} 240 70 0 1 {name=l25 sig_type=std_logic lab=VSS}
N 400 70 360 70 {}
C {lab_pin.sym} 360 70 0 0 {name=l26 sig_type=std_logic lab=VSS}
N 200 -60 200 -30 {}
N 200 -30 200 40 {}
N 400 -60 400 10 {}
N 400 10 400 40 {}
N 200 -30 460 -30 {}
N 460 -30 520 -30 {}
N 440 -90 460 -90 {}
N 460 -90 460 -30 {}
N 460 -30 460 70 {}
N 460 70 440 70 {}
N 400 10 140 10 {}
N 140 10 80 10 {}
N 160 -90 140 -90 {}
N 140 -90 140 10 {}
N 140 10 140 70 {}
N 140 70 160 70 {}
N 520 -30 520 0 {}
N 520 60 520 80 {}
C {lab_pin.sym} 520 80 0 1 {name=l27 sig_type=std_logic lab=trkb}
N 80 10 80 40 {}
N 80 100 80 120 {}
C {lab_pin.sym} 80 120 0 0 {name=l28 sig_type=std_logic lab=trk}
C {lab_wire.sym} 300 -30 0 0 {name=l29 sig_type=std_logic lab=p}
C {lab_wire.sym} 300 10 0 0 {name=l30 sig_type=std_logic lab=w}
T {Floating latch: its rails are t and b, so no device sees more than the boost voltage.
trk and trkb kick it through CKW and CKP on both clock edges, setting its state every cycle.
MLPN holds p at b while the bottom plate rises to vin. MLWP holds w, the gate of MB, at t in track.
MLPP pulls p down with t, and MLWN w with b, when the bottom plate is grounded; wider, the kicks no longer flip the latch.
CKW: 27 fF kick, about 1.3 times the load on w. CKP: 59 fF kick, near twice the load on p (MP gate).
Both loads include about 11 fF of drawn wiring. At 3u and 4u the extracted core's latch no longer flipped at tt.
CKW hangs on t in track, so it is kept smaller than CKP, which hangs on b.} 120 190 0 0 0.25 0.25 {layer=8}
N 720 -560 720 -500 {}
N 680 -470 660 -470 {}
C {lab_pin.sym} 660 -470 0 0 {name=l31 sig_type=std_logic lab=VDD}
N 720 -470 770 -470 {}
C {lab_pin.sym} 770 -470 0 1 {name=l32 sig_type=std_logic lab=VSS}
N 720 -440 720 -360 {}
N 720 -360 720 -300 {}
C {lab_wire.sym} 720 -400 3 0 {name=l33 sig_type=std_logic lab=x}
C {vdd.sym} 840 -440 0 0 {name=l34 lab=VDD global=false}
N 840 -440 840 -420 {}
N 840 -390 860 -390 {}
N 860 -390 860 -420 {}
N 860 -420 840 -420 {}
N 800 -390 780 -390 {}
C {lab_pin.sym} 780 -390 0 0 {name=l35 sig_type=std_logic lab=dis}
N 720 -360 840 -360 {}
N 840 -360 920 -360 {}
N 920 -360 920 -300 {}
N 720 -270 740 -270 {}
N 740 -270 740 -240 {}
N 740 -240 720 -240 {}
C {gnd.sym} 720 -220 0 0 {name=l36 lab=VSS global=false}
N 720 -240 720 -220 {}
N 920 -270 940 -270 {}
N 940 -270 940 -240 {}
N 940 -240 920 -240 {}
C {gnd.sym} 920 -220 0 0 {name=l37 lab=VSS global=false}
N 920 -240 920 -220 {}
N 680 -270 660 -270 {}
C {lab_pin.sym} 660 -270 0 0 {name=l38 sig_type=std_logic lab=dis}
N 880 -270 860 -270 {}
C {lab_pin.sym} 860 -270 0 0 {name=l39 sig_type=std_logic lab=dbl}
T {MK: cascode. L=0.3u has a lower threshold than 0.13u, so it carries
the discharge current with x near 0.9 V, and g - x stays under 1.35 V (R3).
MXU: holds x at VDD in track, so MK has VGS = 0.
MD: current-limited pull-down, about 100 uA, switched on by dis with trkb.
MK conducts only once MD has pulled x a threshold below VDD, so MP opens first.
0.3/0.6 keeps 0.6/1.2's current with a quarter of the gate, whose
rise kicked x 0.09 V above VDD.
MDF: finishes the discharge once g is low, so the held node is isolated
from input steps.} 700 -200 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -90 0 1 {name=MLH
w=0.3u
l=0.13u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"
}
N 520 -30 640 -30 {}
N 640 -60 640 -30 {}
N 640 -150 640 -135 {}
N 640 -135 640 -120 {}
N 680 -90 680 -135 {}
N 680 -135 640 -135 {}
N 640 -90 600 -90 {}
C {lab_pin.sym} 640 -150 0 0 {name=l45 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 600 -90 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {MLH: diode from trkb to p. While clk stands low it holds p
within a threshold of VDD, so the latch takes its hold state
at power-up too. Off in track, with p at or above trkb.} 680 100 0 0 0.25 0.25 {layer=8}
