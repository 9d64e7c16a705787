"""Code-density model of the fine range from tap delays, sampler time offsets and stage jitter."""

from dataclasses import dataclass

import numpy as np

from .encoder import TAPS

COLUMNS = ["tap", "delay_ps", "offset_ps", "jitter_fs"]
CODES = TAPS - 2    # codes 1 to 30 lie between two thresholds; 0 and 31 run on
DRAWS = 2_000_000
SEED = 1
MARGIN_LSB = 2      # ramp beyond the first and last thresholds
CHUNK = 100_000


@dataclass
class Parameters:
    delays: np.ndarray      # stage delay ahead of each tap; the first from the start edge
    offsets: np.ndarray     # each sampler's threshold time less its tap's crossing
    jitter: np.ndarray      # rms jitter that each stage adds to the edge


@dataclass
class Density:
    lsb: float              # mean width of codes 1 to 30
    dnl: np.ndarray         # dnl[k - 1] is code k, in mean LSB
    inl: np.ndarray         # inl[k - 1] at the start of code k, end-point fit to codes 1 to 30
    counts: np.ndarray      # draws per bin, codes 0 to 31 and then 31 with over set
    span: float             # length of the ramp


# PARAMETER FILE

def read_parameters(path):
    with open(path) as table:
        lines = [line.split() for line in table if line.strip()]
    if not lines or lines[0] != COLUMNS:
        raise ValueError(f"{path}: missing header")
    rows = lines[1:]
    if len(rows) != TAPS or any(len(row) != len(COLUMNS) for row in rows):
        raise ValueError(f"{path}: need {TAPS} rows of {len(COLUMNS)} numbers")
    try:
        data = np.array([[float(x) for x in row] for row in rows])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: not finite")
    if not np.array_equal(data[:, 0], np.arange(1, TAPS + 1)):
        raise ValueError(f"{path}: taps must run 1 to {TAPS} in order")
    parameters = Parameters(data[:, 1] * 1e-12, data[:, 2] * 1e-12, data[:, 3] * 1e-15)
    check(parameters)
    return parameters


def write_parameters(path, parameters):
    check(parameters)
    lines = [" ".join(COLUMNS)]
    for tap in range(TAPS):
        lines.append(f"{tap + 1} {parameters.delays[tap] * 1e12:.4f} "
                     f"{parameters.offsets[tap] * 1e12:.4f} {parameters.jitter[tap] * 1e15:.3f}")
    with open(path, "w") as table:
        table.write("\n".join(lines) + "\n")


def check(parameters):
    for name in ("delays", "offsets", "jitter"):
        values = np.asarray(getattr(parameters, name), dtype=float)
        if values.shape != (TAPS,) or not np.all(np.isfinite(values)):
            raise ValueError(f"{name}: need {TAPS} finite values")
    if np.any(parameters.delays <= 0):
        raise ValueError("delays must be positive")
    if np.any(parameters.jitter < 0):
        raise ValueError("jitter must not be negative")


# LINE AND SAMPLERS

def thresholds(parameters):
    """Stop time at which code k begins: the first k stage delays plus sampler k's offset."""
    return np.cumsum(parameters.delays) + parameters.offsets


def crossing_noise(jitter, draws, rng):
    """Time error of the edge at every tap, one row a draw.

    Each stage adds its own error to the edge it passes on, so tap k carries the running sum
    of k stages' errors and neighbouring taps are correlated.
    """
    return np.cumsum(rng.standard_normal((draws, TAPS)) * jitter, axis=1)


# ENCODER

def encode_many(bits):
    """(code, over) for each row of sampler bits 1..32, by the rule of encoder.encode."""
    bits = np.asarray(bits, dtype=np.int8)
    if bits.ndim != 2 or bits.shape[1] != TAPS:
        raise ValueError(f"need rows of {TAPS} bits")
    rows = bits.shape[0]
    padded = np.hstack([np.ones((rows, 1), np.int8), bits, np.zeros((rows, 1), np.int8)])
    filtered = (padded[:, :-2] + padded[:, 1:-1] + padded[:, 2:]) >= 2

    # line still clearing under the stop edge
    clearing = ~filtered[:, 0] & filtered[:, TAPS - 1]

    code = np.where(clearing, 0, filtered[:, : TAPS - 1].sum(axis=1))
    over = np.where(clearing, 0, filtered[:, TAPS - 1].astype(int))
    return code, over


# CODE DENSITY

def code_density(parameters, draws=DRAWS, seed=SEED):
    """DNL, INL and mean LSB from a uniform ramp of stop times across the whole line.

    The LSB is the mean width of codes 1 to 30, which begin and end on odd taps, so a step
    between odd and even samplers does not bias it.
    """
    check(parameters)
    if draws < CHUNK:
        raise ValueError(f"need at least {CHUNK} draws")
    edges = thresholds(parameters)
    nominal = (edges[-1] - edges[0]) / (TAPS - 1)
    if nominal <= 0:
        raise ValueError("thresholds do not rise end to end")
    low = edges.min() - MARGIN_LSB * nominal
    high = edges.max() + MARGIN_LSB * nominal
    rng = np.random.default_rng(seed)

    counts = np.zeros(TAPS + 1, dtype=np.int64)
    for start in range(0, draws, CHUNK):
        size = min(CHUNK, draws - start)
        stops = rng.uniform(low, high, size)
        crossings = edges + crossing_noise(parameters.jitter, size, rng)
        code, over = encode_many(stops[:, None] >= crossings)
        counts += np.bincount(np.where(over == 1, TAPS, code), minlength=TAPS + 1)

    span = high - low
    widths = counts[1 : CODES + 1] * span / draws
    if np.any(widths <= 0):
        missing = ", ".join(str(k + 1) for k in np.flatnonzero(widths <= 0))
        raise ValueError(f"missing codes {missing}")
    lsb = float(np.mean(widths))
    dnl = widths / lsb - 1
    inl = np.concatenate([[0.0], np.cumsum(dnl)])
    return Density(lsb, dnl, inl, counts, span)


def counting_error(density):
    """rms DNL that the ramp's finite count alone leaves in a code."""
    return float(np.sqrt(1 / np.mean(density.counts[1 : CODES + 1])))
