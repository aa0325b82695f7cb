* dlxtp_1 hold of a falling D after the closing GATE at ss, apart from the characteriser
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include build/extracted/rlg12t__dlxtp_1.spice
.temp 100
.param vdd=1.6 band=0.1 gate_slew=GATE_SLEW d_slew=D_SLEW offset=OFFSET

* Run it as ngspice -D ngbehavior=hsa -b, the kit's compatibility mode, which its
* ngspice start-up file sets before the models are read; the deck prints the mode.

* Pass criterion, the Liberty header's for an output that must stand: Q stays
* within band times VDD of VDD for the whole run. The offset runs from GATE's half
* swing to D's, positive when D moves after GATE closes. Slews are 20% to 80%
* times of straight ramps, each ramp slew / 0.6 long.
.param gate_ramp={gate_slew / 0.6} d_ramp={d_slew / 0.6} closing=1.5n

* Supplies, the cell and 0.5 fF on Q, ports in the extracted order D GATE Q VGND VNB VPB VPWR
vpwr vpwr 0 {vdd}
x1 d gate q 0 0 vpwr vpwr rlg12t__dlxtp_1
cq q 0 0.5f

* GATE closes through half swing at 1.5 ns, after a ramp of up to 2.5 ns (1.5 ns slew)
vgate gate 0 pwl(0 {vdd} {closing - gate_ramp / 2} {vdd} {closing + gate_ramp / 2} 0)

* D falls through half swing offset after GATE
vd d 0 pwl(0 {vdd} {closing + offset - d_ramp / 2} {vdd} {closing + offset + d_ramp / 2} 0)

* Run 2 ns past the latest D ramp that the search tries (offset 128 ps, D slew 0.5 ns)
.tran 0.4p 4.1n 0 2p

* The least Q of the whole run
.measure tran q_least min v(q)

.control
set num_threads=1
run
echo "MODE $ngbehavior"
.endc
.end
