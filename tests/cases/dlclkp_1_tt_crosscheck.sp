* clock gate study cross-check: dlclkp_1 at tt, GCLK pulse and FO3 delay and energy
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include library.sp
.temp 25
.param vdd=1.8

* Pulse: GATE high, CLK rises at 3 ns with a 10 ps slew (16.7 ps ramp) and
* falls 5 ns later at half swing, GCLK at 0.5 fF
Vpwr VPWR 0 {vdd}
Vgnd VGND 0 0
Vclk CLK 0 PWL(0 0 2.99167n 0 3.00833n {vdd} 7.99167n {vdd} 8.00833n 0)
Vgate GATE 0 {vdd}
Xdut CLK GATE GCLK VGND VGND VPWR VPWR rlg12t__dlclkp_1
Cload GCLK 0 0.5f

* FO3: an inv_1 makes CLK for the gate and two more, GCLK drives three inv_1,
* and the gate has a supply of its own; CLK rises at 11 ns and falls at 16 ns
Vdut VDUT 0 {vdd}
Vin IN 0 PWL(0 {vdd} 10.9167n {vdd} 11.0833n 0 15.9167n 0 16.0833n {vdd})
Xdrive IN VGND VGND VPWR VPWR FOCLK rlg12t__inv_1
Xfo FOCLK GATE FOGCLK VGND VGND VDUT VDUT rlg12t__dlclkp_1
Xfoclk0 FOCLK GATE open0 VGND VGND VPWR VPWR rlg12t__dlclkp_1
Xfoclk1 FOCLK GATE open1 VGND VGND VPWR VPWR rlg12t__dlclkp_1
Xload0 FOGCLK VGND VGND VPWR VPWR out0 rlg12t__inv_1
Xload1 FOGCLK VGND VGND VPWR VPWR out1 rlg12t__inv_1
Xload2 FOGCLK VGND VGND VPWR VPWR out2 rlg12t__inv_1

.control
set num_threads=1
tran 1p 22n 0 5p
meas tran gclk_width TRIG v(gclk) VAL=0.9 RISE=1 TARG v(gclk) VAL=0.9 FALL=1
meas tran rise_delay TRIG v(foclk) VAL=0.9 RISE=1 TARG v(fogclk) VAL=0.9 RISE=1
meas tran fall_delay TRIG v(foclk) VAL=0.9 FALL=1 TARG v(fogclk) VAL=0.9 FALL=1
meas tran charge INTEG i(vdut) FROM=10.8333n TO=20.8333n
echo "RESULT width $&gclk_width rise $&rise_delay fall $&fall_delay charge $&charge"
.endc
.end
