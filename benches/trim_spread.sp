Macorel trim DAC bit current, 2^k unit devices in parallel against one device of 2^k unit fingers
* reference current and summing node level at tt, as the start-up and stability benches read them
.param iref=188.25n sum_level=0.3

vsupply vdd 0 {vdd}

* the DAC's reference, whose own spread is common to both forms
iref iref 0 {iref}
xreference iref iref vdd vdd sg13_lv_pmos w=50u l=4u ng=50 m=1

* bit 3, drains held at the summing nodes' level
xunit3_0 array3 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xunit3_1 array3 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xunit3_2 array3 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xunit3_3 array3 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xunit3_4 array3 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xunit3_5 array3 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xunit3_6 array3 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xunit3_7 array3 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
vhold_array3 array3 0 {sum_level}
xdevice3 device3 iref vdd vdd sg13_lv_pmos w=8u l=4u ng=8 m=1
vhold_device3 device3 0 {sum_level}

* bit 5
xunit5_0 array5 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xunit5_1 array5 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xunit5_2 array5 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xunit5_3 array5 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xunit5_4 array5 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xunit5_5 array5 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xunit5_6 array5 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xunit5_7 array5 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xunit5_8 array5 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xunit5_9 array5 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xunit5_10 array5 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xunit5_11 array5 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xunit5_12 array5 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xunit5_13 array5 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xunit5_14 array5 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xunit5_15 array5 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xunit5_16 array5 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xunit5_17 array5 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xunit5_18 array5 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xunit5_19 array5 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xunit5_20 array5 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xunit5_21 array5 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xunit5_22 array5 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xunit5_23 array5 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xunit5_24 array5 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xunit5_25 array5 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xunit5_26 array5 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xunit5_27 array5 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xunit5_28 array5 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xunit5_29 array5 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xunit5_30 array5 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xunit5_31 array5 iref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
vhold_array5 array5 0 {sum_level}
xdevice5 device5 iref vdd vdd sg13_lv_pmos w=32u l=4u ng=32 m=1
vhold_device5 device5 0 {sum_level}

.control
op
let bit3_array_na = 1e9 * i(vhold_array3)
let bit3_device_na = 1e9 * i(vhold_device3)
let bit5_array_na = 1e9 * i(vhold_array5)
let bit5_device_na = 1e9 * i(vhold_device5)
print bit3_array_na bit3_device_na bit5_array_na bit5_device_na
.endc
.end
