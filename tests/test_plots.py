import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "plots.py"
BENCHES = ("pulse", "leakage", "linearity", "noise", "psrr")


@pytest.fixture(scope="module")
def plots():
    spec = importlib.util.spec_from_file_location("plots", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def make_runs(root, core_line):
    for bench in BENCHES:
        for corner in ("tt", "slow_cold", "fast_hot"):
            folder = root / bench / corner
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n{core_line}\n.subckt core in out\n")


def test_missing_run_root_fails(plots, tmp_path):
    assert plots.main([str(tmp_path / "none")]) == 1


def test_schematic_run_is_refused(plots, tmp_path, capsys):
    make_runs(tmp_path, "* core")
    assert plots.main([str(tmp_path)]) == 1
    assert "schematic" in capsys.readouterr().err


def test_missing_corner_or_table_fails(plots, tmp_path, capsys):
    make_runs(tmp_path, "* core, extracted by Magic")
    assert plots.main([str(tmp_path)]) == 1
    assert "pulse.dat" in capsys.readouterr().err
    (tmp_path / "pulse" / "tt" / "cells.spice").unlink()
    (tmp_path / "pulse" / "tt").rmdir()
    assert plots.main([str(tmp_path)]) == 1
    assert "no tt run of the pulse bench" in capsys.readouterr().err
