Macorel loop gains of both OTAs with their real loads
.include ../spice/tia.spice
.include ../spice/integrator.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/squarer.spice
.include ../build/netlist/ota_tia.spice
.include ../build/netlist/mixer.spice
.include ../build/netlist/ota_int.spice
.include ../build/netlist/comparator.spice
.include ../build/netlist/trim_dac.spice

vsupply vdd 0 {vdd}

* references
xbias ib_tia ib_int iref_trim vcm1 vcm2 vg vdd 0 bias
xhigh high vdd 0 sg13g2_tiehi
xlow low vdd 0 sg13g2_tielo

* front end: 2 x 50 ohm source, squarer and its capacitors, TIA
rsource_p rfp 0 50
rsource_n rfn 0 50
xsquarer rfp rfn square_p square_n vg low 0 squarer
xtia square_n square_p tia_p tia_n vcm1 ib_tia vdd 0 tia
itia_p 0 square_n 0
itia_n 0 square_p 0

* back end: integrator with the trim DAC at mid code and the comparator idle
ven en_source 0 {vdd}
vreset reset_source 0 0
xen en en_source vdd 0 sg13g2_buf_2
xreset int_rst reset_source vdd 0 sg13g2_buf_2
xintegrator tia_p tia_n sum_p sum_n int_p int_n low en int_rst vcm2 ib_int vdd 0 integrator
xtrim sum_p sum_n high low low low low low high iref_trim vdd 0 trim_dac
xcomparator int_p int_n low decision decision_b vdd 0 comparator
iint_p 0 sum_p 0
iint_n 0 sum_n 0

* With the mixer open the summing nodes have no DC path, and the trim DAC's current would charge them
* to vdd in the operating point. In the hold state each is held at its integrating level through an
* inductor that is open at the swept frequencies; the 1e15 ohm resistors leave it out in the other states.
vhold_p hold_p 0 0
vhold_n hold_n 0 0
rhold_p hold_p hold_switch_p 1e15
rhold_n hold_n hold_switch_n 1e15
lhold_p hold_switch_p sum_p 1e9
lhold_n hold_switch_n sum_n 1e9

.control
set wr_singlescale
set wr_vecnames
op
print v(tia_p) v(tia_n) v(square_p) v(sum_p) v(int_p) v(int_n) v(vg) v(vcm1) v(vcm2)
let tia_cm = (v(tia_p) + v(tia_n)) / 2
let int_cm = (v(int_p) + v(int_n)) / 2
wrdata stability_op.txt tia_cm int_cm
let supply_value = v(vdd)
set supply_text = $&supply_value
let hold_p_value = v(sum_p)
let hold_n_value = v(sum_n)
set hold_p_text = $&hold_p_value
set hold_n_text = $&hold_n_value

* the TIA probes sit with + on the amplifier side, the integrator's with + on the feedback side

* tia differential
alter @v.xtia.vprobe_inp[acmag]=1
alter @v.xtia.vprobe_inn[acmag]=-1
ac dec 20 100k 10g
let voltage_ratio = -(v(square_n) - v(square_p)) / (v(xtia.amplifier_inp) - v(xtia.amplifier_inn))
alter @v.xtia.vprobe_inp[acmag]=0
alter @v.xtia.vprobe_inn[acmag]=0
alter itia_p acmag=1
alter itia_n acmag=-1
ac dec 20 100k 10g
let probe_current = -(i(v.xtia.vprobe_inp) - i(v.xtia.vprobe_inn)) / 2
let current_ratio = (1 - probe_current) / probe_current
let loop = (ac1.voltage_ratio * current_ratio - 1) / (ac1.voltage_ratio + current_ratio + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata stability_tia_dm.txt loop_re loop_im
alter itia_p acmag=0
alter itia_n acmag=0

* tia common mode
alter @v.xtia.vprobe_cm[acmag]=1
ac dec 20 100k 10g
let voltage_ratio = -v(xtia.cmc_out) / v(xtia.cmc_in)
alter @v.xtia.vprobe_cm[acmag]=0
alter @i.xtia.iinject_cm[acmag]=1
ac dec 20 100k 10g
let probe_current = -i(v.xtia.vprobe_cm)
let current_ratio = (1 - probe_current) / probe_current
let loop = (ac3.voltage_ratio * current_ratio - 1) / (ac3.voltage_ratio + current_ratio + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata stability_tia_cm.txt loop_re loop_im
alter @i.xtia.iinject_cm[acmag]=0

* integrator integrating, mixer closed
alter @v.xintegrator.v_probe_p[acmag]=1
alter @v.xintegrator.v_probe_n[acmag]=-1
ac dec 20 100k 10g
let voltage_ratio = -(v(sum_p) - v(sum_n)) / (v(xintegrator.ota_inp) - v(xintegrator.ota_inn))
alter @v.xintegrator.v_probe_p[acmag]=0
alter @v.xintegrator.v_probe_n[acmag]=0
alter iint_p acmag=1
alter iint_n acmag=-1
ac dec 20 100k 10g
let probe_current = (i(v.xintegrator.v_probe_p) - i(v.xintegrator.v_probe_n)) / 2
let current_ratio = (1 - probe_current) / probe_current
let loop = (ac5.voltage_ratio * current_ratio - 1) / (ac5.voltage_ratio + current_ratio + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata stability_int_dm_integrate.txt loop_re loop_im
alter iint_p acmag=0
alter iint_n acmag=0

alter @v.xintegrator.v_probe_cm[acmag]=1
ac dec 20 100k 10g
let voltage_ratio = -v(xintegrator.cmc_out) / v(xintegrator.cmc_in)
alter @v.xintegrator.v_probe_cm[acmag]=0
alter @i.xintegrator.i_inject_cm[acmag]=1
ac dec 20 100k 10g
let probe_current = i(v.xintegrator.v_probe_cm)
let current_ratio = (1 - probe_current) / probe_current
let loop = (ac7.voltage_ratio * current_ratio - 1) / (ac7.voltage_ratio + current_ratio + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata stability_int_cm_integrate.txt loop_re loop_im
alter @i.xintegrator.i_inject_cm[acmag]=0

* integrator in reset, mixer still closed as the logic keeps it
alter vreset dc=$supply_text
alter @v.xintegrator.v_probe_p[acmag]=1
alter @v.xintegrator.v_probe_n[acmag]=-1
ac dec 20 100k 10g
let voltage_ratio = -(v(sum_p) - v(sum_n)) / (v(xintegrator.ota_inp) - v(xintegrator.ota_inn))
alter @v.xintegrator.v_probe_p[acmag]=0
alter @v.xintegrator.v_probe_n[acmag]=0
alter iint_p acmag=1
alter iint_n acmag=-1
ac dec 20 100k 10g
let probe_current = (i(v.xintegrator.v_probe_p) - i(v.xintegrator.v_probe_n)) / 2
let current_ratio = (1 - probe_current) / probe_current
let loop = (ac9.voltage_ratio * current_ratio - 1) / (ac9.voltage_ratio + current_ratio + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata stability_int_dm_reset.txt loop_re loop_im
alter iint_p acmag=0
alter iint_n acmag=0

alter @v.xintegrator.v_probe_cm[acmag]=1
ac dec 20 100k 10g
let voltage_ratio = -v(xintegrator.cmc_out) / v(xintegrator.cmc_in)
alter @v.xintegrator.v_probe_cm[acmag]=0
alter @i.xintegrator.i_inject_cm[acmag]=1
ac dec 20 100k 10g
let probe_current = i(v.xintegrator.v_probe_cm)
let current_ratio = (1 - probe_current) / probe_current
let loop = (ac11.voltage_ratio * current_ratio - 1) / (ac11.voltage_ratio + current_ratio + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata stability_int_cm_reset.txt loop_re loop_im
alter @i.xintegrator.i_inject_cm[acmag]=0

* integrator holding, mixer open and reset released, as while the comparator strobes
alter vreset dc=0
alter ven dc=0
alter vhold_p dc=$hold_p_text
alter vhold_n dc=$hold_n_text
alter rhold_p=1
alter rhold_n=1
op
print v(sum_p) v(sum_n) v(int_p) v(int_n)
alter @v.xintegrator.v_probe_p[acmag]=1
alter @v.xintegrator.v_probe_n[acmag]=-1
ac dec 20 100k 10g
let voltage_ratio = -(v(sum_p) - v(sum_n)) / (v(xintegrator.ota_inp) - v(xintegrator.ota_inn))
alter @v.xintegrator.v_probe_p[acmag]=0
alter @v.xintegrator.v_probe_n[acmag]=0
alter iint_p acmag=1
alter iint_n acmag=-1
ac dec 20 100k 10g
let probe_current = (i(v.xintegrator.v_probe_p) - i(v.xintegrator.v_probe_n)) / 2
let current_ratio = (1 - probe_current) / probe_current
let loop = (ac13.voltage_ratio * current_ratio - 1) / (ac13.voltage_ratio + current_ratio + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata stability_int_dm_hold.txt loop_re loop_im
alter iint_p acmag=0
alter iint_n acmag=0

alter @v.xintegrator.v_probe_cm[acmag]=1
ac dec 20 100k 10g
let voltage_ratio = -v(xintegrator.cmc_out) / v(xintegrator.cmc_in)
alter @v.xintegrator.v_probe_cm[acmag]=0
alter @i.xintegrator.i_inject_cm[acmag]=1
ac dec 20 100k 10g
let probe_current = i(v.xintegrator.v_probe_cm)
let current_ratio = (1 - probe_current) / probe_current
let loop = (ac15.voltage_ratio * current_ratio - 1) / (ac15.voltage_ratio + current_ratio + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata stability_int_cm_hold.txt loop_re loop_im
alter @i.xintegrator.i_inject_cm[acmag]=0
.endc
.end
