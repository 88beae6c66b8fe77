import pytest

from readout import seeds
from readout.measure import MeasurementError


def cards(levels):
    lines = ["* Intermediate Transient Solution"]
    lines += [f".ic v({node}) = {value}" for node, value in levels.items()]
    return "\n".join(lines) + "\n"


def corner(offset):
    levels = {node: 1.0 + offset for node in seeds.PARAMETERS}
    levels.update({"out": 0.3 + offset, "xdut.xbias.np": 2.4 + offset,
                   "xdut.xservo.os": 0.5 + offset, "xdut.xcore.net_1_2": 1.6 + offset})
    return levels


def test_read_nodes_and_refusals():
    nodes = seeds.read_nodes(cards(corner(0.0)))
    assert nodes["xdut.xbias.np"] == pytest.approx(2.4)
    with pytest.raises(MeasurementError):
        seeds.read_nodes(cards(corner(0.0)) + ".ic v(x) = high\n")
    with pytest.raises(MeasurementError):
        seeds.read_nodes(".ic v(out) = 0.3\n")
    dead = corner(0.0)
    dead["out"] = 3.2
    with pytest.raises(MeasurementError):
        seeds.read_nodes(cards(dead))


def test_each_corner_gets_its_own_levels():
    text = seeds.seeds_text({"tt": corner(0.0), "slow_cold": corner(0.1), "fast_hot": corner(-0.1)})
    lines = text.splitlines()
    assert ".option noopiter=0" in lines
    assert ".param seed_vref={(vdd < 3.15 ? 1.1 : vdd > 3.45 ? 0.9 : 1)}" in lines
    assert ".param seed_out1={(vdd < 3.15 ? 1.1 : vdd > 3.45 ? 0.9 : 1)+0.35*(ileak-1n)/9n}" in lines
    first = lines.index(".if (vdd < 3.15)")
    second = lines.index(".elseif (vdd > 3.45)")
    third = lines.index(".else")
    assert first < second < third < lines.index(".endif")
    assert ".nodeset v(xdut.xbias.np)=2.5" in lines[first:second]
    assert ".nodeset v(xdut.xbias.np)=2.3" in lines[second:third]
    assert ".nodeset v(xdut.xbias.np)=2.4" in lines[third:]
    servo = [index for index, line in enumerate(lines) if line.startswith("* SERVO INTERNALS")]
    assert len(servo) == 3
    assert lines[servo[2] + 1] == ".nodeset v(xdut.xservo.os)=0.5"
    assert not any(line.startswith(".nodeset v(xdut.xservo.vint)") for line in lines)


def test_corners_must_agree(tmp_path, capsys):
    other = corner(0.1)
    other["xdut.extra"] = 1.0
    with pytest.raises(MeasurementError):
        seeds.seeds_text({"tt": corner(0.0), "slow_cold": other, "fast_hot": corner(-0.1)})
    with pytest.raises(MeasurementError):
        seeds.seeds_text({"tt": corner(0.0), "slow_cold": corner(0.1)})
    assert seeds.main([str(tmp_path / "none.txt")] * 3) == 1
    assert seeds.main([]) == 2
