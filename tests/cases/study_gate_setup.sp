* study clock gate, one GATE rise before the CLK rise, GCLK pulse width
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include gate_x1.sp
.temp 25
.param vdd=1.8 clock=3n gate=OFFSET

* CLK rises at 3 ns with a 10 ps slew (16.7 ps ramp) and stays high for 5 ns at half swing
Vpwr VPWR 0 {vdd}
Vgnd VGND 0 0
Vclk CLK 0 PWL(0 0 2.99167n 0 3.00833n {vdd} 7.99167n {vdd} 8.00833n 0)
Vgate GATE 0 PWL(0 0 {clock-gate-44.28p} 0 {clock-gate+44.28p} {vdd})
Xdut CLK GATE GCLK VPWR VGND gate_x1
Cload GCLK 0 0.5f

.control
set num_threads=1
tran 4p 11n 0 20p
meas tran peak MAX v(gclk) FROM=2.9n TO=11n
meas tran width TRIG v(gclk) VAL=0.9 RISE=1 TARG v(gclk) VAL=0.9 FALL=1
echo "RESULT peak $&peak width $&width"
.endc
.end
