"""Clock gate benches on one ngspice instance"""

from char import waves
from char.characterise import model_library
from study.feedback_length import benches
from study.feedback_length.benches import CLOCK_EDGE, PERIOD, RAMP, TAIL
from study.clock_gate import measure, netlists

CHARGE_SLEW = 0.1e-9
FO3_SLEW = 0.1e-9
FO3_START = 1e-9
# GATE falls this long before the CLK rise in the bump bench, so that the
# enable latch has settled and the NAND2's series node is left floating low
BUMP_LEAD = 2e-9


def fo3_lines(drive):
    """A second copy of the gate at FO3 on a supply of its own: an inverter of
    drive X makes its CLK, two more gates of drive X load that net, and 3X
    inverters load GCLK."""
    gate = netlists.GATES[drive]
    inverter = netlists.INVERTERS[1]
    lines = ["Vdut VDUT 0 0", "Vin IN 0 0", "Vfogate FOGATE 0 0"]
    lines += [f"Xdrive{k} IN VGND VGND VPWR VPWR FOCLK {inverter}" for k in range(drive)]
    lines.append(f"Xfo FOCLK FOGATE FOGCLK VGND VGND VDUT VDUT {gate}")
    lines += [f"Xfoclk{k} FOCLK FOGATE foopen{k} VGND VGND VPWR VPWR {gate}" for k in range(2)]
    lines += [f"Xfoload{k} FOGCLK VGND VGND VPWR VPWR foout{k} {inverter}" for k in range(3 * drive)]
    return lines


class StudyGate(benches.GateBench):
    """One clock gate of our netlist or the kit's, with the FO3 copy beside it."""

    def __init__(self, folder, drive, corner, source, wiring, library, with_fo3=True, seed=None):
        gate = netlists.GATES[drive]
        circuit = {"subckt": library, "latch": netlists.LATCH_NODE[source][drive],
                   "instance": f"Xdut CLK GATE GCLK VGND VGND VPWR VPWR {gate}",
                   "title": f"clock gate study, {source} {gate}, {wiring} wiring, {corner['name']}"}
        super().__init__(folder, drive, None, corner, seed=seed, circuit=circuit, extra=fo3_lines(drive) if with_fo3 else ())
        if with_fo3:
            self.spice.command(f"alter vdut dc = {self.vdd:g}")

    def gate_level(self, high):
        level = self.vdd if high else 0
        self.spice.command(f"alter @vgate[pulse] = [ {level:g} {level:g} 0 1e-11 1e-11 1e-6 2e-6 ]")

    def clock_pulse(self, high, step=5e-12):
        """Waveforms of one CLK pulse of the present condition with GATE held."""
        self.gate_level(high)
        stop = CLOCK_EDGE + PERIOD / 2 + self.clock_slew * RAMP + TAIL
        return self.transient(stop, ("gclk", "clk", "vclk#branch"), step=step)

    def pulse_ratio(self):
        """GCLK's high pulse over CLK's high phase, both at half swing, with GATE held high."""
        found = self.clock_pulse(True)
        start = CLOCK_EDGE - self.clock_slew * RAMP
        _, clock = waves.pulse(found["time"], found["clk"], self.vdd, start, found["time"][-1])
        peak, gated = waves.pulse(found["time"], found["gclk"], self.vdd, start, found["time"][-1])
        return measure.pulse_ratio(peak, gated, clock)

    def gated_bump(self, load_pf, slew):
        """Peak of GCLK in V when GATE falls BUMP_LEAD before the CLK rise and CLK then rises."""
        self.condition(load_pf, slew)
        edge = CLOCK_EDGE - BUMP_LEAD
        self.spice.command(benches.ramp_source("vgate", 0, self.vdd, True, False, edge, self.gate_slew, self.vdd))
        stop = CLOCK_EDGE + PERIOD / 2 + self.clock_slew * RAMP + TAIL
        found = self.transient(stop, ("gclk",), step=2e-12)
        start = CLOCK_EDGE - self.clock_slew * RAMP / 2
        return measure.peak_after(found["time"], found["gclk"], start)

    def clock_charge(self, high):
        """Charge into CLK over its rise and over its fall, in C, with GATE held."""
        found = self.clock_pulse(high)
        ramp = self.clock_slew * RAMP
        rise_start = CLOCK_EDGE - ramp
        fall_start = CLOCK_EDGE + PERIOD / 2 - ramp
        # The source's branch current flows into its + node, so the pin takes its negative
        rise = -waves.integral(found["time"], found["vclk#branch"], rise_start, rise_start + PERIOD / 4)
        fall = waves.integral(found["time"], found["vclk#branch"], fall_start, fall_start + PERIOD / 4)
        return rise, fall

    def fo3(self, high):
        """CLK to GCLK delays of the FO3 copy and its supply energy over one clock period."""
        ramp = FO3_SLEW * RAMP
        level = self.vdd if high else 0
        self.spice.command(f"alter @vfogate[pulse] = [ {level:g} {level:g} 0 1e-11 1e-11 1e-6 2e-6 ]")
        # The inverter makes CLK, so its input falls to make CLK rise
        self.spice.command(f"alter @vin[pulse] = [ {self.vdd:g} 0 {FO3_START + PERIOD - ramp / 2:.6g} {ramp:.6g} {ramp:.6g} "
                           f"{PERIOD / 2 - ramp:.6g} {PERIOD:.6g} ]")
        found = self.transient(FO3_START + 2 * PERIOD + 1e-9, ("foclk", "fogclk", "vdut#branch"), step=5e-12)
        quiet = "alter @vin[pulse] = [ 0 0 0 1e-11 1e-11 1e-6 2e-6 ]"
        self.spice.command(quiet)
        start = FO3_START + PERIOD - 2 * ramp
        energy = -self.vdd * waves.integral(found["time"], found["vdut#branch"], start, start + PERIOD)
        if not high:
            return None, None, energy
        time = found["time"]
        clock_rise = waves.last_crossing(time, found["foclk"], self.vdd / 2, "rise", start)
        clock_fall = waves.last_crossing(time, found["foclk"], self.vdd / 2, "fall", start)
        gated_rise = waves.last_crossing(time, found["fogclk"], self.vdd / 2, "rise", start)
        gated_fall = waves.last_crossing(time, found["fogclk"], self.vdd / 2, "fall", start)
        return gated_rise - clock_rise, gated_fall - clock_fall, energy


RING_DECK = netlists.ROOT / "benches" / "ring_stepup.sp"
RING_FIGURES = ("period_stepup_ps", "period_reference_ps", "period_error_pct")


def ring_text(corner, library, title):
    """The ring_stepup deck with the models, temperature, VDD and cells that signoff would supply."""
    body = RING_DECK.read_text().split("\n", 1)[1]
    return "\n".join([f"* {title}", f".lib {model_library()} {corner['section']}", f".temp {corner['temp']:g}",
                      f".param vdd={corner['vdd']:g}", library, body])


def ring(folder, corner, library, title):
    """The figures that the ring_stepup deck prints, from one run."""
    bench = benches.Bench(folder, ring_text(corner, library, title))
    bench.spice.command("run")
    return measure.read_figures(bench.spice.lines, RING_FIGURES)
