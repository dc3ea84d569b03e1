"""Sampled pulses of known shape for the measurement tests."""

import numpy as np


def cr_rc(tau=100e-9, samples_per_tau=100, span=12, lead=20, baseline=0.0, sign=1.0, offset=0.0):
    """Step response of a CR-RC with equal time constants, (t / tau) exp(-t / tau), from t = 0,
    sampled `offset` steps late."""
    step = tau / samples_per_tau
    times = (np.arange(int(span * samples_per_tau) + lead) - lead + offset) * step
    shape = np.where(times > 0, times / tau * np.exp(-np.clip(times, 0, None) / tau), 0.0)
    return times, baseline + sign * shape


def triangle_shape(times, start, rise, fall, height=1.0):
    after = times - start
    shape = np.where(after <= rise, after / rise, 1 - (after - rise) / fall)
    return np.clip(np.where(after < 0, 0.0, shape), 0.0, None) * height


def axis(stop, step=1e-9, lead=10):
    return (np.arange(int(round(stop / step)) + lead) - lead) * step


def triangle(rise, fall, step=1e-9, baseline=0.0, sign=1.0):
    """A triangle that starts at 0, peaks after `rise` and is back after `fall` more."""
    times = axis(rise + fall + 50 * step, step)
    return times, baseline + sign * triangle_shape(times, 0.0, rise, fall)


def two_triangles(first, second, gap=200e-9):
    """Two 40 ns triangles of heights `first` and `second`, `gap` apart."""
    times = axis(gap + 100e-9)
    return times, triangle_shape(times, 0.0, 20e-9, 20e-9, first) + triangle_shape(times, gap, 20e-9, 20e-9, second)
