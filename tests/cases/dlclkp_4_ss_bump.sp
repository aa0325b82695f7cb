* clock gate study cross-check: GCLK of dlclkp_4 at ss while gated
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include library.sp
.temp 100
.param vdd=1.6

* GATE falls at 1 ns while CLK is low, with a 53 ps slew (88.6 ps ramp);
* CLK rises at 3 ns with a 10 ps slew (16.7 ps ramp) and falls 5 ns later
Vpwr VPWR 0 {vdd}
Vgnd VGND 0 0
Vclk CLK 0 PWL(0 0 2.99167n 0 3.00833n {vdd} 7.99167n {vdd} 8.00833n 0)
Vgate GATE 0 PWL(0 {vdd} 0.955725n {vdd} 1.044275n 0)
Xdut CLK GATE GCLK VGND VGND VPWR VPWR rlg12t__dlclkp_4
Cload GCLK 0 0.5f

.control
set num_threads=1
tran 0.4p 11n 0 2p
meas tran peak MAX v(gclk) FROM=2.99167n TO=11n
echo "RESULT peak $&peak"
.endc
.end
