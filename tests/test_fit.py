"""Model fit tests."""

import math

import numpy
import pytest

from mahlo import fit, measure

BAND = (10.0, 100e3)


def grid(points_per_decade=20):
    return numpy.logspace(0, 6, 6 * points_per_decade + 1)


def closed_form_rms(white, flicker, exponent, low, high):
    """rms of white + flicker / f^exponent from low to high, exponent not 1."""
    power = white * (high - low) + flicker * (high ** (1 - exponent) - low ** (1 - exponent)) / (1 - exponent)
    return math.sqrt(power)


# Fit a white floor and a flicker term with its exponent

@pytest.mark.parametrize("exponent, corner", [(0.84, 3e3), (0.84, 130e3), (0.89, 20e3), (1.15, 1e3)])
def test_noise_fit_recovers_exponent_corner_and_rms(exponent, corner):
    freq = grid()
    white = (50e-9) ** 2
    flicker = white * corner ** exponent
    density = fit.noise_density(freq, white, flicker, exponent)
    got_white, got_flicker, got_exponent = fit.fit_noise(freq, density, BAND)
    assert got_exponent == pytest.approx(exponent, abs=1e-3)
    assert fit.flicker_corner(got_white, got_flicker, got_exponent) == pytest.approx(corner, rel=0.01)
    expected = closed_form_rms(white, flicker, exponent, *BAND)
    fitted = measure.integrate_noise(freq, fit.noise_density(freq, got_white, got_flicker, got_exponent), *BAND)
    assert fitted == pytest.approx(expected, rel=2e-3)


def test_one_over_f_in_place_of_the_fitted_exponent_misses_the_rms():
    freq = grid()
    white = (50e-9) ** 2
    flicker = white * 30e3 ** 0.84
    density = fit.noise_density(freq, white, flicker, 0.84)
    expected = measure.integrate_noise(freq, density, *BAND)

    # pin a 1/f term at the same corner, as a model without the exponent would
    pinned = fit.noise_density(freq, white, white * 30e3, 1.0)
    assert abs(measure.integrate_noise(freq, pinned, *BAND) / expected - 1) > 0.1


def test_noise_fit_tells_flicker_from_white():
    freq = grid()
    white_only = fit.fit_noise(freq, numpy.full_like(freq, 30e-9), BAND)
    assert math.sqrt(white_only[0]) == pytest.approx(30e-9, rel=1e-3)
    assert white_only[1] < 1e-6 * white_only[0]

    flicker_only = fit.fit_noise(freq, 1e-6 * freq ** -0.42, BAND)
    assert flicker_only[2] == pytest.approx(0.84, abs=1e-3)
    assert flicker_only[1] == pytest.approx(1e-12, rel=1e-2)


@pytest.mark.parametrize("density", [
    lambda f: numpy.where(f > 1e3, -1e-9, 1e-9),
    lambda f: numpy.where(f > 1e3, numpy.nan, 1e-9),
    lambda f: numpy.zeros_like(f),
])
def test_noise_fit_rejects_garbled_density(density):
    freq = grid()
    with pytest.raises(ValueError):
        fit.fit_noise(freq, density(freq), BAND)


def test_noise_fit_needs_three_points_in_band():
    freq = numpy.array([1.0, 5.0, 20e3, 1e6])
    with pytest.raises(ValueError):
        fit.fit_noise(freq, numpy.full(4, 1e-8), BAND)


def test_flicker_corner_needs_both_terms():
    assert fit.flicker_corner(1e-16, 1e-16 * 1e4 ** 0.85, 0.85) == pytest.approx(1e4)
    with pytest.raises(ValueError):
        fit.flicker_corner(0.0, 1e-12, 0.85)


# Fit the device law

def test_device_law_fit_recovers_a_known_device():
    k, vt, slope, theta = 2e-3, 0.55, 0.09, 1.5
    v = numpy.array([0.45, 0.5, 0.55, 0.62, 0.7, 0.8])
    current, conductance = fit.ekv(v, k, vt, slope, theta)
    got = fit.fit_ekv(v, current, conductance, "test device")
    assert got == pytest.approx((k, vt, slope, theta), rel=1e-3)


def test_device_law_slope_is_the_derivative():
    v = numpy.linspace(0.3, 1.2, 50)
    current, conductance = fit.ekv(v, 1e-3, 0.6, 0.08, 2.0)
    step = 1e-6
    numeric = (fit.ekv(v + step, 1e-3, 0.6, 0.08, 2.0)[0] - fit.ekv(v - step, 1e-3, 0.6, 0.08, 2.0)[0]) / (2 * step)
    assert conductance == pytest.approx(numeric, rel=1e-5)


# Linear equations of the model

CONDUCTANCES = {
    "gm1": 60e-6, "gm_cascode": 0.4e-3, "gm_mirror": 80e-6, "gm_stage2": 5e-3, "r_stage2": 200.0,
    "gds_stage2": 0.0, "g_diode": 2e-3, "g_standing": 1e-6, "gm_pass": 30e-3, "gds_pass": 2e-3,
    "g_divider": 1 / 60e3, "g_x": 0.5e-6, "gmb_cascode": 80e-6, "g_supply": 0.0,
}
CARD = dict({name: 0.0 for name in fit.CAPACITORS}, mirror_gain=0.9, g_common=0.0, c_gate_drain=0.0,
            c_drain_body=0.0, c_out=100e-12)


def test_model_gain_at_dc_follows_its_stages():
    g = CONDUCTANCES
    freq = numpy.array([1e-3])
    excitation = {"vd": numpy.ones(1), "vin": numpy.zeros(1), "load": numpy.full(1, 1e-3)}
    nodes = fit.response(freq, g, CARD, excitation)
    first = (1 + CARD["mirror_gain"]) * g["gm1"] / 2 / g["g_x"]
    second = g["gm_stage2"] / (1 + g["gm_stage2"] * g["r_stage2"]) / (g["g_diode"] + g["g_standing"])
    output = g["gm_pass"] / (g["gds_pass"] + g["g_divider"] + 1e-3)
    assert nodes["x"][0].real == pytest.approx(first, rel=1e-6)
    assert nodes["gate"][0].real == pytest.approx(-first * second, rel=1e-6)
    assert nodes["vout"][0].real == pytest.approx(first * second * output, rel=1e-6)


def test_model_supply_reaches_vout_through_the_pass_device_at_dc():
    g = CONDUCTANCES
    freq = numpy.array([1e-3])
    excitation = {"vd": numpy.zeros(1), "vin": numpy.ones(1), "load": numpy.zeros(1)}
    nodes = fit.response(freq, g, CARD, excitation)

    # GATE follows VIN, so only the drain conductance carries VIN to VOUT
    assert nodes["gate"][0].real == pytest.approx(1.0, rel=1e-9)
    assert nodes["vout"][0].real == pytest.approx(g["gds_pass"] / (g["gds_pass"] + g["g_divider"]), rel=1e-6)

    # the cascode's source follows its body at VIN and passes no current on
    assert nodes["fm"][0].real == pytest.approx(g["gmb_cascode"] / g["gm_cascode"], rel=1e-6)
    assert abs(nodes["dm"][0]) < 1e-9


def test_supply_current_common_to_both_sides_cancels_at_x():
    freq = numpy.array([1e-3])
    excitation = {"vd": numpy.zeros(1), "vin": numpy.ones(1), "load": numpy.zeros(1)}
    common = fit.response(freq, CONDUCTANCES, dict(CARD, mirror_gain=1.0, g_common=1e-6), excitation)
    alone = fit.response(freq, CONDUCTANCES, dict(CARD, mirror_gain=1.0), excitation)
    assert common["x"][0] == pytest.approx(alone["x"][0], rel=1e-6)
    assert common["dm"][0].real == pytest.approx(1e-6 / CONDUCTANCES["gm_mirror"], rel=1e-6)


def test_miller_capacitor_sets_the_unity_gain_frequency():
    g = CONDUCTANCES
    card = dict(CARD, cc=2e-12, c_x=1e-12, mirror_gain=1.0)
    freq = numpy.logspace(3, 7, 200)
    excitation = {"vd": numpy.ones(freq.size), "vin": numpy.zeros(freq.size), "load": numpy.zeros(freq.size)}
    gain = numpy.abs(fit.response(freq, g, card, excitation)["vout"])

    # between the poles the Miller integrator gives gm1 / (2 pi f Cc)
    middle = numpy.argmin(numpy.abs(freq - 1e5))
    assert gain[middle] == pytest.approx(g["gm1"] / (2 * math.pi * freq[middle] * card["cc"]), rel=0.05)


# Netlist and card

NETLIST = """* test cells
.subckt mahlo_ea VIN VSS INP INN CC GATE NB PB NC PC RDY EN ENB NBL
X1 tail INP fm VSS sky130_fd_pr__nfet_01v8 w=10 l=1
X2 fo INN tail VSS sky130_fd_pr__nfet_01v8 w=10 l=1
xmtb tail NB tw VSS sky130_fd_pr__nfet_01v8 W=8 L=2 $ tail floor, a Widlar source on NB
xrtw tw VSS VSS sky130_fd_pr__res_high_po w=0.69 l=199
xmtf tail NBL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 $ tail floor from NBL
xmtt VSS sense tail VSS sky130_fd_pr__nfet_01v8 W=1.4 L=1 $ tail share
xmsn sense sense VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1
X3 dm PC fm VIN sky130_fd_pr__pfet_01v8 w=10 l=0.5
X4 fo PC x VIN sky130_fd_pr__pfet_01v8 w=10 l=0.5
X5 sm dm dmd VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.88
X6 x dm so VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.88
X7 s2 x GATE VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
X8 GATE x s2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
X9 GATE GATE VIN VIN sky130_fd_pr__pfet_01v8 w=5 l=0.2
X10 VIN PB GATE VIN
+ sky130_fd_pr__pfet_01v8 w=20 l=2
X11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.88
C1 x VSS 1f
.ends mahlo_ea
.subckt mahlo_pass VIN GATE VOUT
xmp VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 W=1200 L=0.2 nf=240
.ends mahlo_pass
"""


def test_transistors_are_found_by_their_nets(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    found = fit.transistors(netlist)
    assert found["stage2"] == [("xdut.xcore.xea.x7", "sky130_fd_pr__nfet_01v8"), ("xdut.xcore.xea.x8", "sky130_fd_pr__nfet_01v8")]
    assert found["input"] == [("xdut.xcore.xea.x1", "sky130_fd_pr__nfet_01v8")]
    assert found["tail"] == [("xdut.xcore.xea.xmtb", "sky130_fd_pr__nfet_01v8"), ("xdut.xcore.xea.xmtf", "sky130_fd_pr__nfet_01v8"),
                             ("xdut.xcore.xea.xmtt", "sky130_fd_pr__nfet_01v8")]
    assert found["standing"] == [("xdut.xcore.xea.x10", "sky130_fd_pr__pfet_01v8")]
    assert found["pass"] == [("xdut.xcore.xpass.xmp", "sky130_fd_pr__pfet_01v8")]
    assert fit.vector(*found["pass"][0], "gm") == "@m.xdut.xcore.xpass.xmp.msky130_fd_pr__pfet_01v8[gm]"


def test_channel_wildcard_takes_any_second_net():
    assert fit.channel_matches("tail", "tw", {"tail", "*"})
    assert fit.channel_matches("vss", "tail", {"tail", "*"})
    assert not fit.channel_matches("fm", "tw", {"tail", "*"})
    assert not fit.channel_matches("tail", "tail", {"tail", "*"})
    assert fit.channel_matches("fm", "tail", {"tail", "fm"})
    assert not fit.channel_matches("fm", "vss", {"tail", "fm"})


def test_a_missing_role_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.replace("X9 GATE GATE VIN", "X9 GATE GATE VSS"))
    with pytest.raises(SystemExit):
        fit.transistors(netlist)


def test_a_missing_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.split(".subckt mahlo_pass")[0])
    with pytest.raises(SystemExit):
        fit.transistors(netlist)


def test_card_is_written_and_refuses_a_non_finite_value(tmp_path):
    path = tmp_path / "card.lib"
    fit.write_card(path, {"beta": 0.75, "gm1": 5.6e-5}, ["test card"])
    assert path.read_text() == "* test card\n.model mahlo_fit mahlo_ldo (\n+ beta=7.500000e-01\n+ gm1=5.600000e-05\n+ )\n"
    with pytest.raises(SystemExit):
        fit.write_card(path, {"beta": float("nan")}, [])


def test_printed_value_must_be_there():
    assert fit.printed("tap_noise = 1.98e-16\n", "tap_noise") == pytest.approx(1.98e-16)
    with pytest.raises(SystemExit):
        fit.printed("tap_resistance = 1.2e4\n", "tap_noise")
    with pytest.raises(SystemExit):
        fit.printed("tap_noise = nan\n", "tap_noise")


def test_flicker_corner_limit_takes_the_noise_to_the_limit():
    white, exponent, other, beta, limit = (55e-9) ** 2, 0.86, (15e-9) ** 2, 0.75, 80e-6
    corner = fit.flicker_corner_limit(white, exponent, other, beta, limit, BAND)
    freq = grid()
    density = numpy.sqrt(fit.noise_density(freq, white, white * corner ** exponent, exponent) ** 2 + other) / beta
    assert measure.integrate_noise(freq, density, *BAND) == pytest.approx(limit, rel=2e-3)


def test_flicker_corner_limit_fails_when_white_noise_alone_is_over():
    with pytest.raises(ValueError):
        fit.flicker_corner_limit((300e-9) ** 2, 0.86, 0.0, 0.75, 80e-6, BAND)


# Operating points of the amplifier bench

def test_closed_loop_passes_and_open_loop_fails():
    closed = {"v(vref)": 0.9, "v(fba)": 0.9012, "v(vout)": 1.2}
    fit.check_loop_closed({"0": fit.Point(closed, {}), "10m": fit.Point(closed, {})})
    stuck = {"v(vref)": 0.9, "v(fba)": 0.0, "v(vout)": 1.618}
    with pytest.raises(SystemExit):
        fit.check_loop_closed({"0": fit.Point(closed, {}), "100u": fit.Point(stuck, {})})
    unread = {"v(vref)": 0.9, "v(fba)": float("nan"), "v(vout)": 1.2}
    with pytest.raises(SystemExit):
        fit.check_loop_closed({"0": fit.Point(unread, {})})
