from dataclasses import dataclass

import numpy as np


@dataclass
class Stress:
    volts: float
    device: object
    high: str  # terminal at the higher potential
    low: str
    time: float


def node_voltage(waves, node):
    if node == "0":
        return np.zeros_like(waves["time"])
    for key in (f"v({node})", node):
        if key in waves:
            return waves[key]
    raise KeyError(f"node {node} is not in the waveforms")


def worst_stress(devices, waves):
    """Largest voltage across any two terminals of any device over the run."""
    time = waves["time"]
    worst = None
    for device in devices:
        names = list(device.terminals)
        traces = np.array([node_voltage(waves, device.terminals[name]) for name in names])
        spread = traces.max(axis=0) - traces.min(axis=0)
        index = int(np.argmax(spread))
        if worst is None or spread[index] > worst.volts:
            high = names[int(np.argmax(traces[:, index]))]
            low = names[int(np.argmin(traces[:, index]))]
            worst = Stress(float(spread[index]), device, high, low, float(time[index]))
    if worst is None:
        raise ValueError("no devices to check")
    return worst
