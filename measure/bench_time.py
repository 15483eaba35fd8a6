"""Bench time of the last sign-off runs"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "signoff"

# A deck's run writes run.log and a command's run writes command.log, from its start to its end
LOGS = ("run.log", "command.log")


class TimeError(Exception):
    """A run folder whose log is missing or whose times can't be read."""


def configurations():
    return sorted(path.stem for path in (ROOT / "signoff").glob("*.toml")
                  if not path.name.endswith(".limits.toml"))


def log_seconds(folder):
    """Seconds from a run's log being created to its last write."""
    for name in LOGS:
        log = folder / name
        if log.is_file():
            result = subprocess.run(["stat", "-c", "%W %Y", str(log)], capture_output=True, text=True)
            fields = result.stdout.split()
            if result.returncode != 0 or len(fields) != 2 or fields[0] in ("0", "-"):
                raise TimeError(f"{log}: no creation time ({result.stdout.strip() or result.stderr.strip()})")
            return int(fields[1]) - int(fields[0])
    raise TimeError(f"{folder}: no {' or '.join(LOGS)}")


def bench_times(configuration):
    """Runs and seconds of each bench in a configuration's last run."""
    spec = OUT / configuration / "spec"
    if not spec.is_dir():
        raise TimeError(f"{spec} is missing: run signoff run signoff/{configuration}.toml first")
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        seconds = [log_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if seconds:
            times[bench.name] = (len(seconds), sum(seconds), max(seconds))
    return times


def main():
    print("| Configuration | Bench | Runs | Seconds | Longest run |")
    print("| --- | --- | --- | --- | --- |")
    for configuration in configurations():
        print(f"bench time: reading {configuration}", file=sys.stderr, flush=True)
        for bench, (runs, total, longest) in bench_times(configuration).items():
            print(f"| {configuration} | {bench} | {runs} | {total} | {longest} |")


if __name__ == "__main__":
    try:
        main()
    except TimeError as error:
        print(f"bench time: {error}", file=sys.stderr)
        sys.exit(1)
