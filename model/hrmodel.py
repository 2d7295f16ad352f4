"""Harmonic rejection model of the weighted quads"""

import math

import numpy as np

# Bins of one baseband period at LO = 16 fbb
PERIODS = 16
BIN_WANTED = 17
BIN_IMAGE = 15
BIN_HR3 = 47
BIN_HR5 = 81
BINS = (BIN_WANTED, BIN_IMAGE, BIN_HR3, BIN_HR5)

SUM_NODES = ("sum_p", "sum_n")


class ModelError(Exception):
    """Model parameters that are missing, garbled or out of range."""


def check(condition, message):
    if not condition:
        raise ModelError(message)


class Edge:
    """One LO transition: the times (s) at which it crosses each level (V), in the order of the levels.

    The times are not wrapped, so an edge near the period's start may hold negative times.
    """

    def __init__(self, levels, times):
        self.levels = np.asarray(levels, dtype=float)
        self.times = np.asarray(times, dtype=float)
        check(self.levels.ndim == 1 and self.levels.shape == self.times.shape and len(self.levels) >= 1,
              "an edge needs one time for each level")
        check(np.all(np.isfinite(self.levels)) and np.all(np.isfinite(self.times)), "an edge time is not finite")
        check(np.all(np.diff(self.levels) > 0), "edge levels must rise")

    def middle(self):
        """Time at the middle level, interpolated."""
        half = 0.5 * (self.levels[0] + self.levels[-1])
        order = np.argsort(self.levels)
        return float(np.interp(half, self.levels[order], self.times[order]))


def to_rail(times, levels, end, rail):
    """Time at which an edge, continued from its first (end 0) or last (end -1) segment, meets a rail."""
    if len(times) < 2:
        return times[end]
    inner = 1 if end == 0 else -2
    if times[inner] == times[end]:
        return times[end]
    slope = (levels[inner] - levels[end]) / (times[inner] - times[end])
    return times[end] + (rail - levels[end]) / slope


class Phase:
    """One LO phase: its rising and falling edges and its rails."""

    def __init__(self, rise, fall, high, low=0.0):
        self.rise = rise
        self.fall = fall
        self.high = float(high)
        self.low = float(low)
        check(self.high > self.low, "an LO phase needs its high rail above its low rail")

    def waveform(self, time, period):
        """Gate voltage over time, piecewise linear through the measured level crossings."""
        rise_times = self.rise.times
        fall_times = self.fall.times
        check(np.all(np.diff(rise_times) >= 0), "a rising edge crosses its levels out of order")
        check(np.all(np.diff(fall_times) <= 0), "a falling edge crosses its levels out of order")
        start = rise_times[0]
        rise = rise_times - start
        fall = fall_times - start - period * math.floor((fall_times[-1] - start) / period)
        check(rise[-1] < fall[-1] and fall[0] < period, "rising and falling edges of a phase overlap")

        # Extend each edge to its rails with the slope of its outer segments
        levels = self.rise.levels
        check(np.array_equal(levels, self.fall.levels), "rising and falling edges need the same levels")
        rise_low = to_rail(rise, levels, 0, self.low)
        rise_high = to_rail(rise, levels, -1, self.high)
        fall_high = to_rail(fall, levels, -1, self.high)
        fall_low = to_rail(fall, levels, 0, self.low)
        points = np.concatenate(([rise_low], rise, [rise_high], [fall_high], fall[::-1], [fall_low]))
        values = np.concatenate(([self.low], levels, [self.high], [self.high], levels[::-1], [self.low]))
        check(np.all(np.diff(points) >= 0) and points[-1] - points[0] < period,
              "an LO phase's edges do not fit in one period")
        return np.interp((time - start) % period, points, values, period=period)


class Branch:
    """One branch: resistor conductance from its baseband node, full-on switch conductance to each
    sum node, the phase that closes each switch, and its node capacitance."""

    def __init__(self, name, baseband, resistor, switch, phase, capacitance=0.0, channel=0.0):
        self.name = name
        self.baseband = baseband
        self.resistor = float(resistor)
        self.switch = {node: float(switch[node]) for node in SUM_NODES}
        self.phase = {node: int(phase[node]) for node in SUM_NODES}
        self.capacitance = float(capacitance)
        self.channel = float(channel)
        check(self.channel >= 0, f"branch {name} has a negative channel capacitance")
        check(self.resistor > 0 and all(value > 0 for value in self.switch.values()),
              f"branch {name} has a conductance that is not positive")
        check(self.capacitance >= 0, f"branch {name} has a negative capacitance")
        check((self.phase["sum_p"] - self.phase["sum_n"]) % 8 == 4,
              f"branch {name} is not switched by complementary phases")


class Switch:
    """Switch conductance against gate voltage, normalised to its value at the LO high rail."""

    def __init__(self, gate, siemens):
        self.gate = np.asarray(gate, dtype=float)
        self.siemens = np.asarray(siemens, dtype=float)
        check(self.gate.ndim == 1 and self.gate.shape == self.siemens.shape and len(self.gate) >= 2,
              "the switch curve needs one conductance for each gate voltage")
        check(np.all(np.diff(self.gate) > 0), "the switch curve's gate voltages must rise")
        check(np.all(self.siemens >= 0) and self.siemens[-1] > 0, "the switch curve has no conduction")

    def share(self, gate, high):
        full = np.interp(high, self.gate, self.siemens)
        return np.interp(gate, self.gate, self.siemens) / full

    def threshold(self):
        """Gate voltage at which the tangent of steepest slope reaches zero conductance."""
        slope = np.diff(self.siemens) / np.diff(self.gate)
        index = int(np.argmax(slope))
        middle = 0.5 * (self.gate[index] + self.gate[index + 1])
        value = 0.5 * (self.siemens[index] + self.siemens[index + 1])
        return middle - value / slope[index]

    def inverted(self, gate):
        """1 where the channel is inverted, else 0."""
        return (np.asarray(gate) > self.threshold()).astype(float)


class Core:
    """The six quads: branches, couplings between branch nodes, and the switch curve."""

    def __init__(self, branches, switch, couplings=None):
        self.branches = list(branches)
        check(len(self.branches) > 0, "the core has no branches")
        self.switch = switch
        self.couplings = dict(couplings or {})
        names = [branch.name for branch in self.branches]
        check(len(set(names)) == len(names), "two branches share a name")
        for (first, second), value in self.couplings.items():
            check(first in names and second in names and first != second,
                  f"coupling {first} to {second} joins no two branches")
            check(value >= 0, "a coupling capacitance is negative")

    def capacitance_matrix(self):
        names = [branch.name for branch in self.branches]
        matrix = np.diag([branch.capacitance for branch in self.branches])
        for (first, second), value in self.couplings.items():
            i, j = names.index(first), names.index(second)
            matrix[i, j] -= value
            matrix[j, i] -= value
        return matrix


def time_grid(period, steps):
    """Step times over one settling period and then the whole window.

    The samples sit half a step off the eighth-period grid, so an ideal edge never lands on one.
    """
    dt = period / steps
    return dt, (np.arange((PERIODS + 1) * steps) + 0.5) * dt - period


def gate_shares(core, phases, period, time, static=None):
    """Switch shares (0 to 1) of each branch towards each sum node over time, and where each
    switch's channel is inverted.

    static freezes the LO with the listed phases high, as the transfer run holds it.
    """
    shares = {}
    inverted = {}
    for node in SUM_NODES:
        rows = []
        channels = []
        for branch in core.branches:
            phase = phases[branch.phase[node]]
            if static is None:
                gate = phase.waveform(time, period)
            else:
                gate = np.full_like(time, phase.high if branch.phase[node] in static else phase.low)
            rows.append(core.switch.share(gate, phase.high))
            channels.append(core.switch.inverted(gate))
        shares[node] = np.array(rows)
        inverted[node] = np.array(channels)
    return shares, inverted


def solve_branches(core, gates, dt, baseband, sums):
    """Currents into sum_p and sum_n from the branches, by backward Euler.

    Each branch node w obeys d(C w)/dt = Gr (u - w) + a (v_p - w) + c (v_n - w), where a and c
    are its switch conductances and C holds its wire and junctions, its couplings to the other
    branch nodes and half the channel of each inverted switch. The other half of a channel
    hangs on the sum node. Backward Euler keeps the charge that each edge moves exact.
    baseband: array (branches, steps, columns); sums: dict of arrays (steps, columns).
    Returns the currents into each sum node, arrays (steps, columns).
    """
    shares, inverted = gates
    count = len(core.branches)
    steps = baseband.shape[1]
    columns = baseband.shape[2]
    fixed = core.capacitance_matrix() / dt
    resistor = np.array([branch.resistor for branch in core.branches])
    half_channel = np.array([0.5 * branch.channel for branch in core.branches])[:, None] / dt
    conductance = {node: np.array([branch.switch[node] for branch in core.branches])[:, None] * shares[node]
                   for node in SUM_NODES}
    channel = {node: half_channel * inverted[node] for node in SUM_NODES}
    node_channel = channel["sum_p"] + channel["sum_n"]
    sum_channel = {node: channel[node].sum(axis=0) for node in SUM_NODES}
    currents = {node: np.zeros((steps, columns)) for node in SUM_NODES}

    # Start from the quasi-static branch voltage
    total = resistor + conductance["sum_p"][:, 0] + conductance["sum_n"][:, 0]
    node_voltage = (resistor[:, None] * baseband[:, 0, :] + conductance["sum_p"][:, 0:1] * sums["sum_p"][0]
                    + conductance["sum_n"][:, 0:1] * sums["sum_n"][0]) / total[:, None]
    before = 0
    for step in range(steps):
        gp = conductance["sum_p"][:, step]
        gn = conductance["sum_n"][:, step]
        matrix = fixed + np.diag(node_channel[:, step] + resistor + gp + gn)
        drive = (fixed @ node_voltage + node_channel[:, before:before + 1] * node_voltage
                 + resistor[:, None] * baseband[:, step, :]
                 + gp[:, None] * sums["sum_p"][step] + gn[:, None] * sums["sum_n"][step])
        node_voltage = np.linalg.solve(matrix, drive)
        for node, g in (("sum_p", gp), ("sum_n", gn)):
            now = sums[node][step]
            then = sums[node][before] if step else now
            currents[node][step] = (g @ node_voltage - g.sum() * now
                                    - (sum_channel[node][step] * now - sum_channel[node][before] * then))
        before = step
    return currents


def phasor(values, steps, bins):
    """Complex amplitudes at the given bins of the last PERIODS LO periods."""
    window = values[-PERIODS * steps:]
    spectrum = np.fft.rfft(window, axis=0) * 2.0 / len(window)
    return {index: spectrum[index] for index in bins}


def tone(phasors, frequency_unit, time):
    """Sum of complex amplitudes (bin: value) as a real waveform over time."""
    total = np.zeros_like(time)
    for index, value in phasors.items():
        if index == 0:
            total = total + 0.5 * np.real(value)
        else:
            total = total + np.real(value * np.exp(2j * np.pi * index * frequency_unit * time))
    return total


class Transfer:
    """Sum-node impedances and rfout transimpedances at the bins, for unit currents into each sum node.

    Keyed by bin: {'sum_p': (Z_pp, Z_np, H_p), 'sum_n': (Z_pn, Z_nn, H_n)}, each complex, where the
    first two are the sum_p and sum_n voltages and the last rfout.
    """

    def __init__(self, table):
        self.table = table
        for index in BINS:
            check(index in table, f"the transfer has no value at bin {index}")
            for node in SUM_NODES:
                check(node in table[index] and len(table[index][node]) == 3,
                      f"the transfer at bin {index} lacks the injection into {node}")
                check(all(np.isfinite(value) for value in table[index][node]),
                      f"the transfer at bin {index} is not finite")

    def voltages(self, index, currents):
        p, n = currents["sum_p"], currents["sum_n"]
        row_p, row_n = self.table[index]["sum_p"], self.table[index]["sum_n"]
        return {"sum_p": row_p[0] * p + row_n[0] * n, "sum_n": row_p[1] * p + row_n[1] * n}

    def output(self, index, currents):
        return (self.table[index]["sum_p"][2] * currents["sum_p"]
                + self.table[index]["sum_n"][2] * currents["sum_n"])


def sideband_bins(limit=BIN_HR5):
    """Bins that the switched core couples to the wanted tone and the image: 16 k +/- 17 and 16 k +/- 15."""
    found = set()
    for k in range(0, limit // PERIODS + 2):
        for offset in (BIN_WANTED, BIN_IMAGE):
            for index in (PERIODS * k + offset, PERIODS * k - offset):
                if 0 < index <= limit:
                    found.add(index)
    return sorted(found)


def predict(core, phases, baseband, transfer, period, steps=2000, iterations=60, tolerance=1e-9):
    """Predict HR3, HR5 and the image at rfout, in dB.

    baseband: {node: {bin: complex amplitude}} at the baseband nodes (bin 0 is twice the DC level).
    The sum-node voltages act back on the switched branch nodes and overlaps at every sideband
    bin that the transfer holds.
    """
    check(len(phases) == 8, "the model needs eight LO phases")
    check(steps >= 64, "too few time steps per LO period")
    for branch in core.branches:
        check(branch.baseband in baseband, f"no baseband tone for {branch.baseband}")
    fbb = 1.0 / (PERIODS * period)
    dt, time = time_grid(period, steps)
    gates = gate_shares(core, phases, period, time)
    feedback = [index for index in sideband_bins() if index in transfer.table]
    bins = sorted(set(feedback) | set(BINS))

    # Norton currents: the baseband through each branch into grounded sum nodes
    drive = np.array([tone(baseband[branch.baseband], fbb, time) for branch in core.branches])[:, :, None]
    grounded = {node: np.zeros((len(time), 1)) for node in SUM_NODES}
    norton_waves = solve_branches(core, gates, dt, drive, grounded)
    norton = {node: phasor(norton_waves[node][:, 0], steps, bins) for node in SUM_NODES}
    currents = {index: {node: norton[node][index] for node in SUM_NODES} for index in bins}

    # Response of the switched core to a unit tone on each sum node, less its static part
    static_gates = gate_shares(core, phases, period, time, static=(0, 1, 2, 3))
    units = [(index, node, scale) for index in feedback for node in SUM_NODES for scale in (1.0, 1j)]
    unit_waves = {node: np.zeros((len(time), len(units))) for node in SUM_NODES}
    for column, (index, node, scale) in enumerate(units):
        unit_waves[node][:, column] = tone({index: scale}, fbb, time)
    quiet = np.zeros((len(core.branches), len(time), len(units)))
    moving = solve_branches(core, gates, dt, quiet, unit_waves)
    frozen = solve_branches(core, static_gates, dt, quiet, unit_waves)
    response = {}
    for column, unit in enumerate(units):
        response[unit] = {target: phasor(moving[target][:, column] - frozen[target][:, column], steps, bins)
                          for target in SUM_NODES}

    # Fixed point of the sum-node voltages and the currents they draw
    for _ in range(iterations):
        extra = {index: {node: 0j for node in SUM_NODES} for index in bins}
        for index in feedback:
            volts = transfer.voltages(index, currents[index])
            for node in SUM_NODES:
                for scale, weight in ((1.0, volts[node].real), (1j, volts[node].imag)):
                    for target in SUM_NODES:
                        spectrum = response[(index, node, scale)][target]
                        for out_index in bins:
                            extra[out_index][target] += weight * spectrum[out_index]
        updated = {index: {node: norton[node][index] + extra[index][node] for node in SUM_NODES}
                   for index in bins}
        change = max(abs(updated[index][node] - currents[index][node]) for index in bins for node in SUM_NODES)
        scale = max(abs(updated[BIN_WANTED][node]) for node in SUM_NODES)
        currents = updated
        if change <= tolerance * scale:
            break
    else:
        raise ModelError("the sum-node voltages did not settle; the switched load is too strong for the model")

    rfout = {index: transfer.output(index, currents[index]) for index in BINS}
    wanted = abs(rfout[BIN_WANTED])
    check(wanted > 0, "the model gives no wanted tone")

    def ratio(index):
        value = abs(rfout[index])
        return math.inf if value == 0 else 20 * math.log10(wanted / value)

    figures = {"hr3_db": ratio(BIN_HR3), "hr5_db": ratio(BIN_HR5), "image_db": ratio(BIN_IMAGE)}
    figures["hr_db"] = min(figures["hr3_db"], figures["hr5_db"])
    return figures
