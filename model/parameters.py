# ----------------------------------------------------------------------------
# parameters.py  block runs and fits behind the amplifier model
# ----------------------------------------------------------------------------

import json
import os
import pathlib
import re
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "bench" / "model"

NOMINAL_GAIN = 4.0
FULL_SCALE_INPUT = 0.125
STATIC_ORDER = 5
# The Z cascodes run short of headroom near the peak at ss_hot, which a
# slope of order 4 misses by 3 dB, so the slopes go to order 8.
SLOPE_ORDER = 8
# Offsets run from 0 to OFFSET_SPAN and are mirrored, because the drawn core
# is symmetric and its even harmonics stay below -85 dBc.
OFFSET_SPAN = 0.18
OFFSET_STEP = 0.015
# The pole fit stops at 100 MHz, past which the response has more poles
# than the model holds.
POLE_FIT_BAND = (1e5, 1e8)


class ParameterError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def write_deck(name, folder):
    """Copy a deck of bench/model into the run folder with the sign-off paths."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ParameterError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set "
                             "(run through signoff sim)")
    text = (DECKS / name).read_text()
    text = text.replace("$SIGNOFF_HEADER", header).replace("$SIGNOFF_NETLIST", netlist)
    deck = pathlib.Path(folder) / name
    deck.write_text(text)
    return deck


def run_ngspice(deck, expected=()):
    folder = deck.parent
    for name in expected:
        (folder / name).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / (deck.stem + ".log")).write_text(log)
    failed = [line for line in log.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if result.returncode != 0 or failed:
        reason = failed[0].strip() if failed else f"exit status {result.returncode}"
        raise ParameterError(f"ngspice failed on {deck.name}: {reason}")
    for name in expected:
        if not (folder / name).is_file():
            raise ParameterError(f"{deck.name} did not write {name}")
    return log


def write_nodeset(nodes, path):
    """Turn the .ic lines that wrnodev writes into .nodeset lines."""
    lines = [line.replace(".ic ", ".nodeset ", 1) for line in nodes.read_text().splitlines()
             if line.startswith(".ic ")]
    if not lines:
        raise ParameterError(f"{nodes} holds no node voltages")
    path.write_text("\n".join(lines) + "\n")


def mirror_odd(values):
    """Values at offsets 0, d, 2d ... extended to the negative side of an odd function."""
    return np.concatenate([-values[:0:-1], values])


def mirror_even(values):
    return np.concatenate([values[:0:-1], values])


def printed_values(log, prefix):
    values = {}
    for match in re.finditer(rf"^{prefix}: (\w+) = (\S+)", log, re.MULTILINE):
        values[match.group(1)] = float(match.group(2))
    return values


def read_wrdata(path, columns):
    """Value columns of a wrdata file: one a real vector, two a complex one."""
    data = np.loadtxt(path, ndmin=2)
    widths = [2 if complex_column else 1 for complex_column in columns]
    if data.shape[1] != sum(width + 1 for width in widths):
        raise ParameterError(f"{path}: {data.shape[1]} columns, expected "
                             f"{sum(width + 1 for width in widths)}")
    if not np.all(np.isfinite(data)):
        raise ParameterError(f"{path}: a value is not finite")
    values = []
    position = 0
    for width in widths:
        if width == 2:
            values.append(data[:, position + 1] + 1j * data[:, position + 2])
        else:
            values.append(data[:, position + 1])
        position += width + 1
    return data[:, 0], values


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def static_polynomial(abscissa, value):
    return np.polynomial.polynomial.polyfit(abscissa, value, STATIC_ORDER)


def static_hd3_db(coefficients, amplitude=FULL_SCALE_INPUT):
    """HD3 of a polynomial driven by a full-scale sine, relative to its fundamental."""
    phase = 2 * np.pi * np.arange(256) / 256
    wave = np.polynomial.polynomial.polyval(amplitude * np.sin(phase), coefficients)
    spectrum = np.abs(np.fft.rfft(wave))
    return 20 * np.log10(spectrum[3] / spectrum[1])


def second_order_response(frequency, gain, pole_frequency, pole_q):
    s = 2j * np.pi * np.asarray(frequency) / (2 * np.pi * pole_frequency)
    return gain / (1 + s / pole_q + s * s)


def response_poles(frequency, response):
    """Gain, natural frequency and Q of a two-pole fit of the AC response.

    1 / H = b0 + b1 s + b2 s^2 is linear in b, so the fit is a least-squares
    solve, weighted for relative error, with s in units of the band's top.
    """
    inside = (frequency >= POLE_FIT_BAND[0]) & (frequency <= POLE_FIT_BAND[1])
    if np.count_nonzero(inside) < 8:
        raise ParameterError("too few AC points in the pole fit band")
    omega = frequency[inside] / POLE_FIT_BAND[1]
    inverse = 1 / response[inside]
    weight = np.tile(1 / np.abs(inverse), 2)[:, None]
    zero = np.zeros_like(omega)
    terms = np.vstack([np.column_stack([np.ones_like(omega), zero, -omega ** 2]),
                       np.column_stack([zero, omega, zero])])
    target = np.concatenate([inverse.real, inverse.imag])[:, None]
    (b0, b1, b2), *_ = np.linalg.lstsq(terms * weight, (target * weight).ravel(), rcond=None)
    if b0 <= 0 or b1 <= 0 or b2 <= 0:
        raise ParameterError(f"the AC response does not fit two stable poles "
                             f"(b = {b0:.3g}, {b1:.3g}, {b2:.3g})")
    natural = np.sqrt(b0 / b2)
    return 1 / b0, natural * POLE_FIT_BAND[1], b0 / (b1 * natural)


def slope_coefficients(offset_node, transfer):
    """Relative slope of a transfer against the offset, as powers 1..SLOPE_ORDER.

    transfer[level, frequency] is a small-signal ratio at each DC offset. The
    constant term of the fit normalises it, so that the result is the slope
    relative to its value at zero offset, less one.
    """
    scaled = offset_node / OFFSET_SPAN
    powers = np.vander(scaled, SLOPE_ORDER + 1, increasing=True)
    coefficients, *_ = np.linalg.lstsq(powers, transfer, rcond=None)
    if np.any(np.abs(coefficients[0]) == 0):
        raise ParameterError("a transfer at zero offset is zero")
    relative = (coefficients[1:] / coefficients[0]).T
    return relative / OFFSET_SPAN ** np.arange(1, SLOPE_ORDER + 1)


def static_slopes(polynomial):
    """Relative slope coefficients of a static polynomial, as slope_coefficients gives."""
    slopes = np.zeros(SLOPE_ORDER)
    for order in range(1, min(SLOPE_ORDER, len(polynomial) - 2) + 1):
        slopes[order - 1] = (order + 1) * polynomial[order + 1] / polynomial[1]
    return slopes


def with_static_slopes(parameters):
    """Parameters whose drive and Z copy keep their DC-sweep shape at every frequency."""
    static = dict(parameters)
    count = len(parameters["slope_frequency"])
    for slope, polynomial in (("drive_slope", "static_drive"), ("copy_slope", "static_copy")):
        static[slope] = np.tile(static_slopes(parameters[polynomial]), (count, 1)).astype(complex)
    return static


def value_at(frequency, table_frequency, table):
    index = int(np.argmin(np.abs(np.log(table_frequency / frequency))))
    return table[index]


# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

def extract(folder, corner=None):
    """Run the block decks in folder and return the model parameters."""
    folder = pathlib.Path(folder)
    write_deck("analog.sp", folder)
    operating_log = run_ngspice(write_deck("operating.sp", folder), ("nodes.txt",))
    write_nodeset(folder / "nodes.txt", folder / "nodeset.sp")
    block_log = run_ngspice(write_deck("block.sp", folder),
                            ("sweep.txt", "response.txt", "offsets.txt"))
    run_ngspice(write_deck("loop.sp", folder), ("loop.txt",))
    printed = printed_values(operating_log + block_log, "block")
    for name in ("output_offset_v", "supply_current_a", "input_noise_v", "offset_points"):
        if name not in printed or not np.isfinite(printed[name]):
            raise ParameterError(f"the block runs printed no value for {name}")

    # static sweep, mirrored
    _, columns = read_wrdata(folder / "sweep.txt", [False] * 5)
    vin, vx, vout, drive_p, drive_n = (mirror_odd(column) for column in columns)
    drive = (drive_p + drive_n) / 2
    static_drive = static_polynomial(vx, drive)
    static_copy = static_polynomial(vx, vout)

    # AC response and loop gain
    response_frequency, (response,) = read_wrdata(folder / "response.txt", [True])
    gain, pole_frequency, pole_q = response_poles(response_frequency, response)
    gain_1mhz = abs(value_at(1e6, response_frequency, response))
    loop_frequency, (loop,) = read_wrdata(folder / "loop.txt", [True])

    # slopes along the offsets
    # The DC sweep's shape alone puts the model up to 15 dB off the
    # transistor THD (tt, ff_cold). XCAB holds a2 and b2 together above the floating devices' corner,
    # so at 6 MHz the drive is less nonlinear than at DC, and the Z copy
    # gains a quadrature part that grows with frequency. The AC runs at
    # offsets read both at the frequency of each harmonic.
    points = int(printed["offset_points"])
    slope_frequency, (node, output) = read_wrdata(folder / "offsets.txt", [True, True])
    if len(slope_frequency) % points:
        raise ParameterError(f"offsets.txt holds {len(slope_frequency)} rows, "
                             f"not a multiple of {points}")
    per_sweep = len(slope_frequency) // points
    slope_frequency = slope_frequency[:per_sweep]
    node = mirror_even(node.reshape(points, per_sweep))
    output = mirror_even(output.reshape(points, per_sweep))
    levels = mirror_odd(OFFSET_STEP * np.arange(points))
    offset_node = np.interp(levels, vin, vx)
    drive_slope = slope_coefficients(offset_node, 1 / node - 1)
    copy_slope = slope_coefficients(offset_node, output / node)

    parameters = {
        "corner": corner or os.environ.get("SIGNOFF_CORNER", "unknown"),
        "vdd": float(os.environ.get("SIGNOFF_VDD", "nan")),
        "temp": float(os.environ.get("SIGNOFF_TEMP", "nan")),
        "vicm": 0.85,
        "gain": gain,
        "pole_frequency": pole_frequency,
        "pole_q": pole_q,
        "gain_1mhz": gain_1mhz,
        "noise_density": printed["input_noise_v"],
        "output_offset": printed["output_offset_v"],
        "supply_current": printed["supply_current_a"],
        "loop_frequency": loop_frequency,
        "loop_gain": loop,
        "slope_frequency": slope_frequency,
        "drive_slope": drive_slope,
        "copy_slope": copy_slope,
        "static_drive": static_drive,
        "static_copy": static_copy,
    }
    check_finite(parameters)
    return parameters


def check_finite(parameters):
    for name, value in parameters.items():
        if isinstance(value, str):
            continue
        if name in ("vdd", "temp"):
            continue
        if not np.all(np.isfinite(np.asarray(value))):
            raise ParameterError(f"parameter {name} is not finite")


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

def encode(value):
    value = np.asarray(value)
    if np.iscomplexobj(value):
        return {"real": value.real.tolist(), "imag": value.imag.tolist()}
    return value.tolist()


def decode(value):
    if isinstance(value, dict) and set(value) == {"real", "imag"}:
        return np.asarray(value["real"]) + 1j * np.asarray(value["imag"])
    if isinstance(value, list):
        return np.asarray(value, dtype=float)
    return value


def save(parameters, path, generated_by):
    document = {"generated": generated_by}
    document.update({name: value if isinstance(value, str) else encode(value)
                     for name, value in parameters.items()})
    pathlib.Path(path).write_text(json.dumps(document, indent=1) + "\n")


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ParameterError(f"parameter file not found: {path}")
    try:
        document = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: {error}") from None
    document.pop("generated", None)
    parameters = {name: decode(value) for name, value in document.items()}
    for name in ("gain", "pole_frequency", "pole_q", "noise_density"):
        if name not in parameters:
            raise ParameterError(f"{path}: no {name}")
    check_finite(parameters)
    return parameters
