"""Model parameters from the bench's own runs"""

import math
import os
import sys

import numpy as np

import hrmodel

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import records  # noqa: E402

# Edge levels as shares of the LO high rail
LEVEL_SHARES = np.round(np.arange(0.05, 0.951, 0.05), 3)

# A switch counts as settled this long after its last edge and before its next
SETTLED = 0.1


class MeasureError(Exception):
    """A record from which a model parameter cannot be taken."""


def check(condition, message):
    if not condition:
        raise MeasureError(message)


def column(header, data, name):
    check(name in header, f"the record has no column {name}")
    return data[:, header.index(name)]


def read_pairs(path, count):
    """Lines of 'name word ... value' as tuples, each checked for its word count."""
    check(os.path.isfile(path), f"missing {path}")
    rows = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            check(len(words) == count, f"unparsed line in {path}: {line.strip()}")
            try:
                value = float(words[-1])
            except ValueError:
                raise MeasureError(f"unparsed value in {path}: {line.strip()}") from None
            check(math.isfinite(value), f"value not finite in {path}: {line.strip()}")
            rows.append(tuple(words[:-1]) + (value,))
    check(rows, f"{path} is empty")
    return rows


def window(time, period, periods=hrmodel.PERIODS):
    start = time[-1] - periods * period
    check(time[0] <= start + 1e-15, "the record is shorter than the window")
    return start


def crossings(time, values, level, rising):
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase_edges(time, values, period, high, start, periods=hrmodel.PERIODS):
    """Rising and falling edges of one LO phase, each averaged over the window's periods."""
    levels = LEVEL_SHARES * high
    edges = []
    for rising in (True, False):
        middle = crossings(time, values, 0.5 * high, rising)
        middle = middle[middle >= start]
        check(len(middle) == periods,
              f"found {len(middle)} {'rising' if rising else 'falling'} edges in the window, not {periods}")
        spread = (middle - start) % period
        check(np.ptp(np.unwrap(spread / period * 2 * np.pi)) / (2 * np.pi) * period < 0.05 * period,
              "the LO edges wander by more than 5% of a period within the window")
        reference = middle[0]
        times = []
        for level in levels:
            found = crossings(time, values, level, rising)
            offsets = []
            for centre in middle:
                near = found[np.abs(found - centre) < 0.25 * period]
                check(len(near) >= 1, f"an edge does not cross {level:.3f} V")
                offsets.append(near[np.argmin(np.abs(near - centre))] - centre)
            times.append(np.mean(offsets))
        centre = reference + np.mean(((middle - reference + 0.5 * period) % period) - 0.5 * period)
        edge_times = (centre - start) % period + np.array(times)
        edges.append(hrmodel.Edge(levels, edge_times))
    return hrmodel.Phase(edges[0], edges[1], high)


def lo_phases(header, data, period, high, periods=hrmodel.PERIODS):
    time = data[:, 0]
    start = window(time, period, periods)
    return [phase_edges(time, column(header, data, f"lo{k}"), period, high, start, periods)
            for k in range(8)]


def fold(time, values, period, steps):
    """Values on a regular grid over the window, steps per LO period."""
    start = window(time, period)
    grid = start + (np.arange(hrmodel.PERIODS * steps) + 0.5) * (period / steps)
    return grid, np.interp(grid, time, values)


def baseband_tones(header, data, period, nodes):
    """DC and fundamental of each baseband node over the window (bins 0 and 1)."""
    time = data[:, 0]
    tones = {}
    for node in nodes:
        _, values = fold(time, column(header, data, f"v(xdut.{node})"), period, 512)
        spectrum = np.fft.rfft(values) * 2.0 / len(values)
        tones[node] = {0: spectrum[0], 1: spectrum[1]}
    return tones


def unit_resistance(path):
    """Resistor units by branch, in ohm, as drawn in the run."""
    units = {}
    for branch, _, ohm in read_pairs(path, 3):
        check(ohm > 0, f"unit of {branch} has no resistance")
        units.setdefault(branch, []).append(ohm)
    return units


def settled_mask(time, own, other, period, high):
    """Samples with one switch set fully on, the other fully off, and no LO edge within SETTLED."""
    settled = np.ones_like(time, dtype=bool)
    for lo in (own, other):
        for rising in (True, False):
            for edge in crossings(time, lo, 0.5 * high, rising):
                settled &= np.abs(time - edge) > SETTLED * period
    return settled & (own > 0.9 * high) & (other < 0.1 * high)


def channel_conductance(header, data, period, netlist_branch, high, periods=hrmodel.PERIODS):
    """Full-on switch conductance of a branch towards each sum node, from the run's gds record.

    The mean over the window's samples where that switch is settled on and its complement off.
    """
    time = data[:, 0]
    inside = time >= window(time, period, periods)
    result = {}
    for sum_node in hrmodel.SUM_NODES:
        other_node = "sum_n" if sum_node == "sum_p" else "sum_p"
        own = column(header, data, f"lo{netlist_branch.phase_to(sum_node)}")
        other = column(header, data, f"lo{netlist_branch.phase_to(other_node)}")
        mask = inside & settled_mask(time, own, other, period, high)
        check(mask.sum() > 20 * periods, f"too few settled samples for branch {netlist_branch.name}")
        values = column(header, data, f"g_{netlist_branch.name}_{sum_node}")[mask]
        check(np.all(values > 0), f"branch {netlist_branch.name} shows no conduction to {sum_node}")
        result[sum_node] = float(np.mean(values))
    return result


def lo_record(path, netlist, period, high, periods=hrmodel.PERIODS):
    """LO phases and each branch's switch conductances from one run's LO record."""
    header, data = records.read_wave(path)
    phases = lo_phases(header, data, period, high, periods)
    conductance = {name: channel_conductance(header, data, period, branch, high, periods)
                   for name, branch in netlist.items()}
    return phases, conductance


def read_complex(path):
    """wrdata of complex vectors: frequency, then real and imaginary parts of each column."""
    check(os.path.isfile(path), f"missing {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    check(len(header) >= 3 and header[0] == "frequency" and len(header) % 2 == 1,
          f"{path} has no 'frequency ...' header of complex pairs")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise MeasureError(f"{path} holds a value that is not numeric") from None
    check(data.ndim == 2 and data.shape[1] == len(header), f"{path} has rows of the wrong length")
    check(np.all(np.isfinite(data)), f"{path} holds a value that is not finite")
    names = header[1::2]
    values = {name: data[:, 1 + 2 * i] + 1j * data[:, 2 + 2 * i] for i, name in enumerate(names)}
    return data[:, 0], values


def transfer(folder, fbb):
    """Sum-node impedances and rfout transimpedances at the model's bins."""
    table = {}
    for side, node in (("p", "sum_p"), ("n", "sum_n")):
        frequency, values = read_complex(os.path.join(folder, f"transfer_{side}.dat"))
        for index in hrmodel.BINS:
            match = np.nonzero(np.abs(frequency - index * fbb) < 1e-6 * index * fbb)[0]
            check(len(match) == 1, f"the transfer run has no point at bin {index}")
            row = match[0]
            table.setdefault(index, {})[node] = (values["v(sum_p)"][row], values["v(sum_n)"][row],
                                                 values["v(rfout)"][row])
    return hrmodel.Transfer(table)


def switch_curve(path):
    check(os.path.isfile(path), f"missing {path}")
    with open(path) as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    check(names[:2] == ["v-sweep", "switch_siemens"], f"{path} has no switch curve header")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise MeasureError(f"{path} holds a value that is not numeric") from None
    check(data.ndim == 2 and data.shape[0] > 10 and data.shape[1] == 2, f"{path} is garbled")
    return hrmodel.Switch(data[:, 0], np.maximum(data[:, 1], 0.0))


def branch_capacitance(path):
    return {name: farad for name, farad in read_pairs(path, 2)}
