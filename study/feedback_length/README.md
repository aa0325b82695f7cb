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
```

Each job is one process with one ngspice shared-library instance in build/study/feedback_length/JOB/, which holds its deck and result.json. A step skips the jobs whose result exists. Searches stop after a fixed count of steps, and the mismatch seeds are 1 to 40.

## What is measured

A GATE edge moves against the rising CLK of a 10 ns clock, and each run judges the GCLK pulse of that CLK high phase. The offset is counted before the CLK rise for setup and after it for hold, and each figure is the least offset from which every larger offset passes. A scan at 40 ps steps finds the last change, and seven bisection steps narrow it to 0.3 ps.

| figure | a GATE edge passes when |
|---|---|
| boundary | the latch holds the new GATE (setup) or the old one (hold) when CLK falls |
| half | GCLK reaches half its swing when GATE enables it, stays under half when GATE gates it, and stands above half until CLK falls when GATE falls after the CLK rise |
| full | every GCLK pulse is at least half the period wide with 90% swing, or GCLK stays under 10% of VDD |

The regeneration time constant is fitted from the delay from the closing clock edge to the latch output at half swing, at 10^-13.5 to 10^-11.5 s past the setup boundary, as delay = a - tau ln(distance). These runs use reltol 1e-7, because the default tolerances scatter the delay by hundreds of picoseconds this close to the boundary. The write pulse is the least GATE high pulse that writes the latch over a stored 0 at ss. The mismatch window is the mean plus three sigma of the full-pulse setup, plus the same of the hold, over 40 seeds at X = 1, at the least load and CLK slew.

## How signoff judges a constraint

`python3 -m study.feedback_length.arcs_liberty` writes a Liberty for the X = 1 gate at L = 0.50 um and tt, with 7 x 7 CLK to GCLK tables, pin capacitances, leakage and 3 x 3 setup and hold tables by the full-pulse criterion, all measured on the netlist. `signoff run --only liberty,arcs` on it passed every item. Its decks show how the arcs check tries a constraint:

| item, at the grid point it picked | stated | the cell works at | disturbed at | how it was disturbed |
|---|---|---|---|---|
| setup, GATE falling (CLK 10 ps, GATE 500 ps) | 300.9 ps | 316.0 ps | 210.7 ps | GCLK ends high |
| setup, GATE rising (CLK 500 ps, GATE 10 ps) | 35.9 ps | 37.9 ps | -5.7 ps | GCLK ends low |
| hold, GATE falling (CLK 10 ps, GATE 500 ps) | -253.4 ps | -240.8 ps | -329.5 ps | GCLK ends low |
| hold, GATE rising (CLK 10 ps, GATE 500 ps) | -151.6 ps | -144.0 ps | -197.0 ps | GCLK ends high |

So the check tries 1.05 and 0.70 times a positive constraint only where 30% of it is the largest term. For the small rising setup it went 41.7 ps short, which is 5% of the 833 ps CLK ramp, and it went 2 ps long. A late but whole pulse also counts as disturbed. With the rising setup table stated three and ten times too long, the cell was still disturbed at the tight offset (66.2 ps and 251.6 ps), where GCLK rises whole but late. Only at thirty times (1078 ps) did the item fail, with "works at 754.7 ps with no glitch and under 1% push-out". The check therefore counts a push-out of 1% or more of the delay as a disturbance, and does not require the 1.43 ratio of full-pulse to half-swing setup that the plan assumed.

The characteriser's setup and hold criterion is therefore the full-pulse one of this study, the same as the gate sweep's: a GCLK pulse of at least half the period with 90% swing, or GCLK under 10% of VDD. At that offset the push-out already equals the output path's skew margin, so 30% short of it the push-out is larger still, and both the sweep and the arcs check hold. Note that the arcs check does not find a setup stated up to ten times too long on this cell, so a pessimistic constraint is the characteriser's own to test.

## Results

report.md holds every figure, with the run that made it. The choice and its reasons are given below.
