import pytest

from readout import samples
from readout.measure import MeasurementError


def make_run(tmp_path, values):
    for number, text in values.items():
        folder = tmp_path / f"tt_sample_{number}"
        folder.mkdir()
        if text is not None:
            (folder / "post.log").write_text(text)
    return tmp_path


def test_spread_known_answer():
    least, greatest, mean, sigma = samples.spread([1.0, 2.0, 3.0, 4.0])
    assert (least, greatest, mean) == (1.0, 4.0, 2.5)
    assert sigma == pytest.approx(1.2910, abs=1e-4)


def test_report_lists_outside_and_missing_in_either_order(tmp_path):
    run = make_run(tmp_path, {1: "tail_pct = 0.2\n", 2: "tail_pct = 1.4\n", 3: "other = 1\n", 4: "tail_pct = 0.3\n"})
    line, failed = samples.report(samples.read_samples(run, "post.log"), "tail_pct<=1")
    assert "3 of 4 samples" in line and "least 0.2," in line and "greatest 1.4," in line
    assert "outside <= 1: 2;" in line and "no value: 3" in line
    assert failed
    line, failed = samples.report(samples.read_samples(run, "post.log"), "tail_pct>=0.25")
    assert "outside >= 0.25: 1;" in line


def test_code_distance_from_the_ends(tmp_path):
    run = make_run(tmp_path, {1: "gain_code = 14\n", 2: "gain_code = 27\n", 3: "gain_code = 9\n"})
    line, failed = samples.report(samples.read_samples(run, "post.log"), "gain_code")
    assert "nearest end code 4 codes away" in line
    assert not failed


def test_missing_or_garbled_input_fails(tmp_path):
    assert samples.main([str(tmp_path), "post.log", "tail_pct"]) == 1
    run = make_run(tmp_path, {1: "tail_pct = 0.2\n"})
    assert samples.main([str(run), "post.log", "tail_pct"]) == 1
    with pytest.raises(MeasurementError):
        samples.parse_figure("tail_pct<1")
    assert samples.main([str(run), "post.log"]) == 2
