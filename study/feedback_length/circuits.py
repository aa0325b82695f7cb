"""Schematic clock gate and latch of the feedback length study"""

NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8_hvt"
LENGTH = 0.15
NODE_CAP_FF = 0.5

# Stage sizes in um per finger: (NMOS width, PMOS width). Every device is at
# least 0.42 um wide, and the feedback devices take the studied length.
CLOCK_GATE = {
    "phase": (0.65, 1.30),       # CLK to ckb and ckb to ck, X fingers each
    "input": (0.42, 0.84),       # GATE to gn, one finger
    "pass": (0.42, 0.84),        # transmission gate gn to s
    "forward": (0.42, 0.84),     # s to q, X fingers, drives the NAND2 and the feedback
    "feedback": (0.42, 0.55),    # clocked inverter q to s, all four at the feedback length
    "nand": (1.30, 1.30),        # NAND2 of CLK and q, X fingers, NMOS in series
    "output": (0.42, 1.69),      # nb to GCLK, X fingers, skewed to rise no later than it falls
}

LATCH = {
    "input": (0.42, 0.84),       # D to dn
    "clock": (0.42, 0.84),       # GATE to gb and gb to gt
    "pass": (0.42, 0.84),        # transmission gate dn to s, open while GATE is high
    "forward": (0.42, 0.84),     # s to q, drives the feedback
    "feedback": (0.42, 0.55),    # clocked inverter q to s, closed while GATE is high
    "output": (0.65, 1.30),      # s to Q, X fingers
}


class Netlist:
    """Transistors and node capacitors of one subcircuit."""

    def __init__(self, feedback_length):
        self.feedback_length = feedback_length
        self.lines = []
        self.nodes = set()
        self.count = 0

    def device(self, model, drain, gate, source, body, width, length=LENGTH):
        if width < 0.42:
            raise ValueError(f"a {width} um device is narrower than 0.42 um")
        self.count += 1
        self.lines.append(f"XM{self.count} {drain} {gate} {source} {body} {model} w={width:g} l={length:g}")
        self.nodes.update(node for node in (drain, gate, source) if node.islower())

    def inverter(self, node_in, node_out, size, fingers=1):
        for _ in range(fingers):
            self.device(NMOS, node_out, node_in, "VGND", "VGND", size[0])
            self.device(PMOS, node_out, node_in, "VPWR", "VPWR", size[1])

    def transmission_gate(self, node_a, node_b, open_high, open_low, size):
        self.device(NMOS, node_a, open_high, node_b, "VGND", size[0])
        self.device(PMOS, node_a, open_low, node_b, "VPWR", size[1])

    def clocked_inverter(self, node_in, node_out, on_high, on_low, size):
        length = self.feedback_length
        self.device(PMOS, "fbp", node_in, "VPWR", "VPWR", size[1], length)
        self.device(PMOS, node_out, on_low, "fbp", "VPWR", size[1], length)
        self.device(NMOS, node_out, on_high, "fbn", "VGND", size[0], length)
        self.device(NMOS, "fbn", node_in, "VGND", "VGND", size[0], length)

    def text(self, name, ports):
        caps = [f"C{node} {node} VGND {NODE_CAP_FF}f" for node in sorted(self.nodes)]
        return "\n".join([f".subckt {name} {ports}", *self.lines, *caps, f".ends {name}", ""])


def clock_gate(drive, feedback_length, sizes=CLOCK_GATE):
    """The clock gate of drive X: enable latch open while CLK is low, GCLK = CLK & q."""
    net = Netlist(feedback_length)
    net.inverter("CLK", "ckb", sizes["phase"], drive)
    net.inverter("ckb", "ck", sizes["phase"], drive)
    net.inverter("GATE", "gn", sizes["input"])
    net.transmission_gate("gn", "s", "ckb", "ck", sizes["pass"])
    net.inverter("s", "q", sizes["forward"], drive)
    net.clocked_inverter("q", "s", "ck", "ckb", sizes["feedback"])
    for finger in range(drive):
        net.device(NMOS, "nb", "CLK", f"ns{finger}", "VGND", sizes["nand"][0])
        net.device(NMOS, f"ns{finger}", "q", "VGND", "VGND", sizes["nand"][0])
        net.device(PMOS, "nb", "CLK", "VPWR", "VPWR", sizes["nand"][1])
        net.device(PMOS, "nb", "q", "VPWR", "VPWR", sizes["nand"][1])
    net.inverter("nb", "GCLK", sizes["output"], drive)
    return net.text(f"gate_x{drive}", "CLK GATE GCLK VPWR VGND")


def latch(drive, feedback_length, sizes=LATCH):
    """The D latch of drive X, open while GATE is high, Q = D."""
    net = Netlist(feedback_length)
    net.inverter("D", "dn", sizes["input"])
    net.inverter("GATE", "gb", sizes["clock"])
    net.inverter("gb", "gt", sizes["clock"])
    net.transmission_gate("dn", "s", "gt", "gb", sizes["pass"])
    net.inverter("s", "q", sizes["forward"])
    net.clocked_inverter("q", "s", "gb", "gt", sizes["feedback"])
    net.inverter("s", "Q", sizes["output"], drive)
    return net.text(f"latch_x{drive}", "D GATE Q VPWR VGND")
