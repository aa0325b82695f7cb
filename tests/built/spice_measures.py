"""ngspice runs, .measure results and .param values of a transient deck"""

import math
import re
import subprocess

from char.spice import BATCH, SpiceError, logged_mode


class MeasureError(ValueError):
    pass


def measurements(output, names):
    """The named .measure results in ngspice's output, refusing a missing or failed one."""
    found = dict(re.findall(r"^(\w+)[ \t]*=[ \t]*(\S*)", output, re.M))
    errors = [line.strip() for line in output.splitlines() if re.search(r"error|failed", line, re.I)]
    values = {}
    for name in names:
        named = [line for line in errors if re.search(rf"\b{name}\b", line)] or errors
        hint = f"; ngspice said: {' | '.join(named[:2])}" if named else ""
        if name not in found:
            raise MeasureError(f"ngspice printed no {name}{hint}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise MeasureError(f"{name} is '{found[name]}', not a number{hint}") from None
        if not math.isfinite(values[name]):
            raise MeasureError(f"{name} is {found[name]}{hint}")
    return values


def parameters(text):
    """The deck's .param values that are plain numbers."""
    found = {}
    for line in re.findall(r"^\.param\s+(.*)$", text, re.M | re.I):
        for name, value in re.findall(r"(\w+)=(\S+)", line):
            try:
                found[name] = float(value)
            except ValueError:
                pass
    return found


def kit_mode(output):
    """Refuse the output of a deck that did not print its mode once as MODE hsa, as every deck here does."""
    try:
        logged_mode(output)
    except SpiceError as error:
        raise MeasureError(str(error)) from None


def run_decks(decks, cwd, timeout=300):
    """Run ngspice in the kit's mode on each of {key: deck path} at once, each writing its log beside its
    deck; return {key: log}, refusing a log without the mode. Each deck sets one thread for itself."""
    runs = {}
    for key, deck in decks.items():
        with open(deck.with_suffix(".log"), "w") as log:
            runs[key] = subprocess.Popen([*BATCH, str(deck)], cwd=cwd, stdin=subprocess.DEVNULL, stdout=log,
                                         stderr=subprocess.STDOUT)
    try:
        for run in runs.values():
            run.wait(timeout=timeout)
    finally:
        for run in runs.values():
            if run.poll() is None:
                run.kill()
    logs = {key: deck.with_suffix(".log").read_text() for key, deck in decks.items()}
    for key, log in logs.items():
        try:
            kit_mode(log)
        except MeasureError as error:
            raise MeasureError(f"{decks[key].name}: {error}") from None
    return logs
