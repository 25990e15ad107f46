Macorel supply current with the comparator clocked
.include ../spice/tia.spice
.include ../spice/integrator.spice
.include ../spice/macorel.spice

* supply through the package to the on-die decoupling
vsupply supply 0 {vdd}
rpackage_vdd supply vdd_package 0.5
lpackage_vdd vdd_package vdd_die 1n
rpackage_vss 0 vss_package 0.5
lpackage_vss vss_package vss_die 1n

* quiet antenna port, 2 x 50 ohm
rsource_p rfp 0 50
rsource_n rfn 0 50

* link side: clock and reset from kit cells on the board supply
vboard board 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
xclock clk clock_source board 0 sg13g2_buf_2
vreset reset_source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 437.5n 0 437.6n {vdd})
xreset rst_n reset_source board 0 sg13g2_buf_2
xsync sync board 0 sg13g2_tielo

* receiver and its output loads
xdut rfp rfn clk rst_n sync bit_out bit_valid cal_done vdd_die vss_die macorel
cbit_out bit_out 0 50f
cbit_valid bit_valid 0 50f
ccal_done cal_done 0 50f

.save i(vsupply)
.tran 5n 2.52u 0 0.9n

.control
* ngspice drops trtol to 1 whenever XSPICE devices are present; the default of 7 halves the time
* points. The step limit of 0.9 ns, under the logic's 1 ns output delay, goes with the chain's
* convstep and convabsstep: each alone let some runs stop with a time step too small.
set xtrtol=7
option reltol=1e-3
run
* two whole bit periods of the framing that starts at 0.5 us, comparator strobed in each
meas tran supply_current avg i(vsupply) from=1.5u to=2.5u
let idd_ma = -1e3 * supply_current
echo "idd_ma = $&idd_ma"
.endc
.end
