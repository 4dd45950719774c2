"""Model parameters from the block decks' figures and tables."""
import math

import numpy as np
from scipy.optimize import least_squares

from posnull_model import Buffer, Mirrors, ModelError, Noise, Setting, laplace, second_order, single_pole

# Poles and capacitances are fitted from 1 to 100 MHz, around the gain-10 bandwidth, and DC
# values are read at 100 kHz, above the servo and the 1/f corner and below every pole.
FIT_BAND = (1e6, 1e8)
DC_HZ = 1e5


def same_grid(frequency, other):
    return len(frequency) == len(other) and np.allclose(frequency, other)


def band(frequency, low, high):
    chosen = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(chosen) < 3:
        raise ModelError(f"fewer than 3 points from {low:g} to {high:g} Hz")
    return chosen


def value_at(frequency, response, at_hz):
    if at_hz < frequency[0] or at_hz > frequency[-1]:
        raise ModelError(f"{at_hz:g} Hz outside the table")
    logs = np.log(frequency)
    return (np.interp(math.log(at_hz), logs, np.real(response))
            + 1j * np.interp(math.log(at_hz), logs, np.imag(response)))


def relative_fit(frequency, response, shape, start):
    chosen = band(frequency, *FIT_BAND)
    frequency, response = frequency[chosen], response[chosen]

    def residual(parameters):
        error = shape(frequency, *parameters) / response - 1
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, start, x_scale="jac")
    if not result.success:
        raise ModelError(f"fit failed: {result.message}")
    return result.x


def fit_pole(frequency, response):
    """gain / (1 + s / (2 pi pole)) fitted to response; returns gain and pole in Hz."""
    gain = value_at(frequency, response, DC_HZ).real
    middle = value_at(frequency, response, math.sqrt(FIT_BAND[0] * FIT_BAND[1]))
    lag = -math.atan2(middle.imag * np.sign(gain), abs(middle.real))
    start = math.sqrt(FIT_BAND[0] * FIT_BAND[1]) / math.tan(lag) if lag > 0.01 else 10 * FIT_BAND[1]

    def shape(frequency, log_pole):
        return single_pole(frequency, gain, math.exp(log_pole))

    (log_pole,) = relative_fit(frequency, response, shape, [math.log(start)])
    return gain, math.exp(log_pole)


def fit_second_order(frequency, response):
    gain = value_at(frequency, response, DC_HZ).real

    def shape(frequency, log_natural, log_quality):
        return second_order(frequency, gain, math.exp(log_natural), math.exp(log_quality))

    log_natural, log_quality = relative_fit(frequency, response, shape, [math.log(2 * FIT_BAND[1]), 0.0])
    return gain, math.exp(log_natural), math.exp(log_quality)


def fit_lead_lag(frequency, impedance):
    """R (1 + s / (2 pi zero)) / (1 + s / (2 pi pole)), R read at DC_HZ."""
    resistance = value_at(frequency, impedance, DC_HZ).real

    def shape(frequency, log_zero, log_pole):
        s = laplace(frequency)
        return resistance * (1 + s / math.exp(log_zero)) / (1 + s / math.exp(log_pole))

    start = 2 * math.pi * FIT_BAND[1]
    log_zero, log_pole = relative_fit(frequency, impedance, shape, [math.log(start), math.log(2 * start)])
    return resistance, math.exp(log_zero) / (2 * math.pi), math.exp(log_pole) / (2 * math.pi)


def fit_lagging_capacitance(frequency, admittance):
    """s C / (1 + s / (2 pi pole))."""
    start = value_at(frequency, admittance, FIT_BAND[0]).imag / (2 * math.pi * FIT_BAND[0])
    if start <= 0:
        raise ModelError("feedthrough is not capacitive")

    def shape(frequency, log_c, log_pole):
        return laplace(frequency) * single_pole(frequency, math.exp(log_c), math.exp(log_pole))

    log_c, log_pole = relative_fit(frequency, admittance, shape, [math.log(start), math.log(FIT_BAND[1])])
    return math.exp(log_c), math.exp(log_pole)


def fit_stage(frequency, admittance):
    """C and lag of s C (1 + s lag), least squares over the fit band."""
    chosen = band(frequency, *FIT_BAND)
    omega = 2 * math.pi * frequency[chosen]
    capacitance = float(np.sum(omega * admittance[chosen].imag) / np.sum(omega * omega))
    if capacitance <= 0:
        raise ModelError("Z is not capacitive")
    # the real part is -w^2 C lag
    lag = float(-np.sum(omega ** 2 * admittance[chosen].real) / np.sum(omega ** 4)) / capacitance
    return capacitance, lag


def fit_branch(frequency, admittance):
    """Series R and C of an admittance s C / (1 + s R C)."""
    low = value_at(frequency, admittance, FIT_BAND[0])
    start_c = low.imag / (2 * math.pi * FIT_BAND[0])
    if start_c <= 0:
        raise ModelError("zcomp branch is not capacitive")
    high = 1 / value_at(frequency, admittance, FIT_BAND[1])

    def shape(frequency, log_r, log_c):
        s = laplace(frequency)
        capacitance = math.exp(log_c)
        return s * capacitance / (1 + s * math.exp(log_r) * capacitance)

    log_r, log_c = relative_fit(frequency, admittance, shape,
                                [math.log(max(high.real, 1.0)), math.log(start_c)])
    return math.exp(log_r), math.exp(log_c)


def crossover(frequency, loop):
    """Unity crossing of a falling loop gain and its phase margin in degrees."""
    magnitude = np.abs(loop)
    falling = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(falling) == 0:
        raise ModelError("servo loop gain never crosses unity")
    index = falling[0]
    fraction = math.log(magnitude[index]) / math.log(magnitude[index] / magnitude[index + 1])
    log_f = math.log(frequency[index]) + fraction * math.log(frequency[index + 1] / frequency[index])
    at = value_at(frequency, loop, math.exp(log_f))
    return math.exp(log_f), 180 + math.degrees(math.atan2(at.imag, at.real))


def buffer(figures, gain_table, inn_table, servo_table):
    frequency, gain = gain_table
    frequency_inn, inn = inn_table
    if not same_grid(frequency, frequency_inn):
        raise ModelError("core tables differ in frequency")
    b0, natural, quality = fit_second_order(frequency, gain["b"])
    rinv, rinv_zero, rinv_pole = fit_lead_lag(frequency, inn["zinn"])

    sensed = inn["sp"] - inn["sn"]
    sensed_dc, sense_hz, sense_quality = fit_second_order(frequency, sensed)

    # Z current with nothing drawn from INN, per volt at INN and referred back through K. Both
    # followers' currents move with INP here, so it is taken after the mirrors.
    cinn, feed_hz = fit_lagging_capacitance(frequency, gain["fz"] / (inn["kz"] * gain["b"]))

    servo_frequency, servo = servo_table
    fc, margin = crossover(servo_frequency, servo["loop"])
    loop_dc = abs(servo["loop"][0])
    parameters = Buffer(
        gain=b0, natural_hz=natural, quality=quality,
        rinv=rinv, rinv_zero_hz=rinv_zero, rinv_pole_hz=rinv_pole, cinn=cinn, feed_hz=feed_hz,
        split_p=value_at(frequency, inn["sp"], DC_HZ).real / sensed_dc,
        split_n=value_at(frequency, inn["sn"], DC_HZ).real / sensed_dc,
        sense_hz=sense_hz, sense_quality=sense_quality, loop_dc=loop_dc, crossover_hz=fc,
        offset=figures["vos_v"], raw_offset=figures["raw_v"])
    return parameters, margin


def mirrors(figures, table):
    frequency, columns = table
    gain_p, natural_p, quality_p = fit_second_order(frequency, columns["kp"])
    gain_n, natural_n, quality_n = fit_second_order(frequency, columns["kn"])
    return Mirrors(gain_p=gain_p, natural_p_hz=natural_p, quality_p=quality_p,
                   gain_n=gain_n, natural_n_hz=natural_n, quality_n=quality_n,
                   offset_current=figures["dz_a"])


def setting(gain, r1, r2, tz_table, obuf_table):
    frequency, columns = tz_table
    frequency_obuf, obuf = obuf_table
    if not same_grid(frequency, frequency_obuf):
        raise ModelError("tz and obuf tables differ in frequency")
    stage = 1 / columns["zp"]
    rt = 1 / stage[0].real
    cp, lag = fit_stage(frequency, stage)
    rz, cz = fit_branch(frequency, 1 / columns["zt"] - stage)
    a, output_hz = fit_pole(frequency, obuf["a"])
    if rt <= 0 or cp <= 0 or a <= 0:
        raise ModelError(f"gain {gain}: Rt {rt:g}, Cp {cp:g} or A {a:g} not positive")
    return Setting(gain=gain, r1=r1, r2=r2, rt=rt, rz=rz, cz=cz, cp=cp, lag=lag, a=a, output_hz=output_hz)


def noise(buffer_table, mirror_table, output_table, temperature):
    frequency, buffer_columns = buffer_table
    for other, _ in (mirror_table, output_table):
        if not same_grid(frequency, other):
            raise ModelError("noise tables differ in frequency")
    densities = [buffer_columns["inoise_spectrum"], mirror_table[1]["onoise_spectrum"],
                 output_table[1]["onoise_spectrum"]]
    if any(np.any(density <= 0) for density in densities):
        raise ModelError("noise density not positive")
    return Noise(frequency, *densities, temperature=temperature)
