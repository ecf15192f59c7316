"""K-verilog (abtgate specification, section 6: Verilog specify delays taken from the Liberty file).

The real build passes for every cell; planted changes of a model (patches written by char/fault_patches.py:
every delay of every specify path of every logic cell 1 ps longer, the first mux cell's path removed, the tie
cell's constant inverted; edit descriptions for mux2_1, and one delay of each logic cell 1 ps shorter) and a removed
model or Liberty fail it, each with its reason. K-verilog demands equality (no tolerance, so no just-inside case):
kverilog.check_cell is also run in-process on every delay at -1 ps, +1 ps and 1 fs."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES, TOP, case_names, case_paths, case_tree, check_cells, copy_tree, make, make_var, nonempty

sys.path.insert(0, str(TOP / "char"))
import verilog  # noqa: E402

REPORT = "build/reports/K-verilog.txt"
MUX_MODEL = "cells/mux2i_1/abtgate__mux2i_1.v"
MUX_MODELS = {"abtgate__mux2i_1": MUX_MODEL, "abtgate__mux2_1": "cells/mux2_1/abtgate__mux2_1.v"}


def _verdict(tree):
    path = tree / REPORT
    assert path.is_file(), f"{path} not written"
    return path.read_text()


@pytest.mark.each_step
def test_kverilog_real_build():
    p = make("K-verilog")
    assert p.returncode == 0, p.stdout[-4000:]
    text = _verdict(TOP)
    assert "K-verilog: PASS" in text
    # the cells of CHECK_CELLS (every cell, or a step's cells in `make check`), and no other
    judged = check_cells()
    for cell in judged:
        assert f"{cell}: committed model equals the regenerated one" in text, cell
    assert set(re.findall(r"^(abtgate__\w+): committed model equals", text, re.M)) == set(judged)
    # each mux cell: its four Liberty arcs (I0, I1, and S in its two sensitising states) have equal paths
    paths = dict.fromkeys(MUX_MODELS, 4) | {"abtgate__buf_1": 1, "abtgate__inv_1": 1, "abtgate__einvp_1": 2}
    for cell, n in paths.items():
        assert len(re.findall(rf"^{cell}: .* equal to the Liberty$", text, re.M)) == (n if cell in judged else 0), cell
    if "abtgate__einvp_1" in judged:
        # einvp_1: A -> Z, and TE's enable and disable arcs as one six-delay path
        assert re.search(r"^abtgate__einvp_1: TE => Z: \(t01, t10, t0Z, tZ1, t1Z, tZ0\) = \([^)]*\) ns, equal to the "
                         r"Liberty$", text, re.M), text
    if "abtgate__conb_1" in judged:
        assert "abtgate__conb_1: no timing arc in the Liberty and no specify path in the model" in text


FAIL = case_paths("K-verilog/fail", "*.patch")


def test_cases_present():
    assert {"delay-changed", "path-removed", "conb_1-constant-inverted"} <= {p.stem for p in FAIL}
    for p in FAIL:
        assert p.read_text().startswith("Deliberate test"), p
    # a +1 ps patch for every delay of every specify path of every logic cell
    for cell in make_var("LOGIC_CELLS").split():
        short = cell.split("__", 1)[1]
        paths = verilog.parse_specify((TOP / "cells" / short / f"{cell}.v").read_text())
        want = sum(len(p["delays"]) for p in paths)
        have = [p for p in FAIL if p.stem.startswith(f"{short}-") and p.stem.endswith("-plus-1ps")]
        assert want > 0 and len(have) == want, (cell, want, [p.stem for p in have])


def fail_lines(text):
    return [ln[len("FAIL: "):] for ln in text.splitlines() if ln.startswith("FAIL: ")]


PATH_LINE = re.compile(r"^(?P<model>\S+): path \('(?P<src>\w+)', '(?P<dst>\w+)', '(?P<pol>[-+]?)', (?P<cond>None|'[^']*')\) "
                       r"\([^)]*\) = \((?P<have>[^)]*)\), Liberty \((?P<want>[^)]*)\)$")


def changed_delays(fails):
    """{(model, src, pol, dst): [(index, have - Liberty in ns), ...]} of the FAIL lines that name a path's delays"""
    out = {}
    for ln in fails:
        m = PATH_LINE.match(ln)
        if m:
            have = [float(x) for x in m.group("have").split(", ")]
            want = [float(x) for x in m.group("want").split(", ")]
            assert len(have) == len(want), ln
            out[(m.group("model"), m.group("src"), m.group("pol"), m.group("dst"))] = \
                [(k, round(h - w, 9)) for k, (h, w) in enumerate(zip(have, want)) if h != w]
    return out


def patched_files(patch):
    return re.findall(r"^\+\+\+ b/(\S+)", patch.read_text(), re.M)


@pytest.mark.parametrize("patch", FAIL, ids=lambda p: p.stem)
def test_kverilog_fails_on(damaged, patch):
    tree = damaged(patch)
    p = make("K-verilog", cwd=tree)
    assert p.returncode != 0, p.stdout[-3000:]
    text = _verdict(tree)
    assert "K-verilog: FAIL" in text
    # why it failed: every FAIL line names a model the patch changed, and each changed model has one
    files = patched_files(patch)
    fails = fail_lines(text)
    assert files and fails, (files, fails)
    assert all(any(ln.startswith(f + ": ") for f in files) for ln in fails), fails
    assert all(any(ln.startswith(f + ": ") for ln in fails) for f in files), (files, fails)
    name = patch.stem
    if name.endswith("-plus-1ps") or name == "delay-changed":
        # one delay of one path 1 ps longer than the Liberty's, and nothing else of the path
        got = changed_delays(fails)
        assert len(got) == 1 and [d for _, d in next(iter(got.values()))] == [0.001], got
        assert any("differs from the regenerated model" in ln for ln in fails), fails
    elif name == "path-removed":
        assert any(re.search(r"no specify path for the Liberty arc \('S', 'Y', '-', None\)$", ln) for ln in fails), fails
    elif name.endswith("-constant-inverted"):
        assert any("differs from the regenerated model" in ln for ln in fails), fails
    else:
        pytest.fail(f"{name}: no reason to assert for this patch (add one)")


# -1 ps beside the +1 ps patches: K-verilog demands equality (section 6: the delays are taken from the Liberty
# file), so there is no tolerance and no just-inside case; a delay 1 ps shorter fails as one 1 ps longer does.
# End to end: one edit description per step (the mux cells; buf_1, inv_1 and einvp_1), one delay of each
# cell 1 ps shorter, one K-verilog run each; every delay of every path is covered in-process below.
@pytest.mark.parametrize("case", case_names("K-verilog/fail", "*_minus_1ps.json"))
def test_kverilog_fails_on_minus_1ps(damaged, tmp_path, case):
    import json
    tree = case_tree(damaged, tmp_path, f"K-verilog/fail/{case}")
    p = make("K-verilog", cwd=tree)
    assert p.returncode != 0, p.stdout[-3000:]
    text = _verdict(tree)
    assert "K-verilog: FAIL" in text
    edits = json.loads((CASES / "K-verilog" / "fail" / case).read_text())["edits"]
    want = {(e["file"], e["src"], e["pol"], e["dst"]): [(e["index"], round(e["offset"], 9))] for e in edits}
    assert all(e["offset"] == -0.001 for e in edits), edits
    fails = fail_lines(text)
    assert changed_delays(fails) == want, fails
    # the edited models fail on their paths and on the regenerated text; the other cells of the run pass
    edited = {e["file"] for e in edits}
    assert {ln.split(": ", 1)[0] for ln in fails} == edited, fails
    for model in edited:
        cell = Path(model).stem
        assert f"{cell}: committed model equals the regenerated one" not in text, cell
    for cell in check_cells():
        short = cell.split("__", 1)[1]
        if f"cells/{short}/{cell}.v" not in edited:
            assert f"{cell}: committed model equals the regenerated one" in text, cell


def logic_paths():
    out = []
    for cell in make_var("LOGIC_CELLS").split():
        short = cell.split("__", 1)[1]
        for p in verilog.parse_specify((TOP / "cells" / short / f"{cell}.v").read_text()):
            for k in range(len(p["delays"])):
                out.append(pytest.param(cell, p["src"], p["pol"], p["dst"], k,
                                        id=f"{short}-{p['src']}{p['pol'] or '='}{p['dst']}-{k}"))
    return nonempty(out, "the specify delays of the logic cells")


@pytest.fixture(scope="module")
def tt_liberty():
    import liberty
    top, _ = liberty.parse_file(TOP / "lib" / "abtgate__tt_025C_1v80.lib")
    return top


@pytest.mark.parametrize("cell,src,pol,dst,k", logic_paths())
def test_kverilog_judge_every_delay_minus_and_plus(tmp_path, tt_liberty, cell, src, pol, dst, k):
    """kverilog.check_cell (the check's judging function) on the committed model with one delay moved by -1 ps,
    +1 ps and 1 fs (the last digit the model writes): each fails on that path alone; the committed model passes."""
    import kverilog
    short = cell.split("__", 1)[1]
    text = (TOP / "cells" / short / f"{cell}.v").read_text()
    line = re.compile(r"^([ \t]*\(" + re.escape(f"{src} {pol}=> {dst}") + r"\) = \()([^)]*)(\);)$", re.M)
    assert len(line.findall(text)) == 1, (cell, src, pol, dst)
    model = f"cells/{short}/{cell}.v"

    def judge(body, sub):
        d = tmp_path / sub
        (d / short).mkdir(parents=True)
        (d / short / f"{cell}.v").write_text(body)
        fails, notes = kverilog.check_cell(cell, tt_liberty, tt_liberty.args[0], TOP / "build" / "cells", d,
                                           tmp_path / "run" / sub)
        return [f.replace(str(d / short), "cells/" + short) for f in fails], notes

    fails, notes = judge(text, "committed")
    assert fails == [] and f"{cell}: committed model equals the regenerated one" in notes, fails
    for offset, sub in ((-0.001, "minus-1ps"), (0.001, "plus-1ps"), (1e-9, "plus-1fs")):
        def moved(m):
            vals = m.group(2).split(", ")
            digits = len(vals[k].split(".")[1])
            vals[k] = f"{float(vals[k]) + offset:.{digits}f}"
            return m.group(1) + ", ".join(vals) + m.group(3)
        body = line.sub(moved, text)
        assert body != text
        fails, _ = judge(body, sub)
        assert changed_delays(fails) == {(model, src, pol, dst): [(k, round(offset, 9))]}, (sub, fails)
        assert any(f.startswith(f"{model}: differs from the regenerated model") for f in fails), fails


@pytest.mark.parametrize("case", case_names("K-verilog/fail", "mux2_1_*.json"))
def test_kverilog_fails_on_mux2_1(damaged, tmp_path, case):
    tree = case_tree(damaged, tmp_path, f"K-verilog/fail/{case}")
    p = make("K-verilog", cwd=tree)
    assert p.returncode != 0, p.stdout[-3000:]
    text = _verdict(tree)
    assert "K-verilog: FAIL" in text
    fails = [ln for ln in text.splitlines() if ln.startswith("FAIL: ")]
    assert fails and all("abtgate__mux2_1" in ln for ln in fails), fails
    assert any("no specify path for the Liberty arc" in ln for ln in fails), fails


@pytest.mark.parametrize("cell", sorted(MUX_MODELS))
def test_kverilog_fails_with_model_removed(tmp_path, cell):
    tree = copy_tree(tmp_path / "tree")
    (tree / MUX_MODELS[cell]).unlink()
    p = make("K-verilog", cwd=tree)
    assert p.returncode != 0, p.stdout[-3000:]
    text = _verdict(tree)
    assert f"FAIL: {MUX_MODELS[cell]}: missing" in text, text


def test_kverilog_fails_with_liberty_removed(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    (tree / "lib" / "abtgate__tt_025C_1v80.lib").unlink()
    p = make("K-verilog", cwd=tree)
    assert p.returncode != 0, p.stdout[-3000:]
    text = _verdict(tree)
    assert "K-verilog: FAIL" in text
    # the reason: the Liberty the delays come from cannot be read, and no cell is judged without it
    assert re.search(r"^FAIL: .*abtgate__tt_025C_1v80\.lib", text, re.M), text
    assert "equal to the Liberty" not in text, text


@pytest.mark.cells("abtgate__einvp_1")
def test_specify_parser_reads_six_delays_and_no_other_count():
    text = (TOP / "cells" / "einvp_1" / "abtgate__einvp_1.v").read_text()
    paths = {(p["src"], p["dst"], p["pol"]): p["delays"] for p in verilog.parse_specify(text)}
    assert set(paths) == {("A", "Z", "-"), ("TE", "Z", "")}
    assert len(paths[("A", "Z", "-")]) == 2 and len(paths[("TE", "Z", "")]) == 6
    d = paths[("TE", "Z", "")]
    assert d[0] == d[3] and d[1] == d[5], d   # t01, t10 repeat tZ1, tZ0
    m = re.search(r"\(TE => Z\) = \(([^)]*)\);", text)
    three = ", ".join(m.group(1).split(", ")[:3])
    with pytest.raises(verilog.ModelError):
        verilog.parse_specify(text.replace(m.group(1), three))


@pytest.mark.cells("abtgate__einvp_1", "abtgate__conb_1")
def test_tristate_and_tie_models_simulate(tmp_path):
    """The committed einvp_1 and conb_1 models in iverilog with specify delays (-gspecify): Z is z while TE = 0,
    follows !A after TE rises, returns to z after TE falls, at the delays of the six-delay path; HI = 1, LO = 0."""
    vdir = TOP / "cells"
    text = (vdir / "einvp_1" / "abtgate__einvp_1.v").read_text()
    d = [float(x) for x in re.search(r"\(TE => Z\) = \(([^)]*)\);", text).group(1).split(", ")]
    tb = tmp_path / "tb.v"
    tb.write_text("""`timescale 1ns/1ps
module tb;
  reg A, TE; wire Z, HI, LO;
  abtgate__einvp_1 u (.A(A), .TE(TE), .VGND(1'b0), .VNB(1'b0), .VPB(1'b1), .VPWR(1'b1), .Z(Z));
  abtgate__conb_1 t (.VGND(1'b0), .VNB(1'b0), .VPB(1'b1), .VPWR(1'b1), .HI(HI), .LO(LO));
  always @(Z) $display("Z %b %0.3f", Z, $realtime);
  initial begin
    A = 0; TE = 0; #2; TE = 1; #2; TE = 0; #2; A = 1; #2; TE = 1; #2; TE = 0; #2;
    $display("HI %b LO %b", HI, LO); $finish;
  end
endmodule
""")
    exe = tmp_path / "tb"
    p = subprocess.run(["iverilog", "-gspecify", "-g2012", "-o", str(exe), str(tb),
                        str(vdir / "einvp_1" / "abtgate__einvp_1.v"), str(vdir / "conb_1" / "abtgate__conb_1.v")],
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert p.returncode == 0, p.stdout
    out = subprocess.run(["vvp", str(exe)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True).stdout
    ev = [(v, round(float(t) * 1000)) for v, t in re.findall(r"^Z (\S) ([0-9.]+)$", out, re.M)]
    ps = [round(x * 1000) for x in d]   # t01, t10, t0Z, tZ1, t1Z, tZ0 in ps
    assert ev[-4:] == [("1", 2000 + ps[3]), ("z", 4000 + ps[4]), ("0", 8000 + ps[5]), ("z", 10000 + ps[2])], (ev, ps)
    assert "HI 1 LO 0" in out


@pytest.mark.parametrize("cell", sorted(MUX_MODELS))
def test_specify_parser_rejects_unknown_lines(cell):
    text = (TOP / MUX_MODELS[cell]).read_text()
    assert len(verilog.parse_specify(text)) == 4
    bad = text.replace("    endspecify", "        $setuphold(posedge S, I0, 0, 0);\n    endspecify")
    assert bad != text
    with pytest.raises(verilog.ModelError):
        verilog.parse_specify(bad)
