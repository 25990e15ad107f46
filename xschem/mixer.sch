v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -160 0 1 {name=p1 lab=ina}
C {iopin.sym} -400 -110 0 1 {name=p2 lab=inb}
C {iopin.sym} 1000 90 0 0 {name=p3 lab=sump}
C {iopin.sym} 1000 130 0 0 {name=p4 lab=sumn}
C {ipin.sym} -400 300 0 0 {name=p5 lab=lo}
C {ipin.sym} -400 460 0 0 {name=p6 lab=en}
C {iopin.sym} -400 720 0 1 {name=p7 lab=vdd}
C {iopin.sym} -400 760 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 0 0 {name=M_switch_a_p l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -20 0 0 {name=M_switch_b_n l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -20 0 0 {name=M_switch_b_p l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -20 0 0 {name=M_switch_a_n l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 300 0 0 {name=x_lo_inverter VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 460 0 0 {name=x_en_inverter VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor3_2.sym} 100 340 0 0 {name=x_gate_a VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor3_2.sym} 100 560 0 0 {name=x_gate_b VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 300 340 0 0 {name=x_driver_a VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 300 560 0 0 {name=x_driver_b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 -20 0 0 {name=l1 lab=phase_a}
C {lab_pin.sym} 20 -20 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 180 -20 0 0 {name=l3 lab=phase_b}
C {lab_pin.sym} 260 -20 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 420 -20 0 0 {name=l5 lab=phase_b}
C {lab_pin.sym} 500 -20 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 660 -20 0 0 {name=l7 lab=phase_a}
C {lab_pin.sym} 740 -20 0 1 {name=l8 lab=vss}
C {lab_pin.sym} -100 300 0 1 {name=l9 lab=lo_bar}
C {lab_pin.sym} -100 460 0 1 {name=l10 lab=en_bar}
C {lab_pin.sym} 200 340 0 1 {name=l11 lab=phase_a_early}
C {lab_pin.sym} 200 560 0 1 {name=l12 lab=phase_b_early}
C {lab_pin.sym} 480 340 0 1 {name=l13 lab=phase_a}
C {lab_pin.sym} 480 560 0 1 {name=l14 lab=phase_b}
N 20 -160 20 -50 {}
N 20 10 20 90 {}
N -60 -20 -20 -20 {}
N 260 -160 260 -50 {}
N 260 10 260 130 {}
N 180 -20 220 -20 {}
N 500 -110 500 -50 {}
N 500 10 500 90 {}
N 420 -20 460 -20 {}
N 740 -110 740 -50 {}
N 740 10 740 130 {}
N 660 -20 700 -20 {}
N -400 -160 20 -160 {}
N 20 -160 260 -160 {}
N 260 -160 500 -160 {}
N -400 -110 500 -110 {}
N 500 -110 740 -110 {}
N 20 90 500 90 {}
N 500 90 1000 90 {}
N 260 130 740 130 {}
N 740 130 1000 130 {}
N -400 300 -300 300 {}
N -300 300 -240 300 {}
N -300 300 -300 520 {}
N -300 520 40 520 {}
N -400 460 -240 460 {}
N -160 300 -100 300 {}
N -100 300 40 300 {}
N -160 460 -100 460 {}
N -100 460 -20 460 {}
N -20 340 40 340 {}
N -20 340 -20 460 {}
N -20 460 -20 560 {}
N -20 560 40 560 {}
N 160 340 200 340 {}
N 200 340 260 340 {}
N 160 560 200 560 {}
N 200 560 260 560 {}
N 340 340 400 340 {}
N 400 340 480 340 {}
N 400 340 400 640 {}
N 0 640 400 640 {}
N 0 600 0 640 {}
N 0 600 40 600 {}
N 340 560 380 560 {}
N 380 560 480 560 {}
N 380 420 380 560 {}
N 0 420 380 420 {}
N 0 380 0 420 {}
N 0 380 40 380 {}
T {R_on 260 ohm at slow, 1.2 % of RIN} -40 45 0 0 0.2 0.2 {}
T {matched to M_switch_a_p} 200 45 0 0 0.2 0.2 {}
T {matched to M_switch_a_p} 440 45 0 0 0.2 0.2 {}
T {matched to M_switch_a_p} 680 45 0 0 0.2 0.2 {}
T {other phase on C, the input next to the output} 40 250 0 0 0.2 0.2 {}
T {nor3_2 and buf_2 set the gap, 110 to 270 ps} 40 660 0 0 0.2 0.2 {}
