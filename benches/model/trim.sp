Macorel trim DAC for the model, its unit and half-unit currents into the integrator held in reset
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
vint_rst int_rst_source 0 {vdd}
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

.control
* The integrator is reset, because integrating it would leave the operating point with its
* outputs at the rails.
op
let high_level = v(high_source)
set high = $&high_level
let up = i(vmonitor_up)
let down = i(vmonitor_down)
echo "100000 1 $&up $&down" > trim.txt
alter vtrim5 dc=0
alter vtrim4 dc=$high
alter vtrim3 dc=$high
alter vtrim2 dc=$high
alter vtrim1 dc=$high
alter vtrim0 dc=$high
op
let up = i(vmonitor_up)
let down = i(vmonitor_down)
echo "011111 1 $&up $&down" >> trim.txt
alter vhalf dc=0
op
let up = i(vmonitor_up)
let down = i(vmonitor_down)
echo "011111 0 $&up $&down" >> trim.txt
alter vhalf dc=$high
alter vtrim4 dc=0
alter vtrim3 dc=0
alter vtrim2 dc=0
alter vtrim1 dc=0
alter vtrim0 dc=0
op
let up = i(vmonitor_up)
let down = i(vmonitor_down)
echo "000000 1 $&up $&down" >> trim.txt
alter vtrim5 dc=$high
alter vtrim4 dc=$high
alter vtrim3 dc=$high
alter vtrim2 dc=$high
alter vtrim1 dc=$high
alter vtrim0 dc=$high
op
let up = i(vmonitor_up)
let down = i(vmonitor_down)
echo "111111 1 $&up $&down" >> trim.txt
.endc
.end
