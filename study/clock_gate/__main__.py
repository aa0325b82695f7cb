"""Clock gate study"""

import argparse
import os
import sys

from char.characterise import RunError
from char.spice import SpiceError
from char.waves import WaveError
from study.clock_gate import jobs, netlists
from study.feedback_length import __main__ as feedback


def call(task):
    function, arguments = task
    try:
        return getattr(jobs, function)(*arguments)
    except (WaveError, SpiceError, RunError, netlists.NetlistError) as error:
        return {"error": f"{function}{arguments}: {error}"}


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
    tasks = [task for task in jobs.all_tasks() if not jobs.done(jobs.task_name(task))]
    print(f"study: {len(tasks)} jobs on {options.jobs} processes", flush=True)
    return feedback.finish(tasks, options.jobs, call)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
