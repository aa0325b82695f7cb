# Feedback length study

Every keeper and feedback device of the library takes one fixed channel length, keeper_length in tech/template.tcl. A longer device has less threshold mismatch, but the latch regenerates more slowly, so the setup window of the clock gate grows. This study settles the length by simulation before any long-channel tile is drawn. It runs at schematic level with the kit's devices (sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt) and 0.5 fF on every internal net.

## Circuits

study/feedback_length/circuits.py writes two subcircuits for a feedback length and a drive X. report.md lists every stage's widths.

| circuit | structure |
|---|---|
| clock gate (gate_xX) | two X-finger phase inverters from CLK, an input inverter from GATE, a transmission gate open while CLK is low, an X-finger forward inverter, a clocked feedback inverter, an X-finger NAND2 of CLK and the latched enable, and an X-finger output inverter to GCLK |
| latch (latch_xX) | a D input inverter, a GATE inverter pair for both phases, a transmission gate open while GATE is high, a forward inverter, a clocked feedback inverter and an X-finger output inverter from the storage node to Q |

The four devices of each clocked feedback inverter take the studied length. The feedback PMOS is 0.55 um wide, because the kit's pfet_01v8_hvt model at 0.42 x 0.50 um stops ngspice at ss with a BSIM4 parameter error (Dsub and Pclm out of range), while 0.55 um is accepted at every corner for every studied length.

The output inverter of the clock gate is skewed (NMOS 0.42 um, PMOS 1.69 um per finger), so that GCLK rises no later than it falls at the least and greatest load of the kit's dlclkp tables (0.5 fF and 153 fF at X = 1, 0.5 fF and 508 fF at X = 4) and CLK slews of 0.01 and 1.5 ns, at tt and ss. With a 1.30 um PMOS the pulse was 48 ps short of the CLK high phase at 153 fF and tt.

## Running it

The study takes about an hour on 7 cores and is not part of CI. Run the steps from the repository root:

```
python3 -m study.feedback_length nominal     # searches and fits at tt and ss, X = 1 and 4
python3 -m study.feedback_length refit       # the regeneration fits again, at tight tolerances
python3 -m study.feedback_length mismatch    # 40 seeds per length and corner with the kit's mismatch sections
python3 -m study.feedback_length report      # writes report.md and summary.json here
python3 -m study.feedback_length.arcs_liberty    # a Liberty of the X = 1 gate for signoff's arcs check
signoff run build/study/arcs/study.toml --only liberty,arcs -v
signoff run build/study/arcs/setup_x10/study.toml --only liberty,arcs -v    # likewise setup_x3 and setup_x30
```

Each job is one process with one ngspice shared-library instance in build/study/feedback_length/JOB/, which holds its deck and result.json. A step does not run a job again whose result.json exists, so that an interrupted step resumes where it stopped. Delete a job's folder to run it again. Searches stop after a fixed count of steps, and the mismatch seeds are 1 to 40.

## What is measured

A GATE edge moves against the rising CLK of a 10 ns clock, and each run judges the GCLK pulse of that CLK high phase. The offset is counted before the CLK rise for setup and after it for hold, and each figure is the least offset from which every larger offset passes. A scan at 40 ps steps finds the last change, and seven bisection steps narrow it to 0.3 ps.

| figure | a GATE edge passes when |
|---|---|
| boundary | the latch holds the new GATE (setup) or the old one (hold) when CLK falls |
| half | GCLK reaches half its swing when GATE enables it, stays under half when GATE gates it, and stands above half until CLK falls when GATE falls after the CLK rise |
| full | every GCLK pulse is at least half the period wide with 90% swing, or GCLK stays under 10% of VDD |

The regeneration time constant is fitted from the delay from the closing clock edge to the latch output at half swing, at 10^-13.5 to 10^-11.5 s past the setup boundary, as delay = a - tau ln(distance). These runs use reltol 1e-7, because the default tolerances scatter the delay by hundreds of picoseconds this close to the boundary. The write pulse is the least GATE high pulse that writes the latch over a stored 0 at ss. The mismatch window is the mean plus three sigma of the full-pulse setup, plus the same of the hold, over 40 seeds at X = 1, at the least load and CLK slew.

## How signoff judges a constraint

`python3 -m study.feedback_length.arcs_liberty` writes a Liberty for the X = 1 gate at L = 0.50 um and tt, with 7 x 7 CLK to GCLK tables, pin capacitances, leakage and 3 x 3 setup and hold tables by the full-pulse criterion, all measured on the netlist. It has no internal energy, so the arcs check makes no energy item. It also writes three variants whose rising setup table is stated 3, 10 and 30 times too long. `signoff run --only liberty,arcs` on the Liberty passed its 7 liberty and 17 arcs items. The arcs decks show how the check tries a constraint:

| item, at the grid point it picked | stated | the cell works at | disturbed at | how it was disturbed |
|---|---|---|---|---|
| setup, GATE falling (CLK 10 ps, GATE 500 ps) | 300.9 ps | 316.0 ps | 210.7 ps | GCLK ends high |
| setup, GATE rising (CLK 500 ps, GATE 10 ps) | 35.9 ps | 37.9 ps | -5.7 ps | GCLK ends low |
| hold, GATE falling (CLK 10 ps, GATE 500 ps) | -253.4 ps | -240.8 ps | -329.5 ps | GCLK ends low |
| hold, GATE rising (CLK 10 ps, GATE 500 ps) | -151.6 ps | -144.0 ps | -197.0 ps | GCLK ends high |

So the check tries 1.05 and 0.70 times a positive constraint only where 30% of it is the largest term. For the small rising setup it went 41.7 ps short, which is 5% of the 833 ps CLK ramp, and it went 2 ps long. A late but whole pulse also counts as disturbed. In the variants stated three and ten times too long, the cell was still disturbed at the tight offset (66.2 ps and 251.6 ps), where GCLK rises whole but late, and both passed. Only the variant at thirty times (1078 ps) failed, with "works at 754.7 ps with no glitch and under 1% push-out". The check therefore counts a push-out of 1% or more of the delay as a disturbance, and does not require the 1.43 ratio of full-pulse to half-swing setup that the architecture document's section "Benches" derives from a half-swing criterion.

The characteriser's setup and hold criterion is therefore the full-pulse one of this study, the same as the gate sweep's: a GCLK pulse of at least half the period with 90% swing, or GCLK under 10% of VDD. At that offset the push-out already equals the output path's skew margin, so 30% short of it the push-out is larger still, and both the sweep and the arcs check hold. Note that the arcs check does not find a setup stated up to ten times too long on this cell, so a pessimistic constraint is the characteriser's own to test.

## Results

report.md holds every figure and names the commit it was written at (c29b493). The arcs check runs above were made with the script of commit 861c374 on 2026-12-20, and gave the same offsets and verdicts as a first run of an earlier version of the script. The nominal clock-gate scans ran before two changes to benches.py that leave their values as they were: the GATE slew became a bench parameter with the same default, and the check that a transient reached its stop time was corrected. The fits were run again with the `refit` step at that commit, and the latch and mismatch jobs ran with its code.

| L (um) | tau, gate X = 1, tt / ss (ps) | full-pulse setup, X = 1, ss (ps) | mismatch window at ss (ps) |
|---|---|---|---|
| 0.15 (reference) | 57.6 / 131.8 | 195.9 | 161.6 |
| 0.18 | 69.3 / 167.9 | 198.7 | 166.2 |
| 0.25 | 82.1 / 185.1 | 205.3 | 176.1 |
| 0.35 | 115.3 / 256.9 | 212.8 | 185.2 |
| 0.50 | 173.8 / 414.6 | 224.1 | 196.0 |

The setup is that of the rising GATE at the least load and CLK slew. The time constant grows 2.5 times from 0.18 to 0.50 um at ss, while the sigma of the full-pulse setup over 40 seeds only moves from 12.5 to 13.3 ps, because the spread comes from the devices outside the feedback loop. The window at ss is therefore narrowest at 0.18 um, and tech/template.tcl sets keeper_length to 0.18 um.

Other findings:

- The full-pulse setup of the rising GATE is up to 2.3 times its half-swing setup at the least load, and at most 1.16 times at the greatest load, where the output path's skew margin is large. The ratio does not matter to signoff's arcs check, as shown above.
- At X = 4 the full-pulse setup at ss is about 275 ps, against about 200 ps at X = 1, because the X-finger forward inverter loads the storage node. The clock gate that is drawn later must drive the NAND2's enable through a stage that keeps the latch's own load fixed.
- Hold is negative at every point (GATE may fall about 80 ps before the CLK rise at tt), because the latch closes before the GATE edge crosses the input inverter and the transmission gate.
- The shortest GATE pulse that the kit's least slew allows (16.7 ps) writes the latch at every length and corner, so the write margin against the kit dlxtp_1's least pulse at ss (398 ps) is at least 23.9.
- Every search found a single boundary of each criterion.
