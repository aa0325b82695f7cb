* inv_4 delay at tt, slew 0.0531329 ns and load 0.0380825 pF, apart from the characteriser
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/rlg12t__inv_4.spice
.temp 25

* Supplies and the cell, ports in the extracted order A VGND VNB VPB VPWR Y
vdd vdd 0 1.8
xinv a 0 0 vdd vdd y rlg12t__inv_4
cy y 0 38.0825f

* A straight ramp of 0.0531329 ns / 0.6 = 88.5548 ps, rising at 1 ns and falling at 4 ns
va a 0 pwl(0 0 1n 0 1.0885548n 1.8 4n 1.8 4.0885548n 0)

.tran 0.1p 7n
.measure tran fall_delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.measure tran rise_delay trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1

.control
set num_threads=1
run
echo "MODE $ngbehavior"
.endc
.end
