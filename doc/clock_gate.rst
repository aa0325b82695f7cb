Clock gate
==========

rlg12t__dlclkp_X passes CLK to GCLK while its enable is high. The enable is GATE, held by a latch that is transparent while CLK is low, so GATE may change freely while CLK is high and GCLK never carries a shortened pulse when GATE meets its setup and hold. The cell has the pins of sky130_fd_sc_hd__dlclkp_X, so you can swap one for the other in a netlist.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - CLK
     - input
     - clock
   * - GATE
     - input
     - enable, sampled while CLK is low
   * - GCLK
     - output
     - CLK & latched GATE
   * - VPWR, VGND, VPB, VNB
     - power
     - supply, ground, n-well and substrate

The drives 1 and 4 are batch 1 and drive 2 is batch 2. All three exist today as schematics only: the CDL writer (magic/cdl.tcl) writes them from the catalogue and the sizes in magic/clkgate.tcl, and no layout is drawn yet. ``make schematics`` writes them to build/schematic/.

Circuit
-------

CLK drives only the NAND2 and the first phase inverter (CKN), both of X fingers, so the CLK pin load grows exactly with X. CKN drives the second phase inverter (CKP) and the latch, which are the same circuit at every X. The latch is that of dlxtp_1 with a GATE inverter of two fingers: the GATE inverter, a transmission gate open while CLK is low, a forward inverter and a clocked feedback inverter of four keeper-length devices. A separate enable inverter takes the storage node to the NAND2's enable input, so that the forward inverter loads the latch alone. The NAND2 output (nb) drives the output inverter, which has twice as many PMOS fingers as NMOS fingers.

.. list-table::
   :header-rows: 1

   * - stage
     - nets
     - NMOS (um)
     - PMOS (um)
     - fingers
   * - CKN
     - CLK to ckn
     - 0.65 x 0.15
     - 1.30 x 0.15
     - X
   * - CKP
     - ckn to ckp
     - 0.65 x 0.15
     - 1.30 x 0.15
     - 1
   * - GATE inverter
     - GATE to gn
     - 0.65 x 0.15
     - 1.30 x 0.15
     - 2
   * - transmission gate
     - gn to s, NMOS on ckn, PMOS on ckp
     - 0.65 x 0.15
     - 1.30 x 0.15
     - 1
   * - forward inverter
     - s to m
     - 0.65 x 0.15
     - 1.30 x 0.15
     - 1
   * - clocked feedback
     - m to s, on while CLK is high
     - 0.42 x 0.18, two in series
     - 0.42 x 0.18, two in series
     - 1
   * - enable inverter
     - s to en
     - 0.65 x 0.15
     - 1.30 x 0.15
     - 1 up to X = 2, 2 at X = 4
   * - NAND2, CLK input
     - CLK to nb, the NMOS next to nb
     - 0.65 x 0.15
     - 1.30 x 0.15
     - X
   * - NAND2, enable input
     - en to nb, the NMOS next to VGND
     - 0.65 x 0.15
     - 0.42 x 0.15
     - X
   * - output inverter
     - nb to GCLK
     - 0.42 x 0.15
     - 1.30 x 0.15
     - X NMOS, 2X PMOS

The sizes have these reasons:

- The output inverter keeps GCLK rising no later than it falls, so that the GCLK pulse is never shorter than the CLK high phase over the whole load and CLK slew range at all five corners. A PMOS finger cannot be much wider than 1.30 um inside the n-well, so the rise gains by fingers, and the fall is slowed by the least NMOS width.
- The NAND2's enable PMOS only holds nb high while GCLK is gated. The enable moves only while CLK is low, when the CLK PMOS pulls nb up, so the least width serves, and it takes load off the enable. In a schematic probe at tt it shortened the full-pulse setup of a rising GATE at X = 1 from 115 to 104 ps.
- The enable inverter has one finger up to X = 2 and two at X = 4. Each finger loads the storage node, and each NAND2 finger loads the enable, so neither one finger nor X fingers keeps the enable as fast at X = 4 as at X = 1 (see Findings).
- The GATE inverter has two unit fingers. Its devices held the largest share of the setup and hold variance at the least CLK slew, and two fingers halve their variance and shorten every setup by 20 to 30 ps, with no load on CLK and no energy per cycle (see Spread under mismatch). It costs one gate column at every X.
- CKP and the latch are one circuit at every X, because every scaled stage costs X gate columns, and the latch's regeneration and spread then do not move with the drive.

The narrow NMOS and PMOS fingers (0.42 x 0.15 um) have tiles of their own, rlg12t_nfinger_narrow and rlg12t_pfinger_narrow. The test structures ts_skew and ts_nand draw them beside unit fingers across a width change and pass drc and lvs in ``make structures``.

Schematic study
---------------

study/clock_gate/ runs the CDL at tt, ss, ff, sf and fs, beside the kit's sky130_fd_sc_hd__dlclkp_1 and dlclkp_4 from ``signoff extract``. It runs each of our cells twice: with 0.5 fF on every internal net, and with the wiring of the drawn dlxtp_1 taken from its extracted netlist (1.11 to 2.35 fF on the latch's routed nets). In the second case each clock-gate net takes the wiring of its counterpart in dlxtp_1, the enable and nb take the greatest latch net per NAND2 finger, and the NAND2's series nodes take the keeper's series node. You run it with::

   make study-clock-gate

which writes the schematics, extracts the kit cells, runs 66 jobs (one ngspice instance each) and writes study/clock_gate/report.md and summary.json. It takes about 35 minutes on 8 cores and is not part of CI. The searches of setup and hold reuse the feedback length study's bench and its full-pulse criterion: every GCLK pulse is at least half the 10 ns period wide with 90% swing, or GCLK stays under 10% of VDD.

The step-up ring is benches/ring_stepup.sp, the deck that the ring_stepup bench will run on the extracted cells. The study runs it unchanged on the schematics, with the models, temperature and VDD that signoff would supply. Its dummy loads are inverters on every net, so that a clock gate whose input and output are both half their size changes only a third of its driver's load. With two dummy clock gates on each CLK net instead, a run of the study with that earlier deck gave a step-up ring error of -0.44% at tt and +0.44% at ss with the half-finger dlclkp_4, against -0.88% and -0.96% with the correct cells (0.5 fF a net), because the gate's driver sped up as much as the gate slowed down.

Results
-------

The figures below are from ``make study-clock-gate`` at commit d40c79b (study/clock_gate/report.md holds every figure).

.. list-table:: Rules of the clock gate circuit
   :header-rows: 1

   * - rule
     - corners
     - ours, 0.5 fF a net
     - ours, drawn latch wiring
     - kit, extracted
     - met by ours
   * - C(CLK) per X at X = 1, 2 and 4 within 5%, GATE high and low
     - all five
     - 0.0%
     - 0.0%
     - 243% (X = 1 and 4)
     - yes
   * - GCLK pulse over the CLK high phase at least 1.0, GATE high, least and greatest load, CLK slew 0.01 and 1.5 ns
     - all five
     - 1.0018 (fs, X = 4)
     - 1.0015 (fs, X = 4)
     - 0.823 (sf, X = 1, greatest load)
     - yes
   * - full-pulse setup and hold of GATE at X = 4 no more than 5% longer than at X = 1, least and greatest load
     - tt, ss
     - +53.2% (ss, GATE falling, greatest load)
     - +49.9% (ss, GATE falling, greatest load)
     - +11.4% (tt, hold of GATE rising, 1% allowance)
     - no
   * - step-up ring within 2% of the 1x ring
     - tt, ss
     - -1.54%, -1.58%
     - +0.03%, +0.02%
     - +4.66%, +3.53%
     - yes
   * - step-up ring with dlclkp_4 at the fingers of dlclkp_2 above 4%
     - tt, ss
     - +8.09%, +8.78%
     - +8.58%, +9.22%
     - not run
     - yes

The unmet setup rule stands in signoff/pending as ``release:case:enable_settle_x4``.

.. list-table:: C(CLK) per X at tt (fF)
   :header-rows: 1

   * - netlist
     - GATE
     - X = 1
     - X = 2
     - X = 4
   * - ours, 0.5 fF a net
     - high
     - 4.75
     - 4.75
     - 4.75
   * - ours, 0.5 fF a net
     - low
     - 4.12
     - 4.12
     - 4.12
   * - kit, extracted
     - high
     - 4.65
     -
     - 1.38
   * - kit, extracted
     - low
     - 4.34
     -
     - 1.27

C(CLK) is the charge into CLK over a 0.1 ns edge, the mean of rise and fall, over VDD and X. The kit's dlclkp_4 has the latch and NAND2 of its dlclkp_1 with a larger output stage, so its CLK load per X is a third of dlclkp_1's. tests/study/test_clock_load_hand.py compares our 4.75 fF at X = 1 with 5.75 fF from the gate areas on CLK in the CDL and the models' oxide and overlap capacitance at tt.

.. list-table:: Full-pulse setup and hold of GATE at the least load (ps)
   :header-rows: 1

   * - corner
     - case
     - ours X = 1
     - ours X = 4
     - ours X = 1, 1% allowance
     - ours X = 4, 1% allowance
     - kit X = 1, 1% allowance
     - kit X = 4, 1% allowance
   * - tt
     - setup, GATE rising
     - 104.4
     - 127.2
     - 67.2
     - 90.9
     - 103.8
     - 94.1
   * - tt
     - setup, GATE falling
     - 103.4
     - 137.2
     - 103.4
     - 137.2
     - 187.5
     - 158.4
   * - tt
     - hold, GATE falling
     - -74.1
     - -104.7
     - -74.1
     - -104.7
     - -159.4
     - -152.2
   * - ss
     - setup, GATE rising
     - 166.2
     - 206.2
     - 114.7
     - 158.1
     - 231.6
     - 229.4
   * - ss
     - setup, GATE falling
     - 146.6
     - 197.5
     - 146.6
     - 197.5
     - 295.6
     - 246.6

Our figures here are those with 0.5 fF a net, at the least CLK slew (0.01 ns). The kit's dlclkp_1 gives a GCLK pulse 0.3% shorter than the CLK high phase at ss with GATE steady, so no GATE offset meets the full-pulse criterion. Its column therefore counts a pulse of 99% of the CLK high phase as whole, and the two middle columns apply the same allowance to ours. At the greatest load the kit's pulse is 6% to 18% short, so no offset meets even that rule for its rising setup and falling hold. Hold is negative for every cell: GATE may change before the CLK rise, because the latch closes before the GATE edge crosses the GATE inverter and the transmission gate.

.. list-table:: CLK to GCLK at FO3, at tt
   :header-rows: 1

   * - netlist
     - X
     - rise (ps)
     - fall (ps)
     - ss over ff, mean delay
     - energy per cycle, GATE high (fJ)
     - energy per cycle, GATE low (fJ)
   * - ours, 0.5 fF a net
     - 1
     - 112.8
     - 126.4
     - 2.13
     - 69.4
     - 28.6
   * - ours, 0.5 fF a net
     - 4
     - 110.8
     - 124.7
     - 2.14
     - 205.8
     - 41.5
   * - ours, drawn latch wiring
     - 1
     - 133.2
     - 144.3
     - 2.12
     - 80.8
     - 32.1
   * - kit, extracted
     - 1
     - 193.5
     - 154.0
     - 2.20
     - 71.4
     - 26.2
   * - kit, extracted
     - 4
     - 200.8
     - 185.3
     - 1.93
     - 182.8
     - 27.9

CLK comes from an inverter of drive X loaded by three clock gates of drive X, and GCLK drives 3X inv_1. The energy is drawn from the gate's own supply over one 10 ns period, with the charge of its GCLK load included. tests/study/test_clock_gate_crosscheck.py runs tests/cases/dlclkp_1_tt_crosscheck.sp, a plain ngspice deck, and compares its pulse width, both FO3 delays and the energy with the study's figures for dlclkp_1 at tt.

Findings
--------

The enable does not settle as fast at X = 4 as at X = 1. The enable inverter has to drive X NAND2 inputs from a storage node of fixed size, so either its delay or the load it puts on the storage node grows with X. Schematic probes at tt with 0.5 fF a net gave these full-pulse setups of a rising and a falling GATE at the least load and CLK slew (ps). They ran the study's bench on CDL variants that a scratch script wrote from the chosen one by changing the named stages, and neither the variants nor the script are kept in the repository:

.. list-table::
   :header-rows: 1

   * - enable driver, NAND2 enable PMOS
     - X = 1
     - X = 4
   * - one finger at X = 4, 1.30 um
     - 115.0, 105.3
     - 174.4, 136.6
   * - two fingers at X = 4, 1.30 um
     - 115.0, 105.3
     - 150.0, 141.6
   * - four fingers at X = 4, 1.30 um
     - 115.0, 105.3
     - 157.8, 168.4
   * - two fingers at X = 4, 0.42 um (chosen)
     - 104.2, 103.6
     - 127.2, 137.5
   * - X fingers, 0.42 um
     - 104.2, 103.6
     - 142.3, 165.4
   * - two inverters from the forward inverter, the last of X fingers, 0.42 um
     - 158.4, 157.3
     - 184.7, 189.6
   * - the chosen driver with a GATE inverter and a transmission gate of two fingers
     - 83.2, 75.7
     - 97.7, 97.7

A third phase inverter, so that CKN drives CKP alone and the latch closes as late at X = 4 as at X = 1, changed these setups by 2.1 ps or less. The two-finger latch input shortens every setup by about 20 ps and is left to the sizing of the stages outside the latch loop for spread, whose exit test includes the rules above.

The ring needs its dummy loads to be inverters (see Schematic study) and needs to be timed after its start-up. From the initial conditions each ring carries several edges, which merge after four or five periods at ss. A first version of the deck, which timed the fourth to the eighth rise, gave a 1x ring at ss that ran 12% faster with the drawn wiring than with 0.5 fF a net. The deck now times the tenth to the fourteenth rise of a 50 ns transient.
