"""The study's threshold sigma per device size against ten seeds read from ngspice"""

import os
import re
import statistics
import subprocess

import pytest

from char.characterise import model_library
from study.enable_spread import netlists

SEEDS = range(1, 11)
DEVICES = (("xn", netlists.NMOS, 0.65, 0.15), ("xp", netlists.PMOS, 1.30, 0.15), ("xk", netlists.NMOS, 0.42, 0.18))

# Ten seeds give a sigma within about 25% of the true one, so 0.7 to 1.4
# catches a sigma off by a factor of 2 either way
LEAST, GREATEST = 0.7, 1.4


def deck(seed):
    lines = ["* threshold offsets of one seed", f".lib {model_library()} tt_mm", f".option seed={seed}", "Vd d 0 1.8"]
    lines += [f"{name} d d 0 0 {model} w={width} l={length}" for name, model, width, length in DEVICES]
    lines += [".control", "op"]
    lines += [f"print @m.{name}.m{model}[delvto]" for name, model, _, _ in DEVICES]
    return "\n".join(lines + [".endc", ".end", ""])


@pytest.fixture(scope="module")
def offsets(tmp_path_factory):
    folder = tmp_path_factory.mktemp("thresholds")
    workers = len(os.sched_getaffinity(0))
    found = {name: [] for name, _, _, _ in DEVICES}
    seeds = list(SEEDS)
    while seeds:
        batch, seeds = seeds[:workers], seeds[workers:]
        print(f"threshold spread: seeds {batch[0]} to {batch[-1]}", flush=True)
        runs = {}
        for seed in batch:
            (folder / f"seed{seed}.sp").write_text(deck(seed))
            runs[seed] = subprocess.Popen(["ngspice", "-b", f"seed{seed}.sp"], cwd=folder,
                                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for seed, run in runs.items():
            output = run.communicate()[0]
            for name, model, _, _ in DEVICES:
                value = re.search(rf"^@m\.{name}\.m{model}\[delvto\]\s*=\s*(\S+)$", output, re.M)
                assert value, f"seed {seed} printed no delvto of {name}:\n{output[-1500:]}"
                found[name].append(float(value.group(1)))
    return found


@pytest.mark.parametrize("name, model, width, length", DEVICES)
def test_sigma_per_device_size(offsets, name, model, width, length):
    sampled = statistics.stdev(offsets[name])
    stated = netlists.mismatch_sigma(model, width, length)
    print(f"threshold spread: {model} {width} x {length} um, {sampled * 1e3:.1f} mV over ten seeds, "
          f"{stated * 1e3:.1f} mV in the study")
    assert LEAST <= sampled / stated <= GREATEST
