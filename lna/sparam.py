"""Two-port S-parameters and stability from ngspice's sp analysis."""

import argparse
import os
import pathlib
import sys

import numpy as np
import skrf


def read_wrdata(path):
    """Network from a wrdata file of s_1_1 s_1_2 s_2_1 s_2_2 (frequency, real, imaginary each)."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 12:
        raise ValueError(f"{path}: expected 12 columns (4 complex vectors), found {data.shape[1]}")
    if data.shape[0] < 2:
        raise ValueError(f"{path}: fewer than two frequency points")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    frequency = data[:, 0]
    for column in (3, 6, 9):
        if not np.allclose(data[:, column], frequency):
            raise ValueError(f"{path}: the frequency columns disagree")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequency is not rising")

    # Order the columns as S11 S12 S21 S22
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    for index, (row, column) in enumerate([(0, 0), (0, 1), (1, 0), (1, 1)]):
        s[:, row, column] = data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2]
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50,
                        name=pathlib.Path(path).stem)


def mu_factor(s):
    """Edwards-Sinsky mu of S-parameters shaped (points, 2, 2)."""
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise ValueError(f"expected S-parameters of shape (n, 2, 2), got {s.shape}")
    if not np.all(np.isfinite(s)):
        raise ValueError("S-parameters hold non-finite values")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def worst_mu(networks, fmin=0.1e9, fmax=10e9):
    """Smallest mu over every network between fmin and fmax, as (mu, name, frequency)."""
    if not networks:
        raise ValueError("no networks given")
    worst = None
    for network in networks:
        band = (network.f >= fmin * (1 - 1e-9)) & (network.f <= fmax * (1 + 1e-9))
        if band.sum() < 2:
            raise ValueError(f"{network.name} has fewer than two points from {fmin:g} to {fmax:g} Hz")
        mu = mu_factor(network.s[band])
        index = int(np.argmin(mu))
        if worst is None or mu[index] < worst[0]:
            worst = (float(mu[index]), network.name, float(network.f[band][index]))
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="folder with the bench's sparam_*.txt files (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("no folder given and SIGNOFF_DIR is not set")

    # Convert each run to Touchstone
    paths = sorted(pathlib.Path(folder).glob("sparam_*.txt"))
    print(f"reading {len(paths)} S-parameter files in {folder}", file=sys.stderr)
    if not paths:
        raise SystemExit(f"no sparam_*.txt files in {folder}")
    networks = []
    for path in paths:
        network = read_wrdata(path)
        network.write_touchstone(str(path.with_suffix("")), skrf_comment=False)
        networks.append(network)

    # Report the worst point
    mu, name, frequency = worst_mu(networks)
    print(f"mu_min = {mu:.6g}")
    print(f"mu_min_ghz = {frequency / 1e9:.4g}")
    print(f"# worst mu in {name}")


if __name__ == "__main__":
    main()
