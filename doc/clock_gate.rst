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

CLK drives only the NAND2 and the first phase inverter (CKN), both of X fingers, so the CLK pin load grows exactly with X. CKN drives the second phase inverter (CKP) and the latch, which are the same circuit at every X. The latch is that of dlxtp_1 with a GATE inverter of two fingers, a transmission gate open while CLK is low, a forward inverter and a clocked feedback inverter of four keeper-length devices. A separate enable inverter takes the storage node to the NAND2's enable input, so that the forward inverter loads the latch alone. The NAND2 output (nb) drives the output inverter, which has twice as many PMOS fingers as NMOS fingers.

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
- The GATE inverter has two unit fingers. It was the only stage with a share of the variance of every setup and hold at the least CLK slew, and two fingers halve its variance and shorten every setup by 16 to 42 ps, with no load on CLK and no energy per cycle (see Spread under mismatch). It costs one gate column at every X.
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

The figures below are from the clock gate study's run with the code of commit 3b79c52, written up by its report step at that commit (study/clock_gate/report.md holds every figure). It ran the sizes that the enable latch spread study chose, with a GATE inverter of two fingers, as that study's exit test. The kit's jobs are those of the first run at commit d40c79b, whose netlists have not changed.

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
     - +71.4% (ss, GATE falling, greatest load)
     - +69.3% (ss, GATE falling, greatest load)
     - +11.4% (tt, hold of GATE rising, 1% allowance)
     - no
   * - step-up ring within 2% of the 1x ring
     - tt, ss
     - -1.54%, -1.57%
     - +0.03%, +0.02%
     - +4.66%, +3.53%
     - yes
   * - step-up ring with dlclkp_4 at the fingers of dlclkp_2 above 4%
     - tt, ss
     - +8.09%, +8.78%
     - +8.58%, +9.23%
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
     - 86.6
     - 106.6
     - 52.5
     - 70.9
     - 103.8
     - 94.1
   * - tt
     - setup, GATE falling
     - 78.4
     - 103.4
     - 78.4
     - 103.4
     - 187.5
     - 158.4
   * - tt
     - hold, GATE falling
     - -46.2
     - -70.9
     - -46.2
     - -70.9
     - -159.4
     - -152.2
   * - ss
     - setup, GATE rising
     - 137.5
     - 170.0
     - 86.9
     - 121.9
     - 231.6
     - 229.4
   * - ss
     - setup, GATE falling
     - 107.5
     - 148.1
     - 107.5
     - 148.1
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

Spread under mismatch
---------------------

The kit's mismatch sections (tt_mm and ss_mm of the combined models) add a random threshold offset (delvto) to every transistor and nothing else. Its sigma is 3.356 mV um over the square root of the device area for sky130_fd_pr__nfet_01v8, times the three geometry factors of the NMOS corner shift, and 5.5 mV um over the root of the area for sky130_fd_pr__pfet_01v8_hvt:

.. list-table::
   :header-rows: 1

   * - device
     - W x L (um)
     - threshold sigma (mV)
   * - unit NMOS finger
     - 0.65 x 0.15
     - 32.2
   * - narrow NMOS (output inverter)
     - 0.42 x 0.15
     - 55.4
   * - keeper NMOS
     - 0.42 x 0.18
     - 44.3
   * - unit PMOS finger
     - 1.30 x 0.15
     - 12.5
   * - narrow PMOS (NAND2 enable)
     - 0.42 x 0.15
     - 21.9

The small NMOS devices therefore carry most of the spread. tests/study/test_threshold_spread.py reads the offsets of three of these devices over ten seeds from ngspice and compares their sigma with the table.

How the spread is measured
~~~~~~~~~~~~~~~~~~~~~~~~~~

study/enable_spread/ runs the clock gate study's bench and its full-pulse criterion under seeds 1 to 40 at tt and ss. For each seed it bisects the setup and hold of both GATE edges from their nominal values, to 0.29 ps at the least CLK slew (0.01 ns) and 0.44 ps at the greatest (1.5 ns), at the least and greatest load of each drive. The kit's dlclkp_1 and dlclkp_4 from ``signoff extract`` run on the same bench with the 1% allowance of their nominal column (finding CG4). You run it with::

   make study-enable-spread

It takes about two hours on 8 cores and is not part of CI. It writes study/enable_spread/report.md and summary.json, which name the commit of the report, and refuses to write them when magic/clkgate.tcl no longer gives the sizes of the chosen variant. A seed whose constraint has no boundary within the search window stays in its sample as a failed seed, and the report prints that sample as failed instead of giving a sigma.

The shares of the variance come from threshold sensitivities. For each device of dlclkp_1 the study shifts delvto one sigma up and down, bisects each constraint to 0.02 ps and takes the slope. A device's variance is its slope times its sigma, squared, and a stage's share is the sum over its devices over the sum over all. Because the mismatch is a threshold offset and nothing else, the same slopes also predict each seed's constraint from the offsets that the seed drew, which the seed jobs read back from ngspice. Variants with another count of devices draw other offsets under the same seed number, so the samples of two variants are independent, not paired.

Spread results
~~~~~~~~~~~~~~

The figures below are from ``python3 -m study.enable_spread run`` with the code of commits 3b79c52 and 4d1bca6, written up by ``python3 -m study.enable_spread report`` at commit b53d5f9 (study/enable_spread/report.md holds every figure). The initial sizes are those of the clock gate's first circuit, with one GATE inverter finger, and the chosen sizes have two.

.. list-table:: Sigma of the full-pulse setup and hold over 40 seeds, least to greatest over both GATE edges and both loads (ps)
   :header-rows: 1

   * - cell
     - X
     - corner
     - CLK slew 0.01 ns
     - CLK slew 1.5 ns
   * - kit
     - 1
     - tt
     - 7.2 to 9.7 (2 without a boundary)
     - 61.5 to 66.2 (2 without a boundary)
   * - kit
     - 1
     - ss
     - 14.8 to 24.4 (2 without a boundary)
     - 74.4 to 80.4 (2 without a boundary)
   * - kit
     - 4
     - tt
     - 5.7 to 10.2 (2 without a boundary)
     - 56.4 to 78.8 (2 without a boundary)
   * - kit
     - 4
     - ss
     - 10.6 to 20.4 (2 without a boundary)
     - 54.6 to 95.8 (2 without a boundary)
   * - ours, initial
     - 1
     - tt
     - 2.8 to 5.2
     - 31.7 to 44.9
   * - ours, initial
     - 1
     - ss
     - 4.6 to 7.2 (2 failed)
     - 39.7 to 55.2
   * - ours, initial
     - 4
     - tt
     - 3.3 to 5.2
     - 13.8 to 18.1
   * - ours, initial
     - 4
     - ss
     - 5.5 to 10.0
     - 17.3 to 23.2
   * - ours, chosen
     - 1
     - tt
     - 2.3 to 3.1
     - 30.0 to 44.9
   * - ours, chosen
     - 1
     - ss
     - 3.3 to 7.2
     - 37.4 to 54.9
   * - ours, chosen
     - 4
     - tt
     - 2.2 to 3.0
     - 12.1 to 16.7
   * - ours, chosen
     - 4
     - ss
     - 3.9 to 5.3
     - 15.9 to 21.2

At the least CLK slew the chosen dlclkp_1 and dlclkp_4 spread about three times less than the kit's. At the greatest CLK slew our X = 1 gate spreads by 30 to 55 ps and the kit's by 62 to 80 ps, and our X = 4 gate by 12 to 23 ps against the kit's 55 to 96 ps. The two samples marked failed hold seed 15 of the initial sizes at ss, whose GCLK pulse is shorter than the CLK high phase (see below). The kit's cells have no full-pulse boundary at their greatest load for the rising setup and the falling hold, as in their nominal column.

The shares of the variance of the initial dlclkp_1 at the least load and CLK slew are:

.. list-table:: Shares of the variance at the least load and CLK slew, dlclkp_1 (%)
   :header-rows: 1

   * - stage
     - tt, setup_rise
     - tt, setup_fall
     - tt, hold_fall
     - tt, hold_rise
     - ss, setup_rise
     - ss, setup_fall
     - ss, hold_fall
     - ss, hold_rise
   * - CKN
     - 0
     - 0
     - 10
     - 5
     - 0
     - 0
     - 12
     - 6
   * - CKP
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1
     - 0
   * - GATE inverter
     - 29
     - 11
     - 21
     - 71
     - 21
     - 11
     - 19
     - 63
   * - transmission gate
     - 9
     - 12
     - 4
     - 19
     - 10
     - 10
     - 10
     - 25
   * - forward inverter
     - 0
     - 1
     - 59
     - 4
     - 0
     - 1
     - 48
     - 4
   * - clocked feedback
     - 0
     - 0
     - 4
     - 1
     - 0
     - 0
     - 7
     - 1
   * - enable inverter
     - 2
     - 63
     - 1
     - 0
     - 6
     - 65
     - 2
     - 0
   * - NAND2, CLK input
     - 15
     - 3
     - 0
     - 0
     - 19
     - 5
     - 0
     - 0
   * - NAND2, enable input
     - 12
     - 9
     - 0
     - 0
     - 13
     - 7
     - 0
     - 0
   * - output inverter
     - 32
     - 1
     - 0
     - 0
     - 32
     - 1
     - 0
     - 0

No one stage sets the spread at the least CLK slew. The GATE inverter is the only stage with a share of every constraint, and the largest of the hold of a rising GATE. The output inverter's narrow NMOS (55.4 mV) and the NAND2 set a third each of the rising setup, through the margin by which GCLK rises before it falls, the enable inverter sets most of the falling setup, and the forward inverter most of the falling hold. At the greatest CLK slew the threshold of CKN's NMOS holds 95% to 99% of the variance of three constraints, and the NAND2's CLK NMOS 94% of the falling setup, because a threshold offset on a slow CLK ramp moves the moment that the stage switches. One sigma (32.2 mV) on the 0.72 mV/ps ramp of a 1.5 ns slew is about 45 ps, and tests/study/test_enable_spread_hand.py compares the study's sigma with that figure. At X = 4, CKN has four fingers and the sigma at the greatest slew is about half.

The root sum of squares of the sensitivities agrees with the 40-seed sigma within 20% in 60 of the 64 samples of both sizes, at every load and CLK slew at tt and ss (report.md lists each). Two samples of the initial sizes at ss failed (seed 15, below). The other two, both outside 20%, are the falling setup of the chosen sizes at the greatest load and least CLK slew: 2.9 ps from the sensitivities against 2.3 ps from the seeds at tt (1.25), and 2.9 against 4.0 ps at ss (0.74). They stand as listed misses (finding ES4). There the seeds' own offsets predict each seed with an RMS error of 1.2 and 1.8 ps, a third to a half of the sigma, so the falling setup is not linear in the offsets. The falling setup at the greatest CLK slew, which the NAND2's CLK NMOS sets, is the least linear (RMS error 9.6 to 14.5 ps of 30 to 48 ps), yet its two sigmas agree. Every other sample is predicted within 6.4 ps, and within 2.1 ps at the least CLK slew. The 40 seeds drew wider offsets than the kit's sigma on some devices (41.7 mV on CKN's NMOS in the first 21 seeds, against 32.2 mV), which accounts for most of the other differences between the two sigmas.

.. list-table:: GCLK pulse over the CLK high phase over 40 seeds, GATE high, least load and CLK slew
   :header-rows: 1

   * - cell
     - X
     - corner
     - mean
     - sigma
     - least
     - seeds under 1.0
   * - kit
     - 1
     - tt
     - 1.0007
     - 0.0012
     - 0.9988
     - 1, 2, 3, 4, 5, 9, 10, 11, 21, 23, 25, 28, 34
   * - kit
     - 1
     - ss
     - 0.9971
     - 0.0025
     - 0.9925
     - 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 14, 15, 16, 17, 18, 21, 22, 23, 24, 25, 26, 27, 28, 31, 32, 33, 34, 35, 36, 37, 39, 40
   * - kit
     - 4
     - tt
     - 1.0024
     - 0.0009
     - 1.0004
     - none
   * - kit
     - 4
     - ss
     - 0.9993
     - 0.0016
     - 0.9954
     - 1, 3, 4, 5, 6, 8, 9, 11, 12, 14, 15, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 29, 30, 32, 33, 36, 40
   * - ours, initial
     - 1
     - tt
     - 1.0027
     - 0.0006
     - 1.0013
     - none
   * - ours, initial
     - 1
     - ss
     - 1.0024
     - 0.0012
     - 0.9996
     - 15
   * - ours, initial
     - 4
     - tt
     - 1.0026
     - 0.0003
     - 1.0020
     - none
   * - ours, initial
     - 4
     - ss
     - 1.0023
     - 0.0005
     - 1.0012
     - none
   * - ours, chosen
     - 1
     - tt
     - 1.0028
     - 0.0005
     - 1.0018
     - none
   * - ours, chosen
     - 1
     - ss
     - 1.0026
     - 0.0009
     - 1.0007
     - none
   * - ours, chosen
     - 4
     - tt
     - 1.0026
     - 0.0002
     - 1.0019
     - none
   * - ours, chosen
     - 4
     - ss
     - 1.0024
     - 0.0004
     - 1.0011
     - none
   * - ours, latch2
     - 1
     - tt
     - 1.0029
     - 0.0005
     - 1.0016
     - none
   * - ours, latch2
     - 1
     - ss
     - 1.0028
     - 0.0011
     - 1.0002
     - none
   * - ours, ckn2
     - 1
     - tt
     - 1.0026
     - 0.0005
     - 1.0016
     - none
   * - ours, ckn2
     - 1
     - ss
     - 1.0022
     - 0.0010
     - 1.0006
     - none

With the initial sizes, seed 15 at ss shortens the pulse below the CLK high phase, so no GATE offset meets the full-pulse criterion for the setup of a rising GATE or the hold of a falling one at that seed. It stands in signoff/pending as ``release:case:pulse_mismatch_margin`` (finding ES3). The chosen sizes drew other offsets under the same seed numbers and gave no such seed, which is chance and not margin.

The sizes tried change only stages outside the latch loop, and only by whole unit fingers. Each ran 40 seeds at X = 1 and the least load, at both CLK slews:

.. list-table::
   :header-rows: 1

   * - variant
     - fingers changed from the initial sizes
   * - input2 (chosen)
     - GATE inverter 2
   * - latch2
     - GATE inverter 2, transmission gate 2
   * - ckn2
     - CKN NMOS 2X

.. list-table:: Trade of the sizes, dlclkp_1
   :header-rows: 1

   * - cell
     - sigma setup tt
     - sigma hold tt
     - sigma setup ss
     - sigma hold ss
     - sigma setup ss, 1.5 ns
     - sigma hold ss, 1.5 ns
     - setup ss, GATE rising
     - setup ss, GATE falling
     - C(CLK) tt (fF)
     - FO3 rise tt (ps)
     - FO3 fall tt (ps)
     - energy, GATE high (fJ)
     - energy, GATE low (fJ)
   * - kit
     - 9.7
     - 7.9
     - 24.4
     - 16.1
     - 77.8
     - 80.4
     - 231.6
     - 295.6
     - 4.65
     - 193.5
     - 154.0
     - 71.4
     - 26.2
   * - ours, initial
     - 5.2
     - 3.2
     - failed
     - failed
     - 49.6
     - 55.2
     - 166.2
     - 146.6
     - 4.75
     - 112.8
     - 126.4
     - 69.4
     - 28.6
   * - ours, chosen (input2)
     - 3.1
     - 2.5
     - 7.2
     - 4.2
     - 47.4
     - 54.9
     - 137.5
     - 107.5
     - 4.75
     - 112.8
     - 126.4
     - 69.4
     - 28.6
   * - ours, latch2
     - 3.5
     - 1.9
     - 9.3
     - 3.6
     - 45.3
     - 55.5
     - 132.5
     - 103.8
     - 4.75
     - 112.2
     - 126.2
     - 74.2
     - 34.6
   * - ours, ckn2
     - 4.2
     - 2.8
     - 9.9
     - 4.7
     - 33.5
     - 34.9
     - 166.2
     - 148.4
     - 5.73
     - 123.6
     - 131.6
     - 70.3
     - 29.6

Each sigma is the greater of the two GATE edges, at the least load. The setup at ss is nominal, at the least load and CLK slew. The costs are those of the clock gate study's bench at tt (C(CLK) with GATE high, the FO3 delays and the energy of one 10 ns period).

The chosen sizes take a GATE inverter of two fingers. It lowers the sigma at the least CLK slew from 2.8 to 5.2 ps to 2.3 to 3.1 ps at tt, shortens every setup at the least CLK slew by 16 to 42 ps, and costs one gate column at every X, with no load on CLK and no energy per cycle, since GATE is steady in the FO3 bench. A second transmission gate finger lowered the hold sigma further but not the setup sigma, for two more columns and 5 fJ a cycle on the clock phases. Two CKN NMOS fingers per X cut the sigma at the greatest CLK slew by about a third, but add 21% to C(CLK) and 11 ps to the FO3 rise, and four gate columns at X = 4, so they are not taken. The spread at the greatest CLK slew is left to the mismatch guard band (finding ES2). The circuit rules hold on the chosen sizes, except the X = 4 setup (see Results).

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

A third phase inverter, so that CKN drives CKP alone and the latch closes as late at X = 4 as at X = 1, changed these setups by 2.1 ps or less. The two-finger latch input shortens every setup by about 20 ps. The enable latch spread study took up a GATE inverter of two fingers for its spread (see Spread under mismatch), and with it the setup at X = 4 is still 23% to 71% longer than at X = 1.

The ring needs its dummy loads to be inverters (see Schematic study) and needs to be timed after its start-up. From the initial conditions each ring carries several edges, which merge after four or five periods at ss. A first version of the deck, which timed the fourth to the eighth rise, gave a 1x ring at ss that ran 12% faster with the drawn wiring than with 0.5 fF a net. The deck now times the tenth to the fourteenth rise of a 50 ns transient.
