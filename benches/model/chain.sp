Macorel analog chain integrating two bits at 10 mV rms for the model comparison
.include ../../spice/tia.spice
.include ../../spice/integrator.spice
.include ../../spice/macorel.spice

vsupply vdd 0 {vdd}

* antenna port, 2 x 50 ohm, bits 1 then 0 from 50 ns
arf_p [%v(source_p)] rf_positive
arf_n [%v(source_n)] rf_negative
.model rf_positive filesource (file="$ROOT/tests/cases/rf_seed1_000050ns_10.pwl" amploffset=[0] amplscale=[0.5])
.model rf_negative filesource (file="$ROOT/tests/cases/rf_seed1_000050ns_10.pwl" amploffset=[0] amplscale=[-0.5])
rsource_p source_p rfp 50
rsource_n source_n rfn 50

* The control waveforms follow the logic's frame with cycle 0 of the first bit at 50 ns, each edge
* 1 ns after its clk edge as the cosimulated logic's output delay places it.
vlo lo_source 0 pulse(0 {vdd} 51n 100p 100p 24.9n 50n)
ven en_source 0 pulse({vdd} 0 501n 100p 100p 24.9n 500n)
vint_rst int_rst_source 0 pwl(0 {vdd} 51n {vdd} 51.1n 0 526n 0 526.1n {vdd} 551n {vdd} 551.1n 0)
vcmp_clk cmp_clk_source 0 pulse(0 {vdd} 513.5n 100p 100p 24.9n 500n)
vhigh high_source 0 {vdd}
vlow low_source 0 0
xlo lo lo_source vdd 0 sg13g2_buf_2
xen en en_source vdd 0 sg13g2_buf_2
xint_rst int_rst int_rst_source vdd 0 sg13g2_buf_2
xcmp_clk cmp_clk cmp_clk_source vdd 0 sg13g2_buf_2
xcal cal low_source vdd 0 sg13g2_buf_2
xtrim5 trim5 high_source vdd 0 sg13g2_buf_1
xtrim4 trim4 low_source vdd 0 sg13g2_buf_1
xtrim3 trim3 low_source vdd 0 sg13g2_buf_1
xtrim2 trim2 low_source vdd 0 sg13g2_buf_1
xtrim1 trim1 low_source vdd 0 sg13g2_buf_1
xtrim0 trim0 low_source vdd 0 sg13g2_buf_1
xhalf half high_source vdd 0 sg13g2_buf_1

* analog chain, trim at 100000 with the half unit on
xanalog rfp rfn lo en int_rst cmp_clk cal trim5 trim4 trim3 trim2 trim1 trim0 half decision vdd 0
+ macorel_analog
cdecision decision 0 10f

.save v(cmp_clk) v(xanalog.int_p) v(xanalog.int_n) v(xanalog.tia_p) v(xanalog.tia_n)
.tran 1n 1016n 0 0.9n

.control
* Gear at trtol = 7 read the 2.44 GHz signal 4% low in the calibration bench; the trapezoidal rule
* at reltol = 1e-4 and trtol = 1 reads it within 0.1% of a run at reltol = 1e-5 (design notes).
option method=trap trtol=1
run
let cmp_clk = v(cmp_clk)
let int_diff = v(xanalog.int_p) - v(xanalog.int_n)
let tia_diff = v(xanalog.tia_p) - v(xanalog.tia_n)
set wr_singlescale
set wr_vecnames
wrdata chain.txt cmp_clk int_diff tia_diff
.endc
.end
