"""CPU time of every simulation in a sign-off run."""

import re
import sys
from pathlib import Path

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$")


class CpuTimeError(ValueError):
    pass


def analysis_seconds(log):
    """ngspice's analysis time, in CPU seconds, from one run log."""
    values = []
    for line in Path(log).read_text(errors="replace").splitlines():
        match = ANALYSIS.match(line.strip())
        if match:
            values.append(float(match.group(1)))
    if not values:
        raise CpuTimeError(f"{log}: no analysis time")
    return sum(values)


def runs(folder):
    """Every simulation log below a sign-off output folder, as (bench, run, seconds).

    A command bench's log counts where it prints ngspice's analysis times; one that runs no
    ngspice (a layout script) has none and is left out.
    """
    folder = Path(folder)
    # A fault's own run.log is signoff's report of its copy; its simulations lie under run/spec.
    logs = sorted(folder.glob("spec/*/*/run.log")) + sorted(folder.glob("faults/*/run/spec/*/*/run.log"))
    for pattern in ("spec/*/*/command.log", "faults/*/run/spec/*/*/command.log"):
        logs += [log for log in sorted(folder.glob(pattern))
                 if any(ANALYSIS.match(line.strip()) for line in log.read_text(errors="replace").splitlines())]
    if not logs:
        raise CpuTimeError(f"{folder}: no simulation logs")
    rows = []
    for log in logs:
        relative = log.relative_to(folder).parts
        bench = f"fault {relative[1]}, {relative[4]}" if relative[0] == "faults" else relative[1]
        rows.append((bench, relative[-2], analysis_seconds(log)))
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python3 -m sitcrl_sim.cpu_time SIGNOFF_OUT [...]", file=sys.stderr)
        return 2
    total = 0.0
    try:
        for folder in argv:
            by_bench = {}
            for bench, _, seconds in runs(folder):
                count, spent = by_bench.get(bench, (0, 0.0))
                by_bench[bench] = (count + 1, spent + seconds)
            print(f"| {folder} | runs | CPU minutes |")
            print("|---|---|---|")
            for bench, (count, spent) in sorted(by_bench.items()):
                print(f"| {bench} | {count} | {spent / 60:.1f} |")
                total += spent
    except (CpuTimeError, OSError) as error:
        print(f"cpu_time: {error}", file=sys.stderr)
        return 1
    print(f"total CPU minutes = {total / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
