Feedback length
===============

Every keeper and feedback device of the library takes one channel length, keeper_length in tech/template.tcl, which is 0.18 um. These are the four devices of each clocked feedback inverter, in rlg12t__dlxtp_1 and in the enable latch of the clock gates, each 0.42 um wide and two in series on each side. Every other device is 0.15 um long.

A longer feedback device has less threshold mismatch, but the latch regenerates more slowly, so the setup of the clock gate grows. The feedback length study (study/feedback_length/) settled the length by simulation before any long-channel tile was drawn. It measures the regeneration time constant, the setup and hold of GATE, the write pulse of the latch and the spread over mismatch seeds at each of these lengths:

.. list-table::
   :header-rows: 1

   * - L (um)
     - role
   * - 0.15
     - reference, outside the template
   * - 0.18
     - the template's keeper_length
   * - 0.25, 0.35, 0.50
     - longer candidates

The study also puts the kit's sky130_fd_sc_hd__dlclkp_1 and dlclkp_4 on its own bench, so that you can read our time constant and setup beside the kit's.

Circuit
-------

The study runs at schematic level with the kit's devices (sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt) and 0.5 fF on every internal net. study/feedback_length/circuits.py writes two subcircuits for a feedback length and a drive X:

.. list-table::
   :header-rows: 1

   * - circuit
     - structure
   * - clock gate (gate_xX)
     - two X-finger phase inverters from CLK, an input inverter from GATE, a transmission gate open while CLK is low, an X-finger forward inverter, a clocked feedback inverter, an X-finger NAND2 of CLK and the latched enable, and an X-finger output inverter to GCLK
   * - latch (latch_xX)
     - a D input inverter, a GATE inverter pair for both phases, a transmission gate open while GATE is high, a forward inverter, a clocked feedback inverter and an X-finger output inverter from the storage node to Q

The study's clock gate is older than rlg12t__dlclkp_X of the Clock gate document. Its X-finger forward inverter drives the NAND2 directly, where rlg12t__dlclkp_X has a separate enable inverter. The four devices of each clocked feedback inverter take the studied length, and the others are 0.15 um long. The widths are per finger:

.. list-table:: Clock gate
   :header-rows: 1

   * - stage
     - NMOS (um)
     - PMOS (um)
   * - phase
     - 0.65
     - 1.3
   * - input
     - 0.42
     - 0.84
   * - pass
     - 0.42
     - 0.84
   * - forward
     - 0.42
     - 0.84
   * - feedback
     - 0.42
     - 0.55
   * - NAND2
     - 1.3
     - 1.3
   * - output
     - 0.42
     - 1.69

.. list-table:: Latch
   :header-rows: 1

   * - stage
     - NMOS (um)
     - PMOS (um)
   * - input
     - 0.42
     - 0.84
   * - clock
     - 0.42
     - 0.84
   * - pass
     - 0.42
     - 0.84
   * - forward
     - 0.42
     - 0.84
   * - feedback
     - 0.42
     - 0.55
   * - output
     - 0.65
     - 1.3

The sizes have these reasons:

- The feedback PMOS is 0.55 um wide, because the kit's pfet_01v8_hvt model at 0.42 x 0.50 um stops ngspice at ss with a BSIM4 parameter error (Dsub and Pclm out of range). At 0.55 um it is accepted at every corner for every studied length.
- The output inverter of the clock gate is skewed, so that GCLK rises no later than it falls at the least and greatest load of the kit's dlclkp tables (0.5 fF and 153 fF at X = 1, 0.5 fF and 508 fF at X = 4) and CLK slews of 0.01 and 1.5 ns, at tt and ss. With a 1.30 um PMOS the pulse was 48 ps short of the CLK high phase at 153 fF and tt.

Running the study
-----------------

The study is not part of CI. Run its steps from the repository root::

   python3 -m study.feedback_length nominal     # searches and fits at tt and ss, X = 1 and 4
   python3 -m study.feedback_length mismatch    # 40 seeds per length and corner with the kit's mismatch sections
   python3 -m study.feedback_length kit         # the kit's dlclkp_1 and dlclkp_4 on the same bench
   python3 -m study.feedback_length report      # writes study/feedback_length/report.md and summary.json

Each step takes ``--jobs N`` for the count of processes, every core by default. On 3 processes, on a machine that ran another study beside them, the nominal step took 53 minutes, the mismatch step 35 minutes and the kit step a little over a minute. The kit step reads the kit's extracted cells from build/extracted/, as the clock gate study does. If they are missing, write them with::

   signoff extract signoff/relatchgen.toml sky130_fd_sc_hd__dlclkp_1 sky130_fd_sc_hd__dlclkp_2 sky130_fd_sc_hd__dlclkp_4 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_4

Each job is one process with one ngspice shared-library instance in build/study/feedback_length/JOB/, which holds its deck and result.json. A step does not run a job again whose result.json exists, so an interrupted step resumes where it stopped. Delete a job's folder to run it again. The report step stops with a message when it finds no nominal results, or when a kit result is missing or cannot be read. ``python3 -m study.feedback_length refit`` fits the regeneration of every nominal job again from its saved setup boundary.

What is measured
----------------

A GATE edge moves against the rising CLK of a 10 ns clock, and each run judges the GCLK pulse of that CLK high phase. The offset is counted before the CLK rise for setup and after it for hold, and each figure is the least offset from which every larger offset passes. A scan at 40 ps steps finds the last change, and seven bisection steps narrow it to 0.3 ps.

.. list-table::
   :header-rows: 1

   * - figure
     - a GATE edge passes when
   * - boundary
     - the latch holds the new GATE (setup) or the old one (hold) when CLK falls
   * - half
     - GCLK reaches half its swing when GATE enables it, stays under half when GATE gates it, and stands above half until CLK falls when GATE falls after the CLK rise
   * - full
     - every GCLK pulse is at least half the period wide with 90% swing, or GCLK stays under 10% of VDD

The regeneration time constant is fitted from the delay from the CLK rise to the latch node at half swing, at 10^-13.5 to 10^-11.5 s past the setup boundary of a rising GATE, as delay = a - tau ln(distance). These runs use reltol 1e-7, because the default tolerances scatter the delay by hundreds of picoseconds this close to the boundary. The clock gate is at its least load and CLK slew. The write pulse is the least GATE high pulse that writes the latch over a stored 0 at ss. The mismatch window is the mean plus three sigma of the full-pulse setup, plus the same of the hold, over 40 seeds at X = 1, at the least load and CLK slew.

The kit step runs the kit's extracted cells behind the adapters of the clock gate study, at the least load and CLK slew, and searches the setup of a rising GATE by all three criteria before it fits the time constant. Its latch node is the inverter output that drives the NAND2 (a_642_307 in dlclkp_1 and a_627_153 in dlclkp_4), which follows GATE. Each kit job checks this before the search. The node must be high while CLK is high after GATE rose well ahead of the CLK rise, and low after GATE fell, or the job fails. The kit's dlclkp_1 gives a GCLK pulse 0.3% shorter than the CLK high phase at ss with GATE steady (Clock gate document, section Results), so no offset meets the full criterion as it stands. The kit's cells are therefore judged with a 1% allowance, as in the clock gate study, and a pulse of 99% of the half period counts as whole. The allowance can only shorten a full-pulse setup, and ours are judged without it. Where a criterion still finds no boundary, the job records the figure as none with the reason, and the report lists it.

How signoff judges a constraint
-------------------------------

``python3 -m study.feedback_length.arcs_liberty`` writes a Liberty for the X = 1 gate at L = 0.50 um and tt, with 7 x 7 CLK to GCLK tables, pin capacitances, leakage and 3 x 3 setup and hold tables by the full-pulse criterion, all measured on the netlist. It has no internal energy, so the arcs check makes no energy item. It also writes three variants whose rising setup table is stated 3, 10 and 30 times too long. You run signoff's arcs check on them with::

   python3 -m study.feedback_length.arcs_liberty
   signoff run build/study/arcs/study.toml --only liberty,arcs -v
   signoff run build/study/arcs/setup_x10/study.toml --only liberty,arcs -v    # likewise setup_x3 and setup_x30

On the Liberty itself the check passed its 7 liberty and 17 arcs items. Its decks show how it tries a constraint:

.. list-table::
   :header-rows: 1

   * - item, at the grid point it picked
     - stated
     - the cell works at
     - disturbed at
     - how it was disturbed
   * - setup, GATE falling (CLK 10 ps, GATE 500 ps)
     - 300.9 ps
     - 316.0 ps
     - 210.7 ps
     - GCLK ends high
   * - setup, GATE rising (CLK 500 ps, GATE 10 ps)
     - 35.9 ps
     - 37.9 ps
     - -5.7 ps
     - GCLK ends low
   * - hold, GATE falling (CLK 10 ps, GATE 500 ps)
     - -253.4 ps
     - -240.8 ps
     - -329.5 ps
     - GCLK ends low
   * - hold, GATE rising (CLK 10 ps, GATE 500 ps)
     - -151.6 ps
     - -144.0 ps
     - -197.0 ps
     - GCLK ends high

The check tries 1.05 and 0.70 times a positive constraint only where 30% of it is the largest term. For the small rising setup it went 41.7 ps short, which is 5% of the 833 ps CLK ramp, and 2 ps long. A late but whole pulse also counts as disturbed. In the variants stated three and ten times too long, the cell was still disturbed at the tight offset (66.2 ps and 251.6 ps), where GCLK rises whole but late, and both passed. Only the variant at thirty times (1078 ps) failed, with "works at 754.7 ps with no glitch and under 1% push-out". The check therefore counts a push-out of 1% or more of the delay as a disturbance, and it does not require the 1.43 ratio of full-pulse to half-swing setup that the architecture document derives from a half-swing criterion in its section "Benches".

The characteriser's setup and hold criterion is therefore the full-pulse one of this study, the same as the gate sweep's. At that offset the push-out already equals the output path's skew margin, so 30% short of it the push-out is larger still, and both the sweep and the arcs check hold. Note that the arcs check does not find a setup stated up to ten times too long on this cell, so a pessimistic constraint is for the characteriser to test.

These runs were made with the script of commit 861c374 on 2026-12-20, and they gave the same offsets and verdicts as a first run of an earlier version of the script.

Results
-------

The figures below are from ``python3 -m study.feedback_length nominal``, ``mismatch``, ``kit`` and ``report`` on 3 processes, with the code of commit 3b79c52, and written up by its report step at that commit (study/feedback_length/report.md holds every figure). These runs gave every figure of the earlier report, written at commit c29b493, again. The setups are those of a rising GATE at the least load and CLK slew.

.. list-table:: Our clock gate at X = 1
   :header-rows: 1

   * - L (um)
     - tau at tt (ps)
     - tau at ss (ps)
     - full-pulse setup at ss (ps)
     - setup sigma over 40 seeds at ss (ps)
     - mismatch window at ss (ps)
   * - 0.15 (reference)
     - 57.6
     - 131.8
     - 195.9
     - 12.4
     - 161.6
   * - 0.18
     - 69.3
     - 167.9
     - 198.7
     - 12.5
     - 166.2
   * - 0.25
     - 82.1
     - 185.1
     - 205.3
     - 12.7
     - 176.1
   * - 0.35
     - 115.3
     - 256.9
     - 212.8
     - 12.9
     - 185.2
   * - 0.50
     - 173.8
     - 414.6
     - 224.1
     - 13.3
     - 196.0

.. list-table:: The kit's column, at the least load and CLK slew
   :header-rows: 1

   * - netlist
     - X
     - feedback L (um)
     - tau at tt (ps)
     - tau at ss (ps)
     - full-pulse setup at ss (ps)
     - allowance
   * - ours
     - 1
     - 0.15
     - 57.6
     - 131.8
     - 195.9
     - none
   * - ours
     - 1
     - 0.18
     - 69.3
     - 167.9
     - 198.7
     - none
   * - ours
     - 4
     - 0.18
     - 94.6
     - 238.7
     - 274.4
     - none
   * - kit dlclkp_1
     - 1
     - 0.15
     - 62.1
     - 164.6
     - 231.6
     - 1%
   * - kit dlclkp_4
     - 4
     - 0.15
     - 61.3
     - 164.5
     - 229.4
     - 1%

Every device of the kit's two extracted cells is 0.15 um long. Every search of the kit found a single boundary of each criterion, and every fit used all five points. At tt the full-pulse setup is 103.8 ps for the kit's dlclkp_1 and 94.1 ps for its dlclkp_4, with the same allowance, against 126.2 ps for ours at X = 1 and 164.4 ps at X = 4, both at 0.18 um.

Findings
--------

The time constant grows 2.5 times from 0.18 to 0.50 um at ss, while the sigma of the full-pulse setup over 40 seeds only moves from 12.5 to 13.3 ps, because the spread comes from the devices outside the feedback loop. Of the template's lengths, the window at ss is therefore narrowest at 0.18 um, and tech/template.tcl sets keeper_length to 0.18 um.

The kit's enable latch regenerates about as fast as ours at 0.18 um, although its feedback devices are 0.15 um long. Its time constant lies between ours at 0.15 and 0.18 um at both corners (164.6 ps at ss). The kit's dlclkp_4 has nearly the same time constant as its dlclkp_1. Its latch devices differ only in two NMOS of 0.36 um where dlclkp_1 has 0.39 and 0.42 um, although its NAND2 loads the latch node with wider devices (PMOS 1.0 um and NMOS 0.65 um, against 0.64 and 0.42 um). At X = 1 the kit's full-pulse setup at ss is 33 ps longer than ours at 0.18 um, although only the kit is judged with the allowance. The kit's setup does not grow from X = 1 to X = 4 (231.6 and 229.4 ps at ss), while ours grows from 198.7 to 274.4 ps and ends 45 ps longer than the kit's, because our X-finger forward inverter loads the storage node.

Other findings:

- The full-pulse setup of the rising GATE is up to 2.3 times its half-swing setup at the least load, and at most 1.16 times at the greatest load, where the output path's skew margin is large. The ratio does not matter to signoff's arcs check (see How signoff judges a constraint).
- A clock gate that is drawn later must drive the NAND2's enable through a stage that keeps the latch's own load fixed, because our setup grows from X = 1 to X = 4 where the kit's does not. rlg12t__dlclkp_X does this with its enable inverter (Clock gate document, section Circuit).
- Hold is negative at every point (GATE may fall about 80 ps before the CLK rise at tt), because the latch closes before the GATE edge crosses the input inverter and the transmission gate.
- The shortest GATE pulse that the kit's least slew allows (16.7 ps) writes the latch at every length and corner, so the write margin against the kit dlxtp_1's least pulse at ss (398.3 ps) is at least 23.9.
- Every search of our circuits found a single boundary of each criterion.
