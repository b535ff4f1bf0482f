#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_times.py
# Longest simulation runs of a sign-off build folder
# ------------------------------------------------------------------------------
"""Wall time of each run folder from the times of its log.

Each run writes its simulator's output to run.log (a deck) or command.log (a
command bench) from its start to its end. The run's wall time is that log's
last change less its birth, which stat reads from the file system. The post
script that follows is not counted.
"""

import argparse
import subprocess
import sys
from pathlib import Path

LOGS = ("run.log", "command.log")


def birth(path):
    found = subprocess.run(["stat", "--format=%W", str(path)], capture_output=True, text=True)
    if found.returncode != 0 or not found.stdout.strip().isdigit() or int(found.stdout) == 0:
        raise SystemExit(f"run_times: the file system gives no birth time for {path}")
    return int(found.stdout)


def runs(folder):
    for log in sorted(path for name in LOGS for path in folder.rglob(name)):
        yield log.parent.relative_to(folder), log.stat().st_mtime - birth(log)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="a sign-off build folder, such as build/signoff/duilex")
    parser.add_argument("--count", type=int, default=10, help="runs to list")
    args = parser.parse_args(argv)
    if not args.folder.is_dir():
        parser.error(f"{args.folder} is not a folder")

    found = sorted(runs(args.folder), key=lambda item: item[1], reverse=True)
    if not found:
        print(f"run_times: no run folder under {args.folder}", file=sys.stderr)
        return 1
    for run, seconds in found[:args.count]:
        print(f"{seconds:8.1f} s  {run}")
    print(f"{len(found)} runs, {sum(seconds for _, seconds in found) / 60:.1f} run-minutes in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
