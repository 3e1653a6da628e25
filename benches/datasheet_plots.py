# Datasheet plots

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt

SIZE = (6, 4)
DPI = 100
CODE_COLORS = {0: "tab:blue", 16: "tab:orange", 31: "tab:green"}
LIMIT_STYLE = {"color": "tab:red", "linestyle": "--", "linewidth": 1.5}
BAND_GHZ = (2.40, 2.50)


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def _band(axis):
    axis.axvspan(*BAND_GHZ, color="0.92", zorder=0)


def gain_nf(path, sweeps, gain_min, nf_max, note):
    """Gain and noise figure against frequency, one line a code, in two panels."""
    figure, (gain_axis, nf_axis) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for code, sweep in sweeps.items():
        frequency = sweep.frequency / 1e9
        gain_axis.plot(frequency, sweep.values["gain_db"], color=CODE_COLORS.get(code), label=f"code {code}")
        nf_axis.plot(frequency, sweep.values["nf_db"], color=CODE_COLORS.get(code), label=f"code {code}")
    gain_axis.hlines(gain_min, *BAND_GHZ, **LIMIT_STYLE, label="limit at 2.45 GHz")
    nf_axis.hlines(nf_max, *BAND_GHZ, **LIMIT_STYLE)
    for axis in (gain_axis, nf_axis):
        _band(axis)
        axis.grid(True, linewidth=0.3)
    gain_axis.set_ylabel("Gain (dB)")
    nf_axis.set_ylabel("NF (dB)")
    nf_axis.set_xlabel("Frequency (GHz)")
    gain_axis.legend(fontsize=7, ncol=2, loc="lower center")
    gain_axis.set_title(note, fontsize=8)
    _save(figure, path)


def s11(path, sweeps, s11_max, note):
    figure, axis = plt.subplots(figsize=SIZE)
    for code, sweep in sweeps.items():
        axis.plot(sweep.frequency / 1e9, sweep.values["s11_db"], color=CODE_COLORS.get(code), label=f"code {code}")
    axis.hlines(s11_max, *BAND_GHZ, **LIMIT_STYLE, label="limit, 2.40 to 2.50 GHz")
    _band(axis)
    axis.grid(True, linewidth=0.3)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("S11 (dB)")
    axis.legend(fontsize=7)
    axis.set_title(note, fontsize=8)
    _save(figure, path)


def iip3_code(path, transistor, model, trim_code, note):
    """IIP3 of both products against code, transistors and model.

    transistor and model map each product ('low', 'high') to {code: dBm}. A model of None is drawn
    as a legend entry that says it is open.
    """
    figure, axis = plt.subplots(figsize=SIZE)
    styles = {"low": ("tab:blue", "2f1-f2"), "high": ("tab:orange", "2f2-f1")}
    for product, (color, label) in styles.items():
        codes = sorted(transistor[product])
        axis.plot(codes, [transistor[product][code] for code in codes], "o-", color=color,
                  label=f"{label}, transistors")
        if model is not None:
            codes = sorted(model[product])
            axis.plot(codes, [model[product][code] for code in codes], "s--", color=color, fillstyle="none",
                      label=f"{label}, model")
    if model is None:
        axis.plot([], [], " ", label="model: open")
    axis.axvline(trim_code, color="0.4", linestyle=":", linewidth=1, label=f"tt trim code {trim_code}")
    axis.grid(True, linewidth=0.3)
    axis.set_xlim(-1, 32)
    axis.set_xlabel("Trim code")
    axis.set_ylabel("IIP3 (dBm)")
    axis.legend(fontsize=7)
    axis.set_title(note, fontsize=8)
    _save(figure, path)


def iip3_power(path, pins, levels, note):
    """Output fundamental and IM3 against input power, and IIP3 of both products, in two panels."""
    figure, (level_axis, iip3_axis) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    styles = {"low": ("tab:blue", "2f1-f2", "f1"), "high": ("tab:orange", "2f2-f1", "f2")}
    for product, (color, label, tone) in styles.items():
        level_axis.plot(pins, levels[f"fund_{product}"], "o-", color=color, label=tone)
        level_axis.plot(pins, levels[f"im3_{product}"], "s--", color=color, fillstyle="none", label=label)
        iip3_axis.plot(pins, levels[f"iip3_{product}"], "o-", color=color, label=label)
    for axis in (level_axis, iip3_axis):
        axis.grid(True, linewidth=0.3)
    level_axis.set_ylabel("Output (dBV)")
    iip3_axis.set_ylabel("IIP3 (dBm)")
    iip3_axis.set_xlabel("Input power a tone (dBm)")
    level_axis.legend(fontsize=7, ncol=2)
    iip3_axis.legend(fontsize=7)
    level_axis.set_title(note, fontsize=8)
    _save(figure, path)


def compression(path, pins, gains, compression_dbm, note):
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(pins, gains, "o-", color="tab:blue", label="gain")
    axis.axhline(gains[0] - 1, **LIMIT_STYLE, label=f"1 dB below {pins[0]:g} dBm")
    axis.axvline(compression_dbm, color="0.4", linestyle=":", linewidth=1,
                 label=f"1 dB point {compression_dbm:.1f} dBm")
    axis.grid(True, linewidth=0.3)
    axis.set_xlabel("Input power (dBm)")
    axis.set_ylabel("Gain (dB)")
    axis.legend(fontsize=7)
    axis.set_title(note, fontsize=8)
    _save(figure, path)
