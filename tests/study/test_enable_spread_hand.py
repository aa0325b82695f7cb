"""The spread study's sigma at the greatest CLK slew against a hand calculation from CKN's threshold sigma"""

import json
import pathlib

import pytest

from study.enable_spread import jobs, netlists

ROOT = pathlib.Path(__file__).resolve().parents[2]
SUMMARY = ROOT / "study" / "enable_spread" / "summary.json"

# A 1.5 ns slew from 20% to 80% of 1.8 V ramps CLK at 0.72 mV/ps. When
# CKN's NMOS threshold alone sets the moment the latch closes, an offset
# of one sigma moves it by sigma over that rate. The NMOS sets most but
# not all of CKN's trip point, so within 35% either way, and a factor of 2
# fails.
VDD = 1.8
TOLERANCE = 1.35


@pytest.fixture(scope="module")
def summary():
    assert SUMMARY.is_file(), f"{SUMMARY} is missing; run make study-enable-spread"
    return json.loads(SUMMARY.read_text())


def test_greatest_slew_sigma_against_ckn_threshold(summary):
    rate = 0.6 * VDD / jobs.SLEWS[1]
    sigma = netlists.mismatch_sigma(netlists.NMOS, 0.65, 0.15)
    hand = sigma / rate
    found = [entry for entry in summary["spread"]
             if entry["variant"] == "initial" and entry["drive"] == 1 and entry["corner"] == "tt"
             and entry["condition"] == 2 and entry["case"] == "hold_fall"]
    assert len(found) == 1 and "sigma" in found[0], "the summary has no sigma of the falling hold at the greatest slew"
    print(f"spread: hold of a falling GATE at tt, CLK slew 1.5 ns, {found[0]['sigma'] * 1e12:.1f} ps in the study, "
          f"{hand * 1e12:.1f} ps from the hand calculation")
    assert hand / TOLERANCE <= found[0]["sigma"] <= hand * TOLERANCE
