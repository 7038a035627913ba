"""The datasheet's plots, written as PNG files that depend on nothing but their data."""

import io

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from PIL import Image  # noqa: E402

from enkamp.datasheet.data import two_tones  # noqa: E402
from enkamp.sparam import BAND  # noqa: E402

DPI = 100
PALETTE_COLOURS = 96
COLOURS = ("black", "tab:red", "tab:blue", "tab:orange", "tab:cyan", "tab:green", "tab:purple")
STYLE = {"font.size": 9, "axes.grid": True, "grid.alpha": 0.3, "legend.fontsize": 8,
         "lines.linewidth": 1.2, "lines.markersize": 4, "savefig.dpi": DPI}


def colours(corners):
    return {corner: COLOURS[index % len(COLOURS)] for index, corner in enumerate(corners)}


def save(figure, path, run):
    """Write a figure with its run named at the foot, and no time or version in the file.

    The picture is reduced to a palette, which takes a plot of thin lines from about 110 kB to
    about 35 kB with no visible change.
    """
    figure.text(0.01, 0.01, run, fontsize=7, color="0.3", ha="left", va="bottom")
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    with Image.open(buffer) as picture:
        reduced = picture.convert("RGB").quantize(PALETTE_COLOURS, method=Image.Quantize.MEDIANCUT,
                                                   dither=Image.Dither.NONE)
    reduced.save(path, format="png", optimize=True)


def power_plot(path, sweeps, target_dbm, run):
    """Output power, gain and PAE against available input power, one line a corner."""
    with plt.rc_context(matplotlib.rcParamsDefault), plt.rc_context(STYLE):
        figure, axes = plt.subplots(1, 3, figsize=(10.0, 3.6))
        palette = colours([sweep.corner for sweep in sweeps])
        for sweep in sweeps:
            pav = [level["pav_dbm"] for level in sweep.levels]
            for axis, name in zip(axes, ("pout_dbm", "gain_db", "pae_pct")):
                axis.plot(pav, [level[name] for level in sweep.levels], "o-",
                          color=palette[sweep.corner], label=sweep.corner)
        axes[0].axhline(target_dbm, color="0.5", linestyle=":", linewidth=1)
        for axis, label in zip(axes, ("Output power (dBm)", "Transducer gain (dB)", "PAE (%)")):
            axis.set_xlabel("Available input power (dBm)")
            axis.set_ylabel(label)
        axes[0].legend(loc="lower right")
        figure.tight_layout(rect=(0, 0.05, 1, 1))
        save(figure, path, run)


def sparam_plot(path, with_stab, without_stab, limit_mu, run):
    """Sdd21, Sdd11, mu_dd and mu_cc against frequency, with the network solid, without dashed."""
    panels = (("sdd21_db", "Sdd21 (dB)"), ("sdd11_db", "Sdd11 (dB)"),
              ("mu_dd", "mu, differential mode"), ("mu_cc", "mu, common mode"))
    with plt.rc_context(matplotlib.rcParamsDefault), plt.rc_context(STYLE):
        figure, axes = plt.subplots(2, 2, figsize=(10.0, 6.6), sharex=True)
        palette = colours([response.corner for response in with_stab])
        for responses, style in ((with_stab, "-"), (without_stab, "--")):
            for response in responses:
                for axis, (name, _) in zip(axes.flat, panels):
                    axis.plot(response.frequency / 1e9, getattr(response, name), style,
                              color=palette[response.corner], linewidth=1.0)
        for axis, (name, label) in zip(axes.flat, panels):
            axis.set_xscale("log")
            axis.set_ylabel(label)
            axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.85", zorder=0)
            if name.startswith("mu"):
                axis.axhline(limit_mu, color="0.5", linestyle=":", linewidth=1)
        for axis in axes[1]:
            axis.set_xlabel("Frequency (GHz)")
        lowest = min(float(np.min(response.sdd21_db)) for response in with_stab + without_stab)
        axes[0, 0].set_ylim(max(lowest, -40.0) - 2, None)
        handles = [Line2D([], [], color=colour, label=corner) for corner, colour in palette.items()]
        handles += [Line2D([], [], color="0.4", linestyle="-", label="with stab"),
                    Line2D([], [], color="0.4", linestyle="--", label="without stab")]
        axes[0, 0].legend(handles=handles, loc="upper left", ncol=2)
        figure.tight_layout(rect=(0, 0.03, 1, 1))
        save(figure, path, run)


def model_plot(path, models, spectrum_corner, run):
    """AM-AM and AM-PM of each kind at every corner, and one corner's two-tone spectrum."""
    markers = {"model": dict(linestyle="-", marker=""), "chain": dict(linestyle="", marker="o"),
               "blocks": dict(linestyle="", marker="x", markersize=3)}
    with plt.rc_context(matplotlib.rcParamsDefault), plt.rc_context(STYLE):
        figure, axes = plt.subplots(1, 3, figsize=(10.0, 3.6))
        palette = colours([model.corner for model in models])
        for model in models:
            for kind, style in markers.items():
                table = model.amam[kind]
                axes[0].plot(table[:, 0], table[:, 2], color=palette[model.corner], **style)
                axes[1].plot(table[:, 0], table[:, 3], color=palette[model.corner], **style)
        for axis, label in zip(axes[:2], ("Gain (dB)", "Phase change (deg)")):
            axis.set_xlabel("Available input power (dBm)")
            axis.set_ylabel(label)
        handles = [Line2D([], [], color=colour, label=corner) for corner, colour in palette.items()]
        handles += [Line2D([], [], color="0.4", label=kind, **style)
                    for kind, style in markers.items()]
        axes[0].legend(handles=handles, loc="lower left", ncol=2)

        # offsets from the tones' centre, out to eight spacings
        spectrum = next(model.spectrum for model in models if model.corner == spectrum_corner)
        low, high = two_tones(spectrum)
        centre, spacing = (low + high) / 2, high - low
        shown = np.abs(spectrum[:, 0] - centre) <= 8 * spacing
        offsets = (spectrum[shown, 0] - centre) / 1e6
        axes[2].vlines(offsets, np.min(spectrum[shown, 1]) - 10, spectrum[shown, 1],
                       color=palette[spectrum_corner], linewidth=1.0)
        axes[2].set_xlabel(f"Offset from {centre / 1e9:.4f} GHz (MHz)")
        axes[2].set_ylabel(f"Output per bin at {spectrum_corner} (dBm)")
        figure.tight_layout(rect=(0, 0.05, 1, 1))
        save(figure, path, run)


def spectrum_plot(path, wave, run):
    """Differential and common-mode output power at each harmonic of one continuous wave."""
    with plt.rc_context(matplotlib.rcParamsDefault), plt.rc_context(STYLE):
        figure, axis = plt.subplots(figsize=(6.0, 3.6))
        orders = wave.spectrum[:, 0]
        bottom = max(min(float(np.min(wave.spectrum[:, 1:])), -60.0), -120.0) - 10
        for offset, column, colour, label in ((-0.08, 1, "tab:blue", "differential, 100 ohm"),
                                              (0.08, 2, "tab:red", "common mode, two 50 ohm legs")):
            values = np.maximum(wave.spectrum[:, column], bottom)
            axis.vlines(orders + offset, bottom, values, color=colour, linewidth=3, label=label)
        fundamental = wave.spectrum[0, 1]
        axis.axhline(fundamental - 40, color="0.5", linestyle=":", linewidth=1)
        axis.set_ylim(bottom, fundamental + 5)
        axis.set_xticks(orders)
        axis.set_xticklabels([f"{int(order)} f0" for order in orders])
        axis.set_ylabel(f"Output at {wave.corner} (dBm)")
        axis.legend(loc="upper right")
        figure.tight_layout(rect=(0, 0.05, 1, 1))
        save(figure, path, run)


def linearity_plot(path, twotones, sweep, spectrum_corner, limit_dbc, run):
    """IM3 and IM5 against the two tones' output, the model's curves beside the transistors'
    points, and one corner's two output spectra."""
    with plt.rc_context(matplotlib.rcParamsDefault), plt.rc_context(STYLE):
        figure, axes = plt.subplots(1, 2, figsize=(10.0, 3.8))
        palette = colours([twotone.corner for twotone in twotones])
        for twotone in twotones:
            colour = palette[twotone.corner]
            curve = twotone.sweep
            axes[0].plot(curve[:, 1], np.maximum(curve[:, 2], curve[:, 3]), color=colour)
            axes[0].plot(curve[:, 1], np.maximum(curve[:, 4], curve[:, 5]), color=colour,
                         linestyle="--")
            figures = twotone.figures
            axes[0].plot(figures["pout_dbm_total"], figures["im3_dbc"], "o", color=colour)
            axes[0].plot(figures["pout_dbm_total"], figures["im5_dbc"], "^", color=colour)
        if sweep:
            colour = palette.get(spectrum_corner, "0.4")
            pout = [row["pout_dbm_total"] for row in sweep]
            axes[0].plot(pout, [max(row["im3_low_dbc"], row["im3_high_dbc"]) for row in sweep],
                         "o", color=colour, markerfacecolor="none")
            axes[0].plot(pout, [max(row["im5_low_dbc"], row["im5_high_dbc"]) for row in sweep],
                         "^", color=colour, markerfacecolor="none")
        axes[0].axhline(limit_dbc, color="0.3", linestyle=":")
        axes[0].set_xlabel("Two-tone output, both tones (dBm)")
        axes[0].set_ylabel("Product against a tone (dBc)")
        handles = [Line2D([], [], color=colour, label=corner) for corner, colour in palette.items()]
        handles += [Line2D([], [], color="0.4", label="model IM3"),
                    Line2D([], [], color="0.4", linestyle="--", label="model IM5"),
                    Line2D([], [], color="0.4", marker="o", linestyle="", label="transistors IM3"),
                    Line2D([], [], color="0.4", marker="^", linestyle="", label="transistors IM5")]
        axes[0].legend(handles=handles, loc="lower right", ncol=2)

        twotone = next(item for item in twotones if item.corner == spectrum_corner)
        low, high = two_tones(twotone.transistors)
        centre, spacing = (low + high) / 2, high - low
        for spectrum, style in ((twotone.transistors, dict(color="black", linewidth=1.0)),
                                (twotone.model, dict(color="tab:red", linewidth=0.0))):
            shown = np.abs(spectrum[:, 0] - centre) <= 4.1 * spacing
            offsets = (spectrum[shown, 0] - centre) / 1e6
            if style["linewidth"]:
                axes[1].vlines(offsets, -90, spectrum[shown, 1], **style)
            else:
                axes[1].plot(offsets, spectrum[shown, 1], "_", color=style["color"],
                             markersize=10, markeredgewidth=1.5)
        axes[1].set_ylim(-90, None)
        axes[1].set_xlabel(f"Offset from {centre / 1e9:.4f} GHz (MHz)")
        axes[1].set_ylabel(f"Output per bin at {spectrum_corner} (dBm)")
        axes[1].legend(handles=[Line2D([], [], color="black", label="transistors"),
                                Line2D([], [], color="tab:red", marker="_", linestyle="",
                                       markersize=10, label="model")], loc="upper right")
        figure.tight_layout(rect=(0, 0.05, 1, 1))
        save(figure, path, run)


def steps_plot(path, steps, run):
    """PAE and gain against output at each output-power step, one curve a code."""
    with plt.rc_context(matplotlib.rcParamsDefault), plt.rc_context(STYLE):
        figure, axes = plt.subplots(1, 2, figsize=(10.0, 3.6))
        codes = sorted({row["code"] for row in steps}, reverse=True)
        palette = colours(codes)
        for code in codes:
            rows = [row for row in steps if row["code"] == code]
            pout = [row["pout_dbm"] for row in rows]
            axes[0].plot(pout, [row["pae_pct"] for row in rows], "o-", color=palette[code],
                         label=f"code {code}")
            axes[1].plot([row["pav_dbm"] for row in rows], [row["gain_db"] for row in rows], "o-",
                         color=palette[code], label=f"code {code}")
        axes[0].set_xlabel("Output (dBm)")
        axes[0].set_ylabel("PAE (%)")
        axes[0].legend(loc="upper left")
        axes[1].set_xlabel("Available drive (dBm)")
        axes[1].set_ylabel("Gain (dB)")
        axes[1].legend(loc="lower left")
        figure.tight_layout(rect=(0, 0.04, 1, 1))
        save(figure, path, run)


def code_change_plot(path, traces, run):
    """Output power a cycle across a code change, and the output spectrum at each code."""
    with plt.rc_context(matplotlib.rcParamsDefault), plt.rc_context(STYLE):
        figure, axes = plt.subplots(1, 2, figsize=(10.0, 3.6))
        axes[0].plot(traces["time"] * 1e9, traces["pout_dbm"], color="black")
        for event, label in ((traces["t_down"], "code 3 to 0"), (traces["t_up"], "code 0 to 3")):
            axes[0].axvline(event * 1e9, color="0.5", linestyle=":", linewidth=1)
            axes[0].annotate(label, (event * 1e9, 0.02), xycoords=("data", "axes fraction"),
                             fontsize=7, color="0.3", xytext=(3, 0), textcoords="offset points")
        axes[0].set_xlabel("Time (ns)")
        axes[0].set_ylabel("Output, each cycle (dBm)")
        ghz = traces["frequency"] / 1e9
        band = ghz <= 12
        for name, colour, label in (("spectrum_top", "black", "code 3, after the change back"),
                                    ("spectrum_code0", "tab:red", "code 0")):
            spectrum = traces[name]
            relative = 20 * np.log10(np.maximum(spectrum, 1e-12) / np.max(spectrum))
            axes[1].plot(ghz[band], relative[band], color=colour, label=label, linewidth=0.8)
        axes[1].set_ylim(-140, 5)
        axes[1].set_xlabel("Frequency (GHz)")
        axes[1].set_ylabel("Output against the carrier (dB)")
        axes[1].legend(loc="upper right")
        figure.tight_layout(rect=(0, 0.04, 1, 1))
        save(figure, path, run)
