v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -440 -300 0 0 {name=p1 lab=rfp}
C {ipin.sym} -440 300 0 0 {name=p2 lab=rfn}
C {opin.sym} 700 0 0 0 {name=p3 lab=outp}
C {opin.sym} 1180 0 0 0 {name=p4 lab=outn}
C {ipin.sym} -440 0 0 0 {name=p5 lab=vg}
C {ipin.sym} 80 0 0 0 {name=p6 lab=cal}
C {iopin.sym} 480 360 0 1 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -270 0 0 {name=Ccouple_p model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 270 2 0 {name=Ccouple_n model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -200 -200 0 0 {name=Cgate_p model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -200 200 2 0 {name=Cgate_n model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -200 -60 0 0 {name=Rgate_p w=0.5e-6 l=31e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -200 60 2 0 {name=Rgate_n w=0.5e-6 l=31e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=Mcal l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -110 0 0 {name=Mcross_p l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 110 2 1 {name=Mcross_n l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -110 0 0 {name=Mstraight_p l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 110 2 1 {name=Mstraight_n l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -240 -120 0 0 {name=l1 lab=gp}
C {lab_pin.sym} -240 120 0 0 {name=l2 lab=gn}
C {lab_pin.sym} 180 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 620 -110 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 620 110 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 1100 -110 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 1100 110 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 540 -110 0 0 {name=l8 lab=gn}
C {lab_pin.sym} 540 110 0 0 {name=l9 lab=gp}
C {lab_pin.sym} 1020 -110 0 0 {name=l10 lab=gp}
C {lab_pin.sym} 1020 110 0 0 {name=l11 lab=gn}
C {lab_pin.sym} 400 -240 0 1 {name=l12 lab=xp}
C {lab_pin.sym} 400 240 0 1 {name=l13 lab=xn}
N -440 -300 -200 -300 {}
N -200 -300 0 -300 {}
N -440 300 -200 300 {}
N -200 300 0 300 {}
N -200 -300 -200 -230 {}
N -200 230 -200 300 {}
N -200 -170 -200 -120 {}
N -200 -120 -200 -90 {}
N -200 90 -200 120 {}
N -200 120 -200 170 {}
N -240 -120 -200 -120 {}
N -240 120 -200 120 {}
N -200 -30 -200 0 {}
N -200 0 -200 30 {}
N -440 0 -200 0 {}
N 0 -240 180 -240 {}
N 180 -240 180 -30 {}
N 0 240 180 240 {}
N 180 30 180 240 {}
N 80 0 140 0 {}
N 180 -240 400 -240 {}
N 400 -240 620 -240 {}
N 620 -240 1100 -240 {}
N 1100 -240 1100 -140 {}
N 620 -240 620 -140 {}
N 180 240 400 240 {}
N 400 240 620 240 {}
N 620 240 1100 240 {}
N 1100 140 1100 240 {}
N 620 140 620 240 {}
N 620 -80 620 0 {}
N 620 0 620 80 {}
N 1100 -80 1100 0 {}
N 1100 0 1100 80 {}
N 540 -110 580 -110 {}
N 540 110 580 110 {}
N 1020 -110 1060 -110 {}
N 1020 110 1060 110 {}
N 620 0 700 0 {}
N 1100 0 1180 0 {}
T {4 pF, 16 ohm at 2.44 GHz} 80 -300 0 0 0.2 0.2 {}
T {4 pF, 16 ohm at 2.44 GHz} 80 280 0 0 0.2 0.2 {}
T {1 pF against 16 fF of gate} -480 -220 0 0 0.2 0.2 {}
T {1 pF against 16 fF of gate} -480 180 0 0 0.2 0.2 {}
T {100 kohm, gate corner 1.6 MHz} -480 -80 0 0 0.2 0.2 {}
T {100 kohm, gate corner 1.6 MHz} -480 40 0 0 0.2 0.2 {}
T {12 ohm (21 ohm at slow), leaves 1.4% of the product} 110 50 0 0 0.2 0.2 {}
T {R_on 1.0 kohm at V_GT 50 mV (tt)} 700 -130 0 0 0.2 0.2 {}
T {R_on 1.0 kohm at V_GT 50 mV (tt)} 700 100 0 0 0.2 0.2 {}
T {R_on 1.0 kohm at V_GT 50 mV (tt)} 1180 -130 0 0 0.2 0.2 {}
T {R_on 1.0 kohm at V_GT 50 mV (tt)} 1180 100 0 0 0.2 0.2 {}
