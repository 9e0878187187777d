import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

import curves
import trim
from chain import ChainGain
from plant import Plant
from rows import bandwidth_rows

ROOT = Path(__file__).resolve().parent.parent
PKG = ROOT / "rtl" / "sielto_trim_pkg.sv"


UNIT = [ChainGain.flat(1.0)] * len(curves.CORNERS)     # the committed table's chain, at unit gain


def test_committed_package_is_generated():
    table = trim.build([Plant(curves.load(c)) for c in curves.CORNERS], UNIT)
    with tempfile.TemporaryDirectory() as d:
        out = Path(d) / "pkg.sv"
        trim.write_sv(table, out, "make trim")
        assert out.read_text() == PKG.read_text(), "rtl/sielto_trim_pkg.sv is stale: run make trim"


def test_package_reads_back():
    table = trim.build([Plant(curves.load(c)) for c in curves.CORNERS], UNIT)
    back = trim.read_sv(PKG)
    for r in trim.RATIOS:
        for band in range(4):
            for pos in range(0, 25, 3):
                for slow in (0, 1):
                    for moved in (8, 15, 18, 21):
                        args = (r, slow, moved, band, pos)
                        assert back.cpt(*args) == table.cpt(*args)
                        assert back.rct(*args) == table.rct(*args)


def test_chain_gain_moves_rct():
    # a chain twice as fast wants dt twice as long: every RCT base entry up by ln 2 in 1/32 neper
    plants = [Plant(curves.load(c)) for c in curves.CORNERS]
    one, two = trim.build(plants, UNIT), trim.build(plants, [ChainGain.flat(2.0)] * len(plants))
    shift = {two.gi[k] - one.gi[k] for k in one.gi}
    assert shift <= {22, 23}
    assert two.gp == one.gp and two.qp == one.qp


def test_make_trim_writes_the_unit_gain_table(monkeypatch, tmp_path):
    # make trim fits at the held-UP chain gain, whatever g(dt) the figures carry
    monkeypatch.setattr("sys.argv", ["trim.py", "--out", str(tmp_path / "pkg.sv")])
    trim.main()
    assert (tmp_path / "pkg.sv").read_text().splitlines()[1:] == PKG.read_text().splitlines()[1:]


def test_rtl_computes_the_same_taps():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog is not installed: the package cannot be checked against the model")
    back = trim.read_sv(PKG)
    cases = [(r, s, m, b, p) for r in trim.RATIOS for s in (0, 1) for m in (0, 9, 17, 20, 24)
             for b in range(4) for p in (0, 6, 12, 18, 24)]
    lines = ["module t; import sielto_trim_pkg::*; initial begin"]
    for r, s, m, b, p in cases:
        lines.append(f'  $display("%0d %0d", trim_cpt(3\'d{r}, 1\'b{s}, 5\'d{m}, 2\'d{b}, 5\'d{p}), '
                     f'trim_rct(3\'d{r}, 1\'b{s}, 5\'d{m}, 2\'d{b}, 5\'d{p}));')
    lines.append("  $finish; end endmodule")
    with tempfile.TemporaryDirectory() as d:
        (Path(d) / "t.sv").write_text("\n".join(lines) + "\n")
        subprocess.run(["iverilog", "-g2012", "-o", f"{d}/t.vvp", str(PKG), f"{d}/t.sv"], check=True)
        got = subprocess.run(["vvp", "-n", f"{d}/t.vvp"], check=True, capture_output=True, text=True).stdout
    rows = [tuple(map(int, line.split())) for line in got.splitlines() if line and line[0].isdigit()]
    assert rows == [(back.cpt(*c), back.rct(*c)) for c in cases]


@pytest.mark.parametrize("corner", curves.CORNERS)
def test_bandwidth_rows_at_committed_figures(corner):
    # the table was made for a chain at unit gain
    out, problems = bandwidth_rows(Plant(curves.load(corner)), trim.read_sv(PKG), ChainGain.flat(1.0))
    assert not problems
    assert out["bw_min_mhz"] >= 5.0 and out["bw_max_mhz"] <= 10.0 and out["peaking_max_db"] <= 2.0, out


def test_figures_without_a_chain_gain_fail():
    record = curves.load("tt")
    record.figures = {k: v for k, v in record.figures.items() if not k.startswith("chain_gain_w")}
    with pytest.raises(KeyError, match="chain_gain_w"):
        bandwidth_rows(Plant(record), trim.read_sv(PKG))
