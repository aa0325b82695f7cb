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

The drives 1 and 4 are batch 1 and drive 2 is batch 2. The CDL writer (magic/cdl.tcl) writes all three from the catalogue and the sizes in magic/clkgate.tcl, and ``make schematics`` writes them to build/schematic/. dlclkp_1 and dlclkp_4 are drawn (see Layout); dlclkp_2 is a schematic only.

Circuit
-------

CLK drives only the NAND2 and the first phase inverter (CKN), both of X fingers, so the CLK pin load grows exactly with X. CKN drives the second phase inverter (CKP) and the latch, which are the same circuit at every X. The latch is that of dlxtp_1 with a GATE inverter of two fingers, a transmission gate open while CLK is low, a forward inverter and a clocked feedback inverter of four keeper-length devices. A separate enable inverter of one finger takes the storage node to the NAND2's enable input, so that the forward inverter loads the latch alone. The NAND2 has X NMOS fingers on each input and X PMOS fingers on CLK, but one narrow enable PMOS at every X. Its output (nb) drives the output inverter, which has twice as many PMOS fingers as NMOS fingers.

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
     - 1
   * - NAND2, CLK input
     - CLK to nb, the NMOS next to nb
     - 0.65 x 0.15
     - 1.30 x 0.15
     - X
   * - NAND2, enable input
     - en to nb, the NMOS next to VGND
     - 0.65 x 0.15
     - 0.42 x 0.15
     - X NMOS, 1 PMOS
   * - output inverter
     - nb to GCLK
     - 0.42 x 0.15
     - 1.30 x 0.15
     - X NMOS, 2X PMOS

The sizes have these reasons:

- The output inverter keeps GCLK rising no later than it falls, so that the GCLK pulse is never shorter than the CLK high phase over the whole load and CLK slew range at all five corners. A PMOS finger cannot be much wider than 1.30 um inside the n-well, so the rise gains by fingers, and the fall is slowed by the least NMOS width.
- The NAND2's enable PMOS only holds nb high while GCLK is gated. The enable moves only while CLK is low, when the CLK PMOS pulls nb up, so one finger of the least width serves at every X, and it takes load off the enable. In a schematic probe at tt the least width shortened the full-pulse setup of a rising GATE at X = 1 from 115 to 104 ps. In a review's probe at X = 4 (0.5 fF a net), one such finger instead of four shortened the rising setup at the least load from 106.6 to 98.1 ps at tt and from 170.0 to 157.8 ps at ss, and saved three PMOS columns. When GATE falls while CLK is low and CLK then rises, the NAND2's series nodes, left floating low, share their charge with nb, and the one enable PMOS holds GCLK's bump far under 10% of VDD (see Results).
- The enable inverter has one unit finger at every X. Each finger loads the storage node inside the latch loop: with two at X = 4, a review measured the latch's regeneration time constant 17% longer at tt and 21% longer at ss than at X = 1 (finding R5-1). The NAND2 fingers then load one enable inverter, so the setup at X = 4 is longer than at X = 1, and the rules below bound the time constant and the setup against the kit's instead of the growth.
- The GATE inverter has two unit fingers. It was the only stage with a share of the variance of every setup and hold at the least CLK slew, and two fingers halve its variance and shorten every setup by 16 to 42 ps, with no load on CLK and no energy per cycle (see Spread under mismatch). It costs one gate column at every X.
- CKP and the latch are one circuit at every X, because every scaled stage costs X gate columns, and the latch's regeneration and spread then do not move with the drive.

The narrow NMOS and PMOS fingers (0.42 x 0.15 um) have tiles of their own, rlg12t_nfinger_narrow and rlg12t_pfinger_narrow. The test structures ts_skew and ts_nand draw them beside unit fingers across a width change and pass drc and lvs in ``make structures``.

Layout
------

magic/clkgate.tcl gives the rows of the clock gate for any X in four column orders, and the placer draws the first that routes. The order clock_beside_nand reads, from left to right:

.. list-table::
   :header-rows: 1

   * - positions
     - stage
     - N row
     - P row
   * - 1, 2
     - forward and enable inverters
     - gates on s, sharing VGND
     - gates on s, sharing VPWR
   * - 3, 4
     - GATE inverter
     - two fingers on gn
     - two fingers on gn
   * - 5 to 7
     - latch
     - feedback NMOS on m and ckp, pass NMOS on ckn
     - feedback PMOS on m, pass PMOS on ckp, feedback PMOS on ckn
   * - 8
     - CKP
     - gate on ckn
     - gate on ckn
   * - 9 to X + 8
     - CKN
     - X fingers on CLK
     - X fingers on CLK
   * - four a finger of X
     - NAND2 and output
     - CLK NMOS, enable NMOS, output NMOS, empty
     - CLK PMOS, enable PMOS (first finger) or empty, two output PMOS

The latch's ckn column stands beside CKP's gate column, both on ckn, and every CLK gate of the cell stands in one run of columns, so that neither net crosses the cell. Each NAND2 finger stands beside its output fingers, so that the wire of nb grows with X. The other order, phases_first, starts with CKN and CKP and ends the latch with the forward and enable inverters; at X = 1 it routed only in 26 sites, and it stays as the second order. The N row holds an empty position under each extra output PMOS, and the P row one over each enable NMOS but the first, since the placer never adds a dummy device.

dlclkp_1 is drawn in 21 sites (9.66 x 4.08 um, 39.413 um2), on the column floor of its rows, against the kit's 14 sites. Its rows have 13 positions with three diffusion breaks in the N row and four in the P row. It passes drc, abutment, lvs, pex, lef and original in ``signoff run signoff/relatchgen.toml`` on the build of commit 5f63e52. Its one trial with no spread routes in the router's maze round; the build replays its record (magic/records/rlg12t__dlclkp_1.tcl), and the search without it takes 1 trial and 1.2 s of one core (the placer benchmark in the README). The trunk router alone had drawn it in 22 sites after 9 trials.

The two paired orders, paired_clock_beside_nand and paired_phases_first, take the latch of clock_beside_nand and phases_first, then put the enable PMOS over an empty position and the NAND2 fingers in mirrored pairs. Each pair reads, in both rows at once:

.. list-table::
   :header-rows: 1

   * - positions
     - N row
     - P row
   * - 1
     - CLK NMOS of the first finger
     - its CLK PMOS
   * - 2
     - its enable NMOS, gate cut
     - an extra output PMOS, gate cut
   * - 3, 4
     - the output NMOS of both fingers, on one GCLK column
     - two output PMOS
   * - 5
     - the second finger's enable NMOS, gate cut
     - an extra output PMOS, gate cut
   * - 6
     - its CLK NMOS
     - its CLK PMOS

Each enable NMOS shares a column with an extra output PMOS, so the paired rows have 4X + 9 positions, against 5X + 8 in the single orders, and the pairs share their nb columns with no diffusion break between them. Each NAND2 finger still stands beside its output fingers. The output NMOS's GCLK column faces a VPWR column of the P row, so the output has no drain column and its pin is a P contact on a site column; the router joins the N and P contacts of GCLK. The paired orders come first from X = 2; at X = 1 both kinds have 13 positions, and dlclkp_1 stays in clock_beside_nand.

dlclkp_4 is drawn in the order paired_phases_first in 32 sites (14.72 x 4.08 um, 60.058 um2), one site over the column floor of its rows (31 sites) and within the budget of 33, against the kit's 17 sites. It passes drc, abutment, lvs, pex, lef and original in ``signoff run signoff/relatchgen.toml`` on the build of commit 5f63e52. Its trial routes only in the router's maze round: the trunk router alone left CLK, nb or en open at every spread tried, in both paired orders. The order paired_clock_beside_nand did not route at no spread or at even spreads of 0.04 and 0.08 um, where CLK failed. The trial takes 94.2 s of one core without a record (the placer benchmark in the README), within the 2 minutes allowed, and the build replays its record (magic/records/rlg12t__dlclkp_4.tcl) in one trial. The single orders have 28 positions and a column floor of 35 sites at X = 4.

After extraction
----------------

tests/built/test_dlclkp_transient.py runs tests/cases/dlclkp_transient.sp on the netlists that ``signoff extract`` writes for dlclkp_1 and dlclkp_4, at ss (1.60 V, 100 C) and ff (1.95 V, -40 C), with 5 fF a drive on GCLK and a CLK of 2 ns with 50 ps ramps. The deck states its criterion: with GATE high through CLK low, each GCLK pulse lasts at least the CLK high phase at half swing; with GATE low, GCLK stays under 10% of VDD; a GATE fall while CLK is high leaves that pulse whole, and a GATE rise while CLK is high keeps GCLK under 10% of VDD until the next rising CLK. The run of ``pytest -s tests/built/test_dlclkp_transient.py`` on the cells of commit 5f63e52 measured:

.. list-table::
   :header-rows: 1

   * - figure
     - dlclkp_1 ss
     - dlclkp_1 ff
     - dlclkp_4 ss
     - dlclkp_4 ff
   * - GCLK pulse, GATE high (CLK high 1000 ps)
     - 1036.6 ps
     - 1028.2 ps
     - 1038.8 ps
     - 1028.9 ps
   * - GCLK pulse that a GATE fall meets
     - 1036.5 ps
     - 1028.1 ps
     - 1038.6 ps
     - 1028.8 ps
   * - CLK to GCLK, rising
     - 149.8 ps
     - 68.3 ps
     - 150.9 ps
     - 69.3 ps
   * - greatest GCLK while gated or after a late GATE rise
     - 0.007 V
     - 0.005 V
     - 0.021 V
     - 0.013 V

The wire of the NAND2 output nb, summed over the extracted wire capacitors of each netlist, is 1.481 fF in dlclkp_1 and 5.954 fF in dlclkp_4, 1.481 and 1.488 fF a drive, 0.007 fF apart against the 0.3 fF allowed (``python3 -m study.clock_gate wire`` on the cells of commit 5f63e52). The paired rows keep each NAND2 finger beside its output fingers, so the wire grows with X. ``python3 -m study.clock_gate extracted`` runs the circuit study's gate bench on the extracted dlclkp_1 and dlclkp_4 at the five corners, and its step-up ring as a mixed ring: the extracted dlclkp_1 and dlclkp_4, dlclkp_2 as its CDL with the drawn latch's wiring, and the schematic inverters. In the half-finger case dlclkp_4 is the patched schematic (tests/faults/dlclkp4_half_fingers.patch) with the drawn latch's wiring, since the patched cell is not drawn, so only dlclkp_1 is extracted. The run on the cells of commit 5f63e52 gave these figures, beside the schematic's with the drawn latch's wiring from the study's run with the code of commit 8c57a63 (section Results).

C(CLK) per X, charge into CLK over a 0.1 ns edge with GCLK at 0.5 fF, against the rule of at most 5% spread over X:

.. list-table::
   :header-rows: 1

   * - corner, GATE
     - extracted X = 1 (fF)
     - extracted X = 4 (fF)
     - extracted spread
     - schematic, every X (fF)
   * - tt, high
     - 5.86
     - 6.49
     - 10.8%
     - 4.75
   * - tt, low
     - 5.17
     - 5.63
     - 9.0%
     - 4.11
   * - ss, high
     - 5.74
     - 6.38
     - 11.0%
     - 4.63
   * - ss, low
     - 5.09
     - 5.55
     - 9.2%
     - 4.03
   * - ff, high
     - 5.95
     - 6.58
     - 10.7%
     - 4.84
   * - ff, low
     - 5.22
     - 5.69
     - 8.9%
     - 4.17
   * - sf, high
     - 5.80
     - 6.43
     - 10.9%
     - 4.69
   * - sf, low
     - 5.08
     - 5.54
     - 9.2%
     - 4.02
   * - fs, high
     - 5.94
     - 6.58
     - 10.7%
     - 4.83
   * - fs, low
     - 5.28
     - 5.75
     - 8.8%
     - 4.22

The extracted C(CLK) per X is 19% to 28% over the schematic's at X = 1 and 4, and it misses the 5% spread rule at every corner, by 9% to 11%. The extracted CLK wire is 0.863 fF in dlclkp_1 and 5.655 fF in dlclkp_4, 1.414 fF a drive, so the wire of dlclkp_4 grows faster than X: its CLK pin and CKN stand at one end of the cell and its NAND2 CLK gates are spread over the pairs. This stands in signoff/pending under ``release:case:clock_load_per_x``.

The least GCLK pulse over the CLK high phase, over the least and greatest load of the kit's table and CLK slews of 0.01 and 1.5 ns, against the rule of at least 1.0:

.. list-table::
   :header-rows: 1

   * - corner
     - extracted X = 1
     - extracted X = 4
     - schematic X = 1
     - schematic X = 4
   * - tt
     - 1.0033
     - 1.0034
     - 1.0028
     - 1.0027
   * - ss
     - 1.0031
     - 1.0032
     - 1.0021
     - 1.0020
   * - ff
     - 1.0041
     - 1.0042
     - 1.0038
     - 1.0037
   * - sf
     - 1.0043
     - 1.0045
     - 1.0039
     - 1.0039
   * - fs
     - 1.0024
     - 1.0024
     - 1.0017
     - 1.0016

The mixed step-up ring, against the rules of at most 2% with the correct cells and more than 4% with the half-finger dlclkp_4:

.. list-table::
   :header-rows: 1

   * - ring
     - corner
     - step-up period (ps)
     - 1x period (ps)
     - error
     - schematic, drawn latch's wiring
   * - correct
     - tt
     - 1555.6
     - 1556.0
     - -0.03%
     - -0.27%
   * - correct
     - ss
     - 2389.9
     - 2397.9
     - -0.34%
     - -0.31%
   * - half-finger
     - tt
     - 1603.2
     - 1556.0
     - +3.03%
     - +8.36%
   * - half-finger
     - ss
     - 2466.1
     - 2397.9
     - +2.85%
     - +8.99%

The correct mixed ring meets its rule. The half-finger case does not: its step-up period at tt is within 0.1% of the all-schematic half-finger ring's (1603.2 against 1604.5 ps), while its 1x ring, with the extracted dlclkp_1, is 5.1% slower than the schematic's (1556.0 against 1480.8 ps), so a patched schematic beside an extracted reference loses most of the margin. The half-finger dlclkp_4 drawn and extracted, whose build routes again (finding R4-3), would decide it; it stands in signoff/pending under ``release:case:mixed_ring_fault``. The gated bump of the extracted cells reaches at most 4.2% of VDD (66.5 mV, dlclkp_4 at ss), against the 10% rule and 2.2% on the schematic.

Schematic study
---------------

study/clock_gate/ runs the CDL at tt, ss, ff, sf and fs, beside the kit's sky130_fd_sc_hd__dlclkp_1, dlclkp_2 and dlclkp_4 from ``signoff extract``. It runs each of our cells twice: with 0.5 fF on every internal net, and with the wiring of the drawn dlxtp_1 taken from its extracted netlist (1.11 to 2.35 fF on the latch's routed nets). In the second case each clock-gate net takes the wiring of its counterpart in dlxtp_1, the enable and nb take the greatest latch net per NAND2 finger (2.35 fF per X), and the NAND2's series nodes take the keeper's series node. You run it with::

   make study-clock-gate

which writes the schematics, extracts the kit cells, runs 105 jobs (one ngspice instance each) and writes study/clock_gate/report.md and summary.json. It takes about 42 minutes on 7 processes and is not part of CI. The searches of setup and hold reuse the feedback length study's bench and its full-pulse criterion: every GCLK pulse is at least half the 10 ns period wide with 90% swing, or GCLK stays under 10% of VDD. Every setup and hold is searched with a GATE slew of 0.053 ns and a CLK slew of 0.01 ns. The regeneration time constant of the enable latch is the feedback length study's fit: the delay from the CLK rise to the latch node m at half swing, at five leads of 0.03 to 3.2 ps past the decision boundary of a rising GATE, fitted as delay = a - tau ln(lead), at the least load and CLK slew.

The study judges these rules of the architecture document's section "Circuits":

- C(CLK) per X at X = 1, 2 and 4 within 5% of each other, at all five corners, GATE high and low.
- The GCLK pulse at least the CLK high phase, GATE high, at the least and greatest load of the kit's table for each X and CLK slews of 0.01 and 1.5 ns, at all five corners.
- The enable latch's regeneration time constant at X = 2 and 4 within 5% of X = 1, at tt and ss.
- Each drive's full-pulse setup of both GATE edges at most 0.8 times the kit's of the same drive, and its hold at most the greater of zero and the kit's, at tt and ss, at the least and greatest load. Ours and the kit's are compared at the same pulse allowance, the least of 0% and 1% that gives the kit's cell a boundary for every case at the least load at that corner (a pulse of 99% of the CLK high phase counts as whole at 1%). Where the kit's cell has no boundary at the greatest load even with that allowance, the least load is compared and the missing kit figure is written down as the kit's failure of the pulse rule. The Liberty will state ours with no allowance, so the study gives that figure beside it.
- The step-up ring within 2% of the 1x ring, and above 4% with dlclkp_4 at the fingers of dlclkp_2, at tt and ss.
- GCLK under 10% of VDD when GATE falls 2 ns before the CLK rise, while CLK is low, and CLK then rises, at the least load and both CLK slews, at all five corners and X = 1, 2 and 4.
- At X = 4 and ss, no setup or hold at the three middle loads of the kit's dlclkp_4 table (5.03, 15.9 and 50.5 fF) more than one bisection step (0.31 ps) past its value at the least load, so that the clock gate's Liberty grid can be searched at the least load.

The step-up ring is benches/ring_stepup.sp, the deck that the ring_stepup bench will run on the extracted cells. The study runs it unchanged on the schematics, with the models, temperature and VDD that signoff would supply. Its dummy loads are inverters on every net, so that a clock gate whose input and output are both half their size changes only a third of its driver's load. With two dummy clock gates on each CLK net instead, a run of the study with that earlier deck gave a step-up ring error of -0.44% at tt and +0.44% at ss with the half-finger dlclkp_4, against -0.88% and -0.96% with the correct cells (0.5 fF a net), because the gate's driver sped up as much as the gate slowed down.

Results
-------

The figures below are from the clock gate study's run with the code of commit 8c57a63, on the trimmed circuit of the tables above, written up by its report step at that commit (study/clock_gate/report.md holds every figure). Every job ran anew, the kit's included.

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
     - 243% (X = 1 against 4)
     - yes
   * - GCLK pulse over the CLK high phase at least 1.0, GATE high, least and greatest load, CLK slew 0.01 and 1.5 ns
     - all five
     - 1.0019 (fs, X = 4)
     - 1.0016 (fs, X = 4)
     - 0.823 (sf, X = 1, greatest load)
     - yes
   * - time constant at X = 2 and 4 within 5% of X = 1
     - tt, ss
     - -3.4% (tt, X = 2)
     - -3.7% (ss, X = 4)
     - not run
     - yes
   * - setup at most 0.8 times the kit's, hold at most the greater of zero and the kit's, least and greatest load
     - tt, ss
     - setup 0.68 of the kit's (tt, X = 4, GATE rising), every hold negative
     - setup 1.30 of the kit's (tt, X = 4, GATE rising), every hold negative
     - no boundary at the greatest load for the rising setup and falling hold, at every drive and corner
     - 0.5 fF a net yes, drawn latch wiring no
   * - step-up ring within 2% of the 1x ring
     - tt, ss
     - -1.89%, -1.96%
     - -0.27%, -0.31%
     - +4.66%, +3.53%
     - yes
   * - step-up ring with dlclkp_4 at the fingers of dlclkp_2 above 4%
     - tt, ss
     - +7.84%, +8.50%
     - +8.36%, +8.99%
     - not run
     - yes
   * - GCLK while gated under 10% of VDD
     - all five
     - 35.1 mV, 2.2% (ss, X = 4)
     - 23.5 mV, 1.5% (ss, X = 4)
     - 14.9 mV, 0.9% (ss, X = 1)
     - yes
   * - no constraint at the middle loads past the least load's, X = 4
     - ss
     - none past it
     - none past it
     - not run
     - yes

The setup against the kit's with the drawn latch's wiring is the one unmet rule, and it stands in signoff/pending as ``release:case:setup_against_kit``.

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
     - 2.32
     - 1.38
   * - kit, extracted
     - low
     - 4.34
     - 2.17
     - 1.27

C(CLK) is the charge into CLK over a 0.1 ns edge, the mean of rise and fall, over VDD and X. The kit's dlclkp_2 and dlclkp_4 have the latch and NAND2 of its dlclkp_1 with a larger output stage, so their CLK load per X is a half and a third of dlclkp_1's. tests/study/test_clock_load_hand.py compares our 4.75 fF at X = 1 with 5.75 fF from the gate areas on CLK in the CDL and the models' oxide and overlap capacitance at tt. The trim changed no device on CLK, and C(CLK) is what it was before it.

.. list-table:: Regeneration time constant of the enable latch (ps)
   :header-rows: 1

   * - netlist
     - corner
     - X = 1
     - X = 2
     - X = 4
   * - ours, 0.5 fF a net
     - tt
     - 53.3
     - 51.5 (-3.4%)
     - 53.1 (-0.3%)
   * - ours, 0.5 fF a net
     - ss
     - 134.3
     - 136.2 (+1.4%)
     - 135.0 (+0.5%)
   * - ours, drawn latch wiring
     - tt
     - 61.7
     - 63.3 (+2.7%)
     - 62.0 (+0.5%)
   * - ours, drawn latch wiring
     - ss
     - 160.8
     - 161.0 (+0.1%)
     - 154.8 (-3.7%)

With one enable inverter finger at every X, no stage inside the latch loop grows with X, and the time constant stays within 3.7% of X = 1. tests/study/test_clock_gate_crosscheck.py runs tests/cases/dlclkp_1_tt_tau.sp, a plain ngspice deck that bisects the decision boundary of dlclkp_1 at tt in ngspice's own control loop and takes the time constant from two leads 100 times apart. It gives 52.5 ps against the study's 53.3 ps, and the test requires 5%.

.. list-table:: Full-pulse setup of GATE at the least load against the kit's (ps)
   :header-rows: 1

   * - X
     - corner
     - allowance
     - case
     - ours, 0.5 fF a net, no allowance
     - ours, 0.5 fF a net
     - ours, drawn latch wiring, no allowance
     - ours, drawn latch wiring
     - kit
     - 0.8 times the kit's
   * - 1
     - tt
     - 0%
     - GATE rising
     - 86.6
     - 86.6
     - 119.7
     - 119.7
     - 182.2
     - 145.8
   * - 1
     - tt
     - 0%
     - GATE falling
     - 78.4
     - 78.4
     - 94.1
     - 94.1
     - 187.5
     - 150.0
   * - 1
     - ss
     - 1%
     - GATE rising
     - 137.5
     - 86.9
     - 193.8
     - 138.4
     - 231.6
     - 185.3
   * - 1
     - ss
     - 1%
     - GATE falling
     - 107.5
     - 107.5
     - 132.2
     - 132.2
     - 295.6
     - 236.5
   * - 2
     - tt
     - 0%
     - GATE rising
     - 91.9
     - 91.9
     - 146.9
     - 146.9
     - 164.1
     - 131.3
   * - 2
     - tt
     - 0%
     - GATE falling
     - 87.5
     - 87.5
     - 110.9
     - 110.9
     - 171.6
     - 137.3
   * - 2
     - ss
     - 1%
     - GATE rising
     - 145.6
     - 94.7
     - 241.2
     - 175.9
     - 229.4
     - 183.5
   * - 2
     - ss
     - 1%
     - GATE falling
     - 121.6
     - 121.6
     - 155.9
     - 155.9
     - 267.2
     - 213.8
   * - 4
     - tt
     - 0%
     - GATE rising
     - 104.4
     - 104.4
     - 200.0
     - 200.0
     - 153.8
     - 123.0
   * - 4
     - tt
     - 0%
     - GATE falling
     - 100.0
     - 100.0
     - 134.7
     - 134.7
     - 158.4
     - 126.8
   * - 4
     - ss
     - 1%
     - GATE rising
     - 164.4
     - 112.2
     - 336.9
     - 245.6
     - 229.4
     - 183.5
   * - 4
     - ss
     - 1%
     - GATE falling
     - 138.4
     - 138.4
     - 189.1
     - 189.1
     - 246.6
     - 197.3

The kit's cells have a boundary for every case at tt with no allowance, and at ss only with 1%, since dlclkp_1's pulse is 0.3% short there with GATE steady, so the allowance is 0% at tt and 1% at ss at every drive. At the greatest load the kit's cells have no boundary for the rising setup and the falling hold at either corner and any drive, because their pulse is 6% to 18% short there (see the pulse rule). Those twelve comparisons per wiring are made at the least load, and report.md lists each as the kit's failure. Our setup falls with load (86.6 to 44.4 ps for a rising GATE at X = 1 and tt), and where the kit has a boundary at the greatest load (the falling setup) ours is at most 0.53 of it with 0.5 fF a net. Every hold of ours is negative, -43.8 to -97.8 ps, so it is under the bound of zero at every drive, load and corner, while the kit's holds are -60.9 to -246.9 ps.

With 0.5 fF a net every drive meets the rule, at 0.68 of the kit's at worst (X = 4, tt, GATE rising). With the drawn latch's wiring, X = 4 fails it for a rising GATE at tt (1.30) and ss (1.07) and for a falling GATE at tt (0.85), and X = 2 for a rising GATE at tt (0.90). That wiring puts 2.35 fF per NAND2 finger on the enable and on nb, 9.4 fF at X = 4, which one enable inverter finger drives. A rising GATE must then bring the enable up before CLK rises, or nb falls late and the GCLK pulse loses the 13 ps by which it exceeds the CLK high phase at X = 4 and tt. The extracted wiring of the drawn gates, with the clock gates after extraction, decides the rule.

.. list-table:: Setup and hold at X = 4 and ss, no allowance, at the least and the middle loads of the kit's dlclkp_4 table (ps)
   :header-rows: 1

   * - netlist
     - case
     - 0.5 fF
     - 5.03 fF
     - 15.9 fF
     - 50.5 fF
   * - ours, 0.5 fF a net
     - setup, GATE rising
     - 164.4
     - 158.4
     - 145.0
     - 107.8
   * - ours, 0.5 fF a net
     - setup, GATE falling
     - 138.4
     - 136.9
     - 134.1
     - 129.7
   * - ours, drawn latch wiring
     - setup, GATE rising
     - 336.9
     - 320.6
     - 294.1
     - 246.6
   * - ours, drawn latch wiring
     - setup, GATE falling
     - 189.1
     - 187.5
     - 184.4
     - 179.1

Both holds are the same at every load (-75.9 and -68.4 ps with 0.5 fF a net, -97.8 and -89.1 ps with the drawn latch's wiring), since the latch closes before GCLK moves. Every constraint falls or stays as the load grows, so the least load bounds the middle loads, and the clock gate's Liberty grid is searched there.

When GATE falls while CLK is low, the NAND2's series nodes discharge through the enable NMOS and are left floating low. When CLK then rises, they share charge with nb, and GCLK bumps up by at most 35.1 mV at X = 4 and ss with 0.5 fF a net (2.2% of VDD), 26.5 mV at X = 1, and 23.5 mV with the drawn latch's wiring, whose larger nb holds its charge better. The kit's cells bump by 5.8 to 14.9 mV. tests/study/test_clock_gate_crosscheck.py runs tests/cases/dlclkp_4_ss_bump.sp, a plain ngspice deck of the same case, which gives 35.1 mV, and the test requires 10%.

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
     - 2
     - 110.9
     - 124.5
     - 2.13
     - 114.6
     - 33.0
   * - ours, 0.5 fF a net
     - 4
     - 109.8
     - 123.9
     - 2.14
     - 204.7
     - 41.5
   * - ours, drawn latch wiring
     - 1
     - 133.2
     - 144.3
     - 2.12
     - 80.9
     - 32.1
   * - ours, drawn latch wiring
     - 4
     - 134.8
     - 145.9
     - 2.12
     - 239.4
     - 42.3
   * - kit, extracted
     - 1
     - 193.5
     - 154.0
     - 2.20
     - 71.4
     - 26.2
   * - kit, extracted
     - 2
     - 199.2
     - 173.0
     - 2.15
     - 106.1
     - 26.6
   * - kit, extracted
     - 4
     - 200.8
     - 185.3
     - 1.93
     - 182.8
     - 27.9

CLK comes from an inverter of drive X loaded by three clock gates of drive X, and GCLK drives 3X inv_1. The energy is drawn from the gate's own supply over one 10 ns period, with the charge of its GCLK load included. The trim left dlclkp_1 unchanged, and at X = 4 it took 1.0 ps off the FO3 rise and 1.1 fJ off the energy per cycle with GATE high. tests/study/test_clock_gate_crosscheck.py runs tests/cases/dlclkp_1_tt_crosscheck.sp, a plain ngspice deck, and compares its pulse width, both FO3 delays and the energy with the study's figures for dlclkp_1 at tt.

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

The figures below are from ``python3 -m study.enable_spread run`` with the code of commits 3b79c52 and 4d1bca6, written up by ``python3 -m study.enable_spread report`` at commit b53d5f9 (study/enable_spread/report.md holds every figure). The initial sizes are those of the clock gate's first circuit, with one GATE inverter finger, and the chosen sizes have two. These runs came before the trim of the enable stages: at X = 4 they had two enable inverter fingers and four enable PMOS, where the circuit now has one of each, so the X = 4 figures below are of that earlier circuit and have not been run again. At X = 1 the trim changed no device.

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

Before the trim, the clock gate study judged the enable by a rule that no driver could meet: the full-pulse setup at X = 4 no more than 5% longer than at X = 1 (finding CG1). The enable inverter has to drive X NAND2 inputs from a storage node of fixed size, so either its delay or the load it puts on the storage node grows with X. Schematic probes at tt with 0.5 fF a net gave these full-pulse setups of a rising and a falling GATE at the least load and CLK slew (ps), before the GATE inverter had two fingers. They ran the study's bench on CDL variants that a scratch script wrote from the circuit of that time by changing the named stages, and neither the variants nor the script are kept in the repository:

.. list-table::
   :header-rows: 1

   * - enable driver, NAND2 enable PMOS
     - X = 1
     - X = 4
   * - one finger at X = 4, X PMOS of 1.30 um
     - 115.0, 105.3
     - 174.4, 136.6
   * - two fingers at X = 4, X PMOS of 1.30 um
     - 115.0, 105.3
     - 150.0, 141.6
   * - four fingers at X = 4, X PMOS of 1.30 um
     - 115.0, 105.3
     - 157.8, 168.4
   * - two fingers at X = 4, X PMOS of 0.42 um
     - 104.2, 103.6
     - 127.2, 137.5
   * - X fingers, X PMOS of 0.42 um
     - 104.2, 103.6
     - 142.3, 165.4
   * - two inverters from the forward inverter, the last of X fingers, X PMOS of 0.42 um
     - 158.4, 157.3
     - 184.7, 189.6
   * - two fingers at X = 4, X PMOS of 0.42 um, with a GATE inverter and a transmission gate of two fingers
     - 83.2, 75.7
     - 97.7, 97.7

A third phase inverter, so that CKN drives CKP alone and the latch closes as late at X = 4 as at X = 1, changed these setups by 2.1 ps or less. With the two-finger GATE inverter of the spread study, the setup at X = 4 was still 23% to 71% longer than at X = 1.

A review then found that the second enable inverter finger at X = 4 loads the storage node inside the latch loop and makes the regeneration time constant 17% longer at tt and 21% longer at ss than at X = 1 (finding R5-1 of the review table), and that the X enable PMOS of the NAND2 only load the enable. The circuit now has one of each at every X, and the growth rule gave way to the time-constant rule and the setup against the kit's (finding R5-2). On the trimmed circuit the time constant is within 3.7% of X = 1, and the setup at X = 4 is still up to 67% longer than at X = 1 (86.6 against 104.4 ps for a rising GATE at tt, and 66.6 against 111.2 ps for a falling GATE at ss and the greatest load, 0.5 fF a net), which the rules no longer bound.

The ring needs its dummy loads to be inverters (see Schematic study) and needs to be timed after its start-up. From the initial conditions each ring carries several edges, which merge after four or five periods at ss. A first version of the deck, which timed the fourth to the eighth rise, gave a 1x ring at ss that ran 12% faster with the drawn wiring than with 0.5 fF a net. The deck now times the tenth to the fourteenth rise of a 50 ns transient.
