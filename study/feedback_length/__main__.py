"""Feedback length study"""

import argparse
import json
import os
import sys
from multiprocessing import Pool

from char.characterise import RunError
from study.clock_gate.netlists import NetlistError
from study import results
from study.feedback_length import jobs, measure
from char.spice import SpiceError


def call(task):
    function, arguments = task
    try:
        return getattr(jobs, function)(*arguments)
    except (measure.MeasureError, SpiceError, RunError, NetlistError) as error:
        return {"error": f"{function}{arguments[:3]}: {error}"}


def run(tasks, workers, call=call):
    """Run each task in a process of its own, since one process holds one ngspice."""
    failures = []
    with Pool(workers, maxtasksperchild=1) as pool:
        for result in pool.imap_unordered(call, tasks):
            if "error" in result:
                print(f"study: FAILED {result['error']}", flush=True)
                failures.append(result["error"])
    return failures


def finish(tasks, workers, call=call):
    """Run the tasks and give the exit status: 1 when any of them failed."""
    failures = run(tasks, workers, call)
    if failures:
        print(f"study: {len(failures)} jobs failed", file=sys.stderr)
        return 1
    return 0


def done(name):
    return results.done(jobs.job_folder(name))


def nominal_tasks():
    tasks = []
    for corner in jobs.CORNERS:
        for length in jobs.LENGTHS:
            if not done(f"latch_x1_l{length:.2f}_{corner}"):
                tasks.append(("nominal_latch", (length, corner)))
            for drive in jobs.DRIVES:
                if not done(f"gate_x{drive}_l{length:.2f}_{corner}"):
                    tasks.append(("nominal_gate", (drive, length, corner)))
    return tasks


def mismatch_tasks(seeds):
    tasks = []
    for corner in jobs.CORNERS:
        for length in jobs.LENGTHS:
            path = jobs.job_folder(f"gate_x1_l{length:.2f}_{corner}") / "result.json"
            if not path.is_file():
                raise measure.MeasureError(f"{path} is missing; run the nominal jobs first")
            cases = json.loads(path.read_text())["conditions"][0]["cases"]
            brackets = {case: found["full"]["value"] for case, found in cases.items()}
            for seed in range(1, seeds + 1):
                if not done(f"mismatch_l{length:.2f}_{corner}_seed{seed:02d}"):
                    tasks.append(("mismatch_gate", (length, corner, seed, brackets)))
    return tasks


def kit_tasks():
    return [("kit_gate", (drive, corner)) for corner in jobs.CORNERS for drive in jobs.KIT_DRIVES
            if not done(jobs.kit_name(drive, corner))]


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m study.feedback_length")
    parser.add_argument("step", choices=("nominal", "refit", "mismatch", "kit", "report"))
    parser.add_argument("--seeds", type=int, default=40)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    options = parser.parse_args(arguments)
    try:
        if options.step == "report":
            from study.feedback_length import report
            report.write()
            return 0
        if options.step == "nominal":
            tasks = nominal_tasks()
        elif options.step == "refit":
            tasks = [("refit", (path.parent.name,)) for path in sorted(jobs.OUT.glob("*_x*_l*/result.json"))]
        elif options.step == "kit":
            tasks = kit_tasks()
        else:
            tasks = mismatch_tasks(options.seeds)
    except measure.MeasureError as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    print(f"study: {len(tasks)} {options.step} jobs on {options.jobs} processes", flush=True)
    return finish(tasks, options.jobs)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
