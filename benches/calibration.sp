Macorel offset calibration from a supply ramp, supply tone, one bit of signal and a supply move
.include ../spice/tia.spice
.include ../spice/integrator.spice
.include ../spice/macorel.spice

* supply through the package to the on-die decoupling
* 1 us ramp from zero, the tone in four phases from 9.6 us, the move to vdd_moved from 12.1 to 12.6 us
vsupply supply supply_tone pwl(0 0 1u {vdd} 12.1u {vdd} 12.6u {vdd_moved})
asupply_tone [%v(supply_tone)] supply_tone_file
.model supply_tone_file filesource (file="$ROOT/tests/cases/supply_tone_009600ns_4.pwl" amploffset=[0] amplscale=[1])
rpackage_vdd supply vdd_package 0.5
lpackage_vdd vdd_package vdd_die 1n
rpackage_vss 0 vss_package 0.5
lpackage_vss vss_package vss_die 1n

* antenna port, 2 x 50 ohm, silent but for a 1 from 11.6 us
arf_p [%v(source_p)] rf_positive
arf_n [%v(source_n)] rf_negative
.model rf_positive filesource (file="$ROOT/tests/cases/rf_seed1_011600ns_1.pwl" amploffset=[0] amplscale=[0.5])
.model rf_negative filesource (file="$ROOT/tests/cases/rf_seed1_011600ns_1.pwl" amploffset=[0] amplscale=[-0.5])
rsource_p source_p rfp 50
rsource_n source_n rfn 50

* link side: clock and reset from kit cells on the same supply, which ramps with the die's
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
xclock clk clock_source supply 0 sg13g2_buf_2
* released at the end of the ramp, so the framing starts at 1.1 us
vreset reset_source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 1.03125u 0 1.03135u {vdd})
xreset rst_n reset_source supply 0 sg13g2_buf_2
xsync sync supply 0 sg13g2_tielo

* receiver and its output loads
xdut rfp rfn clk rst_n sync bit_out bit_valid cal_done vdd_die vss_die macorel
cbit_out bit_out 0 50f
cbit_valid bit_valid 0 50f
ccal_done cal_done 0 50f

.save v(vdd_die) v(vss_die) v(supply_tone) v(source_p) v(source_n) v(rst_n) v(cal_done) v(xdut.cmp_clk) v(xdut.half) v(xdut.decision)
+ v(xdut.trim5) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)
+ v(xdut.xanalog.int_p) v(xdut.xanalog.int_n)
.tran 5n 13.12u 0 0.9n

.control
* ngspice drops trtol to 1 whenever XSPICE devices are present; the default of 7 halves the time
* points. The step limit of 0.9 ns, under the logic's 1 ns output delay, goes with the chain's
* convstep and convabsstep: each alone let some runs stop with a time step too small.
set xtrtol=7
option reltol=1e-3
stop when time > 11.55u
run
delete all

* A resume after a stopped transient starts it again from zero while the cosimulated logic keeps
* the time it had reached, so a run that stopped goes no further and its measurement fails.
if time[length(time) - 1] > 11.55e-6
  * Gear's derivative damps the 2.44 GHz carrier's capacitive currents, so at reltol = 1e-4 and
  * trtol = 7 the signal bit read 4% low against a run at reltol = 1e-5 and trtol = 1. The
  * trapezoidal rule at reltol = 1e-4 and trtol = 1 reads within 0.1% of it (design notes).
  set xtrtol=1
  option reltol=1e-4 method=trap
  stop when time > 12.08u
  resume
  delete all
end

if time[length(time) - 1] > 12.08e-6
  * back to the clocked setting once the signal bit has been strobed
  set xtrtol=7
  option reltol=1e-3 method=gear
  resume
end
let vdd_die = v(vdd_die) - v(vss_die)
let supply_tone = v(supply_tone)
let source = v(source_p) - v(source_n)
let rst_n = v(rst_n)
let cal_done = v(cal_done)
let cmp_clk = v(xdut.cmp_clk) - v(vss_die)
let half = v(xdut.half) - v(vss_die)
let decision = v(xdut.decision) - v(vss_die)
let trim5 = v(xdut.trim5) - v(vss_die)
let trim4 = v(xdut.trim4) - v(vss_die)
let trim3 = v(xdut.trim3) - v(vss_die)
let trim2 = v(xdut.trim2) - v(vss_die)
let trim1 = v(xdut.trim1) - v(vss_die)
let trim0 = v(xdut.trim0) - v(vss_die)
let int_diff = v(xdut.xanalog.int_p) - v(xdut.xanalog.int_n)
set wr_singlescale
set wr_vecnames
wrdata calibration.txt vdd_die supply_tone source rst_n cal_done cmp_clk half decision trim5 trim4 trim3 trim2 trim1 trim0 int_diff
.endc
.end
