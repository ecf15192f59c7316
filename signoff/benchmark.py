#!/usr/bin/env python3
"""Write reports/benchmark.md: the wall time of one `.ci/run`, the time of each test (pytest's
--durations list in the CI log), the block flow's stage times and the characterisation times, all
read from one CI run's log and build folder. Speed is reported here, never asserted by a test.
usage: benchmark.py <ci log> <build folder of that run> <commit> <out.md> [command [note]]
command: the command line of the run as it was typed (default `HOME=$(mktemp -d) bash .ci/run`);
note: a sentence on what else ran on the machine at the same time."""
import re
import sys
from pathlib import Path


def main(log, build, commit, out, command="HOME=$(mktemp -d) bash .ci/run", note=""):
    text = Path(log).read_text(errors="replace")
    m = re.search(r"^CI: wall time (\d+) s on (\d+) cores", text, re.M)
    if not m:
        sys.exit(f"benchmark: no 'CI: wall time' line in {log}")
    wall, cores = int(m.group(1)), int(m.group(2))
    closing = [l for l in text.splitlines() if re.match(r"^tests: \d+ passed, \d+ failed", l)]
    # each step of make check prints its own --durations list: the slowest of all steps
    durations = sorted(re.findall(r"^([0-9.]+)s (call|setup|teardown)\s+(\S+)", text, re.M),
                       key=lambda d: -float(d[0]))
    lines = ["# Benchmark", "",
             f"One run of `{command}` on a fresh clone of commit {commit}, on this machine "
             f"({cores} cores). Times are wall-clock seconds of that one run; nothing here is a limit."
             + (f" {note}" if note else ""), "",
             f"- CI wall time: {wall} s ({wall / 60:.1f} min) on {cores} cores",
             f"- the closing line (signoff/tally.py, over the steps that ran): {closing[-1] if closing else '(not found)'}", "",
             "## Slowest test steps (pytest --durations, all steps of make check)", "", "| s | step | test |",
             "|---:|---|---|"]
    for s, kind, name in durations[:25]:
        lines.append(f"| {float(s):.1f} | {kind} | `{name}` |")
    st = Path(build) / "block" / "stage_times.txt"
    lines += ["", "## Block flow stages (OpenROAD-flow-scripts logs)", ""]
    if st.exists():
        lines += ["```", st.read_text().rstrip(), "```"]
    else:
        lines.append("(no stage times: build/block/stage_times.txt missing)")
    lines += ["", "## Characterisation, one run per corner (one ngspice process per cell, one after another)", ""]
    for corner in ("tt", "ss"):
        f = Path(build) / "run" / "char" / corner / "summary.txt"
        first = f.read_text().splitlines()[0] if f.exists() else "(no summary)"
        lines.append(f"- {corner}: " + re.sub(r"; wrote \S+", "", first))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    if not 5 <= len(sys.argv) <= 7:
        sys.exit(__doc__)
    sys.exit(main(*sys.argv[1:]))
