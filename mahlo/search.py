"""Trim search benches."""

import argparse
import os
import re
import sys
from pathlib import Path

from mahlo.headroom import ROOT, simulate

MIDDLE = 16
SEARCH_LOAD = "1m"
LINES = (1.62, 1.80, 1.98)
LOADS = ("0", "1m", "10m")
# clock of the stepped search, as in the product at its highest rate
CLOCK = 1e6
COMPARISONS = 3
# hold of each line and load point after the search
HOLD = 10e-6
# divider selects, fine then coarse
SELECTS = [f"fsb{index}" for index in range(8)] + [f"csb{group}" for group in range(4)]


def log(message):
    print(f"search: {message}", file=sys.stderr)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"search: {name} is not set")
    return value


def stepped_deck():
    """The stepped search at the corner, then VOUT over line and load at the code found.

    One transient carries the whole run. It stops at the end of each step, where the bench reads the
    comparator's three decisions, sets the next code on the selects and resumes, as the register
    does. After the fifth decision the comparator is turned off and VIN and the load step through
    their points, each held for HOLD. Every operating point after the first would start from the
    junction start in the sign-off tool's hsa mode and need gmin stepping, which the stops avoid.
    """
    period = 1 / CLOCK
    step = (1 + COMPARISONS) * period
    search_end = 5 * step
    points = [(supply, load) for load in LOADS for supply in LINES]
    stop = search_end + HOLD * len(points)
    lines = [
        "* MAHLO stepped trim search",
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        f".include {ROOT}/ip/mahlo.spice",
        f".include {ROOT}/benches/load.spice",
        f".param en0=1 iload=0 vdd={environment('SIGNOFF_VDD')}",

        "vin vin 0 {vdd}",
        "",
        "* analog blocks as in mahlo, which wires CC to VOUT and closes the loop at FB",
        "* mahlo_core is the first level below mahlo's, so a run at the same seed draws the same mismatch.",
        "xdut vin 0 vref ibias en vout vout fb fb search_clk cmpon enb rdy cmp " + " ".join(SELECTS) + " mahlo_core",
        "",
        f"* register stand-in: selects at VIN or VSS through 1 kOhm, at code {MIDDLE} to start",
    ]
    for name in SELECTS:
        low = name in (f"fsb{MIDDLE % 8}", f"csb{MIDDLE // 8}")
        lines.append(f"e{name} {name}_src 0 vin 0 {0 if low else 1}")
        lines.append(f"r{name} {name}_src {name} 1k")
    lines += [
        "",
        "* ENB low while EN is high, and the comparator on, as the register drives them",
        "venb enb_src 0 0",
        "renb enb_src enb 1k",
        "ecmpon cmpon_src 0 vin 0 1",
        "rcmpon cmpon_src cmpon 1k",
        "",
        "* clock for the search only, high first so that the latch starts from reset, falling at each half",
        "* microsecond, through 1 kOhm with 1 ns edges; held low afterwards, since every clock edge cuts the time step",
        f"vsearch_clk search_clk_src 0 pwl({clock_points(period, search_end)})",
        "rsearch_clk search_clk_src search_clk 1k",
        "",
        "* load: the sink's reference current, and a bench switch that empties its gate for no load",
        f"isearch_load 0 load_gate dc {load_reference(SEARCH_LOAD):g}",
        "rempty load_gate 0 1e12",
        "",
        ".control",
        "option method=gear",
        "let result = 0",
        f"let bit = {MIDDLE}",
        f"let trial = {MIDDLE}",
        "let ends = 1",
        f"stop when time > {step:g}",
        f"tran 10n {stop:g} 0 100n",
        "while bit >= 1",
        "  let votes = 0",
        "  let k = 1",
        f"  while k <= {COMPARISONS}",
        f"    let at = (ends - 1) * {step:g} + (k + 1) * {period:g} - {period / 10:g}",
        "    let seen = -1",
        "    meas tran seen find v(cmp) at=$&at",
        "    if seen < 0",
        "      echo \"search: no comparator reading at $&at\"",
        "      quit 1",
        "    end",
        "    let level = v(vin)[length(v(vin)) - 1]",
        "    if seen > 0.5 * level",
        "      let votes = votes + 1",
        "    end",
        "    let k = k + 1",
        "  end",
        "  let settled = v(vout)[length(v(vout)) - 1]",
        "  echo \"step code $&trial votes $&votes vout $&settled\"",
        f"  if votes < {COMPARISONS // 2 + 1}",
        "    let result = trial",
        "  end",
        "  let bit = floor(bit / 2)",
        "  let trial = result + bit",
        "  if bit < 1",
        "    let trial = result",
        "    alter ecmpon gain = 0",
        "  end",
        "",
        "  * next code on the selects",
        "  let fine = trial - 8 * floor(trial / 8)",
        "  let coarse = floor(trial / 8)",
    ]
    for index in range(8):
        lines += [f"  if fine eq {index}", f"    alter efsb{index} gain = 0", "  else",
                  f"    alter efsb{index} gain = 1", "  end"]
    for group in range(4):
        lines += [f"  if coarse eq {group}", f"    alter ecsb{group} gain = 0", "  else",
                  f"    alter ecsb{group} gain = 1", "  end"]
    lines += [
        "  let ends = ends + 1",
        "  delete all",
        "  if bit >= 1",
        f"    let next = ends * {step:g}",
        "    stop when time > $&next",
        "    resume",
        "  end",
        "end",
        "echo \"found $&result\"",
        "",
        "* VOUT over line and load at the code found, comparator off",
    ]
    for index, (supply, load) in enumerate(points):
        end = search_end + HOLD * (index + 1)
        lines += [
            f"alter vin dc = {supply}",
            f"alter isearch_load dc = {load_reference(load):g}",
            f"alter rempty = {1e3 if load == '0' else 1e12:g}",
            "delete all",
            f"stop when time > {end:g}",
            "resume",
            "let settled = v(vout)[length(v(vout)) - 1]",
            f"echo \"point {supply} {load} $&settled\"",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def clock_points(period, end):
    """PWL points of a clock that starts high, falls at each half period and stays low from end."""
    points = ["0 {vdd}"]
    edge = 1e-9
    fall = period / 2
    while fall < end:
        points += [f"{fall:g} {{vdd}}", f"{fall + edge:g} 0"]
        rise = fall + period / 2
        if rise < end:
            points += [f"{rise:g} 0", f"{rise + edge:g} {{vdd}}"]
        fall += period
    return " ".join(points)


def load_reference(load):
    """Reference current of the 100:1 load sink for a load such as '1m'."""
    scale = {"m": 1e-3, "u": 1e-6}
    value = float(load[:-1]) * scale[load[-1]] if load[-1] in scale else float(load)
    return value / 100


def read_stepped(output):
    """Code found and VOUT at each line and load from the stepped deck's output."""
    steps = re.findall(r"(?m)^step code (\d+) votes (\d+) vout (\S+)$", output)
    found = re.findall(r"(?m)^found (\d+)$", output)
    points = re.findall(r"(?m)^point (\S+) (\S+) (\S+)$", output)
    if len(steps) != 5 or len(found) != 1 or len(points) != len(LINES) * len(LOADS):
        raise SystemExit(f"search: the stepped deck printed {len(steps)} steps, {len(found)} codes and {len(points)} "
                         f"points, not 5, 1 and {len(LINES) * len(LOADS)}")
    return int(found[0]), [(int(code), int(votes), float(vout)) for code, votes, vout in steps], \
        {(float(supply), load): float(vout) for supply, load, vout in points}


def stepped(folder):
    """Run the stepped search and print its figures; return the code found."""
    log(f"stepped search at {environment('SIGNOFF_CORNER')}, seed {os.environ.get('SIGNOFF_SEED', 'none')}")
    output = simulate(folder, "stepped", stepped_deck())
    code, steps, points = read_stepped(output)
    for trial, votes, vout in steps:
        log(f"code {trial}: {votes} of {COMPARISONS} decisions high, VOUT {vout:.5f} V")

    at_search_load = [abs(vout - 1.2) / 1.2 * 100 for (supply, load), vout in points.items() if load == SEARCH_LOAD]
    everywhere = [abs(vout - 1.2) / 1.2 * 100 for vout in points.values()]
    print(f"trim_code = {code}")
    print(f"after_trim_error_pct = {max(at_search_load):.4f}")
    print(f"after_trim_line_load_error_pct = {max(everywhere):.4f}")
    return code


# Whole search in the circuit

CAL_AT = 45e-6
RUN_AFTER_CAL = 62e-6
# load off after the quiet search, and the end of its run, from CAL
QUIET_DROP = 30e-6
QUIET_STOP = 50e-6
# longest time step with the cell netlist, since at 20 ns its quiet search at tt ended six clocks
# late and one code off, and with the digital view
CELL_STEP = 5e-9
VIEW_STEP = 20e-9


def circuit_deck(name, title, cal_at, stop, load, measures=(), view=False):
    """The whole IP, with the logic's cell netlist or its digital view: EN at 1 us, CAL at cal_at, CLK at 1 MHz."""
    probes = " ".join(f"v(xdut.xcore.{select})" for select in SELECTS)
    lines = [
        f"* MAHLO trim search in the circuit: {title}",
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        f".include {ROOT}/ip/{'mahlo_view' if view else 'mahlo'}.spice",
        f".include {ROOT}/benches/load.spice",
        f".param vdd={environment('SIGNOFF_VDD')} t_en=1u cal_level={{vdd}} t_cal={cal_at:g} clk_level={{vdd}}"
        f" f_clk={CLOCK:g} {load}",
        "vin vin 0 {vdd}",
        f"xdut vin 0 vref ibias en trim0 trim1 trim2 vout cal clk done {'mahlo_view' if view else 'mahlo'}",
        "",
        ".control",
        "option method=gear",
        f"tran 20n {stop:g} 0 {VIEW_STEP if view else CELL_STEP:g}",
        "meas tran done_at when v(done) = 0.9 rise=1",
        *measures,
        f"wrdata {name}.txt v(vout) v(done) v(cal) {probes}",
        "let last = length(time) - 1",
    ]
    for select in SELECTS:
        lines.append(f"let level_{select} = v(xdut.xcore.{select})[last]")
        lines.append(f"echo \"select {select} $&level_{select}\"")
    lines += [
        "echo \"done at $&done_at\"",
        "let final = v(vout)[last]",
        "echo \"vout $&final\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def decode(output, supply):
    """Code held by the divider's selects at the end of a run, from their levels."""
    levels = dict(re.findall(r"(?m)^select (\w+) (\S+)$", output))
    if sorted(levels) != sorted(SELECTS):
        raise SystemExit("search: a circuit run did not print every select")
    low = [name for name, level in levels.items() if float(level) < supply / 2]
    fine = [int(name[3:]) for name in low if name.startswith("fsb")]
    coarse = [int(name[3:]) for name in low if name.startswith("csb")]
    if len(fine) != 1 or len(coarse) != 1:
        raise SystemExit(f"search: the selects at the end are not one fine and one coarse low: {sorted(low)}")
    return 8 * coarse[0] + fine[0]


def circuit(folder, name, title, cal_at, stop, load, measures=(), view=False):
    """Run one whole search in the circuit; return its code, the time from CAL to DONE and its output."""
    log(f"{title}: transient to {stop * 1e6:g} us, logic as {'its digital view' if view else 'its cell netlist'}")
    output = simulate(folder, name, circuit_deck(name, title, cal_at, stop, load, measures, view))
    done = re.findall(r"(?m)^done at (\S+)$", output)
    if len(done) != 1:
        raise SystemExit(f"search: {title}: DONE did not rise within {stop * 1e6:g} us")
    return decode(output, float(environment("SIGNOFF_VDD"))), float(done[0]) - cal_at, output


def measured(output, name):
    """One echoed measure of a circuit run."""
    found = re.findall(rf"(?m)^{name} (\S+)$", output)
    if len(found) != 1:
        raise SystemExit(f"search: the circuit run printed no single {name}")
    return float(found[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--circuit", action="store_true",
                        help="also run the whole search in the circuit, quiet, with EN and during a load step")
    options = parser.parse_args()
    folder = Path(environment("SIGNOFF_DIR"))
    code = stepped(folder)
    if not options.circuit:
        return

    # Quiet search from CAL to DONE at 1 mA, then no load for the current after DONE
    # The bench's sink lets go of its last microamperes slowly, so its own current is taken off.
    drop = CAL_AT + QUIET_DROP
    stop = CAL_AT + QUIET_STOP
    measures = [
        f"meas tran before_search avg i(vin) from={CAL_AT - 10e-6:g} to={CAL_AT:g}",
        f"meas tran during_search avg i(vin) from={CAL_AT + 8e-6:g} to={CAL_AT + 20e-6:g}",
        f"meas tran after_done avg i(vin) from={stop - 5e-6:g} to={stop:g}",
        f"meas tran sink_after_done avg i(vload_sense) from={stop - 5e-6:g} to={stop:g}",
        "let quiescent = after_done + sink_after_done",
        "echo \"search current $&during_search $&before_search\"",
        "echo \"after_done $&quiescent\"",
    ]
    load = f"iload={SEARCH_LOAD} iload_step=-{SEARCH_LOAD} t_step={drop:g} t_edge=1u t_back=1"
    quiet, took, output = circuit(folder, "quiet", "quiet search at 1 mA", CAL_AT, stop, load, measures)
    during, before = re.findall(r"(?m)^search current (\S+) (\S+)$", output)[0]
    print(f"circuit_code = {quiet}")
    print(f"search_time_us = {took * 1e6:.2f}")
    print(f"circuit_code_differs = {int(quiet != code)}")
    print(f"search_current_ua = {(float(before) - float(during)) * 1e6:.2f}")
    print(f"iq_after_done_ua = {-measured(output, 'after_done') * 1e6:.2f}")

    # CAL raised together with EN
    load = f"iload={SEARCH_LOAD}"
    with_en, took_en, _ = circuit(folder, "with_en", "CAL raised with EN", 1e-6, 1e-6 + RUN_AFTER_CAL + 20e-6, load,
                                  view=True)
    print(f"with_en_steps_off = {abs(with_en - quiet)}")
    print(f"with_en_search_time_us = {took_en * 1e6:.2f}")

    # CAL during a load step, the load rising at the first counted comparison of the first bit
    first_bit = CAL_AT + took - 20 / CLOCK
    rise, fall = first_bit + 1 / CLOCK, first_bit + 9 / CLOCK
    load = f"iload=100u iload_step=9.9m t_step={rise:g} t_edge=1u t_back={fall:g}"
    step_code, _, _ = circuit(folder, "load_step", "CAL during a 0.1 to 10 mA load step", CAL_AT,
                              CAL_AT + RUN_AFTER_CAL, load, view=True)
    print(f"load_step_steps_off = {abs(step_code - quiet)}")


if __name__ == "__main__":
    main()
