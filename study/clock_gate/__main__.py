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


def wire():
    """Print the NAND2 output wire per drive of the extracted clock gates, and fail past its limit."""
    try:
        per, (difference, wide, narrow) = netlists.extracted_wire()
    except netlists.NetlistError as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    for drive, value in sorted(per.items()):
        print(f"study: nb wire of the extracted dlclkp_{drive}: {value * 1e15 * drive:.3f} fF, "
              f"{value * 1e15:.3f} fF a drive")
    limit = netlists.WIRE_SPREAD_FF
    print(f"study: the nb wire a drive of X = {wide} exceeds X = {narrow} by {difference * 1e15:.3f} fF, "
          f"against {limit} fF")
    return 0 if difference <= limit * 1e-15 else 1


def run_tasks(tasks, workers):
    """Write the half-finger dlclkp_4 from a patched copy, then run the tasks that are not done."""
    try:
        netlists.write_half_fingers(jobs.HALF_FOLDER)
    except netlists.NetlistError as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    tasks = [task for task in tasks if not jobs.done(jobs.task_name(task))]
    print(f"study: {len(tasks)} jobs on {workers} processes", flush=True)
    return feedback.finish(tasks, workers, call)


def extracted(workers):
    """Run the gate jobs of the extracted clock gates and the mixed rings, print their figures, and fail on an
    unmet rule."""
    status = run_tasks(jobs.extracted_tasks(), workers)
    if status:
        return status
    from study.clock_gate import report
    try:
        lines, unmet = report.extracted_tables()
    except (WaveError, netlists.NetlistError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for rule in unmet:
        print(f"study: unmet: {rule}")
    return 1 if unmet else 0


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m study.clock_gate")
    parser.add_argument("step", choices=("run", "report", "wire", "extracted"))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    options = parser.parse_args(arguments)
    if options.step == "wire":
        return wire()
    if options.step == "extracted":
        return extracted(options.jobs)
    if options.step == "report":
        from study.clock_gate import report
        try:
            report.write()
        except (WaveError, netlists.NetlistError) as error:
            print(f"study: {error}", file=sys.stderr)
            return 1
        return 0

    # Run every job of the study that is not done
    return run_tasks(jobs.all_tasks(), options.jobs)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
