# Clock gate study: results

Written by `python3 -m study.clock_gate report` from the runs in build/study/clock_gate/ at commit 3b79c52. To change it, run the study again.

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
| kit, extracted | tt | high | 4.65 | - | 1.38 | 236.1 |
| kit, extracted | tt | low | 4.34 | - | 1.27 | 242.0 |
| kit, extracted | ss | high | 4.56 | - | 1.36 | 235.4 |
| kit, extracted | ss | low | 4.26 | - | 1.25 | 241.3 |
| kit, extracted | ff | high | 4.72 | - | 1.40 | 236.8 |
| kit, extracted | ff | low | 4.41 | - | 1.29 | 242.7 |
| kit, extracted | sf | high | 4.63 | - | 1.38 | 236.3 |
| kit, extracted | sf | low | 4.31 | - | 1.26 | 242.2 |
| kit, extracted | fs | high | 4.69 | - | 1.40 | 236.0 |
| kit, extracted | fs | low | 4.39 | - | 1.28 | 241.9 |

## GCLK pulse over the CLK high phase

GATE held high, 10 ns period. Each entry is the least ratio over the least and greatest load of the kit's table for that X and CLK slews of 0.01 and 1.5 ns.

| netlist | X | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| ours, 0.5 fF a net | 1 | 1.0027 | 1.0025 | 1.0033 | 1.0036 | 1.0019 |
| ours, 0.5 fF a net | 2 | 1.0026 | 1.0024 | 1.0032 | 1.0035 | 1.0018 |
| ours, 0.5 fF a net | 4 | 1.0026 | 1.0024 | 1.0031 | 1.0034 | 1.0018 |
| ours, drawn latch wiring | 1 | 1.0028 | 1.0021 | 1.0038 | 1.0039 | 1.0017 |
| ours, drawn latch wiring | 2 | 1.0027 | 1.0020 | 1.0038 | 1.0039 | 1.0016 |
| ours, drawn latch wiring | 4 | 1.0027 | 1.0019 | 1.0037 | 1.0038 | 1.0015 |
| kit, extracted | 1 | 0.8751 | 0.8311 | 0.8646 | 0.8229 | 0.9205 |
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

## Setup and hold of GATE, X = 1 against X = 4

Full-pulse criterion at the least CLK slew (0.01 ns) and the least and greatest load of each X. A pulse counts as whole from the share of the CLK high phase given as the allowance on. Growth is X = 4 less X = 1 over the size of X = 1.

| netlist | allowance | corner | load X = 1 / X = 4 (pF) | case | X = 1 (ps) | X = 4 (ps) | growth (%) |
|---|---|---|---|---|---|---|---|
| ours, 0.5 fF a net | 0% | tt | 0.0005 / 0.0005 | setup_rise | 86.6 | 106.6 | +23.1 |
| ours, 0.5 fF a net | 0% | tt | 0.0005 / 0.0005 | setup_fall | 78.4 | 103.4 | +31.9 |
| ours, 0.5 fF a net | 0% | tt | 0.0005 / 0.0005 | hold_fall | -46.2 | -70.9 | -53.4 |
| ours, 0.5 fF a net | 0% | tt | 0.0005 / 0.0005 | hold_rise | -43.8 | -57.5 | -31.4 |
| ours, 0.5 fF a net | 0% | tt | 0.152903 / 0.508127 | setup_rise | 44.4 | 58.1 | +31.0 |
| ours, 0.5 fF a net | 0% | tt | 0.152903 / 0.508127 | setup_fall | 50.9 | 80.6 | +58.3 |
| ours, 0.5 fF a net | 0% | tt | 0.152903 / 0.508127 | hold_fall | -46.2 | -70.9 | -53.4 |
| ours, 0.5 fF a net | 0% | tt | 0.152903 / 0.508127 | hold_rise | -43.8 | -57.5 | -31.4 |
| ours, 0.5 fF a net | 0% | ss | 0.0005 / 0.0005 | setup_rise | 137.5 | 170.0 | +23.6 |
| ours, 0.5 fF a net | 0% | ss | 0.0005 / 0.0005 | setup_fall | 107.5 | 148.1 | +37.8 |
| ours, 0.5 fF a net | 0% | ss | 0.0005 / 0.0005 | hold_fall | -59.1 | -97.5 | -65.1 |
| ours, 0.5 fF a net | 0% | ss | 0.0005 / 0.0005 | hold_rise | -66.2 | -82.2 | -24.1 |
| ours, 0.5 fF a net | 0% | ss | 0.152903 / 0.508127 | setup_rise | 66.6 | 83.4 | +25.4 |
| ours, 0.5 fF a net | 0% | ss | 0.152903 / 0.508127 | setup_fall | 66.6 | 114.1 | +71.4 |
| ours, 0.5 fF a net | 0% | ss | 0.152903 / 0.508127 | hold_fall | -59.1 | -97.5 | -65.1 |
| ours, 0.5 fF a net | 0% | ss | 0.152903 / 0.508127 | hold_rise | -66.2 | -82.2 | -24.1 |
| ours, drawn latch wiring | 0% | tt | 0.0005 / 0.0005 | setup_rise | 119.7 | 164.4 | +37.3 |
| ours, drawn latch wiring | 0% | tt | 0.0005 / 0.0005 | setup_fall | 94.1 | 129.1 | +37.2 |
| ours, drawn latch wiring | 0% | tt | 0.0005 / 0.0005 | hold_fall | -57.5 | -84.1 | -46.2 |
| ours, drawn latch wiring | 0% | tt | 0.0005 / 0.0005 | hold_rise | -57.2 | -69.7 | -21.9 |
| ours, drawn latch wiring | 0% | tt | 0.152903 / 0.508127 | setup_rise | 57.5 | 71.2 | +23.9 |
| ours, drawn latch wiring | 0% | tt | 0.152903 / 0.508127 | setup_fall | 66.9 | 105.6 | +57.9 |
| ours, drawn latch wiring | 0% | tt | 0.152903 / 0.508127 | hold_fall | -57.5 | -84.1 | -46.2 |
| ours, drawn latch wiring | 0% | tt | 0.152903 / 0.508127 | hold_rise | -57.2 | -69.7 | -21.9 |
| ours, drawn latch wiring | 0% | ss | 0.0005 / 0.0005 | setup_rise | 193.8 | 272.8 | +40.8 |
| ours, drawn latch wiring | 0% | ss | 0.0005 / 0.0005 | setup_fall | 132.2 | 184.7 | +39.7 |
| ours, drawn latch wiring | 0% | ss | 0.0005 / 0.0005 | hold_fall | -76.2 | -119.1 | -56.1 |
| ours, drawn latch wiring | 0% | ss | 0.0005 / 0.0005 | hold_rise | -84.4 | -103.1 | -22.2 |
| ours, drawn latch wiring | 0% | ss | 0.152903 / 0.508127 | setup_rise | 85.3 | 105.6 | +23.8 |
| ours, drawn latch wiring | 0% | ss | 0.152903 / 0.508127 | setup_fall | 89.7 | 151.9 | +69.3 |
| ours, drawn latch wiring | 0% | ss | 0.152903 / 0.508127 | hold_fall | -76.2 | -119.1 | -56.1 |
| ours, drawn latch wiring | 0% | ss | 0.152903 / 0.508127 | hold_rise | -84.4 | -103.1 | -22.2 |
| ours, 0.5 fF a net | 1% | tt | 0.0005 / 0.0005 | setup_rise | 52.5 | 70.9 | +35.1 |
| ours, 0.5 fF a net | 1% | tt | 0.0005 / 0.0005 | setup_fall | 78.4 | 103.4 | +31.9 |
| ours, 0.5 fF a net | 1% | tt | 0.0005 / 0.0005 | hold_fall | -46.2 | -70.9 | -53.4 |
| ours, 0.5 fF a net | 1% | tt | 0.0005 / 0.0005 | hold_rise | -43.8 | -57.5 | -31.4 |
| ours, 0.5 fF a net | 1% | tt | 0.152903 / 0.508127 | setup_rise | 44.1 | 57.8 | +31.2 |
| ours, 0.5 fF a net | 1% | tt | 0.152903 / 0.508127 | setup_fall | 50.9 | 80.6 | +58.3 |
| ours, 0.5 fF a net | 1% | tt | 0.152903 / 0.508127 | hold_fall | -46.2 | -70.9 | -53.4 |
| ours, 0.5 fF a net | 1% | tt | 0.152903 / 0.508127 | hold_rise | -43.8 | -57.5 | -31.4 |
| ours, 0.5 fF a net | 1% | ss | 0.0005 / 0.0005 | setup_rise | 86.9 | 121.9 | +40.3 |
| ours, 0.5 fF a net | 1% | ss | 0.0005 / 0.0005 | setup_fall | 107.5 | 148.1 | +37.8 |
| ours, 0.5 fF a net | 1% | ss | 0.0005 / 0.0005 | hold_fall | -59.1 | -97.5 | -65.1 |
| ours, 0.5 fF a net | 1% | ss | 0.0005 / 0.0005 | hold_rise | -66.2 | -82.2 | -24.1 |
| ours, 0.5 fF a net | 1% | ss | 0.152903 / 0.508127 | setup_rise | 66.6 | 83.4 | +25.4 |
| ours, 0.5 fF a net | 1% | ss | 0.152903 / 0.508127 | setup_fall | 66.6 | 114.1 | +71.4 |
| ours, 0.5 fF a net | 1% | ss | 0.152903 / 0.508127 | hold_fall | -59.1 | -97.5 | -65.1 |
| ours, 0.5 fF a net | 1% | ss | 0.152903 / 0.508127 | hold_rise | -66.2 | -82.2 | -24.1 |
| kit, extracted | 1% | tt | 0.0005 / 0.0005 | setup_rise | 103.8 | 94.1 | -9.3 |
| kit, extracted | 1% | tt | 0.0005 / 0.0005 | setup_fall | 187.5 | 158.4 | -15.5 |
| kit, extracted | 1% | tt | 0.0005 / 0.0005 | hold_fall | -159.4 | -152.2 | +4.5 |
| kit, extracted | 1% | tt | 0.0005 / 0.0005 | hold_rise | -68.8 | -60.9 | +11.4 |
| kit, extracted | 1% | tt | 0.152903 / 0.508127 | setup_rise | - | - | no offset passes |
| kit, extracted | 1% | tt | 0.152903 / 0.508127 | setup_fall | 159.4 | 154.4 | -3.1 |
| kit, extracted | 1% | tt | 0.152903 / 0.508127 | hold_fall | - | - | no offset passes |
| kit, extracted | 1% | tt | 0.152903 / 0.508127 | hold_rise | -68.8 | -60.9 | +11.4 |
| kit, extracted | 1% | ss | 0.0005 / 0.0005 | setup_rise | 231.6 | 229.4 | -0.9 |
| kit, extracted | 1% | ss | 0.0005 / 0.0005 | setup_fall | 295.6 | 246.6 | -16.6 |
| kit, extracted | 1% | ss | 0.0005 / 0.0005 | hold_fall | -246.9 | -223.1 | +9.6 |
| kit, extracted | 1% | ss | 0.0005 / 0.0005 | hold_rise | -121.9 | -122.5 | -0.5 |
| kit, extracted | 1% | ss | 0.152903 / 0.508127 | setup_rise | - | - | no offset passes |
| kit, extracted | 1% | ss | 0.152903 / 0.508127 | setup_fall | 247.8 | 230.0 | -7.2 |
| kit, extracted | 1% | ss | 0.152903 / 0.508127 | hold_fall | - | - | no offset passes |
| kit, extracted | 1% | ss | 0.152903 / 0.508127 | hold_rise | -121.9 | -122.5 | -0.5 |

## Step-up ring

benches/ring_stepup.sp with every cell from the named netlist. half is dlclkp_4 written with the fingers of dlclkp_2 (tests/faults/dlclkp4_half_fingers.patch).

| ring | corner | step-up period (ps) | 1x period (ps) | error (%) |
|---|---|---|---|---|
| ours_node | tt | 1347.1 | 1368.1 | -1.54 |
| ours_node | ss | 2056.0 | 2088.9 | -1.57 |
| ours_drawn | tt | 1481.2 | 1480.8 | +0.03 |
| ours_drawn | ss | 2265.0 | 2264.6 | +0.02 |
| half_node | tt | 1478.9 | 1368.1 | +8.09 |
| half_node | ss | 2272.3 | 2088.9 | +8.78 |
| half_drawn | tt | 1607.8 | 1480.8 | +8.58 |
| half_drawn | ss | 2473.6 | 2264.6 | +9.23 |
| kit | tt | 1963.8 | 1876.3 | +4.66 |
| kit | ss | 3011.2 | 2908.5 | +3.53 |

## CLK to GCLK at FO3

CLK from an inverter of drive X loaded by three gates of drive X, GCLK loaded by 3X inv_1. Energy from the gate's own supply over one 10 ns period, load included.

| netlist | X | rise tt (ps) | fall tt (ps) | mean tt (ps) | ss / ff | energy GATE high (fJ) | energy GATE low (fJ) |
|---|---|---|---|---|---|---|---|
| ours, 0.5 fF a net | 1 | 112.8 | 126.4 | 119.6 | 2.13 | 69.4 | 28.6 |
| ours, 0.5 fF a net | 2 | 111.5 | 125.0 | 118.3 | 2.13 | 115.0 | 33.0 |
| ours, 0.5 fF a net | 4 | 110.8 | 124.7 | 117.8 | 2.14 | 205.8 | 41.5 |
| ours, drawn latch wiring | 1 | 133.2 | 144.3 | 138.7 | 2.12 | 80.9 | 32.1 |
| ours, drawn latch wiring | 2 | 135.0 | 145.6 | 140.3 | 2.12 | 134.2 | 35.6 |
| ours, drawn latch wiring | 4 | 135.7 | 146.6 | 141.2 | 2.12 | 240.4 | 42.3 |
| kit, extracted | 1 | 193.5 | 154.0 | 173.7 | 2.20 | 71.4 | 26.2 |
| kit, extracted | 4 | 200.8 | 185.3 | 193.0 | 1.93 | 182.8 | 27.9 |
