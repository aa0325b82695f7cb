* dlxtp_1 transparency, hold and write at one corner, apart from the characteriser
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $CORNER
.include build/extracted/rlg12t__dlxtp_1.spice
.temp $TEMPERATURE
.param vdd=$VDD
* Corner, VDD and temperature are filled in by tests/built/test_dlxtp1_transient.py

* Pass criterion, band being a share of VDD:
* (a) while GATE is high, Q settles within band of D's rail before D's next edge, rising and falling;
* (b) while GATE is fully low, Q stays within band of its held rail as D toggles, holding high and low;
* (c) a GATE pulse of width pulse at half swing, at least margin times the longer write time, leaves s and
*     Q within band of their new rails, writing both ways. The write time runs from GATE rising through half
*     swing to s within band of its new rail, and the test checks the margin at each corner.
.param band=0.1 margin=3 pulse=1.35n

* Supplies, the cell and 5 fF on Q, ports in the extracted order D GATE Q VGND VNB VPB VPWR
vpwr vpwr 0 {vdd}
x1 d gate q 0 0 vpwr vpwr rlg12t__dlxtp_1
cq q 0 5f

* D and GATE, 50 ps ramps
* GATE high to 4 ns: D rises at 1 ns, falls at 2 ns, rises at 3 ns
* GATE low to 7 ns: D falls, rises and falls, then a pulse at 7 ns writes Q low
* GATE low to 11 ns: D rises, falls and rises, then a pulse at 11 ns writes Q high
vgate gate 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 7n 0 7.05n {vdd} {7n+pulse} {vdd} {7.05n+pulse} 0
+ 11n 0 11.05n {vdd} {11n+pulse} {vdd} {11.05n+pulse} 0)
vd d 0 pwl(0 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0 3n 0 3.05n {vdd} 4.5n {vdd} 4.55n 0 5n 0 5.05n {vdd}
+ 5.5n {vdd} 5.55n 0 9n 0 9.05n {vdd} 9.5n {vdd} 9.55n 0 10n 0 10.05n {vdd})

.tran 1p 13n

* Run with one thread, as every ngspice run here
.control
set num_threads=1
run
echo "MODE $ngbehavior"
.endc

* Transparent
.measure tran pass_rise_delay trig v(d) val={vdd/2} rise=1 targ v(q) val={vdd/2} rise=1
.measure tran pass_fall_delay trig v(d) val={vdd/2} fall=1 targ v(q) val={vdd/2} fall=1
.measure tran pass_high_q find v(q) at=1.95n
.measure tran pass_low_q find v(q) at=2.95n

* Holding
.measure tran hold_high_q min v(q) from=4.05n to=7n
.measure tran hold_low_q max v(q) from={7.05n+pulse} to=11n

* Written by the pulses
.measure tran pulse_width trig v(gate) val={vdd/2} rise=1 td=6.9n targ v(gate) val={vdd/2} fall=1 td=6.9n
.measure tran s_rise_time trig v(gate) val={vdd/2} rise=1 td=6.9n targ v(x1.s) val={vdd-band*vdd} rise=1 td=6.9n
.measure tran s_fall_time trig v(gate) val={vdd/2} rise=1 td=10.9n targ v(x1.s) val={band*vdd} fall=1 td=10.9n
.measure tran written_high_s find v(x1.s) at=8.95n
.measure tran written_low_q find v(q) at=8.95n
.measure tran written_low_s find v(x1.s) at=13n
.measure tran written_high_q find v(q) at=13n
.end
