"""Reference model of the thermometer encoder."""

TAPS = 32


def bubble_filter(bits):
    """Majority of three over sampler bits 1..32, with a 1 below bit 1 and a 0 above bit 32."""
    if len(bits) != TAPS or any(b not in (0, 1) for b in bits):
        raise ValueError(f"need {TAPS} bits of 0 or 1")
    padded = [1] + list(bits) + [0]
    return [int(padded[i - 1] + padded[i] + padded[i + 1] >= 2) for i in range(1, TAPS + 1)]


def encode(bits):
    """(code, over) for sampler bits 1..32, as the output register takes them."""
    filtered = bubble_filter(bits)
    if not filtered[0] and filtered[TAPS - 1]:
        return 0, 0  # line still clearing under the stop edge
    return sum(filtered[: TAPS - 1]), filtered[TAPS - 1]
