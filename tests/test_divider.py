"""Feedback divider netlist."""

import re

from mahlo import divider


def devices(text):
    """Resistors of the netlist as (name, top, bottom, width, length)."""
    return [(name, a, b, float(w), float(l)) for name, a, b, w, l in
            re.findall(r"(?m)^x(\w+) (\S+) (\S+) VSS sky130_fd_pr__res_high_po w=(\S+) l=(\S+)$", text)]


def test_committed_netlist_is_the_scripts():
    print("divider: comparing ip/mahlo_fb.spice with the script's output")
    assert divider.OUTPUT.read_text() == divider.netlist()


def test_taps_step_by_a_quarter_of_the_old_step():
    lengths = divider.segment_lengths()
    assert len(lengths) == divider.CODES - 1
    for code in range(divider.CODES - 1):
        assert 1.5 < lengths[code] < 2.5
    assert abs(divider.tap_ratio(divider.MIDDLE) - 0.75) < 1e-12


def test_reference_tap_balances_heads_and_length():
    # Below TAPREF every kind of device carries three times the heads and length of the same kind above.
    text = divider.netlist()
    found = devices(text)
    below = {name for name, *_ in found if name.startswith(("lower", "filler"))}
    below |= {f"segment{code}{leg}" for code in range(divider.MIDDLE, divider.CODES - 1) for leg in "ab"}
    above = {name for name, *_ in found if name.startswith("upper")}
    above |= {f"segment{code}{leg}" for code in range(divider.MIDDLE) for leg in "ab"}
    assert len(below) + len(above) == len(found)
    # A device of m in parallel adds 1 / m of its head and length to the string, shared by m devices.
    parallel = {name: 2 if re.match(r"(segment\d+|filler17)[ab]$", name) else 1 for name, *_ in found}
    for width in {w for *_, w, _ in found}:
        heads = [sum(1 / parallel[name] ** 2 for name, _, _, w, _ in found if w == width and name in side)
                 for side in (below, above)]
        length = [sum((l + divider.LENGTH_GAIN) / parallel[name] ** 2 for name, _, _, w, l in found
                      if w == width and name in side) for side in (below, above)]
        assert abs(heads[0] - 3 * heads[1]) < 1e-9
        assert abs(length[0] - 3 * length[1]) < 1e-6


def test_nominal_ratio_of_every_tap():
    # Walk the string from VSS with the nominal resistances and compare each tap with its ratio.
    found = devices(divider.netlist())
    resistance = {}
    for name, a, b, width, length in found:
        key = frozenset((a, b))
        resistance[key] = 1 / (1 / resistance[key] + 1 / divider.resistance(width, length)) if key in resistance \
            else divider.resistance(width, length)
    neighbours = {}
    for key in resistance:
        a, b = tuple(key)
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)
    position, node, previous, at = {"VSS": 0.0}, "VSS", None, 0.0
    while node != "VOUT":
        following = [n for n in neighbours[node] if n != previous]
        assert len(following) == 1
        at += resistance[frozenset((node, following[0]))]
        previous, node = node, following[0]
        position[node] = at
    for code in range(divider.CODES):
        ratio = position[divider.tap(code)] / position["VOUT"]
        assert abs(ratio - divider.tap_ratio(code)) < 2e-5
