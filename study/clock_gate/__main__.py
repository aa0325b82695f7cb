"""Clock gate study"""

import argparse
import os
import sys
from multiprocessing import Pool

from char.characterise import RunError
from char.spice import SpiceError
from char.waves import WaveError
from study.clock_gate import jobs, netlists


def call(task):
    function, arguments = task
    try:
        getattr(jobs, function)(*arguments)
        return None
    except (WaveError, SpiceError, RunError, netlists.NetlistError) as error:
        return f"{function}{arguments}: {error}"


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m study.clock_gate")
    parser.add_argument("step", choices=("run", "report"))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    options = parser.parse_args(arguments)
    if options.step == "report":
        from study.clock_gate import report
        try:
            report.write()
        except (WaveError, netlists.NetlistError) as error:
            print(f"study: {error}", file=sys.stderr)
            return 1
        return 0

    # Write the half-finger dlclkp_4 from a patched copy, then run what is not done
    try:
        netlists.write_half_fingers(jobs.HALF_FOLDER)
    except netlists.NetlistError as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    tasks = [task for task in jobs.constraint_tasks() + jobs.ring_tasks() + jobs.gate_tasks() if not jobs.done(jobs.task_name(task))]
    print(f"study: {len(tasks)} jobs on {options.jobs} processes", flush=True)
    failures = []
    with Pool(options.jobs, maxtasksperchild=1) as pool:
        for failure in pool.imap_unordered(call, tasks):
            if failure:
                print(f"study: FAILED {failure}", flush=True)
                failures.append(failure)
    if failures:
        print(f"study: {len(failures)} jobs failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
