"""Schematic, wired and kit netlists of the clock gate study"""

import pathlib
import re
import shutil
import subprocess
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "build" / "schematic"
EXTRACTED = ROOT / "build" / "extracted"
HALF_FINGERS = ROOT / "tests" / "faults" / "dlclkp4_half_fingers.patch"

DRIVES = (1, 2, 4)

# The drives drawn, whose netlists signoff extract writes
EXTRACTED_DRIVES = (1, 4)
KIT_DRIVES = (1, 2, 4)

# The drives drawn, whose netlists signoff extract writes
EXTRACTED_DRIVES = (1, 4)
GATES = {drive: f"rlg12t__dlclkp_{drive}" for drive in DRIVES}
INVERTERS = {1: "rlg12t__inv_1", 4: "rlg12t__inv_4"}
KIT = "sky130_fd_sc_hd__"
PORTS = {"clkgate": "CLK GATE GCLK VGND VNB VPB VPWR", "inverter": "A VGND VNB VPB VPWR Y"}
# The enable latch's output, which the benches probe: the forward inverter
# of ours, and in the kit's cells, behind the adapter, the inverter output
# that drives their NAND2 (Magic names it by its position)
LATCH_NODE = {"ours": {drive: "m" for drive in DRIVES},
              "kit": {1: "xkit.a_642_307", 2: "xkit.a_643_307", 4: "xkit.a_627_153"}}

NODE_FF = 0.5

# Greatest difference of the NAND2 output wire per drive between the drawn
# clock gates (finding R4-1 of the design review)
WIRE_SPREAD_FF = 0.3
DRAWN_LATCH = "rlg12t__dlxtp_1"

# Nets of the clock gate's enable latch and the dlxtp_1 net drawn for the
# same job, whose extracted wiring they take in the drawn-wiring runs
LATCH_NETS = {"ckn": "gn", "ckp": "gp", "gn": "db", "s": "s", "m": "m", "nx": "nx", "px": "px"}

# Nets that the latch lacks: the enable and NAND2 outputs grow with X and
# take the greatest routed latch net per finger of X; the NAND2's series
# nodes are uncontacted diffusion like the keeper's nx
SCALED_NETS = ("en", "nb")
SERIES_NET = re.compile(r"na\d+$")


class NetlistError(RuntimeError):
    pass


def read(path):
    if not path.is_file():
        raise NetlistError(f"{path} is missing; run make schematics and signoff extract first")
    return path.read_text()


def subckt(text, name):
    """The .subckt block of one cell in a netlist."""
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*\n?", text, re.I | re.M | re.S)
    if not found:
        raise NetlistError(f"no subcircuit {name} in the netlist")
    return found.group(0).rstrip("\n") + "\n"


def internal_nets(text):
    """The internal nets of a CDL subcircuit: every device terminal in lower case."""
    nets = set()
    for line in text.splitlines():
        if line[:1].upper() == "X":
            words = line.split()
            if len(words) < 6:
                raise NetlistError(f"garbled device line: {line}")
            nets.update(word for word in words[1:4] if word.islower())
    if not nets:
        raise NetlistError("the subcircuit has no internal net")
    return nets


def wire_caps(text):
    """Extracted wire capacitance per net in F, every coupling counted on both of its nets."""
    caps = {}
    for line in text.splitlines():
        if line[:2].lower() != "cw":
            continue
        words = line.split()
        try:
            value = float(words[3])
        except (IndexError, ValueError):
            raise NetlistError(f"garbled wire capacitor: {line}") from None
        for net in words[1:3]:
            caps[net] = caps.get(net, 0.0) + value
    if not caps:
        raise NetlistError("the extracted netlist holds no wire capacitor")
    return caps


def wire_per_drive(texts, net="nb"):
    """The extracted wire capacitance of one net per finger of drive, in F, from {drive: netlist text}."""
    per = {}
    for drive, text in texts.items():
        caps = wire_caps(text)
        if net not in caps:
            raise NetlistError(f"the extracted clock gate of drive {drive} has no wiring on {net}")
        per[drive] = caps[net] / drive
    return per


def wire_spread(per):
    """The greatest difference between two drives' wire per drive, in F, with the wider and the narrower drive."""
    if len(per) < 2:
        raise NetlistError(f"the wire per drive needs two drives to compare, not {len(per)}")
    worst = None
    for wide in per:
        for narrow in per:
            difference = per[wide] - per[narrow]
            if worst is None or difference > worst[0]:
                worst = (difference, wide, narrow)
    return worst


def extracted_wire(net="nb", folder=EXTRACTED):
    """The wire per drive of one net in the extracted dlclkp_1 and dlclkp_4, with its spread."""
    per = wire_per_drive({drive: read(folder / f"{GATES[drive]}.spice") for drive in (1, 4)}, net)
    return per, wire_spread(per)


def drawn_latch_caps():
    caps = wire_caps(read(EXTRACTED / f"{DRAWN_LATCH}.spice"))
    missing = [net for net in LATCH_NETS.values() if net not in caps]
    if missing:
        raise NetlistError(f"the extracted {DRAWN_LATCH} has no wiring on {', '.join(missing)}")
    return {net: caps[net] for net in LATCH_NETS.values()}


def fingers(text):
    """The NAND2 fingers of a clock gate, one series node each."""
    count = len({net for net in internal_nets(text) if SERIES_NET.match(net)})
    if count == 0:
        raise NetlistError("the clock gate has no NAND2 series node")
    return count


def node_wiring(text, drive, latch_caps):
    return {net: NODE_FF * 1e-15 for net in internal_nets(text)}


def drawn_wiring(text, drive, latch_caps):
    """Wire capacitance per net of the clock gate, taken from the drawn latch."""
    greatest = max(latch_caps.values())
    wiring = {}
    for net in internal_nets(text):
        if net in LATCH_NETS:
            wiring[net] = latch_caps[LATCH_NETS[net]]
        elif net in SCALED_NETS:
            wiring[net] = greatest * drive
        elif SERIES_NET.match(net):
            wiring[net] = latch_caps["nx"]
        else:
            raise NetlistError(f"no wiring rule for net {net}")
    return wiring


WIRINGS = {"node": node_wiring, "drawn": drawn_wiring}


def wired(text, wiring):
    """The subcircuit with a grounded capacitor on each net of the wiring."""
    lines = [f"Cwire_{net} {net} VGND {value:.4g}" for net, value in sorted(wiring.items())]
    body, ends = text.rstrip("\n").rsplit("\n", 1)
    if not ends.lower().startswith(".ends"):
        raise NetlistError("the subcircuit does not end in .ends")
    return "\n".join([body, *lines, ends]) + "\n"


def adapter(name, kit_name, kind, kit_text):
    """A subcircuit of our name and port order around a kit cell."""
    header = re.search(rf"^\.subckt\s+{re.escape(kit_name)}\s+(.*)$", kit_text, re.I | re.M)
    if not header:
        raise NetlistError(f"no subcircuit {kit_name} in the kit netlist")
    kit_ports = header.group(1).split()
    ports = PORTS[kind].split()
    if sorted(kit_ports) != sorted(ports):
        raise NetlistError(f"{kit_name} has the ports {kit_ports}, not {ports}")
    return f".subckt {name} {' '.join(ports)}\nXkit {' '.join(kit_ports)} {kit_name}\n.ends {name}\n"


def library(source, wiring="node", folder=SCHEMATIC, inverters=SCHEMATIC, drawn=EXTRACTED_DRIVES):
    """Every subcircuit that the benches instantiate, under our names.

    source is ours (the CDL in folder, with the named wiring, or with the
    wiring extracted: the drives in drawn as signoff extract writes them and
    the others with the drawn latch's wiring) or kit (the extracted kit
    cells behind adapters)."""
    parts = []
    if source == "ours" and wiring == "extracted":
        # Take the drawn gates as extracted, and the undrawn dlclkp_2 as
        # its CDL with the drawn latch's wiring
        latch_caps = drawn_latch_caps()
        for drive, name in GATES.items():
            if drive in drawn:
                parts.append(subckt(read(EXTRACTED / f"{name}.spice"), name))
            else:
                text = subckt(read(folder / f"{name}.cdl"), name)
                parts.append(wired(text, drawn_wiring(text, fingers(text), latch_caps)))
        for name in INVERTERS.values():
            parts.append(subckt(read(inverters / f"{name}.cdl"), name))
    elif source == "ours":
        latch_caps = drawn_latch_caps() if wiring == "drawn" else None
        for drive, name in GATES.items():
            text = subckt(read(folder / f"{name}.cdl"), name)
            parts.append(wired(text, WIRINGS[wiring](text, fingers(text), latch_caps)))
        for name in INVERTERS.values():
            parts.append(subckt(read(inverters / f"{name}.cdl"), name))
    elif source == "kit":
        for kind, cells in (("clkgate", GATES), ("inverter", INVERTERS)):
            for name in cells.values():
                kit_name = KIT + name.split("__")[1]
                text = read(EXTRACTED / f"{kit_name}.spice")
                parts.append(subckt(text, kit_name))
                parts.append(adapter(name, kit_name, kind, text))
    else:
        raise NetlistError(f"unknown source {source}")
    return "\n".join(parts)


def write_half_fingers(folder):
    """Write the CDL of dlclkp_4 with the fingers of dlclkp_2 from a patched copy of the sources."""
    with tempfile.TemporaryDirectory() as scratch:
        copy = pathlib.Path(scratch)
        for part in ("cells.yaml", "magic", "tech"):
            source = ROOT / part
            (shutil.copytree if source.is_dir() else shutil.copy)(source, copy / part)
        applied = subprocess.run(["git", "apply", str(HALF_FINGERS)], cwd=copy, capture_output=True, text=True)
        if applied.returncode:
            raise NetlistError(f"the half-finger patch does not apply: {applied.stderr.strip()}")
        written = subprocess.run(["tclsh", str(copy / "magic" / "schematic.tcl"), str(folder), *GATES.values()],
                                 cwd=copy, capture_output=True, text=True)
        if written.returncode:
            raise NetlistError(f"the CDL writer failed on the patched copy: {written.stderr.strip()}")
    return folder
