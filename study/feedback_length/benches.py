"""Clock-gate and latch benches on one ngspice instance"""

import os

from char.characterise import model_library
from study.feedback_length import circuits, measure
from char.spice import Ngspice, SpiceError

PERIOD = 10e-9
CLOCK_EDGE = 3e-9
TAIL = 3e-9
GATE_SLEW = 0.0531329e-9
WRITE_SLEW = 0.01e-9
RAMP = 1 / 0.6

# Constraint cases of the clock gate: the GATE edge, its side of the CLK
# rise, and what the cell must do for the case to pass
CASES = {
    "setup_rise": {"from": 0, "to": 1, "sign": -1, "pulse": True},
    "setup_fall": {"from": 1, "to": 0, "sign": -1, "pulse": False},
    "hold_fall": {"from": 1, "to": 0, "sign": 1, "pulse": True},
    "hold_rise": {"from": 0, "to": 1, "sign": 1, "pulse": False},
}


def deck(title, subckt, instance, corner, seed=None, extra=()):
    """An ngspice deck around one subcircuit, with the kit's combined models."""
    section = corner["section"]
    lines = [f"* {title}",
             f".lib {model_library()} {section}",
             f".temp {corner['temp']:g}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [subckt, f"Vpwr VPWR 0 {corner['vdd']:g}", "Vgnd VGND 0 0", *extra, instance, ".end", ""]
    return "\n".join(lines)


class Bench:
    """One loaded deck; each run alters its sources and load and reads the waveforms back."""

    def __init__(self, folder, text):
        os.makedirs(folder, exist_ok=True)
        self.path = os.path.join(folder, "deck.sp")
        with open(self.path, "w") as handle:
            handle.write(text)
        self.spice = Ngspice()
        self.spice.command("set num_threads=1")
        self.spice.command(f"source {self.path}")
        self.runs = 0

    def precise(self):
        """Tighten the tolerances for runs near the decision point, where looser ones scatter the delay."""
        self.spice.command("option reltol=1e-7 abstol=1e-15 vntol=1e-9")

    def transient(self, stop, vectors, step=20e-12):
        stop = float(f"{stop:.6g}")
        self.spice.command(f"tran {step / 5:.3g} {stop:.6g} 0 {step:.3g}")
        found = {name: self.spice.vector(name) for name in ("time", *vectors)}
        self.spice.command("destroy all")
        if found["time"][-1] < stop * (1 - 1e-6):
            raise SpiceError(f"the transient stopped at {found['time'][-1]:g} s of {stop:g} s: "
                             + " | ".join(self.spice.lines[-4:]))
        self.runs += 1
        return found


def ramp_source(name, low, high, start_level, end_level, edge, slew, vdd):
    """PULSE parameters of a source that moves once, its 50% point at edge."""
    ramp = slew * RAMP
    first = high if start_level else low
    second = high if end_level else low
    return f"alter @{name}[pulse] = [ {first:g} {second:g} {edge - ramp / 2:.6g} {ramp:.6g} {ramp:.6g} 1e-6 2e-6 ]"


class GateBench(Bench):
    """A clock gate with sources on CLK and GATE and a capacitor on GCLK.

    circuit, when given, holds the subcircuits, the instance line of Xdut
    and the name of the latch node that holds the enable; the default is the
    study's own gate at the given drive and feedback length."""

    def __init__(self, folder, drive, length, corner, seed=None, gate_slew=GATE_SLEW, circuit=None, extra=()):
        self.drive = drive
        self.vdd = corner["vdd"]
        self.gate_slew = gate_slew
        if circuit is None:
            circuit = {"subckt": circuits.clock_gate(drive, length), "latch": "q",
                       "instance": f"Xdut CLK GATE GCLK VPWR VGND gate_x{drive}",
                       "title": f"feedback length study, clock gate X = {drive}, L = {length} um, {corner['name']}"}
        self.latch = f"xdut.{circuit['latch']}"
        self.full_width = PERIOD / 2
        sources = ["Vclk CLK 0 PULSE(0 1 1n 10p 10p 1u 2u)", "Vgate GATE 0 PULSE(0 1 1n 10p 10p 1u 2u)",
                   "Cload GCLK 0 1f", *extra]
        super().__init__(folder, deck(circuit["title"], circuit["subckt"], circuit["instance"], corner, seed, sources))
        self.condition(0.0005, 0.01e-9)

    def condition(self, load_pf, clock_slew):
        self.clock_slew = clock_slew
        self.spice.command(f"alter cload = {load_pf * 1e-12:.6g}")
        ramp = clock_slew * RAMP
        width = PERIOD / 2 - ramp
        self.spice.command(f"alter @vclk[pulse] = [ 0 {self.vdd:g} {CLOCK_EDGE - ramp / 2:.6g} {ramp:.6g} {ramp:.6g} {width:.6g} 1e-6 ]")

    def run(self, case, offset):
        """Waveforms and judgements of one GATE edge at offset from the CLK rise."""
        spec = CASES[case]
        edge = CLOCK_EDGE + spec["sign"] * offset
        self.spice.command(ramp_source("vgate", 0, self.vdd, spec["from"], spec["to"], edge, self.gate_slew, self.vdd))
        ramp = self.clock_slew * RAMP
        closing = CLOCK_EDGE + PERIOD / 2 - ramp / 2
        stop = CLOCK_EDGE + PERIOD / 2 + ramp + TAIL
        waves = self.transient(stop, ("gclk", self.latch))
        time = waves["time"]
        peak, width = measure.pulse(time, waves["gclk"], self.vdd, CLOCK_EDGE - ramp / 2, time[-1])
        captured = measure.value_at(time, waves[self.latch], closing - 0.1e-9) > self.vdd / 2
        rises = [moment for moment in measure.crossings(time, waves["gclk"], self.vdd / 2, "rise")
                 if moment >= CLOCK_EDGE - ramp / 2]
        stands = bool(rises) and rises[0] + width >= closing
        if spec["pulse"]:
            judged = {"decision": captured, "half": stands if case == "hold_fall" else peak >= 0.5,
                      "full": peak >= 0.9 and width >= self.full_width}
        else:
            judged = {"decision": not captured, "half": peak < 0.5, "full": peak < 0.1}
        return judged, peak, width, waves

    def decision_delay(self, case, offset):
        """Time from the CLK rise until q settles past half swing, for the regeneration fit."""
        judged, _, _, waves = self.run(case, offset)
        direction = "rise" if CASES[case]["to"] else "fall"
        moments = measure.crossings(waves["time"], waves[self.latch], self.vdd / 2, direction)
        if not moments:
            raise measure.MeasureError(f"q never crossed half swing at offset {offset:g} s")
        return judged["decision"], moments[-1] - CLOCK_EDGE


class LatchBench(Bench):
    def __init__(self, folder, drive, length, corner, seed=None):
        self.vdd = corner["vdd"]
        subckt = circuits.latch(drive, length)
        extra = ["Vd D 0 PULSE(0 1 1n 10p 10p 1u 2u)", "Vgate GATE 0 PULSE(0 1 1n 10p 10p 1u 2u)",
                 "Cload Q 0 8.9f", f".ic v(xdut.s)={self.vdd:g}"]
        super().__init__(folder, deck(f"feedback length study, latch X = {drive}, L = {length} um, {corner['name']}",
                                      subckt, f"Xdut D GATE Q VPWR VGND latch_x{drive}", corner, seed, extra))

    def run(self, case, offset):
        """D moves at offset before (setup) or after (hold) GATE falls; passes when Q keeps the new or old D."""
        closing = CLOCK_EDGE
        rising = case == "setup_rise"
        edge = closing - offset if rising else closing + offset
        self.spice.command(ramp_source("vd", 0, self.vdd, not rising, rising, edge, GATE_SLEW, self.vdd))
        self.spice.command(ramp_source("vgate", 0, self.vdd, 1, 0, closing, GATE_SLEW, self.vdd))
        waves = self.transient(closing + 4e-9, ("q",))
        high = measure.value_at(waves["time"], waves["q"], closing + 3.9e-9) > self.vdd / 2
        moments = measure.crossings(waves["time"], waves["q"], self.vdd / 2, "rise" if rising else "fall")
        delay = moments[-1] - closing if moments else None
        return high, delay

    def writes(self, width):
        """Whether a GATE pulse of this width at half swing, with the kit's least slew, writes D = 1 over a stored 0."""
        ramp = WRITE_SLEW * RAMP
        self.spice.command(f"alter @vd[pulse] = [ {self.vdd:g} {self.vdd:g} 0 1e-11 1e-11 1e-6 2e-6 ]")
        self.spice.command(f"alter @vgate[pulse] = [ 0 {self.vdd:g} {CLOCK_EDGE - ramp / 2:.6g} {ramp:.6g} {ramp:.6g} "
                           f"{width - ramp:.6g} 1e-6 ]")
        waves = self.transient(CLOCK_EDGE + width + 3e-9, ("q",))
        return measure.value_at(waves["time"], waves["q"], CLOCK_EDGE + width + 2.9e-9) > self.vdd / 2
