"""K-unmet (abtgate specification, section 10): the list is printed on every run and cannot be
made from a missing or garbled input."""
import subprocess
import sys

from conftest import TOP

UNMET = [sys.executable, str(TOP / "signoff" / "unmet.py")]


def run(*args, **kw):
    return subprocess.run(UNMET + list(args), capture_output=True, text=True, **kw)


def test_list_is_printed():
    p = run()
    assert p.returncode == 0, p.stdout + p.stderr
    assert p.stdout.startswith("The list of unmet figures")
    # cells of release 0.1 not built stay listed
    assert "C-inv_1" in p.stdout and "C-mux2_1" in p.stdout


def test_missing_specification_fails(tmp_path):
    p = run("--spec", str(tmp_path / "none.md"), "--out", str(tmp_path / "o.txt"))
    assert p.returncode == 1 and "cannot make" in p.stdout


def test_garbled_status_fails(tmp_path):
    bad = tmp_path / "status.tsv"
    bad.write_text("K-build\tdone\tsomething\n")
    p = run("--status", str(bad), "--out", str(tmp_path / "o.txt"))
    assert p.returncode == 1 and "unparsed" in p.stdout


def test_garbled_figures_fails(tmp_path):
    bad = tmp_path / "figures.tsv"
    bad.write_text("G-scap\t1\t2\n")
    p = run("--figures", str(bad), "--out", str(tmp_path / "o.txt"))
    assert p.returncode == 1


def test_figure_rows(tmp_path):
    f = tmp_path / "figures.tsv"
    f.write_text("id\tours\tkit\tratio\tverdict\nG-scap\t1.0\t2.0\t0.5\tmet\n")
    p = run("--figures", str(f), "--out", str(tmp_path / "o.txt"))
    assert p.returncode == 0
    lines = p.stdout.splitlines()
    assert not any(l.split()[0] == "G-scap" for l in lines[1:]), "a met figure is listed"
    assert any(l.split()[0] == "G-sE" and "not measured" in l for l in lines[1:])
    f.write_text("G-scap\t2.0\t1.0\t2.0\tunmet\n")
    p = run("--figures", str(f), "--out", str(tmp_path / "o.txt"))
    assert any(l.split()[0] == "G-scap" and "not met" in l for l in p.stdout.splitlines()[1:])


def test_unknown_identifier_is_listed(tmp_path):
    s = tmp_path / "status.tsv"
    s.write_text("# empty\n")
    p = run("--status", str(s), "--out", str(tmp_path / "o.txt"))
    assert "K-build          not built" in p.stdout


TALLY = [sys.executable, str(TOP / "signoff" / "tally.py")]


def test_tally_counts_and_fails_on_garbled_report(tmp_path):
    x = tmp_path / "r.xml"
    x.write_text('<testsuites><testsuite tests="5" failures="1" errors="1" skipped="1"/></testsuites>')
    p = subprocess.run(TALLY + [str(x), str(tmp_path / "t.txt")], capture_output=True, text=True)
    assert p.returncode == 0 and p.stdout.strip() == "tests: 2 passed, 2 failed, 1 skipped"
    x.write_text("<testsuites><testsuite")
    p = subprocess.run(TALLY + [str(x), str(tmp_path / "t.txt")], capture_output=True, text=True)
    assert p.returncode == 1
    p = subprocess.run(TALLY + [str(tmp_path / "none.xml"), str(tmp_path / "t.txt")], capture_output=True, text=True)
    assert p.returncode == 1
