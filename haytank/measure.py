"""Edge, frequency, phase, power and spectrum measurements on simulated waveforms."""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_table(path, names=None):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    header = [name.lower() for name in lines[0]]
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header {header}")
    table = {name: data[:, index] for index, name in enumerate(header)}
    for name in names or []:
        if name.lower() not in table:
            raise MeasureError(f"{path} has no column {name}")
    return table


def waveform(time, value):
    """Checked float arrays of one waveform."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two or more points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasureError("waveform holds a non-finite value")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated."""
    time, value = waveform(time, value)
    value = value - level
    if edge == "rise":
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    elif edge == "fall":
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, level, start=0.0, least_cycles=3):
    """Mean frequency from rising crossings after start."""
    edges = crossings(time, value, level, "rise")
    edges = edges[edges >= start]
    if edges.size < least_cycles + 1:
        raise MeasureError(f"only {edges.size} rising edges after {start:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_errors(ref_edges, fb_edges):
    """fb edge minus ref edge, pairing each ref edge with the nearest fb edge.

    A ref edge with no fb edge within half a reference period is a missing
    edge, which fails rather than pairing across cycles.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size < 2 or fb_edges.size < 1:
        raise MeasureError("too few edges to pair")
    if not np.all(np.isfinite(ref_edges)) or not np.all(np.isfinite(fb_edges)):
        raise MeasureError("edge list holds a non-finite time")
    period = np.median(np.diff(ref_edges))
    errors = []
    for edge in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if abs(nearest - edge) > period / 2:
            raise MeasureError(f"no fb edge within half a period of the ref edge at {edge:.4g} s")
        errors.append(nearest - edge)
    return np.array(errors)


def peak_magnitude(values):
    """Largest magnitude, whatever its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values")
    return float(np.max(np.abs(values)))


def mean_over(time, value, start, stop):
    """Time average of value over [start, stop], by the trapezoid rule."""
    time, value = waveform(time, value)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


def supply_power(time, source_current, vdd, start, stop):
    """Power drawn from a supply source; ngspice gives a delivering source negative current."""
    return -vdd * mean_over(time, source_current, start, stop)


def duty_cycle(time, positive, negative, start=0.0):
    """Share of each whole period that positive is above negative, averaged."""
    difference = np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float)
    rises = crossings(time, difference, 0.0, "rise")
    falls = crossings(time, difference, 0.0, "fall")
    rises = rises[rises >= start]
    if rises.size < 2:
        raise MeasureError("no whole period")
    highs = []
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if fall.size != 1:
            raise MeasureError(f"period from {first:.4g} s has {fall.size} falling edges")
        highs.append((fall[0] - first) / (second - first))
    return float(np.mean(highs))


def spur_dbc(time, value, carrier, offset, start=0.0):
    """Level of the tone at carrier + offset and carrier - offset, the larger, relative to the carrier.

    The waveform is resampled onto a uniform grid over a whole number of
    offset periods and windowed, so the bins fall on the tones.
    """
    time, value = waveform(time, value)
    if start < time[0]:
        raise MeasureError(f"start {start:g} s lies before the run, which begins at {time[0]:g} s")
    span = time[-1] - start
    periods = int(np.floor(span * offset))
    if periods < 4:
        raise MeasureError("fewer than four offset periods to analyse")
    length = periods / offset
    points = int(2 ** np.ceil(np.log2(length * carrier * 16)))
    grid = start + np.arange(points) * (length / points)
    samples = np.interp(grid, time, value)
    samples = (samples - samples.mean()) * np.hanning(points)
    spectrum = np.abs(np.fft.rfft(samples))
    resolution = 1.0 / length

    def tone(frequency_hz):
        centre = int(round(frequency_hz / resolution))
        if centre + 2 >= spectrum.size or centre < 2:
            raise MeasureError(f"{frequency_hz:g} Hz lies outside the spectrum")
        return np.sqrt(np.sum(spectrum[centre - 1:centre + 2] ** 2))

    # A stopped or mistuned oscillator leaves little power at the carrier bin
    main = tone(carrier)
    if main ** 2 < 0.5 * np.sum(spectrum ** 2):
        raise MeasureError(f"no carrier at {carrier:g} Hz")
    side = max(tone(carrier + offset), tone(carrier - offset))
    return float(20 * np.log10(side / main))


# Tones over whole cycles

def uniform(time, value, start, stop, points):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two or more points")
    if not np.all(np.isfinite(value)):
        raise MeasureError("waveform holds a non-finite value")
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, value)


def periodic_part(time, value, frequency, start, cycles):
    """Samples over whole cycles less the drift from the first cycle's mean to the last one's."""
    if cycles < 2:
        raise MeasureError("at least two whole cycles are needed")
    points = 64 * cycles
    grid, samples = uniform(time, value, start, start + cycles / frequency, points)
    first = samples[:64].mean()
    last = samples[-64:].mean()
    slope = (last - first) * frequency / (cycles - 1)
    return grid, samples - slope * (grid - start)


def ripple_peak_to_peak(time, value, frequency, start, cycles):
    """Peak-to-peak over whole cycles, drift taken out."""
    _, residue = periodic_part(time, value, frequency, start, cycles)
    return float(residue.max() - residue.min())


def tone_amplitude(time, value, frequency, start, cycles):
    """Peak amplitude of the tone at frequency over whole cycles, drift taken out."""
    grid, residue = periodic_part(time, value, frequency, start, cycles)
    phasor = np.exp(-2j * np.pi * frequency * (grid - start))
    return float(2 * abs(np.mean(residue * phasor)))


def reference_spur_dbc(kvco_hz_per_volt, amplitude_volt, reference_hz=250e6):
    """Narrowband FM sideband of a sinusoidal vctrl ripple at the reference frequency."""
    if kvco_hz_per_volt <= 0 or amplitude_volt <= 0 or reference_hz <= 0:
        raise MeasureError("gain, ripple and reference must be positive")
    return 20 * math.log10(kvco_hz_per_volt * amplitude_volt / (2 * reference_hz))
