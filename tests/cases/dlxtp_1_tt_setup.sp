* dlxtp_1 setup of a falling D to the closing GATE at tt, apart from the characteriser
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/rlg12t__dlxtp_1.spice
.temp 25
.param vdd=1.8 offset=OFFSET

* Pass criterion: Q ends within 10% of VDD of ground, and its last fall through half swing comes no more
* than 10% later, counted from D's half swing, than in a run with GATE closing far behind D. The offset
* runs from D's half swing to GATE's, positive when D moves first. The reference run sets it to 5 ns,
* so GATE stays high until the run ends at 4 ns.

* Supplies, the cell and 0.5 fF on Q, ports in the extracted order D GATE Q VGND VNB VPB VPWR
vpwr vpwr 0 {vdd}
x1 d gate q 0 0 vpwr vpwr rlg12t__dlxtp_1
cq q 0 0.5f

* D falls on a 0.5 ns slew (833.333 ps ramp) through half swing at 1 ns
vd d 0 pwl(0 {vdd} 0.583333n {vdd} 1.416667n 0)

* GATE falls on a 0.01 ns slew (16.667 ps ramp) through half swing offset later
vgate gate 0 pwl(0 {vdd} {1n+offset-8.3333p} {vdd} {1n+offset+8.3333p} 0)

.tran 5p 4n

* Q's last fall after D, and where Q ends
.measure tran delay trig v(d) val={vdd/2} fall=1 targ v(q) val={vdd/2} fall=last
.measure tran q_end find v(q) at=4n

.control
set num_threads=1
run
echo "MODE $ngbehavior"
.endc
.end
