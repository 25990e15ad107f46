Macorel integrator for the model, its transfers from the TIA output and from the summing nodes
.include ../../spice/tia.spice
.include ../../spice/integrator.spice

vsupply vdd 0 {vdd}

* references and logic levels
xbias ib_tia ib_int iref_trim vcm1 vcm2 vg vdd 0 bias
vhigh high_source 0 {vdd}
vlow low_source 0 0
xcal cal high_source vdd 0 sg13g2_buf_2
xlo lo high_source vdd 0 sg13g2_buf_2
xen en high_source vdd 0 sg13g2_buf_2
vint_rst int_rst_source 0 0
xint_rst int_rst int_rst_source vdd 0 sg13g2_buf_2

* trim code, 100000 with the half unit on
vtrim5 trim5_source 0 {vdd}
vtrim4 trim4_source 0 0
vtrim3 trim3_source 0 0
vtrim2 trim2_source 0 0
vtrim1 trim1_source 0 0
vtrim0 trim0_source 0 0
vhalf half_source 0 {vdd}
xtrim5 trim5 trim5_source vdd 0 sg13g2_buf_1
xtrim4 trim4 trim4_source vdd 0 sg13g2_buf_1
xtrim3 trim3 trim3_source vdd 0 sg13g2_buf_1
xtrim2 trim2 trim2_source vdd 0 sg13g2_buf_1
xtrim1 trim1 trim1_source vdd 0 sg13g2_buf_1
xtrim0 trim0 trim0_source vdd 0 sg13g2_buf_1
xhalf half half_source vdd 0 sg13g2_buf_1

* chain as it calibrates: squarer shorted, mixer held in one phase
rsource_p rfp 0 50
rsource_n rfn 0 50
xsquarer rfp rfn square_p square_n vg cal 0 squarer
xtia square_n square_p tia_p tia_n vcm1 ib_tia vdd 0 tia
xintegrator tia_p tia_n sum_p sum_n int_p int_n lo en int_rst vcm2 ib_int vdd 0 integrator
xtrim trim_up trim_down trim5 trim4 trim3 trim2 trim1 trim0 half iref_trim vdd 0 trim_dac
vmonitor_up trim_up sum_p 0
vmonitor_down trim_down sum_n 0
itest_p 0 tia_p dc 0 ac 0
itest_n 0 tia_n dc 0 ac 0
isum_p 0 sum_p dc 0 ac 0
isum_n 0 sum_n dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* transfers to the integrator output while it integrates
alter itest_p acmag=1
alter itest_n acmag=-1
ac dec 20 100 1g
let voltage_re = real((v(int_p) - v(int_n)) / (v(tia_p) - v(tia_n)))
let voltage_im = imag((v(int_p) - v(int_n)) / (v(tia_p) - v(tia_n)))
wrdata back_voltage.txt voltage_re voltage_im
alter itest_p acmag=0
alter itest_n acmag=0
alter isum_p acmag=1
alter isum_n acmag=-1
ac dec 20 100 1g
let current_re = real(v(int_p) - v(int_n))
let current_im = imag(v(int_p) - v(int_n))
wrdata back_current.txt current_re current_im
.endc
.end
