"""Read-noise estimate of the column, in electrons at the photodiode.

The estimate adds five terms in power. The chain terms come from the .noise
spectrum of the column line with the reset device off: the difference of two
samples 1 ms apart weights the spectrum by 4 sin^2(pi f T), which is the
flicker term below 20 kHz and twice the integrated noise above it. The reset
term is k kT Cfb for each of the two releases that a read contains, with
k = 1 + tau_loop / tau_freeze, tau_loop taken with S1 open as it is during the
release, and tau_freeze the value of R(M4) Cfb at which it grows faster than
1 ns per ns. The hold term is kT/C of the three switch openings on the 1 pF
hold capacitors. The filter term is the switched-capacitor filters' own kT/C:
each share moves a held node by kT Cs / Ch^2 in variance, one share falls
between a release and the next transfer, and the held node reaches the column
line through the gain that the bench measures at 1 kHz. Every term is referred
to the photodiode through the feedback capacitance fitted from the bench's own
AC run.

Beside the estimate the script prints the freeze of the reset noise in time,
from RST starting to fall, and the column line's response to each supply at
1 kHz in the readout state, referred to the photodiode in electrons per mV.
The bench writes those responses next to the noise spectra.
"""

import os
import re
import sys

import numpy as np

from loop import loop_from_integrator, phase_margin, read_ac
from waveform import MeasurementError, crossing, read_table, report, run

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
FRAME_S = 1e-3
SPLIT_HZ = 20e3
HOLD_EVENTS = 3
HOLD_CAPACITANCE = 1e-12
GROUPS = {"pixel": "xpixel0", "load": "xload", "bias": "xbias", "dds": "xdds"}
PHOTO_AMPS_PER_VOLT = 1e-12
SHARES_PER_FRAME = 1
# held capacitance (with the 32 cascode gates on VCN) and sample capacitance of
# each filter, typical, from column_bias
FILTERS = {"vbp": (10.12e-12, 295e-15), "vcn": (5.32e-12, 249e-15)}
TERMS = ["reset_e", "chain_white_e", "chain_flicker_e", "hold_e", "filter_e"]
# RST_IN falls at cycle 26 of the row and RST_END rises at cycle 58. A freeze
# that the RST_END edge itself trips lands a few ns either side of the window's
# end, so the last 20 ns count as cut.
RELEASE_WINDOW_S = (58 - 26) * 50e-9
EDGE_GUARD_S = 20e-9
SUPPLY_HZ = 1e3
SUPPLIES = ["vddd", "vdda"]


def read_raw_ascii(path):
    """Vectors of an ngspice ASCII rawfile with one real plot."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise MeasurementError(f"{path} is not an ngspice ASCII rawfile") from error
    names = [lines[start + index].split()[1] for index in range(count)]
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError as error:
            raise MeasurementError(f"{path}: bad value line '{line}'") from error
    if len(numbers) != count * points:
        raise MeasurementError(f"{path}: {len(numbers)} values, expected {count * points}")
    table = np.array(numbers).reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


def device_totals(vectors):
    """Each device's total output noise density, without its mechanism entries.

    ngspice names a device's total onoise.DEVICE (onoise_DEVICE for simple
    elements) and each mechanism the same name with a suffix after a dot or an
    underscore.
    """
    names = {name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"}
    totals = {}
    for name in names:
        if any(separator in name and name.rsplit(separator, 1)[0] in names for separator in "._"):
            continue
        totals[name] = vectors[name]
    if not totals:
        raise MeasurementError("the noise spectra hold no device contributions")
    return totals


def weighted_power(frequency, density):
    """Variance of the difference of two samples FRAME_S apart, split at SPLIT_HZ."""
    power = density**2
    fine = np.arange(frequency[0], min(SPLIT_HZ, frequency[-1]), 1.0)
    interpolated = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(np.maximum(power, 1e-300))))
    low = np.trapezoid(interpolated * 4 * np.sin(np.pi * fine * FRAME_S) ** 2, fine)
    above = frequency >= SPLIT_HZ
    high = 2 * np.trapezoid(power[above], frequency[above])
    return low, high


def release_freeze(time, level, ladder_levels, conductance, capacitance):
    """R(M4) Cfb and the time at which it starts to grow faster than real time."""
    order = np.argsort(ladder_levels)
    levels, values = np.asarray(ladder_levels)[order], np.asarray(conductance)[order]
    usable = values > 0
    if usable.sum() < 3:
        raise MeasurementError("fewer than three RST levels give a positive M4 conductance")
    levels, values = levels[usable], values[usable]
    if np.any(np.diff(np.log(values)) <= 0):
        raise MeasurementError("M4 conductance does not rise with RST")
    start = int(np.argmax(level))
    time, level = time[start:], level[start:]
    inside = (level >= levels[0]) & (level <= levels[-1])
    if inside.sum() < 3:
        raise MeasurementError("the release does not pass through the RST ladder")
    time, level = time[inside], level[inside]
    tau = capacitance / np.exp(np.interp(level, levels, np.log(values)))
    growth = np.gradient(tau, time)
    frozen = np.nonzero(growth >= 1)[0]
    if frozen.size == 0:
        raise MeasurementError("R(M4) Cfb never grows faster than real time along the ladder")
    return float(tau[frozen[0]]), float(time[frozen[0]])


def freeze_time_constant(time, level, ladder_levels, conductance, capacitance):
    """R(M4) Cfb at the moment it starts to grow faster than real time."""
    return release_freeze(time, level, ladder_levels, conductance, capacitance)[0]


def fall_start(time, level):
    """Time at which RST leaves its high level, taken at 95 % of its peak."""
    start = int(np.argmax(level))
    peak = float(level[start])
    if peak <= 0:
        raise MeasurementError("RST never rises in the release waveform")
    return crossing(time, level, 0.95 * peak, rising=False, after=time[start])


def freezes_before_end(delay):
    """Whether a freeze this long after RST starts to fall comes before RST_END cuts it."""
    return delay < RELEASE_WINDOW_S - EDGE_GUARD_S


def supply_electrons_per_mv(frequency, response, cfb):
    """Column-line response to a supply at SUPPLY_HZ, in electrons at the photodiode per mV."""
    if not frequency[0] <= SUPPLY_HZ <= frequency[-1]:
        raise MeasurementError(f"the supply run does not cover {SUPPLY_HZ:g} Hz")
    magnitude = np.exp(np.interp(np.log(SUPPLY_HZ), np.log(frequency),
                                 np.log(np.maximum(np.abs(response), 1e-300))))
    return float(magnitude * 1e-3 * cfb / ELECTRON)


def filter_variance(kt, held, sample):
    """Variance that a switched-capacitor filter adds to its held node over one frame."""
    return SHARES_PER_FRAME * kt * sample / held**2


def estimate(spectra, loop_response, release_response, held_gains, ladder, release, temperature_c):
    """Every noise term in electrons, and the quantities behind them."""
    kelvin = temperature_c + 273.15
    kt = BOLTZMANN * kelvin
    frequency_ac, response = loop_response
    admittance = 1 / response[0]
    cfb = admittance.imag / (2 * np.pi * frequency_ac[0])
    if cfb <= 0:
        raise MeasurementError("the readout run shows no feedback capacitance")
    margin, _ = phase_margin(frequency_ac, loop_from_integrator(frequency_ac, response))
    frequency_release, response_release = release_response
    release_margin, unity = phase_margin(
        frequency_release, loop_from_integrator(frequency_release, response_release, cfb))
    tau_loop = 1 / (2 * np.pi * unity)

    frequency = spectra["frequency"]
    low, high = weighted_power(frequency, spectra["onoise_spectrum"])
    to_electrons = cfb / ELECTRON
    figures = {
        "chain_flicker_e": np.sqrt(low) * to_electrons,
        "chain_white_e": np.sqrt(high) * to_electrons,
    }

    groups = {name: 0.0 for name in list(GROUPS) + ["other"]}
    for name, density in device_totals(spectra).items():
        group = next((key for key, tag in GROUPS.items() if tag in name.lower()), "other")
        groups[group] += sum(weighted_power(frequency, density))
    for group, power in groups.items():
        figures[f"chain_{group}_e"] = np.sqrt(power) * to_electrons

    levels = [level for level, _ in ladder]
    conductance = [(1 / response_at[0]).real for _, (_, response_at) in ladder]
    tau_freeze, frozen_at = release_freeze(release[0], release[1], levels, conductance, cfb)
    freeze_delay = frozen_at - fall_start(release[0], release[1])
    factor = 1 + tau_loop / tau_freeze
    figures["reset_e"] = np.sqrt(2 * factor * kt * cfb) / ELECTRON
    figures["hold_e"] = np.sqrt(HOLD_EVENTS * kt / HOLD_CAPACITANCE) * to_electrons
    filter_power = 0.0
    for node, (held, sample) in FILTERS.items():
        if node not in held_gains:
            raise MeasurementError(f"no transfer from the held {node} to the column line")
        part = held_gains[node] ** 2 * filter_variance(kt, held, sample)
        figures[f"filter_{node}_e"] = np.sqrt(part) * to_electrons
        filter_power += part
    figures["filter_e"] = np.sqrt(filter_power) * to_electrons

    figures["read_noise_e"] = np.sqrt(sum(figures[term] ** 2 for term in TERMS))
    figures.update({
        "reset_factor": factor,
        "tau_loop_ns": tau_loop * 1e9,
        "tau_freeze_ns": tau_freeze * 1e9,
        "freeze_ns": freeze_delay * 1e9,
        "freeze_before_end": float(freezes_before_end(freeze_delay)),
        "cfb_ff": cfb * 1e15,
        "gain_col_uv_per_e": ELECTRON / cfb * 1e6,
        "ctia_pm_readout_deg": margin,
        "ctia_pm_release_deg": release_margin,
    })
    return figures


def read_transimpedance(path):
    """Column-line response per ampere of photocurrent from an AC run."""
    frequency, response = read_ac(path)
    return frequency, response / PHOTO_AMPS_PER_VOLT


def held_gain(path):
    """Column-line volts per volt of a held bias node, at the lowest frequency."""
    frequency, response = read_ac(path)
    return float(np.abs(response[0]))


def read_supplies(folder):
    """Column-line response to each supply, from supply_NAME.txt in the bench's folder."""
    return {name: read_ac(os.path.join(folder, f"supply_{name}.txt")) for name in SUPPLIES}


def main(arguments):
    if len(arguments) < 10:
        raise MeasurementError("usage: noise.py TEMP_C SPECTRA_RAW RELEASE CTIA_OFF CTIA_RELEASE "
                               "HELD_VBP HELD_VCN LADDER_LEVEL ... (supply_vddd.txt and "
                               "supply_vdda.txt beside SPECTRA_RAW)")
    temperature = float(arguments[0])
    spectra = read_raw_ascii(arguments[1])
    if "frequency" not in spectra or "onoise_spectrum" not in spectra:
        raise MeasurementError(f"{arguments[1]} holds no noise spectrum")
    release_table = read_table(arguments[2], 2)
    loop_response = read_transimpedance(arguments[3])
    release_response = read_transimpedance(arguments[4])
    held_gains = {"vbp": held_gain(arguments[5]), "vcn": held_gain(arguments[6])}
    ladder = []
    for path in arguments[7:]:
        match = re.search(r"ladder_([0-9.]+)\.txt$", path)
        if not match:
            raise MeasurementError(f"{path}: ladder files are named ladder_LEVEL.txt")
        ladder.append((float(match.group(1)), read_transimpedance(path)))
    supply_responses = read_supplies(os.path.dirname(arguments[1]))

    print("noise: estimate from .noise of the chain plus reset and hold kT/C added analytically", file=sys.stderr)
    figures = estimate(spectra, loop_response, release_response, held_gains, ladder,
                       (release_table[:, 0], release_table[:, 1]), temperature)
    for term in TERMS:
        print(f"noise: {term} {figures[term]:.1f} e-", file=sys.stderr)
    print(f"noise: freeze {figures['freeze_ns']:.0f} ns after RST starts to fall", file=sys.stderr)

    for name, (frequency, response) in supply_responses.items():
        figures[f"{name}_e_per_mv"] = supply_electrons_per_mv(frequency, response, figures["cfb_ff"] * 1e-15)
        print(f"noise: {name} {figures[f'{name}_e_per_mv']:.3f} e- per mV at 1 kHz", file=sys.stderr)
    report(figures)


if __name__ == "__main__":
    run(main)
