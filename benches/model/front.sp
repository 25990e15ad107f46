Macorel squarer and TIA for the model, two tones at 2.44 GHz and the TIA's transimpedance
.include ../../spice/tia.spice
.include ../../spice/integrator.spice

vsupply vdd 0 {vdd}

* references and logic levels
xbias ib_tia ib_int iref_trim vcm1 vcm2 vg vdd 0 bias
vhigh high_source 0 {vdd}
vlow low_source 0 0
xcal cal low_source vdd 0 sg13g2_buf_2
xlo lo high_source vdd 0 sg13g2_buf_2
xen en high_source vdd 0 sg13g2_buf_2
xint_rst int_rst high_source vdd 0 sg13g2_buf_2

* Two tones of 10 mV amplitude 20 MHz apart have 10 mV rms and a 20 MHz product of the same
* size as the coherent product of the 64-tone signal at 10 mV rms.
vtone_low_p source_p tone_p sin(0 5m 2.43g)
vtone_high_p tone_p 0 sin(0 5m 2.45g)
vtone_low_n source_n tone_n sin(0 -5m 2.43g)
vtone_high_n tone_n 0 sin(0 -5m 2.45g)
rsource_p source_p rfp 50
rsource_n source_n rfn 50

* front end as in the chain, the integrator held in reset as its load
xsquarer rfp rfn square_p square_n vg cal 0 squarer
xtia square_n square_p tia_p tia_n vcm1 ib_tia vdd 0 tia
xintegrator tia_p tia_n sum_p sum_n int_p int_n lo en int_rst vcm2 ib_int vdd 0 integrator
xtrim sum_p sum_n high_source low_source low_source low_source low_source low_source high_source
+ iref_trim vdd 0 trim_dac
itest_p 0 square_n dc 0 ac 0
itest_n 0 square_p dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* transimpedance from a current beside the squarer's outputs, source silent
alter vtone_low_p sin = [ 0 0 2.43g ]
alter vtone_high_p sin = [ 0 0 2.45g ]
alter vtone_low_n sin = [ 0 0 2.43g ]
alter vtone_high_n sin = [ 0 0 2.45g ]
op
let offset_v = v(tia_p) - v(tia_n)
print offset_v
alter itest_p acmag=1
alter itest_n acmag=-1
ac dec 20 100k 2g
let transimpedance_re = real(v(tia_p) - v(tia_n))
let transimpedance_im = imag(v(tia_p) - v(tia_n))
wrdata front_ac.txt transimpedance_re transimpedance_im
alter itest_p acmag=0
alter itest_n acmag=0

* 20 MHz product of the two tones
alter vtone_low_p sin = [ 0 5m 2.43g ]
alter vtone_high_p sin = [ 0 5m 2.45g ]
alter vtone_low_n sin = [ 0 -5m 2.43g ]
alter vtone_high_n sin = [ 0 -5m 2.45g ]
save v(tia_p) v(tia_n)
tran 0.025n 80n
let tia_diff = v(tia_p) - v(tia_n)
wrdata front_tran.txt tia_diff
.endc
.end
