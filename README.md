# relatchgen

relatchgen is a 12-track standard-cell library of latches and integrated clock gates for SKY130 (sky130A). A Tcl package run by Magic draws every cell from hand-placed leaf tiles, so a drive of strength X is X unit fingers. The same build writes the LEF and CDL views, characterises each cell with ngspice on its extracted netlist, writes Liberty at three corners and a Verilog model from the typical Liberty, and the sign-off command `signoff` judges the result.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is on the list of open items in signoff/pending.

## Getting started

You need Magic 8.3, Netgen, KLayout, ngspice 45, Yosys, OpenROAD, tcllib, Python 3.11 with PyYAML and pytest, and the sky130A kit under `$PDK_ROOT`. The sign-off tool `signoff` must be on your PATH, because the build also uses its `signoff extract` command. On a fresh machine these two commands are the whole set-up:

```
make          # build and characterise every drawn cell, route the block, then run signoff on it
make test     # unit tests, every cell from source, Liberty, the delay and setup cross-checks, the block and its slack check, then the whole sign-off run
```

`make` draws every cell with Magic, extracts it with `signoff extract`, characterises it at tt, ss and ff and writes its Verilog (`make lib`), then synthesises, places, routes and times the gated-register block (`make block`), and last runs `signoff run signoff/relatchgen.toml` whole. It ends in the same verdict as `make test`, which today is SIGNOFF OPEN with exit 0, because the specification's rows in signoff/pending are still open. On a fresh clone of commit 6477b40 with HOME empty, `taskset -c 0,1 make` took 4 min 59 s on two cores (2026-12-21).

CI runs `bash .ci/run`, which installs the Debian and Python packages it uses, calls `make test` and prints signoff/pending and the verdict line.

## Cells

| cell | function | state |
|---|---|---|
| rlg12t__inv_4 | Y = !A | drawn, characterised |
| rlg12t__tap_1 | ties VPWR to the n-well and VGND to the substrate | drawn, in Liberty with area and power pins |
| rlg12t__dlxtp_1 | D latch, transparent while GATE is high | drawn, characterised, mapped from RTL in the block |
| rlg12t__dlclkp_1, _4 | clock gates of drive 1 and 4, GCLK = CLK & latched GATE | drawn, through the drawn checks; not characterised and not in the block yet |
| rlg12t__dlclkp_2 | clock gate of drive 2 | CDL written and studied on its schematic (doc/clock_gate.rst), not drawn yet |
| rlg12t__inv_1, buf_2, conb_1, fill_1, dlxtn_1 | batch 2 | not drawn yet |

The catalogue cells.yaml lists every cell with its family, drive, pins, Liberty function and batch. A cell marked `built: false` is refused by the generator until its family is drawn.

Pin names follow sky130_fd_sc_hd, so you can swap a kit cell for one of ours in a netlist. Every logic cell has the ports VPWR, VGND, VPB (n-well) and VNB (substrate). The cells hold no well ties, so a row needs rlg12t__tap_1.

### Area

| cell | sites | area | source |
|---|---|---|---|
| rlg12t__inv_4 | 5 | 9.384 um2 (2.30 x 4.08 um) | figure `rlg12t__inv_4.area_um2` of `signoff run signoff/relatchgen.toml`, in the `.ci/run` of commit 531dbec on a fresh clone, the first inv_4 drawn by the placer (2026-12-20) |
| sky130_fd_sc_hd__inv_4 | 5 | 6.26 um2 (2.30 x 2.72 um) | the kit's LEF |
| rlg12t__dlxtp_1 | 14 | 26.275 um2 (6.44 x 4.08 um) | figure `rlg12t__dlxtp_1.area_um2` of `signoff run signoff/relatchgen.toml` on the build of commit 5f63e52 (2026-12-21) |
| sky130_fd_sc_hd__dlxtp_1 | 12 | 15.01 um2 (5.52 x 2.72 um) | the kit's LEF |
| rlg12t__dlclkp_1 | 21 | 39.413 um2 (9.66 x 4.08 um) | figure `rlg12t__dlclkp_1.area_um2` of `signoff run signoff/relatchgen.toml` on the build of commit 5f63e52 (2026-12-21) |
| sky130_fd_sc_hd__dlclkp_1 | 14 | 17.52 um2 (6.44 x 2.72 um) | the kit's LEF |
| rlg12t__dlclkp_4 | 32 | 60.058 um2 (14.72 x 4.08 um) | figure `rlg12t__dlclkp_4.area_um2` of `signoff run signoff/relatchgen.toml` on the build of commit 5f63e52 (2026-12-21) |
| sky130_fd_sc_hd__dlclkp_4 | 17 | 21.27 um2 (7.82 x 2.72 um) | the kit's LEF |

Both inverters are five sites wide, so the difference is the 12-track height against the kit's 2.72 um. The latch is 1.17 times as wide as the kit's, because its eight gate columns have three diffusion breaks (see The D latch below); it sits on the column floor of its rows, with no spread. The clock gate is 1.5 times as wide as the kit's dlclkp_1, on the column floor of its rows: it has 13 gate positions against the kit's 10 devices a row, with a GATE inverter of two fingers, an enable inverter apart from the latch and an output stage of one NMOS and two PMOS fingers (doc/clock_gate.rst), and three diffusion breaks in the N row and four in the P row. dlclkp_4 is 1.88 times as wide as the kit's: its paired rows have 25 gate positions against the 10 devices a row of the kit's netlist, and a column floor of 31 sites against the budget of 33, and the one trial that closed it is one site over the floor.

## The template

tech/template.tcl holds every number of the 12-track template once, and both Magic and the OpenROAD scripts source it. The site `unit12t` (0.46 x 4.08 um) is in tech/unit12t.lef.

| item | value |
|---|---|
| cell height | 4.08 um, 12 tracks of 0.34 um |
| rails | met1, 0.48 um wide, centred on y = 0 (VGND) and y = 4.08 um (VPWR) |
| n-well and implant boundary | y = 2.04 um, across the full cell width |
| n-well overhang | 0.19 um past both side edges and the top edge, as in the kit |
| signal pins | li1, 0.26 um wide, centred on a site column (x = 0.23 + 0.46 i) and reaching at least 0.04 um past the li1 of a via on a track crossing (y = 0.17 + 0.34 j) in both row orientations |
| devices | sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt, drawn as scnmos and scpmoshvt |
| unit finger | NMOS 0.65 um, PMOS 1.30 um, L = 0.15 um |
| keeper and feedback length | 0.18 um, chosen by the feedback length study |
| least device width | 0.42 um |

The generator and the CDL writer refuse a device narrower than 0.42 um, because Magic extracts a narrower scnmos as sky130_fd_pr__special_nfet_01v8, another device class.

### Layout of a logic cell

Every cell is placed and routed from two rows of columns by one placer and one router (magic/rows.tcl, magic/route.tcl and magic/layout.tcl). NMOS fingers sit on y = 0.35 um and grow up, PMOS fingers end at y = 3.65 um and grow down. Neighbouring gates on one diffusion net share a contact column 0.22 um from a 0.15 um gate centre (0.235 um from a 0.18 um one), and a diffusion break puts two contact columns 0.52 um apart. Where a unit finger shares diffusion with a 0.42 um feedback finger, the contact column is the narrow one and the wide diffusion ends at its centre, so the wide diffusion keeps 0.145 um from the feedback poly (poly.4 asks 0.075 um). An uncontacted series node across a width change gets such a contact too. The outer contact columns sit at least 0.26 um inside the cell edge, so diffusion in abutted cells keeps its 0.27 um spacing.

The router works in this order:

1. The output is labelled on a drain column at a site column, widened to 0.26 um between the N and P contact li1. The placer shifts the rows until such a column exists. Where a net does not close, it spreads apart the gate columns under that net in steps of 0.04 um, up to 16 steps, and then tries all gate columns spread evenly up to 0.64 um, and it keeps the narrowest cell that routes.
2. Each input gets a 0.26 um li1 pin from y = 1.53 to 2.16 um on a site column over a poly contact of its gates, so it covers both on-grid tracks between the rows. No li1 of another net comes within 0.17 um of a pin.
3. Each other net closes on a li1 trunk between the rows where it can, and on a met1 trunk on the track grid where it cannot, with li1 to met1 jumper tiles on its contacts and gate contacts. A net that a single trunk cannot close is joined terminal by terminal. Gaps under the spacing rule within one net are filled, because a notch breaks the rule as well.
4. A net that fails is moved to the front and the cell is routed again, up to 12 times, before the next shift or spread is tried.

Every pin keeps met1 of other nets clear of a via at its site column on the track at y = 1.87 um, so that the block router can reach it. Cuts of one net keep the cut spacing unless they are one cut. Where diffusion changes width, the wider device's diffusion also runs 0.25 um past its gate (poly.7) before the narrow contact.

The build stops with a message naming the net when no shift, spread or order closes it, or when a net reaches gates and nothing drives it. Metal 1 never runs on the rails.

The router cannot close a latch whose transmission gate and clocked feedback have cut gate columns. With the rows of tests/cases/latch_rows.tcl it finds no room for every net around those columns, so tests/misses.tcl lists that case as a miss. Pair the devices of opposite type that share a clock phase on one uncut column instead.

Only two li1 tracks (y = 1.53 and 1.87 um) fit between the N and P contact li1. In inv_4 the drains therefore join with a li1 trunk at y = 1.19 to 1.36 um, off the track grid, below the input pin. The cell is refused when a pin covers no track crossing with 0.04 um of li1 to spare in either row orientation.

The n-well runs 0.19 um past both side edges, so a cell at a row end or beside an empty site still encloses its p-diffusion by 0.18 um. Each site carries the tile rlg12t_site, whose mask hints give nsdm below the boundary, psdm and hvtp above it, and areaid.sc over the whole site. nsdm reaches 0.19 um below the VGND edge and psdm 0.19 um above the VPWR edge, as in the kit, so the implants of two rows merge at their shared rail and keep their 0.38 um width at the die edge. The tap cell keeps the same implants along its rails and reverses them only around its taps, 0.38 um clear of the well boundary, so that no implant of a neighbour in its own row or the next meets one of its own type at a corner.

### The D latch

rlg12t__dlxtp_1 holds a GATE inverter pair that makes the phases GN and GP, a D inverter into a transmission gate onto the storage node s, a forward inverter from s to m, a clocked feedback inverter from m back onto s that conducts while GATE is low, and an output inverter from s to Q. magic/latch.tcl gives each size with its reason.

| stage | NMOS | PMOS |
|---|---|---|
| GATE inverters, D inverter, forward inverter | 0.65 x 0.15 um | 1.30 x 0.15 um |
| transmission gate | 0.65 x 0.15 um | 1.30 x 0.15 um |
| clocked feedback, two in series on each side | 0.42 x 0.18 um | 0.42 x 0.18 um |
| output inverter | X fingers of 0.65 x 0.15 um | X fingers of 1.30 x 0.15 um |

The devices of opposite type that share a clock phase sit on one uncut gate column: the pass NMOS with the feedback PMOS on GP, and the feedback NMOS with the pass PMOS on GN. The router cannot close the arrangement with cut columns (see above). The D inverter shares a supply column with the feedback, and the forward inverter one with the output inverter.

tests/built/test_dlxtp1_transient.py runs tests/cases/dlxtp_1_transient.sp on the extracted latch at ss (1.60 V, 100 C) and ff (1.95 V, -40 C), with 5 fF on Q and 50 ps ramps. The deck states its pass criterion: with GATE high, Q reaches D's rail within 10% of VDD before D's next edge, both ways. With GATE low, Q stays within 10% of VDD of its rail while D toggles. A GATE pulse of 1.35 ns, at least three times the longer write time, writes s and Q both ways against the feedback. The run of `pytest -s tests/built/test_dlxtp1_transient.py` on the 14-site latch of commit 5f63e52 measured:

| figure | ss | ff |
|---|---|---|
| D to Q, D rising / falling | 246 / 296 ps | 114 / 146 ps |
| write of s, rising / falling | 415 / 292 ps | 226 / 129 ps |
| s after the writes, high / low | 1.581 / 0.003 V | 1.946 / 0.000 V |

The deck cannot see a missing feedback device, because a held node does not droop within a practical transient, so that is left to lvs.

The latch's Liberty gives these figures. The delays are at a D or GATE slew of 0.0531329 ns and a load of 3.57 fF (the third entries of their tables), setup and hold at the least slews of the constraint tables (GATE and D 0.01 ns) with 0.5 fF on Q, and the pulse width at a GATE slew of 0.01 ns. They are from the Liberty files that `make lib` wrote for the 14-site latch with the characteriser of commit ca876eb, which runs ngspice in the kit's compatibility mode, and which lib/ holds. With more load on Q the latch needs a longer setup than stated (release:case:latch_constraint_load).

| figure | tt | ss | ff |
|---|---|---|---|
| D to Q, Q rising / falling | 156 / 196 ps | 241 / 293 ps | 113 / 148 ps |
| GATE to Q, Q rising / falling | 201 / 212 ps | 308 / 321 ps | 149 / 154 ps |
| setup of D rising / falling | 8.5 / 100.7 ps | 26.4 / 158.9 ps | -3.0 / 67.9 ps |
| hold of D rising / falling | 4.2 / -46.0 ps | -3.8 / -108.4 ps | 12.2 / -25.0 ps |
| min_pulse_width of GATE | 121.5 ps | 191.2 ps | 80.1 ps |
| capacitance of D / GATE | 2.93 / 3.04 fF | 2.87 / 2.98 fF | 2.97 / 3.08 fF |
| cell leakage | 9.3 pW | 37.4 pW | 28.7 pW |

The kit's dlxtp_1 states its min_pulse_width as the full ramp at GATE slews of 0.5 and 1.5 ns, and so does this latch, because a shorter pulse cannot reach the rail (see Characterisation).

## Building a cell

`make cells` runs Magic once per drawn cell, each in its own folder under build/work/, and at most `nproc` at a time. Each run writes:

| view | path | committed |
|---|---|---|
| layout, tiles kept as subcells | build/mag/CELL.mag | no |
| GDS | build/gds/CELL.gds | no |
| LEF (`lef write`, pins not hidden) | build/lef/CELL.lef | lef/ |
| CDL, from the catalogue and the family topology | build/cdl/CELL.cdl | cdl/ |

The CDL writer never reads the layout, so LVS compares two separate descriptions of the wiring. `make views` copies the LEF, CDL, Liberty and Verilog views into lef/, cdl/, lib/ and verilog/. CI never runs it, so the `rebuilt` check of signoff compares the committed views with fresh ones. Run `make views` and commit the result whenever you change a cell or the characteriser.

To build one cell, run `make build/mag/rlg12t__inv_4.mag`.

The build stops with a message before Magic runs when PDK_ROOT is unset or holds no sky130A, and Magic stops when it has loaded another technology or when a tile is missing, cut off or drawn for another technology. Magic itself would only warn in these cases and write empty views.

### Describing a family

A family procedure describes its cell as an N row and a P row, each an ordered list of columns, and calls `relatchgen::plan_cell` with its ports. `relatchgen::inverter_rows 4` is an example.

| column | meaning |
|---|---|
| `{diff NET}` | a contacted diffusion column |
| `{diff NET open}` | shared diffusion of a series stack, left uncontacted |
| `{gate NAME NET WIDTH LENGTH}` | a device, with its width and length in um |
| `{gate NAME NET WIDTH LENGTH cut}` | the same, with its gate poly cut from the other row's |
| `{none}` | an empty position: this row has no device under the other row's gate |

Two diffusion columns side by side are a diffusion break. Beside an empty position the diffusion ends in a contacted column on each side, the device that faces it stands alone like a cut gate, and the next device of the row keeps a whole diffusion break from the last one before it. A shared contact lines up with the other row's contact of its net that ends beside an empty position, so the two make a drain column. The k-th gate of the N row lies under the k-th gate of the P row, and both carry one gate net unless both are cut. Gate columns on one net next to each other share a poly strap and one gate contact, and a cut gate joins the gates of its net beside it, but a group never holds cut gates of both rows. The contact of a group with cut gates keeps to its own row's edge of the channel between the rows, so that the cut gates of the other row have room for theirs. An output takes its pin on a drain column, where its N and P contacts meet at a site column, or on a P contact at a site column where it has no drain column, and an input takes its pin over a gate contact of its largest group. The finger tiles set which sizes you can use:

| row | width | length | tile |
|---|---|---|---|
| N | 0.65 um | 0.15 um | rlg12t_nfinger |
| P | 1.30 um | 0.15 um | rlg12t_pfinger |
| N | 0.42 um | 0.18 um | rlg12t_nkeeper |
| P | 0.42 um | 0.18 um | rlg12t_pkeeper |
| N | 0.42 um | 0.15 um | rlg12t_nfinger_narrow |
| P | 0.42 um | 0.15 um | rlg12t_pfinger_narrow |

The placer refuses a device under 0.42 um, a length other than 0.15 um or the keeper length, a size without a finger tile, rows with different gate counts, rows that disagree on the net or the cut of a gate column, a column empty in both rows, an uncontacted column at a row end, a break or an empty position, and a garbled column.

A family may offer more than one column order: `relatchgen::plan_orders` draws the first that routes and fails with every order's message when none does. The clock gate offers four (`relatchgen::clkgate_orders`): the two single orders have 5X + 8 positions, and the two paired orders, which cut each enable NMOS under an extra output PMOS in mirrored pairs of NAND2 fingers, have 4X + 9; the paired orders come first from X = 2. The router closes each net on one trunk of li1 or met1 where it can, else joins its terminals one by one on trunks, and restarts with the net that failed moved to the front. Where every restart fails, it routes again in a maze round: a net that no trunk closes is joined terminal by terminal with the cheapest path of li1 and met1 over a grid (magic/maze.tcl, bounded by a count of expanded nodes), and a net that still fails may take up one net routed before it, which then routes again after it. A net that reaches no gate tries met1 first in that round, to keep the channel for the gate contacts. A cell that routes in the first round is drawn as before the maze round existed. The router spreads apart the gate columns under a net that fails, step by step, then all of them evenly, and stops after `route_trials` trial placements with the net that failed. A gate contact keeps its npc, which the GDS output grows 0.10 um around the licon, 0.235 um from each side edge, half the npc spacing. Each build writes the solved order, spreads and rows to build/records/CELL.tcl, and `make views` copies it to magic/records/. The next build replays a record whose rows match in one trial, and searches again when the rows have changed or the record no longer routes.

### Placer benchmark

`tclsh magic/benchmark.tcl` plans every drawn cell without its record and prints its sites, the column floor of its rows with no spread (the narrowest cell that puts the output on a site column), the trials and the time to plan. This is a benchmark, not a timed test. The run at commit 07a9d6b under `taskset -c 6`, beside other runs on other cores, gave:

| cell | sites | column floor (sites) | trials | time to plan (s) |
|---|---|---|---|---|
| rlg12t__inv_4 | 5 | 5 | 1 | 0.0 |
| rlg12t__dlxtp_1 | 14 | 14 | 1 | 0.8 |
| rlg12t__dlclkp_1 | 21 | 21 | 1 | 1.2 |
| rlg12t__dlclkp_4 | 32 | 31 | 1 | 94.2 |

inv_4's time covers both of its orders, each planned, and its trials are those of the narrower. dlxtp_1, dlclkp_1 and dlclkp_4 route in the maze round at no spread; the trunk router alone had drawn dlxtp_1 in 15 sites with 7 trials and dlclkp_1 in 22 with 9 (the run at commit 431ca84). dlclkp_4's one trial takes most of its time in the trunk round's failed restarts and in the maze round's rip-ups. A build that replays a record plans each cell in one trial. The router keeps its shapes in bins of x, so that a clash check reads only the shapes near its candidate, and reads each bin in place, rejecting a shape by its distance before its net; with a clash check that first copied the near bins into one list, the same plans took 1.6, 2.6 and 161.5 s for dlxtp_1, dlclkp_1 and dlclkp_4 at commit 5f63e52, with the same shapes. The CDL writer never reads these rows, so LVS compares them with the family's own topology.

### Test structures

tests/cases/structures.tcl holds seven structures that the placer draws beside the tap, each with its rows and a separate device list for the CDL writer:

| structure | what it holds |
|---|---|
| ts_steps | a NOR3 whose middle input is a feedback finger, so diffusion goes from wide to narrow and from narrow to wide in both rows |
| ts_tgate | a transmission gate on opposite phases between two inverters, with its phase inverter |
| ts_clkinv | a clocked inverter of feedback fingers, with its phase inverter |
| ts_skew | the clock gate's output stage, a narrow NMOS finger under a unit PMOS finger, after a unit inverter |
| ts_nand | the clock gate's NAND2, with a narrow PMOS on its second input beside a unit PMOS |
| ts_outstage | the clock gate's output stage at X = 1, one narrow NMOS finger under two unit PMOS fingers, so the N row ends before an empty position |
| ts_cutpair | an NMOS on its own input under an extra output PMOS, both gates cut, the pairing that saves a position of dlclkp_4 per enable NMOS in its paired rows |

`make structures` builds them into build/structures/ and judges them with `signoff run signoff/structures.toml --only drc,lvs`. tests/structures then requires a passing drc and lvs item for every structure in the file.

## Characterisation

`make lib` extracts every drawn cell with `signoff extract`, which writes build/extracted/CELL.spice, and characterises that netlist at the three Liberty corners with the kit's combined model library (libs.tech/combined/sky130.lib.spice), read in ngspice's `hsa` compatibility mode, which the kit's start-up file libs.tech/ngspice/spinit and `signoff` set. Without that mode the models give the devices of L = 0.18 um other parameters, such as the latch's feedback. The characteriser is the Python package in char/, run as `python3 -m char lib` and `python3 -m char verilog`.

| corner | model section | VDD | temperature | Liberty file |
|---|---|---|---|---|
| tt | tt | 1.80 V | 25 C | build/lib/rlg12t__tt_025C_1v80.lib |
| ss | ss | 1.60 V | 100 C | build/lib/rlg12t__ss_100C_1v60.lib |
| ff | ff | 1.95 V | -40 C | build/lib/rlg12t__ff_n40C_1v95.lib |

The voltages and temperatures are read from the locked limits, signoff/relatchgen.limits.toml. Each combinational cell and corner is one ngspice process in its own folder, build/char/CELL/CORNER/, which keeps its deck, its output and the measurements as JSON. The process loads the models once and runs every measurement through `.control` loops, changing the input ramp and the load with `alter` and freeing each result with `destroy all`. It runs as `ngspice -D ngbehavior=hsa -b` with `set num_threads=1` and prints its mode, and the characteriser refuses a run whose output shows another mode or none. The latch's ngspice instance sets the mode before it reads its deck and refuses to read it otherwise. The characteriser starts at most as many processes as it has usable cores, so `taskset` limits it too. The combinational tables need no search.

Units and thresholds follow the kit's Liberty: 1 ns, 1 pF, 1 nW, delays between 50% points and slews from 20% to 80% of the swing. The input is a straight ramp whose full length is the table slew divided by 0.6. Each arc gets 7 x 7 tables of delay, transition and internal energy.

| axis | values |
|---|---|
| input slew | 0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743 and 1.5 ns, as in the kit's tables |
| output load | X times the kit's inv_1 load axis, 0.0005 to 0.1812843 pF, so 0.002 to 0.725 pF for inv_4 |

The figures other than the tables are defined as follows.

| figure | definition |
|---|---|
| internal energy | the mean of the charge drawn from VPWR and the charge returned to VGND over the edge, times VDD, less half the load's CV^2 and less leakage over the window |
| pin capacitance | the charge the input source delivers over a whole edge, divided by VDD, at the middle point of the tables; `capacitance` is the greater of rise and fall |
| leakage | VDD times the VPWR current in each input state, at gmin = 1e-15 S so that the solver's conductances do not swamp the devices' own leakage; `cell_leakage_power` is the mean of the states |
| max_capacitance | the greatest load of the table |
| max_transition (output) | the greatest transition of the tables |

A multi-input cell is measured in every side state that lets the input move the output, and each table keeps the slowest. An edge that does not settle within 2% of the rail, or that spans fewer than ten time steps, stops the run with a message, as does a missing or garbled measurement.

### Latches

A latch needs searches, so each latch and corner runs in a Python process of its own (`python3 -m char sequential CELL CORNER`), which drives one ngspice shared-library instance. The instance loads the models once, and every run changes the PWL sources on D and GATE and the load on Q with `alter`, runs one transient and frees it with `destroy all`. The process counts as one of the runs that the usable cores allow, and it writes build/char/CELL/CORNER/run.log and measured.json.

| table | how it is measured |
|---|---|
| D to Q, `combinational`, positive_unate | D rises and falls with GATE high, 7 x 7 over D slew and load |
| GATE to Q, `rising_edge`, non_unate | GATE closes on the old level, D moves, and GATE opens with the table slew, once for each Q edge, 7 x 7 over GATE slew and load |
| D `setup_falling` and `hold_falling` | D rises (rise_constraint) or falls (fall_constraint) at an offset from the closing GATE edge, 3 x 3 over GATE slew (index_1) and D slew (index_2), both 0.01, 0.5 and 1.5 ns as in the kit |
| GATE `min_pulse_width`, high | a GATE pulse of a given width at half swing writes D over the opposite stored level, for each GATE slew of the constraint tables, and the table keeps the greater of both writes |
| internal energy | each Q edge of both arcs, and D (when `!GATE`) and GATE toggling while Q stands, 1-D over the slew, keeping the greater of both stored levels |
| leakage | all six states of D, GATE and Q that the latch can hold |

Every search uses one pass criterion, which char/latch.py states once as CRITERION and every Liberty header repeats. An edge that Q must make ends within 10% of VDD of its new rail, and its 50% point comes no more than 10% of its delay later than the same edge far from the closing GATE edge, or after a wide GATE pulse. Where Q must stand, it stays within 10% of VDD of its rail. This carries the full-pulse criterion of the feedback length study over to a latch, whose output has no pulse to keep whole: the 90% swing and the 10% bound stay, and the pulse width becomes a bound on how late the edge may come. The stated value is the least passing offset or width. `signoff`'s arcs check tries each constraint at one grid point, where the cell must work a little beyond it and be disturbed 30% short of it.

Each search brackets its boundary and then bisects over a fixed count of steps. The first grid point (both slews 0.01 ns) takes its bracket from a coarse search of 6 steps over -1 to 1 ns (or 1 ns above the least pulse width), and every other point takes a bracket around its neighbour's value, 25 ps wide on each side plus half the change of both ramps. A bracket that holds no boundary is widened up to four times, and then the run stops with the name of the search. Each bracket is bisected in 10 steps, to 0.11 ps at the first point and to 1.7 ps or finer elsewhere, unless a bracket had to be widened. Each run starts from the operating point with GATE open on the old level and simulates only the closing edge, the data edge and the settling time, so a corner of dlxtp_1 takes about 650 transients.

A GATE pulse narrower than its ramp cannot reach the rail, so min_pulse_width is at least the ramp (slew / 0.6). At GATE slews of 0.5 and 1.5 ns, dlxtp_1 writes with the narrowest such pulse, so its table holds 0.833 and 2.5 ns there, the same figures as the kit's dlxtp_1.

In a state that GATE does not set, the inner node of each off stack settles only through leakage, with a time constant near a millisecond, so `op` cannot tell the stored level and a short transient reads a current far from the leakage. The characteriser therefore takes the states with GATE high from `op` and holds each stored state for 10 ms with the gear method, which does not ring on long steps, at gmin = 1e-15 S. At tt, the two held states that `signoff`'s arcs check simulates agree with its figures to 0.1%.

The arc windows are those of an inverter with 0.5 ns added for the latch's inner stages. Their time step follows the output alone, because Q is driven by inner nodes whatever the input slew, and it is at least 2 ps. D and GATE capacitance is the greater of rise and fall over every run at the middle slew, with Q moving (D) or standing (both pins).

The Verilog model of each cell, build/verilog/CELL.v, is written from the typical Liberty file. Its function is the Liberty function, and each specify path takes the middle entry (the fourth slew and the fourth load) of the cell_rise and cell_fall tables. The power pins are ports only when `USE_POWER_PINS` is defined, as in the kit's models.

A latch's model holds its state IQ in a reg that takes D while GATE is high, and drives Q from it. Its specify block has the paths `(D => Q)` and `(posedge GATE => (Q +: D))`, a `$setuphold` of each D edge to the falling GATE and a `$width` of the GATE high pulse, each taken from the middle entry of its table (both slews 0.5 ns). A setup or hold may be negative there, as the tables allow.

The run of `make lib` from an empty build folder, with cells, extraction, the three corners of inv_4 and dlxtp_1 and the three Verilog models, takes:

| cores | wall time | source |
|---|---|---|
| 8 (this machine) | 139 s | `make clean; time make lib` in a fresh clone of commit a8931b3 |
| 2 (`taskset -c 0,1`) | 287 s | `make clean; time taskset -c 0,1 make lib` in the same clone |

In those runs each corner of inv_4 took 12 to 17 s, and each corner of dlxtp_1 took 114 to 122 s on 8 cores and 120 to 145 s on 2, of which loading the models is about 10 s. The two-core run wrote the same Liberty files as lib/ holds, byte for byte.

To characterise one cell at one corner while you work, run `python3 -m char lib --cells rlg12t__inv_4 --corners tt`.

## The gated-register block

The gated-register block places and routes the drawn cells, so that the `routed` check of signoff can judge them in a real layout. Its final form is a register bank with a global dlclkp_4, one dlclkp_1 per word and eight dlxtp_1 latches per word. Until the clock gates are drawn, block/gated_register.v holds the buffers of the data bus and one word of latches. The buffers are four words of eight bits, each bit a named pair of rlg12t__inv_4 that drives its own output. The pairs are instantiated, because abc folds a double inversion into a wire. The RTL describes the word of latches as a level-sensitive `always` block that takes the data bus while the port GATE is high, and Yosys maps it to eight rlg12t__dlxtp_1 with `dfflibmap` and the typical Liberty.

| port | width | direction | function |
|---|---|---|---|
| D | 8 | input | data bus |
| GATE | 1 | input | latch enable, high for transparent |
| Q | 32 | output | Q[8w + b] = D[b] through two inv_4, for word w and bit b |
| LATCHED | 8 | output | LATCHED[b] = D[b] latched while GATE is high |

Run `make block`. It builds the cell views first (`make lib`) and stops with a message when a LEF or Liberty file that the block needs is missing. Every run empties build/block/ and then runs these steps:

| step | tool | script | writes in build/block/ |
|---|---|---|---|
| synthesis | Yosys | block/synth.tcl | gated_register.v, synth.log |
| place and route | OpenROAD | block/pnr.tcl | 6_final.odb, 6_final.def, 5_route_drc.rpt, pnr.log |
| route check | Python | block/route_report.py | |
| timing | OpenSTA in OpenROAD | block/sta.tcl | timing.rpt, sta.log |
| GDS | Magic | block/gds.tcl | 6_final.gds, gds.log |

Synthesis maps with the typical Liberty file, the latches with `dfflibmap` and the logic with abc, and stops on a netlist that still holds an `assign` or a cell that the Liberty does not hold, such as a latch that `dfflibmap` could not map. The floorplan is 80 sites by 9 rows (36.80 x 36.72 um) in a die of 46.00 x 44.88 um, with the core origin at (4.60, 4.08) um, so that the rows, the site columns and the 0.34 um tracks line up with the cell pins. tech/tracks.tcl sets the sky130hd tracks, tech/tapcell.tcl places rlg12t__tap_1 at both row ends and staggered with the sky130hd tap distance of 14 um (27.6 um apart in a row, shifted by half that in the next), and tech/pdn.tcl builds met1 rails with 1.60 um met4 and met5 straps. The supply pins VPWR and VGND are on met5. After detailed placement tap_1 fills every gap, because a gap of one or two sites breaks the n-well spacing and leaves a well untied, and it will do so until fill_1 exists. Signals are routed on met1 to met4 with two threads and a fixed seed. The `.ci/run` of commit 8522d10 gave the same DEF on 8 cores and under `taskset -c 0,1`.

The place-and-route step stops on a missing view, a netlist that does not link, an unplaced instance or a placement that check_placement refuses. block/route_report.py then reads the report of `detailed_route -output_drc` and the last violation count in the route log. OpenROAD leaves the report empty for a clean route, so the two must agree, and the route passes only at zero. A missing, garbled or cut-off report or log fails.

Timing is checked against a virtual clock CLK of 5 ns, because no clock gate exists yet, with 1 ns input and output delays, inv_4 driving every input and 10 fF on every output. The latches' GATE comes from a port that carries no clock, so OpenSTA leaves the eight latch D pins and the LATCHED outputs unconstrained (`check_setup -unconstrained_endpoints` lists those 16), and the slack is that of the inverter pairs until the clock gates drive GATE. The wire parasitics are estimated from the global routes saved in the database, with the layer resistance and capacitance of the kit's technology LEF. That nominal RC serves all three corners.

The slack below is from build/block/timing.rpt of the `.ci/run` of commit 67e8846 under `taskset -c 0,1` (2026-12-21), with the 14-site dlxtp_1. Its DEF was byte for byte the one of `make block` on 8 cores at the same views. `make block` with the Liberty of the characteriser of commit ca876eb, which reads the models in the kit's compatibility mode, gave the same slacks, because the inverter pairs' tables and dlxtp_1's pin capacitances did not move.

| corner | worst setup slack | worst hold slack |
|---|---|---|
| tt | 2.827 ns | 2.129 ns |
| ss | 2.753 ns | 2.194 ns |
| ff | 2.861 ns | 2.094 ns |

`make check-block` runs tests/routed, which recomputes the tt slack from the Liberty tables alone. It follows a rising and a falling port edge through the driving inv_4 and the pair, with the pin capacitances of four inv_4 and one dlxtp_1 D as the port's load, the next pin as each other load, and the driving cell started at the table's least slew. On the Liberty of commit 5f63e52 its setup slack of 2.824 ns and hold slack of 2.136 ns (run with `pytest -s tests/routed`) must agree with OpenSTA within 15 ps, where a swapped edge would move them by about 40 ps.

Magic reads the routed DEF with the cell layouts from build/mag/ and the tiles, never with LEF abstracts, and writes the block GDS. It stops when a cell or tile cannot be read. In that run the route had no violation, and the block held 64 inv_4, 8 dlxtp_1 and 288 tap_1 (endcaps, taps and fillers).

## Feedback length study

study/feedback_length/ holds the schematic study that chose the feedback length. It runs a clock gate and a latch with the kit's devices at feedback lengths of 0.15 (a reference), 0.18, 0.25, 0.35 and 0.50 um, at tt and ss, and measures the regeneration time constant, the setup and hold of GATE by three criteria, the write pulse and the spread over 40 mismatch seeds. The document Feedback length in doc/ explains the criteria and how signoff's arcs check judges a constraint, and sets the kit's dlclkp_1 and dlclkp_4 beside our clock gate on the study's bench. report.md holds every figure with the commit it was written at. The study takes about an hour on 7 cores and is not part of CI.

At ss the 0.18 um length gave the narrowest setup and hold window with three sigma of mismatch (166.2 ps, against 196.0 ps at 0.50 um), so tech/template.tcl sets keeper_length to 0.18 um. The characteriser states the latch's setup, hold and pulse width by the study's full-pulse criterion, carried over to a latch (see Characterisation).

## Clock gate

dlclkp_1 and dlclkp_4 are drawn by magic/clkgate.tcl in 21 and 32 sites and pass drc, abutment, lvs, pex, lef and original. Their extracted netlists pass tests/cases/dlclkp_transient.sp at ss and ff (run by `make check-lib`), and `python3 -m study.clock_gate wire` prints the NAND2 output wire a drive of both and fails where they are more than 0.3 fF apart. `python3 -m study.clock_gate extracted` (about 15 minutes on 5 processes, not part of CI) runs the study's gate bench on both as extracted at the five corners and the step-up ring as a mixed ring, prints each figure and each unmet rule, and fails where one is unmet; its pulse ratio, bump and correct ring meet their rules, while C(CLK) per X spreads by up to 11.0% against 5% and the half-finger case of the mixed ring errs by only +3.03%, which stand in signoff/pending. doc/clock_gate.rst, section After extraction, gives the figures. Their Liberty and their place in the block stand in signoff/pending. The clock gate dlclkp_2 exists as a schematic. The CDL writer writes every drive from the catalogue and magic/clkgate.tcl, which gives every size with its reason, and `make schematics` writes them with inv_1 and inv_4 to build/schematic/. doc/clock_gate.rst describes the circuit and the schematic study of study/clock_gate/, which runs every rule of the circuit at five corners with 0.5 fF on each internal net and again with the wiring of the drawn dlxtp_1, beside the kit's dlclkp_1, dlclkp_2 and dlclkp_4. Run it with `make study-clock-gate` (about 42 minutes on 7 processes, not part of CI). It writes study/clock_gate/report.md and summary.json, which name the commit of the runs.

The clock gate has one enable inverter finger and one enable PMOS in its NAND2 at every X. On the schematic, C(CLK) per X is the same at X = 1, 2 and 4, the GCLK pulse is at least 1.0016 times the CLK high phase over the kit's load and slew range, the enable latch's regeneration time constant at X = 2 and 4 is within 3.7% of X = 1, GCLK bumps by at most 2.2% of VDD while gated, and the step-up ring of benches/ring_stepup.sp errs by at most 1.96% with the correct cells and by at least 7.84% with dlclkp_4 at the fingers of dlclkp_2. Every drive's setup is at most 0.68 of the kit's with 0.5 fF on each internal net, and every hold is negative. With the drawn latch's wiring the rising setup of dlclkp_4 is 1.30 times the kit's at tt, against 0.8, and stands in signoff/pending. These figures are from the study's run with the code of commit 8c57a63.

study/enable_spread/ measures the spread of the clock gate's setup and hold under the kit's mismatch sections, over 40 seeds at tt and ss, beside the kit's dlclkp_1 and dlclkp_4, with each stage's share from threshold sensitivities and a trade of the sizes tried. It chose the two-finger GATE inverter of magic/clkgate.tcl. Run it with `make study-enable-spread` (about two hours on 8 cores, not part of CI). The Clock gate document in doc/ gives its results in the section Spread under mismatch.

## Sign-off

signoff/relatchgen.toml includes signoff/relatchgen.limits.toml, an exact copy of the locked limits, and lists the cells, their views, the Liberty file of each corner and the `[[rebuilt]]` pairs. Run it whole with `make signoff`, or one group while you work:

```
signoff run signoff/relatchgen.toml --only models -v
```

The checks drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, lock, rebuilt and routed pass for inv_4, dlxtp_1 and tap_1. For dlxtp_1 the arcs check simulates each delay and slew table, the setup and hold of both D edges and the GATE pulse width at one grid point, the pin capacitances, three leakage states and the energy of each pin, at tt, ss and ff. `[routed]` names the block of `make block`, and the routed check passes its KLayout and Magic DRC and its LVS. The specification's rows are open, each with its reason in signoff/pending. That file also lists every cell, bench, study, view and fault of the specification that is not built yet. The sf and fs corners have no Liberty, so signoff runs only the logic check there.

### CI on two cores

`make test` runs its steps in order and prints the time each took, and `make cells` prints the Magic time of each cell. The times below are from the `.ci/run` of commit ed5617f on a fresh clone, under `taskset -c 0,1` with HOME empty (2026-12-21), beside the budget of each step on two cores.

| step | what it runs | time | budget |
|---|---|---|---|
| install | Debian and Python packages, tool checks | 4 s | 3 min with the unit tests |
| unit | tcltest with the placer, the router on the structures, the maze round, the latch and the records, and the clock gate's rows and CDL, the listed misses, pytest of the characteriser, the build refusals, the block scripts and the studies, with the cross-check decks of both studies | 100 s | |
| cells | Magic, one run per cell, each replaying its record: inv_4 1 s, dlxtp_1 2 s, dlclkp_1 2 s, dlclkp_4 53 s, tap_1 0 s | 57 s | 3 min with the extraction and the structures |
| structures | Magic on the seven test structures, each searched as it has no record, their drc and lvs | 23 s | |
| lib | `signoff extract`, three corners of inv_4 and dlxtp_1, Verilog | 203 s | 8 min |
| check-lib | the inv_4 delay deck, the latch setup deck at tt, the latch hold search at ss, the latch and clock gate transient decks at ss and ff, the place-and-route and GDS refusals | 147 s | |
| block | Yosys, OpenROAD, timing, Magic GDS | 9 s | 5 min |
| check-block | the tt slack against the Liberty tables | 1 s | |
| signoff | `signoff run` whole, with dlclkp_1 and dlclkp_4 in the library | 47 s | 30 min |
| total | | 591 s | 53 min |

The total is the wall time of `.ci/run`, and the install time is the rest of it after the steps. The same steps vary between runs on this machine: the `.ci/run` of commit 67e8846 took 239 s for unit and 96 s for cells, with dlclkp_4's Magic at 91 s, over their shared 3 min, and the run of commit 380b688 162 s and 92 s. The characteriser and every deck of tests/built set one ngspice thread (finding MK2 of the review table). In the lib step each corner of dlxtp_1 takes about two minutes of one core, so the three corners of one latch fill about half of the two cores' 8 min, and two more sequential cells at that cost would pass it (finding LC4 of the review table). The clock gates are not characterised yet. The clock gate study is not part of CI, and the mismatch step of the budget does not exist yet.

## Tests

`make unit` runs the tcltest cases in tests/ and then the listed misses of tests/misses.tcl in one process, beside the pytest cases in tests/char/, tests/make/, tests/block/ and tests/study/ in another, prints the Tcl output after pytest's and fails if either fails. Run side by side, the two took 157 s on two cores (`taskset -c 2,3 make unit` at commit a0495f4), against 239 s one after the other in the CI run of commit 67e8846. The tcltest cases cover the inverter plans for drives 1 to 8 (finger and contact counts, no li1 of another net within 0.17 um of pin A, Y on a drain at a site column), the placer's refusals and tiles (tests/placer.test: widths 0.41 and 0.415 um, a length of 0.17 um, a size with no tile, rows that disagree on gate count, gate net or cut, garbled and misplaced columns, a net that nothing drives, a supply contact in the wrong row, nets that differ only in case, empty positions (a device facing one stands alone with no tile under it, the diffusion ends in a contact on each side, the next device keeps a whole break from the last, a column empty in both rows, a garbled empty position, an open or broken end beside one and a stray diffusion column between two are refused), a contact lined up with the other row's end contact beside an empty position and two free contacts left in the middle of their ranges, the keeper tiles, the narrow contact, the 0.075 um poly spacing and the 0.25 um diffusion past the wider gate at every width change in both orders and rows, and the gate pitches), the router (tests/router.test: li1 and met1 spacing at and one grid step past the rule, touching shapes, corners, notch filling within a net and never across nets, cuts of one net at and under the cut spacing, the crossing phase of ts_tgate, ts_clkinv and dlxtp_1 on met1 with no li1 near an input pin, a cell refused when it may not spread, a cell stopped after its count of trials with the net named, the second column order taken when the first cannot route and every order's message when none can, recorded spreads replayed in one trial and rows that no longer match their record searched again, a record read back, missing, garbled or with a spread off the unit grid, a gate contact's npc at and one grid step inside its clearance from either side edge, a cut gate joining its net's gates beside it and cut gates of both rows kept in two groups, the contact of a cut group at its own row's edge of the channel, a net that no trunk closes closed on a maze path that fits its store, a maze search stopped at its count of nodes, a path's end on its net's wire at and one grid step past a whole line width, an output's pin on a P contact where it has no drain column, a pin's access track, and an input pin over its largest group), the CDL of dlxtp_1 against tests/cases/rlg12t__dlxtp_1.cdl and the latch at drive 2, the CDL of dlclkp_1 against tests/cases/rlg12t__dlclkp_1.cdl and the clock gate's finger counts at drives 1, 2 and 4, with one enable inverter finger and one narrow enable PMOS at each, its CLK pin on CKN and the NAND2 only, its latch unchanged from X = 1 to 4, a finger tile for every device and a refused drive of 0, the clock gate's rows in every column order at drives 1, 2 and 4 (5X + 8 positions in the single orders and 4X + 9 in the paired ones, the CDL's devices on their gate nets at their sizes and no other), the column floor of dlclkp_4's rows in each order and a refused order, the pin check (a pin exactly 0.04 um past the via, one grid step short above it or in width, off a site column, on a track in only one row orientation, and garbled), refused drives (0, 2.5 and none), refused and accepted device widths (0.41, 0.415 and 0.42 um), the CDL of inv_4 against tests/cases/rlg12t__inv_4.cdl, garbled catalogues and unknown cells. The pytest cases cover the characteriser: Liberty functions, the table axes and a slew or load just past them, every missing or garbled ngspice measurement, a batch run whose output shows another mode than the kit's `hsa` or none, an ngspice instance with the mode unset or another, which must refuse to read its deck, unsettled and coarsely stepped edges, the energy of one point against a hand calculation, the slowest side state and the greater of rise and fall in either order, the Liberty reader, and the Verilog delays. tests/char/test_waves.py covers the waveform measurements and the bisection (either side passing, its step count, a bracket with no boundary), each with garbled inputs. tests/char/test_latch.py covers the latch: the bracketed search on a pass function with a known boundary (its step count, a bracket widened downwards and upwards, one that finds no boundary after four widenings, and the pulse-width floor), the grid's brackets from each neighbour, the criterion just inside and just past each of its limits (an edge 1.099 and 1.101 times its reference delay, Q ending 0.099 and 0.101 of VDD from its rail, and a glitch of 0.099 and 0.101 of VDD), garbled waveforms, the greater of two values in either order (the pulse width of both writes, the D capacitance of the arc and of a stored state, and the energy of both stored levels), missing, garbled and misshapen measurements, axes past the tables, and a constraint slew past the tables, which stops before ngspice starts. The same file runs the bench on a stand-in for ngspice, which must refuse a missing vector and a transient that stopped early, and tests/char/test_characterise.py refuses a sequential run that fails, one at an unknown corner or without a netlist, and measurements that are missing or not JSON. tests/char/test_verilog.py also covers the latch model: its state, its paths, the setup and hold of each D edge from its own table, and refusals of a garbled latch. The cases in tests/study/ cover the feedback length study's scans, regeneration fit, spread and window choice (in either order), each with garbled inputs. tests/study/test_kit_column.py runs the study's kit job on a stand-in bench, which must keep a criterion without a boundary as none with its reason and refuse a latch node that does not follow GATE, and it refuses a missing or garbled kit result and checks which of our runs and corners the report sets beside the kit's. tests/study/test_clock_gate.py covers the clock gate study: C(CLK) per X from a known charge and from a 20 fF capacitor standing in for dlclkp_2 on the study's bench, which must measure 10 fF per X and neither 5 nor 20 fF, the spread of C(CLK) just inside and just past 5% in either order, the pulse ratio just past 1.0 on either side and a runt counted as width 0, the worst pick over loads, slews and corners in three orders, the time constant of X = 2 or 4 just inside and just past 5% of X = 1 in either order with a missing or garbled fit refused, the setup just inside and past 0.8 of the kit's, a hold just above zero against a negative kit hold, a kit figure with no boundary compared at the least load and listed by the report, the least allowance that gives the kit a boundary in either order, the middle loads just inside and past one bisection step over the least load, the gated bump just under and past 10% of VDD, the ring error from a known pair of periods in both orders, missing, repeated, garbled and non-finite figures of the ring deck, and the wiring of the drawn latch mapped onto the clock gate, with an unknown net refused. tests/study/test_enable_spread.py covers the enable latch spread study: the sigma of a four-value sample against its hand calculation, a failed or missing seed that fails its sample, the variance shares of a made-up set of terms and of a sampled linear sum, the agreement just inside and past 20% on both sides, the greatest and least picks in either order, the linear prediction of a made-up sample, the seeds under a pulse ratio of 1.0, the device and stage of each CDL line with garbled and unknown ones refused, the variant writer, and a threshold answer of ngspice that is missing or garbled. tests/study/test_threshold_spread.py reads the threshold offsets of three device sizes over ten seeds from ngspice and compares their sigma with the study's (0.7 to 1.4, so a factor of 2 fails), and tests/study/test_enable_spread_hand.py compares the study's sigma at a 1.5 ns CLK slew with CKN's threshold sigma over the CLK ramp rate. tests/study/test_clock_load_hand.py compares the study's C(CLK) of dlclkp_1 at tt with a hand calculation from the gate areas on CLK in its CDL and the models' oxide and overlap capacitance (within 30%, so a factor of 2 fails). tests/study/test_clock_gate_crosscheck.py runs tests/cases/dlclkp_1_tt_crosscheck.sp, a plain ngspice deck, and compares its GCLK pulse width within 1.5 ps and its FO3 delays and energy per cycle within 3% with the study's figures. It also runs tests/cases/dlclkp_1_tt_tau.sp, which bisects the enable latch's decision boundary in ngspice's own control loop and takes the time constant from two leads past it (within 5% of the study's fit), and tests/cases/dlclkp_4_ss_bump.sp, the gated bump of dlclkp_4 at ss (within 10%). tests/study/test_crosscheck.py simulates tests/cases/study_gate_setup.sp, a plain ngspice deck, 2% on either side of the feedback length study's half-swing and full-pulse setup at tt and the chosen length, and both must fall on the right side. The cases in tests/make/ build inv_4 from a copy of the sources, then break the copy: PDK_ROOT unset or pointing at an empty folder, an empty Magic rcfile, a missing tile and a cut-off tile must each stop the build with its message. tests/make/test_default_goal.py runs `make -n` in a copy of the sources and requires the block's place and route before the whole signoff run. It applies tests/faults/make_all_without_block.patch, a deliberate test bug that drops the block from the default goal, to a copy and must then fail, as must a garbled Makefile, a dry run without either step and one with signoff first. The cases in tests/block/ read detailed-route reports and logs: a clean route passes, while one violation, a garbled or cut-off report, a missing report or log, a log with no finished route and a report whose count disagrees with the log fail. They also run block/synth.tcl with Yosys on the committed typical Liberty, which must map the block to 64 inv_4 and, from the RTL's latch, 8 dlxtp_1, and refuse a missing Liberty or RTL file, an unknown cell, a double inversion left to abc and a cell that the Liberty does not hold.

`make check-lib` also runs tests/built/test_dlxtp1_transient.py, the latch's transient at ss and ff (see The D latch), and tests/built/test_dlclkp_transient.py, the clock gates' transient at ss and ff (doc/clock_gate.rst, section After extraction). They share tests/built/spice_measures.py, which runs their decks and reads their measurements; tests/built/test_spice_measures.py requires it to refuse a missing measurement and a garbled one in the output of either deck. tests/study/test_clock_gate.py also covers the NAND2 output wire a drive: a spread just inside and just past 0.3 fF with either drive the wider, a hand sum of three capacitors, and a netlist without nb, a garbled capacitor, one drive alone and a missing netlist, which fail; the library of the extracted study, which takes the drawn gates as extracted and wires dlclkp_2, and refuses a missing extracted gate; and the extracted study's summary on made-up results, which meets every rule just inside its limit and lists each one just past it (the C(CLK) spread past 5% with either drive the larger, a pulse under 1.0, a bump of 10% of VDD, a correct ring past 2% and a half-finger ring within 4%), and fails on a missing or garbled result.

tests/built/test_dlxtp1_setup.py reads the setup of a falling D at tt (GATE slew 0.01 ns, D slew 0.5 ns) from the built Liberty and runs tests/cases/dlxtp_1_tt_setup.sp, a plain ngspice deck that states the criterion in its comments, with D moving 4% earlier and 4% later than that setup, and once far ahead of GATE for the reference delay. The earlier run must pass and the later one fail, and the setup of a rising D at the same point must differ from it by more than twice that margin, so a factor of 2 or a swapped edge fails. At this point the setup is bounded by Q's swing (Q falls and springs back), not by its push-out.

tests/built/test_dlxtp1_ss_hold.py searches the hold of a falling D at ss (1.60 V, 100 C) with tests/cases/dlxtp_1_ss_hold.sp, a plain ngspice deck that states the Liberty header's criterion for an output that must stand, at two grid points of the committed Liberty (GATE 1.5 ns with D 0.5 ns, and GATE 0.5 ns with D 0.01 ns). It bisects the offset over 0 to 128 ps in 8 steps, to 0.5 ps, and each searched hold must lie within 5% or 2 ps, whichever is greater, of the Liberty value in lib/. Its own cases try the criterion 0.0001 V either side of the band, a missing or garbled least Q, and the search on a stand-in for ngspice with a different boundary at each point and with none in the bracket. The run of `pytest -s tests/built/test_dlxtp1_ss_hold.py` at commit d576a70 searched 56.5 and 55.5 ps, and the Liberty of the characteriser of commit ca876eb states 56.3 and 55.8 ps. Run without the mode, the same deck gave 63.0 and 58.0 ps, within 0.5 ps of the characteriser's own search without it, and the Liberty made without the mode (63.1 and 58.5 ps) fails the test.

Every deck of tests/built runs as `ngspice -D ngbehavior=hsa -b`, the kit's compatibility mode, sets one ngspice thread and prints its mode, and tests/built/spice_measures.py refuses a log that shows another mode or none.

tests/misses.tcl runs each listed miss, a case that fails today and stays in. It prints the miss and its reason, and it fails when a miss passes, so that it leaves the list, or when it fails with another message than the listed one.

`make structures` runs after `make cells` and judges the test structures (see Building a cell).

`make check-lib` runs tests/built after `make lib`. It simulates tests/cases/inv_4_tt_delay.sp, an ngspice deck written apart from the characteriser, and compares its rise and fall delays of inv_4 at tt (slew 0.0531329 ns, load 0.0380825 pF) with the Liberty tables within 2%. The two delays differ by more than 8% there, so a swapped edge or a factor of 2 fails it.

It also runs block/pnr.tcl and block/gds.tcl on the built views in a scratch folder. The place-and-route script must stop on a missing cell LEF, Liberty, netlist, SDC, site LEF or kit and on an unknown cell. The GDS script must write the GDS of tests/cases/two_cells.def from the .mag layouts and stop on a missing or garbled cell layout and on a missing tile.

`make check-block` runs tests/routed after `make block`, which compares the block's tt slack with the Liberty tables (see the block section above).

Inputs the project writes are in tests/cases/, and files that tools wrote, such as OpenROAD route logs, are in tests/fixtures/ with their origin.

## Folders

| folder | holds |
|---|---|
| tech/ | template.tcl, the site LEF, and tracks.tcl, tapcell.tcl and pdn.tcl for OpenROAD |
| tiles/ | leaf tiles (.mag): unit and feedback NMOS and PMOS fingers, wide and narrow contact columns, gate contact, li1 to met1 jumpers, rail contact, taps and site hints |
| magic/ | the Tcl package `relatchgen` |
| char/ | the characteriser: decks, the latch's searches, waveform measurements, the Liberty and Verilog writers |
| cdl/, lef/, lib/, verilog/ | committed views |
| block/ | the gated-register RTL and SDC, the Yosys, OpenROAD and Magic scripts and the route report reader |
| signoff/ | the configuration, the locked limits and the open items |
| study/ | the feedback length study, the clock gate study and the enable latch spread study, each with its report |
| benches/ | the ngspice decks of the specification's benches, so far ring_stepup |
| doc/ | the review table (design_review.rst), the clock gate's circuit and study (clock_gate.rst) and the feedback length study with the kit's column (feedback_length.rst) |
| tests/ | tcltest and pytest cases, their inputs in tests/cases/ and deliberate test bugs in tests/faults/ |
