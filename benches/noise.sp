Macorel output noise of the chain integrating, with the squarer shorted for calibration and open
.include ../spice/tia.spice
.include ../spice/integrator.spice

vsupply vdd 0 {vdd}

* references
xbias ib_tia ib_int iref_trim vcm1 vcm2 vg vdd 0 bias
xhigh high vdd 0 sg13g2_tiehi
xlow low vdd 0 sg13g2_tielo

* front end: silent 2 x 50 ohm source, squarer, TIA
* The source on rfn is only the reference that .noise asks for; the input-referred noise is not used.
rsource_p rfp 0 50
rsource_n rfn source_n 50
vsource_n source_n 0 dc 0 ac 1
vcal cal_source 0 {vdd}
xcal cal cal_source vdd 0 sg13g2_buf_2
xsquarer rfp rfn square_p square_n vg cal 0 squarer
xtia square_n square_p tia_p tia_n vcm1 ib_tia vdd 0 tia

* back end: mixer held in one phase, integrator integrating, trim DAC at 100000 with the half unit
* on, comparator idle
ven en_source 0 {vdd}
xen en en_source vdd 0 sg13g2_buf_2
xintegrator tia_p tia_n sum_p sum_n int_p int_n low en low vcm2 ib_int vdd 0 integrator
xtrim sum_p sum_n high low low low low low high iref_trim vdd 0 trim_dac
xcomparator int_p int_n low decision decision_b vdd 0 comparator
itest_p 0 tia_p dc 0 ac 0
itest_n 0 tia_n dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* transfer from the TIA output to the integrator output
alter itest_p acmag=1
alter itest_n acmag=-1
ac dec 20 100 10g
let transfer = (v(int_p) - v(int_n)) / (v(tia_p) - v(tia_n))
let transfer_re = real(transfer)
let transfer_im = imag(transfer)
wrdata noise_transfer.txt transfer_re transfer_im
alter itest_p acmag=0
alter itest_n acmag=0

* After a noise analysis ngspice makes the plot of integrated noise current, and the spectra are in
* the plot before it. The second analysis lists every device's share, of which RIN's is kept.

* calibration, squarer shorted
op
print v(cal) v(tia_p) v(tia_n) v(int_p) v(int_n)
noise v(tia_p, tia_n) vsource_n dec 20 100 10g
setplot previous
set tia_plot = $curplot
let tia_psd = onoise_spectrum^2
noise v(int_p, int_n) vsource_n dec 20 100 10g 1
setplot previous
let psd = onoise_spectrum^2
let tia_psd = {$tia_plot}.tia_psd
let rin_psd = onoise_n.xintegrator.xr_input_p.nr1^2
wrdata noise_cal.txt psd tia_psd rin_psd

* reception, squarer open
alter vcal dc=0
op
print v(cal) v(tia_p) v(tia_n) v(int_p) v(int_n)
noise v(tia_p, tia_n) vsource_n dec 20 100 10g
setplot previous
set tia_plot = $curplot
let tia_psd = onoise_spectrum^2
noise v(int_p, int_n) vsource_n dec 20 100 10g 1
setplot previous
let psd = onoise_spectrum^2
let tia_psd = {$tia_plot}.tia_psd
let rin_psd = onoise_n.xintegrator.xr_input_p.nr1^2
wrdata noise_run.txt psd tia_psd rin_psd
.endc
.end
