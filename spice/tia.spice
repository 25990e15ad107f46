.subckt tia inp inn outp outn vcm ib vdd vss

* amplifier
Xamplifier amplifier_inp amplifier_inn outp outn cmc_out cmc_in vcm ib vdd vss ota_tia

* loop probes
* All are zero. The stability bench sets their ac values and injects current on the feedback side
* (inp, inn, and cmc_out through Iinject_cm) for Middlebrook's double injection.
Vprobe_inp amplifier_inp inp 0
Vprobe_inn amplifier_inn inn 0
Vprobe_cm cmc_in cmc_out 0
Iinject_cm vss cmc_out 0

* feedback, 4.4 kohm and 55 fF
XRfeedback_p outp inn vss rppd w=1e-6 l=16.85e-6 m=1 b=0
XRfeedback_n outn inp vss rppd w=1e-6 l=16.85e-6 m=1 b=0
XCfeedback_p outp inn cap_cmim w=6e-6 l=6e-6 m=1
XCfeedback_n outn inp cap_cmim w=6e-6 l=6e-6 m=1

* input level
* RG of 22 kohm against RF holds the inputs at 0.25 V under a 0.3 V output common mode.
XRground_p inp vss vss rppd w=0.5e-6 l=42.8e-6 m=1 b=0
XRground_n inn vss vss rppd w=0.5e-6 l=42.8e-6 m=1 b=0

* wire capacitance estimate
* The amplifier's own port nets carry no estimate, because its extracted layout holds their wiring.
Cwire_inp inp vss 10f
Cwire_inn inn vss 10f
Cwire_outp outp vss 10f
Cwire_outn outn vss 10f
Cwire_vcm vcm vss 10f
Cwire_ib ib vss 10f
Cwire_vdd vdd vss 10f

.ends
