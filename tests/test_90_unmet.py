"""K-unmet (abtgate specification, section 10): the list is printed on every run and cannot be
made from a missing or garbled input."""
import os
import subprocess
import sys

import pytest

from conftest import TOP

UNMET = [sys.executable, str(TOP / "signoff" / "unmet.py")]
HEAD = "id\tours\tkit\tratio\tverdict\tcell\n"
MUX2I, MUX2 = "abtgate__mux2i_1", "abtgate__mux2_1"
MISS = {"G-scap": "4.5827\t4.1190\t1.1126\tunmet", "G-sE": "10.7857\t8.5311\t1.2643\tunmet"}
MEET = {"G-scap": "3.2000\t4.1190\t0.7769\tmet", "G-sE": "7.0000\t8.5311\t0.8205\tmet"}


def run(*args, logic=None, **kw):
    """unmet.py; logic: the LOGIC_CELLS it sees (None: as in the caller's environment)."""
    env = dict(os.environ)
    if logic is not None:
        env["LOGIC_CELLS"] = logic
    return subprocess.run(UNMET + list(args), capture_output=True, text=True, env=env, **kw)


def figure_lines(stdout, fid):
    return [l for l in stdout.splitlines()[1:] if l.split()[0] == fid]


def test_list_is_printed():
    p = run()
    assert p.returncode == 0, p.stdout + p.stderr
    assert p.stdout.startswith("The list of unmet figures")
    # cells of a later release, not built, stay listed (section 4: mux4_1 and the diode are release 0.2)
    assert "C-mux4_1" in p.stdout and "C-diode" in p.stdout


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
    f.write_text(HEAD + f"G-scap\t1.0\t2.0\t0.5\tmet\t{MUX2I}\n")
    p = run("--figures", str(f), "--out", str(tmp_path / "o.txt"), logic=f"{MUX2I} abtgate__buf_1")
    assert p.returncode == 0
    assert not figure_lines(p.stdout, "G-scap"), "a met figure is listed"
    assert any("not measured" in l and MUX2I in l for l in figure_lines(p.stdout, "G-sE"))
    f.write_text(f"G-scap\t2.0\t1.0\t2.0\tunmet\t{MUX2I}\n")
    p = run("--figures", str(f), "--out", str(tmp_path / "o.txt"), logic=f"{MUX2I} abtgate__buf_1")
    assert any("not met" in l for l in figure_lines(p.stdout, "G-scap"))


def test_not_met_names_cell_and_figure(tmp_path):
    f = tmp_path / "figures.tsv"
    f.write_text(HEAD + f"G-scap\t{MISS['G-scap']}\t{MUX2I}\nG-sE\t{MISS['G-sE']}\t{MUX2I}\n")
    p = run("--figures", str(f), "--out", str(tmp_path / "o.txt"), logic=MUX2I)
    assert p.returncode == 0
    assert figure_lines(p.stdout, "G-scap") == [
        "  G-scap           not met: abtgate__mux2i_1 4.583 fF against the kit's mux2_1 4.119 fF "
        "(ratio 1.113; section 7.1 asks for at most 1)"]
    assert figure_lines(p.stdout, "G-sE") == [
        "  G-sE             not met: abtgate__mux2i_1 10.786 fJ against the kit's mux2_1 8.531 fJ "
        "(ratio 1.264; section 7.2 asks for at most 1)"]


@pytest.mark.parametrize("missing", [MUX2I, MUX2])
@pytest.mark.parametrize("order", [(MUX2I, MUX2), (MUX2, MUX2I)])
def test_one_cell_meets_the_other_misses(tmp_path, missing, order):
    f = tmp_path / "figures.tsv"
    rows = [f"{i}\t{(MISS if c == missing else MEET)[i]}\t{c}" for c in order for i in ("G-scap", "G-sE")]
    f.write_text(HEAD + "\n".join(rows) + "\n")
    p = run("--figures", str(f), "--out", str(tmp_path / "o.txt"), logic=f"{order[1]} abtgate__buf_1 {order[0]}")
    assert p.returncode == 0, p.stdout
    for i in ("G-scap", "G-sE"):
        lines = figure_lines(p.stdout, i)
        assert len(lines) == 1, p.stdout
        assert f"not met: {missing} " in lines[0]


@pytest.mark.parametrize("present", [MUX2I, MUX2])
def test_missing_row_for_one_cell(tmp_path, present):
    absent = MUX2 if present == MUX2I else MUX2I
    f = tmp_path / "figures.tsv"
    f.write_text(HEAD + "".join(f"{i}\t{MEET[i]}\t{present}\n" for i in ("G-scap", "G-sE")))
    p = run("--figures", str(f), "--out", str(tmp_path / "o.txt"), logic=f"{MUX2I} abtgate__buf_1 {MUX2}")
    assert p.returncode == 0, p.stdout
    for i in ("G-scap", "G-sE"):
        assert figure_lines(p.stdout, i) == [
            f"  {i:<16} not measured: no row for {absent} in the figures report (make figures)"]


def test_no_figures_report_lists_every_mux_cell(tmp_path):
    p = run("--figures", str(tmp_path / "none.tsv"), "--out", str(tmp_path / "o.txt"),
            logic=f"{MUX2I} abtgate__buf_1 {MUX2}")
    assert p.returncode == 0
    for i in ("G-scap", "G-sE"):
        lines = figure_lines(p.stdout, i)
        assert len(lines) == 2 and all("not measured" in l for l in lines)
        assert MUX2I in lines[0] and MUX2 in lines[1]
        assert not any("buf_1" in l for l in lines)


def test_no_mux_cell_is_not_met(tmp_path):
    f = tmp_path / "figures.tsv"
    f.write_text(HEAD)
    p = run("--figures", str(f), "--out", str(tmp_path / "o.txt"), logic="abtgate__buf_1")
    assert p.returncode == 0
    for i in ("G-scap", "G-sE"):
        assert figure_lines(p.stdout, i) == [f"  {i:<16} not measured: no multiplexer cell among LOGIC_CELLS"]


def test_cell_of_the_report_outside_logic_cells_is_listed(tmp_path):
    f = tmp_path / "figures.tsv"
    f.write_text(HEAD + f"G-scap\t{MISS['G-scap']}\t{MUX2}\nG-scap\t{MEET['G-scap']}\t{MUX2I}\n")
    p = run("--figures", str(f), "--out", str(tmp_path / "o.txt"), logic=MUX2I)
    assert any(f"not met: {MUX2} " in l for l in figure_lines(p.stdout, "G-scap"))


def test_logic_cells_from_the_makefile(tmp_path):
    # without the environment variable, LOGIC_CELLS comes from the top Makefile (today: mux2i_1)
    env = {k: v for k, v in os.environ.items() if k != "LOGIC_CELLS"}
    p = subprocess.run(UNMET + ["--figures", str(tmp_path / "none.tsv"), "--out", str(tmp_path / "o.txt")],
                       capture_output=True, text=True, env=env)
    assert p.returncode == 0
    assert any(f"no row for {MUX2I}" in l for l in figure_lines(p.stdout, "G-scap"))


@pytest.mark.parametrize("row", [
    f"G-scap\t4.5827\t4.1190\t1.1126\tunmet",                 # no cell
    f"G-scap\t4.5827\t4.1190\t1.1126\tunmet\t",               # empty cell
    f"G-scap\t4.5827\t4.1190\t1.1126\tmet\t{MUX2I}",          # met against its numbers
    f"G-scap\t3.2000\t4.1190\t0.7769\tunmet\t{MUX2I}",        # unmet against its numbers
    f"G-scap\tx\t4.1190\t1.1126\tunmet\t{MUX2I}",             # not a number
    f"G-cap\t4.5827\t4.1190\t1.1126\tunmet\t{MUX2I}",         # unknown figure
    f"G-scap\t4.5827\t4.1190\t1.1126\tunmet\t{MUX2I}\nG-scap\t4.5827\t4.1190\t1.1126\tunmet\t{MUX2I}",
])
def test_garbled_figure_row_fails(tmp_path, row):
    f = tmp_path / "figures.tsv"
    f.write_text(HEAD + row + "\n")
    p = run("--figures", str(f), "--out", str(tmp_path / "o.txt"), logic=MUX2I)
    assert p.returncode == 1 and "cannot make" in p.stdout, p.stdout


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


# ---------------------------------------------------------------- reported figures (figures-reported.tsv)
EINVP = "abtgate__einvp_1"


def reported_lines(stdout):
    return [l for l in stdout.splitlines()[1:] if l.split()[0] == "R-einvp-te-cap"]


@pytest.mark.parametrize("ours,verdict,listed", [("2.6034\t2.8200\t0.9232\tmet", "met", False),
                                                 ("2.8300\t2.8200\t1.0035\tunmet", "unmet", True)])
def test_reported_te_capacitance_listed_only_when_missed(tmp_path, ours, verdict, listed):
    """a TE capacitance just above the kit's (ratio 1.0035) is listed, with both figures; one below is not"""
    f = tmp_path / "rep.tsv"
    f.write_text(HEAD + f"R-einvp-te-cap\t{ours}\t{EINVP}\n")
    p = run("--reported", str(f), "--out", str(tmp_path / "o.txt"), logic=f"{MUX2I} {EINVP}")
    assert p.returncode == 0, p.stdout
    rows = reported_lines(p.stdout)
    if listed:
        assert len(rows) == 1 and "not met" in rows[0] and "2.830 fF" in rows[0] and "2.820 fF" in rows[0], rows
    else:
        assert rows == [], rows


def test_reported_missing_file_or_row_is_not_measured(tmp_path):
    p = run("--reported", str(tmp_path / "none.tsv"), "--out", str(tmp_path / "o.txt"), logic=f"{MUX2I} {EINVP}")
    assert p.returncode == 0 and any("not measured" in l and EINVP in l for l in reported_lines(p.stdout)), p.stdout
    f = tmp_path / "rep.tsv"
    f.write_text(HEAD)
    p = run("--reported", str(f), "--out", str(tmp_path / "o.txt"), logic=f"{MUX2I} {EINVP}")
    assert p.returncode == 0 and any("not measured" in l for l in reported_lines(p.stdout)), p.stdout


@pytest.mark.parametrize("row", ["R-einvp-te-cap\t2.6\t2.8\t0.93\tmet\n",                      # short
                                 "R-nokit-cap\t2.6\t2.8\t0.93\tmet\tabtgate__einvp_1\n",        # unknown id
                                 "R-einvp-te-cap\t3.0\t2.8\t1.07\tmet\tabtgate__einvp_1\n"])    # verdict contradicts
def test_reported_garbled_row_fails(tmp_path, row):
    f = tmp_path / "rep.tsv"
    f.write_text(HEAD + row)
    p = run("--reported", str(f), "--out", str(tmp_path / "o.txt"), logic=f"{MUX2I} {EINVP}")
    assert p.returncode == 1 and "cannot make" in p.stdout, p.stdout
