from dataclasses import dataclass

import numpy as np

TIE_MARGIN = 5e-3  # V, devices this close to the worst are named beside it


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


def device_stresses(devices, waves):
    """Largest voltage across any two terminals of each device over the run, worst first."""
    time = waves["time"]
    found = []
    for device in devices:
        names = list(device.terminals)
        traces = np.array([node_voltage(waves, device.terminals[name]) for name in names])
        spread = traces.max(axis=0) - traces.min(axis=0)
        index = int(np.argmax(spread))
        high = names[int(np.argmax(traces[:, index]))]
        low = names[int(np.argmin(traces[:, index]))]
        found.append(Stress(float(spread[index]), device, high, low, float(time[index])))
    if not found:
        raise ValueError("no devices to check")
    return sorted(found, key=lambda stress: -stress.volts)


def worst_stress(devices, waves):
    """Largest voltage across any two terminals of any device over the run."""
    return device_stresses(devices, waves)[0]


def near_worst(devices, waves, within=TIE_MARGIN):
    """Every device whose own worst lies within WITHIN volts of the worst, worst first."""
    if not within >= 0:
        raise ValueError(f"margin {within!r} is not a voltage")
    stresses = device_stresses(devices, waves)
    return [stress for stress in stresses if stress.volts >= stresses[0].volts - within]
