#!/usr/bin/env python3
"""Readers for the records that benches write with wrdata and echo."""

import math
import os

import numpy as np


class WaveError(Exception):
    """A waveform record that cannot be read as written."""


def read_info(path, required):
    if not os.path.isfile(path):
        raise WaveError(f"missing {path}")
    info = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            name, sep, value = line.partition("=")
            if not sep:
                raise WaveError(f"unparsed line in {path}: {line.strip()}")
            try:
                info[name.strip()] = float(value)
            except ValueError:
                raise WaveError(f"unparsed value in {path}: {line.strip()}") from None
    for name in required:
        if name not in info or not math.isfinite(info[name]):
            raise WaveError(f"{path} gives no {name}")
    return info


def read_wave(path):
    """Return the header names and a float array of columns."""
    if not os.path.isfile(path):
        raise WaveError(f"missing {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2 or header[0] != "time":
            raise WaveError(f"{path} has no 'time ...' header")
        rows = []
        for number, line in enumerate(handle, start=2):
            words = line.split()
            if not words:
                continue
            if len(words) != len(header):
                raise WaveError(f"{path} line {number} has {len(words)} columns, not {len(header)}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise WaveError(f"{path} line {number} is not numeric") from None
    data = np.array(rows)
    if len(data) < 16:
        raise WaveError(f"{path} holds {len(data)} samples")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveError(f"{path} time does not increase")
    return header, data


def column(header, data, name):
    if name not in header:
        raise WaveError(f"wave.dat has no column {name}")
    return data[:, header.index(name)]
