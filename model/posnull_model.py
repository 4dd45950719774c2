"""Behavioural model of posnull, with every parameter taken from the block decks of one corner."""
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.integrate import trapezoid

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15

# frequency grid of the ac bench: 100 Hz to 1 GHz, 40 points a decade
FREQUENCY = np.logspace(2, 9, 7 * 40 + 1)
REFERENCE_HZ = 1e3


class ModelError(Exception):
    """A parameter or a response that the model cannot use, named in the message."""


def laplace(frequency):
    return 2j * math.pi * np.asarray(frequency, dtype=float)


def single_pole(frequency, gain, pole_hz):
    return gain / (1 + laplace(frequency) / (2 * math.pi * pole_hz))


def second_order(frequency, gain, natural_hz, quality):
    s = laplace(frequency) / (2 * math.pi * natural_hz)
    return gain / (1 + s / quality + s * s)


def parallel(*impedances):
    return 1 / sum(1 / impedance for impedance in impedances)


@dataclass
class Buffer:
    """Input buffer and servo, from the core deck."""
    gain: float              # INP to INN, servo open, from behind the 1 kohm source
    natural_hz: float        # its second-order roll-off
    quality: float
    rinv: float              # output resistance at INN, servo open
    rinv_zero_hz: float      # Rinv rises towards the level shifters' resistance above its zero
    rinv_pole_hz: float
    cinn: float              # capacitance at INN inside the sensing, charged through the followers
    feed_hz: float           # pole of that charging current
    split_p: float           # share of the INN current in DP and in DN (DN's is negative)
    split_n: float
    sense_hz: float          # second-order roll-off of the drains' share
    sense_quality: float
    loop_dc: float           # servo loop gain at low frequency
    crossover_hz: float      # servo crossover
    offset: float            # INN - INP with the servo closed
    raw_offset: float        # INN - INP with SEN low

    def open_gain(self, frequency):
        return second_order(frequency, self.gain, self.natural_hz, self.quality)

    def servo_loop(self, frequency):
        # integrator with finite DC gain, crossing unity at crossover_hz
        return single_pole(frequency, self.loop_dc, self.crossover_hz / self.loop_dc)

    def closed_gain(self, frequency):
        loop = self.servo_loop(frequency)
        return (self.open_gain(frequency) + loop) / (1 + loop)

    def inverting_impedance(self, frequency, servo=True):
        s = laplace(frequency)
        impedance = (self.rinv * (1 + s / (2 * math.pi * self.rinv_zero_hz))
                     / (1 + s / (2 * math.pi * self.rinv_pole_hz)))
        if servo:
            impedance = impedance / (1 + self.servo_loop(frequency))
        return impedance

    def sensing(self, frequency):
        return second_order(frequency, 1.0, self.sense_hz, self.sense_quality)

    def feedthrough(self, frequency):
        """Sensed current per volt at INN with nothing drawn from INN."""
        return laplace(frequency) * single_pole(frequency, self.cinn, self.feed_hz)


@dataclass
class Mirrors:
    """tz mirrors: Z current per current into DP and out of DN, each with two poles (its diode
    and its output cascode), from the tz deck."""
    gain_p: float
    natural_p_hz: float
    quality_p: float
    gain_n: float
    natural_n_hz: float
    quality_n: float
    offset_current: float    # net current into Z at equal DP and DN currents

    def ratio(self, buffer, frequency):
        """K: Z current per current drawn out of INN."""
        mirrored = (buffer.split_p * second_order(frequency, self.gain_p, self.natural_p_hz, self.quality_p)
                    + buffer.split_n * second_order(frequency, self.gain_n, self.natural_n_hz,
                                                    self.quality_n))
        return mirrored * buffer.sensing(frequency)

    def dc_ratio(self, buffer):
        return buffer.split_p * self.gain_p + buffer.split_n * self.gain_n


@dataclass
class Setting:
    """What changes with the gain pins: network, zcomp and the output stage's load."""
    gain: int
    r1: float
    r2: float                # includes the gain switch
    rt: float                # resistance at Z
    rz: float                # zcomp lead resistor
    cz: float                # zcomp capacitance in this setting
    cp: float                # everything else at Z
    lag: float               # obuf's input conductance falls as -w^2 cp lag behind its load
    a: float                 # obuf gain Z to OUT, 2 pF and the network on OUT
    output_hz: float         # obuf output pole

    @property
    def noise_gain(self):
        return 1 + self.r2 / self.r1

    def transimpedance(self, frequency):
        s = laplace(frequency)
        # Rt / (1 + s Rt Cz) when rz and cp are zero
        return parallel(self.rt + 0j, self.rz + 1 / (s * self.cz), 1 / (s * self.cp * (1 + s * self.lag)))

    def output_stage(self, frequency):
        return single_pole(frequency, self.a, self.output_hz)


@dataclass
class Noise:
    """Densities from .noise on the blocks, on their own frequency grid."""
    frequency: np.ndarray
    buffer: np.ndarray       # V/rtHz at INP, core alone with its servo closed and INN unloaded
    mirrors: np.ndarray      # A/rtHz into Z
    output: np.ndarray       # V/rtHz at OUT with Z held
    temperature: float       # C

    def at(self, frequency, density):
        frequency = np.asarray(frequency)
        if np.any(frequency < self.frequency[0]) or np.any(frequency > self.frequency[-1]):
            raise ModelError("noise asked outside the simulated band")
        return np.exp(np.interp(np.log(frequency), np.log(self.frequency), np.log(density)))


@dataclass
class Model:
    buffer: Buffer
    mirrors: Mirrors
    settings: dict = field(default_factory=dict)   # gain -> Setting
    noise: Noise = None

    def setting(self, gain):
        if gain in self.settings:
            return self.settings[gain]
        # a gain between the pins' settings: a tap at (gain - 1) R1 with the zcomp and output
        # stage of the setting below it
        below = [setting for setting in self.settings if setting <= gain]
        if not below:
            raise ModelError(f"no gain setting at or below {gain}")
        base = self.settings[max(below)]
        return Setting(gain, base.r1, (gain - 1) * base.r1, base.rt, base.rz, base.cz, base.cp,
                       base.lag, base.a, base.output_hz)

    def loop_terms(self, gain, frequency):
        setting = self.setting(gain)
        transimpedance = setting.transimpedance(frequency)
        forward = (setting.output_stage(frequency) * self.mirrors.ratio(self.buffer, frequency)
                   * transimpedance)
        load = setting.r2 + setting.noise_gain * self.buffer.inverting_impedance(frequency)
        return setting, forward, load, transimpedance

    def gain(self, gain, frequency=FREQUENCY):
        """Closed-loop gain OUT/INP: b T (G + Yf (R2 + G Zinn)) / (T + R2 + G Zinn), with Yf the
        sensed current per volt at INN when INN delivers none."""
        setting, forward, load, _ = self.loop_terms(gain, frequency)
        buffer = self.buffer.closed_gain(frequency)
        feedthrough = self.buffer.feedthrough(frequency) * load
        return buffer * forward * (setting.noise_gain + feedthrough) / (forward + load)

    def bandwidth(self, gain, frequency=FREQUENCY):
        return bandwidth(frequency, self.gain(gain, frequency))

    def dc_gain_error(self, gain):
        """Gain at REFERENCE_HZ against the nominal gain, in percent."""
        value = abs(self.gain(gain, np.array([REFERENCE_HZ]))[0])
        return 100 * (value / gain - 1)

    def residual_offset(self):
        """Input offset: the comparison pair's, plus the mirrors' current offset that the network
        carries through R1 parallel R2."""
        setting = self.setting(10)
        through_network = parallel(setting.r1, setting.r2) * self.mirrors.offset_current
        return self.buffer.offset + through_network / self.mirrors.dc_ratio(self.buffer)

    def offset_after(self, time):
        """Servo's error, decaying from the raw offset at the servo's crossover."""
        return settling(self.buffer.raw_offset, self.buffer.crossover_hz, time)

    def output_noise(self, gain, frequency):
        """Output density in V/rtHz: buffer, resistors, mirrors at Z, output stage."""
        if self.noise is None:
            raise ModelError("no noise densities")
        setting, forward, load, transimpedance = self.loop_terms(gain, frequency)
        closed = forward + load
        kelvin = self.noise.temperature + CELSIUS
        resistors = 4 * BOLTZMANN * kelvin * (1 / setting.r1 + 1 / setting.r2)
        terms = [
            np.abs(self.gain(gain, frequency)) ** 2 * self.noise.at(frequency, self.noise.buffer) ** 2,
            np.abs(setting.r2 * forward / closed) ** 2 * resistors,
            np.abs(setting.output_stage(frequency) * transimpedance * load / closed) ** 2
            * self.noise.at(frequency, self.noise.mirrors) ** 2,
            np.abs(load / closed) ** 2 * self.noise.at(frequency, self.noise.output) ** 2,
        ]
        return np.sqrt(sum(terms))

    def input_noise(self, gain, frequency):
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        return self.output_noise(gain, frequency) / np.abs(self.gain(gain, frequency))

    def integrated_noise(self, gain, low, high, points=400):
        frequency = np.logspace(math.log10(low), math.log10(high), points)
        return math.sqrt(trapezoid(self.output_noise(gain, frequency) ** 2, frequency))

    def sweep(self, gains):
        return {gain: self.bandwidth(gain) for gain in gains}


def bandwidth(frequency, response, reference_hz=REFERENCE_HZ):
    """-3 dB frequency against the gain at reference_hz, at the last falling crossing (as the ac
    bench measures it), interpolated in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    level = 20 * np.log10(np.abs(np.asarray(response)))
    if len(frequency) != len(level) or len(frequency) < 2:
        raise ModelError("response and frequency differ in length")
    if not np.all(np.isfinite(level)):
        raise ModelError("response is not finite")
    if reference_hz < frequency[0] or reference_hz > frequency[-1]:
        raise ModelError("reference frequency outside the response")
    corner = np.interp(math.log(reference_hz), np.log(frequency), level) - 3
    falling = np.nonzero((level[:-1] >= corner) & (level[1:] < corner))[0]
    if len(falling) == 0:
        raise ModelError("response never falls 3 dB below its reference")
    index = falling[-1]
    if frequency[index] < reference_hz:
        raise ModelError("response falls 3 dB below the reference frequency")
    fraction = (level[index] - corner) / (level[index] - level[index + 1])
    return math.exp(math.log(frequency[index])
                    + fraction * (math.log(frequency[index + 1]) - math.log(frequency[index])))


def settling(initial, crossover_hz, time):
    """e0 exp(-2 pi fc t): the comparison pair never slews, so the error decays at the
    crossover from the full raw offset."""
    return initial * math.exp(-2 * math.pi * crossover_hz * time)


def settling_time(initial, crossover_hz, within):
    if within <= 0 or crossover_hz <= 0:
        raise ModelError("settling needs a positive window and crossover")
    if abs(initial) <= within:
        return 0.0
    return math.log(abs(initial) / within) / (2 * math.pi * crossover_hz)
