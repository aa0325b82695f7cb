"""Enable latch spread study"""

import argparse
import os
import sys

from char.characterise import RunError
from char.spice import SpiceError
from char.waves import WaveError
from study.clock_gate import netlists as gate_netlists
from study.enable_spread import jobs
from study.feedback_length import __main__ as feedback


def call(task):
    function, arguments = task
    try:
        return getattr(jobs, function)(*arguments)
    except (WaveError, SpiceError, RunError, gate_netlists.NetlistError) as error:
        return {"error": f"{function}{arguments}: {error}"}


def pending(tasks):
    return [task for task in tasks if not jobs.done(jobs.task_name(task))]


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m study.enable_spread")
    parser.add_argument("step", choices=("run", "report"))
    parser.add_argument("--variants", nargs="+", default=["kit", *jobs.VARIANTS])
    parser.add_argument("--sensitivities", nargs="*", default=["initial", jobs.CHOSEN])
    parser.add_argument("--seeds", type=int, default=jobs.SEEDS)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    options = parser.parse_args(arguments)
    try:
        if options.step == "report":
            from study.enable_spread import report
            report.write()
            return 0

        # Write the variants, then the nominal searches that the seeds start from
        unknown = [name for name in options.variants + options.sensitivities if name != "kit" and name not in jobs.VARIANTS]
        if unknown:
            raise WaveError(f"there is no variant {', '.join(unknown)}")
        jobs.write_variants(set(options.variants + options.sensitivities))
        first = pending(jobs.nominal_tasks(options.variants) + jobs.cost_tasks(options.variants))
        print(f"study: {len(first)} nominal and cost jobs on {options.jobs} processes", flush=True)
        if feedback.finish(first, options.jobs, call):
            return 1

        # Run the threshold sensitivities, the seeds and their pulses
        second = []
        for variant in options.sensitivities:
            second += jobs.sensitivity_tasks(variant)
        second += jobs.seed_tasks(options.variants, options.seeds) + jobs.pulse_tasks(options.variants, options.seeds)
        second = pending(second)
        print(f"study: {len(second)} seed and sensitivity jobs on {options.jobs} processes", flush=True)
        return feedback.finish(second, options.jobs, call)
    except (WaveError, gate_netlists.NetlistError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
