Second review of the architecture
=================================

These cases were found by reading the architecture and the specification. Nothing was simulated for them, because every part they concern is not built yet. The rule of SR1 is written into the catalogue entries of the clock gates, and the rules of SR2 and SR3 into the pending rows of their benches. Each case stands in signoff/pending until its part is built and the case is run.

.. list-table::
   :header-rows: 1

   * - case
     - what fails
     - rule for the part
     - state
   * - SR1, clock gate pulse width
     - A short CLK high phase lets the enable latch reopen before CLKD rises, so a GATE edge after hold can cut or lose the GCLK pulse. A short low phase leaves the latch open too briefly to take a GATE edge that meets setup. The architecture gives the clock gate only setup and hold.
     - Every dlclkp carries min_pulse_width_high and min_pulse_width_low on CLK at each Liberty corner, measured with GATE changing at its legal limits, including after hold while CLKD is still low.
     - not built yet (release:case:dlclkp_clk_pulse_width)
   * - SR2, gate_sweep load and slew
     - The GCLK pulse width moves with the output load, because the rise and fall delays of the output inverter grow at different rates. A gate_sweep at a light load can pass while a load inside the Liberty table shortens the pulse below the CLK high phase.
     - gate_sweep runs each drive at the least and greatest Liberty load and CLK slew and reports the worst ratio. The P to N finger ratio of the output inverter may be skewed where that is needed.
     - not built yet (release:case:gate_sweep_load_slew)
   * - SR3, guard band at the slow corner
     - A mismatch guard band measured at tt covers fewer sigma at ss, where the latch has less gate overdrive and the same threshold mismatch moves setup and hold further.
     - The mismatch rows stay at tt, but each Liberty corner gets its own band, from mismatch runs at that corner or from the simulated sensitivity of setup and hold to threshold shifts, stated in its Liberty header.
     - not built yet (release:case:guard_band_per_corner)
