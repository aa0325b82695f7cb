* ring_stepup: step-up ring of clock gates against the same ring at 1x

* Every net carries three times its driver's strength: the next stage and
* inverters with open outputs. The extra loads are inverters even where the
* next stage is a clock gate, so that a gate whose input and output are both
* half their size changes only a third of its driver's load and slows the
* ring, rather than speeding its driver as much as it slows itself. A 2x
* inverter is two inv_1 in parallel. GATE is held high, and every CLK net
* starts at 0, since a ring with a clock gate has a stuck state at ss.

Vpwr VPWR 0 {vdd}
Vgnd VGND 0 0
Vgate GATE 0 {vdd}

* Step-up ring: inv_1, 2x, dlclkp_2, 4x, dlclkp_4, 4x, dlclkp_4, inv_1
Xs1 s8 VGND VGND VPWR VPWR s1 rlg12t__inv_1
Xs1l0 s1 VGND VGND VPWR VPWR s1o0 rlg12t__inv_1

Xs2a s1 VGND VGND VPWR VPWR s2 rlg12t__inv_1
Xs2b s1 VGND VGND VPWR VPWR s2 rlg12t__inv_1
Xs2l0 s2 VGND VGND VPWR VPWR s2o0 rlg12t__inv_4

Xs3 s2 GATE s3 VGND VGND VPWR VPWR rlg12t__dlclkp_2
Xs3l0 s3 VGND VGND VPWR VPWR s3o0 rlg12t__inv_1
Xs3l1 s3 VGND VGND VPWR VPWR s3o0 rlg12t__inv_1

Xs4 s3 VGND VGND VPWR VPWR s4 rlg12t__inv_4
Xs4l0 s4 VGND VGND VPWR VPWR s4o0 rlg12t__inv_4
Xs4l1 s4 VGND VGND VPWR VPWR s4o1 rlg12t__inv_4

Xs5 s4 GATE s5 VGND VGND VPWR VPWR rlg12t__dlclkp_4
Xs5l0 s5 VGND VGND VPWR VPWR s5o0 rlg12t__inv_4
Xs5l1 s5 VGND VGND VPWR VPWR s5o1 rlg12t__inv_4

Xs6 s5 VGND VGND VPWR VPWR s6 rlg12t__inv_4
Xs6l0 s6 VGND VGND VPWR VPWR s6o0 rlg12t__inv_4
Xs6l1 s6 VGND VGND VPWR VPWR s6o1 rlg12t__inv_4

Xs7 s6 GATE s7 VGND VGND VPWR VPWR rlg12t__dlclkp_4
Xs7l0 s7 VGND VGND VPWR VPWR s7o0 rlg12t__inv_4
Xs7l1 s7 VGND VGND VPWR VPWR s7o1 rlg12t__inv_4
Xs7l2 s7 VGND VGND VPWR VPWR s7o2 rlg12t__inv_1
Xs7l3 s7 VGND VGND VPWR VPWR s7o2 rlg12t__inv_1
Xs7l4 s7 VGND VGND VPWR VPWR s7o2 rlg12t__inv_1

Xs8 s7 VGND VGND VPWR VPWR s8 rlg12t__inv_1
Xs8l0 s8 VGND VGND VPWR VPWR s8o0 rlg12t__inv_1
Xs8l1 s8 VGND VGND VPWR VPWR s8o0 rlg12t__inv_1

* Reference ring: the same sequence with inv_1 and dlclkp_1
Xr1 r8 VGND VGND VPWR VPWR r1 rlg12t__inv_1
Xr1l0 r1 VGND VGND VPWR VPWR r1o0 rlg12t__inv_1
Xr1l1 r1 VGND VGND VPWR VPWR r1o0 rlg12t__inv_1

Xr2 r1 VGND VGND VPWR VPWR r2 rlg12t__inv_1
Xr2l0 r2 VGND VGND VPWR VPWR r2o0 rlg12t__inv_1
Xr2l1 r2 VGND VGND VPWR VPWR r2o0 rlg12t__inv_1

Xr3 r2 GATE r3 VGND VGND VPWR VPWR rlg12t__dlclkp_1
Xr3l0 r3 VGND VGND VPWR VPWR r3o0 rlg12t__inv_1
Xr3l1 r3 VGND VGND VPWR VPWR r3o0 rlg12t__inv_1

Xr4 r3 VGND VGND VPWR VPWR r4 rlg12t__inv_1
Xr4l0 r4 VGND VGND VPWR VPWR r4o0 rlg12t__inv_1
Xr4l1 r4 VGND VGND VPWR VPWR r4o0 rlg12t__inv_1

Xr5 r4 GATE r5 VGND VGND VPWR VPWR rlg12t__dlclkp_1
Xr5l0 r5 VGND VGND VPWR VPWR r5o0 rlg12t__inv_1
Xr5l1 r5 VGND VGND VPWR VPWR r5o0 rlg12t__inv_1

Xr6 r5 VGND VGND VPWR VPWR r6 rlg12t__inv_1
Xr6l0 r6 VGND VGND VPWR VPWR r6o0 rlg12t__inv_1
Xr6l1 r6 VGND VGND VPWR VPWR r6o0 rlg12t__inv_1

Xr7 r6 GATE r7 VGND VGND VPWR VPWR rlg12t__dlclkp_1
Xr7l0 r7 VGND VGND VPWR VPWR r7o0 rlg12t__inv_1
Xr7l1 r7 VGND VGND VPWR VPWR r7o0 rlg12t__inv_1

Xr8 r7 VGND VGND VPWR VPWR r8 rlg12t__inv_1
Xr8l0 r8 VGND VGND VPWR VPWR r8o0 rlg12t__inv_1
Xr8l1 r8 VGND VGND VPWR VPWR r8o0 rlg12t__inv_1

.ic v(s2)=0 v(s4)=0 v(s6)=0 v(r2)=0 v(r4)=0 v(r6)=0

* Time four periods of each ring from the tenth rise on. The rings start
* with several edges in flight from the initial conditions, and at ss they
* need about five periods to merge them.
.tran 10p 50n
.meas tran stepup_four trig v(s1) val={vdd/2} rise=10 targ v(s1) val={vdd/2} rise=14
.meas tran reference_four trig v(r1) val={vdd/2} rise=10 targ v(r1) val={vdd/2} rise=14
.meas tran period_stepup_ps param='stepup_four/4*1e12'
.meas tran period_reference_ps param='reference_four/4*1e12'
.meas tran period_error_pct param='100*abs(stepup_four-reference_four)/reference_four'

.end
