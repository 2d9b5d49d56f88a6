"""Small-signal model of the channel on its detector: node equations at in, fg, bsout and the detector's nodes,
the CSA as open-loop gain A(f) closing through Cf and Rf, the shaper as its measured response from csa_out to out,
and the noise of each block as a density at the node where it enters.

With the leakage compensator on, its transconductance from csa_out into in closes its loop in the same
equations, and its noise current enters in. Both are interpolated between the returned currents that were run.

With the bootstrap, the follower drives the detector's far node through its output admittance, so the share of the
input swing that reaches the far side of Cd (Ab) falls with frequency and with Cd. Without it, the far node is held
at its DC level and Ab = 0.
"""
import math

import numpy as np

from measure.enc import rms
from measure.pulse import pulse_peak, rise

ELECTRON = 1.602176634e-19

# detector and board, as in the bench
PAD = 1e-12
BOND_L = 2e-9
BOND_R = 0.2
DETECTOR_R = 1e9
FAR_C = 10e-12
FAR_R = 10e6
BOARD_C = 10e-9
CSI_TAU = 30e-9

# nodes of the equations
IN, FG, BS, NEAR, BOARD, FAR = range(6)
NODES = 6

NOISE_BAND = (10.0, 100e6)
TIME_STEP = 0.25e-9
WINDOW = 40e-6
START = 1e-6


def interpolate(entry, frequency):
    """A response table at other frequencies: log magnitude and unwrapped phase, linear in log frequency. Below the
    table's first point the value is held, and at 0 Hz only its real part is kept."""
    f = np.asarray(entry["frequency"])
    values = np.asarray(entry["real"]) + 1j * np.asarray(entry["imag"])
    x = np.log(np.clip(frequency, f[0], f[-1]))
    magnitude = np.exp(np.interp(x, np.log(f), np.log(np.abs(values))))
    phase = np.interp(x, np.log(f), np.unwrap(np.angle(values)))
    result = magnitude * np.exp(1j * phase)
    return np.where(frequency == 0, result.real, result)


class Channel:
    def __init__(self, parameters, leakage=None, dark_shot=False):
        """`leakage` is the dark current that the compensator returns, or None with the compensator off.
        `dark_shot` adds the full shot noise of that current at in."""
        self.p = parameters
        self.leakage = leakage
        self.dark_shot = dark_shot
        if leakage is not None:
            if "leakage" not in parameters:
                raise ValueError("the parameters hold no compensator runs")
            currents = parameters["leakage"]["current"]
            if not min(currents) <= leakage <= max(currents):
                raise ValueError(f"{leakage:g} A is outside the compensator's runs ({min(currents):g} to "
                                 f"{max(currents):g} A)")

    # blocks
    def gain(self, f):
        return interpolate(self.p["csa"]["gain"], f)

    def feedback(self, s):
        csa = self.p["csa"]
        return 1 / csa["feedback_resistance"] + s * csa["feedback_capacitance"]

    def shaper(self, f):
        return interpolate(self.p["shaper"]["response"], f)

    def noise_density(self, name, f):
        noise = self.p["noise"]
        return np.interp(np.log(f), np.log(noise["frequency"]), np.asarray(noise[name]))

    def compensator_weights(self):
        """Run indices and weights that give the held current, linear in current."""
        currents = np.asarray(self.p["leakage"]["current"])
        upper = int(np.clip(np.searchsorted(currents, self.leakage), 1, len(currents) - 1))
        share = float(np.clip((self.leakage - currents[upper - 1]) / (currents[upper] - currents[upper - 1]), 0, 1))
        return ((upper - 1, 1 - share), (upper, share))

    def compensator_gain(self, f):
        """Current into in per volt at csa_out, or 0 with the compensator off."""
        if self.leakage is None:
            return np.zeros(len(f))
        return sum(weight * interpolate(self.p["leakage"]["gain"][index], f)
                   for index, weight in self.compensator_weights())

    def compensator_noise(self, f):
        """Noise current density into in with the loop open, power linear in current."""
        leakage = self.p["leakage"]
        x = np.log(f)
        power = sum(weight * np.interp(x, np.log(leakage["frequency"]), np.asarray(leakage["noise"][index])) ** 2
                    for index, weight in self.compensator_weights())
        if self.dark_shot:
            power = power + 2 * ELECTRON * max(self.leakage, 0.0)
        return np.sqrt(power)

    # node equations
    def solve(self, f, cd, bootstrap, sources):
        """Node voltages for unit sources, one column each. `sources` maps a name to a right-hand side builder,
        and every source also sees the CSA's series input source `en` through A. The builders get the
        admittance from csa_out into in, which is Cf with Rf and the compensator's transconductance."""
        f = np.asarray(f, float)
        s = 2j * math.pi * f
        a = self.gain(f)
        yf = self.feedback(s)
        g = self.compensator_gain(f)
        follower = self.p["follower"]
        cc = self.p["coupling_capacitance"]

        y = np.zeros((len(f), NODES, NODES), complex)

        def branch(n1, n2, admittance):
            y[:, n1, n1] += admittance
            if n2 is not None:
                y[:, n2, n2] += admittance
                y[:, n1, n2] -= admittance
                y[:, n2, n1] -= admittance

        # CSA: its input device, and Cf with Rf to an output at -A (v(in) + en), which also drives the compensator
        y[:, IN, IN] += interpolate(self.p["csa"]["input_admittance"], f) + yf * (1 + a) + g * a
        branch(IN, FG, s * cc)

        # follower two-port at fg and bsout
        y[:, FG, FG] += interpolate(follower["y_gg"], f)
        y[:, FG, BS] += interpolate(follower["y_gb"], f)
        y[:, BS, FG] += interpolate(follower["y_bg"], f)
        y[:, BS, BS] += interpolate(follower["y_bb"], f)

        # detector and board
        bond = 1 / (BOND_R + s * BOND_L)
        branch(IN, None, s * PAD)
        branch(BS, None, s * PAD)
        branch(IN, NEAR, bond)
        branch(BS, BOARD, bond)
        branch(NEAR, FAR, s * cd + 1 / DETECTOR_R)
        branch(BOARD, FAR, s * BOARD_C)
        branch(FAR, None, s * FAR_C)
        # the far node's bias follows the board side, so its resistor carries (v(far) - v(board)) / R
        y[:, FAR, FAR] += 1 / FAR_R
        y[:, FAR, BOARD] -= 1 / FAR_R
        if not bootstrap:
            y[:, FAR, :] = 0
            y[:, FAR, FAR] = 1

        rhs = np.zeros((len(f), NODES, len(sources)), complex)
        for column, build in enumerate(sources.values()):
            build(rhs[:, :, column], a, yf + g)
        if not bootstrap:
            rhs[:, FAR, :] = 0
        voltages = np.linalg.solve(y, rhs)
        return s, a, voltages

    def outputs(self, f, cd, bootstrap, sources, series=None):
        """CSA and shaper outputs for each source. `series` names the source that is the CSA's own input voltage."""
        s, a, v = self.solve(f, cd, bootstrap, sources)
        names = list(sources)
        csa_out = np.empty((len(f), len(names)), complex)
        for column, name in enumerate(names):
            own = 1.0 if name == series else 0.0
            csa_out[:, column] = -a * (v[:, IN, column] + own)
        return csa_out, self.shaper(f)[:, None] * csa_out, v

    # signal
    @staticmethod
    def charge_source(rhs, a, yf):
        rhs[:, NEAR] = 1
        rhs[:, FAR] = -1

    def signal(self, f, cd, bootstrap):
        """CSA output and shaper output per ampere of charge current."""
        csa, out, _ = self.outputs(f, cd, bootstrap, {"charge": self.charge_source})
        return csa[:, 0], out[:, 0]

    def waveform(self, cd, bootstrap, shape):
        """Time, CSA output and shaper output for a charge of 1 C arriving at START, by inverse FFT."""
        count = int(round(WINDOW / TIME_STEP))
        f = np.fft.rfftfreq(count, TIME_STEP)
        s = 2j * math.pi * f
        if shape == "rectangle":
            width = 5e-9
            with np.errstate(invalid="ignore", divide="ignore"):
                current = np.where(f > 0, (1 - np.exp(-s * width)) / (s * width), 1.0)
        elif shape == "csi":
            current = 1 / (1 + s * CSI_TAU)
        else:
            raise ValueError(shape)
        current = current * np.exp(-s * START)
        csa, out = self.signal(f, cd, bootstrap)
        time = np.arange(count) * TIME_STEP
        return (time, np.fft.irfft(csa * current, count) / TIME_STEP,
                np.fft.irfft(out * current, count) / TIME_STEP)

    def peak(self, cd, bootstrap, shape="csi"):
        time, _, out = self.waveform(cd, bootstrap, shape)
        return pulse_peak(time, out, START)

    def retention(self, cd, bootstrap=True):
        return self.peak(cd, bootstrap)[0] / self.peak(0.0, bootstrap)[0]

    def rise_time(self, cd, bootstrap=True):
        """10-90% rise of the CSA output, as the rise bench measures it."""
        time, csa, _ = self.waveform(cd, bootstrap, "rectangle")
        return rise(time, csa, START)[0]

    def bootstrap_gain(self, cd, frequency):
        """Ab = v(far)/v(in), the share of the input swing that reaches the far side of Cd, for a current into in."""
        def into_input(rhs, a, yf):
            rhs[:, NEAR] = 1
        _, _, v = self.outputs(np.array([float(frequency)]), cd, True, {"test": into_input})
        return abs(v[0, FAR, 0] / v[0, IN, 0])

    # noise
    def noise_frequency(self):
        f = np.asarray(self.p["noise"]["frequency"])
        return f[(f >= NOISE_BAND[0]) & (f <= NOISE_BAND[1])]

    def output_noise(self, cd, bootstrap):
        """Output noise density (V/rtHz) of each block at the shaper output, and their frequencies."""
        f = self.noise_frequency()

        def current_into(node):
            def build(rhs, a, yf):
                rhs[:, node] = 1
            return build

        def series(rhs, a, yf):
            rhs[:, IN] = -a * yf

        # The follower's noise enters fg and bsout together: b at bsout with the correlated part c b at fg,
        # and the rest of the fg current on its own.
        follower = self.noise_density("follower_current", f) ** 2
        cross = self.noise_density("follower_cross_real", f) + 1j * self.noise_density("follower_cross_imag", f)
        with np.errstate(invalid="ignore", divide="ignore"):
            correlated = np.where(follower > 0, cross / follower, 0)
        alone = np.maximum(self.noise_density("fg_current", f) ** 2 - np.abs(correlated) ** 2 * follower, 0)

        def follower_pair(rhs, a, yf):
            rhs[:, FG] = correlated
            rhs[:, BS] = 1

        sources = {"csa_series": series, "input_current": current_into(IN), "fg_current": current_into(FG),
                   "follower": follower_pair}
        if self.leakage is not None:
            sources["compensator"] = current_into(IN)
        _, out, _ = self.outputs(f, cd, bootstrap, sources, series="csa_series")
        densities = {name: self.noise_density(name, f) for name in ("csa_series", "input_current")}
        densities["fg_current"] = np.sqrt(alone)
        densities["follower"] = np.sqrt(follower)
        if self.leakage is not None:
            densities["compensator"] = self.compensator_noise(f)
        parts = {name: np.abs(out[:, column]) * densities[name] for column, name in enumerate(sources)}
        parts["shaper_series"] = np.abs(self.shaper(f)) * self.noise_density("shaper_series", f)
        return f, parts

    def compensator_crossover(self, cd, bootstrap=True):
        """Frequency where the compensator's loop gain through the CSA falls to 1, or nan if it never
        reaches 1 between 0.01 Hz and 1 MHz."""
        f = np.logspace(-2, 6, 801)
        open_loop = Channel(self.p)

        def into_input(rhs, a, yf):
            rhs[:, IN] = 1
        csa, _, _ = open_loop.outputs(f, cd, bootstrap, {"test": into_input})
        loop = np.abs(self.compensator_gain(f) * csa[:, 0])
        above = np.nonzero(loop >= 1)[0]
        if len(above) == 0 or above[-1] == len(f) - 1:
            return float("nan")
        last = above[-1]
        x = np.interp(0.0, [np.log(loop[last + 1]), np.log(loop[last])], [np.log(f[last + 1]), np.log(f[last])])
        return float(np.exp(x))

    def enc(self, cd, bootstrap=True):
        """ENC in electrons for the 5 ns test charge, as the noise bench takes it, and each block's share of the
        output noise power."""
        f, parts = self.output_noise(cd, bootstrap)
        total = np.sqrt(sum(density ** 2 for density in parts.values()))
        volts_per_electron = self.peak(cd, bootstrap, "rectangle")[0] * ELECTRON
        power = {name: rms(f, density) ** 2 for name, density in parts.items()}
        shares = {name: 100 * value / sum(power.values()) for name, value in power.items()}
        return rms(f, total) / volts_per_electron, shares
