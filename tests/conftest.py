"""Synthetic channel waveforms for the measurement tests."""

import numpy as np
import pytest

NAMES = ["v(outp)", "v(outn)", "v(xcore.vthp)", "v(xcore.vthn)", "v(az)", "v(fold_valid)", "v(fold_up)", "v(overload)",
         "v(vdda)", "i(vvdda)", "v(xcore.xchannel.conp_d)", "v(xcore.xchannel.conn_d)"] + [f"v(count{bit})" for bit in range(16)]


def write_channel(path, time, vectors):
    """Write a wrdata-style file with a time column and named vectors."""
    columns = [time] + [vectors.get(name, np.zeros_like(time)) for name in NAMES]
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + NAMES) + "\n")
        for row in np.column_stack(columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def fold_train(folds, high=1.8, stop=10e-6, step=1e-9):
    """Logic vectors for a list of (decision time, up) folds after autozero."""
    time = np.arange(0, stop, step)
    vectors = {name: np.zeros_like(time) for name in NAMES}
    vectors["v(az)"] = np.where((time > 0.1e-6) & (time < 2.28e-6), high, 0.0)
    vectors["v(xcore.vthp)"] = np.full_like(time, 0.65)
    vectors["v(xcore.vthn)"] = np.full_like(time, 0.35)
    vectors["v(vdda)"] = np.full_like(time, high)
    vectors["v(outp)"] = np.full_like(time, 0.5)
    vectors["v(outn)"] = np.full_like(time, 0.5)
    count = 0
    for when, up in folds:
        count += 1 if up else -1
        after = time >= when
        pulse = after & (time < when + 20e-9)
        vectors["v(fold_valid)"][pulse] = high
        vectors["v(fold_up)"][after] = high if up else 0.0
        gate = "v(xcore.xchannel.conp_d)" if up else "v(xcore.xchannel.conn_d)"
        vectors[gate][pulse] = high
        for bit in range(16):
            level = high if ((count & 0xFFFF) >> bit) & 1 else 0.0
            vectors[f"v(count{bit})"][after] = level
    return time, vectors


@pytest.fixture
def channel_file(tmp_path):
    """Return a writer of synthetic channel files in a temporary folder."""
    def make(time, vectors, name="channel.txt"):
        return write_channel(tmp_path / name, time, vectors)
    return make
