# ==============================================================================
# test_model.py
# Tests of the MIRGA model and its fit inputs
# ==============================================================================

import math
import shutil
import subprocess

import numpy as np
import pytest

from mirga import blocks, model

BOLTZMANN = 1.380649e-23


# ------------------------------------------------------------------------------
# Shunt-feedback stage with ideal parts
# ------------------------------------------------------------------------------
# Everything but gm, RL and Rf is either a short (1 uF in series, a 1e-18 H
# coil) or absent (1e-30 in parallel), so the model reduces to the textbook
# stage: Av = RL (1 - gm Rf) / (RL + Rf) and Rin = Rf / (1 - Av).

def ideal_stage(gm, load_ohms, feedback_ohms):
    tiny, short = 1e-30, 1e-6
    p = {name: tiny for name in list(model.SHARED) + list(model.PER_RANGE["high"])}
    p.update(c_in=short, c_feedback_drain=short, c_couple=short, c_out=short,
             gm=gm, g_load=1 / load_ohms, g_base=1 / feedback_ohms, gm_cascode=1e6, gm_follower=1e6,
             r_gate=1.0, r_source=1.0, r_cascode=1.0, r_drain=1.0, r_follower_source=1.0)
    return p


IDEAL_COILS = model.Coils(1e-18, 1e-18)


def test_matched_stage_by_hand():
    # gm 50 mS, RL 200 ohm, Rf 350 ohm: Av = 200 (1 - 17.5) / 550 = -6.0, Rin = 350 / 7 = 50 ohm
    p = ideal_stage(50e-3, 200.0, 350.0)
    gain = model.gain(p, 0, 1e9, IDEAL_COILS)[0]
    assert gain.real == pytest.approx(-6.0, rel=1e-4) and abs(gain.imag) < 1e-3
    assert abs(model.s11(p, 0, 1e9, IDEAL_COILS)[0]) < 1e-4


def test_unmatched_stage_by_hand():
    # gm 40 mS, RL 250 ohm, Rf 500 ohm: Av = 250 (1 - 20) / 750 = -6.333, Rin = 500 / 7.333 = 68.18 ohm,
    # so S11 = (68.18 - 50) / (68.18 + 50) = +0.1538
    p = ideal_stage(40e-3, 250.0, 500.0)
    assert model.gain(p, 0, 1e9, IDEAL_COILS)[0].real == pytest.approx(-19 / 3, rel=1e-4)
    assert model.s11(p, 0, 1e9, IDEAL_COILS)[0].real == pytest.approx(0.15385, abs=1e-4)


def test_code_adds_unit_conductance():
    # Code 5 with 0.4 mS a unit on a 0.857 mS base gives the Rf of 350 ohm and so the match
    p = ideal_stage(50e-3, 200.0, 1 / (1 / 350 - 5 * 0.4e-3))
    p["g_unit"] = 0.4e-3
    assert model.gain(p, 5, 1e9, IDEAL_COILS)[0].real == pytest.approx(-6.0, rel=1e-3)
    assert model.gain(p, 0, 1e9, IDEAL_COILS)[0].real < -6.5


# ------------------------------------------------------------------------------
# Network against ngspice
# ------------------------------------------------------------------------------

def ideal_netlist(p, code):
    """The model's core as ideal parts, in the fit deck's three-port fixture."""
    lines = []

    def add(kind, a, b, value, extra=""):
        lines.append(f"{kind}{len(lines)} {a} {b} {extra}{value:.9g}")

    def lossy(a, b, capacitance, resistance):
        middle = f"m{len(lines)}"
        add("R", a, middle, resistance)
        add("C", middle, b, capacitance)

    def gm(out_of, into, plus, minus, value):
        lines.append(f"G{len(lines)} {out_of} {into} {plus} {minus} {value:.9g}")

    add("C", "in", "gate", p["c_in"])
    add("C", "in", 0, p["c_in_bottom"])
    add("R", "gate", 0, 1 / p["g_gate_bias"])
    lossy("gate", 0, p["c_gate"], p["r_gate"])
    add("C", "gate", "source", p["c_gs"])
    add("C", "gate", "cascode", p["c_gd"])
    lossy("source", 0, p["c_source"], p["r_source"])
    add("R", "cascode", "source", 1 / p["g_ds"])
    gm("cascode", "source", "gate", "source", p["gm"])
    # Transcapacitance: the current of a capacitor driven by a copy of vgs, mirrored into the channel
    lines += ["Etransfer copy 0 gate source 1", f"Ctransfer copy sense {p['c_transfer']:.9g}",
              "Vtransfer sense 0 0", "Ftransfer source cascode Vtransfer 1"]
    gm("source", "cascode", "source", 0, p["gmb"])
    lossy("cascode", 0, p["c_cascode"], p["r_cascode"])
    gm("drain", "cascode", 0, "cascode", p["gm_cascode"])
    add("R", "drain", 0, 1 / p["g_load"])
    lossy("drain", 0, p["c_drain"], p["r_drain"])
    add("C", "drain", "feedback_drain", p["c_feedback_drain"])
    add("R", "feedback_drain", 0, 1 / p["g_hold"])
    add("C", "feedback_drain", 0, p["c_fd_shunt"])
    for unit in range(15 - code):
        add("R", "feedback_drain", f"off{unit}", 1 / p["g_unit"])
        add("C", f"off{unit}", 0, p["c_off"])
    if code:
        add("R", "feedback_drain", 0, 1 / (code * p["g_shunt_unit"]))
    for unit in range(15 - code):
        add("R", "feedback_drain", f"shunt_off{unit}", 1 / p["g_shunt_unit"])
        add("C", f"shunt_off{unit}", 0, p["c_shunt_off"])
    add("R", "feedback_drain", 0, 1 / p["g_range"])
    add("R", "feedback_drain", "feedback_gate", 1 / (p["g_base"] + code * p["g_unit"]))
    add("C", "feedback_drain", "feedback_gate", p["c_base"] + code * p["c_unit"])
    add("R", "feedback_gate", 0, 1 / p["g_hold"])
    add("C", "feedback_gate", 0, p["c_fg_shunt"] + code * p["c_on"])
    add("C", "feedback_gate", "gate", p["c_feedback_drain"] * model.FEEDBACK_GATE_UNITS / model.FEEDBACK_DRAIN_UNITS)
    add("C", "drain", "follower_gate", p["c_couple"])
    add("R", "follower_gate", 0, 1 / p["g_follower_bias"])
    add("C", "follower_gate", 0, p["c_follower_gate"])
    add("C", "follower_gate", "follower_source", p["c_gs_follower"])
    gm(0, "follower_source", "follower_gate", "follower_source", p["gm_follower"])
    add("R", "follower_source", 0, 1 / p["g_sink"])
    lossy("follower_source", 0, p["c_follower_source"], p["r_follower_source"])
    add("C", "follower_source", "out", p["c_out"])
    return lines


@pytest.mark.ngspice
@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_network_against_ngspice(tmp_path):
    # Design values of the high range at code 5, simulated as ideal parts with the fit deck's tee and ports
    p = dict(model.SHARED, **model.PER_RANGE["high"])
    code = 5
    deck = ["MIRGA model network as ideal parts"] + ideal_netlist(p, code) + [
        f"Ltee source 0 {model.TEE_INDUCTANCE}",
        f"Ctee source tee {model.TEE_CAPACITANCE}",
        "V1 in 0 dc 0 ac 1 portnum 1 z0 50",
        "V2 tee 0 dc 0 portnum 2 z0 50",
        "V3 out 0 dc 0 portnum 3 z0 50",
        ".control", "set wr_singlescale", "set wr_vecnames", "sp dec 4 10meg 2.4g",
        f"wrdata ideal.txt {blocks.PORT_VECTORS}", ".endc", ".end"]
    (tmp_path / "ideal.sp").write_text("\n".join(deck) + "\n")
    subprocess.run(["ngspice", "-b", "ideal.sp"], cwd=tmp_path, capture_output=True, timeout=120, check=True)

    vectors = blocks.read_vectors(tmp_path / "ideal.txt")
    simulated = blocks.port_matrix(vectors, 3)
    modelled = model.fit_ports_s(p, code, 2 * math.pi * vectors["frequency"])
    assert np.max(np.abs(simulated - modelled)) < 1e-5


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_output_noise_of_a_divider():
    # A noisy 1 mS and a noiseless 3 mS on one node: v^2 = 4kT G1 / (G1 + G2)^2
    network = model.Network(("out",), 2 * math.pi * 1e9)
    network.branch("out", None, 4e-3)
    density = model.output_noise(network, [("out", None, 4 * BOLTZMANN * 300 * 1e-3)])
    assert density[0] == pytest.approx(4 * BOLTZMANN * 300 * 1e-3 / (4e-3) ** 2, rel=1e-9)


def test_noise_source_polarity_does_not_matter():
    network = model.Network(("a", "b"), 2 * math.pi * 1e9)
    network.branch("a", None, 1e-3)
    network.branch("b", None, 2e-3)
    network.branch("a", "b", 5e-3)
    forward = model.output_noise(network, [("a", "b", 1e-20)], output="b")
    backward = model.output_noise(network, [("b", "a", 1e-20)], output="b")
    assert forward[0] == pytest.approx(backward[0], rel=1e-12) and forward[0] > 0


# ------------------------------------------------------------------------------
# Intermodulation
# ------------------------------------------------------------------------------

SOURCE = 1 / 50


def transconductor(gm, load_ohms, degeneration_ohms=None):
    """Builder of a transconductor from pin to out, with an optional source resistor."""
    nodes = ("pin", "out") if degeneration_ohms is None else ("pin", "out", "source")
    source = None if degeneration_ohms is None else "source"

    def build(omega):
        network = model.Network(nodes, omega)
        network.branch("pin", None, SOURCE)
        network.branch("out", None, 1 / load_ohms)
        if source:
            network.branch(source, None, 1 / degeneration_ohms)
        network.transconductance(gm, ("pin", source), into=source, out_of="out")
        return network
    return build, source


def test_intercept_of_a_plain_transconductor():
    # No feedback, so K2 adds nothing: EMF^2 at IP3 = (4/3) gm / |K3| = 0.2222 V^2, which is 0.2222 / 400 W
    build, source = transconductor(0.05, 100.0)
    element = model.Nonlinearity(("pin", source), source, "out", k2=0.5, k3=-0.3)
    h1, h3 = model.intermodulation(build, [element], "pin", "out", 1e9, 1.01e9)
    assert h1.real == pytest.approx(-5.0, rel=1e-9)
    assert model.intercept_dbm(h1, h3) == pytest.approx(10 * math.log10(0.2222222 / 400 / 1e-3), abs=1e-4)


def test_intercept_of_a_degenerated_transconductor():
    # With Rs the output current is c1 v + c2 v^2 + c3 v^3, where c1 = g1 / (1 + g1 Rs) and
    # c3 = (g3 (1 + g1 Rs) - 2 g2^2 Rs) / (1 + g1 Rs)^5, so the second-order term fed back counts.
    g1, g2, g3, rs = 0.05, 0.4, -0.3, 20.0
    build, source = transconductor(g1, 100.0, rs)
    element = model.Nonlinearity(("pin", source), source, "out", k2=g2, k3=g3)
    h1, h3 = model.intermodulation(build, [element], "pin", "out", 1e9, 1.01e9)
    loop = 1 + g1 * rs
    c1, c3 = g1 / loop, (g3 * loop - 2 * g2 ** 2 * rs) / loop ** 5
    expected = 10 * math.log10((4 / 3) * abs(c1 / c3) / 400 / 1e-3)
    assert model.intercept_dbm(h1, h3) == pytest.approx(expected, abs=1e-4)

    # Leaving out the fed-back term moves the answer by more than 1 dB
    alone = 10 * math.log10((4 / 3) * abs(c1 / (g3 / loop ** 4)) / 400 / 1e-3)
    assert abs(alone - expected) > 1.0


def test_two_tone_slopes():
    build, source = transconductor(0.05, 100.0)
    element = model.Nonlinearity(("pin", source), source, "out", k2=0.0, k3=-0.3)
    h1, h3 = model.intermodulation(build, [element], "pin", "out", 1e9, 1.01e9)
    tone = np.array([-30.0, -20.0])
    emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (tone / 10))
    fundamental = 10 * np.log10((abs(h1) * emf) ** 2 / 200 / 1e-3)
    im3 = 10 * np.log10((0.75 * abs(h3) * emf ** 3) ** 2 / 200 / 1e-3)
    assert np.diff(fundamental)[0] == pytest.approx(10.0, abs=1e-9)
    assert np.diff(im3)[0] == pytest.approx(30.0, abs=1e-9)


# ------------------------------------------------------------------------------
# Terms from the block runs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_transfer_terms_of_a_known_polynomial(order):
    steps = np.arange(-0.06, 0.0601, 0.005)[::order]
    currents = 2.8e-3 + 0.03 * steps + 0.07 * steps ** 2 - 0.3 * steps ** 3 + 0.1 * steps ** 4
    k1, k2, k3 = model.transfer_terms(steps, currents)
    assert (k1, k2, k3) == (pytest.approx(0.03, rel=1e-6), pytest.approx(0.07, rel=1e-6), pytest.approx(-0.3, rel=1e-5))


def test_transfer_terms_need_points_on_both_sides():
    with pytest.raises(model.ModelError, match="at least"):
        model.transfer_terms([-0.01, 0.0, 0.01], [1.0, 2.0, 3.0])
    with pytest.raises(model.ModelError, match="straddle"):
        model.transfer_terms(np.linspace(0.01, 0.07, 9), np.linspace(1.0, 2.0, 9))


@pytest.mark.parametrize("order", [1, -1])
def test_follower_terms_of_a_square_law(order):
    # I = k V^2 gives gm = 2 sqrt(k I), so K2 = k and K3 = 0 exactly
    k = 0.5
    currents = np.linspace(5.4e-3, 6.6e-3, 5)[::order]
    transconductances = 2 * np.sqrt(k * currents)
    middle = 2 * math.sqrt(k * 6e-3)
    k2, k3 = model.follower_terms(currents, transconductances, middle)
    assert k2 == pytest.approx(k, rel=5e-3)
    assert abs(k3) < 0.05


def test_follower_terms_need_three_points():
    with pytest.raises(model.ModelError):
        model.follower_terms([1e-3, 2e-3], [0.05, 0.06], 0.05)


# ------------------------------------------------------------------------------
# Worst distance
# ------------------------------------------------------------------------------

def test_worst_distance_in_both_orders():
    model_db, transistor_db = [12.0, 11.5, 11.0], [12.1, 11.2, 11.05]
    assert model.worst_distance(model_db, transistor_db) == pytest.approx(0.3)
    assert model.worst_distance(model_db[::-1], transistor_db[::-1]) == pytest.approx(0.3)
    assert model.worst_distance(transistor_db, model_db) == pytest.approx(0.3)


def test_worst_distance_of_unequal_series_fails():
    with pytest.raises(model.ModelError):
        model.worst_distance([1.0, 2.0], [1.0])
    with pytest.raises(model.ModelError):
        model.worst_distance([], [])


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def test_missing_wrdata_file_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="no such file"):
        blocks.read_vectors(tmp_path / "core_high_code00.txt")


def test_garbled_wrdata_file_fails(tmp_path):
    path = tmp_path / "gate_steps.txt"
    path.write_text("v-sweep i(vsource_dc) i(vcore_supply)\n-0.06 2.1e-3 8.0e-3\n-0.055 2.2e-3 nonsense\n")
    with pytest.raises(blocks.BlockError, match="not a number"):
        blocks.read_vectors(path)
    path.write_text("v-sweep i(vsource_dc) i(vcore_supply)\n-0.06 2.1e-3\n")
    with pytest.raises(blocks.BlockError, match="columns"):
        blocks.read_vectors(path)


def test_missing_port_vector_fails():
    vectors = {f"s_{row}_{column}": np.zeros(2, complex) for row in (1, 2, 3) for column in (1, 2, 3)}
    del vectors["s_3_2"]
    with pytest.raises(blocks.BlockError, match="s_3_2"):
        blocks.port_matrix(vectors, 3)


def test_fit_without_or_with_bad_measurements_fails():
    with pytest.raises(model.ModelError, match="no port measurements"):
        model.fit_network({}, [1e9])
    bad = np.full((1, 3, 3), np.nan, complex)
    with pytest.raises(model.ModelError, match="not finite"):
        model.fit_network({("high", 0): bad}, [1e9])


def test_top_cell_without_source_coil_fails(tmp_path):
    top = tmp_path / "mirga.spice"
    top.write_text("Xlg     rf_in in  coil inductance=2.5n\n")
    with pytest.raises(model.ModelError, match="Xls"):
        model.read_coils(top)


def test_coils_of_the_top_cell():
    coils = model.read_coils()
    assert coils.gate_henry == pytest.approx(2.8e-9) and coils.source_henry == pytest.approx(0.45e-9)
    assert model.Coils.loss(2.5e-9) == pytest.approx(2 * math.pi * 2.5 / 8, rel=1e-12)


@pytest.mark.parametrize("text, value", [("2.5n", 2.5e-9), ("0.35n", 0.35e-9), ("1meg", 1e6), ("30f", 30e-15),
                                         ("100", 100.0)])
def test_spice_numbers(text, value):
    assert model.spice_number(text) == pytest.approx(value, rel=1e-12)


def test_garbled_spice_number_fails():
    with pytest.raises(model.ModelError):
        model.spice_number("two nano")


def test_command_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
