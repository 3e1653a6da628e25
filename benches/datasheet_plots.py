# Datasheet plots

import textwrap

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt

SIZE = (6, 4.4)
DPI = 100
CODE_COLORS = {0: "tab:blue", 16: "tab:orange", 31: "tab:green"}
CORNER_COLORS = {"tt": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}
CORNER_LINES = {"tt": "-", "ss_hot": "--", "ff_cold": ":"}
PRODUCT_MARKERS = {"low": "o", "high": "s"}
PRODUCT_NAMES = {"low": "2f1-f2", "high": "2f2-f1"}
LIMIT_STYLE = {"color": "0.3", "linestyle": "-.", "linewidth": 1.2}
BAND_GHZ = (2.40, 2.50)
SOURCE = "extracted core, other blocks as transistors"


def _title(axis, what, commands):
    # Name the runs in the picture itself, so that a copied plot still says where it came from
    wrapped = [line for command in commands for line in textwrap.wrap(command, 120)]
    axis.set_title("\n".join([f"{what}, {SOURCE}", *wrapped]), fontsize=6, loc="left")


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def _band(axis):
    axis.axvspan(*BAND_GHZ, color="0.92", zorder=0)


def _sweep_lines(axis, sweeps, name):
    for corner, by_code in sweeps.items():
        for code, sweep in by_code.items():
            axis.plot(sweep.frequency / 1e9, sweep.values[name], color=CODE_COLORS.get(code),
                      linestyle=CORNER_LINES.get(corner, "-"), linewidth=1, label=f"{corner}, code {code}")


def gain_nf(path, sweeps, gain_min, nf_max, commands):
    figure, (gain_axis, nf_axis) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    _sweep_lines(gain_axis, sweeps, "gain_db")
    _sweep_lines(nf_axis, sweeps, "nf_db")
    gain_axis.hlines(gain_min, *BAND_GHZ, **LIMIT_STYLE, label="limit")
    nf_axis.hlines(nf_max, *BAND_GHZ, **LIMIT_STYLE)
    for axis in (gain_axis, nf_axis):
        _band(axis)
        axis.grid(True, linewidth=0.3)
    gain_axis.set_ylabel("Gain (dB)")
    nf_axis.set_ylabel("NF (dB)")
    nf_axis.set_xlabel("Frequency (GHz)")
    gain_axis.legend(fontsize=5, ncol=4, loc="lower center")
    _title(gain_axis, "Gain and NF, codes 0, 16 and 31", commands)
    _save(figure, path)


def s11(path, sweeps, s11_max, commands):
    figure, axis = plt.subplots(figsize=SIZE)
    _sweep_lines(axis, sweeps, "s11_db")
    axis.hlines(s11_max, *BAND_GHZ, **LIMIT_STYLE, label="limit, 2.40 to 2.50 GHz")
    _band(axis)
    axis.grid(True, linewidth=0.3)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("S11 (dB)")
    axis.legend(fontsize=6, ncol=2)
    _title(axis, "S11, codes 0, 16 and 31", commands)
    _save(figure, path)


def iip3_code(path, transistor, model, trimmed, held_code, held, commands):
    """IIP3 of both products against code at tt, with each corner's trimmed point and the tt code held."""
    figure, axis = plt.subplots(figsize=SIZE)
    for product, marker in PRODUCT_MARKERS.items():
        name = PRODUCT_NAMES[product]
        codes = sorted(transistor[product])
        axis.plot(codes, [transistor[product][code] for code in codes], marker + "-", color="tab:blue",
                  fillstyle="full" if product == "low" else "none", label=f"{name}, tt, coarse two-tone")
        codes = sorted(model[product])
        axis.plot(codes, [model[product][code] for code in codes], marker + ":", color="0.5",
                  fillstyle="full" if product == "low" else "none", label=f"{name}, tt, model")
        for corner, (code, *values) in trimmed.items():
            axis.plot(code, values[0 if product == "low" else 1], marker, color=CORNER_COLORS.get(corner),
                      markersize=9, fillstyle="full" if product == "low" else "none",
                      label=f"{name}, {corner} trimmed")
        for corner, values in held.items():
            if corner != "tt":
                axis.plot(held_code, values[0 if product == "low" else 1], marker, color=CORNER_COLORS.get(corner),
                          markersize=6, fillstyle="full" if product == "low" else "none",
                          markeredgecolor="k", label=f"{name}, {corner} at code {held_code}")
    axis.grid(True, linewidth=0.3)
    axis.set_xlim(-1, 32)
    axis.set_xlabel("Trim code")
    axis.set_ylabel("IIP3 (dBm)")
    axis.legend(fontsize=5, ncol=2)
    _title(axis, "IIP3 against code", commands)
    _save(figure, path)


def iip3_power(path, pins, levels, codes, commands):
    """Output f1 and 2f1-f2 against input power, and IIP3 of both products, one colour a corner."""
    figure, (level_axis, iip3_axis) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for corner, series in levels.items():
        color = CORNER_COLORS.get(corner)
        label = f"{corner}, code {codes[corner]}"
        level_axis.plot(pins, series["fund_low"], "o-", color=color, label=f"f1, {label}")
        level_axis.plot(pins, series["im3_low"], "s--", color=color, fillstyle="none", label=f"2f1-f2, {label}")
        for product, marker in PRODUCT_MARKERS.items():
            iip3_axis.plot(pins, series[f"iip3_{product}"], marker + "-", color=color,
                           fillstyle="full" if product == "low" else "none",
                           label=f"{PRODUCT_NAMES[product]}, {label}")
    for axis in (level_axis, iip3_axis):
        axis.grid(True, linewidth=0.3)
    level_axis.set_ylabel("Output (dBV)")
    iip3_axis.set_ylabel("IIP3 (dBm)")
    iip3_axis.set_xlabel("Input power a tone (dBm)")
    level_axis.legend(fontsize=5, ncol=2)
    iip3_axis.legend(fontsize=5, ncol=2)
    _title(level_axis, "Two tones at 2.43 and 2.47 GHz, each corner at its trim code", commands)
    _save(figure, path)


def compression(path, pins, gains, points, codes, commands):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, series in gains.items():
        color = CORNER_COLORS.get(corner)
        axis.plot(pins, series["gain"], "o-", color=color, label=f"{corner}, code {codes[corner]}")
        axis.axvline(points[corner][0], color=color, linestyle=":", linewidth=1,
                     label=f"{corner}, 1 dB point {points[corner][0]:.1f} dBm")
    axis.grid(True, linewidth=0.3)
    axis.set_xlabel("Input power (dBm)")
    axis.set_ylabel("Gain (dB)")
    axis.legend(fontsize=6)
    _title(axis, "One tone at 2.45 GHz, each corner at its trim code", commands)
    _save(figure, path)
