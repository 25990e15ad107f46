Macorel chain deciding 10111001 at 10 mV rms
.include ../spice/tia.spice
.include ../spice/integrator.spice
.include ../spice/macorel.spice

* supply through the package to the on-die decoupling
vsupply supply 0 {vdd}
rpackage_vdd supply vdd_package 0.5
lpackage_vdd vdd_package vdd_die 1n
rpackage_vss 0 vss_package 0.5
lpackage_vss vss_package vss_die 1n

* antenna port, 2 x 50 ohm, silent until a misframed 0 at 8.5 us
arf_p [%v(source_p)] rf_positive
arf_n [%v(source_n)] rf_negative
.model rf_positive filesource (file="$ROOT/tests/cases/rf_seed1_008500ns_010111001.pwl" amploffset=[0] amplscale=[0.5])
.model rf_negative filesource (file="$ROOT/tests/cases/rf_seed1_008500ns_010111001.pwl" amploffset=[0] amplscale=[-0.5])
rsource_p source_p rfp 50
rsource_n source_n rfn 50


* link side: clock, reset and sync from kit cells on the board supply
vboard board 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
xclock clk clock_source board 0 sg13g2_buf_2
* reset is released in cycle 8 of the frame, so the free-running framing starts on an odd cycle
vreset reset_source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 212.5n 0 212.6n {vdd})
xreset rst_n reset_source board 0 sg13g2_buf_2
* the link's flip-flop launches sync on the edge two cycles before the boundary at 9 us
vsync_request sync_request 0 pwl(0 0 8.9375u 0 8.9376u {vdd} 8.9625u {vdd} 8.9626u 0)
vsync_reset sync_reset 0 {vdd}
xsync sync sync_b clk sync_request sync_reset board 0 sg13g2_dfrbp_1

* receiver and its output loads
xdut rfp rfn clk rst_n sync bit_out bit_valid cal_done vdd_die vss_die macorel
cbit_out bit_out 0 50f
cbit_valid bit_valid 0 50f
ccal_done cal_done 0 50f

.save v(vdd_die) v(vss_die) v(source_p) v(source_n) v(sync) v(bit_out) v(bit_valid) v(cal_done) v(xdut.cmp_clk) v(xdut.int_rst)
+ v(xdut.xanalog.int_p) v(xdut.xanalog.int_n)
.tran 5n 13.02u 0 0.9n

.control
* ngspice drops trtol to 1 whenever XSPICE devices are present; the default of 7 halves the time
* points. The step limit of 0.9 ns, under the logic's 1 ns output delay, goes with the chain's
* convstep and convabsstep: each alone let some runs stop with a time step too small.
set xtrtol=7
option reltol=1e-3
stop when time > 8.45u
run
delete all

* A resume after a stopped transient starts it again from zero while the cosimulated logic keeps
* the time it had reached, so a run that stopped goes no further and its measurement fails.
if time[length(time) - 1] > 8.45e-6
  * The bits need only their sign here. The trapezoidal rule, which does not damp the 2.44 GHz
  * carrier as gear does, gives it at reltol = 1e-3 with a fifth of gear's iterations at
  * reltol = 1e-4, though not the integrated signal to 1%, which the calibration bench measures
  * (design notes).
  option reltol=1e-3 method=trap
  resume
end
let vdd_die = v(vdd_die) - v(vss_die)
let source = v(source_p) - v(source_n)
let sync = v(sync)
let bit_out = v(bit_out)
let bit_valid = v(bit_valid)
let cal_done = v(cal_done)
let cmp_clk = v(xdut.cmp_clk) - v(vss_die)
let int_rst = v(xdut.int_rst) - v(vss_die)
let int_diff = v(xdut.xanalog.int_p) - v(xdut.xanalog.int_n)
set wr_singlescale
set wr_vecnames
wrdata chain.txt vdd_die source sync bit_out bit_valid cal_done cmp_clk int_rst int_diff
.endc
.end
