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


def test_rig_names_of_channel_nodes():
    assert seeds.rig_names("in") == ["in", "in_ref"]
    assert seeds.rig_names("xdut.xcore.xpre.n1") == ["xpre.n1", "xref.xcore.xpre.n1"]
    assert seeds.rig_names("xdut.xshaper.v1") == ["v1", "xref.xshaper.v1"]
    assert seeds.rig_names("xdut.xbuffer.xamp.d1") == ["xbuffer.d1", "xref.xbuffer.xamp.d1"]
    assert seeds.rig_names("xdut.xservo.vint") == ["xservo.vint", "xref.xservo.vint"]
    assert seeds.rig_names("therm") == []


def test_rig_seeds_at_slow_cold_and_fast_hot_only():
    text = seeds.rig_text({"tt": corner(0.0), "slow_cold": corner(0.1), "fast_hot": corner(-0.1)})
    lines = text.splitlines()
    first = lines.index(".if (vdd < 3.15)")
    second = lines.index(".if (vdd > 3.45)")
    assert ".nodeset v(xbias.np)=2.5" in lines[first:second]
    assert ".nodeset v(xref.xbias.np)=2.3" in lines[second:]
    assert ".nodeset v(out_ref)=0.4" in lines[first:second]
    assert not any("=2.4" in line for line in lines if line.startswith(".nodeset v(xbias.np)"))
    with pytest.raises(MeasurementError):
        seeds.rig_text({"tt": corner(0.0), "slow_cold": corner(0.1)})


def test_schematic_seeds_say_so_and_keep_the_levels(tmp_path, capsys):
    levels = {"tt": corner(0.0), "slow_cold": corner(0.1), "fast_hot": corner(-0.1)}
    plain = seeds.seeds_text(levels).splitlines()
    schematic = seeds.seeds_text(levels, schematic=True).splitlines()
    assert "for" in schematic[1] and "schematic" in schematic[1]
    assert not any("schematic" in line for line in plain)
    assert [line for line in plain if not line.startswith("*")] == \
        [line for line in schematic if not line.startswith("*")]
    paths = []
    for name, offset in (("tt", 0.0), ("slow_cold", 0.1), ("fast_hot", -0.1)):
        path = tmp_path / f"{name}.txt"
        path.write_text(cards(corner(offset)))
        paths.append(str(path))
    assert seeds.main(["--schematic", *paths]) == 0
    assert "every block's schematic" in capsys.readouterr().out
    assert seeds.main(["--schematic", *paths[:2]]) == 2


def test_schematic_rig_seeds_hold_tt_as_well():
    levels = {"tt": corner(0.0), "slow_cold": corner(0.1), "fast_hot": corner(-0.1)}
    plain = seeds.rig_text(levels).splitlines()
    lines = seeds.rig_text(levels, schematic=True).splitlines()
    assert ".nodeset v(xbias.np)=2.4" not in plain
    first = lines.index(".if (vdd < 3.15)")
    second = lines.index(".elseif (vdd > 3.45)")
    third = lines.index(".else")
    assert first < second < third < lines.index(".endif")
    assert ".nodeset v(xbias.np)=2.5" in lines[first:second]
    assert ".nodeset v(xref.xbias.np)=2.3" in lines[second:third]
    assert ".nodeset v(xbias.np)=2.4" in lines[third:]
    assert lines.count(".endif") == 1
