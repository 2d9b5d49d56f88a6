"""Block parameters of the channel model, taken from the runs of benches/model_blocks.spice at one corner.

Each held node of that deck is driven in turn, so the runs give the blocks' admittances at in, fg and bsout, the
CSA's open-loop gain, the feedback pair and the shaper. The noise runs give the densities that the blocks put into
those nodes, and the cross-spectrum of the follower's currents into fg and bsout. The CSA's gain, the follower's
admittances and the shaper's response are kept as tables over frequency. The feedback pair and Cc are taken in the
mid band, and the shaper's time constants come from a CR-RC fit that is only reported.

With the leakage cell, benches/model_leakage.spice adds the compensator at a set of returned currents: its noise
current into in with its loop open, and its transconductance from csa_out into in that closes the loop.
"""
import json
import math
import pathlib

import numpy as np
from scipy.optimize import least_squares

from measure.waveform import WaveformError, read_table

DRIVES = ("in", "fg", "bs", "out")
NOISES = ("csa", "shaper", "in", "fg", "bs", "fg_difference", "fg_quadrature", "fg_path")
MID_BAND = (1e3, 1e6)                  # where Cf, Cc and the input capacitance are flat
SHAPER_BAND = (1e1, 3e6)               # above it the shaper's own feedthrough takes over
SHAPER_JUDGED = (1e1, 2e6)
SHAPER_TOLERANCE = 0.08                 # worst log error of the fit
VERSION = 2

# currents of benches/model_leakage.spice, by the names of its files
LEAKAGE_CASES = {"0": 0.0, "10n": 10e-9, "50n": 50e-9, "100n": 100e-9, "200n": 200e-9, "500n": 500e-9, "1u": 1e-6}
LEAKAGE_TOLERANCE = 1e-9                # returned current against the held one, A


class ParameterError(Exception):
    pass


def complex_columns(path, count):
    """Frequency and `count` complex vectors of an AC wrdata file (frequency, real, imaginary per vector)."""
    try:
        data = read_table(path, 3 * count, ParameterError)
    except WaveformError as error:
        raise ParameterError(str(error)) from None
    if data.shape[1] != 3 * count or data[0, 0] <= 0:
        raise ParameterError(f"{path}: needs {count} complex vectors from a positive frequency")
    return data[:, 0], [data[:, 1 + 3 * k] + 1j * data[:, 2 + 3 * k] for k in range(count)]


def spectrum(path):
    data = read_table(path, 2, ParameterError)
    if data[0, 0] <= 0 or np.any(data[:, 1] < 0):
        raise ParameterError(f"{path}: negative density or frequency")
    return data[:, 0], data[:, 1]


def band(frequency, low, high):
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 5:
        raise ParameterError(f"the sweep has too few points between {low:g} and {high:g} Hz")
    return inside


def shaper_response(s, gain, tau_zero, tau_1, tau_2, tau_ota):
    """CR-RC with the pole-zero element, -K (1 + s tz) / ((1 + s t1)(1 + s t2)), and the OTA's loop as a double
    pole at 1/to."""
    return -gain * (1 + s * tau_zero) / ((1 + s * tau_1) * (1 + s * tau_2) * (1 + s * tau_ota) ** 2)


def fit_shaper(frequency, response):
    inside = band(frequency, *SHAPER_BAND)
    s = 2j * math.pi * frequency[inside]
    target = np.log(response[inside])

    def residual(x):
        error = np.log(shaper_response(s, *np.exp(x))) - target
        error.imag = np.angle(np.exp(1j * error.imag))
        return np.concatenate([error.real, error.imag])

    guess = np.log([abs(response[0]), 4e-6, 0.8e-6, 0.8e-6, 2e-8])
    result = least_squares(residual, guess)
    judged = band(frequency, *SHAPER_JUDGED)[inside]
    worst = float(np.max(np.abs(residual(result.x).reshape(2, -1)[:, judged])))
    if not result.success or worst > SHAPER_TOLERANCE:
        raise ParameterError(f"the shaper does not fit CR-RC with pole-zero cancellation (worst log error {worst:.2f})")
    names = ("gain", "tau_zero", "tau_1", "tau_2", "tau_ota")
    return dict(zip(names, np.exp(result.x))), worst


def cross_spectrum(frequency, fg, bs, difference, quadrature):
    """Real and imaginary parts of the cross-spectrum of the noise currents g into fg and b into bsout, from the
    densities of g, b, g - b and g - b/s (b/s being bsout across its 1 F holder). The follower drives both nodes
    from the same devices, so the model needs the correlation as well as the two densities."""
    omega = 2 * math.pi * np.asarray(frequency)
    real = (fg ** 2 + bs ** 2 - difference ** 2) / 2
    imag = (quadrature ** 2 - fg ** 2 - (bs / omega) ** 2) * omega / 2
    return real, imag


def table(frequency, values):
    return {"frequency": frequency.tolist(), "real": values.real.tolist(), "imag": values.imag.tolist()}


def extract(folder):
    """Parameter dictionary from the files that the deck wrote in `folder`."""
    folder = pathlib.Path(folder)
    drive = {}
    for node in DRIVES:
        count = 2 if node == "out" else 5
        drive[node] = complex_columns(folder / f"model_drive_{node}.txt", count)
    frequency = drive["in"][0]
    for node in DRIVES:
        if len(drive[node][0]) != len(frequency) or not np.allclose(drive[node][0], frequency):
            raise ParameterError(f"model_drive_{node}.txt has other frequencies than model_drive_in.txt")
    omega = 2 * math.pi * frequency
    s = 1j * omega
    mid = band(frequency, *MID_BAND)

    # admittances: Y[k][j] is the current that holder k feeds into its node with node j at 1 V
    out_in, i_in, i_csa, i_fg, i_bs = drive["in"][1]
    gain = -out_in
    feedback = i_csa / (1 + gain)
    y_fg_in = -i_fg
    _, i_in_g, _, i_fg_g, i_bs_g = drive["fg"][1]
    _, i_in_b, _, i_fg_b, i_bs_b = drive["bs"][1]
    shaper_out, _ = drive["out"][1]

    feedback_capacitance = float(np.median(feedback.imag[mid] / omega[mid]))
    feedback_resistance = float(1 / np.median(feedback.real[frequency <= 1e3]))
    coupling = float(np.median(-y_fg_in.imag[mid] / omega[mid]))
    if not (feedback_capacitance > 0 and feedback_resistance > 0 and coupling > 0):
        raise ParameterError("Cf, Rf or Cc comes out negative: the drive runs are not what the deck writes")
    input_admittance = -i_in - i_csa - s * coupling
    shaper, shaper_error = fit_shaper(frequency, shaper_out)
    shaper = {key: float(value) for key, value in shaper.items()}

    densities = {}
    noise_frequency = None
    for name in NOISES:
        f, density = spectrum(folder / f"model_noise_{name}.txt")
        if noise_frequency is None:
            noise_frequency = f
        elif len(f) != len(noise_frequency) or not np.allclose(f, noise_frequency):
            raise ParameterError(f"model_noise_{name}.txt has other frequencies than model_noise_csa.txt")
        densities[name] = density
    magnitude = lambda values: np.exp(np.interp(np.log(noise_frequency), np.log(frequency), np.log(np.abs(values))))
    cross_real, cross_imag = cross_spectrum(noise_frequency, densities["fg"], densities["bs"],
                                            densities["fg_difference"], densities["fg_quadrature"])
    noise = {
        "frequency": noise_frequency.tolist(),
        "csa_series": (densities["csa"] / magnitude(gain)).tolist(),
        "shaper_series": (densities["shaper"] / magnitude(shaper_out)).tolist(),
        "input_current": densities["in"].tolist(),
        "fg_current": densities["fg"].tolist(),
        "fg_path_current": densities["fg_path"].tolist(),
        "follower_current": densities["bs"].tolist(),
        "follower_cross_real": cross_real.tolist(),
        "follower_cross_imag": cross_imag.tolist(),
    }

    return {
        "version": VERSION,
        "csa": {
            "gain": table(frequency, gain),
            "input_admittance": table(frequency, input_admittance),
            "feedback_capacitance": feedback_capacitance,
            "feedback_resistance": feedback_resistance,
        },
        "coupling_capacitance": coupling,
        "follower": {
            "y_gg": table(frequency, -i_fg_g - s * coupling),
            "y_gb": table(frequency, -i_fg_b),
            "y_bg": table(frequency, -i_bs_g),
            "y_bb": table(frequency, -i_bs_b),
        },
        "shaper": shaper | {"fit_log_error": shaper_error, "response": table(frequency, shaper_out)},
        "noise": noise,
    }


def dc_values(path):
    """The `name = value` lines of an ngspice print."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ParameterError(f"{path} does not exist")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        name, equals, value = line.partition("=")
        if equals:
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise ParameterError(f"{path}: {line.strip()!r} is not a number") from None
    return values


def extract_leakage(folder):
    """The compensator's entry from the files of benches/model_leakage.spice in `folder`: at each held current,
    the noise current into in, the transconductance from csa_out into in, and the sink's DC levels."""
    folder = pathlib.Path(folder)
    returned_currents, sink, gate, error, noise, gain = [], [], [], [], [], []
    noise_frequency = gain_frequency = None
    for case, held in LEAKAGE_CASES.items():
        values = dc_values(folder / f"model_leakage_dc_{case}.txt")
        try:
            returned = values["returned"]
            sink.append(values["sink"])
            gate.append(values["sinkgate"])
            error.append(values["error"])
        except KeyError as missing:
            raise ParameterError(f"model_leakage_dc_{case}.txt: no value of {missing}") from None
        if not abs(returned - held) <= LEAKAGE_TOLERANCE:
            raise ParameterError(f"model_leakage_dc_{case}.txt: the compensator returns {returned:.4g} A, "
                                 f"not {held:g} A")
        returned_currents.append(returned)

        f, density = spectrum(folder / f"model_leakage_noise_{case}.txt")
        if noise_frequency is None:
            noise_frequency = f
        elif len(f) != len(noise_frequency) or not np.allclose(f, noise_frequency):
            raise ParameterError(f"model_leakage_noise_{case}.txt has other frequencies than the first case")
        noise.append(density.tolist())

        f, (response,) = complex_columns(folder / f"model_leakage_gain_{case}.txt", 1)
        if gain_frequency is None:
            gain_frequency = f
        elif len(f) != len(gain_frequency) or not np.allclose(f, gain_frequency):
            raise ParameterError(f"model_leakage_gain_{case}.txt has other frequencies than the first case")
        gain.append(table(f, response))
    return {
        "current": list(LEAKAGE_CASES.values()),
        "returned": returned_currents,
        "park_current": sink[0] - returned_currents[0],
        "sink_current": sink,
        "sink_gate": gate,
        "csa_out_error": error,
        "frequency": noise_frequency.tolist(),
        "noise": noise,
        "gain": gain,
    }


def save(parameters, path):
    pathlib.Path(path).write_text(json.dumps(parameters, indent=1))


def load(path):
    """Parameters from a file that `save` wrote; a missing, garbled or incomplete file is an error."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ParameterError(f"{path} does not exist")
    try:
        parameters = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not a parameter file ({error})") from None
    check(parameters, path)
    return parameters


def check(parameters, path="parameters"):
    try:
        if parameters["version"] != VERSION:
            raise ParameterError(f"{path}: version {parameters['version']}, expected {VERSION}")
        scalars = [parameters["csa"]["feedback_capacitance"], parameters["csa"]["feedback_resistance"],
                   parameters["coupling_capacitance"]]
        scalars += [parameters["shaper"][key] for key in ("gain", "tau_zero", "tau_1", "tau_2", "tau_ota")]
        tables = [parameters["csa"]["gain"], parameters["csa"]["input_admittance"], parameters["shaper"]["response"]]
        tables += [parameters["follower"][key] for key in ("y_gg", "y_gb", "y_bg", "y_bb")]
        noise = parameters["noise"]
        curves = [noise[key] for key in ("csa_series", "shaper_series", "input_current", "fg_current",
                                         "fg_path_current", "follower_current")]
        cross = [noise[key] for key in ("follower_cross_real", "follower_cross_imag")]
    except (KeyError, TypeError) as error:
        raise ParameterError(f"{path}: missing entry {error}") from None
    for value in scalars:
        if not isinstance(value, (int, float)) or not value > 0 or not math.isfinite(value):
            raise ParameterError(f"{path}: a scalar parameter is not a positive number ({value!r})")
    for entry in tables:
        columns = [np.asarray(entry.get(key, []), float) for key in ("frequency", "real", "imag")]
        if len({len(column) for column in columns}) != 1 or len(columns[0]) < 10:
            raise ParameterError(f"{path}: a response table is short or ragged")
        if not all(np.all(np.isfinite(column)) for column in columns) or np.any(np.diff(columns[0]) <= 0):
            raise ParameterError(f"{path}: a response table holds non-finite values or unsorted frequencies")
    frequency = np.asarray(noise["frequency"], float)
    for curve in curves:
        curve = np.asarray(curve, float)
        if len(curve) != len(frequency) or len(curve) < 10 or np.any(~np.isfinite(curve)) or np.any(curve < 0):
            raise ParameterError(f"{path}: a noise density is short, negative or non-finite")
    for curve in cross:
        curve = np.asarray(curve, float)
        if len(curve) != len(frequency) or np.any(~np.isfinite(curve)):
            raise ParameterError(f"{path}: the follower's cross-spectrum is short or non-finite")
    if "leakage" in parameters:
        check_leakage(parameters["leakage"], path)


def check_leakage(leakage, path="parameters"):
    """The compensator's entry, which is there only when the model bench ran with the leakage cell."""
    try:
        currents = np.asarray(leakage["current"], float)
        frequency = np.asarray(leakage["frequency"], float)
        noise = [np.asarray(curve, float) for curve in leakage["noise"]]
        gains = [[np.asarray(entry.get(key, []), float) for key in ("frequency", "real", "imag")]
                 for entry in leakage["gain"]]
        park = float(leakage["park_current"])
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise ParameterError(f"{path}: the compensator's entry is incomplete ({error})") from None
    if len(currents) < 2 or not np.all(np.isfinite(currents)) or np.any(np.diff(currents) <= 0):
        raise ParameterError(f"{path}: the compensator's currents are not rising")
    if not (math.isfinite(park) and park >= 0):
        raise ParameterError(f"{path}: the compensator's park current is not a current ({park!r})")
    if len(noise) != len(currents) or len(gains) != len(currents):
        raise ParameterError(f"{path}: the compensator has another count of noise or gain runs than currents")
    if len(frequency) < 10 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ParameterError(f"{path}: the compensator's noise frequencies are short or unsorted")
    for curve in noise:
        if len(curve) != len(frequency) or np.any(~np.isfinite(curve)) or np.any(curve < 0):
            raise ParameterError(f"{path}: a noise density of the compensator is short, negative or non-finite")
    for columns in gains:
        if len({len(column) for column in columns}) != 1 or len(columns[0]) < 10:
            raise ParameterError(f"{path}: a gain table of the compensator is short or ragged")
        if not all(np.all(np.isfinite(column)) for column in columns) or np.any(np.diff(columns[0]) <= 0):
            raise ParameterError(f"{path}: a gain table of the compensator holds non-finite values")
