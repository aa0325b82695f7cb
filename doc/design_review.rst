Review table
============

This table lists every finding of the design review and of its later reviews of the plan (R2 to R5), of the first routed block (BR), of the feedback length study (FL), of the device-row placer and the drawing of the clock gate (PL), of the latch characterisation (LC), of the clock gate's schematic study (CG), of the enable latch spread study (ES), of a trial of the README's commands on a fresh clone (MK) and of the clock gates after extraction (AE), with its failing case, its severity, its fix and what covers it now. Where no test or run covers a finding yet, you will find the pending key of the part or bench that brings it, and that part stands in signoff/pending until it is built.

.. list-table::
   :header-rows: 1
   :widths: 6 14 30 8 24 18

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - Narrow devices change class
     - A keeper NMOS narrower than 0.42 um is extracted as sky130_fd_pr__special_nfet_01v8, which has no model at L = 0.50 um and is a different device class for netgen. LVS, the logic and arcs checks and every latch bench fail on it.
     - blocking
     - Every NMOS and PMOS is at least 0.42 um wide. The generator and the CDL writer refuse a narrower device.
     - The generator.test cases width-041, width-0415, width-042 and width-cdl, which refuse 0.41 and 0.415 um and accept 0.42 um in the generator and in the CDL writer. The lvs check of :code:`signoff run` matches the device classes of inv_4.
   * - DR2
     - Gaps in the batch 1 block
     - Detailed placement leaves gaps of one or two sites. Each is an n-well space below the nwell.2a minimum, and a well cut off from every tap floats, so the routed check fails.
     - major
     - tap_1 is one site wide with the n-well and implants across its full width, and it fills every gap through :code:`filler_placement` until fill_1 exists.
     - Covered. block/pnr.tcl runs :code:`filler_placement` with tap_1 after detailed placement, and the routed check of :code:`signoff run` passes the block's KLayout and Magic DRC and its LVS, which compares each transistor's body. The block flow stops on an unplaced instance or a placement that check_placement refuses.
   * - DR3
     - abc removes the inverter pairs
     - abc folds each inv_4 pair on the data bus into a wire. The block then holds no inv_4 and cannot use every row cell.
     - major
     - The RTL instantiates the inverter pairs, and buf_2, inv_1 and conb_1 later in the same way.
     - Covered. block/gated_register.v instantiates 32 named inv_4 pairs, tests/block/test_synth.py checks that block/synth.tcl maps the block to 64 inv_4 and refuses a double inversion left to abc, and the routed check of :code:`signoff run` finds every row cell in the block.
   * - DR4
     - Delayed NAND2 clock cuts the last pulse
     - In the earlier clock gate the latch took CLK and the NAND2 took a delayed CLK. When GATE fell during the high phase, the latch reopened before the delayed clock fell, and GCLK ended early at about half of the 64 phases.
     - major
     - Superseded by R2-5. The clock gate of the architecture document, section "Circuits", has no delayed clock.
     - The gate pulse is judged by the gate_sweep bench, in ``release:bench:gate_sweep`` and ``relatchgen:spec:gate_pulse``.
   * - DR5
     - Nominal Liberty setup cannot cover mismatch
     - The mismatch rows require all 20 samples to meet the Liberty setup and hold. About half the samples exceed a nominal value.
     - blocking
     - The characteriser adds a guard band from :code:`make mismatch`, measured with the bench's own criterion. The band must stay inside the 30% window of the arcs check, or the latch is redesigned for less spread.
     - Open in ``release:make:mismatch``, ``relatchgen:spec:latch_setup_mismatch`` and ``relatchgen:spec:latch_hold_mismatch``.
   * - DR6
     - Rebuilt compares a view with itself
     - The build wrote each view straight into its committed folder. A [[rebuilt]] pair then compared a file with itself, and a stale committed view could never fail.
     - blocking
     - Every view is built under build/. :code:`make views` copies them into the committed folders, and CI never runs it.
     - Covered. The build writes every view under build/ (build/lef, build/cdl, build/lib and build/verilog), and :code:`make views` copies them into lef/, cdl/, lib/ and verilog/. CI never runs it. Four [[rebuilt]] pairs in signoff/relatchgen.toml make the rebuilt check of :code:`signoff run` compare the committed LEF, CDL, Liberty and Verilog with fresh ones.
   * - DR7
     - 64 fixed phases can miss the latch window
     - Fixed phases land near the capture point of the latch only by chance. A runt pulse that never crosses VDD/2 is not counted.
     - blocking
     - Each GATE edge is also bisected to 0.5 ps onto every boundary between a gated and a passed pulse at each corner, outside the stated window of R2-6. A pulse that rises above 10% of VDD but misses 90% counts as width 0, and a unit test runs on a runt waveform.
     - Open. The bisection and the runt unit test come with ``release:bench:gate_sweep``.
   * - DR8
     - Faults with no build
     - signoff planted the patch in a copy without rebuilding anything, and layouts are not committed. The patched cell was therefore never simulated.
     - blocking
     - Each [[fault]] entry has a build that remakes only the cell its patch touches.
     - Open. Each fault comes with its bench, in ``release:fault:enable_and`` and ``release:fault:dlclkp4_half_fingers``.
   * - DR9
     - Characterisation over budget
     - About 360 bisection transients per sequential cell and corner came to about 27 min on two cores, far over the characterisation budget.
     - major
     - One ngspice process per cell and corner loads the models once. Each search starts from the bracket of its neighbouring grid point, stops after a fixed count of steps and simulates only the race window from a stored state.
     - Covered for the latch. Each latch and corner runs in one process with one ngspice instance, which loads the combined model library once. Every setup, hold and pulse-width search takes its bracket from its neighbouring grid point and bisects it in a fixed 10 steps, and each run starts from the operating point with GATE open and simulates only the closing edge, the data edge and the settling time. A corner of dlxtp_1 takes about 650 transients, and the README gives the time of :code:`make lib` on all cores and on two. tests/char/test_latch.py checks the bracket, its widening and its step count on a pass function with a known boundary.
   * - DR10
     - signoff run over budget
     - Running the gate sweep as 128 separate simulations per corner, with faults that rebuild every cell, came to about 33 min on two cores.
     - major
     - The gate sweep is one transient of 128 periods per cell and corner, and each fault rebuilds one cell.
     - Open until the sweep runs as one transient and faults rebuild one cell, in ``release:bench:gate_sweep`` and ``release:bench:ring_stepup``.
   * - DR11
     - Budget never measured on two cores
     - Times taken on the developers' 8 cores hide an overrun on the 2 cores of CI, and splitting a step saves nothing inside one CI run.
     - major
     - From the block onwards, the CI script is timed on two cores under :code:`taskset -c 0,1` and every step is recorded.
     - Covered. :code:`make test` prints the time of each step, and the README records every step of a :code:`.ci/run` on a fresh clone under :code:`taskset -c 0,1`, with the commit it ran.
   * - DR12
     - Steps larger than an issue
     - The first step of the old order held the whole platform, the routed check waited for a block built much later, and the 1x rings needed inv_1 from batch 2.
     - minor
     - The order of work is made of steps the size of one issue, and each step lists its open items as pending.
     - Covered by the rule that every open item stands in signoff/pending with the part that brings it.
   * - DR13
     - Memory
     - :code:`make -j` without a count, and ngspice keeping every transient, could pass the 24 GiB of the machine once the later cells are added.
     - major
     - At most one process per core, and every result is freed once it is measured.
     - Covered. The Makefile runs at most :code:`nproc` Magic processes. The characteriser runs no more ngspice processes than the cores it may use (os.sched_getaffinity), each with ``set num_threads=1``, and frees every result with ``destroy all``, the latch's shared-library runs included. tests/char/test_deck.py checks that the deck sets num_threads=1 and destroys every result.
   * - DR14
     - Liberty comparison at corners without Liberty
     - The delay sweep rows ran at sf and fs, where there is no Liberty to compare with, so they could never pass.
     - blocking
     - The rows run at tt, ss and ff, and the limits file gives the reason.
     - Covered by the locked limits, whose delay sweep rows run at tt, ss and ff only. The bench is open in ``release:bench:delay_sweep``.
   * - R2-1
     - Shared diffusion across a width change
     - Where the storage node joins the 0.65 um TG NMOS and the 0.42 um feedback NMOS, the wide contact diffusion comes within 0.02 um of the keeper poly, while poly.4 asks for 0.075 um. The P side and rail diffusion shared by a keeper stack and an inverter fail in the same way.
     - major
     - The placer puts a narrow contact column at every width change, and the wide diffusion ends at its centre, 0.145 um from the feedback poly. An uncontacted series node across a width change gets the same contact. A diffusion break keeps 0.27 um between diffusions.
     - Covered. The test structure ts_steps, a NOR3 whose middle input is a feedback finger, goes from wide to narrow and from narrow to wide in both rows and passes drc and lvs of :code:`signoff run signoff/structures.toml` in :code:`make structures`. The tests/placer.test cases placer-change-n-narrowing, -n-widening, -p-narrowing, -p-widening and -open check the narrow contact tile and at least 0.075 um from the wide diffusion to the narrow poly at every spread the placer tries.
   * - R2-2
     - Two li1 tracks between the rows
     - Only the li1 tracks at 1.53 and 1.87 um fit between the N and P contact li1. The Y band of inv_4 takes 1.53, which leaves the via of A with no li1 to spare, and the straps on both sides of a TG's poly contacts leave li1 no path across.
     - major
     - Sequential cells close their crossing nets on met1, as the kit's latches do, and the router keeps the input-pin tracks free. The Y band may move, or Y may be labelled on a drain strap.
     - Covered. dlxtp_1 closes its clock phase GP, the storage node s and the nodes db and px on met1 with both input pins clear, and passes drc and lvs of :code:`signoff run`. The router places every input pin before it routes any net and keeps li1 of other nets 0.17 um from it, and it closes a net on met1 where li1 cannot. The test structures ts_tgate and ts_clkinv close their opposite clock phase on met1 and pass drc and lvs in :code:`make structures`, and the tests/router.test cases router-tgate and router-clkinv check the met1 route and the clear input pins. inv_4 now joins its drains with a band at y = 1.19 to 1.36 um and carries Y on a widened drain strap at a site column, so pin A covers the track at y = 1.87 um with 0.255 um of li1 below the via and 0.205 um above it. The generator refuses a pin without 0.04 um of li1 around a via on a track crossing in either row orientation (generator.test cases pin-spare-edge, pin-spare-short, pin-narrow, pin-off-column, pin-flipped and pin-garbled). 
   * - R2-3
     - CI budget without SR2 and SR3
     - The budget stood at 53 min before the second review's cases. Running gate_sweep at up to four load and slew conditions with its fault, or adding ss and ff mismatch runs of the tt size, takes CI past 60 min.
     - major
     - The ss and ff guard bands come from runs outside CI with committed reports. gate_sweep is timed per condition, and the budget is recomputed when the sweep is added.
     - Open in ``release:case:gate_sweep_load_slew`` and ``release:case:guard_band_per_corner``. The README section "CI on two cores" records each step's time and budget on two cores, from the run it names.
   * - R2-4
     - One step held two issues
     - A single step held the placer, inv_4 redrawn with its views remade, and dlxtp_1 through the drawn checks and into the block, next to a full CI run.
     - minor
     - The placer with inv_4 and the first latch are separate steps.
     - Covered by the order of the open issues, with the placer and inv_4 redrawn ahead of dlxtp_1.
   * - R2-5
     - The delay line protects nothing
     - With two inverters from CLK to CLKD and the latch held shut until CLKD falls, the latch closes through the NOR2 just as CLKD reaches the NAND2, so a slow latch gains no time. The line also makes CLK to GCLK 1.8 times slower and costs twice the energy with GATE high and 5 to 10 times with GATE low.
     - minor
     - The clock-gate topology of the architecture document, section "Circuits". The latch is transparent while CLK is low, GCLK is the inverse of NAND2(CLK, Q), and the output path is skewed so that the pulse is never shorter than the CLK high phase.
     - The CDL writer writes this topology for the clkgate family at any X (magic/cdl.tcl, with the sizes of magic/clkgate.tcl), and the generator.test cases cdl-dlclkp1 and cdl-clkgate-* check its devices. The clock gate study (doc/clock_gate.rst) runs it at five corners. The drawn cells are open in ``release:cell:rlg12t__dlclkp_1`` and ``release:cell:rlg12t__dlclkp_4``.
   * - R2-6
     - A sweep bisected into the capture point fails every latch
     - Bisection onto the pass/gate boundary always finds a runt, in every topology and at every corner, the kit's cell included, because a latch sampled at its decision point can take any time to resolve. The pulse row could never be met.
     - blocking
     - GATE edges inside the stated setup and hold window are a timing violation and are not judged. The bench places edges at the limits of the window, fails a runt span wider than the window and reports the span as runt_window_ps.
     - Open until the stated window exclusion is built into ``release:bench:gate_sweep``.
   * - R2-7
     - 0.50 um feedback makes a slow latch
     - With 0.50 um feedback the latch's time constant is about 120 ps at tt, against 47 ps with 0.15 um. GATE must then rise 218 ps before CLK for a clean pulse, where the kit's dlclkp_1 needs 113 ps.
     - major
     - A study of feedback lengths from 0.18 to 0.50 um picks the length before any long-channel tile is drawn. It measures the time constant, setup, hold, write margin and mismatch at tt and ss.
     - Covered by the feedback length study (study/feedback_length/, its README and report.md), which measures the time constant, setup, hold, write pulse and mismatch of every length from 0.18 to 0.50 um at tt and ss and sets keeper_length in tech/template.tcl.
   * - R3-1
     - The pulse shrinks at the greatest Liberty load
     - With an output path skewed at FO3, GATE held and the greatest Liberty load on GCLK, the pulse is 151 ps shorter than the CLK high phase at tt and 248 ps shorter at sf. The rise delay grows faster with load than the fall delay.
     - major
     - GCLK rises no later than it falls over the whole Liberty load and slew range at all five corners, or max_capacitance caps the load. This is checked on the schematic and on the first extracted dlclkp_1.
     - On the schematic, the clock gate study gives a least GCLK pulse of 1.0015 times the CLK high phase at the least and greatest load and CLK slews of 0.01 and 1.5 ns, at X = 1, 2 and 4, five corners and both wirings (doc/clock_gate.rst). The extracted dlclkp_1 is open in ``release:cell:rlg12t__dlclkp_1``, and the sweep at both loads and slews in ``release:case:gate_sweep_load_slew``.
   * - R3-2
     - The sweep window and the arcs check pull apart
     - The sweep needs a full-pulse setup of 139 ps where GCLK is gated below 49.9 ps (A1 at tt), and 306 ps against 84 ps (A4 at ss). At 70% of such a setup the pulse is still whole, so the arcs check cannot see the cell disturbed. The 20 ps runt window of the schematic study was its search limit and not a measurement.
     - major
     - The characteriser uses the sweep's criterion for setup. The feedback length study ranks lengths by full-pulse setup over boundary setup, which must stay at or below 1.43, and finds how signoff judges a disturbed cell. The window exclusion is stated as a deviation.
     - Partly covered. The feedback length study ran signoff's arcs check on its own clock gate. The check counted a whole but late pulse as disturbed once its push-out reached 1% of the delay, so the full-pulse setup passes it with no 1.43 bound, and the characteriser takes the sweep's full-pulse criterion (Feedback length document, section "How signoff judges a constraint"). The window exclusion comes with ``release:bench:gate_sweep``.
   * - R3-3
     - The step-up ring misses the named fault
     - The fixed latch clock load makes C(CLK) 3.27 unit inputs at X = 1 but 1.88 per X at X = 4. The schematic ring then errs by -2.12% at tt with the correct dlclkp_4 and by +2.35% with half its fingers, so the 3% row passes the fault.
     - blocking
     - Every load on CLK scales with X. The schematic ring must show the correct cells within 2% and the fault above 4% at tt and ss before the clock gates are drawn (one such gate gave -1.5% and +4.9%).
     - On the schematic, the clock gate study gives C(CLK) per X within 0.01% at X = 1, 2 and 4, and benches/ring_stepup.sp errs by -1.96% to -0.27% with the correct cells and by +7.84% to +8.99% with tests/faults/dlclkp4_half_fingers.patch, at tt and ss with both wirings, in the study's run with the code of commit 8c57a63 (doc/clock_gate.rst, and finding CG2). The bench on the extracted cells is open in ``release:bench:ring_stepup``, and the [[fault]] entry in ``release:fault:dlclkp4_half_fingers``.
   * - R3-4
     - A clock-gate ring can stay stuck
     - ring_gate at 1x and ss settles at CLK high, Q low and GCLK low and never oscillates.
     - major
     - ring_gate and ring_stepup set ``.ic`` on the top-level CLK net to 0.
     - benches/ring_stepup.sp sets ``.ic`` on every CLK net, and the clock gate study runs it at tt and ss (doc/clock_gate.rst). ring_gate is open in ``release:bench:ring_gate``, and ring_stepup on the extracted cells in ``release:bench:ring_stepup``.
   * - R4-1
     - The ring margin rides on the NAND2 output wire
     - 1.5 fF of fixed wire on nb moved a schematic step-up ring by -3.5 points at tt, while 2 fF on each latch net moved it by 0.02. The drawn dlxtp_1 carries 1.1 to 2.35 fF on each internal net, so a fixed nb wire of that size would take the correct ring past the 3% row.
     - major
     - Each NAND2 finger sits beside its output-inverter finger, so that the nb wire grows with X, and the drawn gates keep nb wire per X within 0.3 fF of each other. The circuit study runs every rule with 0.5 fF a net and again with the drawn latch's wiring, and the ring runs on the extracted dlclkp_1 and dlclkp_4 until ring_stepup runs.
     - The clock gate study runs every rule twice, the second time with the extracted wiring of dlxtp_1 on the latch nets and 2.35 fF per NAND2 finger on nb and the enable. The step-up ring errs by -0.27% and -0.31% at tt and ss with that wiring in the study's run with the code of commit 8c57a63 (doc/clock_gate.rst). The extracted dlclkp_1 and dlclkp_4 carry 1.481 and 1.488 fF of nb wire a drive, 0.007 fF apart (``python3 -m study.clock_gate wire``, whose reader tests/study/test_clock_gate.py covers just inside and past 0.3 fF in either order and a netlist without nb). The mixed ring on the extracted cells is open in ``release:bench:ring_stepup``.
   * - R4-2
     - Spread sizing can undo the ring's fault margin
     - Doubling CKN moved the half-finger ring by -1.8 points at tt and -1.6 at ss, which would leave a +4.9% fault at 3.1 to 4.0%.
     - major
     - The spread study grows CKN only by whole fingers per X, and the circuit rules of the clock gate study (C(CLK) per X, pulse, setup at X = 4, the ring and its half-finger case) are its exit test on the chosen sizes.
     - Open in ``release:study:enable_latch_spread``. The rules and their figures today are in doc/clock_gate.rst.
   * - R4-3
     - A bounded router may not close a patched cell
     - The probe closed the X = 4 gate only with an even spread, and closure was not monotonic in it. The half-finger and enable_and patches change the column lists, so their builds route again, and a build that runs out of trials crashes instead of being caught.
     - blocking
     - The even spread stays as the router's last stage. Each cell's solved spreads are recorded and replayed, and each fault patch carries the spreads of its own rows, which a test builds.
     - Partly built. Each build records its solved order and spreads in build/records/, :code:`make views` commits them to magic/records/, and a build whose rows match replays them in one trial (tcltest cases router-replay and router-replay-stale). The even spread is the router's last stage. dlclkp_4 is drawn and replays magic/records/rlg12t__dlclkp_4.tcl. The fault patch carries no spreads yet, because its bench is not written; open in ``release:fault:dlclkp4_half_fingers``.
   * - R4-4
     - A trial count does not bound CI time
     - The probe took 19 to 21 minutes of one core for each X = 4 gate, in ``make cells`` and again for each fault. Even at a quarter of that time, CI would end near 68 minutes against 60.
     - major
     - The replayed spreads make each build one route, and the CI budget gains a line for Magic per cell, timed on two cores.
     - dlxtp_1, dlclkp_1 and dlclkp_4 replay their records in one trial each, so :code:`make cells` routes each once. The README's two-core CI table gives the Magic time of each cell.
   * - R4-5
     - Changing the router rebuilds the cells that exist
     - inv_4 and dlxtp_1 are routed by the same code. Per-gap spreading and npc clearance can change dlxtp_1's spreads or width, and then rebuilt fails on its LEF and Liberty.
     - major
     - The change that alters the router remakes and commits the views, Liberty and Verilog of every cell whose drawing changes, and runs the block again.
     - The router changes that drew dlclkp_1 (empty positions, lined-up end contacts, cut pads near their own row, the npc clearance and the records) left inv_4 and dlxtp_1 unchanged: their built LEF equals the committed one, and the rebuilt check of :code:`signoff run` passes. The changes that drew dlclkp_4 (PL12 to PL18) plan inv_4 and dlxtp_1 to the same shapes as before, compared shape by shape; they change dlclkp_1's routing through PL12, while its LEF and CDL equal the committed ones. dlclkp_1 has no Liberty yet, so nothing else was remade.
   * - R5-1
     - The time-constant rule fails on the plan's sizes
     - With two enable inverter fingers at X = 4, the enable latch's regeneration time constant was 62.4 ps at tt and 162.9 ps at ss, against 53.3 and 134.3 ps at X = 1 (+17% and +21%), because the second finger loads the storage node inside the latch loop.
     - major
     - The enable inverter has one unit finger at every X, and the NAND2 one enable PMOS of the least width (magic/clkgate.tcl). The rule is the time constant at X = 4 within 5% of X = 1 at tt and ss.
     - The clock gate study's fits at X = 1, 2 and 4, at tt and ss with both wirings, in its run with the code of commit 8c57a63: within 3.7% of X = 1 (53.3, 51.5 and 53.1 ps at tt with 0.5 fF a net). tests/study/test_clock_gate.py judges the rule just inside and just past 5% in either order and refuses a missing or garbled fit, and tests/study/test_clock_gate_crosscheck.py compares the fit at X = 1 and tt with tests/cases/dlclkp_1_tt_tau.sp (52.5 against 53.3 ps, within 5%). The tcltest case cdl-clkgate-enable checks one enable inverter finger and one enable PMOS at X = 1, 2 and 4.
   * - R5-2
     - The kit-relative rule cannot be judged as written
     - The kit's cells have no full-pulse boundary for the rising setup and the falling hold at the greatest load, even with a 1% allowance. Holds are negative, so 0.8 times the kit's hold fails a better hold (-46.2 against -127.5 ps) or passes any positive one, and a setup judged with the allowance can pass where the Liberty states one 30 ps longer.
     - major
     - The 0.8 factor applies to setup, ours and the kit's at the same allowance, the least that gives the kit's cell a boundary at that corner. Each hold is at most the greater of zero and the kit's. Where the kit has no boundary, the least load is compared and the kit's failure is written down. The study gives ours with no allowance beside, the figure that the Liberty will state.
     - The clock gate study's run with the code of commit 8c57a63 at X = 1, 2 and 4 (doc/clock_gate.rst, section Results): the kit's allowance is 0% at tt and 1% at ss, and at the greatest load the kit has no boundary for twelve comparisons per wiring, which report.md lists. Met with 0.5 fF a net (0.68 of the kit's at worst). Not met with the drawn latch's wiring (1.30 of the kit's for a rising GATE at X = 4 and tt), open in ``release:case:setup_against_kit``. tests/study/test_clock_gate.py covers the factor just inside and past 0.8, a hold just above zero against a negative kit hold, a kit without a boundary compared at the least load and listed in the report, the least allowance in either order, and a kit setup that is not positive, which fails.
   * - R5-3
     - The width budget counted gates per row, not positions
     - The placer lines gate columns up across both rows, so the NAND2 keeps 2X positions for its N row and the output 2X for its P row: 5X + 8 positions, 28 at X = 4, close to the 29 on which a probe found a floor of 33 to 35 sites. A budget of 31 sites at X = 4 is under that floor, and one of 21 sites at X = 1 is under the probe's best drawing (22).
     - major
     - The budget is 22 and 33 sites, each at most two over the cell's own column floor. Pairing the NAND2's enable NMOS with the output's extra PMOS on cut columns, which would save X positions, is tried first on a test structure through drc and lvs.
     - dlclkp_1 is drawn in 21 sites, on the column floor of its rows, and dlclkp_4 in 32 sites, one over the floor of its paired rows (31 sites); both pass the drawn checks (Clock gate document, section Layout). ts_cutpair holds the cut-column pairing and passes drc and lvs. In the order clock_beside_nand the pairing needs a diffusion break in both rows (25 positions, a floor of 38 sites); the paired orders mirror each pair of NAND2 fingers so that the pairs share their nb columns with no break, and dlclkp_4 uses them. The trimmed CDL has the one enable PMOS and one enable inverter finger on which the counts of 5X + 8 and 4X + 9 positions rest (tcltest cases cdl-clkgate-fingers, cdl-clkgate-enable and rows-clkgate-positions).
   * - R5-4
     - The greatest load does not bound the latch
     - With the push-out bound at 10% of the delay at the simulated load, dlxtp_1's setup of a rising D at tt is 13.3, 34.3 and 13.0 ps at 0.5, 9.52 and 181 fF, largest in the middle, and both holds are largest at the least load; at 181 fF the allowed push-out is 115 ps. The Liberty, searched at 0.5 fF, states constraints that a more heavily loaded latch meets only with more push-out.
     - major
     - The push-out bound is a fixed time, 10% of the least-load delay of the same edge. The latch family's study searches each constraint at all seven loads at the least slews, the Liberty states the greatest, and the grid is searched at the load that gave it.
     - Open in ``release:case:latch_constraint_load``, which the latch load study and the fixed bound in char/latch.py bring. The clock gate's part of the fix is covered: its study finds every setup and hold at X = 4 and ss at the three middle loads of the kit's dlclkp_4 table no greater than at the least load (doc/clock_gate.rst, section Results), so its grid is searched at the least load.
   * - SR1
     - Clock gate pulse width
     - A short CLK high phase lets the enable latch reopen before its internal clock rises, so a GATE edge after hold can cut or drop the GCLK pulse. A short low phase leaves the latch open too briefly to take a GATE edge that met setup.
     - blocking
     - Every dlclkp carries min_pulse_width_high and min_pulse_width_low on CLK at each Liberty corner, measured with GATE changing at its legal limits.
     - Open in ``release:case:dlclkp_clk_pulse_width``. The rule is written in the clock-gate entries of the catalogue (cells.yaml).
   * - SR2
     - gate_sweep load and slew
     - The rise and fall delays of the output inverter grow at different rates with load, so the GCLK pulse width depends on load. A sweep at a light load can pass while a load inside the Liberty table makes the pulse shorter than the CLK high phase.
     - blocking
     - gate_sweep runs each drive at the least and greatest Liberty load and CLK slew and reports the worst ratio. The P to N finger ratio of the output inverter may be skewed where needed.
     - Open in ``release:case:gate_sweep_load_slew``.
   * - SR3
     - Guard band at the slow corner
     - A mismatch guard band sized at tt covers fewer sigma at ss, where lower gate overdrive lets the same threshold mismatch move setup and hold further.
     - blocking
     - The mismatch rows stay at tt, and each Liberty corner gets its own band, from mismatch runs at that corner or from the simulated sensitivity of setup and hold to threshold shifts. Each Liberty header states its band.
     - Open in ``release:case:guard_band_per_corner``.
   * - BR1
     - Tap implants meet diagonally across rows
     - The first routed block failed KLayout's nsdm.1, nsdm.2, psdm.1, psdm.2, hvtp.1 and hvtp.2 at four points. tap_1 drew nsdm and psdm of its taps up to its rails and no hvtp, so where a tap and an inv_4 swap places from one row to the next, two implants of one type touched only at a corner.
     - blocking
     - tap_1 keeps nsdm along its VGND rail and psdm along its VPWR rail, as every logic cell does, and hvtp over its upper half. Its taps moved 0.12 um away from the rails to make room.
     - The routed check of :code:`signoff run`, whose KLayout DRC of the block passes.
   * - BR2
     - Implants end at the cell edge
     - With the tap fixed, KLayout found nsdm.2 and psdm.2 along the bottom and top rows of the block, where a tap's implant and a logic cell's implant step at the cell edge and leave a width under 0.38 um.
     - blocking
     - Every cell carries nsdm 0.19 um below its VGND edge and psdm 0.19 um above its VPWR edge, as the kit's cells do, so the implants merge across each row boundary and keep 0.38 um at the die edge.
     - The routed check of :code:`signoff run`, and its drc and abutment checks of the single cells.
   * - FL1
     - The kit's hvt PMOS model refuses 0.42 x 0.50 um at ss
     - A sky130_fd_pr__pfet_01v8_hvt of 0.42 um width and 0.50 um length stops ngspice at ss with a BSIM4 parameter error (Dsub and Pclm out of range). A keeper PMOS of the template's least width at the old feedback length could not be simulated at the slow corner.
     - major
     - The study's feedback PMOS is 0.55 um wide, which every corner accepts at every studied length. A probe of widths 0.42 to 0.84 um and lengths 0.15 to 0.50 um at tt, ss, ff, sf and fs found no other refused size, so at the chosen 0.18 um the keeper tiles may use 0.42 um.
     - The feedback length study's runs at ss, and the latch characterisation, which runs the extracted dlxtp_1 with its 0.42 x 0.18 um keeper devices at ss, tt and ff.
   * - FL2
     - The arcs check accepts a setup ten times too long
     - On the study's clock gate, a rising setup stated at 3 and 10 times its full-pulse value still passed signoff's arcs check, because the gate was disturbed 30% short by the push-out of a late pulse. Only 30 times failed.
     - minor
     - The characteriser states the full-pulse setup, which the gate sweep bounds from below. A setup that is too long is the project's own to catch, by the cross-check deck of each constraint.
     - tests/study/test_crosscheck.py checks the study's setup at tt 2% on either side, and tests/built/test_dlxtp1_setup.py runs tests/cases/dlxtp_1_tt_setup.sp 4% on either side of the latch's setup of a falling D at tt (GATE slew 0.01 ns, D slew 0.5 ns). The clock gate's constraint deck comes with ``release:cell:rlg12t__dlclkp_1``.
   * - FL3
     - The X-finger enable stage loads the latch
     - In the study's clock gate the forward inverter that drives the NAND2's enable has X fingers, so at X = 4 it loads the storage node four times as much. The full-pulse setup at ss grows from about 200 ps at X = 1 to about 275 ps at X = 4, and the time constant grows with it.
     - major
     - The clock gate drawn in its own issue keeps the latch's forward inverter fixed and drives the NAND2's enable through a stage sized so that the enable settles as fast at X = 4 as at X = 1, as the architecture document's section "Circuits" asks.
     - Met on the schematic by the time-constant rule that replaced the equal settle (finding R5-1): with one enable inverter finger at every X, the clock gate study's fit of the enable latch's time constant is within 3.7% of X = 1 at X = 2 and 4, at tt and ss with both wirings, in its run with the code of commit 8c57a63 (doc/clock_gate.rst, section Results). The setup at X = 4 stays longer than at X = 1, and the setup against the kit's is judged instead (finding R5-2). The drawn gates are judged again with the clock gates after extraction, open in ``release:cell:rlg12t__dlclkp_4``.
   * - PL1
     - The router cannot close the latch
     - tests/cases/latch_rows.tcl describes dlxtp_1 as two rows: the GATE inverter pair, the D inverter into the transmission gate, the forward and output inverters on the storage node and the clocked feedback of keeper fingers. The router closes nets one at a time, on one trunk or a tree of trunks. With the router of commit 531dbec and the gate columns spread 0.08 um apart, every one of the 120 orders of its five nets left one of the clock phases or the storage node with no room for a poly contact beside the transmission gate or the feedback stack, and the router's own restarts failed at spreads of 0, 0.08 and 0.16 um. The router of ff4ef48 still fails it, on net db, at the spreads that the listed miss allows.
     - blocking
     - The latch family pairs devices on one uncut gate column: the transmission gate's NMOS with the feedback PMOS on GP, and the feedback NMOS with the transmission gate's PMOS on GN. No gate poly is then cut, and every gate can take its poly contact anywhere between the rows. The router itself still cannot close the cut arrangement.
     - Covered for the latch. magic/latch.tcl draws dlxtp_1 in that arrangement, and it passes drc, abutment, lvs and routed of :code:`signoff run`. tests/misses.tcl runs the cut arrangement as the listed miss latch-rows.
   * - PL2
     - A notch within one net broke met1 spacing
     - The first route of ts_tgate joined a jumper's met1 pad and a trunk of the same net through a riser and left 0.04 um between them, which both Magic and KLayout flagged as m1.2.
     - major
     - The router fills every gap under the layer's spacing between two shapes of one net, and never one towards another net.
     - Covered. The tests/router.test cases router-bridge and router-bridge-other, and the drc of ts_tgate in :code:`make structures`.
   * - PL3
     - Nets named apart only by case
     - ts_clkinv first named its series nodes x and y beside the output Y. CDL names are not case sensitive, so the schematic joined y to Y, and LVS failed with one net fewer than the layout.
     - minor
     - The structures name their series nodes nx and py, and the placer refuses two nets of a cell whose names differ only in case.
     - Covered. The tests/placer.test case placer-net-case and the lvs of ts_clkinv in :code:`make structures`.
   * - PL4
     - Wide diffusion short past its gate at a width change
     - The first dlxtp_1 ended the pass NMOS's 0.65 um diffusion at the narrow contact's centre, 0.245 um past its gate, and Magic flagged poly.7 (0.25 um). The structures had passed only because their spread happened to be wider.
     - major
     - The placer keeps the contact of a width change at least 0.25 um plus half the gate length from the wider gate, besides the half pitch on the narrow side.
     - Covered. The tests/placer.test cases placer-overhang-n and placer-overhang-p check every spread in both orders, and fail when the 0.25 um is taken out. The drc of dlxtp_1 and of ts_steps passes.
   * - PL5
     - Two jumpers of one net merged into one long cut
     - The router let a net's jumpers touch each other like any of its own shapes. In dlxtp_1 two mcons 0.17 um apart merged, and KLayout flagged ct.1_b (maximum mcon length 0.17 um).
     - major
     - Cuts of one net keep the cut spacing unless they are the same cut.
     - Covered. The tests/router.test case router-cut-own and the drc of dlxtp_1.
   * - PL6
     - Inner met1 blocked the block router's access to a pin
     - The met1 of net GN in dlxtp_1 came within 0.03 um of a via on the GATE pin, and OpenROAD's detailed router stopped with DRT-0073, no access point for GATE.
     - blocking
     - The router keeps met1 of other nets clear of a via's met1 at the pin's site column on the track at y = 1.87 um. The keepout is not drawn.
     - Covered by the routed check of :code:`signoff run`, with eight dlxtp_1 in the block.
   * - PL7
     - The transient deck cannot tell the latch from a dynamic one
     - With both clocked feedback devices removed from a scratch copy of the extracted netlist, the transient deck of dlxtp_1 still passes at ss and ff, and the same copy held each state for 1 us at ss and 100 C without droop.
     - minor
     - None in the deck, since a transient of practical length cannot see the keeper. A missing device fails lvs instead.
     - The lvs check of :code:`signoff run` on dlxtp_1.
   * - PL8
     - An input pin can cut another net's drain strap
     - In ts_outstage the pin of A took the site column over B's drain column, whose N and P contacts then had no way to meet between the rows, so B could not be routed at any even spread tried from 0 to 0.24 um, and 0.32 um closed it.
     - major
     - An input pin goes over another net's drain column only where no other place beside its pads has room (relatchgen::blocks_strap).
     - tcltest case router-pin-strap, and ts_outstage and ts_cutpair through drc and lvs in :code:`make structures`.
   * - PL9
     - A cut column's two pads cannot both fit
     - The input pin put the pad of a cut N gate at the top of its range, 1.68 um above the cell's bottom edge, where it came within the 0.21 um poly spacing of every place left for the pad of the P gate of the same column, so ts_cutpair's B could not be routed in any of three column orders.
     - major
     - The pad of a cut N gate under an input pin stays as near its own row as still meets the pin, which leaves the P gate's pad room above it.
     - ts_cutpair through drc and lvs in :code:`make structures`, routed in every one of the three orders tried.
   * - PL10
     - An output beside an empty position has no drain column
     - The N contact that ends a row before an empty position sits half a pitch from its gate, while the P contact of the same net between two gates sits in the middle of its range, so the two missed each other by 0.02 um and the output pin fell back to a free site column over another net.
     - major
     - A shared contact lines up with the other row's contact of its net that ends beside an empty position, where its range allows.
     - tcltest cases placer-align-drain and placer-align-ranges, and the GCLK pin of dlclkp_1 on its drain column.
   * - PL11
     - Spreading one gap a trial costs width and time
     - A probe that grew only the least-spread gap under the failing net, one gap a trial, planned dlclkp_1 in 23 sites with 26 trials in 118 s of one core, against 22 sites with 9 trials in about 41 s for today's search, which grows every gap under the failing net at once. The probe's script is not kept.
     - minor
     - None taken: the search keeps growing every gap under the failing net. The issue that draws the clock gates asked for one gap at a time, and this finding is why it is not built.
     - The placer benchmark in the README (magic/benchmark.tcl).
   * - PL12
     - A cut gate had a contact of its own beside its net's shared gate
     - In the paired rows of dlclkp_4 the CLK PMOS cut over an enable NMOS stands beside an uncut CLK column. Each took its own gate contact, and the two came 31 units (0.155 um) apart, under the 0.17 um licon spacing, so the CLK pin's group and the cut gate never both had a contact.
     - major
     - A cut gate joins the group of its net beside it, and the group takes the kind of its cut row; a group never holds cut gates of both rows (magic/layout.tcl, gate_groups). dlclkp_1's extra output PMOS now shares the contact of its output stage, which changed its routing but not its LEF.
     - tcltest cases router-group-merge and router-group-rows; the drc and lvs checks of :code:`signoff run` on dlclkp_1 and dlclkp_4.
   * - PL13
     - A cut group's contact in the middle of the channel blocks the other row
     - An nb contact of cut output PMOS sat at 1.78 um, mid-channel, and the CKN group's poly strap to its cut CLK NMOS, at the lowest place of its range, came within 0.095 um of it against the 0.21 um poly spacing, so CLK had no contact at all.
     - major
     - The contact of a group with cut gates sits at its own row's edge of the channel, joined to a trunk by li1 or a met1 riser; a shared group keeps its contact at the trunk's level.
     - tcltest case router-pad-edge.
   * - PL14
     - An input pin on a small group can shut out a neighbour
     - In the paired rows of dlclkp_4 the CLK pin took the contact of a one-gate CLK group beside the enable PMOS, whose own contact then had no room, so en failed even when routed first.
     - major
     - An input pin goes over a contact of the largest group of its net, then the nearest to a site column. Every input of inv_4, dlxtp_1 and dlclkp_1 has one group, so their pins did not move.
     - tcltest case router-input-largest.
   * - PL15
     - The trunk router cannot close the paired rows of dlclkp_4
     - In probes of earlier paired rows, every restart of the trunk router failed on CLK, nb or en at no spread and at even spreads of up to 0.20 um over the NAND2 columns, also over 61 restarts, every third in a seeded random net order. In the drawn rows the trunk round of the one trial fails all of its restarts before the maze round closes it.
     - blocking
     - A maze round after the trunk round (magic/maze.tcl): a net that no trunk closes joins its terminals to its tree on the cheapest grid path of li1 and met1, a net that reaches no gate tries met1 first, and a net that still fails may take up one net routed before it. The search is bounded by a count of expanded nodes. A cell that routes in the trunk round draws as before; inv_4 and dlxtp_1 plan to the same shapes as before the change.
     - tcltest cases router-maze and router-maze-count; the drc, abutment, lvs and pex checks of :code:`signoff run` on dlclkp_4.
   * - PL16
     - Notch fills of a bend drawn step by step
     - A maze path drawn one grid step at a time left diagonal gaps under the met1 spacing between steps that are not neighbours around a bend, and the notch filler filled one with metal 0.085 um from another net's met1, so the path was refused.
     - major
     - Each straight run of a path is one wire, so a bend is two overlapping wires. A path whose shapes or fills still clash is searched again without the nodes beside the failing fill, up to four times.
     - tcltest case router-maze, whose path must fit its store with its fills.
   * - PL17
     - A maze path met its net's trunk at a neck
     - The first dlclkp_4 had a li1 path end on the top edge of a trunk of its net, overlapping it by 0.09 um, so their union had a neck under 0.17 um: Magic and KLayout reported li.1 and Magic li.c1 in :code:`signoff run`, and in every abutment.
     - blocking
     - A path ends on its net's wire only where a whole line width of its layer lies on the wire.
     - tcltest case router-maze-neck; the drc and abutment checks of :code:`signoff run` on dlclkp_4.
   * - PL18
     - The paired rows have no drain column for GCLK
     - In the paired rows the output NMOS pair's GCLK column faces a VPWR column, and the output PMOS's GCLK columns face the enable and output NMOS gates, so no site column holds both contacts of GCLK and the output had no pin. An order that lines one up needs three cut columns a pair, and the strap between the output NMOS pair left their gate group no room for a contact.
     - major
     - An output with no drain column takes its pin on a P contact at a site column, and the router joins its N contacts to it. The block router's via on such a pin sits on the track nearest the upper channel track that the pin covers.
     - tcltest cases router-output-p-contact and router-pin-access; the lef and abutment checks of :code:`signoff run` on dlclkp_4. The block does not hold dlclkp_4 yet (``relatchgen:routed:uses/rlg12t__dlclkp_4``).
   * - PL19
     - dlclkp_4 took over 2 minutes to plan
     - Its one trial without a record took 161.5 s of one core in the placer benchmark at commit 5f63e52, because the trunk round fails every restart before the maze round routes it, and the clash check, called 1.7 million times in that trial, copied the bins near each candidate into one list before it read them.
     - minor
     - The clash check reads each bin in place and rejects a shape by its distance before it compares nets, with the same answer for every candidate: inv_4, dlxtp_1, dlclkp_1 and dlclkp_4 plan to the same shapes as before, compared shape by shape. The same benchmark then took 94.2 s.
     - The placer benchmark in the README; the clash cases of tests/router.test (router-li1-space, router-met1-space, router-touch, router-corner, router-cut-own).
   * - LC1
     - A stored state's leakage from a short transient
     - The first leakage runs of dlxtp_1 held a state with GATE low for 30 ns to 1 ms with the trapezoidal method and read the VPWR current at the end. It came out between -12.6 uW and +12.6 uW, against 6.3 pW from an operating point. The inner nodes of the off stacks settle only through leakage, with a time constant near a millisecond, and the method rings on long steps.
     - major
     - States with GATE high come from ``op``. Each stored state is held for 10 ms with the gear method at gmin = 1e-15 S, where it agrees with an operating point within 0.1%.
     - The leakage items of the arcs check of :code:`signoff run`, which simulates two held states of dlxtp_1 at each Liberty corner.
   * - LC2
     - A GATE pulse narrower than its ramp
     - At GATE slews of 0.5 and 1.5 ns, a pulse of the ramp's length (0.833 and 2.5 ns) already writes dlxtp_1, and a narrower one cannot reach the rail with that slope. The search has no boundary to find there.
     - minor
     - min_pulse_width is at least the ramp, as in the kit's dlxtp_1, and the search starts from that floor. The table holds the floor at those slews.
     - tests/char/test_latch.py (a pulse narrower than its ramp is refused, and a search that passes at its floor takes the floor). The arcs check of :code:`signoff run` tries the pulse width at a GATE slew of 0.01 ns only, where the floor does not bind.
   * - LC3
     - The latch's output step followed its input slew
     - The first arc windows took the inverter's time step, which grows with the input ramp. At a GATE slew of 1.5 ns it was 4 ps, while Q still rose in 30 ps, because inner nodes drive it, and the table check refused the edge.
     - minor
     - The latch's time step follows the output load alone, at least 2 ps, which moved no delay or slew by more than 0.1 ps at three points at tt.
     - The arcs check of :code:`signoff run`, whose delay and slew items of dlxtp_1 pass at each Liberty corner.
   * - LC4
     - A latch corner takes four times the planned time
     - DR9 planned about 30 s of one core per sequential cell and corner. A corner of dlxtp_1 takes 114 to 145 s in the runs of :code:`make lib` that the README names: about 10 s to load the models, about 45 s for the 126 runs of the delay and energy tables and about 60 s for the 520 runs of the searches. :code:`make lib` then takes 287 s on two cores, inside the 8 min of characterisation, but the two clock gates at the same cost would take it to about 10 min.
     - major
     - None yet. A larger time step (10 or 20 ps) and a shorter settling time left the setup of a rising D and the hold of a falling D of dlxtp_1 at tt unchanged at every grid point and saved about a fifth of their time, so the time is in the simulations that the searches need. The clock-gate characterisation must measure its own cost and cut the runs, for example by sharing one search between neighbouring table points, before the budget holds for three sequential cells.
     - Open in ``release:cell:rlg12t__dlclkp_1``, whose characterisation is timed on two cores.
   * - LC5
     - Models read without the kit's mode
     - dlxtp_1's ss hold of a falling D: Liberty 63.1 ps, searched 56.5 ps with ngbehavior=hsa.
     - major
     - Both ngspice paths of char/ set ngbehavior=hsa.
     - tests/built/test_dlxtp1_ss_hold.py; tests/char/test_measure.py, test_spice.py.
   * - LC6
     - Latch constraints documented without their load
     - With 9.52 or 181 fF on Q, the 14-site dlxtp_1 needs a longer setup of a falling D than stated, at tt and ss.
     - minor
     - The README names 0.5 fF on Q.
     - Open in ``release:case:latch_constraint_load``.
   * - CG1
     - The enable settles slower at X = 4
     - In the clock gate study, the full-pulse setup of a falling GATE at ss and the greatest load is 108.1 ps at X = 1 and 165.6 ps at X = 4 (+53%). Over every setup case, load, corner and wiring the growth is +22% to +53%, against the 5% that the circuit rules allow. With the two-finger GATE inverter chosen by the enable latch spread study it is +23% to +71% (66.6 against 114.1 ps for the same case), because the faster GATE path shortens the setup at X = 1 more than at X = 4.
     - major
     - No sizing met the rule. The enable inverter drives X NAND2 inputs from a storage node of fixed size, so its delay or its load on the node grows with X. Probes of one to X enable fingers, two inverters from the forward inverter, a third phase inverter and a narrow enable PMOS in the NAND2 (kept, it shortened every setup) left X = 4 at least 17% longer (doc/clock_gate.rst, section Findings). The rule gave way to two that a driver can meet: the enable latch's time constant at X = 4 within 5% of X = 1 (finding R5-1), and each drive's setup at most 0.8 times the kit's with the hold at most the greater of zero and the kit's (finding R5-2). The circuit now has one enable inverter finger and one enable PMOS at every X.
     - Closed as a rule: the clock gate study's run with the code of commit 8c57a63 judges the two rules that replace it (doc/clock_gate.rst, section Results). The time constant is met, and the setup against the kit's is met with 0.5 fF a net but not with the drawn latch's wiring (1.30 of the kit's for a rising GATE at X = 4 and tt), open in ``release:case:setup_against_kit``.
   * - CG2
     - Clock-gate dummy loads hide the half-finger fault
     - With two dummy clock gates on each CLK net of the step-up ring, dlclkp_4 at the fingers of dlclkp_2 gave a ring error of -0.44% at tt and +0.44% at ss (0.5 fF a net), against -0.88% and -0.96% with the correct cells. The faulted gate's input shrinks with its output, so its driver speeds up about as much as the gate slows down, and the ring row could never fail the fault.
     - blocking
     - Every dummy load in benches/ring_stepup.sp is an inverter, so that the next stage's input is a third of its driver's load.
     - The clock gate study's ring runs with the code of commit 8c57a63: the half-finger ring errs by +7.84% to +8.99% and the correct one by -1.96% to -0.27%, at tt and ss with both wirings (doc/clock_gate.rst). The bench joins signoff in ``release:bench:ring_stepup``.
   * - CG3
     - The ring's first periods carry several edges
     - From the initial conditions each ring runs with several edges in flight, which merge only after four or five periods at ss. Timed from the fourth to the eighth rise, the 1x ring at ss ran 12% faster with the drawn wiring than with 0.5 fF a net.
     - major
     - benches/ring_stepup.sp times the tenth to the fourteenth rise of a 50 ns transient.
     - The clock gate study's ring runs at tt and ss, where both wirings now give a 1x ring that is slower with the larger wiring (doc/clock_gate.rst).
   * - CG4
     - The kit's dlclkp_1 has no full-pulse setup at ss
     - With GATE steady the kit's dlclkp_1 gives a GCLK pulse 0.3% shorter than the CLK high phase at ss, so no GATE offset meets the full-pulse criterion, and at the greatest load its pulse is 6% to 18% short at every corner.
     - minor
     - The kit's column of the study counts a pulse of 99% of the CLK high phase as whole, and the same allowance is applied to our gate beside it. The rules themselves are judged without the allowance.
     - The clock gate study's constraint runs with the allowance (doc/clock_gate.rst, section Results).
   * - ES1
     - The GATE inverter set much of the spread at the least CLK slew
     - In the enable latch spread study, dlclkp_1 with one GATE inverter finger had a setup and hold sigma of 2.8 to 5.2 ps at tt over 40 seeds (least load and CLK slew). The GATE inverter held 11% to 71% of the variance of the four constraints at tt and ss, the only stage with a share in all four, beside the output inverter and the NAND2 for a rising setup, the enable inverter for a falling setup and the forward inverter for a falling hold.
     - minor
     - The GATE inverter has two unit fingers at every X (magic/clkgate.tcl). At tt the sigma became 2.3 to 3.1 ps, and every setup at the least CLK slew 16 to 42 ps shorter, with no change in C(CLK), FO3 delay or energy per cycle.
     - The enable latch spread study's trade table (Clock gate document, section Spread under mismatch), and the clock gate study's rules run again on these sizes.
   * - ES2
     - CKN's NMOS sets the spread at the greatest CLK slew
     - With a 1.5 ns CLK slew the setup and hold sigma of dlclkp_1 is 32 to 45 ps at tt and 40 to 55 ps at ss, and the threshold of CKN's NMOS holds 95% to 99% of the variance (the NAND2's CLK NMOS holds 94% of a falling setup). A 32.2 mV offset on a 0.72 mV/ps ramp moves the latch's closing by about 45 ps. At X = 4, with four CKN fingers, the sigma is 14 to 23 ps. The kit's dlclkp_1 has 62 to 80 ps.
     - major
     - None in the sizes. Two CKN NMOS fingers per X cut the sigma to 24 to 29 ps at tt and 30 to 35 ps at ss, but add 21% to C(CLK), 11 ps to the FO3 rise and four gate columns at X = 4, which the drawn gate's width budget cannot spare. A guard band of one value per Liberty corner must cover the greatest slew.
     - Open in ``release:make:mismatch``, which sets each Liberty corner's guard band.
   * - ES3
     - Mismatch can shorten the GCLK pulse below the CLK high phase
     - With the initial sizes, seed 15 of 40 at ss gave a GCLK pulse of 0.9996 of the CLK high phase with GATE high (X = 1, least load and CLK slew), so no offset meets the full-pulse criterion for the setup of a rising GATE or the hold of a falling one. The nominal pulse has 0.25% to spare there, and the NAND2 and the output inverter set its spread.
     - major
     - None yet. The chosen sizes draw other offsets under the same seeds and gave no short pulse in 40 seeds at tt and ss, which is chance and not margin. The latch_mismatch bench bisects the full-pulse setup of 20 seeds and fails a seed without a boundary.
     - Open in ``release:case:pulse_mismatch_margin``.
   * - ES4
     - The sensitivities miss the sigma of one falling setup
     - The root sum of squares of the threshold sensitivities agrees with the 40-seed sigma within 20% in 60 of 64 samples, but not for the falling setup of the chosen dlclkp_1 at the greatest load and least CLK slew: 2.9 ps against 2.3 ps at tt (1.25) and 2.9 against 4.0 ps at ss (0.74). Two more samples of the initial sizes failed with seed 15 (ES3).
     - minor
     - None. The seeds' own offsets predict those two samples with an RMS error of 1.2 and 1.8 ps, so the setup there is not linear in the offsets, and the shares of that one constraint carry that error. The seeds' sigma, not the sensitivities, is the figure the study reports.
     - Listed as misses in the enable latch spread study's report (study/enable_spread/report.md) and in the Clock gate document, section Spread under mismatch.
   * - MK1
     - The default goal signs off without a block
     - In a trial on a fresh clone of commit 61d53e9 with HOME empty, under :code:`taskset -c 0,1`, :code:`make` ran for 4 min 25 s and ended in SIGNOFF FAIL with the routed check failed and exit 2. Its goal ran :code:`lib` and :code:`signoff` but not :code:`block`, so the routed check found no build/block/6_final.odb. :code:`make test` routes the block, so CI never saw it.
     - major
     - The default goal builds the block, which needs :code:`lib`, and then runs :code:`signoff` in a second make, so that it waits for the block under :code:`-j` too. On a fresh clone of commit 6477b40 with HOME empty, :code:`taskset -c 0,1 make` ended in SIGNOFF OPEN with exit 0 after 4 min 59 s.
     - tests/make/test_default_goal.py, which requires the block's place and route before the whole signoff run in :code:`make -n`, and fails on a copy patched with tests/faults/make_all_without_block.patch.
   * - MK2
     - Transient decks ran ngspice with more than one thread
     - tests/cases/dlxtp_1_transient.sp and the first tests/cases/dlclkp_transient.sp set no thread count, so each ngspice run took its default threads. In the fresh-clone :code:`.ci/run` of commit afe87af under :code:`taskset -c 0,1` the four clock gate runs beside each other did not end within their 300 s and check-lib failed; under :code:`taskset -c 2,3` the six runs of both decks took 330 s, and 50 s with one thread each.
     - major
     - Both decks set one thread in a control block that runs the transient, as the other decks of tests/cases do.
     - tests/built/test_spice_measures.py requires one thread in every transient deck; check-lib in :code:`.ci/run`.
   * - AE1
     - The extracted dlclkp_4 loads CLK more per X than dlclkp_1
     - The circuit study's gate bench on the extracted cells gives C(CLK) per X of 5.86 fF at X = 1 and 6.49 fF at X = 4 at tt with GATE high, a spread of 10.8% against 5%, and 8.8% to 11.0% at the five corners. The extracted CLK wire is 0.863 fF in dlclkp_1 and 5.655 fF in dlclkp_4.
     - major
     - None yet: dlclkp_4's CLK pin and CKN stand at one end of its paired rows and its NAND2 CLK gates are spread over the pairs. Open in ``release:case:clock_load_per_x``.
     - ``python3 -m study.clock_gate extracted`` (Clock gate document, section After extraction), whose tables tests/study/test_clock_gate.py covers on made-up results.
   * - AE2
     - A mixed ring hides the half-finger fault
     - With the extracted dlclkp_1 and the patched schematic dlclkp_4, the step-up ring errs by +3.03% at tt and +2.85% at ss, under the 4% that the fault must pass; the same patched cell errs by +8.36% and +8.99% among schematics. The step-up ring moved by 0.1% while the 1x ring with the extracted dlclkp_1 slowed by 5.1%.
     - major
     - None yet: the half-finger dlclkp_4 must be drawn and extracted, which routes its patched rows again (finding R4-3). Open in ``release:case:mixed_ring_fault`` and ``release:fault:dlclkp4_half_fingers``.
     - ``python3 -m study.clock_gate extracted`` (Clock gate document, section After extraction).

A blocking finding is one where a check or spec row could never pass or a wrong part would sign off. A major finding fails a check or budget until it is fixed, and a minor one costs time, area, clarity or margin.
