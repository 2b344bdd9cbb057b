# ----------------------------------------------------------------------
# test_network.py: AC model of the network, R_U over temperature
# ----------------------------------------------------------------------
import dataclasses
import math

import numpy as np
import pytest

from hoytrim import ladder, netlist, network, spice
from hoytrim.kit import Kit, KitError, corners
from hoytrim.ladder import RecordError, Terms
from hoytrim.network import Network, NetworkError

CORNERS = {c.name: c for c in corners()}
CODES   = ((63, 1), (63, -1), (0, 1))

# beta against ngspice: 2 % and 2 deg at these frequencies
BETA_FREQS = (1e4, 1e5, 1e6)
BETA_MAG   = 0.02
BETA_DEG   = 2.0


# ======================================================================
# Fixtures
# ======================================================================
@pytest.fixture(scope="module")
def rec():
    return ladder.load()


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def card(kit):
    return kit.xhigh_po_card()


@pytest.fixture(scope="module")
def r_u(rec, card):
    """R_U as ngspice runs the kit at tt."""
    return network.ngspice_resistance(card, rec.w, rec.l, "typical", 27.0)


@pytest.fixture(scope="module")
def c_unit(rec):
    return network.unit_capacitance(rec.w, rec.l)


@pytest.fixture(scope="module")
def array(rec, runs):
    """The schematic array rendered from the design record."""
    path = runs / "rarray.spice"
    path.write_text(netlist.render_rarray(rec))
    return path


def _unit_deck(kit, lines, control):
    return "\n".join(["* units of res_xhigh_po", *kit.process_lines("tt"), *lines,
                      ".control", *control, "quit", ".endc", ".end", ""])


# ======================================================================
# DC: the nodal solution of hoytrim.ladder
# ======================================================================
@pytest.mark.parametrize("code", CODES)
@pytest.mark.parametrize("switches", [(0.0, 0.0), (2000.0, 1 / 3)])
def test_dc_beta_and_gain_equal_the_ladder_solution(rec, r_u, code, switches):
    r_mux, r_on = switches
    terms = Terms(r_u=r_u, r_mux=r_mux, r_on_b0=r_on * r_u)
    net = Network(rec, r_u, r_on_b0=r_on * r_u, r_mux=r_mux, c_unit=0.0)
    assert net.beta([0.0], *code)[0] == pytest.approx(ladder.feedback_factor(rec, *code, terms), abs=1e-9)
    assert net.gain([0.0], *code)[0] == pytest.approx(ladder.nodal_gain(rec, *code, terms), abs=1e-9)
    # and the amplifier of finite gain
    finite = dataclasses.replace(terms, aol=3e4)
    assert net.gain([0.0], *code, aol=3e4)[0] == pytest.approx(ladder.nodal_gain(rec, *code, finite), abs=1e-9)


def test_without_capacitance_nothing_moves_with_frequency(rec, r_u):
    net = Network(rec, r_u, c_unit=0.0)
    beta = net.beta([0.0, 1e6, 1e8], 63, 1)
    assert np.allclose(beta, beta[0], atol=1e-12, rtol=0)
    # vg open, out sees the f chain in series with the n chain and the ladder path
    assert net.y_out([0.0], 63, 1)[0].imag == 0
    assert 1 / net.y_out([0.0], 63, 1)[0].real > rec.f * r_u


def test_ports_on_paper_with_an_ideal_amplifier(rec, r_u, c_unit):
    # At DC the ideal gain is equation (1); with body capacitance and C_FB
    # the loads grow with frequency and beta falls below its DC value.
    net = Network(rec, r_u, c_unit=c_unit)
    assert net.gain([0.0], 63, 1)[0].real == pytest.approx(ladder.gain(rec, 63, 1), abs=1e-9)
    y = net.y_vg([1e3, 1e6], 63, 1)
    assert y[1].imag > 100 * y[0].imag > 0
    assert abs(net.beta([1e6], 63, 1)[0]) < abs(net.beta([1e3], 63, 1)[0])
    c_fb = Network(rec, r_u, c_unit=0.0, c_fb=1e-12)
    # C_FB alone: a zero at 1 / (2 pi R_f C_FB) lifts beta towards 1
    assert abs(c_fb.beta([1e9], 63, 1)[0]) == pytest.approx(1.0, abs=1e-3)


# ======================================================================
# Distributed line
# ======================================================================
def _line(m, ohm, farad, far):
    """m sections of a line of ohm and farad in all; far end at ground or open."""
    end = "vcm" if far == "ground" else f"x{m}"
    nets = ["x0"] + [f"x{i}" for i in range(1, m)] + [end]
    resistors = [(nets[i], nets[i + 1], ohm / m) for i in range(m)]
    capacitors = [(x, "vcm", farad / m / 2) for i in range(m) for x in (nets[i], nets[i + 1])]
    return resistors, capacitors


@pytest.mark.parametrize("far", ["ground", "open"])
def test_chain_of_many_sections_is_the_distributed_line(far):
    # input admittance sqrt(j w C / R) x tanh (open end) or coth (grounded
    # end) of sqrt(j w R C), at w R C = 100: the line is ten lengths long
    ohm, farad, m = 135e3, 1e-12, 400
    freq = 100 / (2 * math.pi * ohm * farad)
    y = network.port_admittance(*_line(m, ohm, farad, far), ["x0"], [freq])[0, 0, 0]
    s = 2j * math.pi * freq
    gamma = np.sqrt(s * ohm * farad)
    exact = np.sqrt(s * farad / ohm) * (np.tanh(gamma) if far == "open" else 1 / np.tanh(gamma))
    assert abs(y / exact - 1) < 0.01
    # a single lumped section is far off there
    lumped = network.port_admittance(*_line(1, ohm, farad, far), ["x0"], [freq])[0, 0, 0]
    assert abs(lumped / exact - 1) > 0.5


def test_chain_at_low_frequency_is_the_lumped_value():
    ohm, farad, m = 135e3, 1e-12, 96
    freq = 1e-3 / (2 * math.pi * ohm * farad)
    omega = 2 * math.pi * freq
    y_open = network.port_admittance(*_line(m, ohm, farad, "open"), ["x0"], [freq])[0, 0, 0]
    y_short = network.port_admittance(*_line(m, ohm, farad, "ground"), ["x0"], [freq])[0, 0, 0]
    assert y_open.imag / omega == pytest.approx(farad, rel=1e-3)
    assert 1 / y_short.real == pytest.approx(ohm, rel=1e-3)
    # the grounded line shows a third of its capacitance; m sections, 1/3 - 1/(6 m^2)
    assert y_short.imag / omega == pytest.approx(farad / 3, rel=1e-3)


def test_chains_lumped_values(rec, r_u, c_unit):
    found = {c.group: c for c in network.chains(rec, r_u, c_unit)}
    for group, count in (("n", rec.n), ("f", rec.f)):
        c = found[group]
        assert c.units == count * rec.p ** 2
        assert c.ohm == pytest.approx(count * r_u, rel=1e-12)
        assert c.farad == pytest.approx(c.units * c_unit, rel=1e-12)
        assert c.c_start == pytest.approx(c.farad / 2, rel=1e-9)
        assert c.c_end == pytest.approx(c.farad / 2, rel=1e-9)

    # k chain on paper: the half unit (two units) at ka, k_series units on to
    # a_n5. Each net's capacitance goes to ka in the share of its DC
    # potential with ka at 1 V and a_n5 at 0 V.
    k = found["k"]
    total = rec.k
    shares = [(c_unit, 1.0), (1.5 * c_unit, 1 - 0.5 / total)]
    shares += [(c_unit, 1 - (0.5 + i) / total) for i in range(1, rec.k_series)]
    shares += [(c_unit / 2, 0.0)]
    assert k.units == rec.k_series + 2
    assert k.ohm == pytest.approx(rec.k * r_u, rel=1e-12)
    assert k.c_start == pytest.approx(sum(c * h for c, h in shares), rel=1e-6)
    assert k.c_start + k.c_end == pytest.approx(k.farad, rel=1e-6)
    assert k.c_start > k.c_end


# ======================================================================
# ngspice: unit, beta and port capacitance
# ======================================================================
def test_unit_capacitance_on_paper(kit):
    # 0.106 fF/um2 x (2.85 - 0.056) um x (31.48 + 2.08) um = 9.939 fF
    assert network.unit_capacitance(2.85, 31.48) == pytest.approx(9.939e-15, rel=1e-4)
    typical = network.unit_capacitance(2.85, 31.48)
    assert network.unit_capacitance(2.85, 31.48, "high") == pytest.approx(1.19 * typical, rel=1e-9)
    assert network.unit_capacitance(2.85, 31.48, "low") == pytest.approx(0.81 * typical, rel=1e-9)


def test_unit_in_ngspice(rec, kit, card, runs):
    # one unit driven at r0 against r1 and the substrate at ground: R_U and
    # half the capacitance at r0, none across to r1; a second unit with both
    # ends tied: the whole capacitance
    model = Kit.xhigh_po(rec.w)
    lines = [f"X1 a 0 0 {model} l={rec.l}", "Va a 0 dc 0 ac 1",
             f"X2 b b 0 {model} l={rec.l}", "Vb b 0 dc 0 ac 1"]
    control = ["ac lin 1 1e5 1e5", "write unit.raw i(va) i(vb)"]
    folder = spice.run(runs / "unit", _unit_deck(kit, lines, control))
    plot, = spice.read(folder / "unit.raw", ["i(va)", "i(vb)"])
    omega = 2 * math.pi * 1e5
    c = network.unit_capacitance(rec.w, rec.l)
    ya, yb = -plot["i(va)"][0], -plot["i(vb)"][0]
    assert 1 / ya.real == pytest.approx(network.ngspice_resistance(card, rec.w, rec.l, "typical", 27.0),
                                        rel=1e-6)
    assert ya.imag / omega == pytest.approx(c / 2, rel=0.02)
    assert yb.imag / omega == pytest.approx(c, rel=0.02)


@pytest.fixture(scope="module")
def spice_beta(kit, array, runs):
    return network.run_beta(runs / "beta", kit, CORNERS["tt"], array, 63, 1)


@pytest.mark.parametrize("c_fb", network.C_FB_SHOWN)
def test_beta_against_ngspice_at_the_1p1_code(rec, r_u, c_unit, spice_beta, c_fb):
    freqs, betas = spice_beta
    net = Network(rec, r_u, c_unit=c_unit, c_fb=c_fb)
    for f in BETA_FREQS:
        k = int(np.argmin(np.abs(freqs - f)))
        assert freqs[k] == pytest.approx(f, rel=1e-6)
        mag, phase = network.deviation(net.beta([freqs[k]], 63, 1)[0], betas[c_fb][k])
        assert abs(mag) < BETA_MAG and abs(phase) < BETA_DEG, f
    # the sweep does see the line: beta turns by more than 10 deg at 1 MHz
    k = int(np.argmin(np.abs(freqs - 1e6)))
    assert abs(np.angle(betas[c_fb][k], deg=True)) > 10


def test_lumped_model_misses_the_line_at_1_mhz(rec, r_u, c_unit, spice_beta):
    # the n and f chains as one unit each (their capacitance at their ends)
    # miss the bench by more than the 2 deg that the line holds
    freqs, betas = spice_beta
    k = int(np.argmin(np.abs(freqs - 1e6)))
    lumped = Network(rec, r_u, c_unit=0.0, c_vg=rec.n * rec.p ** 2 * c_unit).beta([freqs[k]], 63, 1)[0]
    assert abs(network.deviation(lumped, betas[0.0][k])[1]) > BETA_DEG


def test_port_capacitance_against_ngspice(rec, kit, r_u, c_unit, array, runs):
    got = network.run_cap(runs / "cap", kit, CORNERS["tt"], array)
    model = network.array_port_capacitance(rec, r_u, c_unit)
    assert set(got) == set(model)
    for port in model:
        assert got[port] == pytest.approx(model[port], rel=0.01), port
    chains = {c.group: c for c in network.chains(rec, r_u, c_unit)}
    assert model["fbp"] == pytest.approx(chains["f"].c_end, rel=1e-6)
    assert model["inp"] == pytest.approx(chains["n"].c_start, rel=1e-6)


# ======================================================================
# Comparison
# ======================================================================
def test_deviation_in_both_orders():
    mag, phase = network.deviation(1.1 * np.exp(0.1j), 1.0)
    assert mag == pytest.approx(0.1) and phase == pytest.approx(math.degrees(0.1))
    mag, phase = network.deviation(1.0, 1.1 * np.exp(0.1j))
    assert mag == pytest.approx(1 / 1.1 - 1) and phase == pytest.approx(-math.degrees(0.1))


# ======================================================================
# R_U over temperature
# ======================================================================
def _snap(card, rec, res):
    """Largest change of the body by the 5 nm snap of its length, in ohm."""
    return card.sheet[res] * network.GRID / 2 / (rec.w - card.w_cut)


@pytest.mark.parametrize("res", ["typical", "high", "low"])
@pytest.mark.parametrize("temp", [-40.0, 27.0, 125.0])
def test_tc_length_matches_the_card(rec, card, res, temp):
    # ngspice at L' and temp gives the card's resistance at L and temp
    length = network.tc_length(card, rec.w, rec.l, res, temp)
    assert round(length / network.GRID, 6) % 1 == 0
    want = card.resistance(rec.w, rec.l, res, temp)
    got = network.ngspice_resistance(card, rec.w, length, res, temp)
    assert abs(got - want) <= _snap(card, rec, res) + 1e-9


@pytest.mark.parametrize("res", ["typical", "high", "low"])
@pytest.mark.parametrize("temp", [
    pytest.param(-40.0, marks=pytest.mark.xfail(strict=False, reason=(
        "the card's flat value at L' leaves out the heads' change by their own tc1 and tc2, "
        "which ngspice applies: 2.1 to 2.7 ohm at -40 C against a snap of 1.5 to 2.1 ohm, "
        "so that the snap alone can bring one corner inside"))),
    27.0,
    pytest.param(125.0, marks=pytest.mark.xfail(strict=False, reason=(
        "the card's flat value at L' leaves out the heads' change by their own tc1 and tc2, "
        "which ngspice applies: 13.6 to 17.4 ohm at 125 C against a snap of 1.5 to 2.1 ohm"))),
])
def test_tc_length_card_flat_at_l_prime(rec, card, res, temp):
    # the card's resistance at (w, L', res, None) against (w, L, res, temp)
    length = network.tc_length(card, rec.w, rec.l, res, temp)
    want = card.resistance(rec.w, rec.l, res, temp)
    assert abs(card.resistance(rec.w, length, res, None) - want) <= _snap(card, rec, res) + 1e-9


def test_tc_length_on_paper(rec, card):
    # R_U about 17 % above its 27 C value at -40 C and about 22 % below at 125 C
    at_27 = card.resistance(rec.w, rec.l, "typical", 27.0)
    for temp, ratio in ((-40.0, 1.177), (125.0, 0.784)):
        length = network.tc_length(card, rec.w, rec.l, "typical", temp)
        assert network.ngspice_resistance(card, rec.w, length, "typical", temp) / at_27 == \
            pytest.approx(ratio, abs=0.005)
    # 31.28 um at 125 C: tc1 = -1.47e-3 - 5e-7 x 2000 = -2.47e-3, dt = 100 K,
    # factor 1 - 0.247 + 0.027 = 0.780, L' = 0.0592 + 31.2208 x 0.780 = 24.411
    assert network.tc_length(card, rec.w, rec.l, "typical", 125.0) == pytest.approx(24.41, abs=1e-9)
    # the heads: 2 x 188.2 / (2.794 + 1.41) = 89.53 ohm, x (1 - 0.043 - 0.13) at 125 C
    flat = card.resistance(rec.w, rec.l, "typical", None)
    assert flat - network.ngspice_resistance(card, rec.w, rec.l, "typical", 125.0) == \
        pytest.approx(89.53 * 0.173, abs=0.05)


def test_tc_length_in_ngspice_at_125_c(rec, kit, card, runs):
    # the unit at L' reads the card's R_U at 125 C; at L the body stays flat
    # and the heads follow their own tc1 and tc2
    length = network.tc_length(card, rec.w, rec.l, "typical", 125.0)
    model = Kit.xhigh_po(rec.w)
    lines = [".temp 125", f"X1 a 0 0 {model} l={length}", "Va a 0 0.1",
             f"X2 b 0 0 {model} l={rec.l}", "Vb b 0 0.1"]
    control = ["op", "write tc.raw i(va) i(vb)"]
    folder = spice.run(runs / "tc", _unit_deck(kit, lines, control))
    plot, = spice.read(folder / "tc.raw", ["i(va)", "i(vb)"])
    hot = 0.1 / -plot["i(va)"][0]
    flat = 0.1 / -plot["i(vb)"][0]
    assert hot == pytest.approx(card.resistance(rec.w, rec.l, "typical", 125.0), rel=0.005)
    assert flat == pytest.approx(network.ngspice_resistance(card, rec.w, rec.l, "typical", 125.0), rel=1e-5)


def test_record_at_temperature_renders_the_array(rec, card):
    hot = network.record_at(rec, card, "typical", 125.0)
    assert (hot.n, hot.f, hot.k, hot.p, hot.w) == (rec.n, rec.f, rec.k, rec.p, rec.w)
    assert hot.l == network.tc_length(card, rec.w, rec.l, "typical", 125.0)
    text = netlist.render_rarray(hot)
    units = [line for line in text.splitlines() if line.startswith("X")]
    assert units and all(line.endswith(f" l={hot.l}") for line in units)


def test_corner_network(rec, kit, card):
    corner = CORNERS["ss_hot_lv"]
    net = Network.at_corner(rec, corner, kit=kit, c_fb=1e-12)
    assert net.r_u == pytest.approx(card.resistance(rec.w, rec.l, "low", 125.0), rel=1e-12)
    assert net.c_unit == pytest.approx(network.unit_capacitance(rec.w, rec.l, "high"), rel=1e-12)
    assert net.c_fb == 1e-12
    flat = Network.at_corner(rec, corner, tc=False, kit=kit)
    assert flat.r_u == pytest.approx(network.ngspice_resistance(card, rec.w, rec.l, "low", 125.0), rel=1e-12)


# ======================================================================
# Missing and garbled inputs
# ======================================================================
def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="not found"):
        ladder.load(tmp_path / "ladder.json")
    with pytest.raises(NetworkError, match="design record"):
        Network({"n": 6}, 22e3)


@pytest.mark.parametrize("bad, match", [
    (dict(r_u=0.0), "r_u = 0.0 must be above 0"),
    (dict(r_u=float("nan")), "r_u must be a finite number"),
    (dict(r_u="22k"), "r_u must be a finite number"),
    (dict(r_on_b0=-1.0), "r_on_b0 = -1.0 must be at least 0"),
    (dict(c_fb=-1e-12), "c_fb = -1e-12 must be at least 0"),
    (dict(c_vg=True), "c_vg must be a finite number"),
])
def test_garbled_terms_fail(rec, bad, match):
    terms = dict(r_u=22e3, c_unit=0.0)
    terms.update(bad)
    with pytest.raises(NetworkError, match=match):
        Network(rec, **terms)


@pytest.mark.parametrize("code, match", [
    ((64, 1), "magnitude 64 is outside 0..63"),
    ((-1, 1), "magnitude -1 is outside 0..63"),
    ((62.5, 1), "magnitude must be a whole number"),
    ((True, 1), "magnitude must be a whole number"),
    ((63, 0), "sign must be \\+1 or -1"),
    ((63, 2), "sign must be \\+1 or -1"),
])
def test_code_out_of_range_fails(rec, code, match):
    with pytest.raises(NetworkError, match=match):
        Network(rec, 22e3, c_unit=0.0).beta([1e3], *code)


@pytest.mark.parametrize("freqs", [[], [-1.0], [float("nan")], "abc", [[1e3, 1e4]]])
def test_garbled_frequencies_fail(rec, freqs):
    with pytest.raises(NetworkError, match="frequenc"):
        Network(rec, 22e3, c_unit=0.0).beta(freqs, 63, 1)


def test_port_admittance_refuses_shorts_and_floating_nets():
    with pytest.raises(NetworkError, match="joins"):
        network.port_admittance([("a", "b", 0.0)], [], ["a", "b"], [1e3])
    with pytest.raises(NetworkError, match="joins"):
        network.port_admittance([("a", "vcm", 0.0)], [], ["a"], [1e3])
    with pytest.raises(NetworkError, match="floats"):
        network.port_admittance([("a", "vcm", 1e3)], [("x", "vcm", 1e-12)], ["a"], [0.0])
    with pytest.raises(NetworkError, match="at least 0"):
        network.port_admittance([("a", "vcm", -1e3)], [], ["a"], [1e3])


def test_garbled_temperature_and_corners_fail(rec, card):
    with pytest.raises(NetworkError, match="temperature"):
        network.tc_length(card, rec.w, rec.l, "typical", None)
    with pytest.raises(NetworkError, match="temperature"):
        network.tc_length(card, rec.w, rec.l, "typical", "hot")
    with pytest.raises(NetworkError, match="temperature"):
        network.ngspice_resistance(card, rec.w, rec.l, "typical", float("nan"))
    with pytest.raises(KitError, match="res corner 'hot'"):
        network.tc_length(card, rec.w, rec.l, "hot", 27.0)
    with pytest.raises(KitError, match="cap corner 'hot'"):
        network.unit_capacitance(rec.w, rec.l, "hot")
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        network.unit_capacitance(rec.w, rec.l, kit=Kit("nokit"))


def test_garbled_kit_files_fail(tmp_path):
    with pytest.raises(KitError, match="kit file not found"):
        network._cap_terms(str(tmp_path))
    (tmp_path / "models_resistors.spice").write_text(
        ".subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub\nrbody r0 r1 1k\n.ends sky130_fd_pr__res_xhigh_po\n")
    with pytest.raises(KitError, match="body capacitor at r0"):
        network._cap_terms(str(tmp_path))


def test_array_netlist_missing_or_garbled_fails(tmp_path, array):
    with pytest.raises(NetworkError, match="array netlist not found"):
        network.array_ports(tmp_path / "rarray.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("* no subcircuit\nR1 a b 1k\n")
    with pytest.raises(NetworkError, match="no subcircuit rarray"):
        network.array_ports(garbled)
    short = tmp_path / "short.spice"
    short.write_text(array.read_text().replace(" lat ", " ", 1))
    with pytest.raises(NetworkError, match="lacks the ports lat"):
        network.array_ports(short)
    # continuation lines are joined
    wrapped = tmp_path / "wrapped.spice"
    wrapped.write_text(array.read_text().replace(" ka kb ", "\n+ ka kb ", 1))
    assert network.array_ports(wrapped) == ladder.ports()


# ======================================================================
# Command
# ======================================================================
def test_command_fails_on_missing_inputs(tmp_path, capsys):
    assert network.main(["--extracted", str(tmp_path / "none.spice"), "--out", str(tmp_path)]) == 1
    assert "extracted array not found" in capsys.readouterr().err
    assert network.main(["--record", str(tmp_path / "none.json"), "--out", str(tmp_path)]) == 1
    assert "design record not found" in capsys.readouterr().err
    assert network.main(["--corner", "hot", "--out", str(tmp_path)]) == 1
    assert "unknown corner 'hot'" in capsys.readouterr().err
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("* no subcircuit\n")
    assert network.main(["--extracted", str(garbled), "--out", str(tmp_path)]) == 1
    assert "no subcircuit rarray" in capsys.readouterr().err


def test_command_on_the_schematic_as_extracted(array, runs, capsys):
    # the schematic in the place of the extracted array: every deviation 0,
    # and the capacitance scale 1
    assert network.main(["--extracted", str(array), "--out", str(runs / "command")]) == 0
    text = capsys.readouterr().out
    assert "with C_unit x 1.000" in text
    rows = [line.split() for line in text.splitlines() if line.strip().startswith(("0.00 ", "1.00 "))]
    assert len(rows) == 2 * len(network.SHOWN) * len(network.C_FB_SHOWN)
    for row in rows:
        for value in row[6:8] + row[10:12]:
            assert abs(float(value)) < 0.01, row
