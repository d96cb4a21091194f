"""Pulse trains of an ideal integrate-and-reset oscillator with known answers."""

import math

import numpy as np

CAPACITANCE = 400e-15
SWING = 0.5
CARRIER = 1e3


def current(time, mean=20e-9, amplitude=4.5e-9, second=0.0):
    phase = 2 * math.pi * CARRIER * time
    return mean + amplitude * (np.sin(phase) + second * np.sin(2 * phase))


def charge(time, mean=20e-9, amplitude=4.5e-9, second=0.0):
    omega = 2 * math.pi * CARRIER
    return mean * time - amplitude * (np.cos(omega * time) / omega + second * np.cos(2 * omega * time) / (2 * omega))


def edge_times(duration=3e-3, fixed=0.0, **shape):
    """Reset instants: each ramp ends when C * dV has been charged, then waits fixed."""
    target = CAPACITANCE * SWING
    edges = [0.0]
    start = 0.0
    while start < duration:
        base = charge(start, **shape)
        low, high = start, start + 4 * target / shape.get("mean", 20e-9)
        for _ in range(80):
            middle = 0.5 * (low + high)
            if charge(middle, **shape) - base < target:
                low = middle
            else:
                high = middle
        start = high + fixed
        edges.append(start)
    return np.array(edges)


def toggle_waveform(edges, vdd=1.8, rise=5e-9, step=2e-9):
    """fout of a divide-by-two: one full-swing edge at each reset instant."""
    points_time = []
    points_value = []
    level = 0.0
    for instant in edges:
        points_time += [instant - rise / 2, instant + rise / 2]
        points_value += [level, vdd - level]
        level = vdd - level
    time = np.arange(points_time[0], points_time[-1], step)
    return time, np.interp(time, points_time, points_value)
