"""Clock gate bench with mismatch seeds and threshold shifts"""

import re

from study.clock_gate.benches import StudyGate
from study.enable_spread import netlists
from char.waves import WaveError


class SpreadGate(StudyGate):
    """The clock gate study's bench, with a mismatch seed and access to each device's threshold offset."""

    def __init__(self, folder, drive, corner, source, library, seed=None, allowance=0.0):
        super().__init__(folder, drive, corner, source, "node", library, with_fo3=False, seed=seed)
        self.full_width *= 1 - allowance

    def threshold(self, device, model):
        """The delvto of one device of the gate under test, in V."""
        name = netlists.instance(device, model)
        self.spice.command(f"print @{name}[delvto]")
        line = self.spice.lines[-1] if self.spice.lines else ""
        match = re.match(rf"^(?:stdout\s+)?@{re.escape(name)}\[delvto\]\s*=\s*(\S+)\s*$", line.strip(), re.I)
        if not match:
            raise WaveError(f"ngspice gave no delvto of {name}: {line}")
        try:
            return float(match.group(1))
        except ValueError:
            raise WaveError(f"the delvto of {name} is not a number: {match.group(1)}") from None

    def set_threshold(self, device, model, value):
        self.spice.command(f"alter @{netlists.instance(device, model)}[delvto] = {value:.9g}")
