"""Catalogue, corners and cell sizes"""

import pathlib
import re
import tomllib

import yaml

ROOT = pathlib.Path(__file__).resolve().parent.parent
PREFIX = "rlg12t__"
LIBERTY_CORNERS = ("tt", "ss", "ff")
POWER_PORTS = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}


class LibraryError(ValueError):
    pass


def read_text(path, what, error=LibraryError):
    """Return the text of a file, refusing a missing or unreadable one with error."""
    path = pathlib.Path(path)
    try:
        return path.read_text()
    except OSError as problem:
        raise error(f"{what} {path} cannot be read: {problem.strerror}") from None


def read_catalogue(path=None):
    """Return {cell: entry} from cells.yaml, refusing a garbled catalogue."""
    path = pathlib.Path(path or ROOT / "cells.yaml")
    text = read_text(path, "catalogue")
    try:
        data = yaml.safe_load(text)
    except yaml.YAMLError as error:
        raise LibraryError(f"catalogue {path} is not valid YAML: {error}") from error
    cells = data.get("cells") if isinstance(data, dict) else None
    if not isinstance(cells, dict) or not cells:
        raise LibraryError(f"catalogue {path} has no cells")
    for name, entry in cells.items():
        if not isinstance(entry, dict):
            raise LibraryError(f"catalogue entry {name} is not a mapping")
        for key in ("family", "drive", "inputs", "outputs", "function", "built"):
            if key not in entry:
                raise LibraryError(f"catalogue entry {name} has no {key}")
        drive = entry["drive"]
        if not isinstance(drive, int) or isinstance(drive, bool) or drive < 1:
            raise LibraryError(f"drive '{drive}' of {name} is not a whole number of at least 1")
    return cells


# Families whose arcs the characteriser measures; the clock gate still needs
# its own constraint searches
CHARACTERISED_FAMILIES = ("inverter", "latch", "tap")


def built_cells(catalogue):
    """Return the names of the drawn cells, in catalogue order."""
    return [name for name, entry in catalogue.items() if entry["built"] is True]


def characterised_cells(catalogue):
    """Return the drawn cells of the families that the characteriser measures, in catalogue order."""
    return [name for name in built_cells(catalogue) if catalogue[name]["family"] in CHARACTERISED_FAMILIES]


def read_corners(path=None):
    """Return {name: {process, vdd, temp}} from the locked limits."""
    path = pathlib.Path(path or ROOT / "signoff" / "relatchgen.limits.toml")
    text = read_text(path, "limits")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise LibraryError(f"limits {path} is not valid TOML: {error}") from error
    corners = {}
    for corner in data.get("corner", []):
        try:
            corners[corner["name"]] = {"process": corner["process"], "vdd": float(corner["vdd"]),
                                       "temp": float(corner["temp"])}
        except (KeyError, TypeError, ValueError) as error:
            raise LibraryError(f"limits {path} has a corner without a name, process, vdd or temp: {corner}") from error
    if not corners:
        raise LibraryError(f"limits {path} has no corner")
    return corners


def liberty_name(corner):
    """Return the kit's name of a corner, such as tt_025C_1v80."""
    temp = int(round(corner["temp"]))
    degrees = f"n{-temp:02d}" if temp < 0 else f"{temp:03d}"
    whole, fraction = f"{corner['vdd']:.2f}".split(".")
    return f"{corner['process']}_{degrees}C_{whole}v{fraction}"


def lef_size(path):
    """Return (width, height) in um from the SIZE line of a cell's LEF."""
    text = read_text(path, "LEF")
    sizes = re.findall(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.M)
    if len(sizes) != 1:
        raise LibraryError(f"LEF {path} has {len(sizes)} SIZE lines, not one")
    return float(sizes[0][0]), float(sizes[0][1])


def subckt_ports(path, cell):
    """Return the port order of a cell in its extracted netlist."""
    text = read_text(path, "netlist")
    lines = re.findall(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if len(lines) != 1:
        raise LibraryError(f"netlist {path} has {len(lines)} .subckt lines for {cell}, not one")
    return lines[0].split()
