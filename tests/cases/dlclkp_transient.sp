* Clock gate pulses, gating and late enable edges at one corner, apart from the characteriser
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $CORNER
.include build/extracted/$CELL.spice
.temp $TEMPERATURE
.param vdd=$VDD drive=$DRIVE
* Cell, drive, corner, VDD and temperature are filled in by tests/built/test_dlclkp_transient.py

* Pass criterion, band being a share of VDD:
* (a) while GATE is high through CLK low, each GCLK pulse at half swing lasts at least the CLK high phase;
* (b) while GATE is low through CLK low, GCLK stays under band times VDD over the whole CLK pulse;
* (c) GATE falling while CLK is high leaves that GCLK pulse whole, as in (a), and GATE rising while CLK
*     is high keeps GCLK under band times VDD until the next rising CLK, whose pulse is whole again.
.param band=0.1

* Supplies, the cell and 5 fF a drive on GCLK, ports in the extracted order CLK GATE GCLK VGND VNB VPB VPWR
vpwr vpwr 0 {vdd}
x1 clk gate gclk 0 0 vpwr vpwr $CELL
cgclk gclk 0 {5f*drive}

* CLK of 2 ns with 50 ps ramps, rising at 1, 3, 5, 7, 9 and 11 ns
vclk clk 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)

* GATE high at first: pulses at 1 and 3 ns; it falls at 3.5 ns while CLK is high, so 5 and 7 ns are
* gated; it rises at 7.5 ns while CLK is high, which must wait for 9 ns; it falls at 10.3 ns while
* CLK is low, so 11 ns is gated
vgate gate 0 pwl(0 {vdd} 3.5n {vdd} 3.55n 0 7.5n 0 7.55n {vdd} 10.3n {vdd} 10.35n 0)

.tran 1p 13n

* Run with one thread, as every ngspice run here
.control
set num_threads=1
run
echo "MODE $ngbehavior"
.endc

* CLK high phase at half swing
.measure tran clk_high trig v(clk) val={vdd/2} rise=2 targ v(clk) val={vdd/2} fall=2

* (a) whole pulses with GATE high
.measure tran pulse_first trig v(gclk) val={vdd/2} rise=1 targ v(gclk) val={vdd/2} fall=1
.measure tran clk_to_gclk trig v(clk) val={vdd/2} rise=1 targ v(gclk) val={vdd/2} rise=1

* (c) the pulse that GATE's fall at 3.5 ns meets
.measure tran pulse_cut trig v(gclk) val={vdd/2} rise=2 targ v(gclk) val={vdd/2} fall=2

* (b) gated cycles at 5 ns, and at 7 ns where GATE rises while CLK is high
.measure tran gated_max max v(gclk) from=4.5n to=7n
.measure tran late_rise_max max v(gclk) from=7n to=8.95n

* (c) the pulse at 9 ns after GATE's late rise, and the gated cycle at 11 ns
.measure tran pulse_after trig v(gclk) val={vdd/2} rise=3 targ v(gclk) val={vdd/2} fall=3
.measure tran gated_after_max max v(gclk) from=10.5n to=13n
.end
