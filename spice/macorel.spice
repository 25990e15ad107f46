* Every net carries an estimated 10 fF of wiring to vss, but for the squarer's outputs, whose
* wiring the squarer's extracted layout holds.

.subckt macorel_analog rfp rfn lo en int_rst cmp_clk cal trim5 trim4 trim3 trim2 trim1 trim0 half
+ decision vdd vss

* front end
xsquarer rfp rfn square_p square_n vg cal vss squarer
* the squarer drives the TIA crosswise, so a 1 integrates upward
xtia square_n square_p tia_p tia_n vcm1 ib_tia vdd vss tia

* integrate and dump
xintegrator tia_p tia_n sum_p sum_n int_p int_n lo en int_rst vcm2 ib_int vdd vss integrator
* the trim outputs pass zero-valued monitors that the start-up bench reads
xtrim trim_up trim_down trim5 trim4 trim3 trim2 trim1 trim0 half iref_trim vdd vss trim_dac
vmonitor_trim_up trim_up sum_p 0
vmonitor_trim_down trim_down sum_n 0
xcomparator int_p int_n cmp_clk decision decision_b vdd vss comparator

* references, with zero-valued monitors that the start-up bench reads
xbias ib_tia_bias ib_int_bias iref_trim_bias vcm1 vcm2 vg vdd vss bias
vmonitor_ib_tia ib_tia_bias ib_tia 0
vmonitor_ib_int ib_int_bias ib_int 0
vmonitor_iref_trim iref_trim_bias iref_trim 0

* wiring estimate
cw_rfp rfp vss 10f
cw_rfn rfn vss 10f
cw_tia_p tia_p vss 10f
cw_tia_n tia_n vss 10f
cw_sum_p sum_p vss 10f
cw_sum_n sum_n vss 10f
cw_trim_up trim_up vss 10f
cw_trim_down trim_down vss 10f
cw_int_p int_p vss 10f
cw_int_n int_n vss 10f
cw_decision decision vss 10f
cw_decision_b decision_b vss 10f
cw_vg vg vss 10f
cw_vcm1 vcm1 vss 10f
cw_vcm2 vcm2 vss 10f
cw_ib_tia ib_tia vss 10f
cw_ib_int ib_int vss 10f
cw_iref_trim iref_trim vss 10f
cw_lo lo vss 10f
cw_en en vss 10f
cw_int_rst int_rst vss 10f
cw_cmp_clk cmp_clk vss 10f
cw_cal cal vss 10f
cw_trim5 trim5 vss 10f
cw_trim4 trim4 vss 10f
cw_trim3 trim3 vss 10f
cw_trim2 trim2 vss 10f
cw_trim1 trim1 vss 10f
cw_trim0 trim0 vss 10f
cw_half half vss 10f
.ends macorel_analog


.subckt macorel rfp rfn clk rst_n sync bit_out bit_valid cal_done vdd vss

* input buffers
xclk_buffer clk_i clk vdd vss sg13g2_buf_2
xrst_buffer rst_n_i rst_n vdd vss sg13g2_buf_2
xsync_buffer sync_i sync vdd vss sg13g2_buf_2
xdecision_buffer decision_i decision vdd vss sg13g2_buf_2

* control logic
acontrol_in [decision_i sync_i rst_n_i clk_i] [decision_d sync_d rst_n_d clk_d] logic_in
acontrol [decision_d sync_d rst_n_d clk_d]
+ [cal_done_d bit_valid_d bit_out_d half_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ cal_d cmp_clk_d int_rst_d en_d lo_d] control
acontrol_out [cal_done_d bit_valid_d bit_out_d half_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ cal_d cmp_clk_d int_rst_d en_d lo_d]
+ [cal_done_l bit_valid_l bit_out_l half_l trim5_l trim4_l trim3_l trim2_l trim1_l trim0_l
+ cal_l cmp_clk_l int_rst_l en_l lo_l] logic_out

* The cosimulated logic has no supply, so its bridges take their levels from the corner's vdd. The
* input bridge reads 0 below 0.3 vdd, 1 above 0.7 vdd and unknown between, which the kit buffers
* in front of it cross in well under 100 ps.
.model logic_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.model control d_cosim simulation="$ROOT/build/cosim/control.so" delay=1n

* step hold after each strobe
* The truncation control hardly sees the comparator's latch regenerate, as its nodes carry less
* charge than chgtol. A step of 300 ps across a slow decision drove PSP's Newton iterate to
* NaN, and ngspice starts every shorter retry from that iterate, so the run stopped with a time step
* too small. These gates put a breakpoint every 100 ps for the first 5 ns of each strobe.
astrobe_late cmp_clk_d strobe_late step_hold_delay
astrobe_window [cmp_clk_d ~strobe_late] strobe_window step_hold_window
astep_tick [strobe_window step_tick] step_tick step_hold_tick
astep_bridge [step_tick] [step_tick_analog] step_hold_bridge
.model step_hold_delay d_buffer rise_delay=5n fall_delay=1p
.model step_hold_window d_and rise_delay=1p fall_delay=1p
.model step_hold_tick d_nand rise_delay=100p fall_delay=100p
.model step_hold_bridge dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p

* logic output buffers
xlo_buffer lo lo_l vdd vss sg13g2_buf_2
xen_buffer en en_l vdd vss sg13g2_buf_2
xint_rst_buffer int_rst int_rst_l vdd vss sg13g2_buf_2
xcmp_clk_buffer cmp_clk cmp_clk_l vdd vss sg13g2_buf_2
xcal_buffer cal cal_l vdd vss sg13g2_buf_2
xtrim5_buffer trim5 trim5_l vdd vss sg13g2_buf_1
xtrim4_buffer trim4 trim4_l vdd vss sg13g2_buf_1
xtrim3_buffer trim3 trim3_l vdd vss sg13g2_buf_1
xtrim2_buffer trim2 trim2_l vdd vss sg13g2_buf_1
xtrim1_buffer trim1 trim1_l vdd vss sg13g2_buf_1
xtrim0_buffer trim0 trim0_l vdd vss sg13g2_buf_1
xhalf_buffer half half_l vdd vss sg13g2_buf_1
xbit_out_buffer bit_out bit_out_l vdd vss sg13g2_buf_4
xbit_valid_buffer bit_valid bit_valid_l vdd vss sg13g2_buf_4
xcal_done_buffer cal_done cal_done_l vdd vss sg13g2_buf_4

* analog chain
xanalog rfp rfn lo en int_rst cmp_clk cal trim5 trim4 trim3 trim2 trim1 trim0 half decision vdd vss
+ macorel_analog

* on-die decoupling, four 25 pF MIM plates
xdecoupling1 vdd vss cap_cmim w=129u l=129u m=1
xdecoupling2 vdd vss cap_cmim w=129u l=129u m=1
xdecoupling3 vdd vss cap_cmim w=129u l=129u m=1
xdecoupling4 vdd vss cap_cmim w=129u l=129u m=1

* wiring estimate
cw_clk clk vss 10f
cw_rst_n rst_n vss 10f
cw_sync sync vss 10f
cw_clk_i clk_i vss 10f
cw_rst_n_i rst_n_i vss 10f
cw_sync_i sync_i vss 10f
cw_decision decision vss 10f
cw_decision_i decision_i vss 10f
cw_bit_out bit_out vss 10f
cw_bit_valid bit_valid vss 10f
cw_cal_done cal_done vss 10f
.ends macorel
