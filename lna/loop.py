# Loop gain and phase margin

import math

import numpy as np


class LoopError(ValueError):
    pass


def injected_loop_gain(v_drive, v_load):
    """Loop gain from a series voltage injection, -V(drive)/V(load).

    The source sits between the node that drives the loop (drive) and the input that it
    feeds (load), so V(load) = V(drive) + injection. The figure is exact while the load's
    impedance is far above the driving node's.
    """
    v_drive = np.asarray(v_drive, dtype=complex)
    v_load = np.asarray(v_load, dtype=complex)
    if v_drive.shape != v_load.shape or v_drive.ndim != 1:
        raise LoopError(f"voltage shapes {v_drive.shape} and {v_load.shape} do not match")
    if not (np.all(np.isfinite(v_drive)) and np.all(np.isfinite(v_load))):
        raise LoopError("the injection voltages hold non-finite values")
    if np.any(v_load == 0):
        raise LoopError("the load side of the injection is at zero")
    return -v_drive / v_load


def margins(frequency, gain):
    """Low-frequency gain, unity-gain frequency and the smallest phase margin of a loop gain.

    gain is the complex loop gain at rising frequencies, positive at the lowest one for
    negative feedback. Every crossing of unit magnitude is found, and the one with the
    least phase margin is reported.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or gain.shape != frequency.shape:
        raise LoopError(f"{frequency.shape} frequencies but {gain.shape} loop gains")
    if len(frequency) < 3:
        raise LoopError(f"{len(frequency)} points, too few for a crossing")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise LoopError("the sweep holds non-finite values")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise LoopError("frequencies must be positive and rising")

    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise LoopError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, so it never crosses 1")
    if abs(phase[0]) > 90:
        raise LoopError(f"the loop gain's phase is {phase[0]:.1f} degrees at {frequency[0]:.3g} Hz, "
                        "so the loop is not negative feedback there")

    # Interpolate each crossing on log frequency against log magnitude
    above = magnitude > 1
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if not crossings.size:
        raise LoopError(f"the loop gain stays above 1 up to {frequency[-1]:.3g} Hz")
    found = []
    for index in crossings:
        low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
        share = low / (low - high)
        unity = math.exp(math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index]))
        phase_at = phase[index] + share * (phase[index + 1] - phase[index])
        found.append((180 + phase_at, unity))
    margin, unity = min(found)
    return {
        "gain_db": 20 * math.log10(magnitude[0]),
        "unity_hz": unity,
        "phase_margin_deg": margin,
        "crossings": len(found),
    }
