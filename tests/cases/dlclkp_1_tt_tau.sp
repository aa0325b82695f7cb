* clock gate study cross-check: regeneration time constant of dlclkp_1's enable latch at tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include library.sp
.temp 25
.param vdd=1.8

* CLK rises at 3 ns with a 10 ps slew (16.7 ps ramp) and falls 5 ns later;
* GATE rises once with a 53 ps slew (88.6 ps ramp), its 50% point set below
Vpwr VPWR 0 {vdd}
Vgnd VGND 0 0
Vclk CLK 0 PWL(0 0 2.99167n 0 3.00833n {vdd} 7.99167n {vdd} 8.00833n 0)
Vgate GATE 0 PULSE(0 {vdd} 1n 88.55p 88.55p 1u 2u)
Xdut CLK GATE GCLK VGND VGND VPWR VPWR rlg12t__dlclkp_1
Cload GCLK 0 0.5f

.control
set num_threads=1
option reltol=1e-7 abstol=1e-15 vntol=1e-9
* Bisect the GATE lead over the CLK rise at which the latch node m still
* ends high, from a lead that fails (lo) to one that passes (hi)
let lo = -200p
let hi = 400p
repeat 40
  let mid = (lo + hi) / 2
  let start = 3n - mid - 44.275p
  alter @vgate[pulse] = [ 0 1.8 $&start 88.55p 88.55p 1u 2u ]
  tran 4p 8n 0 20p
  meas tran held FIND v(xdut.m) AT=7.89167n
  set heldv = "$&held"
  destroy all
  let heldc = $heldv
  if heldc > 0.9
    let hi = mid
  else
    let lo = mid
  end
end
echo "RESULT boundary $&hi bracket $&lo"
* Time the latch node's last rise through half swing at leads of 0.0316
* and 3.16 ps past the boundary
let near = hi + 3.16228e-14
let far = hi + 3.16228e-12
let start = 3n - near - 44.275p
alter @vgate[pulse] = [ 0 1.8 $&start 88.55p 88.55p 1u 2u ]
tran 4p 8n 0 20p
meas tran tnear WHEN v(xdut.m)=0.9 RISE=LAST
set tnearv = "$&tnear"
destroy all
let start = 3n - far - 44.275p
alter @vgate[pulse] = [ 0 1.8 $&start 88.55p 88.55p 1u 2u ]
tran 4p 8n 0 20p
meas tran tfar WHEN v(xdut.m)=0.9 RISE=LAST
set tfarv = "$&tfar"
destroy all
* Take tau from delay = a - tau ln(lead past the boundary), the two leads
* 100 times apart
let tau = ($tnearv - $tfarv) / ln(100)
echo "RESULT near $tnearv far $tfarv tau $&tau"
.endc
.end
