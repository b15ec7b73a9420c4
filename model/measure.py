# Lane measurements

import math
from dataclasses import dataclass

import numpy as np

PRBS7_PERIOD = 127
PHASE_STEP = 0.5e-12


# Input checks

def _finite_vector(name, values, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} samples, needs at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def _bit_vector(name, values):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty one-dimensional bit array")
    if array.dtype.kind not in "biuf":
        raise ValueError(f"{name} must be numeric 0/1, got dtype {array.dtype}")
    if array.dtype.kind == "f" and not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} contains values other than 0 and 1")
    return array.astype(np.uint8)


def _time_vector(time):
    time = _finite_vector("time", time, minimum=2)
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase strictly")
    return time


# PRBS7

def prbs7(seed_state, count):
    """Bits of the x^7 + x^6 + 1 sequence, b[n] = b[n-6] ^ b[n-7].

    seed_state is the 7-bit register (1..127), bit 0 the newest bit. Each
    output bit is the bit shifted in at that step.
    """
    if isinstance(seed_state, bool) or not isinstance(seed_state, (int, np.integer)):
        raise TypeError("seed_state must be an integer")
    if not 1 <= seed_state <= 127:
        raise ValueError(f"seed_state {seed_state} is outside 1..127")
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
        raise ValueError(f"count {count} must be a non-negative integer")

    state = int(seed_state)
    bits = np.empty(int(count), dtype=np.uint8)
    for n in range(int(count)):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[n] = new
    return bits


def prbs7_streams(count, streams=4, seed_state=0x7F):
    """One PRBS7 per stream, stream k offset by k * 127 // streams bits."""
    if not 1 <= streams <= PRBS7_PERIOD:
        raise ValueError(f"streams {streams} is outside 1..127")
    offsets = [k * PRBS7_PERIOD // streams for k in range(streams)]
    long_run = prbs7(seed_state, max(offsets) + count)
    return np.array([long_run[offset:offset + count] for offset in offsets])


# Bit comparison

@dataclass(frozen=True)
class BitCheck:
    errors: int
    compared: int
    latency: int


def compare_bits(sent, received, max_latency):
    """Errors of received against sent at the single best latency.

    received[n] is taken to carry sent[n - latency]; both records have the
    same length. The latency (0..max_latency bits) with the fewest errors per
    compared bit holds for the whole record, and every compared bit counts.
    """
    sent = _bit_vector("sent", sent)
    received = _bit_vector("received", received)
    if received.size != sent.size:
        raise ValueError(f"received has {received.size} bits, sent has {sent.size}")
    if isinstance(max_latency, bool) or not isinstance(max_latency, (int, np.integer)):
        raise TypeError("max_latency must be an integer")

    # Keep at least half the record compared so a long latency cannot hide errors
    if not 0 <= max_latency <= sent.size // 2:
        raise ValueError(f"max_latency {max_latency} is outside 0..{sent.size // 2}")

    best = None
    for latency in range(int(max_latency) + 1):
        compared = sent.size - latency
        errors = int(np.count_nonzero(sent[:compared] != received[latency:]))
        if best is None or errors * best.compared < best.errors * compared:
            best = BitCheck(errors, compared, latency)
    return best


# Eye at the slicer

@dataclass(frozen=True)
class Eye:
    height: float
    width: float
    best_phase: float
    best_height: float
    sample_phase: float
    centre_phase: float = 0.5


def _eye_margins(time, volts, bits, ui, t0, phases):
    ones = bits == 1
    index = np.arange(bits.size)
    instants = t0 + (index[None, :] + phases[:, None]) * ui
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError("the bits extend beyond the waveform record")
    samples = np.interp(instants, time, volts)
    low_one = samples[:, ones].min(axis=1)
    high_zero = samples[:, ~ones].max(axis=1)
    return low_one, high_zero


def eye(time, volts, bits, ui, t0, sample_phase):
    """Decoded eye of one differential waveform against the sent bits.

    Bit n occupies [t0 + n*ui, t0 + (n+1)*ui) and phases are fractions of that
    interval. The height (V) is the lowest one minus the highest zero at
    sample_phase and is negative when the eye is closed. The width (UI) is the
    widest run of phases at which every one is above 0 V and every zero below,
    and centre_phase the middle of that run (NaN when the eye is closed).
    """
    time = _time_vector(time)
    volts = _finite_vector("volts", volts)
    if volts.size != time.size:
        raise ValueError(f"volts has {volts.size} samples, time has {time.size}")
    bits = _bit_vector("bits", bits)
    if bits.all() or not bits.any():
        raise ValueError("bits must contain both ones and zeros")
    if not (np.isfinite(ui) and ui > 0):
        raise ValueError(f"ui {ui} must be positive")
    if not np.isfinite(t0):
        raise ValueError("t0 must be finite")
    if not 0.0 <= sample_phase <= 1.0:
        raise ValueError(f"sample_phase {sample_phase} is outside 0..1")

    # Scan the UI on a grid no coarser than half a picosecond
    steps = max(2, math.ceil(ui / PHASE_STEP))
    phases = np.linspace(0.0, 1.0, steps + 1)
    low_one, high_zero = _eye_margins(time, volts, bits, ui, t0, phases)
    heights = low_one - high_zero
    margin = np.minimum(low_one, -high_zero)

    low_at, high_at = _eye_margins(time, volts, bits, ui, t0, np.array([sample_phase]))
    best = int(np.argmax(heights))
    width, centre = _widest_open_run(phases, margin)
    return Eye(
        height=float(low_at[0] - high_at[0]),
        width=width,
        best_phase=float(phases[best]),
        best_height=float(heights[best]),
        sample_phase=float(sample_phase),
        centre_phase=centre,
    )


def _widest_open_run(phases, margin):
    """Width of the widest open run of phases, and its middle (NaN when the eye is closed)."""
    open_points = margin > 0
    widest = 0.0
    centre = math.nan
    start = None
    for i in range(phases.size + 1):
        is_open = i < phases.size and open_points[i]
        if is_open and start is None:
            start = i
        if not is_open and start is not None:
            stop = i - 1
            left = phases[start] if start == 0 else _crossing(phases, margin, start - 1, start)
            right = phases[stop] if stop == phases.size - 1 else _crossing(phases, margin, stop, stop + 1)
            if right - left > widest:
                widest = right - left
                centre = (left + right) / 2
            start = None
    return float(widest), float(centre)


def _crossing(phases, margin, first, second):
    # Interpolate the margin's zero between two neighbouring grid points
    a, b = margin[first], margin[second]
    return phases[first] + (phases[second] - phases[first]) * a / (a - b)


def worst(values, key=None):
    """Index and value of the smallest entry (a field name picks it from each eye)."""
    values = list(values)
    if not values:
        raise ValueError("no values to compare")
    picked = [getattr(value, key) if key else value for value in values]
    picked = [float(value) for value in picked]
    if not all(math.isfinite(value) for value in picked):
        raise ValueError("cannot take the worst of NaN or infinite values")
    index = int(np.argmin(picked))
    return index, picked[index]


def worst_eye(eyes):
    """Smallest height and smallest width over several bits, each with its bit index."""
    eyes = list(eyes)
    height_bit, height = worst(eyes, "height")
    width_bit, width = worst(eyes, "width")
    return {"height": height, "height_bit": height_bit, "width": width, "width_bit": width_bit}


# Energy

def energy_per_bit(time, currents, volts, bits):
    """Supply energy per bit in joules, the integral of sum(V*I) over the record.

    currents has one row per supply, each the current the supply delivers to
    the circuit (out of its positive terminal). An ngspice source prints the
    opposite sign, so pass -i(vdd). volts gives each supply's voltage, either
    a constant or a waveform per row.
    """
    time = _time_vector(time)
    currents = np.atleast_2d(np.asarray(currents, dtype=float))
    if currents.ndim != 2 or currents.shape[1] != time.size:
        raise ValueError(f"currents of shape {currents.shape} do not match {time.size} time points")
    volts = np.asarray(volts, dtype=float)
    if volts.ndim == 0:
        volts = np.full(currents.shape[0], float(volts))
    if volts.ndim == 1:
        if volts.size != currents.shape[0]:
            raise ValueError(f"{volts.size} supply voltages for {currents.shape[0]} currents")
        volts = volts[:, None] * np.ones_like(currents)
    if volts.shape != currents.shape:
        raise ValueError(f"volts of shape {volts.shape} do not match currents {currents.shape}")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(volts))):
        raise ValueError("currents or volts contain NaN or infinite values")
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)) or bits <= 0:
        raise ValueError(f"bits {bits} must be a positive integer")

    power = (volts * currents).sum(axis=0)
    energy = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(time))
    return float(energy / bits)


# Eye opening factor

def eof(ones, zeros):
    """Eye opening factor of the multimode-signaling paper, Section IV-A.

    EOF = (H - sigma_H - (L + sigma_L)) / (H - L) from the levels sampled at
    the sampling instant. Sigma is the population standard deviation.
    """
    ones = _finite_vector("ones", ones, minimum=2)
    zeros = _finite_vector("zeros", zeros, minimum=2)
    high, low = ones.mean(), zeros.mean()
    if not high > low:
        raise ValueError(f"mean one level {high:g} is not above mean zero level {low:g}")
    return float((high - ones.std() - (low + zeros.std())) / (high - low))


# ngspice wrdata reader

def read_wrdata(path, names=None, single_scale=None):
    """Scale and vectors of an ngspice wrdata file.

    Plain wrdata writes a scale column before every vector. A header line
    (wr_vecnames) is read when present and tells whether the file has one
    scale column (wr_singlescale). Without a header, pass single_scale=True
    for such a file. Returns the scale and a dict of vectors by name (names,
    else the header's, else v0, v1, ...).
    """
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise ValueError(f"{path} holds no data")

    # Split off the header line
    header = None
    try:
        float(lines[0][0])
    except ValueError:
        header = lines.pop(0)
    if not lines:
        raise ValueError(f"{path} holds a header but no data")

    # Parse the numeric table
    width = len(lines[0])
    for number, row in enumerate(lines):
        if len(row) != width:
            raise ValueError(f"{path}: row {number + 1} has {len(row)} columns, expected {width}")
    try:
        table = np.array(lines, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: non-numeric entry ({error})") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} contains NaN or infinite values")
    if header is not None and len(header) != width:
        raise ValueError(f"{path}: header names {len(header)} columns, rows have {width}")

    # Decide between one scale column and one per vector
    vector_names = None
    if header is not None:
        found_single = width > 2 and header.count(header[0]) == 1
        if single_scale is not None and single_scale != found_single:
            raise ValueError(f"{path}: header does not match single_scale={single_scale}")
        single_scale = found_single
        vector_names = header[1:] if single_scale else header[1::2]
    single_scale = bool(single_scale)
    if width < 2 or (not single_scale and width % 2):
        raise ValueError(f"{path}: {width} columns cannot be scale/value pairs")

    scale = table[:, 0]
    if single_scale:
        values = table[:, 1:].T
    else:
        for column in range(2, width, 2):
            if not np.array_equal(table[:, column], scale):
                raise ValueError(f"{path}: scale column {column + 1} differs from the first")
        values = table[:, 1::2].T

    if names is not None:
        if len(names) != len(values):
            raise ValueError(f"{path} holds {len(values)} vectors, {len(names)} were named")
        vector_names = list(names)
    elif vector_names is None:
        vector_names = [f"v{k}" for k in range(len(values))]
    if np.any(np.diff(scale) < 0):
        raise ValueError(f"{path}: the scale column decreases")
    return scale, dict(zip(vector_names, values))
