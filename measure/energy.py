import numpy as np

from .wave import waveform


def charge(time, current, t_start, t_stop):
    """Trapezoid integral of current over [t_start, t_stop], in coulombs.

    The sign is ngspice's: i(vsource) flows into the source's positive node,
    so a supply that delivers power gives a negative charge."""
    time, current = waveform(time, current, "current")
    if not t_stop > t_start:
        raise ValueError(f"window stop {t_stop} is not after start {t_start}")
    if t_start < time[0] or t_stop > time[-1]:
        raise ValueError(f"window [{t_start:.6e}, {t_stop:.6e}] outside the data "
                         f"[{time[0]:.6e}, {time[-1]:.6e}]")

    inside = (time > t_start) & (time < t_stop)
    points = np.concatenate(([t_start], time[inside], [t_stop]))
    samples = np.interp(points, time, current)
    return float(np.sum(np.diff(points) * (samples[1:] + samples[:-1])) / 2)


def supply_energy(time, current, volts, t_start, t_stop):
    """Energy that a DC supply delivers over the window, positive when it delivers."""
    return -volts * charge(time, current, t_start, t_stop)


def energy_per_bit(per_bit_joules, shared_joules, shared_over, bits):
    if not bits > 0:
        raise ValueError(f"bit count {bits} must be positive")
    if not shared_over > 0:
        raise ValueError(f"shared_over {shared_over} must be positive")
    return (per_bit_joules + shared_joules / shared_over) / bits


def lane_energy_per_bit(joules, bits, shared_over):
    """Energy a bit from the lane's split supplies: transmit and receive per bit, the clock
    supplies shared over `shared_over` bits. `joules` maps tx, rx, ctx and crx to energies."""
    missing = {"tx", "rx", "ctx", "crx"} - set(joules)
    if missing:
        raise ValueError(f"no energy for supplies {sorted(missing)}")
    return energy_per_bit(per_bit_joules=joules["tx"] + joules["rx"],
                          shared_joules=joules["ctx"] + joules["crx"], shared_over=shared_over, bits=bits)
