import numpy as np

from .wave import value_at


def prbs7(count, seed=0x7F):
    if not 0 < seed < 128:
        raise ValueError(f"seed {seed:#x} must be a nonzero 7-bit state")
    if count < 0:
        raise ValueError(f"count {count} is negative")

    state = seed
    bits = []
    for _ in range(count):
        bits.append((state >> 6) & 1)
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
    return bits


def sample_bits(time, values, sample_times, threshold):
    samples = np.atleast_1d(value_at(time, values, np.asarray(sample_times, dtype=float)))
    return [int(sample > threshold) for sample in samples]


def _as_bits(bits, label):
    array = np.asarray(bits)
    if array.ndim != 1 or not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{label} must be a list of 0 and 1")
    return array.astype(np.int8)


def align(received, sent_period):
    """Best rotation of a periodic pattern: received[i] is taken against
    sent_period[(offset + i) % len(sent_period)]. Returns (offset, errors, compared)."""
    received = _as_bits(received, "received")
    sent_period = _as_bits(sent_period, "sent period")
    if received.size == 0:
        raise ValueError("received list is empty")
    if sent_period.size == 0:
        raise ValueError("sent period is empty")

    length = sent_period.size
    positions = np.arange(received.size)
    best_offset, best_errors = 0, None
    for offset in range(length):
        errors = int(np.count_nonzero(received != sent_period[(positions + offset) % length]))
        if best_errors is None or errors < best_errors:
            best_offset, best_errors = offset, errors
    return best_offset, best_errors, int(received.size)


def compare(received, sent):
    received = _as_bits(received, "received")
    sent = _as_bits(sent, "sent")
    if received.size != sent.size:
        raise ValueError(f"lengths differ: received {received.size}, sent {sent.size}")
    if received.size == 0:
        raise ValueError("nothing to compare")
    return int(np.count_nonzero(received != sent))


def locate(received, sent, first, count):
    """Find where sent[first:first + count] lies in the received bits.

    Every shift at which the whole window falls inside the received list is
    tried. Returns (shift, errors, compared) for the fewest errors, where
    received[first + shift + i] is taken against sent[first + i]."""
    received = _as_bits(received, "received")
    sent = _as_bits(sent, "sent")
    if count <= 0 or first < 0 or first + count > sent.size:
        raise ValueError(f"window {first}+{count} is not inside the {sent.size} sent bits")
    if received.size < count:
        raise ValueError(f"{received.size} received bits cannot hold {count}")

    window = sent[first:first + count]
    best_shift, best_errors = None, None
    for start in range(received.size - count + 1):
        errors = int(np.count_nonzero(received[start:start + count] != window))
        if best_errors is None or errors < best_errors:
            best_shift, best_errors = start - first, errors
    return best_shift, best_errors, count


def interleave(even, odd):
    """Serial bits from two deserialisers' outputs, oldest first: e0 o0 e1 o1 ...

    even[pin][frame] and odd[pin][frame] hold each output pin sampled once a frame."""
    if len(even) != len(odd) or not even:
        raise ValueError("even and odd need the same, nonzero number of pins")
    frames = {len(pin) for pin in list(even) + list(odd)}
    if len(frames) != 1:
        raise ValueError("every pin needs the same number of frames")
    serial = []
    for frame in range(frames.pop()):
        for pin in range(len(even)):
            serial += [even[pin][frame], odd[pin][frame]]
    return serial
