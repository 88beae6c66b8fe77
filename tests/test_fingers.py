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
