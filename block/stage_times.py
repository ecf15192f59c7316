"""Print the wall time of each OpenROAD-flow-scripts stage of the block, read from the flow's logs.

usage: python3 block/stage_times.py LOG_DIR   (the ORFS log folder, logs/<platform>/<design>/base)
Each stage log ends with the line `Elapsed time: [h:]m:s...` written by the flow's time command.
"""
import re
import sys
from pathlib import Path


def seconds(t):
    s = 0.0
    for part in t.split(":"):
        s = s * 60 + float(part)
    return s


logs = sorted(Path(sys.argv[1]).glob("*.log"))
if not logs:
    sys.exit(f"stage_times.py: no logs in {sys.argv[1]}")
total = 0.0
print(f"{'stage':28s} {'wall s':>8s}")
for log in logs:
    m = re.findall(r"Elapsed time: ([0-9:.]+)\[h:\]min:sec", log.read_text(errors="replace"))
    if not m:
        continue
    t = sum(seconds(x) for x in m)
    total += t
    print(f"{log.stem:28s} {t:8.1f}")
print(f"{'total':28s} {total:8.1f}")
