"""Operating point seeds of every channel node at each sign-off corner, from wrnodev files.

Run as `python3 -m readout.seeds TT SLOW_COLD FAST_HOT > benches/seeds_corners.sp`, each
argument the nodes.txt of the operating_point bench at that corner. With --rig, the
arguments are the same bench's nodes on the core's schematic, and the output seeds the
stability rig (the channel's blocks at the top level) and the macro beside it (xref).
With --schematic, the arguments are the same nodes on every block's schematic, and the
output is the channel benches' seeds for `make schematic`, whose inner nodes bear the
schematics' names and not those that the extraction gives; with both flags, the rig's
seeds for `make schematic`, at every corner.
"""

import re
import sys

from readout.measure import MeasurementError

BASELINE_RANGE = (0.15, 0.55)   # V at OUT, as the benches' rest check
CARD = re.compile(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$")

# Nodes whose seeds are parameters of benches/seeds.sp, which benches move from run to
# run. Each gets the corner's level, with the dependence that benches/seeds.sp gives it.
PARAMETERS = {
    "xdut.vref": ("seed_vref", ""),
    "xdut.vref2": ("seed_vref2", ""),
    "xdut.vg1": ("seed_vg1", ""),
    "xdut.vg2": ("seed_vg2", ""),
    "in": ("seed_in", ""),
    "xdut.xcore.out1": ("seed_out1", "+0.35*(ileak-1n)/9n"),
    "xdut.xcore.in2": ("seed_in2", ""),
    "xdut.xcore.out2": ("seed_out2", "-0.2*(ileak-1n)/9n"),
    "xdut.sum1": ("seed_sum1", ""),
    "xdut.xservo.vint": ("seed_vint", "-0.3*(ileak-1n)/9n"),
    "out": ("nodeset_out", "+0.005*(bcode-16)"),
}
DERIVED = ("xdut.vbl", "xdut.v3", "xdut.xshaper.v1", "xdut.xshaper.v2")
GROUPS = (
    ("FIXTURE AND CHANNEL NETS", lambda node: node.count(".") <= 1),
    ("BIAS", lambda node: node.startswith("xdut.xbias.")),
    ("CORE", lambda node: node.startswith("xdut.xcore.")),
    ("SHAPER", lambda node: node.startswith("xdut.xshaper.")),
    ("BUFFER", lambda node: node.startswith("xdut.xbuffer.")),
    ("BASELINE DAC", lambda node: node.startswith("xdut.xdac.")),
    ("SERVO INTERNALS", lambda node: node.startswith("xdut.xservo.")),
)
SELECT = (("tt", None), ("slow_cold", "vdd < 3.15"), ("fast_hot", "vdd > 3.45"))


def read_nodes(text):
    """{node: volts} from the .ic cards that wrnodev writes."""
    nodes = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = CARD.match(line)
        if not match:
            raise MeasurementError(f"unreadable node card {line!r}")
        try:
            nodes[match.group(1).lower()] = float(match.group(2))
        except ValueError as error:
            raise MeasurementError(f"unreadable node card {line!r}") from error
    missing = [node for node in PARAMETERS if node not in nodes]
    if missing:
        raise MeasurementError(f"no level for {', '.join(missing)}")
    if not BASELINE_RANGE[0] <= nodes["out"] <= BASELINE_RANGE[1]:
        raise MeasurementError(f"OUT rests at {nodes['out'] * 1e3:.1f} mV, a false operating point")
    return nodes


def group_of(node):
    for index, (_, member) in enumerate(GROUPS):
        if member(node):
            return index
    raise MeasurementError(f"node {node} belongs to no block")


def choice(levels):
    """A parameter expression that picks the corner's level by supply."""
    tt, slow_cold, fast_hot = (levels[name] for name, _ in SELECT)
    return f"vdd < 3.15 ? {slow_cold:.6g} : vdd > 3.45 ? {fast_hot:.6g} : {tt:.6g}"


def corner_nodes(corners):
    """The corner names and the node set, which every corner must share."""
    names = [name for name, _ in SELECT]
    if sorted(corners) != sorted(names):
        raise MeasurementError(f"need the corners {', '.join(names)}")
    nodes = set(corners["tt"])
    for name in names:
        if set(corners[name]) != nodes:
            raise MeasurementError(f"{name} has other nodes than tt")
    return names, nodes


def seeds_text(corners, schematic=False):
    """The seeds file for {corner: {node: volts}} of the three sign-off corners."""
    names, nodes = corner_nodes(corners)

    view = ("* Written by make seeds from the operating point of every block's schematic, for",
            "* make schematic, at 1 nA and mid codes. From") if schematic else (
            "* Written by make seeds from the operating point at 1 nA and mid codes. From",)
    lines = ["* OPERATING POINT SEEDS AT EACH CORNER", *view,
             "* these levels Newton converges directly, where the gmin steps took 3,500 to",
             "* 4,800 iterations. The supply picks the corner. A run far from every corner",
             "* fails the direct Newton and goes on to the gmin steps as before. The servo's",
             "* inner nodes form a group of their own at each corner.",
             ".option noopiter=0",
             "",
             "* SEEDED PARAMETERS",
             "* These .param lines win over those of benches/seeds.sp, and a bench that",
             "* carries its levels from run to run still moves them with alterparam."]
    for node, (parameter, tail) in PARAMETERS.items():
        levels = {name: corners[name][node] for name in names}
        lines.append(f".param {parameter}={{({choice(levels)}){tail}}}")
    lines.append(".param nodeset_v2={seed_vref+(seed_vref-nodeset_out)/4}")
    lines.append(".param nodeset_v1={seed_vref-(nodeset_v2-seed_vref)/2}")

    for position, (name, condition) in enumerate(SELECT[1:] + SELECT[:1]):
        keyword = ".if" if position == 0 else ".elseif" if condition else ".else"
        lines += ["", f"{keyword} ({condition})" if condition else keyword]
        grouped = {}
        for node in sorted(nodes):
            if node in PARAMETERS or node in DERIVED:
                continue
            grouped.setdefault(group_of(node), []).append(node)
        for index, (title, _) in enumerate(GROUPS):
            if index not in grouped:
                continue
            lines.append(f"* {title} AT {name.upper()}")
            for node in grouped[index]:
                lines.append(f".nodeset v({node})={corners[name][node]:.6g}")
    lines.append(".endif")
    return "\n".join(lines) + "\n"


def rig_names(node):
    """The rig's and the reference macro's names of a channel node."""
    if node in ("in", "out"):
        return [node, f"{node}_ref"]
    if not node.startswith("xdut."):
        return []
    inner = node[len("xdut."):]
    flat = inner
    for level, rig_level in (("xcore.", ""), ("xshaper.", ""), ("xbuffer.xamp.", "xbuffer.")):
        if inner.startswith(level):
            flat = rig_level + inner[len(level):]
            break
    return [flat, f"xref.{inner}"]


def rig_text(corners, schematic=False):
    """Seeds of the stability rig and its reference macro for {corner: {node: volts}}.

    With schematic, for `make schematic`, tt is seeded too: with every block on its
    schematic the reference macro's rough seeds fell to a false state at tt.
    """
    names, nodes = corner_nodes(corners)
    lines = ["* OPERATING POINT SEEDS OF THE STABILITY RIG AT EACH CORNER",
             "* Written by make seeds from the operating point of the channel on the core's",
             "* schematic, at 1 nA and mid codes: each node under the rig's name and under the",
             "* reference macro's, at slow_cold and fast_hot. The supply picks the corner."]
    if schematic:
        lines[1:4] = ["* Written by make seeds, for make schematic, from the operating point of the",
                      "* channel on every block's schematic, at 1 nA and mid codes: each node under",
                      "* the rig's name and under the reference macro's, at every corner. The supply",
                      "* picks the corner."]
    # Without schematic, no block at tt: there the rig's own rough seeds reach the
    # operating point through the gmin steps, and the full seeds stopped both Newton and
    # the steps.
    chain = SELECT[1:] + SELECT[:1] if schematic else SELECT[1:]
    for position, (name, condition) in enumerate(chain):
        keyword = ".if" if position == 0 or not schematic else ".elseif" if condition else ".else"
        lines += ["", f"{keyword} ({condition})" if condition else keyword]
        for node in sorted(nodes):
            for target in rig_names(node):
                lines.append(f".nodeset v({target})={corners[name][node]:.6g}")
        if not schematic or position == len(chain) - 1:
            lines.append(".endif")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    flags = set()
    while arguments and arguments[0] in ("--rig", "--schematic"):
        flags.add(arguments[0])
        arguments = arguments[1:]
    if len(arguments) != len(SELECT):
        print("usage: python3 -m readout.seeds [--rig] [--schematic] TT SLOW_COLD FAST_HOT", file=sys.stderr)
        return 2
    try:
        corners = {}
        for (name, _), path in zip(SELECT, arguments):
            with open(path) as handle:
                corners[name] = read_nodes(handle.read())
        schematic = "--schematic" in flags
        sys.stdout.write(rig_text(corners, schematic) if "--rig" in flags else
                         seeds_text(corners, schematic))
    except (OSError, MeasurementError) as error:
        print(f"seeds: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
