Macorel start-up from supply ramps of 1 us and 100 us
.include ../spice/tia.spice
.include ../spice/integrator.spice
.include ../spice/macorel.spice

.param ramp=1u
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rpackage_vdd supply vdd_package 0.5
lpackage_vdd vdd_package vdd_die 1n
rpackage_vss 0 vss_package 0.5
lpackage_vss vss_package vss_die 1n

* quiet antenna, logic held in reset: integrator reset with the mixer closed, input short on, mid trim code
rsource_p rfp 0 50
rsource_n rfn 0 50
xhigh1 high vdd_die vss_die sg13g2_tiehi
xlow1 low vdd_die vss_die sg13g2_tielo
xdut rfp rfn low high high low high high low low low low low high decision vdd_die vss_die macorel_analog

.save v(vdd_die) v(vss_die) v(xdut.vcm1) v(xdut.vg) v(xdut.tia_p) v(xdut.tia_n) v(xdut.int_p) v(xdut.int_n)
+ i(v.xdut.vmonitor_ib_tia) i(v.xdut.vmonitor_ib_int) i(v.xdut.vmonitor_iref_trim)
+ i(v.xdut.vmonitor_trim_up) i(v.xdut.vmonitor_trim_down)
.tran 10n 31u

.control
set wr_singlescale
set wr_vecnames
run
let vdd_die = v(vdd_die) - v(vss_die)
let vcm1 = v(xdut.vcm1) - v(vss_die)
let vg = v(xdut.vg) - v(vss_die)
let tia_cm = (v(xdut.tia_p) + v(xdut.tia_n)) / 2 - v(vss_die)
let int_cm = (v(xdut.int_p) + v(xdut.int_n)) / 2 - v(vss_die)
let ib_tia = i(v.xdut.vmonitor_ib_tia)
let ib_int = i(v.xdut.vmonitor_ib_int)
let iref_trim = i(v.xdut.vmonitor_iref_trim)
let trim_up = i(v.xdut.vmonitor_trim_up)
let trim_down = i(v.xdut.vmonitor_trim_down)
wrdata startup_1us.txt vdd_die vcm1 vg tia_cm int_cm ib_tia ib_int iref_trim trim_up trim_down
alterparam ramp=100u
reset
* Steps of up to 100 ns, and later of 20 ns, stopped this ramp at slow with a time step too small
* at 0.48 and 0.62 V of supply.
tran 100n 130u 0 10n
let vdd_die = v(vdd_die) - v(vss_die)
let vcm1 = v(xdut.vcm1) - v(vss_die)
let vg = v(xdut.vg) - v(vss_die)
let tia_cm = (v(xdut.tia_p) + v(xdut.tia_n)) / 2 - v(vss_die)
let int_cm = (v(xdut.int_p) + v(xdut.int_n)) / 2 - v(vss_die)
let ib_tia = i(v.xdut.vmonitor_ib_tia)
let ib_int = i(v.xdut.vmonitor_ib_int)
let iref_trim = i(v.xdut.vmonitor_iref_trim)
let trim_up = i(v.xdut.vmonitor_trim_up)
let trim_down = i(v.xdut.vmonitor_trim_down)
wrdata startup_100us.txt vdd_die vcm1 vg tia_cm int_cm ib_tia ib_int iref_trim trim_up trim_down
.endc
.end
