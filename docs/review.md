# Review table

Each finding of the design review is listed with the test or run that covers it now, or the step of the order of work that brings it. A finding marked "open" has no test yet, and its part stands in signoff/pending.

| id | finding | covered by |
|---|---|---|
| DR1 | Narrow devices change class | tests/generator.test (width-041, width-0415, width-042, width-cdl) refuse 0.41 and 0.415 um and accept 0.42 um in the generator and the CDL writer. The lvs check of `signoff run` matches the device classes of inv_4. |
| DR2 | Gaps in the batch 1 block | Partly. tap_1 is one site wide with the n-well and implants across the full width, and the abutment check of `signoff run` places it beside inv_4 in every flip. The block and `filler_placement` are open until step 5. |
| DR3 | abc removes the inverter pairs | Open until step 5, where the RTL instantiates the inverter pairs. |
| DR4 | Delayed NAND2 clock cuts the last pulse | Open until step 4 (the clock gate) and step 7 (gate_sweep). |
| DR5 | Nominal Liberty setup cannot cover mismatch | Open until step 8 (`make mismatch` and the guard band). |
| DR6 | Rebuilt compares a view with itself | The build writes build/lef and build/cdl, `make views` copies them into lef/ and cdl/, and the rebuilt check of `signoff run` compares the two. CI never runs `make views`. |
| DR7 | 64 fixed phases can miss the latch window | Open until step 7 (gate_sweep with bisection and the runt test). |
| DR8 | Faults with no build | Open until the faults are added with their benches (steps 7 and 11). |
| DR9 | Characterisation over budget | Open until step 2 (the characteriser). |
| DR10 | signoff run over budget | Open until steps 7 and 11. |
| DR11 | Budget never measured on two cores | Open until step 5, from which `.ci/run` is timed under `taskset -c 0,1`. |
| DR12 | Steps larger than an issue | Each open item in signoff/pending names the step that brings it. |
| DR13 | Memory | The Makefile runs at most `nproc` Magic processes (`make -j$(nproc)`). The ngspice part (`destroy all`) is open until step 2. |
| DR14 | Liberty comparison at corners without Liberty | The locked limits run the delay sweep rows at tt, ss and ff only. The bench is open until step 6. |

The cases of the second review of the architecture are in doc/design_review.rst.
