v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} 2840 2460 0 0 {name=p1 lab=up}
C {opin.sym} 2840 2420 0 0 {name=p2 lab=down}
C {ipin.sym} -560 1940 0 0 {name=p3 lab=trim5}
C {ipin.sym} -560 1340 0 0 {name=p4 lab=trim4}
C {ipin.sym} -560 1040 0 0 {name=p5 lab=trim3}
C {ipin.sym} -560 740 0 0 {name=p6 lab=trim2}
C {ipin.sym} -560 440 0 0 {name=p7 lab=trim1}
C {ipin.sym} -560 140 0 0 {name=p8 lab=trim0}
C {ipin.sym} -560 2340 0 0 {name=p9 lab=half}
C {ipin.sym} -40 -190 0 0 {name=p10 lab=iref}
C {iopin.sym} -40 -320 0 1 {name=p11 lab=vdd}
C {iopin.sym} -560 2460 0 1 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -250 0 0 {name=M_reference l=4u w=50u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M_unit0_0 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 140 0 0 {name=M_up0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 140 0 0 {name=M_down0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 140 0 0 {name=x_inverter0 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=M_unit1_0 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 300 0 0 {name=M_unit1_1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 440 0 0 {name=M_up1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 440 0 0 {name=M_down1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 440 0 0 {name=x_inverter1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M_unit2_0 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 600 0 0 {name=M_unit2_1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 600 0 0 {name=M_unit2_2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 600 0 0 {name=M_unit2_3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 740 0 0 {name=M_up2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 740 0 0 {name=M_down2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 740 0 0 {name=x_inverter2 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=M_unit3_0 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 900 0 0 {name=M_unit3_1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 900 0 0 {name=M_unit3_2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 900 0 0 {name=M_unit3_3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 900 0 0 {name=M_unit3_4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=M_unit3_5 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 900 0 0 {name=M_unit3_6 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 900 0 0 {name=M_unit3_7 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1040 0 0 {name=M_up3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 1040 0 0 {name=M_down3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 1040 0 0 {name=x_inverter3 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=M_unit4_0 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1200 0 0 {name=M_unit4_1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1200 0 0 {name=M_unit4_2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1200 0 0 {name=M_unit4_3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1200 0 0 {name=M_unit4_4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=M_unit4_5 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 1200 0 0 {name=M_unit4_6 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1200 0 0 {name=M_unit4_7 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1200 0 0 {name=M_unit4_8 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1200 0 0 {name=M_unit4_9 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=M_unit4_10 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 1200 0 0 {name=M_unit4_11 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 1200 0 0 {name=M_unit4_12 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1200 0 0 {name=M_unit4_13 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1200 0 0 {name=M_unit4_14 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=M_unit4_15 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1340 0 0 {name=M_up4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 1340 0 0 {name=M_down4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 1340 0 0 {name=x_inverter4 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1500 0 0 {name=M_unit5_0 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1500 0 0 {name=M_unit5_1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1500 0 0 {name=M_unit5_2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1500 0 0 {name=M_unit5_3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1500 0 0 {name=M_unit5_4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=M_unit5_5 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 1500 0 0 {name=M_unit5_6 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1500 0 0 {name=M_unit5_7 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1500 0 0 {name=M_unit5_8 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1500 0 0 {name=M_unit5_9 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1500 0 0 {name=M_unit5_10 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 1500 0 0 {name=M_unit5_11 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 1500 0 0 {name=M_unit5_12 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1500 0 0 {name=M_unit5_13 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1500 0 0 {name=M_unit5_14 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=M_unit5_15 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1800 0 0 {name=M_unit5_16 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1800 0 0 {name=M_unit5_17 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1800 0 0 {name=M_unit5_18 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1800 0 0 {name=M_unit5_19 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1800 0 0 {name=M_unit5_20 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=M_unit5_21 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 1800 0 0 {name=M_unit5_22 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1800 0 0 {name=M_unit5_23 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1800 0 0 {name=M_unit5_24 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1800 0 0 {name=M_unit5_25 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1800 0 0 {name=M_unit5_26 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 1800 0 0 {name=M_unit5_27 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 1800 0 0 {name=M_unit5_28 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1800 0 0 {name=M_unit5_29 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1800 0 0 {name=M_unit5_30 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1800 0 0 {name=M_unit5_31 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1940 0 0 {name=M_up5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 1940 0 0 {name=M_down5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 1940 0 0 {name=x_inverter5 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2100 0 0 {name=M_half_top l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2200 0 0 {name=M_half_bottom l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 2340 0 0 {name=M_half_up l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 2340 0 0 {name=M_half_down l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 2340 0 0 {name=x_inverter_half VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 220 -250 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 280 70 0 1 {name=l3 lab=group0}
C {lab_pin.sym} 2180 140 0 0 {name=l4 lab=trim0_bar}
C {lab_pin.sym} 2420 140 0 0 {name=l5 lab=trim0}
C {lab_pin.sym} 2260 140 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 2500 140 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -320 140 0 1 {name=l8 lab=trim0_bar}
C {lab_pin.sym} 220 300 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 340 300 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 400 370 0 1 {name=l11 lab=group1}
C {lab_pin.sym} 2180 440 0 0 {name=l12 lab=trim1_bar}
C {lab_pin.sym} 2420 440 0 0 {name=l13 lab=trim1}
C {lab_pin.sym} 2260 440 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 2500 440 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} -320 440 0 1 {name=l16 lab=trim1_bar}
C {lab_pin.sym} 220 600 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 340 600 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 460 600 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 580 600 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 640 670 0 1 {name=l21 lab=group2}
C {lab_pin.sym} 2180 740 0 0 {name=l22 lab=trim2_bar}
C {lab_pin.sym} 2420 740 0 0 {name=l23 lab=trim2}
C {lab_pin.sym} 2260 740 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 2500 740 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -320 740 0 1 {name=l26 lab=trim2_bar}
C {lab_pin.sym} 220 900 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 340 900 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 460 900 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 580 900 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 700 900 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 820 900 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 940 900 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1060 900 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1120 970 0 1 {name=l35 lab=group3}
C {lab_pin.sym} 2180 1040 0 0 {name=l36 lab=trim3_bar}
C {lab_pin.sym} 2420 1040 0 0 {name=l37 lab=trim3}
C {lab_pin.sym} 2260 1040 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 2500 1040 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} -320 1040 0 1 {name=l40 lab=trim3_bar}
C {lab_pin.sym} 220 1200 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 340 1200 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 460 1200 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 580 1200 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 700 1200 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 820 1200 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 940 1200 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1060 1200 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 1180 1200 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1300 1200 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1420 1200 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1540 1200 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 1660 1200 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1780 1200 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1900 1200 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 2020 1200 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 2080 1270 0 1 {name=l57 lab=group4}
C {lab_pin.sym} 2180 1340 0 0 {name=l58 lab=trim4_bar}
C {lab_pin.sym} 2420 1340 0 0 {name=l59 lab=trim4}
C {lab_pin.sym} 2260 1340 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 2500 1340 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} -320 1340 0 1 {name=l62 lab=trim4_bar}
C {lab_pin.sym} 220 1500 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 340 1500 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 460 1500 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 580 1500 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 700 1500 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 820 1500 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 940 1500 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1060 1500 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 1180 1500 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1300 1500 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 1420 1500 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1540 1500 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 1660 1500 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1780 1500 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 1900 1500 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2020 1500 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 140 1570 0 0 {name=l79 lab=group5}
C {lab_pin.sym} 220 1800 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 340 1800 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 460 1800 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 580 1800 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 700 1800 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 820 1800 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 940 1800 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1060 1800 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1180 1800 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 1300 1800 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1420 1800 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 1540 1800 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1660 1800 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 1780 1800 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1900 1800 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 2020 1800 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 2080 1870 0 1 {name=l96 lab=group5}
C {lab_pin.sym} 2180 1940 0 0 {name=l97 lab=trim5_bar}
C {lab_pin.sym} 2420 1940 0 0 {name=l98 lab=trim5}
C {lab_pin.sym} 2260 1940 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 2500 1940 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} -320 1940 0 1 {name=l101 lab=trim5_bar}
C {lab_pin.sym} 260 2150 0 1 {name=l102 lab=half_middle}
C {lab_pin.sym} 400 2270 0 1 {name=l103 lab=half_source}
C {lab_pin.sym} 220 2100 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 220 2200 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 2180 2340 0 0 {name=l106 lab=half}
C {lab_pin.sym} 2420 2340 0 0 {name=l107 lab=half_bar}
C {lab_pin.sym} 2260 2340 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 2500 2340 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} -320 2340 0 1 {name=l110 lab=half_bar}
N -40 -320 120 -320 {}
N 120 -320 220 -320 {}
N 220 -320 220 -280 {}
N 80 -250 180 -250 {}
N 220 -220 220 -190 {}
N 80 -190 220 -190 {}
N -40 -190 80 -190 {}
N 120 -70 220 -70 {}
N 80 45 180 45 {}
N 220 -70 220 -30 {}
N 180 0 180 45 {}
N 220 30 220 70 {}
N 220 70 280 70 {}
N 280 70 2260 70 {}
N 2260 70 2500 70 {}
N 2260 70 2260 110 {}
N 2500 70 2500 110 {}
N 2260 170 2260 190 {}
N 2260 190 2640 190 {}
N 2500 170 2740 170 {}
N 2180 140 2220 140 {}
N 2420 140 2460 140 {}
N -560 140 -440 140 {}
N -360 140 -320 140 {}
N 120 230 220 230 {}
N 220 230 340 230 {}
N 80 345 180 345 {}
N 180 345 300 345 {}
N 220 230 220 270 {}
N 180 300 180 345 {}
N 220 330 220 370 {}
N 340 230 340 270 {}
N 300 300 300 345 {}
N 340 330 340 370 {}
N 220 370 340 370 {}
N 340 370 400 370 {}
N 400 370 2260 370 {}
N 2260 370 2500 370 {}
N 2260 370 2260 410 {}
N 2500 370 2500 410 {}
N 2260 470 2260 490 {}
N 2260 490 2640 490 {}
N 2500 470 2740 470 {}
N 2180 440 2220 440 {}
N 2420 440 2460 440 {}
N -560 440 -440 440 {}
N -360 440 -320 440 {}
N 120 530 220 530 {}
N 220 530 340 530 {}
N 340 530 460 530 {}
N 460 530 580 530 {}
N 80 645 180 645 {}
N 180 645 300 645 {}
N 300 645 420 645 {}
N 420 645 540 645 {}
N 220 530 220 570 {}
N 180 600 180 645 {}
N 220 630 220 670 {}
N 340 530 340 570 {}
N 300 600 300 645 {}
N 340 630 340 670 {}
N 460 530 460 570 {}
N 420 600 420 645 {}
N 460 630 460 670 {}
N 580 530 580 570 {}
N 540 600 540 645 {}
N 580 630 580 670 {}
N 220 670 340 670 {}
N 340 670 460 670 {}
N 460 670 580 670 {}
N 580 670 640 670 {}
N 640 670 2260 670 {}
N 2260 670 2500 670 {}
N 2260 670 2260 710 {}
N 2500 670 2500 710 {}
N 2260 770 2260 790 {}
N 2260 790 2640 790 {}
N 2500 770 2740 770 {}
N 2180 740 2220 740 {}
N 2420 740 2460 740 {}
N -560 740 -440 740 {}
N -360 740 -320 740 {}
N 120 830 220 830 {}
N 220 830 340 830 {}
N 340 830 460 830 {}
N 460 830 580 830 {}
N 580 830 700 830 {}
N 700 830 820 830 {}
N 820 830 940 830 {}
N 940 830 1060 830 {}
N 80 945 180 945 {}
N 180 945 300 945 {}
N 300 945 420 945 {}
N 420 945 540 945 {}
N 540 945 660 945 {}
N 660 945 780 945 {}
N 780 945 900 945 {}
N 900 945 1020 945 {}
N 220 830 220 870 {}
N 180 900 180 945 {}
N 220 930 220 970 {}
N 340 830 340 870 {}
N 300 900 300 945 {}
N 340 930 340 970 {}
N 460 830 460 870 {}
N 420 900 420 945 {}
N 460 930 460 970 {}
N 580 830 580 870 {}
N 540 900 540 945 {}
N 580 930 580 970 {}
N 700 830 700 870 {}
N 660 900 660 945 {}
N 700 930 700 970 {}
N 820 830 820 870 {}
N 780 900 780 945 {}
N 820 930 820 970 {}
N 940 830 940 870 {}
N 900 900 900 945 {}
N 940 930 940 970 {}
N 1060 830 1060 870 {}
N 1020 900 1020 945 {}
N 1060 930 1060 970 {}
N 220 970 340 970 {}
N 340 970 460 970 {}
N 460 970 580 970 {}
N 580 970 700 970 {}
N 700 970 820 970 {}
N 820 970 940 970 {}
N 940 970 1060 970 {}
N 1060 970 1120 970 {}
N 1120 970 2260 970 {}
N 2260 970 2500 970 {}
N 2260 970 2260 1010 {}
N 2500 970 2500 1010 {}
N 2260 1070 2260 1090 {}
N 2260 1090 2640 1090 {}
N 2500 1070 2740 1070 {}
N 2180 1040 2220 1040 {}
N 2420 1040 2460 1040 {}
N -560 1040 -440 1040 {}
N -360 1040 -320 1040 {}
N 120 1130 220 1130 {}
N 220 1130 340 1130 {}
N 340 1130 460 1130 {}
N 460 1130 580 1130 {}
N 580 1130 700 1130 {}
N 700 1130 820 1130 {}
N 820 1130 940 1130 {}
N 940 1130 1060 1130 {}
N 1060 1130 1180 1130 {}
N 1180 1130 1300 1130 {}
N 1300 1130 1420 1130 {}
N 1420 1130 1540 1130 {}
N 1540 1130 1660 1130 {}
N 1660 1130 1780 1130 {}
N 1780 1130 1900 1130 {}
N 1900 1130 2020 1130 {}
N 80 1245 180 1245 {}
N 180 1245 300 1245 {}
N 300 1245 420 1245 {}
N 420 1245 540 1245 {}
N 540 1245 660 1245 {}
N 660 1245 780 1245 {}
N 780 1245 900 1245 {}
N 900 1245 1020 1245 {}
N 1020 1245 1140 1245 {}
N 1140 1245 1260 1245 {}
N 1260 1245 1380 1245 {}
N 1380 1245 1500 1245 {}
N 1500 1245 1620 1245 {}
N 1620 1245 1740 1245 {}
N 1740 1245 1860 1245 {}
N 1860 1245 1980 1245 {}
N 220 1130 220 1170 {}
N 180 1200 180 1245 {}
N 220 1230 220 1270 {}
N 340 1130 340 1170 {}
N 300 1200 300 1245 {}
N 340 1230 340 1270 {}
N 460 1130 460 1170 {}
N 420 1200 420 1245 {}
N 460 1230 460 1270 {}
N 580 1130 580 1170 {}
N 540 1200 540 1245 {}
N 580 1230 580 1270 {}
N 700 1130 700 1170 {}
N 660 1200 660 1245 {}
N 700 1230 700 1270 {}
N 820 1130 820 1170 {}
N 780 1200 780 1245 {}
N 820 1230 820 1270 {}
N 940 1130 940 1170 {}
N 900 1200 900 1245 {}
N 940 1230 940 1270 {}
N 1060 1130 1060 1170 {}
N 1020 1200 1020 1245 {}
N 1060 1230 1060 1270 {}
N 1180 1130 1180 1170 {}
N 1140 1200 1140 1245 {}
N 1180 1230 1180 1270 {}
N 1300 1130 1300 1170 {}
N 1260 1200 1260 1245 {}
N 1300 1230 1300 1270 {}
N 1420 1130 1420 1170 {}
N 1380 1200 1380 1245 {}
N 1420 1230 1420 1270 {}
N 1540 1130 1540 1170 {}
N 1500 1200 1500 1245 {}
N 1540 1230 1540 1270 {}
N 1660 1130 1660 1170 {}
N 1620 1200 1620 1245 {}
N 1660 1230 1660 1270 {}
N 1780 1130 1780 1170 {}
N 1740 1200 1740 1245 {}
N 1780 1230 1780 1270 {}
N 1900 1130 1900 1170 {}
N 1860 1200 1860 1245 {}
N 1900 1230 1900 1270 {}
N 2020 1130 2020 1170 {}
N 1980 1200 1980 1245 {}
N 2020 1230 2020 1270 {}
N 220 1270 340 1270 {}
N 340 1270 460 1270 {}
N 460 1270 580 1270 {}
N 580 1270 700 1270 {}
N 700 1270 820 1270 {}
N 820 1270 940 1270 {}
N 940 1270 1060 1270 {}
N 1060 1270 1180 1270 {}
N 1180 1270 1300 1270 {}
N 1300 1270 1420 1270 {}
N 1420 1270 1540 1270 {}
N 1540 1270 1660 1270 {}
N 1660 1270 1780 1270 {}
N 1780 1270 1900 1270 {}
N 1900 1270 2020 1270 {}
N 2020 1270 2080 1270 {}
N 2080 1270 2260 1270 {}
N 2260 1270 2500 1270 {}
N 2260 1270 2260 1310 {}
N 2500 1270 2500 1310 {}
N 2260 1370 2260 1390 {}
N 2260 1390 2640 1390 {}
N 2500 1370 2740 1370 {}
N 2180 1340 2220 1340 {}
N 2420 1340 2460 1340 {}
N -560 1340 -440 1340 {}
N -360 1340 -320 1340 {}
N 120 1430 220 1430 {}
N 220 1430 340 1430 {}
N 340 1430 460 1430 {}
N 460 1430 580 1430 {}
N 580 1430 700 1430 {}
N 700 1430 820 1430 {}
N 820 1430 940 1430 {}
N 940 1430 1060 1430 {}
N 1060 1430 1180 1430 {}
N 1180 1430 1300 1430 {}
N 1300 1430 1420 1430 {}
N 1420 1430 1540 1430 {}
N 1540 1430 1660 1430 {}
N 1660 1430 1780 1430 {}
N 1780 1430 1900 1430 {}
N 1900 1430 2020 1430 {}
N 80 1545 180 1545 {}
N 180 1545 300 1545 {}
N 300 1545 420 1545 {}
N 420 1545 540 1545 {}
N 540 1545 660 1545 {}
N 660 1545 780 1545 {}
N 780 1545 900 1545 {}
N 900 1545 1020 1545 {}
N 1020 1545 1140 1545 {}
N 1140 1545 1260 1545 {}
N 1260 1545 1380 1545 {}
N 1380 1545 1500 1545 {}
N 1500 1545 1620 1545 {}
N 1620 1545 1740 1545 {}
N 1740 1545 1860 1545 {}
N 1860 1545 1980 1545 {}
N 220 1430 220 1470 {}
N 180 1500 180 1545 {}
N 220 1530 220 1570 {}
N 340 1430 340 1470 {}
N 300 1500 300 1545 {}
N 340 1530 340 1570 {}
N 460 1430 460 1470 {}
N 420 1500 420 1545 {}
N 460 1530 460 1570 {}
N 580 1430 580 1470 {}
N 540 1500 540 1545 {}
N 580 1530 580 1570 {}
N 700 1430 700 1470 {}
N 660 1500 660 1545 {}
N 700 1530 700 1570 {}
N 820 1430 820 1470 {}
N 780 1500 780 1545 {}
N 820 1530 820 1570 {}
N 940 1430 940 1470 {}
N 900 1500 900 1545 {}
N 940 1530 940 1570 {}
N 1060 1430 1060 1470 {}
N 1020 1500 1020 1545 {}
N 1060 1530 1060 1570 {}
N 1180 1430 1180 1470 {}
N 1140 1500 1140 1545 {}
N 1180 1530 1180 1570 {}
N 1300 1430 1300 1470 {}
N 1260 1500 1260 1545 {}
N 1300 1530 1300 1570 {}
N 1420 1430 1420 1470 {}
N 1380 1500 1380 1545 {}
N 1420 1530 1420 1570 {}
N 1540 1430 1540 1470 {}
N 1500 1500 1500 1545 {}
N 1540 1530 1540 1570 {}
N 1660 1430 1660 1470 {}
N 1620 1500 1620 1545 {}
N 1660 1530 1660 1570 {}
N 1780 1430 1780 1470 {}
N 1740 1500 1740 1545 {}
N 1780 1530 1780 1570 {}
N 1900 1430 1900 1470 {}
N 1860 1500 1860 1545 {}
N 1900 1530 1900 1570 {}
N 2020 1430 2020 1470 {}
N 1980 1500 1980 1545 {}
N 2020 1530 2020 1570 {}
N 220 1570 340 1570 {}
N 340 1570 460 1570 {}
N 460 1570 580 1570 {}
N 580 1570 700 1570 {}
N 700 1570 820 1570 {}
N 820 1570 940 1570 {}
N 940 1570 1060 1570 {}
N 1060 1570 1180 1570 {}
N 1180 1570 1300 1570 {}
N 1300 1570 1420 1570 {}
N 1420 1570 1540 1570 {}
N 1540 1570 1660 1570 {}
N 1660 1570 1780 1570 {}
N 1780 1570 1900 1570 {}
N 1900 1570 2020 1570 {}
N 160 1570 220 1570 {}
N 160 1570 160 1870 {}
N 160 1870 220 1870 {}
N 120 1730 220 1730 {}
N 220 1730 340 1730 {}
N 340 1730 460 1730 {}
N 460 1730 580 1730 {}
N 580 1730 700 1730 {}
N 700 1730 820 1730 {}
N 820 1730 940 1730 {}
N 940 1730 1060 1730 {}
N 1060 1730 1180 1730 {}
N 1180 1730 1300 1730 {}
N 1300 1730 1420 1730 {}
N 1420 1730 1540 1730 {}
N 1540 1730 1660 1730 {}
N 1660 1730 1780 1730 {}
N 1780 1730 1900 1730 {}
N 1900 1730 2020 1730 {}
N 80 1845 180 1845 {}
N 180 1845 300 1845 {}
N 300 1845 420 1845 {}
N 420 1845 540 1845 {}
N 540 1845 660 1845 {}
N 660 1845 780 1845 {}
N 780 1845 900 1845 {}
N 900 1845 1020 1845 {}
N 1020 1845 1140 1845 {}
N 1140 1845 1260 1845 {}
N 1260 1845 1380 1845 {}
N 1380 1845 1500 1845 {}
N 1500 1845 1620 1845 {}
N 1620 1845 1740 1845 {}
N 1740 1845 1860 1845 {}
N 1860 1845 1980 1845 {}
N 220 1730 220 1770 {}
N 180 1800 180 1845 {}
N 220 1830 220 1870 {}
N 340 1730 340 1770 {}
N 300 1800 300 1845 {}
N 340 1830 340 1870 {}
N 460 1730 460 1770 {}
N 420 1800 420 1845 {}
N 460 1830 460 1870 {}
N 580 1730 580 1770 {}
N 540 1800 540 1845 {}
N 580 1830 580 1870 {}
N 700 1730 700 1770 {}
N 660 1800 660 1845 {}
N 700 1830 700 1870 {}
N 820 1730 820 1770 {}
N 780 1800 780 1845 {}
N 820 1830 820 1870 {}
N 940 1730 940 1770 {}
N 900 1800 900 1845 {}
N 940 1830 940 1870 {}
N 1060 1730 1060 1770 {}
N 1020 1800 1020 1845 {}
N 1060 1830 1060 1870 {}
N 1180 1730 1180 1770 {}
N 1140 1800 1140 1845 {}
N 1180 1830 1180 1870 {}
N 1300 1730 1300 1770 {}
N 1260 1800 1260 1845 {}
N 1300 1830 1300 1870 {}
N 1420 1730 1420 1770 {}
N 1380 1800 1380 1845 {}
N 1420 1830 1420 1870 {}
N 1540 1730 1540 1770 {}
N 1500 1800 1500 1845 {}
N 1540 1830 1540 1870 {}
N 1660 1730 1660 1770 {}
N 1620 1800 1620 1845 {}
N 1660 1830 1660 1870 {}
N 1780 1730 1780 1770 {}
N 1740 1800 1740 1845 {}
N 1780 1830 1780 1870 {}
N 1900 1730 1900 1770 {}
N 1860 1800 1860 1845 {}
N 1900 1830 1900 1870 {}
N 2020 1730 2020 1770 {}
N 1980 1800 1980 1845 {}
N 2020 1830 2020 1870 {}
N 220 1870 340 1870 {}
N 340 1870 460 1870 {}
N 460 1870 580 1870 {}
N 580 1870 700 1870 {}
N 700 1870 820 1870 {}
N 820 1870 940 1870 {}
N 940 1870 1060 1870 {}
N 1060 1870 1180 1870 {}
N 1180 1870 1300 1870 {}
N 1300 1870 1420 1870 {}
N 1420 1870 1540 1870 {}
N 1540 1870 1660 1870 {}
N 1660 1870 1780 1870 {}
N 1780 1870 1900 1870 {}
N 1900 1870 2020 1870 {}
N 2020 1870 2080 1870 {}
N 2080 1870 2260 1870 {}
N 2260 1870 2500 1870 {}
N 2260 1870 2260 1910 {}
N 2500 1870 2500 1910 {}
N 2260 1970 2260 1990 {}
N 2260 1990 2640 1990 {}
N 2500 1970 2740 1970 {}
N 2180 1940 2220 1940 {}
N 2420 1940 2460 1940 {}
N -560 1940 -440 1940 {}
N -360 1940 -320 1940 {}
N 120 2030 220 2030 {}
N 220 2030 220 2070 {}
N 80 2100 180 2100 {}
N 80 2200 180 2200 {}
N 220 2130 220 2150 {}
N 220 2150 220 2170 {}
N 220 2150 260 2150 {}
N 220 2230 220 2270 {}
N 220 2270 400 2270 {}
N 400 2270 2260 2270 {}
N 2260 2270 2500 2270 {}
N 2260 2270 2260 2310 {}
N 2500 2270 2500 2310 {}
N 2260 2370 2260 2390 {}
N 2260 2390 2640 2390 {}
N 2500 2370 2740 2370 {}
N 2180 2340 2220 2340 {}
N 2420 2340 2460 2340 {}
N -560 2340 -440 2340 {}
N -360 2340 -320 2340 {}
N 80 -250 80 -190 {}
N 80 -190 80 45 {}
N 80 45 80 345 {}
N 80 345 80 645 {}
N 80 645 80 945 {}
N 80 945 80 1245 {}
N 80 1245 80 1545 {}
N 80 1545 80 1845 {}
N 80 1845 80 2100 {}
N 80 2100 80 2200 {}
N 120 -320 120 -70 {}
N 120 -70 120 230 {}
N 120 230 120 530 {}
N 120 530 120 830 {}
N 120 830 120 1130 {}
N 120 1130 120 1430 {}
N 120 1430 120 1730 {}
N 120 1730 120 2030 {}
N 2640 190 2640 490 {}
N 2640 490 2640 790 {}
N 2640 790 2640 1090 {}
N 2640 1090 2640 1390 {}
N 2640 1390 2640 1990 {}
N 2640 1990 2640 2390 {}
N 2640 2390 2640 2460 {}
N 2640 2460 2840 2460 {}
N 2740 170 2740 470 {}
N 2740 470 2740 770 {}
N 2740 770 2740 1070 {}
N 2740 1070 2740 1370 {}
N 2740 1370 2740 1970 {}
N 2740 1970 2740 2370 {}
N 2740 2370 2740 2420 {}
N 2740 2420 2840 2420 {}
T {50 unit fingers set I_u to iref / 50} 310 -260 0 0 0.2 0.2 {}
T {unit source in weak inversion: 2 to 3 % sigma per unit and saturated above 0.15 V} 200 -130 0 0 0.2 0.2 {}
T {small switch, it carries at most 0.32 uA} 2590 130 0 0 0.2 0.2 {}
T {two units in series give half a unit} 310 2090 0 0 0.2 0.2 {}
