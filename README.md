# relatchgen

relatchgen is a 12-track standard-cell library of latches and integrated clock gates for SKY130 (sky130A). A Tcl package run by Magic draws every cell from hand-placed leaf tiles, so a drive of strength X is X unit fingers. The same build writes the LEF and CDL views, and the sign-off command `signoff` judges the result.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is on the list of open items in signoff/pending.

## Getting started

You need Magic 8.3, Netgen, KLayout, ngspice, tcllib and the sky130A kit under `$PDK_ROOT`, and the sign-off tool `signoff` on your PATH. On a fresh machine these two commands are the whole set-up:

```
make          # build every drawn cell, then run signoff on it
make test     # unit tests, every cell from source, then the whole sign-off run
```

CI runs `bash .ci/run`, which installs the Debian packages it uses, calls `make test` and prints signoff/pending and the verdict line.

## Cells

| cell | function | state |
|---|---|---|
| rlg12t__inv_4 | Y = !A | drawn |
| rlg12t__tap_1 | ties VPWR to the n-well and VGND to the substrate | drawn |
| rlg12t__dlxtp_1 | D latch, transparent while GATE is high | not drawn yet |
| rlg12t__dlclkp_1, _2, _4 | clock gate, GCLK = CLK & latched GATE | not drawn yet |
| rlg12t__inv_1, buf_2, conb_1, fill_1, dlxtn_1 | batch 2 | not drawn yet |

The catalogue cells.yaml lists every cell with its family, drive, pins, Liberty function and batch. A cell marked `built: false` is refused by the generator until its family is drawn.

Pin names follow sky130_fd_sc_hd, so you can swap a kit cell for one of ours in a netlist. Every logic cell has the ports VPWR, VGND, VPB (n-well) and VNB (substrate). The cells hold no well ties, so a row needs rlg12t__tap_1.

### Area

| cell | sites | area | source |
|---|---|---|---|
| rlg12t__inv_4 | 5 | 9.384 um2 (2.30 x 4.08 um) | figure `rlg12t__inv_4.area_um2` of `signoff run signoff/relatchgen.toml`, in the `.ci/run` of commit 5e7a688 on a fresh clone (2026-12-19) |
| sky130_fd_sc_hd__inv_4 | 5 | 6.26 um2 (2.30 x 2.72 um) | the kit's LEF |

Both inverters are five sites wide, so the difference is the 12-track height against the kit's 2.72 um.

## The template

tech/template.tcl holds every number of the 12-track template once, and both Magic and the OpenROAD scripts source it. The site `unit12t` (0.46 x 4.08 um) is in tech/unit12t.lef.

| item | value |
|---|---|
| cell height | 4.08 um, 12 tracks of 0.34 um |
| rails | met1, 0.48 um wide, centred on y = 0 (VGND) and y = 4.08 um (VPWR) |
| n-well and implant boundary | y = 2.04 um, across the full cell width |
| signal pins | li1, centred on a site column (x = 0.23 + 0.46 i) over a track crossing (y = 0.17 + 0.34 j) |
| devices | sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt, drawn as scnmos and scpmoshvt |
| unit finger | NMOS 0.65 um, PMOS 1.30 um, L = 0.15 um (0.50 um for keepers and feedback) |
| least device width | 0.42 um |

The generator and the CDL writer refuse a device narrower than 0.42 um, because Magic extracts a narrower scnmos as sky130_fd_pr__special_nfet_01v8, another device class.

### Layout of a logic cell

Gates are placed at a 0.44 um pitch with a contact column between each pair. The outer contact columns sit at least 0.26 um inside the cell edge (0.27 um in inv_4), so diffusion in abutted cells keeps its 0.27 um spacing. The output is a li1 band at y = 1.53 um across the whole cell, and each input is a poly contact at y = 1.95 um on a site column that is a li1 space away from every drain. Each site carries the tile rlg12t_site, whose mask hints give nsdm below the boundary, psdm and hvtp above it, and areaid.sc over the whole site. The tap cell reverses the implants around its taps and keeps them 0.38 um from the boundary, so that no implant of a neighbour meets one of its own type at a corner.

## Building a cell

`make cells` runs Magic once per drawn cell, each in its own folder under build/work/, and at most `nproc` at a time. Each run writes:

| view | path | committed |
|---|---|---|
| layout, tiles kept as subcells | build/mag/CELL.mag | no |
| GDS | build/gds/CELL.gds | no |
| LEF (`lef write`, pins not hidden) | build/lef/CELL.lef | lef/ |
| CDL, from the catalogue and the family topology | build/cdl/CELL.cdl | cdl/ |

The CDL writer never reads the layout, so LVS compares two separate descriptions of the wiring. `make views` copies the LEF and CDL views into lef/ and cdl/. CI never runs it, so the `rebuilt` check of signoff compares the committed views with fresh ones. Run `make views` and commit the result whenever you change a cell.

To build one cell, run `make build/mag/rlg12t__inv_4.mag`.

## Sign-off

signoff/relatchgen.toml includes signoff/relatchgen.limits.toml, an exact copy of the locked limits, and lists the cells, their views and the `[[rebuilt]]` pairs. Run it whole with `make signoff`, or one group while you work:

```
signoff run signoff/relatchgen.toml --only drawn -v
```

The checks drc, abutment, lvs, pex, lef, original, lock and rebuilt pass for inv_4 and tap_1. The models checks (logic, liberty, arcs), the routed block and the specification's rows are open, each with its reason in signoff/pending. That file also lists every cell, bench, view and fault of the specification that is not built yet.

## Tests

`make unit` runs the tcltest cases in tests/. They cover the finger plans for drive 1 and 4, refused drives (0, 2.5 and none), refused and accepted device widths (0.41, 0.415 and 0.42 um), the CDL of inv_4 against tests/cases/rlg12t__inv_4.cdl, garbled catalogues and unknown cells. Inputs the project writes are in tests/cases/.

## Folders

| folder | holds |
|---|---|
| tech/ | template.tcl and the site LEF |
| tiles/ | leaf tiles (.mag): NMOS and PMOS fingers, contact columns, gate contact, rail contact, taps and site hints |
| magic/ | the Tcl package `relatchgen` |
| cdl/, lef/ | committed views |
| signoff/ | the configuration, the locked limits and the open items |
| docs/ | the review table |
| tests/ | tcltest cases and their inputs |
