import pytest

from readout import fingers
from readout.measure import spice_value

CASE = "tests/cases/fingers_core.spice"
SCHEMATIC = "tests/cases/fingers_schematic.sp"


def joined_devices(text):
    devices = {}
    for line in fingers.logical_lines(text):
        device = fingers.parse_mos(line)
        if device:
            devices[device[0]] = device
    return devices


def read_case():
    with open(CASE) as handle:
        return handle.read()


def test_join_known_answer():
    text, count, devices = fingers.join_text(read_case())
    assert (count, devices) == (6, 3)
    joined = joined_devices(text)
    assert set(joined) == {"X0", "X3", "X5"}
    name, nets, model, params = joined["X0"]
    assert nets == ["mid", "in", "vss", "vss"]
    assert spice_value(params["w"]) == pytest.approx(6e-6)
    assert params["ng"] == "3"
    assert spice_value(params["l"]) == pytest.approx(0.5e-6)
    # the flipped finger X1 puts its source area on mid and its drain area on vss
    assert spice_value(params["ad"]) == pytest.approx(3e-12)
    assert spice_value(params["pd"]) == pytest.approx(12e-6)
    assert spice_value(params["as"]) == pytest.approx(5e-12)
    assert spice_value(params["ps"]) == pytest.approx(14e-6)
    assert params["pre_layout"] == "0"


def test_join_keeps_capacitors_and_other_lengths():
    text, _, _ = fingers.join_text(read_case())
    lines = text.splitlines()
    assert "C0 in mid 1.5f" in lines
    assert "C1 out vss 0.2f" in lines
    assert "X6 out vss cap_cmim l=5u w=5u" in lines
    assert spice_value(joined_devices(text)["X5"][3]["l"]) == pytest.approx(1e-6)
    assert "X4" not in joined_devices(text)


def test_count_against_schematic(tmp_path, capsys):
    joined = tmp_path / "joined.spice"
    assert fingers.main(["join", CASE, str(joined)]) == 0
    assert fingers.main(["count", str(joined), "--schematic", SCHEMATIC]) == 0
    assert "mos_difference = 0" in capsys.readouterr().out
    assert fingers.main(["count", CASE, "--schematic", SCHEMATIC]) == 0
    output = capsys.readouterr().out
    assert "mos_simulated = 6" in output
    assert "mos_difference = 3" in output


def test_garbled_or_missing_input_fails(tmp_path):
    assert fingers.main(["join", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    short = tmp_path / "short.spice"
    short.write_text(".subckt core a b\nX0 a b sg13_hv_nmos w=1u l=1u\n.ends\n")
    assert fingers.main(["join", str(short), str(tmp_path / "out.spice")]) == 1
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt core a b\nX0 a b a b sg13_hv_nmos w=one l=1u\n.ends\n")
    assert fingers.main(["join", str(garbled), str(tmp_path / "out.spice")]) == 1
    multiplied = tmp_path / "multiplied.spice"
    multiplied.write_text(".subckt core a b\nX0 a b a b sg13_hv_nmos w=1u l=1u m=2\n.ends\n")
    assert fingers.main(["join", str(multiplied), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt core a b\nC0 a b 1f\n.ends\n")
    assert fingers.main(["join", str(empty), str(tmp_path / "out.spice")]) == 1
    assert fingers.main(["count", str(empty), "--schematic", SCHEMATIC, "--cell", "other"]) == 1
    assert fingers.main(["count", str(tmp_path / "none.spice"), "--schematic", SCHEMATIC]) == 1


def test_count_of_a_flat_cell_against_its_hierarchy(tmp_path, capsys):
    flat = "tests/cases/fingers_buffer.spice"
    schematic = "tests/cases/fingers_buffer_schematic.sp"
    assert fingers.main(["count", flat, "--schematic", schematic, "--cell", "follower"]) == 0
    output = capsys.readouterr().out
    assert "mos_simulated = 7" in output
    assert "mos_schematic = 4" in output
    assert "mos_difference = 3" in output
    joined = tmp_path / "joined.spice"
    assert fingers.main(["join", flat, str(joined)]) == 0
    assert "7 MOS fingers joined into 4 devices" in capsys.readouterr().out
    assert fingers.main(["count", str(joined), "--schematic", schematic, "--cell", "follower"]) == 0
    assert "mos_difference = 0" in capsys.readouterr().out


def test_count_of_a_missing_cell_fails(capsys):
    flat = "tests/cases/fingers_buffer.spice"
    schematic = "tests/cases/fingers_buffer_schematic.sp"
    assert fingers.main(["count", flat, "--schematic", schematic, "--cell", "buffer"]) == 1
    assert "no subcircuit buffer" in capsys.readouterr().err


def test_count_follows_hierarchy_across_files(tmp_path, capsys):
    top = tmp_path / "top.sp"
    top.write_text(".subckt top a b vdd vss\nxl a b vdd vss leaf\nxr a b vss rppd w=1u l=2u b=0\n.ends top\n")
    leaf = tmp_path / "leaf.sp"
    leaf.write_text(".subckt leaf a b vdd vss\nxn a b vss vss sg13_hv_nmos w=1u l=1u\n"
                    "xp a b vdd vdd sg13_hv_pmos w=1u l=1u\n.ends leaf\n")
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt top a b vdd vss\nX0 a b vss vss sg13_hv_nmos w=1u l=1u\n"
                    "X1 a b vdd vdd sg13_hv_pmos w=1u l=1u\nX2 a b vss rppd w=1u l=2u b=0\n.ends top\n")
    arguments = ["count", str(flat), "--cell", "top", "--schematic", str(top)]
    assert fingers.main(arguments + ["--schematic", str(leaf)]) == 0
    output = capsys.readouterr().out
    assert "mos_schematic = 2" in output
    assert "mos_difference = 0" in output
    # without the leaf's file the count fails rather than finding no MOS in xl
    assert fingers.main(arguments) == 1
    assert "leaf, which no file holds" in capsys.readouterr().err


def test_floating_nets_fold_into_their_neighbours():
    lines = [".subckt cell a b vss",
             "X0 a b vss rppd w=1u l=2u b=0",
             "Cw0 a body1 2e-15",
             "Cw1 body1 body2 3e-15",
             "Cw2 body2 b 6e-15",
             "Cw3 body1 vss 1e-15",
             "Cw4 a b 1e-15",
             "Rfloat0 body1 0 1e15",
             "Rfloat1 body2 0 1e15",
             ".ends cell"]
    folded, count = fingers.fold_floating(lines)
    assert count == 2
    assert not any("body" in line or line.startswith("Rfloat") for line in folded)
    caps = {frozenset(line.split()[1:3]): spice_value(line.split()[3]) for line in folded if line.startswith("C")}
    # node elimination by hand: body2 is 3 fF and 6 fF in series, 2 fF from body1 to b
    # then body1 sees a (2 fF), vss (1 fF) and b (2 fF), 5 fF in all
    assert caps[frozenset(("a", "b"))] == pytest.approx(1e-15 + 2e-15 * 2e-15 / 5e-15)
    assert caps[frozenset(("a", "vss"))] == pytest.approx(2e-15 * 1e-15 / 5e-15)
    assert caps[frozenset(("b", "vss"))] == pytest.approx(2e-15 * 1e-15 / 5e-15)
    assert folded[-1] == ".ends cell"


def test_net_on_a_device_is_never_folded():
    lines = [".subckt cell a vss", "X0 a body vss rppd w=1u l=2u b=0", "Cw0 body vss 1e-15",
             "Rfloat0 body 0 1e15", ".ends cell"]
    assert fingers.fold_floating(lines) == (lines, 0)



def chain_case(width="0.5u", body="vss"):
    return [".subckt blk a b x vss",
            "X1 a j1 vss rppd w=0.5u l=100u b=0",
            "X2 j1 j2 vss rppd w=0.5u l=100u b=0",
            f"X3 b j2 {body} rppd w={width} l=200u b=0",   # turned the other way round
            "C1 j1 vss 3e-15",
            "C2 j2 x 8e-15",
            "C3 a vss 1e-15",
            "Xm x a vss vss sg13_hv_nmos w=1u l=1u",
            ".ends blk"]


def test_series_segments_join_into_one_resistor():
    lines, segments, resistors = fingers.join_series(chain_case())
    assert (segments, resistors) == (3, 1)
    rppd = [fingers.parse_rppd(line) for line in lines if fingers.parse_rppd(line)]
    assert len(rppd) == 1
    name, nets, params = rppd[0]
    assert name == "X1" and set(nets[:2]) == {"a", "b"} and nets[2] == "vss"
    joint = 2 * 35e-6 / 0.5e-6 * 0.506e-6 / 260.0       # 0.2725 um a joint
    assert spice_value(params["l"]) == pytest.approx(400e-6 + 2 * joint, rel=1e-9)
    caps = {frozenset(line.split()[1:3]): spice_value(line.split()[3]) for line in lines
            if line.split()[0][0] in "Cc"}
    whole = 400e-6 + 3 * joint
    first, second = (100e-6 + joint) / whole, (200e-6 + 2 * joint) / whole
    # the model's own end capacitances of the segments, less those of the joined device
    end = [fingers.model_end_capacitance(length, 0.5e-6) for length in (100e-6, 100e-6, 200e-6)]
    joined = fingers.model_end_capacitance(400e-6 + 2 * joint, 0.5e-6)
    own_a = end[0] + (end[0] + end[1]) * (1 - first) + (end[1] + end[2]) * (1 - second) - joined
    own_b = end[2] + (end[0] + end[1]) * first + (end[1] + end[2]) * second - joined
    assert 0 < own_a < 0.2e-15 and 0 < own_b < 0.2e-15
    # j1 lies a quarter of the way from a: most of its 3 fF goes to a
    assert caps[frozenset(("a", "vss"))] == pytest.approx(1e-15 + 3e-15 * (1 - first) + own_a, rel=1e-9)
    assert caps[frozenset(("b", "vss"))] == pytest.approx(3e-15 * first + own_b, rel=1e-9)
    assert caps[frozenset(("a", "x"))] == pytest.approx(8e-15 * (1 - second), rel=1e-9)
    assert caps[frozenset(("b", "x"))] == pytest.approx(8e-15 * second, rel=1e-9)
    assert not any("j1" in line.split() or "j2" in line.split() for line in lines)


def test_series_cap_between_two_joints_of_a_run_spans_it_by_the_square_of_their_distance():
    case = chain_case()
    case.insert(-1, "C9 j1 j2 4e-15")
    lines, _, _ = fingers.join_series(case)
    caps = {frozenset(line.split()[1:3]): spice_value(line.split()[3]) for line in lines
            if line.split()[0][0] in "Cc"}
    joint = 2 * 35e-6 / 0.5e-6 * 0.506e-6 / 260.0
    whole = 400e-6 + 3 * joint
    distance = (100e-6 + joint) / whole
    assert caps[frozenset(("a", "b"))] == pytest.approx(4e-15 * distance ** 2, rel=1e-9)


def test_long_chain_keeps_a_node_between_sections():
    count = fingers.SECTION + 2
    lines = [".subckt blk a b vss"]
    nets = ["a"] + [f"j{index}" for index in range(1, count)] + ["b"]
    for index in range(count):
        lines.append(f"X{index} {nets[index]} {nets[index + 1]} vss rppd w=0.5u l=10u b=0")
    lines.append(".ends blk")
    joined, segments, resistors = fingers.join_series(lines)
    assert (segments, resistors) == (count, 2)
    devices = [fingers.parse_rppd(line) for line in joined if fingers.parse_rppd(line)]
    kept = f"j{fingers.SECTION}"
    assert sorted(tuple(device[1][:2]) for device in devices) == sorted([("a", kept), (kept, "b")])


def test_series_join_stops_at_a_change_of_width_or_body_or_a_device():
    for case in (chain_case(width="1u"), chain_case(body="vdd")):
        lines, segments, resistors = fingers.join_series(case)
        assert (segments, resistors) == (2, 1)
        assert sum(1 for line in lines if fingers.parse_rppd(line)) == 2
    tapped = chain_case() + []
    tapped.insert(-1, "Xt j1 a vss vss sg13_hv_nmos w=1u l=1u")
    lines, segments, resistors = fingers.join_series(tapped)
    assert (segments, resistors) == (2, 1)
    assert sum(1 for line in lines if fingers.parse_rppd(line)) == 2


def test_series_join_garbled_or_looped_fails():
    with pytest.raises(fingers.MeasurementError):
        fingers.join_series([".subckt blk a vss", "X1 a j1 vss rppd w=0.5u b=0", ".ends blk"])
    with pytest.raises(fingers.MeasurementError):
        fingers.join_series([".subckt blk a vss", "X1 a j1 vss rppd w=0.5u l=1u b=2", ".ends blk"])
    with pytest.raises(fingers.MeasurementError):
        fingers.join_series([".subckt blk a vss", "X1 j1 j2 vss rppd w=0.5u l=1u b=0",
                             "X2 j2 j1 vss rppd w=0.5u l=1u b=0", ".ends blk"])
    with pytest.raises(fingers.MeasurementError):
        fingers.join_series([".subckt blk a vss", "X1 a j1 vss rppd w=0.5u l=1u b=0"])
