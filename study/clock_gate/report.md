# Clock gate study: results

Written by `python3 -m study.clock_gate report` from the runs in build/study/clock_gate/ at commit 8c57a63. To change it, run the study again.

## Wiring

The drawn-wiring runs put the extracted wiring of each dlxtp_1 net on its counterpart in the clock gate (every coupling counted as a capacitor to VGND). The enable and NAND2 outputs take the greatest latch net per NAND2 finger, and the NAND2 series nodes take the latch's nx.

| dlxtp_1 net | wiring (fF) |
|---|---|
| db | 1.864 |
| gn | 1.502 |
| gp | 1.109 |
| m | 1.212 |
| nx | 0.035 |
| px | 0.551 |
| s | 2.345 |

## C(CLK) per X

Charge into CLK over a 0.1 ns edge, the mean of rise and fall, over VDD and X, with GCLK at 0.5 fF. The spread is the greatest over the least, less one.

| netlist | corner | GATE | X = 1 (fF) | X = 2 (fF) | X = 4 (fF) | spread (%) |
|---|---|---|---|---|---|---|
| ours, 0.5 fF a net | tt | high | 4.75 | 4.75 | 4.75 | 0.0 |
| ours, 0.5 fF a net | tt | low | 4.12 | 4.12 | 4.12 | 0.0 |
| ours, 0.5 fF a net | ss | high | 4.63 | 4.63 | 4.63 | 0.0 |
| ours, 0.5 fF a net | ss | low | 4.04 | 4.04 | 4.04 | 0.0 |
| ours, 0.5 fF a net | ff | high | 4.84 | 4.84 | 4.84 | 0.0 |
| ours, 0.5 fF a net | ff | low | 4.18 | 4.18 | 4.18 | 0.0 |
| ours, 0.5 fF a net | sf | high | 4.69 | 4.69 | 4.69 | 0.0 |
| ours, 0.5 fF a net | sf | low | 4.03 | 4.03 | 4.03 | 0.0 |
| ours, 0.5 fF a net | fs | high | 4.83 | 4.83 | 4.83 | 0.0 |
| ours, 0.5 fF a net | fs | low | 4.23 | 4.23 | 4.23 | 0.0 |
| ours, drawn latch wiring | tt | high | 4.75 | 4.75 | 4.75 | 0.0 |
| ours, drawn latch wiring | tt | low | 4.11 | 4.11 | 4.11 | 0.0 |
| ours, drawn latch wiring | ss | high | 4.63 | 4.63 | 4.63 | 0.0 |
| ours, drawn latch wiring | ss | low | 4.03 | 4.03 | 4.03 | 0.0 |
| ours, drawn latch wiring | ff | high | 4.84 | 4.84 | 4.84 | 0.0 |
| ours, drawn latch wiring | ff | low | 4.17 | 4.17 | 4.17 | 0.0 |
| ours, drawn latch wiring | sf | high | 4.69 | 4.69 | 4.69 | 0.0 |
| ours, drawn latch wiring | sf | low | 4.02 | 4.02 | 4.02 | 0.0 |
| ours, drawn latch wiring | fs | high | 4.83 | 4.83 | 4.83 | 0.0 |
| ours, drawn latch wiring | fs | low | 4.22 | 4.22 | 4.22 | 0.0 |
| kit, extracted | tt | high | 4.65 | 2.32 | 1.38 | 236.1 |
| kit, extracted | tt | low | 4.34 | 2.17 | 1.27 | 242.0 |
| kit, extracted | ss | high | 4.56 | 2.27 | 1.36 | 235.4 |
| kit, extracted | ss | low | 4.26 | 2.13 | 1.25 | 241.3 |
| kit, extracted | ff | high | 4.72 | 2.35 | 1.40 | 236.8 |
| kit, extracted | ff | low | 4.41 | 2.20 | 1.29 | 242.7 |
| kit, extracted | sf | high | 4.63 | 2.31 | 1.38 | 236.3 |
| kit, extracted | sf | low | 4.31 | 2.15 | 1.26 | 242.2 |
| kit, extracted | fs | high | 4.69 | 2.34 | 1.40 | 236.0 |
| kit, extracted | fs | low | 4.39 | 2.19 | 1.28 | 241.9 |

## GCLK pulse over the CLK high phase

GATE held high, 10 ns period. Each entry is the least ratio over the least and greatest load of the kit's table for that X and CLK slews of 0.01 and 1.5 ns.

| netlist | X | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| ours, 0.5 fF a net | 1 | 1.0027 | 1.0025 | 1.0033 | 1.0036 | 1.0019 |
| ours, 0.5 fF a net | 2 | 1.0026 | 1.0024 | 1.0032 | 1.0035 | 1.0019 |
| ours, 0.5 fF a net | 4 | 1.0026 | 1.0025 | 1.0032 | 1.0034 | 1.0019 |
| ours, drawn latch wiring | 1 | 1.0028 | 1.0021 | 1.0038 | 1.0039 | 1.0017 |
| ours, drawn latch wiring | 2 | 1.0027 | 1.0020 | 1.0038 | 1.0039 | 1.0016 |
| ours, drawn latch wiring | 4 | 1.0027 | 1.0020 | 1.0037 | 1.0039 | 1.0016 |
| kit, extracted | 1 | 0.8751 | 0.8311 | 0.8646 | 0.8229 | 0.9205 |
| kit, extracted | 2 | 0.8817 | 0.8386 | 0.8718 | 0.8338 | 0.9232 |
| kit, extracted | 4 | 0.9009 | 0.8668 | 0.8961 | 0.8598 | 0.9367 |

Loads that hold the pulse rule where the greatest does not:

| netlist | X | corner | CLK slew (ns) | load (pF) |
|---|---|---|---|---|
| kit, extracted | 1 | tt | 0.01 | 0.0011 |
| kit, extracted | 1 | tt | 1.5 | 0.0749 |
| kit, extracted | 1 | ss | 0.01 | none |
| kit, extracted | 1 | ss | 1.5 | 0.0380 |
| kit, extracted | 1 | ff | 0.01 | 0.0017 |
| kit, extracted | 1 | ff | 1.5 | 0.0797 |
| kit, extracted | 1 | sf | 0.01 | 0.0041 |
| kit, extracted | 1 | sf | 1.5 | 0.1023 |
| kit, extracted | 1 | fs | 0.01 | none |
| kit, extracted | 1 | fs | 1.5 | none |
| kit, extracted | 2 | tt | 0.01 | 0.0051 |
| kit, extracted | 2 | tt | 1.5 | 0.1608 |
| kit, extracted | 2 | ss | 0.01 | none |
| kit, extracted | 2 | ss | 1.5 | 0.0824 |
| kit, extracted | 2 | ff | 0.01 | 0.0074 |
| kit, extracted | 2 | ff | 1.5 | 0.1689 |
| kit, extracted | 2 | sf | 0.01 | 0.0143 |
| kit, extracted | 2 | sf | 1.5 | 0.2115 |
| kit, extracted | 2 | fs | 0.01 | none |
| kit, extracted | 2 | fs | 1.5 | none |
| kit, extracted | 4 | tt | 0.01 | 0.0183 |
| kit, extracted | 4 | tt | 1.5 | 0.3455 |
| kit, extracted | 4 | ss | 0.01 | none |
| kit, extracted | 4 | ss | 1.5 | 0.2266 |
| kit, extracted | 4 | ff | 0.01 | 0.0402 |
| kit, extracted | 4 | ff | 1.5 | 0.3614 |
| kit, extracted | 4 | sf | 0.01 | 0.0283 |
| kit, extracted | 4 | sf | 1.5 | 0.3931 |
| kit, extracted | 4 | fs | 0.01 | none |
| kit, extracted | 4 | fs | 1.5 | 0.1849 |

## Setup and hold of GATE

Full-pulse criterion at the least CLK slew (0.01 ns) and the least and greatest load of each X. A pulse counts as whole from the share of the CLK high phase given as the allowance on. GATE slew 0.053 ns. A dash is a search in which no offset passed.

| netlist | allowance | corner | load X = 1 / 2 / 4 (pF) | case | X = 1 (ps) | X = 2 (ps) | X = 4 (ps) |
|---|---|---|---|---|---|---|---|
| ours, 0.5 fF a net | 0% | tt | 0.0005 / 0.0005 / 0.0005 | setup_rise | 86.6 | 91.9 | 104.4 |
| ours, 0.5 fF a net | 0% | tt | 0.0005 / 0.0005 / 0.0005 | setup_fall | 78.4 | 87.5 | 100.0 |
| ours, 0.5 fF a net | 0% | tt | 0.0005 / 0.0005 / 0.0005 | hold_fall | -46.2 | -53.7 | -57.2 |
| ours, 0.5 fF a net | 0% | tt | 0.0005 / 0.0005 / 0.0005 | hold_rise | -43.8 | -45.6 | -46.6 |
| ours, 0.5 fF a net | 0% | tt | 0.152903 / 0.295725 / 0.508127 | setup_rise | 44.4 | 45.9 | 46.9 |
| ours, 0.5 fF a net | 0% | tt | 0.152903 / 0.295725 / 0.508127 | setup_fall | 50.9 | 64.4 | 81.6 |
| ours, 0.5 fF a net | 0% | tt | 0.152903 / 0.295725 / 0.508127 | hold_fall | -46.2 | -54.1 | -57.5 |
| ours, 0.5 fF a net | 0% | tt | 0.152903 / 0.295725 / 0.508127 | hold_rise | -43.8 | -45.6 | -46.6 |
| ours, 0.5 fF a net | 0% | ss | 0.0005 / 0.0005 / 0.0005 | setup_rise | 137.5 | 145.6 | 164.4 |
| ours, 0.5 fF a net | 0% | ss | 0.0005 / 0.0005 / 0.0005 | setup_fall | 107.5 | 121.6 | 138.4 |
| ours, 0.5 fF a net | 0% | ss | 0.0005 / 0.0005 / 0.0005 | hold_fall | -59.1 | -69.7 | -75.9 |
| ours, 0.5 fF a net | 0% | ss | 0.0005 / 0.0005 / 0.0005 | hold_rise | -66.2 | -67.8 | -68.4 |
| ours, 0.5 fF a net | 0% | ss | 0.152903 / 0.295725 / 0.508127 | setup_rise | 66.6 | 68.1 | 69.1 |
| ours, 0.5 fF a net | 0% | ss | 0.152903 / 0.295725 / 0.508127 | setup_fall | 66.6 | 85.9 | 111.2 |
| ours, 0.5 fF a net | 0% | ss | 0.152903 / 0.295725 / 0.508127 | hold_fall | -59.1 | -69.7 | -75.9 |
| ours, 0.5 fF a net | 0% | ss | 0.152903 / 0.295725 / 0.508127 | hold_rise | -66.2 | -67.8 | -68.4 |
| ours, 0.5 fF a net | 1% | tt | 0.0005 / 0.0005 / 0.0005 | setup_rise | 52.5 | 56.2 | 63.4 |
| ours, 0.5 fF a net | 1% | tt | 0.0005 / 0.0005 / 0.0005 | setup_fall | 78.4 | 87.5 | 100.0 |
| ours, 0.5 fF a net | 1% | tt | 0.0005 / 0.0005 / 0.0005 | hold_fall | -46.2 | -53.7 | -57.2 |
| ours, 0.5 fF a net | 1% | tt | 0.0005 / 0.0005 / 0.0005 | hold_rise | -43.8 | -45.6 | -46.6 |
| ours, 0.5 fF a net | 1% | tt | 0.152903 / 0.295725 / 0.508127 | setup_rise | 44.1 | 45.9 | 46.9 |
| ours, 0.5 fF a net | 1% | tt | 0.152903 / 0.295725 / 0.508127 | setup_fall | 50.9 | 64.4 | 81.6 |
| ours, 0.5 fF a net | 1% | tt | 0.152903 / 0.295725 / 0.508127 | hold_fall | -46.2 | -54.1 | -57.5 |
| ours, 0.5 fF a net | 1% | tt | 0.152903 / 0.295725 / 0.508127 | hold_rise | -43.8 | -45.6 | -46.6 |
| ours, 0.5 fF a net | 1% | ss | 0.0005 / 0.0005 / 0.0005 | setup_rise | 86.9 | 94.7 | 112.2 |
| ours, 0.5 fF a net | 1% | ss | 0.0005 / 0.0005 / 0.0005 | setup_fall | 107.5 | 121.6 | 138.4 |
| ours, 0.5 fF a net | 1% | ss | 0.0005 / 0.0005 / 0.0005 | hold_fall | -59.1 | -69.7 | -75.9 |
| ours, 0.5 fF a net | 1% | ss | 0.0005 / 0.0005 / 0.0005 | hold_rise | -66.2 | -67.8 | -68.4 |
| ours, 0.5 fF a net | 1% | ss | 0.152903 / 0.295725 / 0.508127 | setup_rise | 66.6 | 68.1 | 69.1 |
| ours, 0.5 fF a net | 1% | ss | 0.152903 / 0.295725 / 0.508127 | setup_fall | 66.6 | 85.9 | 111.2 |
| ours, 0.5 fF a net | 1% | ss | 0.152903 / 0.295725 / 0.508127 | hold_fall | -59.1 | -69.7 | -75.9 |
| ours, 0.5 fF a net | 1% | ss | 0.152903 / 0.295725 / 0.508127 | hold_rise | -66.2 | -67.8 | -68.4 |
| ours, drawn latch wiring | 0% | tt | 0.0005 / 0.0005 / 0.0005 | setup_rise | 119.7 | 146.9 | 200.0 |
| ours, drawn latch wiring | 0% | tt | 0.0005 / 0.0005 / 0.0005 | setup_fall | 94.1 | 110.9 | 134.7 |
| ours, drawn latch wiring | 0% | tt | 0.0005 / 0.0005 / 0.0005 | hold_fall | -57.5 | -66.9 | -70.9 |
| ours, drawn latch wiring | 0% | tt | 0.0005 / 0.0005 / 0.0005 | hold_rise | -57.2 | -59.7 | -60.9 |
| ours, drawn latch wiring | 0% | tt | 0.152903 / 0.295725 / 0.508127 | setup_rise | 57.5 | 60.0 | 62.5 |
| ours, drawn latch wiring | 0% | tt | 0.152903 / 0.295725 / 0.508127 | setup_fall | 66.9 | 87.2 | 116.6 |
| ours, drawn latch wiring | 0% | tt | 0.152903 / 0.295725 / 0.508127 | hold_fall | -57.5 | -66.9 | -70.9 |
| ours, drawn latch wiring | 0% | tt | 0.152903 / 0.295725 / 0.508127 | hold_rise | -57.2 | -59.7 | -60.9 |
| ours, drawn latch wiring | 0% | ss | 0.0005 / 0.0005 / 0.0005 | setup_rise | 193.8 | 241.2 | 336.9 |
| ours, drawn latch wiring | 0% | ss | 0.0005 / 0.0005 / 0.0005 | setup_fall | 132.2 | 155.9 | 189.1 |
| ours, drawn latch wiring | 0% | ss | 0.0005 / 0.0005 / 0.0005 | hold_fall | -76.2 | -89.7 | -97.8 |
| ours, drawn latch wiring | 0% | ss | 0.0005 / 0.0005 / 0.0005 | hold_rise | -84.4 | -87.5 | -89.1 |
| ours, drawn latch wiring | 0% | ss | 0.152903 / 0.295725 / 0.508127 | setup_rise | 85.3 | 88.4 | 91.6 |
| ours, drawn latch wiring | 0% | ss | 0.152903 / 0.295725 / 0.508127 | setup_fall | 89.7 | 119.7 | 160.0 |
| ours, drawn latch wiring | 0% | ss | 0.152903 / 0.295725 / 0.508127 | hold_fall | -76.2 | -89.7 | -97.8 |
| ours, drawn latch wiring | 0% | ss | 0.152903 / 0.295725 / 0.508127 | hold_rise | -84.4 | -87.5 | -89.1 |
| ours, drawn latch wiring | 1% | tt | 0.0005 / 0.0005 / 0.0005 | setup_rise | 75.0 | 95.9 | 141.6 |
| ours, drawn latch wiring | 1% | tt | 0.0005 / 0.0005 / 0.0005 | setup_fall | 94.1 | 110.9 | 134.7 |
| ours, drawn latch wiring | 1% | tt | 0.0005 / 0.0005 / 0.0005 | hold_fall | -57.5 | -66.9 | -70.9 |
| ours, drawn latch wiring | 1% | tt | 0.0005 / 0.0005 / 0.0005 | hold_rise | -57.2 | -59.7 | -60.9 |
| ours, drawn latch wiring | 1% | tt | 0.152903 / 0.295725 / 0.508127 | setup_rise | 57.5 | 60.0 | 61.6 |
| ours, drawn latch wiring | 1% | tt | 0.152903 / 0.295725 / 0.508127 | setup_fall | 66.9 | 87.2 | 116.6 |
| ours, drawn latch wiring | 1% | tt | 0.152903 / 0.295725 / 0.508127 | hold_fall | -57.5 | -66.9 | -70.9 |
| ours, drawn latch wiring | 1% | tt | 0.152903 / 0.295725 / 0.508127 | hold_rise | -57.2 | -59.7 | -60.9 |
| ours, drawn latch wiring | 1% | ss | 0.0005 / 0.0005 / 0.0005 | setup_rise | 138.4 | 175.9 | 245.6 |
| ours, drawn latch wiring | 1% | ss | 0.0005 / 0.0005 / 0.0005 | setup_fall | 132.2 | 155.9 | 189.1 |
| ours, drawn latch wiring | 1% | ss | 0.0005 / 0.0005 / 0.0005 | hold_fall | -76.2 | -89.7 | -97.8 |
| ours, drawn latch wiring | 1% | ss | 0.0005 / 0.0005 / 0.0005 | hold_rise | -84.4 | -87.5 | -89.1 |
| ours, drawn latch wiring | 1% | ss | 0.152903 / 0.295725 / 0.508127 | setup_rise | 85.0 | 88.1 | 90.9 |
| ours, drawn latch wiring | 1% | ss | 0.152903 / 0.295725 / 0.508127 | setup_fall | 89.7 | 119.7 | 160.0 |
| ours, drawn latch wiring | 1% | ss | 0.152903 / 0.295725 / 0.508127 | hold_fall | -76.2 | -89.7 | -97.8 |
| ours, drawn latch wiring | 1% | ss | 0.152903 / 0.295725 / 0.508127 | hold_rise | -84.4 | -87.5 | -89.1 |
| kit, extracted | 0% | tt | 0.0005 / 0.0005 / 0.0005 | setup_rise | 182.2 | 164.1 | 153.8 |
| kit, extracted | 0% | tt | 0.0005 / 0.0005 / 0.0005 | setup_fall | 187.5 | 171.6 | 158.4 |
| kit, extracted | 0% | tt | 0.0005 / 0.0005 / 0.0005 | hold_fall | -159.4 | -147.8 | -139.1 |
| kit, extracted | 0% | tt | 0.0005 / 0.0005 / 0.0005 | hold_rise | -68.8 | -68.8 | -60.9 |
| kit, extracted | 0% | tt | 0.152903 / 0.295725 / 0.508127 | setup_rise | - | - | - |
| kit, extracted | 0% | tt | 0.152903 / 0.295725 / 0.508127 | setup_fall | 159.4 | 159.7 | 154.4 |
| kit, extracted | 0% | tt | 0.152903 / 0.295725 / 0.508127 | hold_fall | - | - | - |
| kit, extracted | 0% | tt | 0.152903 / 0.295725 / 0.508127 | hold_rise | -68.8 | -68.8 | -60.9 |
| kit, extracted | 0% | ss | 0.0005 / 0.0005 / 0.0005 | setup_rise | - | - | - |
| kit, extracted | 0% | ss | 0.0005 / 0.0005 / 0.0005 | setup_fall | 295.6 | 267.2 | 246.6 |
| kit, extracted | 0% | ss | 0.0005 / 0.0005 / 0.0005 | hold_fall | - | - | - |
| kit, extracted | 0% | ss | 0.0005 / 0.0005 / 0.0005 | hold_rise | -121.9 | -121.9 | -122.5 |
| kit, extracted | 0% | ss | 0.152903 / 0.295725 / 0.508127 | setup_rise | - | - | - |
| kit, extracted | 0% | ss | 0.152903 / 0.295725 / 0.508127 | setup_fall | 247.8 | 247.2 | 230.0 |
| kit, extracted | 0% | ss | 0.152903 / 0.295725 / 0.508127 | hold_fall | - | - | - |
| kit, extracted | 0% | ss | 0.152903 / 0.295725 / 0.508127 | hold_rise | -121.9 | -121.9 | -122.5 |
| kit, extracted | 1% | tt | 0.0005 / 0.0005 / 0.0005 | setup_rise | 103.8 | 101.2 | 94.1 |
| kit, extracted | 1% | tt | 0.0005 / 0.0005 / 0.0005 | setup_fall | 187.5 | 171.6 | 158.4 |
| kit, extracted | 1% | tt | 0.0005 / 0.0005 / 0.0005 | hold_fall | -159.4 | -159.4 | -152.2 |
| kit, extracted | 1% | tt | 0.0005 / 0.0005 / 0.0005 | hold_rise | -68.8 | -68.8 | -60.9 |
| kit, extracted | 1% | tt | 0.152903 / 0.295725 / 0.508127 | setup_rise | - | - | - |
| kit, extracted | 1% | tt | 0.152903 / 0.295725 / 0.508127 | setup_fall | 159.4 | 159.7 | 154.4 |
| kit, extracted | 1% | tt | 0.152903 / 0.295725 / 0.508127 | hold_fall | - | - | - |
| kit, extracted | 1% | tt | 0.152903 / 0.295725 / 0.508127 | hold_rise | -68.8 | -68.8 | -60.9 |
| kit, extracted | 1% | ss | 0.0005 / 0.0005 / 0.0005 | setup_rise | 231.6 | 229.4 | 229.4 |
| kit, extracted | 1% | ss | 0.0005 / 0.0005 / 0.0005 | setup_fall | 295.6 | 267.2 | 246.6 |
| kit, extracted | 1% | ss | 0.0005 / 0.0005 / 0.0005 | hold_fall | -246.9 | -238.8 | -223.1 |
| kit, extracted | 1% | ss | 0.0005 / 0.0005 / 0.0005 | hold_rise | -121.9 | -121.9 | -122.5 |
| kit, extracted | 1% | ss | 0.152903 / 0.295725 / 0.508127 | setup_rise | - | - | - |
| kit, extracted | 1% | ss | 0.152903 / 0.295725 / 0.508127 | setup_fall | 247.8 | 247.2 | 230.0 |
| kit, extracted | 1% | ss | 0.152903 / 0.295725 / 0.508127 | hold_fall | - | - | - |
| kit, extracted | 1% | ss | 0.152903 / 0.295725 / 0.508127 | hold_rise | -121.9 | -121.9 | -122.5 |

## Setup and hold against the kit's

Each drive's setup of both GATE edges at most 0.8 times the kit's of the same drive, and its hold at most the greater of zero and the kit's, both at the least allowance that gives the kit's cell a boundary for every case at the least load at that corner. Where the kit's cell has no boundary at the greatest load, the least load is compared and the kit's failure is written down. The column with no allowance is the figure that the Liberty will state.

| ours | X | corner | allowance | load (pF) | case | ours, no allowance (ps) | ours (ps) | kit (ps) | rule | met |
|---|---|---|---|---|---|---|---|---|---|---|
| ours, 0.5 fF a net | 1 | tt | 0% | 0.0005 | setup_rise | 86.6 | 86.6 | 182.2 | 0.48 of the kit's | yes |
| ours, 0.5 fF a net | 1 | tt | 0% | 0.152903 | setup_rise | 44.4 | 44.4 | - | kit has no boundary: the kit fails the pulse rule here, compared at the least load | - |
| ours, 0.5 fF a net | 1 | tt | 0% | 0.0005 | setup_fall | 78.4 | 78.4 | 187.5 | 0.42 of the kit's | yes |
| ours, 0.5 fF a net | 1 | tt | 0% | 0.152903 | setup_fall | 50.9 | 50.9 | 159.4 | 0.32 of the kit's | yes |
| ours, 0.5 fF a net | 1 | tt | 0% | 0.0005 | hold_fall | -46.2 | -46.2 | -159.4 | at most 0.0 | yes |
| ours, 0.5 fF a net | 1 | tt | 0% | 0.152903 | hold_fall | -46.2 | -46.2 | - | kit has no boundary: the kit fails the pulse rule here, compared at the least load | - |
| ours, 0.5 fF a net | 1 | tt | 0% | 0.0005 | hold_rise | -43.8 | -43.8 | -68.8 | at most 0.0 | yes |
| ours, 0.5 fF a net | 1 | tt | 0% | 0.152903 | hold_rise | -43.8 | -43.8 | -68.8 | at most 0.0 | yes |
| ours, 0.5 fF a net | 1 | ss | 1% | 0.0005 | setup_rise | 137.5 | 86.9 | 231.6 | 0.38 of the kit's | yes |
| ours, 0.5 fF a net | 1 | ss | 1% | 0.152903 | setup_rise | 66.6 | 66.6 | - | kit has no boundary: the kit fails the pulse rule here, compared at the least load | - |
| ours, 0.5 fF a net | 1 | ss | 1% | 0.0005 | setup_fall | 107.5 | 107.5 | 295.6 | 0.36 of the kit's | yes |
| ours, 0.5 fF a net | 1 | ss | 1% | 0.152903 | setup_fall | 66.6 | 66.6 | 247.8 | 0.27 of the kit's | yes |
| ours, 0.5 fF a net | 1 | ss | 1% | 0.0005 | hold_fall | -59.1 | -59.1 | -246.9 | at most 0.0 | yes |
| ours, 0.5 fF a net | 1 | ss | 1% | 0.152903 | hold_fall | -59.1 | -59.1 | - | kit has no boundary: the kit fails the pulse rule here, compared at the least load | - |
| ours, 0.5 fF a net | 1 | ss | 1% | 0.0005 | hold_rise | -66.2 | -66.2 | -121.9 | at most 0.0 | yes |
| ours, 0.5 fF a net | 1 | ss | 1% | 0.152903 | hold_rise | -66.2 | -66.2 | -121.9 | at most 0.0 | yes |
| ours, 0.5 fF a net | 2 | tt | 0% | 0.0005 | setup_rise | 91.9 | 91.9 | 164.1 | 0.56 of the kit's | yes |
| ours, 0.5 fF a net | 2 | tt | 0% | 0.295725 | setup_rise | 45.9 | 45.9 | - | kit has no boundary: the kit fails the pulse rule here, compared at the least load | - |
| ours, 0.5 fF a net | 2 | tt | 0% | 0.0005 | setup_fall | 87.5 | 87.5 | 171.6 | 0.51 of the kit's | yes |
| ours, 0.5 fF a net | 2 | tt | 0% | 0.295725 | setup_fall | 64.4 | 64.4 | 159.7 | 0.40 of the kit's | yes |
| ours, 0.5 fF a net | 2 | tt | 0% | 0.0005 | hold_fall | -53.7 | -53.7 | -147.8 | at most 0.0 | yes |
| ours, 0.5 fF a net | 2 | tt | 0% | 0.295725 | hold_fall | -54.1 | -54.1 | - | kit has no boundary: the kit fails the pulse rule here, compared at the least load | - |
| ours, 0.5 fF a net | 2 | tt | 0% | 0.0005 | hold_rise | -45.6 | -45.6 | -68.8 | at most 0.0 | yes |
| ours, 0.5 fF a net | 2 | tt | 0% | 0.295725 | hold_rise | -45.6 | -45.6 | -68.8 | at most 0.0 | yes |
| ours, 0.5 fF a net | 2 | ss | 1% | 0.0005 | setup_rise | 145.6 | 94.7 | 229.4 | 0.41 of the kit's | yes |
| ours, 0.5 fF a net | 2 | ss | 1% | 0.295725 | setup_rise | 68.1 | 68.1 | - | kit has no boundary: the kit fails the pulse rule here, compared at the least load | - |
| ours, 0.5 fF a net | 2 | ss | 1% | 0.0005 | setup_fall | 121.6 | 121.6 | 267.2 | 0.45 of the kit's | yes |
| ours, 0.5 fF a net | 2 | ss | 1% | 0.295725 | setup_fall | 85.9 | 85.9 | 247.2 | 0.35 of the kit's | yes |
| ours, 0.5 fF a net | 2 | ss | 1% | 0.0005 | hold_fall | -69.7 | -69.7 | -238.8 | at most 0.0 | yes |
| ours, 0.5 fF a net | 2 | ss | 1% | 0.295725 | hold_fall | -69.7 | -69.7 | - | kit has no boundary: the kit fails the pulse rule here, compared at the least load | - |
| ours, 0.5 fF a net | 2 | ss | 1% | 0.0005 | hold_rise | -67.8 | -67.8 | -121.9 | at most 0.0 | yes |
| ours, 0.5 fF a net | 2 | ss | 1% | 0.295725 | hold_rise | -67.8 | -67.8 | -121.9 | at most 0.0 | yes |
| ours, 0.5 fF a net | 4 | tt | 0% | 0.0005 | setup_rise | 104.4 | 104.4 | 153.8 | 0.68 of the kit's | yes |
| ours, 0.5 fF a net | 4 | tt | 0% | 0.508127 | setup_rise | 46.9 | 46.9 | - | kit has no boundary: the kit fails the pulse rule here, compared at the least load | - |
| ours, 0.5 fF a net | 4 | tt | 0% | 0.0005 | setup_fall | 100.0 | 100.0 | 158.4 | 0.63 of the kit's | yes |
| ours, 0.5 fF a net | 4 | tt | 0% | 0.508127 | setup_fall | 81.6 | 81.6 | 154.4 | 0.53 of the kit's | yes |
| ours, 0.5 fF a net | 4 | tt | 0% | 0.0005 | hold_fall | -57.2 | -57.2 | -139.1 | at most 0.0 | yes |
| ours, 0.5 fF a net | 4 | tt | 0% | 0.508127 | hold_fall | -57.5 | -57.5 | - | kit has no boundary: the kit fails the pulse rule here, compared at the least load | - |
| ours, 0.5 fF a net | 4 | tt | 0% | 0.0005 | hold_rise | -46.6 | -46.6 | -60.9 | at most 0.0 | yes |
| ours, 0.5 fF a net | 4 | tt | 0% | 0.508127 | hold_rise | -46.6 | -46.6 | -60.9 | at most 0.0 | yes |
| ours, 0.5 fF a net | 4 | ss | 1% | 0.0005 | setup_rise | 164.4 | 112.2 | 229.4 | 0.49 of the kit's | yes |
| ours, 0.5 fF a net | 4 | ss | 1% | 0.508127 | setup_rise | 69.1 | 69.1 | - | kit has no boundary: the kit fails the pulse rule here, compared at the least load | - |
| ours, 0.5 fF a net | 4 | ss | 1% | 0.0005 | setup_fall | 138.4 | 138.4 | 246.6 | 0.56 of the kit's | yes |
| ours, 0.5 fF a net | 4 | ss | 1% | 0.508127 | setup_fall | 111.2 | 111.2 | 230.0 | 0.48 of the kit's | yes |
| ours, 0.5 fF a net | 4 | ss | 1% | 0.0005 | hold_fall | -75.9 | -75.9 | -223.1 | at most 0.0 | yes |
| ours, 0.5 fF a net | 4 | ss | 1% | 0.508127 | hold_fall | -75.9 | -75.9 | - | kit has no boundary: the kit fails the pulse rule here, compared at the least load | - |
| ours, 0.5 fF a net | 4 | ss | 1% | 0.0005 | hold_rise | -68.4 | -68.4 | -122.5 | at most 0.0 | yes |
| ours, 0.5 fF a net | 4 | ss | 1% | 0.508127 | hold_rise | -68.4 | -68.4 | -122.5 | at most 0.0 | yes |
| ours, drawn latch wiring | 1 | tt | 0% | 0.0005 | setup_rise | 119.7 | 119.7 | 182.2 | 0.66 of the kit's | yes |
| ours, drawn latch wiring | 1 | tt | 0% | 0.152903 | setup_rise | 57.5 | 57.5 | - | kit has no boundary: the kit fails the pulse rule here, compared at the least load | - |
| ours, drawn latch wiring | 1 | tt | 0% | 0.0005 | setup_fall | 94.1 | 94.1 | 187.5 | 0.50 of the kit's | yes |
| ours, drawn latch wiring | 1 | tt | 0% | 0.152903 | setup_fall | 66.9 | 66.9 | 159.4 | 0.42 of the kit's | yes |
| ours, drawn latch wiring | 1 | tt | 0% | 0.0005 | hold_fall | -57.5 | -57.5 | -159.4 | at most 0.0 | yes |
| ours, drawn latch wiring | 1 | tt | 0% | 0.152903 | hold_fall | -57.5 | -57.5 | - | kit has no boundary: the kit fails the pulse rule here, compared at the least load | - |
| ours, drawn latch wiring | 1 | tt | 0% | 0.0005 | hold_rise | -57.2 | -57.2 | -68.8 | at most 0.0 | yes |
| ours, drawn latch wiring | 1 | tt | 0% | 0.152903 | hold_rise | -57.2 | -57.2 | -68.8 | at most 0.0 | yes |
| ours, drawn latch wiring | 1 | ss | 1% | 0.0005 | setup_rise | 193.8 | 138.4 | 231.6 | 0.60 of the kit's | yes |
| ours, drawn latch wiring | 1 | ss | 1% | 0.152903 | setup_rise | 85.3 | 85.0 | - | kit has no boundary: the kit fails the pulse rule here, compared at the least load | - |
| ours, drawn latch wiring | 1 | ss | 1% | 0.0005 | setup_fall | 132.2 | 132.2 | 295.6 | 0.45 of the kit's | yes |
| ours, drawn latch wiring | 1 | ss | 1% | 0.152903 | setup_fall | 89.7 | 89.7 | 247.8 | 0.36 of the kit's | yes |
| ours, drawn latch wiring | 1 | ss | 1% | 0.0005 | hold_fall | -76.2 | -76.2 | -246.9 | at most 0.0 | yes |
| ours, drawn latch wiring | 1 | ss | 1% | 0.152903 | hold_fall | -76.2 | -76.2 | - | kit has no boundary: the kit fails the pulse rule here, compared at the least load | - |
| ours, drawn latch wiring | 1 | ss | 1% | 0.0005 | hold_rise | -84.4 | -84.4 | -121.9 | at most 0.0 | yes |
| ours, drawn latch wiring | 1 | ss | 1% | 0.152903 | hold_rise | -84.4 | -84.4 | -121.9 | at most 0.0 | yes |
| ours, drawn latch wiring | 2 | tt | 0% | 0.0005 | setup_rise | 146.9 | 146.9 | 164.1 | 0.90 of the kit's | no |
| ours, drawn latch wiring | 2 | tt | 0% | 0.295725 | setup_rise | 60.0 | 60.0 | - | kit has no boundary: the kit fails the pulse rule here, compared at the least load | - |
| ours, drawn latch wiring | 2 | tt | 0% | 0.0005 | setup_fall | 110.9 | 110.9 | 171.6 | 0.65 of the kit's | yes |
| ours, drawn latch wiring | 2 | tt | 0% | 0.295725 | setup_fall | 87.2 | 87.2 | 159.7 | 0.55 of the kit's | yes |
| ours, drawn latch wiring | 2 | tt | 0% | 0.0005 | hold_fall | -66.9 | -66.9 | -147.8 | at most 0.0 | yes |
| ours, drawn latch wiring | 2 | tt | 0% | 0.295725 | hold_fall | -66.9 | -66.9 | - | kit has no boundary: the kit fails the pulse rule here, compared at the least load | - |
| ours, drawn latch wiring | 2 | tt | 0% | 0.0005 | hold_rise | -59.7 | -59.7 | -68.8 | at most 0.0 | yes |
| ours, drawn latch wiring | 2 | tt | 0% | 0.295725 | hold_rise | -59.7 | -59.7 | -68.8 | at most 0.0 | yes |
| ours, drawn latch wiring | 2 | ss | 1% | 0.0005 | setup_rise | 241.2 | 175.9 | 229.4 | 0.77 of the kit's | yes |
| ours, drawn latch wiring | 2 | ss | 1% | 0.295725 | setup_rise | 88.4 | 88.1 | - | kit has no boundary: the kit fails the pulse rule here, compared at the least load | - |
| ours, drawn latch wiring | 2 | ss | 1% | 0.0005 | setup_fall | 155.9 | 155.9 | 267.2 | 0.58 of the kit's | yes |
| ours, drawn latch wiring | 2 | ss | 1% | 0.295725 | setup_fall | 119.7 | 119.7 | 247.2 | 0.48 of the kit's | yes |
| ours, drawn latch wiring | 2 | ss | 1% | 0.0005 | hold_fall | -89.7 | -89.7 | -238.8 | at most 0.0 | yes |
| ours, drawn latch wiring | 2 | ss | 1% | 0.295725 | hold_fall | -89.7 | -89.7 | - | kit has no boundary: the kit fails the pulse rule here, compared at the least load | - |
| ours, drawn latch wiring | 2 | ss | 1% | 0.0005 | hold_rise | -87.5 | -87.5 | -121.9 | at most 0.0 | yes |
| ours, drawn latch wiring | 2 | ss | 1% | 0.295725 | hold_rise | -87.5 | -87.5 | -121.9 | at most 0.0 | yes |
| ours, drawn latch wiring | 4 | tt | 0% | 0.0005 | setup_rise | 200.0 | 200.0 | 153.8 | 1.30 of the kit's | no |
| ours, drawn latch wiring | 4 | tt | 0% | 0.508127 | setup_rise | 62.5 | 62.5 | - | kit has no boundary: the kit fails the pulse rule here, compared at the least load | - |
| ours, drawn latch wiring | 4 | tt | 0% | 0.0005 | setup_fall | 134.7 | 134.7 | 158.4 | 0.85 of the kit's | no |
| ours, drawn latch wiring | 4 | tt | 0% | 0.508127 | setup_fall | 116.6 | 116.6 | 154.4 | 0.76 of the kit's | yes |
| ours, drawn latch wiring | 4 | tt | 0% | 0.0005 | hold_fall | -70.9 | -70.9 | -139.1 | at most 0.0 | yes |
| ours, drawn latch wiring | 4 | tt | 0% | 0.508127 | hold_fall | -70.9 | -70.9 | - | kit has no boundary: the kit fails the pulse rule here, compared at the least load | - |
| ours, drawn latch wiring | 4 | tt | 0% | 0.0005 | hold_rise | -60.9 | -60.9 | -60.9 | at most 0.0 | yes |
| ours, drawn latch wiring | 4 | tt | 0% | 0.508127 | hold_rise | -60.9 | -60.9 | -60.9 | at most 0.0 | yes |
| ours, drawn latch wiring | 4 | ss | 1% | 0.0005 | setup_rise | 336.9 | 245.6 | 229.4 | 1.07 of the kit's | no |
| ours, drawn latch wiring | 4 | ss | 1% | 0.508127 | setup_rise | 91.6 | 90.9 | - | kit has no boundary: the kit fails the pulse rule here, compared at the least load | - |
| ours, drawn latch wiring | 4 | ss | 1% | 0.0005 | setup_fall | 189.1 | 189.1 | 246.6 | 0.77 of the kit's | yes |
| ours, drawn latch wiring | 4 | ss | 1% | 0.508127 | setup_fall | 160.0 | 160.0 | 230.0 | 0.70 of the kit's | yes |
| ours, drawn latch wiring | 4 | ss | 1% | 0.0005 | hold_fall | -97.8 | -97.8 | -223.1 | at most 0.0 | yes |
| ours, drawn latch wiring | 4 | ss | 1% | 0.508127 | hold_fall | -97.8 | -97.8 | - | kit has no boundary: the kit fails the pulse rule here, compared at the least load | - |
| ours, drawn latch wiring | 4 | ss | 1% | 0.0005 | hold_rise | -89.1 | -89.1 | -122.5 | at most 0.0 | yes |
| ours, drawn latch wiring | 4 | ss | 1% | 0.508127 | hold_rise | -89.1 | -89.1 | -122.5 | at most 0.0 | yes |

## Regeneration time constant of the enable latch

The feedback length study's fit of the decision delay of a rising GATE against its distance from the decision boundary, at the least load and CLK slew. Change is against X = 1; the rule is within 5%.

| netlist | corner | X = 1 (ps) | X = 2 (ps) | X = 4 (ps) | X = 2 change (%) | X = 4 change (%) |
|---|---|---|---|---|---|---|
| ours, 0.5 fF a net | tt | 53.3 | 51.5 | 53.1 | -3.4 | -0.3 |
| ours, 0.5 fF a net | ss | 134.3 | 136.2 | 135.0 | +1.4 | +0.5 |
| ours, drawn latch wiring | tt | 61.7 | 63.3 | 62.0 | +2.7 | +0.5 |
| ours, drawn latch wiring | ss | 160.8 | 161.0 | 154.8 | +0.1 | -3.7 |

## Middle loads, X = 4 at ss

Our constraints with no allowance at the least load and at the three middle loads of the kit's dlclkp_4 table. The least load bounds them when no middle value exceeds it by more than one bisection step (0.31 ps).

| netlist | case | 0.5 fF (ps) | 5.02695 fF (ps) | 15.9394 fF (ps) | 50.5404 fF (ps) |
|---|---|---|---|---|---|
| ours, 0.5 fF a net | setup_rise | 164.4 | 158.4 | 145.0 | 107.8 |
| ours, 0.5 fF a net | setup_fall | 138.4 | 136.9 | 134.1 | 129.7 |
| ours, 0.5 fF a net | hold_fall | -75.9 | -75.9 | -75.9 | -75.9 |
| ours, 0.5 fF a net | hold_rise | -68.4 | -68.4 | -68.4 | -68.4 |
| ours, drawn latch wiring | setup_rise | 336.9 | 320.6 | 294.1 | 246.6 |
| ours, drawn latch wiring | setup_fall | 189.1 | 187.5 | 184.4 | 179.1 |
| ours, drawn latch wiring | hold_fall | -97.8 | -97.8 | -97.8 | -97.8 |
| ours, drawn latch wiring | hold_rise | -89.1 | -89.1 | -89.1 | -89.1 |

## GCLK while gated

GATE falls 2 ns before the CLK rise, while CLK is low, and CLK then rises; the peak of GCLK from the CLK rise on, the greater over CLK slews of 0.01 and 1.5 ns, at the least load, in mV and as a share of VDD. The rule is under 10% of VDD.

| netlist | X | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| ours, 0.5 fF a net | 1 | 20.5 (1.1%) | 26.5 (1.7%) | 16.5 (0.8%) | 19.2 (1.1%) | 22.1 (1.2%) |
| ours, 0.5 fF a net | 2 | 24.4 (1.4%) | 31.9 (2.0%) | 19.2 (1.0%) | 22.5 (1.3%) | 26.4 (1.5%) |
| ours, 0.5 fF a net | 4 | 26.7 (1.5%) | 35.1 (2.2%) | 21.2 (1.1%) | 24.4 (1.4%) | 29.0 (1.6%) |
| ours, drawn latch wiring | 1 | 15.4 (0.9%) | 19.8 (1.2%) | 12.5 (0.6%) | 14.1 (0.8%) | 17.1 (0.9%) |
| ours, drawn latch wiring | 2 | 17.0 (0.9%) | 22.1 (1.4%) | 13.6 (0.7%) | 15.6 (0.9%) | 19.0 (1.1%) |
| ours, drawn latch wiring | 4 | 17.9 (1.0%) | 23.5 (1.5%) | 14.2 (0.7%) | 16.4 (0.9%) | 20.0 (1.1%) |
| kit, extracted | 1 | 11.8 (0.7%) | 14.9 (0.9%) | 9.3 (0.5%) | 11.4 (0.6%) | 12.3 (0.7%) |
| kit, extracted | 2 | 8.8 (0.5%) | 11.5 (0.7%) | 6.9 (0.4%) | 8.4 (0.5%) | 9.4 (0.5%) |
| kit, extracted | 4 | 7.4 (0.4%) | 9.6 (0.6%) | 5.8 (0.3%) | 6.9 (0.4%) | 7.8 (0.4%) |

## Step-up ring

benches/ring_stepup.sp with every cell from the named netlist. half is dlclkp_4 written with the fingers of dlclkp_2 (tests/faults/dlclkp4_half_fingers.patch).

| ring | corner | step-up period (ps) | 1x period (ps) | error (%) |
|---|---|---|---|---|
| ours_node | tt | 1342.3 | 1368.1 | -1.89 |
| ours_node | ss | 2048.1 | 2088.9 | -1.96 |
| ours_drawn | tt | 1476.8 | 1480.8 | -0.27 |
| ours_drawn | ss | 2257.7 | 2264.6 | -0.31 |
| half_node | tt | 1475.4 | 1368.1 | +7.84 |
| half_node | ss | 2266.5 | 2088.9 | +8.50 |
| half_drawn | tt | 1604.5 | 1480.8 | +8.36 |
| half_drawn | ss | 2468.2 | 2264.6 | +8.99 |
| kit | tt | 1963.8 | 1876.3 | +4.66 |
| kit | ss | 3011.2 | 2908.5 | +3.53 |

## CLK to GCLK at FO3

CLK from an inverter of drive X loaded by three gates of drive X, GCLK loaded by 3X inv_1. Energy from the gate's own supply over one 10 ns period, load included.

| netlist | X | rise tt (ps) | fall tt (ps) | mean tt (ps) | ss / ff | energy GATE high (fJ) | energy GATE low (fJ) |
|---|---|---|---|---|---|---|---|
| ours, 0.5 fF a net | 1 | 112.8 | 126.4 | 119.6 | 2.13 | 69.4 | 28.6 |
| ours, 0.5 fF a net | 2 | 110.9 | 124.5 | 117.7 | 2.13 | 114.6 | 33.0 |
| ours, 0.5 fF a net | 4 | 109.8 | 123.9 | 116.9 | 2.14 | 204.7 | 41.5 |
| ours, drawn latch wiring | 1 | 133.2 | 144.3 | 138.7 | 2.12 | 80.9 | 32.1 |
| ours, drawn latch wiring | 2 | 134.4 | 145.2 | 139.8 | 2.12 | 133.8 | 35.6 |
| ours, drawn latch wiring | 4 | 134.8 | 145.9 | 140.4 | 2.12 | 239.4 | 42.3 |
| kit, extracted | 1 | 193.5 | 154.0 | 173.7 | 2.20 | 71.4 | 26.2 |
| kit, extracted | 2 | 199.2 | 173.0 | 186.1 | 2.15 | 106.1 | 26.6 |
| kit, extracted | 4 | 200.8 | 185.3 | 193.0 | 1.93 | 182.8 | 27.9 |
