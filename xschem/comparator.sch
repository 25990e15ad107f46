v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -110 0 0 {name=p1 lab=inp}
C {ipin.sym} 820 -110 0 1 {name=p2 lab=inn}
C {ipin.sym} -980 -140 0 0 {name=p3 lab=clk}
C {opin.sym} 1580 -140 0 0 {name=p4 lab=q}
C {opin.sym} 1580 -40 0 0 {name=p5 lab=qb}
C {iopin.sym} -980 -320 0 1 {name=p6 lab=vdd}
C {iopin.sym} -980 300 0 1 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -240 0 0 {name=M_clock_pmos l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -40 0 0 {name=M_clock_nmos l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -300 0 0 0 {name=C_cancel_p model=cap_cmim w=1.3u l=1.3u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C_cancel_n model=cap_cmim w=1.3u l=1.3u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -250 0 0 {name=M_tail l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -110 0 0 {name=M_input_p l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -110 0 1 {name=M_input_n l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 30 0 0 {name=M_latch_pmos_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 30 0 1 {name=M_latch_pmos_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 190 0 0 {name=M_latch_nmos_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 190 0 1 {name=M_latch_nmos_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 190 0 0 {name=M_reset_drain_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 190 0 0 {name=M_reset_drain_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 190 0 0 {name=M_reset_latch_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 190 0 0 {name=M_reset_latch_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1160 -160 0 0 {name=x_inverter_n VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1160 -60 0 0 {name=x_inverter_p VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1380 -140 0 0 {name=x_set VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1380 -40 0 0 {name=x_reset VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -720 -140 0 1 {name=l1 lab=clock_bar}
C {lab_pin.sym} -780 -240 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -780 -40 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -260 30 0 1 {name=l4 lab=clock_bar}
C {lab_pin.sym} 760 30 0 1 {name=l5 lab=clock_bar}
C {lab_pin.sym} 40 -250 0 0 {name=l6 lab=clock_bar}
C {lab_pin.sym} 120 -250 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 60 -190 0 1 {name=l8 lab=tail}
C {lab_pin.sym} 20 -110 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 220 -110 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 20 -40 0 0 {name=l11 lab=drain_p}
C {lab_pin.sym} 220 -40 0 1 {name=l12 lab=drain_n}
C {lab_pin.sym} 20 80 0 0 {name=l13 lab=latch_p}
C {lab_pin.sym} 220 80 0 1 {name=l14 lab=latch_n}
C {lab_pin.sym} 20 30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 220 30 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 220 190 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1020 110 0 1 {name=l19 lab=drain_p}
C {lab_pin.sym} 940 190 0 0 {name=l20 lab=clock_bar}
C {lab_pin.sym} 1020 190 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1280 110 0 1 {name=l22 lab=drain_n}
C {lab_pin.sym} 1200 190 0 0 {name=l23 lab=clock_bar}
C {lab_pin.sym} 1280 190 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1540 110 0 1 {name=l25 lab=latch_p}
C {lab_pin.sym} 1460 190 0 0 {name=l26 lab=clock_bar}
C {lab_pin.sym} 1540 190 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1800 110 0 1 {name=l28 lab=latch_n}
C {lab_pin.sym} 1720 190 0 0 {name=l29 lab=clock_bar}
C {lab_pin.sym} 1800 190 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1080 -160 0 0 {name=l31 lab=latch_n}
C {lab_pin.sym} 1080 -60 0 0 {name=l32 lab=latch_p}
C {lab_pin.sym} 1240 -160 0 1 {name=l33 lab=set_bar}
C {lab_pin.sym} 1240 -60 0 1 {name=l34 lab=reset_bar}
N -980 -320 -780 -320 {}
N -780 -320 120 -320 {}
N 120 -320 1800 -320 {}
N -980 300 -780 300 {}
N -780 300 20 300 {}
N 20 300 220 300 {}
N 220 300 1020 300 {}
N 1020 300 1280 300 {}
N 1280 300 1540 300 {}
N 1540 300 1800 300 {}
N -780 -320 -780 -270 {}
N -780 -10 -780 300 {}
N -840 -240 -820 -240 {}
N -840 -240 -840 -140 {}
N -840 -140 -840 -40 {}
N -840 -40 -820 -40 {}
N -980 -140 -840 -140 {}
N -780 -210 -780 -140 {}
N -780 -140 -780 -70 {}
N -780 -140 -720 -140 {}
N -300 30 -260 30 {}
N 720 30 760 30 {}
N 120 -320 120 -280 {}
N 40 -250 80 -250 {}
N 120 -220 120 -190 {}
N 20 -190 20 -140 {}
N 20 -190 60 -190 {}
N 60 -190 120 -190 {}
N 120 -190 220 -190 {}
N 220 -190 220 -140 {}
N -500 -110 -300 -110 {}
N -300 -110 -20 -110 {}
N -300 -110 -300 -30 {}
N 720 -110 820 -110 {}
N 260 -110 720 -110 {}
N 720 -110 720 -30 {}
N 20 -80 20 -40 {}
N 20 -40 20 0 {}
N 220 -80 220 -40 {}
N 220 -40 220 0 {}
N 20 60 20 80 {}
N 20 80 20 110 {}
N 20 110 20 120 {}
N 20 120 20 160 {}
N 220 60 220 80 {}
N 220 80 220 100 {}
N 220 100 220 110 {}
N 220 110 220 160 {}
N 20 220 20 300 {}
N 220 220 220 300 {}
N -40 30 -20 30 {}
N -40 30 -40 100 {}
N -40 100 -40 190 {}
N -40 190 -20 190 {}
N 260 30 280 30 {}
N 280 30 280 120 {}
N 280 120 280 190 {}
N 260 190 280 190 {}
N -40 100 220 100 {}
N 20 120 280 120 {}
N 1020 110 1020 160 {}
N 940 190 980 190 {}
N 1020 220 1020 300 {}
N 1280 110 1280 160 {}
N 1200 190 1240 190 {}
N 1280 220 1280 300 {}
N 1540 110 1540 160 {}
N 1460 190 1500 190 {}
N 1540 220 1540 300 {}
N 1800 110 1800 160 {}
N 1720 190 1760 190 {}
N 1800 220 1800 300 {}
N 1080 -160 1120 -160 {}
N 1080 -60 1120 -60 {}
N 1200 -160 1240 -160 {}
N 1240 -160 1320 -160 {}
N 1200 -60 1240 -60 {}
N 1240 -60 1320 -60 {}
N 1440 -140 1480 -140 {}
N 1480 -140 1580 -140 {}
N 1480 -140 1480 -90 {}
N 1280 -90 1480 -90 {}
N 1280 -90 1280 -20 {}
N 1280 -20 1320 -20 {}
N 1440 -40 1500 -40 {}
N 1500 -40 1580 -40 {}
N 1500 -110 1500 -40 {}
N 1300 -110 1500 -110 {}
N 1300 -120 1300 -110 {}
N 1300 -120 1320 -120 {}
T {long channels slow the clock_bar edge to about 0.25 ns at tt, which lowers the kickback peaks} -960 -360 0 0 0.2 0.2 {}
T {2.7 fF each: clock_bar falls as the tail rises and takes back the common-mode kickback of the input pair} -620 100 0 0 0.2 0.2 {}
T {resolves 1 mV in 2.2 ns at slow, a weaker tail raised the kickback peak} 230 -280 0 0 0.2 0.2 {}
T {offset sigma 6 mV with the latch, a 4u pair gave 5 mV but a larger kickback peak} -520 -175 0 0 0.2 0.2 {}
T {minimum length, a longer latch did not lower the offset} -400 150 0 0 0.2 0.2 {}
T {minimum length, a longer latch did not lower the offset} 340 150 0 0 0.2 0.2 {}
T {small, the reset phase lasts 475 ns} 1000 240 0 0 0.2 0.2 {}
T {the inverters keep the sr latch state off the latch nodes, a nor latch on them flipped 1 mV decisions} 1060 -240 0 0 0.2 0.2 {}
