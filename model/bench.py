#!/usr/bin/env python3
"""Model bench: the block runs at the corner give the model's parameters and its figures at 270 pF. Without
--model-only the transistors' figures from the channel's own noise, function and rise decks, and from the
no_bootstrap deck with the far node on board ground, are printed beside them. With the leakage cell among the
blocks, the compensator's runs are added and the model's ENC with 1 uA returned is printed as well."""
import argparse
import math
import os
import pathlib
import re
import sys

import numpy as np

from measure import enc as noise_enc
from measure.pulse import pulse_peak, rise
from measure.waveform import WaveformError, read
from model import parameters
from model.channel import Channel, interpolate
from model.decks import ROOT, DeckError, simulate

DETECTOR = 270e-12
LARGE_DETECTOR = 1e-9
AB_FREQUENCY = 160e3
TEST_CHARGE = 100e-15
START = 1e-6
FULL_LEAKAGE = 1e-6
DC_IN = re.compile(r"^dc_in\s*=\s*(\S+)", re.MULTILINE)


def peak_ratio(folder, numerator, denominator):
    """Shaper peak of one waveform file over another's."""
    bottom = pulse_peak(*read(folder / denominator), START)[0]
    if not bottom > 0:
        raise WaveformError(f"{denominator}: no positive pulse")
    return pulse_peak(*read(folder / numerator), START)[0] / bottom


def enc(folder, spectrum, pulse):
    """ENC in electrons from an output noise spectrum and the shaper's pulse for the test charge."""
    frequency, density = noise_enc.read_spectrum(folder / spectrum)
    volts, _ = noise_enc.volts_per_electron(*read(folder / pulse), TEST_CHARGE, START)
    return noise_enc.enc_electrons(frequency, density, volts)


def transistors(folder, cells, header, netlist):
    """ENC, retention and CSA rise of the channel on its detector, from the decks that the rows use, and ENC and
    retention without the bootstrap."""
    for deck in ("noise", "function", "rise", "no_bootstrap"):
        simulate(ROOT / "benches" / f"{deck}.spice", folder, cells, header, netlist)
    return {
        "enc_e": enc(folder, "noise_spectrum.txt", "noise_pulse.txt"),
        "enc_no_bootstrap_e": enc(folder, "no_bootstrap_spectrum.txt", "no_bootstrap_pulse.txt"),
        "retention": peak_ratio(folder, "function_cd.txt", "function_cd0.txt"),
        "retention_no_bootstrap": peak_ratio(folder, "no_bootstrap_cd.txt", "no_bootstrap_cd0.txt"),
        "retention_no_bootstrap_1n": peak_ratio(folder, "no_bootstrap_1n.txt", "no_bootstrap_cd0.txt"),
        "rise_ns": 1e9 * rise(*read(folder / "rise_csa.txt"), START)[0],
    }


def model_figures(channel):
    enc, shares = channel.enc(DETECTOR, True)
    figures = {
        "enc_e": enc,
        "enc_no_bootstrap_e": channel.enc(DETECTOR, False)[0],
        "retention": channel.retention(DETECTOR, True),
        "retention_no_bootstrap": channel.retention(DETECTOR, False),
        "retention_no_bootstrap_1n": channel.retention(LARGE_DETECTOR, False),
        "rise_ns": 1e9 * channel.rise_time(DETECTOR, True),
        "bootstrap_gain": channel.bootstrap_gain(DETECTOR, AB_FREQUENCY),
    }
    if "leakage" in channel.p:
        figures["enc_leakage_1ua_e"] = Channel(channel.p, FULL_LEAKAGE).enc(DETECTOR, True)[0]
    return figures, shares


def leakage_runs(folder, cells, header, netlist, blocks_log):
    """The compensator's block runs, with in held at the level that the model's block deck found."""
    match = DC_IN.search(blocks_log)
    if not match:
        raise DeckError("model_blocks: no dc_in in its log")
    simulate(ROOT / "benches" / "model_leakage.spice", folder, cells, header, netlist, {"vin": float(match[1])})
    return parameters.extract_leakage(folder)


def describe_leakage(channel):
    leakage = channel.p["leakage"]
    frequency = np.array([AB_FREQUENCY])
    full = Channel(channel.p, FULL_LEAKAGE)
    return {
        "leakage_park_na": 1e9 * leakage["park_current"],
        "leakage_offset_1ua_mv": 1e3 * leakage["csa_out_error"][-1],
        "leakage_noise_0_160k_fa": 1e15 * Channel(channel.p, 0.0).compensator_noise(frequency)[0],
        "leakage_noise_1ua_160k_fa": 1e15 * full.compensator_noise(frequency)[0],
        "leakage_crossover_0_hz": Channel(channel.p, 0.0).compensator_crossover(DETECTOR),
        "leakage_crossover_1ua_hz": full.compensator_crossover(DETECTOR),
    }


def describe(values):
    """Scalar parameters worth a line of the report."""
    csa, shaper, follower, noise = values["csa"], values["shaper"], values["follower"], values["noise"]
    frequency = np.array([AB_FREQUENCY])
    y_bg = interpolate(follower["y_bg"], frequency)[0]
    y_bb = interpolate(follower["y_bb"], frequency)[0]
    density = {name: np.interp(np.log(AB_FREQUENCY), np.log(noise["frequency"]), noise[name])
               for name in ("csa_series", "follower_current", "fg_path_current")}
    return {
        "cf_pf": 1e12 * csa["feedback_capacitance"],
        "rf_mohm": 1e-6 * csa["feedback_resistance"],
        "cc_pf": 1e12 * values["coupling_capacitance"],
        "shaper_tau_zero_us": 1e6 * shaper["tau_zero"],
        "shaper_tau_1_us": 1e6 * max(shaper["tau_1"], shaper["tau_2"]),
        "shaper_tau_2_us": 1e6 * min(shaper["tau_1"], shaper["tau_2"]),
        "csa_gain_160k": abs(interpolate(csa["gain"], frequency)[0]),
        "follower_gain": abs(y_bg / y_bb),
        "follower_gm_ms": 1e3 * abs(y_bg),
        "follower_noise_160k_nv": 1e9 * density["follower_current"] / abs(y_bg),
        "csa_noise_160k_nv": 1e9 * density["csa_series"],
        "fg_path_noise_160k_fa": 1e15 * density["fg_path_current"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", required=True, help="blocks in the netlist, comma-separated")
    parser.add_argument("--model-only", action="store_true", help="skip the transistors' decks")
    args = parser.parse_args(argv)
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model bench: {missing} is not set; run it through signoff", file=sys.stderr)
        return 1
    cells = args.cells.split(",")
    try:
        blocks_log = simulate(ROOT / "benches" / "model_blocks.spice", folder, cells, header, netlist)
        values = parameters.extract(folder)
        if "leakage" in cells:
            values["leakage"] = leakage_runs(folder, cells, header, netlist, blocks_log)
        parameters.save(values, folder / "parameters.json")
        channel = Channel(parameters.load(folder / "parameters.json"))
        model, shares = model_figures(channel)
        described = describe(values) | (describe_leakage(channel) if "leakage" in values else {})
        measured = None if args.model_only else transistors(folder, cells, header, netlist)
    except (DeckError, parameters.ParameterError, noise_enc.EncError, WaveformError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    for name, value in described.items():
        if math.isfinite(value):
            print(f"{name} = {value:.5g}")
    for name, value in shares.items():
        print(f"model_{name}_share_pct = {value:.4g}")
    for name, value in model.items():
        print(f"{name if name == 'bootstrap_gain' else 'model_' + name} = {value:.5g}")
    if measured:
        for name, value in measured.items():
            print(f"transistor_{name} = {value:.5g}")
        error = 100 * abs(model["enc_e"] - measured["enc_e"]) / measured["enc_e"]
        print(f"enc_error_pct = {error:.4g}")
        error = 100 * abs(model["enc_no_bootstrap_e"] - measured["enc_no_bootstrap_e"]) / measured["enc_no_bootstrap_e"]
        print(f"enc_no_bootstrap_error_pct = {error:.4g}")
        for name in ("retention_no_bootstrap", "retention_no_bootstrap_1n"):
            print(f"{name}_difference = {model[name] - measured[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
