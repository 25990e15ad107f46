v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} 3400 440 0 0 {name=p1 lab=up}
C {opin.sym} 3400 500 0 0 {name=p2 lab=down}
C {ipin.sym} 2520 640 0 0 {name=p3 lab=trim5}
C {ipin.sym} 2120 640 0 0 {name=p4 lab=trim4}
C {ipin.sym} 1720 640 0 0 {name=p5 lab=trim3}
C {ipin.sym} 1320 640 0 0 {name=p6 lab=trim2}
C {ipin.sym} 920 640 0 0 {name=p7 lab=trim1}
C {ipin.sym} 520 640 0 0 {name=p8 lab=trim0}
C {ipin.sym} 2920 640 0 0 {name=p9 lab=half}
C {ipin.sym} 40 80 0 0 {name=p10 lab=iref}
C {iopin.sym} 40 -160 0 1 {name=p11 lab=vdd}
C {iopin.sym} 40 760 0 1 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M_reference l=4u w=50u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M_bit0 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 320 0 0 {name=M_up0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 320 0 0 {name=M_down0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 640 640 0 0 {name=x_inverter0 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M_bit1 l=4u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 320 0 0 {name=M_up1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 320 0 0 {name=M_down1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1040 640 0 0 {name=x_inverter1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M_bit2 l=4u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 320 0 0 {name=M_up2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 320 0 0 {name=M_down2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1440 640 0 0 {name=x_inverter2 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M_bit3 l=4u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 320 0 0 {name=M_up3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 320 0 0 {name=M_down3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1840 640 0 0 {name=x_inverter3 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=M_bit4 l=4u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 320 0 0 {name=M_up4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 320 0 0 {name=M_down4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2240 640 0 0 {name=x_inverter4 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=M_bit5 l=4u w=32u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 320 0 0 {name=M_up5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 320 0 0 {name=M_down5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2640 640 0 0 {name=x_inverter5 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=M_half_top l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 120 0 0 {name=M_half_bottom l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 320 0 0 {name=M_half_up l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 320 0 0 {name=M_half_down l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3040 640 0 0 {name=x_inverter_half VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 220 0 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 620 180 0 1 {name=l3 lab=bit0}
C {lab_pin.sym} 540 320 0 0 {name=l4 lab=trim0_bar}
C {lab_pin.sym} 720 320 0 0 {name=l5 lab=trim0}
C {lab_pin.sym} 580 320 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 760 320 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 740 640 0 1 {name=l8 lab=trim0_bar}
C {lab_pin.sym} 1020 0 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1020 180 0 1 {name=l10 lab=bit1}
C {lab_pin.sym} 940 320 0 0 {name=l11 lab=trim1_bar}
C {lab_pin.sym} 1120 320 0 0 {name=l12 lab=trim1}
C {lab_pin.sym} 980 320 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1160 320 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 1140 640 0 1 {name=l15 lab=trim1_bar}
C {lab_pin.sym} 1420 0 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 1420 180 0 1 {name=l17 lab=bit2}
C {lab_pin.sym} 1340 320 0 0 {name=l18 lab=trim2_bar}
C {lab_pin.sym} 1520 320 0 0 {name=l19 lab=trim2}
C {lab_pin.sym} 1380 320 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1560 320 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1540 640 0 1 {name=l22 lab=trim2_bar}
C {lab_pin.sym} 1820 0 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1820 180 0 1 {name=l24 lab=bit3}
C {lab_pin.sym} 1740 320 0 0 {name=l25 lab=trim3_bar}
C {lab_pin.sym} 1920 320 0 0 {name=l26 lab=trim3}
C {lab_pin.sym} 1780 320 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1960 320 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 1940 640 0 1 {name=l29 lab=trim3_bar}
C {lab_pin.sym} 2220 0 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 2220 180 0 1 {name=l31 lab=bit4}
C {lab_pin.sym} 2140 320 0 0 {name=l32 lab=trim4_bar}
C {lab_pin.sym} 2320 320 0 0 {name=l33 lab=trim4}
C {lab_pin.sym} 2180 320 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 2360 320 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 2340 640 0 1 {name=l36 lab=trim4_bar}
C {lab_pin.sym} 2620 0 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 2620 180 0 1 {name=l38 lab=bit5}
C {lab_pin.sym} 2540 320 0 0 {name=l39 lab=trim5_bar}
C {lab_pin.sym} 2720 320 0 0 {name=l40 lab=trim5}
C {lab_pin.sym} 2580 320 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 2760 320 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 2740 640 0 1 {name=l43 lab=trim5_bar}
C {lab_pin.sym} 3020 0 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 3020 120 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 3020 60 0 1 {name=l46 lab=half_middle}
C {lab_pin.sym} 3020 200 0 1 {name=l47 lab=half_source}
C {lab_pin.sym} 2940 320 0 0 {name=l48 lab=half}
C {lab_pin.sym} 3120 320 0 0 {name=l49 lab=half_bar}
C {lab_pin.sym} 2980 320 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 3160 320 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 3140 640 0 1 {name=l52 lab=half_bar}
N 40 80 140 80 {}
N 140 80 220 80 {}
N 220 30 220 80 {}
N 140 -80 140 80 {}
N 140 -80 180 -80 {}
N 180 -80 180 0 {}
N 40 -160 220 -160 {}
N 220 -30 220 -160 {}
N 180 -80 580 -80 {}
N 580 -80 980 -80 {}
N 980 -80 1380 -80 {}
N 1380 -80 1780 -80 {}
N 1780 -80 2180 -80 {}
N 2180 -80 2580 -80 {}
N 2580 -80 2980 -80 {}
N 220 -160 620 -160 {}
N 620 -160 1020 -160 {}
N 1020 -160 1420 -160 {}
N 1420 -160 1820 -160 {}
N 1820 -160 2220 -160 {}
N 2220 -160 2620 -160 {}
N 2620 -160 3020 -160 {}
N 580 -80 580 0 {}
N 620 -30 620 -160 {}
N 620 30 620 180 {}
N 620 180 620 250 {}
N 580 250 620 250 {}
N 620 250 760 250 {}
N 580 250 580 290 {}
N 760 250 760 290 {}
N 580 350 580 440 {}
N 760 350 760 500 {}
N 580 440 980 440 {}
N 760 500 1160 500 {}
N 520 640 600 640 {}
N 680 640 740 640 {}
N 980 -80 980 0 {}
N 1020 -30 1020 -160 {}
N 1020 30 1020 180 {}
N 1020 180 1020 250 {}
N 980 250 1020 250 {}
N 1020 250 1160 250 {}
N 980 250 980 290 {}
N 1160 250 1160 290 {}
N 980 350 980 440 {}
N 1160 350 1160 500 {}
N 980 440 1380 440 {}
N 1160 500 1560 500 {}
N 920 640 1000 640 {}
N 1080 640 1140 640 {}
N 1380 -80 1380 0 {}
N 1420 -30 1420 -160 {}
N 1420 30 1420 180 {}
N 1420 180 1420 250 {}
N 1380 250 1420 250 {}
N 1420 250 1560 250 {}
N 1380 250 1380 290 {}
N 1560 250 1560 290 {}
N 1380 350 1380 440 {}
N 1560 350 1560 500 {}
N 1380 440 1780 440 {}
N 1560 500 1960 500 {}
N 1320 640 1400 640 {}
N 1480 640 1540 640 {}
N 1780 -80 1780 0 {}
N 1820 -30 1820 -160 {}
N 1820 30 1820 180 {}
N 1820 180 1820 250 {}
N 1780 250 1820 250 {}
N 1820 250 1960 250 {}
N 1780 250 1780 290 {}
N 1960 250 1960 290 {}
N 1780 350 1780 440 {}
N 1960 350 1960 500 {}
N 1780 440 2180 440 {}
N 1960 500 2360 500 {}
N 1720 640 1800 640 {}
N 1880 640 1940 640 {}
N 2180 -80 2180 0 {}
N 2220 -30 2220 -160 {}
N 2220 30 2220 180 {}
N 2220 180 2220 250 {}
N 2180 250 2220 250 {}
N 2220 250 2360 250 {}
N 2180 250 2180 290 {}
N 2360 250 2360 290 {}
N 2180 350 2180 440 {}
N 2360 350 2360 500 {}
N 2180 440 2580 440 {}
N 2360 500 2760 500 {}
N 2120 640 2200 640 {}
N 2280 640 2340 640 {}
N 2580 -80 2580 0 {}
N 2620 -30 2620 -160 {}
N 2620 30 2620 180 {}
N 2620 180 2620 250 {}
N 2580 250 2620 250 {}
N 2620 250 2760 250 {}
N 2580 250 2580 290 {}
N 2760 250 2760 290 {}
N 2580 350 2580 440 {}
N 2760 350 2760 500 {}
N 2580 440 2980 440 {}
N 2760 500 3160 500 {}
N 2520 640 2600 640 {}
N 2680 640 2740 640 {}
N 2980 -80 2980 0 {}
N 2980 0 2980 120 {}
N 3020 -30 3020 -160 {}
N 3020 30 3020 60 {}
N 3020 60 3020 90 {}
N 3020 150 3020 200 {}
N 3020 200 3020 250 {}
N 2980 250 3020 250 {}
N 3020 250 3160 250 {}
N 2980 250 2980 290 {}
N 3160 250 3160 290 {}
N 2980 350 2980 440 {}
N 3160 350 3160 500 {}
N 2980 440 3400 440 {}
N 3160 500 3400 500 {}
N 2920 640 3000 640 {}
N 3080 640 3140 640 {}
T {50 unit fingers set
the unit to iref / 50} 240 60 0 0 0.2 0.2 {}
T {one unit} 640 60 0 0 0.2 0.2 {}
T {2 unit fingers} 1040 60 0 0 0.2 0.2 {}
T {4 unit fingers} 1440 60 0 0 0.2 0.2 {}
T {8 unit fingers} 1840 60 0 0 0.2 0.2 {}
T {16 unit fingers} 2240 60 0 0 0.2 0.2 {}
T {32 unit fingers} 2640 60 0 0 0.2 0.2 {}
T {two units in series
give half a unit} 3100 -20 0 0 0.2 0.2 {}
T {unit in weak inversion, about 3.5% sigma
at tt and saturated above 0.15 V} 600 -250 0 0 0.2 0.2 {}
T {one device of 2^k unit fingers keeps the spread of 2^k
separate units, since the kit's mismatch goes as 1/sqrt(w l)} 1400 -250 0 0 0.2 0.2 {}
T {small switches, bit 5
carries 0.13 uA at most} 3220 290 0 0 0.2 0.2 {}
