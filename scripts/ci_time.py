#!/usr/bin/env python3
#------------------------------------------------------------------------------
# ci_time.py  CPU minutes of each sign-off stage from run folders
#------------------------------------------------------------------------------
"""Sum the tool runs under build/signoff by stage.

Every tool run that signoff starts leaves NAME.log.cmd when it starts and
NAME.log when it ends, in a folder of its own. Each run is one thread, so its
wall time stands for its CPU time; on a loaded machine that overstates it.
"""

import os
import sys
from collections import defaultdict

CELL_CONFIGS = ("pixel", "colload", "replica")


def stage_of(parts):
    config = parts[0]
    if config in CELL_CONFIGS:
        return "cells"
    if len(parts) > 1 and parts[1] in ("spec", "faults"):
        return parts[1]
    return "cells"


def runs(root):
    for folder, _, files in os.walk(root):
        for name in files:
            if not name.endswith(".log.cmd"):
                continue
            log = os.path.join(folder, name[: -len(".cmd")])
            if not os.path.exists(log):
                raise SystemExit(f"ci_time: {log} is missing, so its run did not end")
            start = os.path.getmtime(os.path.join(folder, name))
            yield os.path.relpath(folder, root), os.path.getmtime(log) - start


def main(root):
    if not os.path.isdir(root):
        raise SystemExit(f"ci_time: no folder {root}")
    stages = defaultdict(float)
    longest = []
    for folder, seconds in runs(root):
        stages[stage_of(folder.split(os.sep))] += seconds
        longest.append((seconds, folder))
    if not longest:
        raise SystemExit(f"ci_time: no tool run under {root}")

    total = sum(stages.values())
    for stage in ("cells", "spec", "faults"):
        print(f"ci_time {stage:7s} {stages[stage] / 60:7.1f} CPU-minutes")
    print(f"ci_time total   {total / 60:7.1f} CPU-minutes")
    for seconds, folder in sorted(longest, reverse=True)[:5]:
        print(f"ci_time longest {seconds:7.0f} s  {folder}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
