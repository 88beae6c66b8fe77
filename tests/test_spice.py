
import pytest

from readout import spice
from readout.spice import SimulationError

def test_figures_known_lines():
    text = "Circuit: x\ngain_mv_fc = 100.25\nnoise = x\n  tail_pct = -2.5e-3 \nNo. of Data Rows : 1\n"
    assert spice.figures(text) == {"gain_mv_fc": 100.25, "tail_pct": -0.0025}


def test_figures_last_value_wins():
    assert spice.figures("a = 1\na = 2\n") == {"a": 2.0}


def test_run_divider(tmp_path):
    deck = "divider\nv1 a 0 3\nr1 a b 2k\nr2 b 0 1k\n.control\nop\necho \"vb = $&v(b)\"\nquit 0\n.endc\n.end\n"
    found = spice.run(deck, tmp_path, "divider", wanted=["vb"])
    assert found["vb"] == pytest.approx(1.0, rel=1e-6)


def test_run_refuses_broken_deck(tmp_path):
    deck = "broken\nv1 a 0 3\nr1 a b nosuchvalue\n.control\nop\nquit 0\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        spice.run(deck, tmp_path, "broken", wanted=["vb"])


def test_run_refuses_missing_figure(tmp_path):
    deck = "quiet\nv1 a 0 3\nr1 a 0 1k\n.control\nop\nquit 0\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        spice.run(deck, tmp_path, "quiet", wanted=["vb"])
