"""Clock gate variants and device mismatch of the enable latch spread study"""

import math
import re
import subprocess

from study.clock_gate import netlists as gate_netlists
from study.clock_gate.netlists import NetlistError

ROOT = gate_netlists.ROOT
VARIANT_WRITER = ROOT / "study" / "enable_spread" / "variant.tcl"
NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8_hvt"

# Stages of the clock gate by device name, in signal order
STAGES = (
    ("CKN", r"M[NP]C\d+"),
    ("CKP", r"M[NP]CP\d+"),
    ("GATE inverter", r"M[NP]G\d+"),
    ("transmission gate", r"M[NP]T\d+"),
    ("forward inverter", r"M[NP]F\d+"),
    ("clocked feedback", r"M[NP]K[01]"),
    ("enable inverter", r"M[NP]E\d+"),
    ("NAND2, CLK input", r"M[NP]A\d+"),
    ("NAND2, enable input", r"M[NP]B\d+"),
    ("output inverter", r"M[NP]O\d+"),
)
DEVICE_LINE = re.compile(r"^X(\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s+w=(\S+)\s+l=(\S+)\s*$", re.I)


def stage_of(device):
    """The stage that a device of our clock gate belongs to, from its CDL name."""
    for stage, pattern in STAGES:
        if re.fullmatch(pattern, device, re.I):
            return stage
    raise NetlistError(f"device {device} belongs to no stage of the clock gate")


def devices(text):
    """Every transistor of a CDL subcircuit as (name, model, width, length), sizes in um."""
    found = []
    for line in text.splitlines():
        if line[:1].upper() != "X":
            continue
        match = DEVICE_LINE.match(line.strip())
        if not match:
            raise NetlistError(f"garbled device line: {line}")
        name, model, width, length = match.groups()
        if model not in (NMOS, PMOS):
            raise NetlistError(f"device {name} is a {model}, which the study has no mismatch sigma for")
        try:
            found.append((name, model, float(width), float(length)))
        except ValueError:
            raise NetlistError(f"garbled device size: {line}") from None
    if not found:
        raise NetlistError("the subcircuit holds no transistor")
    return found


def mismatch_sigma(model, width, length):
    """Sigma of a device's threshold offset in V under the kit's mismatch sections.

    The kit's combined models add AGAUSS(0, 1, 1) times this to the delvto
    of each sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt
    instance (one finger, sizes in um); the NMOS term also takes the
    geometry factors of the corner shift that it is added to."""
    if width <= 0 or length <= 0:
        raise NetlistError(f"a {width} x {length} um device has no area")
    area = width * length
    if model == NMOS:
        geometry = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / area + 0.999)
        return 3.356e-3 / math.sqrt(area) * geometry
    if model == PMOS:
        return 5.500e-3 / math.sqrt(area)
    raise NetlistError(f"no mismatch sigma for {model}")


def instance(device, model):
    """The ngspice name of a device's transistor inside the gate under test."""
    return f"m.xdut.x{device.lower()}.m{model}"


def variant_text(fingers):
    """The Tcl list of stages and fingers that the variant writer takes."""
    return " ".join(f"{stage} {count}" for stage, count in sorted(fingers.items()))


def write_variant(folder, fingers):
    """Write dlclkp_1, _2 and _4 with the given fingers per stage into folder."""
    folder.mkdir(parents=True, exist_ok=True)
    written = subprocess.run(["tclsh", str(VARIANT_WRITER), str(folder), variant_text(fingers),
                              *gate_netlists.GATES.values()], cwd=ROOT, capture_output=True, text=True)
    if written.returncode:
        raise NetlistError(f"the variant writer failed: {written.stderr.strip()}")
    return folder


def gate_devices(folder, drive=1):
    """The devices of our dlclkp of this drive in a variant's folder."""
    name = gate_netlists.GATES[drive]
    return devices(gate_netlists.subckt(gate_netlists.read(folder / f"{name}.cdl"), name))
