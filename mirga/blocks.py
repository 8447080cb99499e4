# ==============================================================================
# blocks.py
# Port-level runs of the core and bias for the model
# ==============================================================================

from pathlib import Path

import numpy as np

from mirga import ngspice

PROJECT_ROOT = Path(__file__).resolve().parent.parent
FIXTURE = PROJECT_ROOT / "benches" / "fixture.spice"
TOP_CELL = PROJECT_ROOT / "spice" / "mirga.spice"

FIT_CODES = (0, 15)
MIDDLE_CODE = 8
RANGES = {"high": 0, "low": 1}
CODES = range(16)
FIT_SWEEP = "sp lin 22 0.3g 2.4g"
GATE_STEPS = "dc Vgate_step -0.06 0.06 0.005"
SINK_STEPS = (-0.04, -0.02, 0.0, 0.02, 0.04)
CODE_SWEEP = "sp lin 3 0.99g 1.01g"
BAND_SWEEP = "sp lin 69 0.3g 2g"
NOISE_SWEEP = "lin 69 0.3g 2g"
NOISE_POINT = "lin 2 1g 1.001g"
PORT_VECTORS = " ".join(f"S_{row}_{column}" for row in (1, 2, 3) for column in (1, 2, 3))
TWO_PORT_VECTORS = "S_1_1 S_2_1 S_1_2 S_2_2"

CONTROL_START = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]

# Bias tee of the source pin in the fit deck, which the model also holds
TEE_INDUCTANCE = 100e-6
TEE_CAPACITANCE = 100e-9


class BlockError(RuntimeError):
    """A block run or its output that the model can't use."""


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

def read_vectors(path):
    """{name: values} of a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector takes two columns under the same name.
    """
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BlockError(f"{path}: no data rows")
    header = [name.lower() for name in lines[0]]
    try:
        data = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError:
        raise BlockError(f"{path}: a data row holds a word that is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise BlockError(f"{path}: the rows do not have the {len(header)} columns of the header")
    if not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: a value is not finite")

    vectors, column = {}, 1
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1
    vectors[header[0]] = data[:, 0]
    return vectors


def port_matrix(vectors, ports):
    """S-matrix of shape (frequencies, ports, ports) from S_i_j vectors."""
    try:
        columns = [[vectors[f"s_{row}_{column}"] for column in range(1, ports + 1)] for row in range(1, ports + 1)]
    except KeyError as missing:
        raise BlockError(f"the S-parameter vector {missing} is missing") from None
    return np.moveaxis(np.array(columns), 2, 0)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def heading(title, header, netlist):
    return "\n".join([title, header.rstrip("\n"), f'.include "{Path(netlist).resolve()}"',
                      f".param code={MIDDLE_CODE} low=0", f'.include "{FIXTURE}"'])


def setting(code, low):
    return [f"alterparam code={code}", f"alterparam low={low}", "reset", "destroy all"]


def core_deck(header, netlist, source_ohms):
    """Core and bias apart, with steps at vgate and vsink and a tee on the source pin.

    The tee returns to ground through source_ohms, the DC loss of the source
    coil, so M1 has the bias that it has in the front end.
    """
    lines = [
        heading("MIRGA core at its pins, for the model", header, netlist),
        "Xcore    in source_pin rf_out low_gain trim0 trim1 trim2 trim3",
        "+ vgate_core vcas vcm vfollow vsink_core vbleed core_supply vss mirga_core",
        "Xbias    iref low_gain vgate vcas vcm vfollow vsink vbleed vdd vss mirga_bias",
        "Vgate_step   vgate_core vgate dc 0",
        "Vsink_step   vsink_core vsink dc 0",
        "Vcore_supply vdd core_supply dc 0",
        "* Bias tee, so the source pin keeps its DC path to ground",
        f"Ltee         source_pin source_loss {TEE_INDUCTANCE:g}",
        f"Rtee         source_loss source_dc {source_ohms:.6g}",
        "Vsource_dc   source_dc 0 dc 0",
        f"Ctee         source_pin source_port {TEE_CAPACITANCE:g}",
        "Vport1       in          0 dc 0 ac 1 portnum 1 z0 50",
        "Vport2       source_port 0 dc 0 portnum 2 z0 50",
        "Vport3       rf_out      0 dc 0 portnum 3 z0 50",
        *CONTROL_START,
    ]

    # Port parameters at the fit codes
    for name, low in RANGES.items():
        for code in FIT_CODES:
            lines += setting(code, low) + [FIT_SWEEP, f"wrdata core_{name}_code{code:02d}.txt {PORT_VECTORS}"]

    # M1 transfer in the low range
    lines += setting(MIDDLE_CODE, 1) + [GATE_STEPS, "wrdata gate_steps.txt i(Vsource_dc) i(Vcore_supply)"]

    # Follower against its sink current
    lines += setting(MIDDLE_CODE, 1)
    for index, step in enumerate(SINK_STEPS):
        lines += [f"alter Vsink_step dc={step:g}", "op",
                  f"wrdata sink_op{index}.txt i(Vsource_dc) i(Vcore_supply)",
                  "sp lin 1 1g 1g", f"wrdata sink_port{index}.txt {PORT_VECTORS}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def core_outputs():
    names = [f"core_{name}_code{code:02d}.txt" for name in RANGES for code in FIT_CODES]
    names += ["gate_steps.txt"]
    names += [f"sink_op{index}.txt" for index in range(len(SINK_STEPS))]
    names += [f"sink_port{index}.txt" for index in range(len(SINK_STEPS))]
    return names


def core_noise_deck(header, netlist, source_ohms):
    """Core output noise with a noiseless 50 ohm source and 100 ohm load.

    The source pin returns through the noiseless DC loss of the source coil.
    """
    lines = [
        heading("MIRGA core output noise, for the model", header, netlist),
        "Xcore    in source_pin rf_out low_gain trim0 trim1 trim2 trim3",
        "+ vgate vcas vcm vfollow vsink vbleed vdd vss mirga_core",
        "Xbias    iref low_gain vgate vcas vcm vfollow vsink vbleed vdd vss mirga_bias",
        f"Rsource_pin source_pin 0 {source_ohms:.6g} noisy=0",
        "Vdrive   drive 0 dc 0 ac 1",
        "Rdrive   drive in 50 noisy=0",
        "Rload    rf_out 0 100 noisy=0",
        *CONTROL_START,
        f"noise v(rf_out) Vdrive {NOISE_POINT}",
        "setplot noise1",
        "wrdata core_noise.txt onoise_spectrum",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def front_deck(header, netlist):
    """The whole front end with its coils, every code of both ranges, into 50 and 100 ohm."""
    lines = [
        heading("MIRGA front end per code, for the model", header, netlist),
        f'.include "{TOP_CELL}"',
        "Vin      rf_in    0 dc 0 ac 1 portnum 1 z0 50",
        "Vout     rf_out   0 dc 0 portnum 2 z0 100",
        "Xdut     rf_in rf_out low_gain trim0 trim1 trim2 trim3 iref vdd vss mirga",
        *CONTROL_START,
    ]
    for name, low in RANGES.items():
        for code in CODES:
            lines += setting(code, low) + [CODE_SWEEP, f"wrdata front_{name}_code{code:02d}.txt {TWO_PORT_VECTORS}"]
        lines += setting(MIDDLE_CODE, low) + [BAND_SWEEP, f"wrdata front_{name}_band.txt {TWO_PORT_VECTORS}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def front_outputs():
    names = [f"front_{name}_code{code:02d}.txt" for name in RANGES for code in CODES]
    return names + [f"front_{name}_band.txt" for name in RANGES]


def front_noise_deck(header, netlist):
    """Noise of the whole front end at code 8, high range, as the noise bench takes it."""
    lines = [
        heading("MIRGA front end noise, for the model", header, netlist),
        f'.include "{TOP_CELL}"',
        "Vsource  source 0 dc 0 ac 1",
        "Rsource  source rf_in 50 noisy=0",
        "Rload    rf_out 0 100",
        "Xdut     rf_in rf_out low_gain trim0 trim1 trim2 trim3 iref vdd vss mirga",
        *CONTROL_START,
        f"noise v(rf_out) Vsource {NOISE_SWEEP}",
        "setplot noise1",
        "wrdata front_noise.txt inoise_spectrum",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_all(folder, header, netlist, source_ohms):
    """Run the four decks in folder and return their results as arrays."""
    folder = Path(folder)
    runs = (
        ("model_core", core_deck(header, netlist, source_ohms), core_outputs(), 4 + 1 + 2 * len(SINK_STEPS)),
        ("model_core_noise", core_noise_deck(header, netlist, source_ohms), ["core_noise.txt"], 1),
        ("model_front", front_deck(header, netlist), front_outputs(), 2 * (len(CODES) + 1)),
        ("model_front_noise", front_noise_deck(header, netlist), ["front_noise.txt"], 1),
    )
    for name, text, outputs, analyses in runs:
        try:
            ngspice.run(folder, name, text, outputs)
        except ngspice.SimulationError as error:
            raise BlockError(str(error)) from None
    return read_all(folder)


def read_all(folder):
    folder = Path(folder)
    results = {"temp": None}

    # Core ports
    frequencies = None
    for name in RANGES:
        for code in FIT_CODES:
            vectors = read_vectors(folder / f"core_{name}_code{code:02d}.txt")
            frequencies = vectors["frequency"]
            results[("core", name, code)] = port_matrix(vectors, 3)
    results["core_frequencies"] = frequencies

    # M1 transfer
    steps = read_vectors(folder / "gate_steps.txt")
    sweep = next(name for name in steps if name not in ("i(vsource_dc)", "i(vcore_supply)"))
    results["gate_steps"] = (steps[sweep], steps["i(vsource_dc)"])

    # Follower against its sink
    sink = []
    for index, step in enumerate(SINK_STEPS):
        point = read_vectors(folder / f"sink_op{index}.txt")
        port = read_vectors(folder / f"sink_port{index}.txt")
        follower_current = point["i(vcore_supply)"][0] - point["i(vsource_dc)"][0]
        sink.append((step, follower_current, port["frequency"][0], port_matrix(port, 3)[0]))
    results["sink_steps"] = sink

    # Noise
    noise = read_vectors(folder / "core_noise.txt")
    results["core_noise"] = (noise["frequency"], noise["onoise_spectrum"].real)
    noise = read_vectors(folder / "front_noise.txt")
    results["front_noise"] = (noise["frequency"], noise["inoise_spectrum"].real)

    # Front end
    for name in RANGES:
        for code in CODES:
            vectors = read_vectors(folder / f"front_{name}_code{code:02d}.txt")
            results[("front", name, code)] = (vectors["frequency"], port_matrix(vectors, 2))
        vectors = read_vectors(folder / f"front_{name}_band.txt")
        results[("band", name)] = (vectors["frequency"], port_matrix(vectors, 2))
    return results
