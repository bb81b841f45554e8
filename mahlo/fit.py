"""Model card fit from block benches."""

import math
import os
import re
import sys
from pathlib import Path

import numpy

from mahlo import measure, raw
from mahlo.post import NOISE_BAND
from mahlo.headroom import ROOT, simulate
from mahlo.poles import read_points

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15
LOADS = ("0", "10u", "100u", "1m", "3m", "10m")
REFERENCE_LOAD = "10m"
AC_BAND = (10.0, 50e6)
# largest offset between the amplifier input and VREF at an operating point whose loop closed at DC
LOOP_CLOSED_V = 0.05
R_REFERENCE = 10e3
DIVIDER_DRIVE = 1.2
EA = "xdut.xcore.xea"
PASS = "xdut.xcore.xpass"
NODES = {
    "vin": "vin", "vout": "vout", "vref": "vref", "fb": "fba", "gate": "xdut.xcore.gate", "x": f"{EA}.x",
    "fm": f"{EA}.fm", "dm": f"{EA}.dm", "s2": f"{EA}.s2", "sm": f"{EA}.sm", "fo": f"{EA}.fo", "pll": "pll_mid",
}
KEYS = ("id", "gm", "gmbs", "gds", "vdsat", "cgg")

# transistors that the fit reads, found by the nets on their terminals: cell, gate or gates, drain and source
# The tail is a floor on NB, through a Widlar resistor, and on NBL, and a share on the pass current's sense
# diode; the fit reads their sum. A channel net of "*" stands for any net.
ROLES = {
    "input": ("mahlo_ea", "inp", {"fm", "tail"}),
    "input_out": ("mahlo_ea", "inn", {"fo", "tail"}),
    "tail": ("mahlo_ea", ("nb", "nbl", "sense"), {"tail", "*"}),
    "cascode": ("mahlo_ea", "pc", {"dm", "fm"}),
    "cascode_out": ("mahlo_ea", "pc", {"x", "fo"}),
    "mirror": ("mahlo_ea", "dm", {"dmd", "sm"}),
    "mirror_out": ("mahlo_ea", "dm", {"x", "so"}),
    "stage2": ("mahlo_ea", "x", {"gate", "s2"}),
    "diode": ("mahlo_ea", "gate", {"gate", "vin"}),
    "standing": ("mahlo_ea", "pb", {"gate", "vin"}),
    "pass": ("mahlo_pass", "gate", {"vout", "vin"}),
}
INSTANCES = {"mahlo_ea": EA, "mahlo_pass": PASS}

# capacitances fitted to the AC runs, with their starting values
CAPACITORS = {
    "cc": 2e-12, "c_fm": 0.4e-12, "c_dm": 0.2e-12, "c_x": 2e-12, "c_x_gate": 0.3e-12, "c_x_source": 1e-12,
    "c_source": 0.5e-12, "c_gate": 0.5e-12, "c_gate_source": 1e-12, "c_out": 100e-12,
    "c_fm_supply": 0.05e-12, "c_x_supply": 0.05e-12,
}
# signed terms fitted to the AC runs, with their starting values and the scale of the fit
SIGNED_START = {"g_common": 0.0}
SIGNED_SCALE = 1e-7


def log(message):
    print(f"fit: {message}", file=sys.stderr)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"fit: {name} is not set")
    return value


# Netlist

def subcircuit_lines(path):
    """Element lines of every subcircuit in a netlist, lower case, with continuations joined."""
    text = re.sub(r"\n\+", " ", Path(path).read_text().lower())
    found = {}
    for name, body in re.findall(r"(?ms)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text):
        lines = [re.sub(r"\s+\$.*", "", line).split() for line in body.split("\n")]
        found[name] = [words for words in lines if words and words[0][0] not in "*."]
    return found


def channel_matches(drain, source, channel):
    """True when a drain and source are the channel's two nets, in either order."""
    nets = {drain, source}
    named = channel - {"*"}
    return named <= nets and len(nets - named) == len(channel) - len(named)


def transistors(netlist):
    """Kit MOSFETs of each role as (instance path, model), found by their nets in the netlist under test."""
    cells = subcircuit_lines(netlist)
    found = {}
    for role, (cell, gate, channel) in ROLES.items():
        if cell not in cells:
            raise SystemExit(f"fit: the netlist has no subcircuit {cell}")
        gates = gate if isinstance(gate, tuple) else (gate,)
        matches = []
        for words in cells[cell]:
            nets = [word for word in words[1:] if "=" not in word]
            if words[0][0] != "x" or len(nets) != 5 or not re.match(r"sky130_fd_pr__[np]fet", nets[4]):
                continue
            if nets[1] in gates and channel_matches(nets[0], nets[2], channel):
                matches.append((f"{INSTANCES[cell]}.{words[0]}", nets[4]))
        if not matches:
            raise SystemExit(f"fit: no transistor of {cell} has its gate on {' or '.join(gates)} and its channel on "
                             + " and ".join(sorted(channel)))
        found[role] = matches
    return found


def vector(path, model, key):
    return f"@m.{path}.m{model}[{key}]"


# Block benches

def amplifier_deck(found):
    """Input-referred noise at 10 mA; operating point and AC from VREF and from VIN at every load.

    The regulator is complete, with the main loop closed at DC and opened at AC between the divider
    tap and the amplifier input, so the amplifier drives its real load: pass device, bias, divider,
    output capacitor, bleed and the bench load.
    """
    vectors = [vector(path, model, key) for matches in found.values() for path, model in matches for key in KEYS]
    vectors += [vector(path, model, key) for path, model in found["pass"] for key in ("cgdo", "cgd", "capbd")]
    nodes = " ".join(f"v({node})" for node in NODES.values())
    lines = [
        "* MAHLO model fit: amplifier with its real load, main loop open at AC",
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        f".include {ROOT}/ip/mahlo_view.spice",
        f".include {ROOT}/benches/load.spice",
        f".param en0=1 iload={REFERENCE_LOAD} vdd={environment('SIGNOFF_VDD')}",
        "vin vin 0 dc {vdd} ac 0",
        "xdut vin 0 vref ibias en trim0 trim1 trim2 vout vout fbd fba cal clk done cmpon cmpon mahlo_open_view",
        "",
        "* loop closed at DC through 1 MH, held at AC by 1 F",
        "lbreak fbd fba 1e6",
        "cbreak fba 0 1",
        "",
        "* shunt every node to ground by 1 TOhm, since at ss_hot and 100 uA gmin and source stepping failed and the",
        "* transient operating point, in which the 1 F holds the amplifier input at 0 V, was taken",
        ".options rshunt=1e12",
        "",
        ".control",
        "* input-referred noise at 10 mA",
        "noise v(vout) vref_src dec 20 1 1meg",
        "setplot noise1",
        "write amplifier_noise.raw inoise_spectrum",
        "",
        "* operating point and AC at every load",
        f"foreach load {' '.join(LOADS)}",
        "  alterparam iload = $load",
        "  reset",
        "  op",
        "  echo \"load $load\"",
    ]
    for start in range(0, len(vectors), 8):
        lines.append("  print " + " ".join(vectors[start:start + 8]))
    lines += [
        f"  print {nodes} i(vload_sense)",
        "  alter vref_src acmag = 1",
        "  ac dec 10 1 200meg",
        f"  write amplifier_ref_{{$load}}.raw {nodes} i(vload_sense)",
        "  alter vref_src acmag = 0",
        "  alter vin acmag = 1",
        "  ac dec 10 1 200meg",
        f"  write amplifier_vin_{{$load}}.raw {nodes} i(vload_sense)",
        "  alter vin acmag = 0",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def divider_deck():
    """Ratio, current, Thevenin resistance and noise of the divider at its 000 tap, driven at 1.2 V."""
    lines = [
        "* MAHLO model fit: feedback divider at its 000 tap",
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        f".include {ROOT}/benches/load.spice",
        f".param en0=0 iload=0 vdd={environment('SIGNOFF_VDD')}",
        "vin vin 0 {vdd}",
        f"vout_src vout 0 dc {DIVIDER_DRIVE} ac 0",
        "itap 0 fb dc 0 ac 0",
        "",
        "* logic held in reset with EN low, which selects the 000 tap whatever its registers hold",
        "xctrl vin 0 en trim0 trim1 trim2 cal clk en 0 enb done cmpon",
        "+ fsb0 fsb1 fsb2 fsb3 fsb4 fsb5 fsb6 fsb7 csb0 csb1 csb2 csb3 mahlo_ctrl",
        "xfb vin 0 vout fb tapref fsb0 fsb1 fsb2 fsb3 fsb4 fsb5 fsb6 fsb7 csb0 csb1 csb2 csb3 mahlo_fb",
        "",
        ".control",
        "op",
        "let divider_ratio = v(fb) / v(vout)",
        "let divider_current = -i(vout_src) - i(vload_sense)",
        "print divider_ratio divider_current",
        "alter itap acmag = 1",
        "ac lin 1 1k 1k",
        "let tap_resistance = mag(v(fb))",
        "print tap_resistance",
        "alter itap acmag = 0",
        "noise v(fb) vout_src dec 10 1k 100k",
        "setplot noise1",
        "let tap_noise = mean(onoise_spectrum * onoise_spectrum)",
        "print tap_noise",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def printed(text, name):
    """A value that a deck printed as name = value; fail if it is missing."""
    match = re.search(rf"(?m)^{re.escape(name)}\s+=\s+(\S+)", text)
    if not match:
        raise SystemExit(f"fit: the bench printed no {name}")
    value = float(match[1])
    if not math.isfinite(value):
        raise SystemExit(f"fit: {name} = {value}")
    return value


# Readings

class Point:
    """Operating point of one load: node voltages and the role sums of device values."""

    def __init__(self, values, found):
        self.values = values
        self.found = found

    def node(self, name):
        key = f"v({NODES[name]})"
        if key not in self.values:
            raise SystemExit(f"fit: the operating point has no {key}")
        return self.values[key]

    def device(self, role, key):
        """Sum over the role's devices of a magnitude, or the largest for vdsat."""
        numbers = []
        for path, model in self.found[role]:
            name = vector(path, model, key).lower()
            if name not in self.values:
                raise SystemExit(f"fit: the operating point has no {name}")
            numbers.append(abs(self.values[name]))
        return max(numbers) if key == "vdsat" else sum(numbers)


def ac_runs(folder, kind, load):
    """Frequency and node phasors of one AC run."""
    plot = raw.plot(folder / f"amplifier_{kind}_{load}.raw", "AC")
    nodes = {name: plot.vector(f"v({node})") for name, node in NODES.items()}
    nodes["load"] = plot.vector("i(vload_sense)")
    return plot.vectors["frequency"].real, nodes


def small_signal(point, divider):
    """Conductances of one load from its operating point, as the model's equations use them."""
    gm_mirror, gmb_mirror = point.device("mirror", "gm"), point.device("mirror", "gmbs")
    r_mirror = point.node("sm") / point.device("mirror", "id")
    gm5, gmb5 = point.device("stage2", "gm"), point.device("stage2", "gmbs")
    return {
        "gm1": point.device("input", "gm"),
        "gm1_out": point.device("input_out", "gm"),
        "gm_cascode": point.device("cascode", "gm") + point.device("cascode", "gmbs"),
        "gmb_cascode": point.device("cascode", "gmbs"),
        "gm_mirror": gm_mirror / (1 + (gm_mirror + gmb_mirror) * r_mirror),
        "gm_stage2": gm5,
        "r_stage2": point.node("s2") / point.device("stage2", "id") * (1 + gmb5 / gm5),
        "gds_stage2": point.device("stage2", "gds"),
        "g_diode": point.device("diode", "gm") + point.device("diode", "gds"),
        "g_standing": point.device("standing", "gds"),
        "gm_pass": point.device("pass", "gm"),
        "gds_pass": point.device("pass", "gds"),
        "g_divider": 1 / divider["r_divider"],
    }


# Fitting tools

def levenberg_marquardt(residual, start, iterations=200, tolerance=1e-12):
    """Least squares of a residual vector over a parameter vector, by Levenberg-Marquardt."""
    q = numpy.array(start, dtype=float)
    r = residual(q)
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = numpy.empty((r.size, q.size))
        for k in range(q.size):
            step = 1e-6 * max(1.0, abs(q[k]))
            shifted = q.copy()
            shifted[k] += step
            jacobian[:, k] = (residual(shifted) - r) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        while True:
            change = numpy.linalg.solve(normal + damping * numpy.diag(numpy.diag(normal) + 1e-30), -gradient)
            trial = q + change

            # reject a step whose equations become singular or overflow
            try:
                with numpy.errstate(over="raise", invalid="raise", divide="raise"):
                    r_trial = residual(trial)
                cost_trial = float(r_trial @ r_trial)
            except (numpy.linalg.LinAlgError, FloatingPointError, OverflowError):
                cost_trial = math.inf
            if numpy.isfinite(cost_trial) and cost_trial < cost:
                break
            damping *= 4
            if damping > 1e12:
                return q
        improvement = (cost - cost_trial) / max(cost, 1e-300)
        q, r, cost = trial, r_trial, cost_trial
        damping = max(damping / 3, 1e-12)
        if improvement < tolerance:
            break
    return q


def softplus(z):
    return numpy.maximum(z, 0) + numpy.log1p(numpy.exp(-numpy.abs(z)))


def ekv(v, k, vt, slope, theta):
    """Current of the model's device law and its slope: weak to strong inversion, with mobility reduction."""
    z = (v - vt) / slope
    f = softplus(z)
    degradation = 1 + theta * slope * f
    current = k * f * f / degradation
    slope_f = 1 / (1 + numpy.exp(-z)) / slope
    return current, k * slope_f * f * (2 + theta * slope * f) / degradation ** 2


def fit_ekv(v, current, conductance, label):
    """Fit k, vt, slope and theta to currents and slopes at a few operating points, in log terms."""
    v, current, conductance = (numpy.asarray(values, dtype=float) for values in (v, current, conductance))

    def residual(q):
        model, slope = ekv(v, math.exp(q[0]), q[1], math.exp(q[2]), math.exp(q[3]))
        return numpy.concatenate([numpy.log(model / current), numpy.log(slope / conductance)])

    start_slope = 0.08
    start_vt = float(numpy.median(v))
    start_k = float(numpy.exp(numpy.mean(numpy.log(current / softplus((v - start_vt) / start_slope) ** 2))))
    q = levenberg_marquardt(residual, [math.log(start_k), start_vt, math.log(start_slope), math.log(0.5)])
    error = numpy.abs(residual(q)).max()
    k, vt, slope, theta = math.exp(q[0]), q[1], math.exp(q[2]), math.exp(q[3])
    log(f"{label}: k {k:.4g} A, vt {vt:.4f} V, slope {slope:.4f} V, theta {theta:.3f} 1/V, "
        f"worst error {100 * error:.2f}% over {v.size} points")
    return k, vt, slope, theta


def x_conductance(u, g_out, g_floor, v_floor):
    """Conductance at X, u volts from its reference: a constant, and a rise toward the mirror's floor."""
    return g_out + g_floor * numpy.exp(-numpy.asarray(u) / v_floor)


def fit_x_conductance(u, conductance):
    """Fit the X conductance law to X's conductance at a few loads, from several starting slopes."""
    u, conductance = numpy.asarray(u, dtype=float), numpy.asarray(conductance, dtype=float)

    def residual(q):
        return numpy.log(x_conductance(u, *numpy.exp(q)) / conductance)

    best = None
    for v_floor in (0.02, 0.05, 0.1, 0.2, 0.5):
        start = numpy.log([conductance.min() / 2, conductance.max() / 10, v_floor])
        q = levenberg_marquardt(residual, start)
        cost = float(residual(q) @ residual(q))
        if best is None or cost < best[0]:
            best = (cost, q)
    g_out, g_floor, v_floor = numpy.exp(best[1])
    log(f"X conductance: {g_out * 1e9:.1f} nS, and {g_floor * 1e9:.1f} nS at the reference rising by e every "
        f"{v_floor * 1e3:.1f} mV down, worst error {100 * numpy.abs(residual(best[1])).max():.1f}% over {u.size} loads")
    return float(g_out), float(g_floor), float(v_floor)


def fit_noise(freq, density, band=NOISE_BAND):
    """Fit a white floor plus a flicker term K / f^a to a noise density in V/sqrt(Hz).

    Returns (white, flicker, exponent) in V^2/Hz, V^2/Hz at 1 Hz and no unit. The fit minimises
    the relative error of the power density at the points inside the band, for every exponent of
    a fine grid, and keeps the best.
    """
    freq = measure.frequency_axis(freq)
    density = measure.matching(freq, density, "density")
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if inside.sum() < 3:
        raise ValueError(f"the noise fit needs three points or more in {band[0]:g} to {band[1]:g} Hz")
    if numpy.any(density[inside] <= 0):
        raise ValueError("the noise density must be positive")
    f, power = freq[inside], density[inside] ** 2

    def solve(exponent):
        columns = numpy.column_stack([numpy.ones_like(f), f ** -exponent]) / power[:, None]
        coefficients, *_ = numpy.linalg.lstsq(columns, numpy.ones_like(f), rcond=None)
        coefficients = numpy.maximum(coefficients, 0)
        error = columns @ coefficients - 1
        return float(error @ error), coefficients

    exponents = numpy.arange(0.2, 2.5, 0.001)
    costs = [solve(exponent)[0] for exponent in exponents]
    best = float(exponents[int(numpy.argmin(costs))])

    # refine around the best grid point by golden section
    low, high = best - 0.001, best + 0.001
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        a, b = high - ratio * (high - low), low + ratio * (high - low)
        if solve(a)[0] < solve(b)[0]:
            high = b
        else:
            low = a
    exponent = (low + high) / 2
    white, flicker = solve(exponent)[1]
    return float(white), float(flicker), float(exponent)


def flicker_corner(white, flicker, exponent):
    """Frequency where the flicker term equals the white floor."""
    if white <= 0 or flicker <= 0:
        raise ValueError("the flicker corner needs a positive white floor and flicker term")
    return (flicker / white) ** (1 / exponent)


def flicker_corner_limit(white, exponent, other, beta, limit, band=NOISE_BAND):
    """Flicker corner at which the output noise reaches limit (V rms), in Hz.

    The input-referred density is white + flicker / f^exponent plus other (white, V^2/Hz), and the
    loop carries it to VOUT as 1 / beta over the band.
    """
    low, high = band
    allowance = (limit * beta) ** 2 - (white + other) * (high - low)
    if white <= 0 or allowance <= 0:
        raise ValueError("the white floor alone takes the output noise to its limit")
    if abs(exponent - 1) < 1e-9:
        integral = math.log(high / low)
    else:
        integral = (high ** (1 - exponent) - low ** (1 - exponent)) / (1 - exponent)
    return (allowance / integral / white) ** (1 / exponent)


def noise_density(freq, white, flicker, exponent):
    return numpy.sqrt(white + flicker * numpy.asarray(freq, dtype=float) ** -exponent)


# Small-signal model of the card, for the AC fit

NODE_ORDER = ("fm", "dm", "x", "s2", "gate", "vout")


def response(freq, conductance, card, excitation):
    """Node phasors of the model's linear equations, main loop open, for given vd, VIN and load admittance.

    excitation holds "vd", "vin" and "load" (the bench load's admittance at VOUT), each an array over
    freq. The equations are those of model/mahlo.va, linearised at one operating point.
    """
    s = 2j * math.pi * numpy.asarray(freq)
    g, c = conductance, card
    n = len(NODE_ORDER)
    index = {name: k for k, name in enumerate(NODE_ORDER)}
    matrix = numpy.zeros((s.size, n, n), dtype=complex)
    source = numpy.zeros((s.size, n), dtype=complex)
    vd, vin = excitation["vd"], excitation["vin"]

    def admittance(a, b, y):
        """Two-terminal admittance between nodes a and b (None is ground or a driven node)."""
        if a is not None:
            matrix[:, index[a], index[a]] += y
        if b is not None:
            matrix[:, index[b], index[b]] += y
        if a is not None and b is not None:
            matrix[:, index[a], index[b]] -= y
            matrix[:, index[b], index[a]] -= y

    def transconductance(out, control_plus, control_minus, gm):
        """Current gm (v+ - v-) leaving node out."""
        for node, sign in ((control_plus, 1), (control_minus, -1)):
            if node is not None:
                matrix[:, index[out], index[node]] += sign * gm

    # mirror side, with the cascode's body at VIN
    source[:, index["fm"]] -= 0.5 * g["gm1"] * vd
    admittance("fm", None, g["gm_cascode"] + s * c["c_fm"])
    admittance("fm", "vout", s * c["cc"])
    source[:, index["fm"]] += g["gmb_cascode"] * vin
    transconductance("dm", "fm", None, -g["gm_cascode"])
    source[:, index["dm"]] -= g["gmb_cascode"] * vin
    admittance("dm", None, g["gm_mirror"] + s * c["c_dm"])

    # X
    transconductance("x", "dm", None, c["mirror_gain"] * g["gm_mirror"])
    source[:, index["x"]] += 0.5 * g.get("gm1_out", g["gm1"]) * vd
    admittance("x", None, g["g_x"] + s * c["c_x"])
    admittance("x", "gate", s * c["c_x_gate"])
    admittance("x", "s2", s * c["c_x_source"])

    # second stage
    transconductance("gate", "x", "s2", g["gm_stage2"])
    transconductance("s2", "x", "s2", -g["gm_stage2"])
    admittance("gate", "s2", g["gds_stage2"])
    admittance("s2", None, 1 / g["r_stage2"] + s * c["c_source"])

    # supply coupling into the first stage
    admittance("fm", None, s * c["c_fm_supply"])
    source[:, index["fm"]] += s * c["c_fm_supply"] * vin
    admittance("x", None, s * c["c_x_supply"])
    source[:, index["x"]] += (s * c["c_x_supply"] + g["g_supply"]) * vin

    # supply current common to both folding nodes
    source[:, index["fm"]] += c["g_common"] * vin
    source[:, index["x"]] += c["g_common"] * vin

    # GATE, with VIN driven
    admittance("gate", None, g["g_diode"] + g["g_standing"] + s * (c["c_gate_source"] + c["c_gate"]))
    source[:, index["gate"]] += (g["g_diode"] + g["g_standing"] + s * c["c_gate_source"]) * vin
    admittance("gate", "vout", s * c["c_gate_drain"])

    # pass device and output
    transconductance("vout", "gate", None, g["gm_pass"])
    source[:, index["vout"]] += (g["gm_pass"] + g["gds_pass"] + s * c["c_drain_body"]) * vin
    admittance("vout", None, g["gds_pass"] + g["g_divider"] + s * (c["c_out"] + c["c_drain_body"])
               + excitation["load"])

    solution = numpy.linalg.solve(matrix, source[..., None])[..., 0]
    return {name: solution[:, index[name]] for name in NODE_ORDER}


# Model card

def write_card(path, card, comments):
    """Write the parameters as a model card of mahlo_ldo."""
    lines = [f"* {line}" for line in comments]
    lines.append(".model mahlo_fit mahlo_ldo (")
    for name, value in card.items():
        if not math.isfinite(value):
            raise SystemExit(f"fit: {name} is {value}")
        lines.append(f"+ {name}={value:.6e}")
    lines.append("+ )")
    Path(path).write_text("\n".join(lines) + "\n")


def fit_ac(folder, conductances, fixed, load_admittance, x_offsets):
    """Fit the capacitances, the mirror gain, the supply terms and X's conductance to the AC runs.

    fixed holds the pass device's own gate-drain and drain-body capacitances, which the fit keeps,
    and x_offsets X's voltage at each load less its value at the reference load. The fit runs in
    stages, so that each starts near its answer: the runs from VREF with the amplifier's own terms,
    the runs from VIN with the supply terms, both together with every term, each of these with X's
    conductance and supply current free at every load, and last both together with those two
    following the model's laws in X's voltage.
    """
    runs = {}
    for load in LOADS:
        freq, ref = ac_runs(folder, "ref", load)
        _, vin = ac_runs(folder, "vin", load)
        inside = (freq >= AC_BAND[0]) & (freq <= AC_BAND[1])
        runs[load] = {"freq": freq[inside], "ref": {key: value[inside] for key, value in ref.items()},
                      "vin": {key: value[inside] for key, value in vin.items()}}

    # parameters with their starting values: a positive one is fitted as its log, a signed one scaled
    values = dict(CAPACITORS, mirror_gain=1.0, **SIGNED_START, **fixed)
    for load in LOADS:
        ref = runs[load]["ref"]
        gain = abs(ref["x"][0] / (ref["vref"][0] - ref["fb"][0]))
        values[f"g_x {load}"] = conductances[load]["gm1"] / gain
        values[f"g_supply {load}"] = 0.0
    laws = {"g_x_out", "g_x_floor", "v_x_floor", "g_supply", "g_supply_slope", "g_supply_curvature"}
    signed = set(SIGNED_START) | {f"g_supply {load}" for load in LOADS} | {name for name in laws if "supply" in name}
    supply = {"c_fm_supply", "c_x_supply", "c_gate_source", "c_gate"} | set(SIGNED_START)
    amplifier = set(CAPACITORS) - supply | {"mirror_gain"}
    per_load = {f"g_x {load}" for load in LOADS} | {f"g_supply {load}" for load in LOADS}
    nodes = {"ref": ("vout", "x", "gate", "fm", "dm"), "vin": ("vout", "gate", "vsg", "fm", "dm")}

    def at_load(current, load):
        """X's conductance and supply current at one load, from the laws once they are fitted."""
        if "g_x_out" not in current:
            return current[f"g_x {load}"], current[f"g_supply {load}"]
        u = x_offsets[load]
        return (float(x_conductance(u, current["g_x_out"], current["g_x_floor"], current["v_x_floor"])),
                current["g_supply"] + current["g_supply_slope"] * u + current["g_supply_curvature"] * u * u)

    def residual(current, kinds):
        parts = []
        for load in LOADS:
            run = runs[load]
            g_x, g_supply = at_load(current, load)
            conductance = dict(conductances[load], g_x=g_x, g_supply=g_supply)
            for kind in kinds:
                measured = run[kind]
                excitation = {"vd": measured["vref"] - measured["fb"], "vin": measured["vin"],
                              "load": load_admittance(run["freq"], measured)}
                model = response(run["freq"], conductance, current, excitation)

                # compare the pass device's Vsg too, a small difference that sets the supply rejection
                model["vsg"] = measured["vin"] - model["gate"]
                measured = dict(measured, vsg=measured["vin"] - measured["gate"])
                # take the error relative to the measured phasor, which has no jump at 180 degrees
                for node in nodes[kind]:
                    error = model[node] / measured[node] - 1
                    parts += [error.real, error.imag]
        return numpy.concatenate(parts)

    def stage(free, kinds):
        free = sorted(free)

        def unpack(q):
            current = dict(values)
            for name, number in zip(free, q):
                current[name] = number * SIGNED_SCALE if name in signed else math.exp(number)
            return current

        start = [values[name] / SIGNED_SCALE if name in signed else math.log(max(values[name], 1e-24)) for name in free]
        q = levenberg_marquardt(lambda q: residual(unpack(q), kinds), start)
        values.update(unpack(q))
        error = residual(values, kinds)
        log(f"AC fit from {' and '.join(kinds).replace('ref', 'VREF').replace('vin', 'VIN')}, {len(free)} terms: "
            f"rms error {100 * math.sqrt(numpy.mean(error ** 2)):.1f}%, worst {100 * numpy.abs(error).max():.0f}%")
        return error

    stage(amplifier | {f"g_x {load}" for load in LOADS}, ("ref",))

    # start the supply currents from the lowest frequency: all that enters fm flows through the mirror
    # diode, and X's conductance carries what reaches X
    common = [conductances[load]["gm_mirror"] * (runs[load]["vin"]["dm"][0] / runs[load]["vin"]["vin"][0]).real
              for load in LOADS]
    values["g_common"] = float(numpy.median(common))
    for load in LOADS:
        rise = (runs[load]["vin"]["x"][0] / runs[load]["vin"]["vin"][0]).real
        values[f"g_supply {load}"] = values[f"g_x {load}"] * rise - (1 - values["mirror_gain"]) * values["g_common"]
    stage(supply | {f"g_supply {load}" for load in LOADS}, ("vin",))
    stage(amplifier | supply | per_load, ("ref", "vin"))

    # start the laws from the values at each load, then fit them with every other term
    u = numpy.array([x_offsets[load] for load in LOADS])
    values.update(zip(("g_x_out", "g_x_floor", "v_x_floor"),
                      fit_x_conductance(u, numpy.array([values[f"g_x {load}"] for load in LOADS]))))
    curvature, slope, level = numpy.polyfit(u, [values[f"g_supply {load}"] for load in LOADS], 2)
    values.update(g_supply=level, g_supply_slope=slope, g_supply_curvature=curvature)
    error = stage(amplifier | supply | laws, ("ref", "vin"))
    values["rms_error"] = math.sqrt(numpy.mean(error ** 2))
    return values


def bench_resistance(name):
    """Value of a resistor of benches/load.spice, in Ohm."""
    text = (ROOT / "benches" / "load.spice").read_text().lower()
    match = re.search(rf"(?m)^{name}\s+\S+\s+\S+\s+([0-9.e+-]+)\s*$", text)
    if not match:
        raise SystemExit(f"fit: benches/load.spice has no plain resistor {name}")
    return float(match[1])


def check_loop_closed(points):
    """Refuse an operating point in which the loop did not close at DC."""
    for load, point in points.items():
        gap = point.node("fb") - point.node("vref")
        if not abs(gap) < LOOP_CLOSED_V:
            raise SystemExit(f"fit: at {load} the amplifier input sits {gap * 1e3:.1f} mV from VREF, so the loop did "
                             f"not close at DC (VOUT {point.node('vout'):.3f} V)")


def fit_card(folder, found, temperature):
    """Every parameter of the card from the block benches' results in folder."""
    folder = Path(folder)
    values = read_points((folder / "amplifier.log").read_text())
    if set(values) != set(LOADS):
        raise SystemExit(f"fit: the amplifier bench reported loads {sorted(values)}, expected {list(LOADS)}")
    points = {load: Point(values[load], found) for load in LOADS}
    reference = points[REFERENCE_LOAD]

    check_loop_closed(points)

    # divider
    text = (folder / "divider.log").read_text()
    divider = {
        "beta": printed(text, "divider_ratio"),
        "r_divider": DIVIDER_DRIVE / printed(text, "divider_current"),
        "r_feedback": printed(text, "tap_resistance"),
        "noise_divider": printed(text, "tap_noise"),
    }
    log(f"divider: ratio {divider['beta']:.5f}, {divider['r_divider'] / 1e3:.2f} kOhm, "
        f"tap {divider['r_feedback'] / 1e3:.2f} kOhm, {math.sqrt(divider['noise_divider']) * 1e9:.2f} nV/rtHz")

    # small-signal values at every load, and the bench load's admittance at VOUT
    conductances = {load: small_signal(points[load], divider) for load in LOADS}
    r_pll = bench_resistance("rpll")

    def load_admittance(freq, measured):
        return (measured["load"] + (measured["vout"] - measured["pll"]) / r_pll) / measured["vout"]

    fixed = {"c_gate_drain": reference.device("pass", "cgdo") + reference.device("pass", "cgd"),
             "c_drain_body": reference.device("pass", "capbd")}
    x_reference = reference.node("x")
    x_offsets = {load: points[load].node("x") - x_reference for load in LOADS}
    ac = fit_ac(folder, conductances, fixed, load_admittance, x_offsets)
    log(f"X: {min(x_offsets.values()) + x_reference:.3f} to {max(x_offsets.values()) + x_reference:.3f} V over the loads")

    # second stage: its drain's effect taken out as a share of its current, and its source resistor in
    r_stage2 = conductances[REFERENCE_LOAD]["r_stage2"]
    lambda_stage2 = reference.device("stage2", "gds") / reference.device("stage2", "id")
    vds_stage2 = reference.node("gate") - reference.node("s2")
    stage2 = numpy.array([points[load].device("stage2", "id")
                          / (1 + lambda_stage2 * (points[load].node("gate") - points[load].node("s2") - vds_stage2))
                          for load in LOADS])
    k_stage2, vt_stage2, slope_stage2, theta_stage2 = fit_ekv(
        [points[load].node("x") - current * r_stage2 for load, current in zip(LOADS, stage2)], stage2,
        [points[load].device("stage2", "gm") for load in LOADS], "second stage")

    # diode at its own Vsd = Vsg, so its slope is gm + gds
    vsg = {load: points[load].node("vin") - points[load].node("gate") for load in LOADS}
    k_diode, vt_diode, slope_diode, theta_diode = fit_ekv(
        [vsg[load] for load in LOADS], [points[load].device("diode", "id") for load in LOADS],
        [conductances[load]["g_diode"] for load in LOADS], "diode")

    # pass device: output conductance against current, then the channel current at the reference Vsd
    vsd_pass = reference.node("vin") - reference.node("vout")
    current = numpy.array([points[load].device("pass", "id") for load in LOADS])
    drain = numpy.array([points[load].device("pass", "gds") for load in LOADS])
    i_pass_reference = reference.device("pass", "id")
    exponent, level = numpy.polyfit(numpy.log(current / i_pass_reference), numpy.log(drain), 1)
    channel = current - drain * numpy.array([points[load].node("vin") - points[load].node("vout") - vsd_pass
                                             for load in LOADS])
    k_pass, vt_pass, slope_pass, theta_pass = fit_ekv([vsg[load] for load in LOADS], channel,
                                          [points[load].device("pass", "gm") for load in LOADS], "pass device")
    log(f"pass device: {current.min() * 1e6:.1f} uA to {current.max() * 1e3:.2f} mA, gds {math.exp(level) * 1e3:.3f} mS "
        f"at {i_pass_reference * 1e3:.2f} mA, rising as current to the {exponent:.3f}")

    # tail: a floor and a share of the pass current
    tail = numpy.array([points[load].device("tail", "id") for load in LOADS])
    tail_share, tail_floor = numpy.polyfit(current, tail, 1)
    log(f"tail: {tail.min() * 1e6:.2f} to {tail.max() * 1e6:.2f} uA over the loads, "
        f"floor {tail_floor * 1e6:.2f} uA and {tail_share * 1e3:.3f} uA per mA of pass current")

    # bleed: pass current less the load and the divider
    bleed = numpy.array([points[load].device("pass", "id") - points[load].values["i(vload_sense)"]
                         - points[load].node("vout") / divider["r_divider"] for load in LOADS])
    log(f"bleed: {bleed.min() * 1e6:.2f} to {bleed.max() * 1e6:.2f} uA over the loads")

    # input-referred noise, less the VREF resistor's thermal noise, which the model's deck keeps
    spectrum = raw.plot(folder / "amplifier_noise.raw", "Noise Spectral Density")
    freq = spectrum.vectors["frequency"].real
    resistor = 4 * BOLTZMANN * (temperature + CELSIUS) * R_REFERENCE
    density = numpy.sqrt(spectrum.vector("inoise_spectrum").real ** 2 - resistor)
    white, flicker, exponent_flicker = fit_noise(freq, density)
    corner = flicker_corner(white, flicker, exponent_flicker)
    log(f"input noise: white {math.sqrt(white) * 1e9:.2f} nV/rtHz, flicker {math.sqrt(flicker) * 1e9:.1f} nV/rtHz "
        f"at 1 Hz falling as f^-{exponent_flicker:.3f}, corner {corner / 1e3:.1f} kHz")

    card = {
        "beta": divider["beta"], "r_divider": divider["r_divider"], "r_feedback": divider["r_feedback"],
        "c_feedback": reference.device("input_out", "cgg"),
        "gm1": conductances[REFERENCE_LOAD]["gm1"], "i_tail": reference.device("tail", "id"),
        "i_tail_floor": tail_floor, "tail_share": tail_share,
        "v_offset": reference.node("vref") - reference.node("fb"),
        "x_reference": x_reference,
        "g_x_out": ac["g_x_out"], "g_x_floor": ac["g_x_floor"], "v_x_floor": ac["v_x_floor"],
        "x_low": reference.node("sm") + reference.device("mirror_out", "vdsat"),
        "x_high_drop": reference.node("vin") - reference.node("fo") + reference.device("cascode_out", "vdsat"),
        "gm_cascode": conductances[REFERENCE_LOAD]["gm_cascode"],
        "gmb_cascode": conductances[REFERENCE_LOAD]["gmb_cascode"],
        "i_cascode": reference.device("cascode", "id"),
        "gm_mirror": conductances[REFERENCE_LOAD]["gm_mirror"], "mirror_gain": ac["mirror_gain"],
        "k_stage2": k_stage2, "vt_stage2": vt_stage2, "slope_stage2": slope_stage2,
        "theta_stage2": theta_stage2, "r_stage2": r_stage2,
        "lambda_stage2": lambda_stage2, "vds_stage2": vds_stage2,
        "i_standing": reference.device("standing", "id"), "g_standing": reference.device("standing", "gds"),
        "vsd_standing": vsg[REFERENCE_LOAD],
        "k_diode": k_diode, "vt_diode": vt_diode, "slope_diode": slope_diode,
        "theta_diode": theta_diode,
        "k_pass": k_pass, "vt_pass": vt_pass, "slope_pass": slope_pass, "theta_pass": theta_pass,
        "gds_pass_reference": math.exp(level), "i_pass_reference": i_pass_reference,
        "gds_pass_exponent": exponent, "vsd_pass": vsd_pass,
        "vin_reference": reference.node("vin"), "g_supply": ac["g_supply"], "g_supply_slope": ac["g_supply_slope"],
        "g_supply_curvature": ac["g_supply_curvature"], "g_common": ac["g_common"], "i_bleed": float(bleed.mean()),
        "noise_white": white, "noise_flicker": flicker, "flicker_exponent": exponent_flicker,
        "noise_divider": divider["noise_divider"],
    }

    # drop capacitances that the fit drove to nothing, but keep the output capacitor
    card.update({name: ac[name] if ac[name] > 1e-18 or name == "c_out" else 0.0
                 for name in list(CAPACITORS) + ["c_gate_drain", "c_drain_body"]})
    return card, ac["rms_error"]
