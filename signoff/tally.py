#!/usr/bin/env python3
"""Print the plain closing line of the test run, `tests: N passed, N failed` (and `, N skipped` when
any were), counted over pytest's JUnit XML reports, one per step of the run that ran (`make check`,
signoff/steps.sh). A missing or unreadable report is an error, and so is a count of no test at all.
usage: tally.py <junit.xml> [<junit.xml> ...] <out.txt>"""
import sys
import xml.etree.ElementTree as ET
from pathlib import Path


def main(xmls, out):
    n = failed = skipped = 0
    for xml in xmls:
        try:
            root = ET.parse(xml).getroot()
        except (OSError, ET.ParseError) as e:
            print(f"tally: cannot read {xml}: {e}")
            return 1
        suites = [root] if root.tag == "testsuite" else root.findall("testsuite")
        n += sum(int(s.get("tests", 0)) for s in suites)
        failed += sum(int(s.get("failures", 0)) + int(s.get("errors", 0)) for s in suites)
        skipped += sum(int(s.get("skipped", 0)) for s in suites)
    passed = n - failed - skipped
    line = f"tests: {passed} passed, {failed} failed" + (f", {skipped} skipped" if skipped else "")
    Path(out).write_text(line + "\n")
    print(line)
    return 0 if n > 0 else 1


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    sys.exit(main(sys.argv[1:-1], sys.argv[-1]))
