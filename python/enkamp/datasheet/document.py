"""The datasheet's text, from the runs' results, the benches' data and the drawn cells' pictures."""

import re
import textwrap
from pathlib import Path

from enkamp.datasheet import DatasheetError
from enkamp.datasheet import data, plots
from enkamp.datasheet.inputs import (close, load_run, operating_point, printed, printed_figures,
                                     read_pending, require_png)
from enkamp.datasheet.results import judge, limit_text, source
from enkamp.post import power

WHOLE = "signoff/enkamp.toml"
CELLS = "signoff/core.toml"
DOCUMENT = Path("doc/datasheet.md")
PLOTS = Path("doc/datasheet")
SOA = PLOTS / "soa.csv"
LINEARITY = PLOTS / "linearity.csv"
STEPS_PAE = PLOTS / "steps_pae.csv"
CODE_CHANGE = PLOTS / "code_change.csv"
SPECTRUM_CORNER = "tt"
LINK = PLOTS.relative_to(DOCUMENT.parent).as_posix()
LAYOUTS = ("core", "driver", "output_stage", "replica")
SCHEMATICS = ("stab", "driver", "output_stage", "replica", "opamp", "bias")

# the ratings the design holds come with the stress figures; the datasheet also cites these
GATE_RATING_V = power.GATE_RATING_V
BVDSS_MIN_V = power.BVDSS_MIN_V
BVDSS_TYPICAL_V = 6.1
JUNCTION_RATING_V = 12.0
RATINGS = power.RATINGS
QUANTITY_NAMES = {"vds": "Vds", "vgs": "Vgs", "vgd": "Vgd", "vdb": "Vdb"}

# the output network's parts, as in spice/networks.spice and benches/output_pads.spice
FILTER_PARTS = [
    ["2f0 blocker, in series in each leg", "die", "1.22 nH parallel to 0.873 pF with 5 ohm",
     "7 at f0 (inductor), kit MIM", "series element of the low-pass match at f0, blocks 2f0"],
    ["DC block, each leg", "die", "8 pF", "kit MIM", "DC block after the blocker"],
    ["3f0 trap, each drain to vss", "die", "0.645 nH in series with 0.728 pF",
     "7 at f0 (inductor), kit MIM", "shorts the drains at 3f0, tunes them at f0"],
    ["Common-mode trap", "die", "0.55 pF from each drain to a shared node, 0.963 nH to vss",
     "7 at f0 (inductor), kit MIM", "shorts the drains' common mode at 2f0"],
    ["Shunt spiral, each output pin to vss", "die", "10 nH, 5 ohm DC", "7 at f0",
     "DC path and ESD discharge path to vss, loss at low frequency"],
    ["ESD diode, each output pin to vdd", "die, at the pad", "`diodevdd_2kv`", "kit model",
     "ESD path to vdd"],
    ["Pad, each output pin (bench)", "die", "100 fF", "lossless", "estimate, the kit's pad has none"],
    ["Bond wire, each output pin (bench)", "package", "1 nH, 0.1 ohm", "as given",
     "part of the match"],
]

OUTPUT_NETWORK = """The drains reach the load through the centre-tapped balun (2.1 nH halves, k = 0.8, tap on
vdd) and a low-pass leg to each pin. Each leg's series element is a parallel LC resonant at 2f0,
which is the match's series inductance at f0 and keeps both the differential and the common-mode
second harmonic from the load. Each drain has a series trap at 3f0 to vss, and a common-mode trap
across the drains (a MIM capacitor from each drain to a shared node, one inductor from that node to
vss, resonant at 2f0) takes the rest of the class-AB second harmonic, which is common mode, without
burning differential power. Each output pin faces a pad and has the kit's ESD diode to vdd and an
on-die shunt spiral to vss, which is its discharge path to vss. A diode to vss would clip the pin's
swing below 0 V. The inductors are lumped models with a Q of 7 at f0, and every capacitor of the
filter is a kit MIM on the die, which moves about 10 % with the capacitor corner."""

FILTER_COST = """The filter, the shunt spirals, the ESD diodes, the pads and the bond wires together cost
0.22 dB of small-signal gain and 0.24 to 0.33 dB of output at the same drive against the signed-off
network, which had none of them (`signoff sim signoff/enkamp.toml power_cw --corner ff_hot`,
extracted core, recorded in the design notes). Continuous-wave PAE at 14 dBm at ff_hot fell from
17.26 % to 16.72 % on those runs."""

# the supply loop and decoupling that the power_loop bench runs with
SUPPLY_LOOP_NH = 0.5
SUPPLY_DECAP_PF = 15
DEVICE_NAMES = {"output_cascode": "Output cascode (M4)", "output_lower": "Output lower device (M3)",
                "driver_cascode": "Driver cascode (M2)", "driver_input": "Driver input device (M1)"}


def fmt(value, digits=4):
    """A figure to four significant digits, or whole above that."""
    if abs(value) >= 10 ** digits:
        return f"{round(value):,}"
    text = f"{value:#.{digits}g}"
    if "e" in text:
        return f"{value:.{digits - 1}e}"
    return text.rstrip(".")


def dbm(value):
    """A drive or output level in dBm, to 0.1 dB."""
    text = f"{value:.1f}"
    return "0.0" if text == "-0.0" else text


def reflow(text, width=100):
    """Paragraphs and list items wrapped to width; headings, tables, pictures and comments kept."""
    blocks = []
    for block in text.split("\n\n"):
        first = block.lstrip()[:1]
        if first in ("#", "|", "!", "<"):
            blocks.append(block)
            continue
        wrapped = []
        for item in re.split(r"\n(?=- )", block):
            # code spans are kept whole on one line
            words = re.sub(r"`[^`]*`", lambda span: span.group(0).replace(" ", "\0"),
                           " ".join(item.split()))
            indent = "  " if item.startswith("- ") else ""
            wrapped.append(textwrap.fill(words, width, subsequent_indent=indent,
                                         break_long_words=False, break_on_hyphens=False))
        blocks.append("\n".join(wrapped).replace("\0", " "))
    return "\n\n".join(blocks)


def drive(level):
    return f"{dbm(level['pav_dbm'])} dBm in, {dbm(level['pout_dbm'])} dBm out"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def named(run, bench, corners, what):
    """The words that name a figure's run."""
    return f"`signoff run {run.config}`, bench {bench}, {_corners(corners)}, {what}"


def _corners(corners):
    return f"corner {corners[0]}" if len(corners) == 1 else f"corners {', '.join(corners)}"


class Datasheet:
    """Everything the datasheet reads, checked, and the text made from it."""

    def __init__(self, root):
        self.root = Path(root)
        build = self.root / "build" / "signoff"
        self.whole = load_run(self.root, WHOLE, build / "enkamp")
        self.cells = load_run(self.root, CELLS, build / "core")
        pending = read_pending(self.root / "signoff" / "pending")
        self.whole_results = judge(self.whole, pending)
        self.cell_results = judge(self.cells, pending)
        self.corners = [corner.name for corner in self.whole.corners]
        self.core = source(self.whole, self.whole.row("power", "pae_pct"))

        self.sweeps = [data.power_sweep(self.whole.bench_folder("power", corner), corner)
                       for corner in self.corners]
        self.with_stab = [data.sparam_response(self.whole.bench_folder("sparam", corner), corner)
                          for corner in self.corners]
        self.without_stab = [data.sparam_response(self.whole.bench_folder("sparam_nostab", corner),
                                                  corner) for corner in self.corners]
        self.models = [data.model_run(self.whole.bench_folder("model", corner), corner)
                       for corner in self.corners]
        self.waves = [data.continuous_wave(self.whole.bench_folder("power_cw", corner), corner)
                      for corner in self.corners]
        self.soa = data.soa_table(self.root / SOA)
        twotone_corners = [where for where, _ in self.whole.rows["im3_transistors"].values]
        self.twotones = [data.twotone_run(self.whole.bench_folder("twotone", corner), corner)
                         for corner in twotone_corners]
        self.linearity = data.linearity_table(self.root / LINEARITY)
        self.steps_pae = data.steps_pae_table(self.root / STEPS_PAE)
        self.code_change = data.code_change_table(self.root / CODE_CHANGE)
        require_png(self.root / PLOTS / "code_change.png")
        self._check_rows_against_data()
        self.layouts = [require_png(self.root / "doc" / "layout" / f"{cell}.png")
                        for cell in LAYOUTS]
        self.schematics = [require_png(self.root / "doc" / "schematic" / f"{cell}.png")
                           for cell in SCHEMATICS]

    def _check_rows_against_data(self):
        """Every value of a row that these benches print must be what their data files give."""
        figures = {"power": {sweep.corner: sweep.figures for sweep in self.sweeps},
                   "sparam": {response.corner: response.figures for response in self.with_stab},
                   "sparam_nostab": {response.corner: response.figures
                                     for response in self.without_stab},
                   "model": {model.corner: model.figures for model in self.models},
                   "power_cw": {wave.corner: wave.figures for wave in self.waves},
                   "twotone": {twotone.corner: twotone.figures for twotone in self.twotones}}
        for row in self.whole.rows.values():
            for where, value in row.values if row.bench in figures else ():
                if where not in figures[row.bench] and " " in where and row.bench == "sparam":
                    # a run at one of a row's at= points, in signoff's folder for it
                    folder = self.whole.bench_folder(row.bench, re.sub(r"[ =]", "_", where))
                    figures[row.bench][where] = data.sparam_response(folder, where).figures
                found = figures[row.bench].get(where, {}).get(row.figure)
                if found is None or not close(found, value, rel=6e-6):
                    raise DatasheetError(f"row {row.name} at {where} reads {value:g} in values.csv, "
                                         f"and the {row.bench} bench's files there give {found}, "
                                         f"so they are not of one run")

    # text

    def write(self):
        (self.root / PLOTS).mkdir(parents=True, exist_ok=True)
        sections = [self.heading(), self.pins(), self.results(), self.power_section(),
                    self.output_network(), self.sparam_section(), self.model_section(),
                    self.linearity_section(), self.steps_section(),
                    self.drawn_cells(), self.ledger(), self.stress(), self.safe_operating_area(),
                    self.supply_and_disabled(), self.changes()]
        text = reflow("\n\n".join(sections)) + "\n"
        (self.root / DOCUMENT).write_text(text)
        return text

    def heading(self):
        nominal = self.sweeps[0].nominal_a * 1e3
        corners = table(["Corner", "Process", "Supply", "Temperature"],
                        [[corner.name, corner.process, f"{corner.vdd:.1f} V", f"{corner.temp:g} C"]
                         for corner in self.whole.corners])
        return f"""<!-- Generated by `make datasheet` from the last `signoff run`; do not edit. -->
# enkamp datasheet

enkamp is a fully differential class-AB PA driver for the 2.4 GHz ISM band, a hard IP block on IHP
SG13G2. It is built from sg13_hv devices, runs from one 3.0 to 3.6 V supply between -40 and 85 C,
and delivers 14 dBm at 1 dB compression into 100 ohm differential at 2.44 GHz. A class-A cascode
driver with a centre-tapped inductive load drives a class-AB cascode output stage, whose drains
reach the load through a centre-tapped balun and a low-pass match with a harmonic filter. In each input leg a 10 ohm
resistor, shorted in band by a series LC, adds loss away from the carrier. A replica loop holds the
output stage's quiescent current at {fmt(nominal, 3)} mA against process, supply and temperature.

The inductors, the balun and the input legs' capacitors are lumped models with a Q of 7, outside
the drawn core, and every figure here assumes parts of that quality. The output filter's capacitors
are kit MIMs on the die. The figures come from the last
`signoff run {WHOLE}` (the whole amplifier) and `signoff run {CELLS}` (the drawn cells alone), as
`make test` runs them. In the first, `driver`, `output_stage` and `replica` are simulated from their
extraction and `stab`, `opamp` and `bias` from their schematics, which this datasheet calls the
extracted core. Figures of the behavioural model are marked as such. The corners are:

{corners}"""

    def pins(self):
        nominal = self.sweeps[0].nominal_a * 1e3
        irefs = [operating_point(self.whole.bench_folder("power", corner) / "run.log", "iref")
                 for corner in self.corners]
        low = min(corner.vdd for corner in self.whole.corners)
        high = max(corner.vdd for corner in self.whole.corners)
        rows = [
            ["rfin_p, rfin_n", "input", "0 V", "no, on-die",
             "Differential RF input, 100 ohm, from the transceiver's upconverter. Each pin has a "
             "10 pF DC block and 1.5 kohm to vss on its port side."],
            ["rfout_p, rfout_n", "output", "0 V", "yes",
             "Differential RF output into 100 ohm. Each pin sits behind its low-pass leg and DC "
             "block, with the kit's ESD diode `diodevdd_2kv` to vdd and a 10 nH on-die spiral to "
             "vss."],
            ["vdd", "supply", f"{low:.1f} to {high:.1f} V", "yes", "Supply, also the tap of the "
             "balun and of the driver load."],
            ["vss", "ground", "0 V", "yes", "Ground and the body of every NMOS."],
            ["iref", "input", f"{fmt(min(irefs), 3)} to {fmt(max(irefs), 3)} V", "no, on-die",
             "Reference current of 50 uA into the pin, from a source referred to vdd."],
            ["en", "input", "vdd or vss", "no, on-die", "High enables. Low turns every bias "
             "branch off, pulls the gate rails to vss and the driver's cascode gate to vdd. Raise "
             "en only while iref flows. With en high and no iref the replica loop does not hold "
             "the output stage, which then draws far more than its quiescent current."],
            ["ib1, ib0", "input", "vdd or vss", "no, on-die", "Bias code. It scales the replica "
             "current, and with it the output stage's quiescent current, by 0.5, 0.75, 1 and "
             f"1.25 for codes 00 to 11. Every figure here is at code 10 ({fmt(nominal, 3)} mA)."],
            ["pc0, pc1, pc2", "input", "vdd or vss", "no, on-die", "Output-power step. Each pin "
             "turns on one segment of the output stage (2, 4 and 6 of its 20 cells a half) beside "
             "the 8-cell base, which is always on. The steps are the thermometer codes: all three "
             "high for the top step, then pc0 and pc1, pc0 alone, and none. Every figure outside "
             "the steps' own section is at the top step."],
        ]
        return f"""## Pins

{table(["Pin", "Direction", "DC level", "Faces a pad", "Function"], rows)}

The output pins face pads to the package. The supply pins face pads too, and the supply's own ESD
clamp belongs to the pad ring, not to this block. The other pins are driven on the die.

The iref level is the pin's voltage at the operating point of the power bench at the five corners
({named(self.whole, "power", self.corners, self.core)}). The benches drive each RF input from 50 ohm
in anti-phase, put each output pin's pad (100 fF) and bond wire (1 nH, 0.1 ohm) between the pin and
its 50 ohm load to ground, reach vdd and vss through bond wires of 1 nH and 0.1 ohm (two for vdd,
four for vss), and drive en through 1 kohm with a 10 ns edge."""

    def results(self):
        def rows(results):
            for result in results:
                row = result.row
                unit = f" {row.unit}" if row.unit else ""
                if result.worst is None:
                    worst, where, spread = "none", "", ""
                else:
                    worst = fmt(result.worst[1]) + unit
                    where = result.worst[0]
                    spread = ("" if len(row.values) == 1 else
                              f"{fmt(result.least)} to {fmt(result.greatest)}{unit}")
                yield [row.about, limit_text(row), worst, where, spread, result.source, row.bench,
                       result.status]

        header = ["Row", "Limit", "Worst", "At", "Range", "From", "Bench", "Status"]
        return f"""## Results

Each row gives its worst value, the one nearest its limit, over the corners and mismatch samples
it is judged at. A stretch row gates nothing. A pending row stands in the project's pending list
with the reason given here.

### Whole amplifier

From `signoff run {WHOLE}`, bench as listed.

{table(header, rows(self.whole_results))}

### Drawn cells alone

From `signoff run {CELLS}`, bench as listed, each cell simulated from its own extraction.

{table(header, rows(self.cell_results))}"""

    def power_section(self):
        run = named(self.whole, "power", self.corners, self.core)
        plots.power_plot(self.root / PLOTS / "power.png", self.sweeps, power.TARGET_DBM,
                         run.replace("`", ""))
        cycles = " or ".join(sorted({str(sweep.cycles) for sweep in self.sweeps}))
        rows = []
        for sweep in self.sweeps:
            figures, top = sweep.figures, sweep.levels[-1]
            rows.append([sweep.corner, f"{fmt(figures['gain_small_db'])} dB",
                         f"{fmt(figures['compression_db'], 3)} dB",
                         f"{fmt(figures['pae_pct'], 3)} %",
                         f"{fmt(figures['idc_ma_14'], 3)} mA", f"{dbm(figures['pav_dbm_14'])} dBm",
                         f"{dbm(top['pout_dbm'])} dBm at {dbm(top['pav_dbm'])} dBm"])
        return f"""## Power sweep

![Output power, gain and PAE against available input power]({LINK}/power.png)

Output power, transducer gain and PAE against available input power at 2.44 GHz, from
{run}. PAE is taken against the available input power.

{table(["Corner", "Small-signal gain", "Gain change at 14 dBm", "PAE at 14 dBm",
        "Supply current at 14 dBm", "Drive for 14 dBm", "Top output, at drive"], rows)}

The gain change is the small-signal gain less the gain at 14 dBm output, so a negative value is
expansion, which class AB shows before it compresses. The figures at 14 dBm are interpolated between
the two levels that bracket it. The top output is the output at the highest drive level, not an
extrapolated saturation power. Each level runs {cycles} cycles and is read over cycles
{power.SETTLE_CYCLES} to {power.SETTLE_CYCLES + power.CYCLES}, a burst in which the output stage's
gate bias has not yet recovered from the onset of the drive, so the continuous-wave rows of the
results table judge PAE, compression and the harmonics again on a settled continuous wave at every
corner (next section)."""

    def sparam_section(self):
        run_with = named(self.whole, "sparam", self.corners, self.core)
        run_without = named(self.whole, "sparam_nostab", self.corners, self.core)
        limit = self.whole.row("sparam", "mu_dd_min").minimum
        plots.sparam_plot(self.root / PLOTS / "sparam.png", self.with_stab, self.without_stab,
                          limit, f"{run_with.replace('`', '')}; bench sparam_nostab, same corners")
        rows, cost, match, mu_moved = [], [], [], []
        for with_stab, without in zip(self.with_stab, self.without_stab):
            a, b = with_stab.figures, without.figures
            rows.append([with_stab.corner] + [f"{fmt(a[name])} / {fmt(b[name])}"
                                              for name in data.SPARAM_FIGURES])
            cost.append(b["s21_db_min"] - a["s21_db_min"])
            match.append(b["s11_db_max"] - a["s11_db_max"])
            mu_moved += [abs(a[name] - b[name]) for name in ("mu_dd_min", "mu_cc_min")]
        moved = ("leaves both mu minima as they are to four digits, because the cascodes' reverse "
                 "isolation, not the network, keeps mu above 1" if max(mu_moved) < 5e-4 else
                 f"moves the mu minima by up to {fmt(max(mu_moved), 2)}")
        return f"""## Small-signal response and stability

![Sdd21, Sdd11 and mu with and without the stability network]({LINK}/sparam.png)

Mixed-mode Sdd21, Sdd11, mu_dd and mu_cc from 10 MHz to 10 GHz with the input stability network
(solid, {run_with}) and with each network's two nodes joined (dashed, {run_without}). The band is
shaded, and the dotted line is the mu limit.

{table(["Corner", "Sdd21 min in band (dB)", "Sdd11 max in band (dB)", "mu_dd min", "mu_cc min"],
       rows)}

Each cell gives the figure with the network / without it. The network costs {fmt(min(cost), 2)} to
{fmt(max(cost), 2)} dB of Sdd21 in band, lowers Sdd11 by {fmt(min(match), 2)} to
{fmt(max(match), 2)} dB, and {moved}."""

    def model_section(self):
        corners = [model.corner for model in self.models]
        run = named(self.whole, "model", corners, "model")
        spectrum_corner = corners[0]
        plots.model_plot(self.root / PLOTS / "model.png", self.models, spectrum_corner,
                         run.replace("`", "") + " with the extracted core's transistors")
        header = ["Corner", "Compression error (dB)", "IM3 (dBc)", "P1dB (dBm)", "AM-PM (deg)",
                  "Two-tone output (dBm)"]
        rows = [[model.corner] + [fmt(model.figures[name]) for name in data.MODEL_FIGURES]
                for model in self.models]
        return f"""## Behavioural model

![AM-AM, AM-PM and two-tone spectrum of the model and the transistors]({LINK}/model.png)

Gain and phase change against available input power, and the model's two-tone output spectrum at
{spectrum_corner} (power per FFT bin into 100 ohm), from {run}. The lines are the Verilog-A model,
the circles the whole amplifier on the extracted core's transistors at a few levels, and the
crosses the transistor block runs that the model is fitted from. Each phase is taken from its own
small-signal phase.

{table(header, rows)}

The compression error is the difference in gain compression at 14 dBm output between the model and
the transistors, and IM3 is taken at 6 dB output back-off from the 1 dB compression point. The
columns are the model bench's {", ".join(f"`{name}`" for name in data.MODEL_FIGURES)}."""

    def linearity_section(self):
        corners = [twotone.corner for twotone in self.twotones]
        run = named(self.whole, "twotone", corners, "extracted core")
        twotones, waves = self.linearity
        at_backoff = {row["code"]: row for row in twotones if row["drive_db"] == 0}
        sweep = sorted((row for row in twotones if row["code"] == "10"),
                       key=lambda row: row["drive_db"])
        spectrum_corner = SPECTRUM_CORNER if SPECTRUM_CORNER in corners else corners[0]
        stretch = self.whole.rows["im3_transistors"]
        limit = stretch.maximum
        plots.linearity_plot(self.root / PLOTS / "linearity.png", self.twotones, sweep,
                             spectrum_corner, limit,
                             f"{run.replace('`', '')}; open marks: make linearity at tt")

        rows = []
        for twotone in self.twotones:
            figures = twotone.figures
            rows.append([twotone.corner, dbm(figures["pin_dbm_total"]),
                         dbm(figures["pout_dbm_total"]),
                         f"{fmt(figures['im3_low_dbc'])} / {fmt(figures['im3_high_dbc'])}",
                         f"{fmt(figures['im5_low_dbc'])} / {fmt(figures['im5_high_dbc'])}",
                         fmt(figures["floor_dbc"], 3),
                         f"{fmt(figures['model_im3_dbc'])} / {fmt(figures['model_im5_dbc'])}",
                         fmt(figures["im3_error_db"], 2), fmt(figures["pae_pct"], 3)])
        def worst(row):
            if not row.values:
                return "not measured"
            where, value = max(row.values, key=lambda item: item[1])
            return f"{fmt(value)} dBc at {where}"

        drive = at_backoff["10"]["pin_dbm_total"]
        code_rows = []
        for code in data.CODES:
            entry, wave = at_backoff[code], waves[code]
            code_rows.append([
                code, fmt(entry["isup_ma"], 3), dbm(entry["pout_dbm_total"]),
                f"{fmt(entry['im3_low_dbc'])} / {fmt(entry['im3_high_dbc'])}",
                f"{fmt(entry['im5_low_dbc'])} / {fmt(entry['im5_high_dbc'])}",
                fmt(entry["pae_pct"], 3), fmt(wave["cw_pae_pct"], 3),
                fmt(wave["cw_compression_db"], 2)])
        meeting = [code for code in data.CODES
                   if max(at_backoff[code]["im3_low_dbc"], at_backoff[code]["im3_high_dbc"]) <= limit]
        best = min(data.CODES, key=lambda code: max(at_backoff[code]["im3_low_dbc"],
                                                    at_backoff[code]["im3_high_dbc"]))
        best_im3 = max(at_backoff[best]["im3_low_dbc"], at_backoff[best]["im3_high_dbc"])
        if meeting:
            verdict = (f"The transistors reach {fmt(limit, 3)} dBc at code {meeting[0]}. That code "
                       f"is not offered as a mode: its power at every corner is not judged.")
        else:
            verdict = (f"No code reaches {fmt(limit, 3)} dBc at that drive. The best is code {best} "
                       f"at {fmt(best_im3)} dBc, so the bias code is not offered as a linearity "
                       f"mode, and only code 10 is specified.")
        sweep_rows = [[fmt(row["drive_db"], 2), dbm(row["pout_dbm_total"]),
                       fmt(max(row["im3_low_dbc"], row["im3_high_dbc"])),
                       fmt(max(row["im5_low_dbc"], row["im5_high_dbc"])), fmt(row["pae_pct"], 3)]
                      for row in sweep]
        return f"""## Linearity

![IM3 and IM5 against output, model and transistors, and the two-tone spectra]({LINK}/linearity.png)

Two equal tones 20 MHz apart about 2.44 GHz drive the whole amplifier's transistors for 300 ns at
the behavioural model's own 6 dB back-off drive (the drive that puts the model's two tones 6 dB under
its P1dB), and the last 100 ns, two whole beats, are read once the tones, IM3 and supply current have
settled between the last two windows. The model runs at the same drive and spacing. Figures from
{run}. The floor is the strongest bin that a settled two-tone output leaves empty. The left plot
shows the worse side of each product against the two tones' output: lines are the model, filled
marks the transistors at the back-off drive, open marks the transistors at code 10 at other drives
(`make linearity`, tt). The right plot gives the output per bin at {spectrum_corner}.

{table(["Corner", "Drive, both tones (dBm)", "Output (dBm)", "IM3 low / high (dBc)",
        "IM5 low / high (dBc)", "Floor (dBc)", "Model IM3 / IM5 (dBc)", "Model IM3 error (dB)",
        "PAE (%)"], rows)}

The stretch row on IM3 at 6 dB back-off reads {worst(self.whole.rows["im3"])} from the model (bench
model, every corner) and {worst(stretch)} from the transistors (bench twotone,
{", ".join(corners)}), against at most {fmt(limit, 3)} dBc. Almost all
of the IM3 is AM-PM: the phase through the amplifier rises by 13 to 16 deg between small signal and
the 14 dBm drive, most of it over the 5 dB below the back-off drive, where the class-AB gain is
nearly flat. IM3 is therefore worst a few dB below the back-off point and does not fall as the drive is
lowered the way a third-order curve would.

**Against drive, tt, code 10** (`make linearity`, extracted core, recorded in
`{LINEARITY.as_posix()}`):

{table(["Drive from the back-off drive (dB)", "Output (dBm)", "IM3 (dBc)", "IM5 (dBc)", "PAE (%)"],
       sweep_rows)}

**Bias code** (`make linearity`, tt, extracted core). Every code runs the transistor two-tone at
code 10's back-off drive, {dbm(drive)} dBm, and a continuous wave at 14 dBm output. The supply
current is that of the two-tone.

{table(["Code", "Supply current (mA)", "Output (dBm)", "IM3 low / high (dBc)", "IM5 low / high (dBc)",
        "Two-tone PAE (%)", "PAE at 14 dBm (%)", "Compression at 14 dBm (dB)"], code_rows)}

{verdict}

**What the model leaves out.** The model is static: its gain and phase follow the input envelope at
once. It is fitted from 20-cycle bursts, in which the output gates' bias has not yet moved. Through
R_g and the coupling capacitor the gates' common mode recovers with about 54 ns, so tones 20 MHz
apart see the burst curve, while tones a few MHz apart or closer see a settled curve. A 200-cycle
burst lies up to 0.1 dB and 1.6 deg from the 20-cycle one near the knee at tt, and the model does
not cover such tones. It shows no
difference between the two sidebands (0.75 to 0.9 dB in the transistors), no harmonics, no change of
the input match with drive and no supply current, so PAE comes from the transistors alone. It is
fitted at bias code 10 only."""

    def code_values(self, name):
        """{(corner, code): value} of a row judged at each segment code."""
        values = {}
        for where, value in self.whole.rows[name].values:
            corner, _, at = where.partition(" ")
            match = re.fullmatch(r"code_pc=([0-3])(?:\.0)?", at)
            if not match:
                raise DatasheetError(f"row {name}: {where!r} names no segment code")
            values[(corner, match.group(1))] = value
        return values

    def top_values(self, name):
        """{corner: value} of a row judged at the top step only."""
        return {where: value for where, value in self.whole.rows[name].values}

    def steps_section(self):
        cells = {"3": 20, "2": 14, "1": 10, "0": 8}
        size = self.code_values("step_size")
        compression = self.code_values("step_compression")
        pae = self.code_values("step_pae")
        step_corners = sorted({corner for corner, _ in size}, key=self.corners.index)
        header = ["Code", "Cells on a half", "Nominal step"]
        for corner in step_corners:
            header += [f"Step, {corner}", f"Compression, {corner}", f"PAE, {corner}"]
        rows = []
        for code in ("3", "2", "1", "0"):
            nominal = -3 * (3 - int(code))
            row = [code, cells[code], f"{nominal} dB ({14 + nominal} dBm)"]
            for corner in step_corners:
                if code == "3":
                    row += ["0 dB (reference)", "", ""]
                else:
                    row += [f"{fmt(nominal + size[(corner, code)], 3)} dB",
                            f"{fmt(compression[(corner, code)], 2)} dB",
                            f"{fmt(pae[(corner, code)], 3)} %"]
            rows.append(row)

        s11 = self.code_values("s11_lower_steps")
        mu_dd = self.code_values("mu_differential_lower_steps")
        mu_cc = self.code_values("mu_common_lower_steps")
        quiescent = self.code_values("quiescent_current_lower_steps")
        top = {name: self.top_values(name) for name in
               ("s11", "mu_differential", "mu_common", "quiescent_current")}

        def worst(values, code, pick):
            found = [value for (corner, at), value in values.items() if at == code]
            if len(found) != len(self.corners):
                raise DatasheetError(f"{len(found)} corners at segment code {code}, "
                                     f"{len(self.corners)} expected")
            return pick(found)

        small = []
        for code in ("3", "2", "1", "0"):
            if code == "3":
                figures = (max(top["s11"].values()), min(top["mu_differential"].values()),
                           min(top["mu_common"].values()),
                           max(top["quiescent_current"].values(), key=abs))
            else:
                figures = (worst(s11, code, max), worst(mu_dd, code, min), worst(mu_cc, code, min),
                           worst(quiescent, code, lambda found: max(found, key=abs)))
            small.append([code, f"{fmt(figures[0], 3)} dB", fmt(figures[1], 4),
                          fmt(figures[2], 4), f"{fmt(figures[3], 2)} %"])

        pae_corner = self.steps_pae[0]["corner"]
        top_drive = max(row["pav_dbm"] for row in self.steps_pae)
        at_top = {row["code"]: row["pout_dbm"] for row in self.steps_pae
                  if row["pav_dbm"] == top_drive}
        lower_at_top = [at_top[code] for code in ("2", "1", "0")]
        plots.steps_plot(self.root / PLOTS / "steps.png", self.steps_pae,
                         f"make steps-pae, bench power at {pae_corner} at each segment code, "
                         f"extracted core")
        return f"""## Output-power steps

The output stage is built from 20 cells of 30 um a half, in four segments of 8, 2, 4 and 6
cells. The 8-cell base is always on, and pc0, pc1 and pc2 turn on the other three. Each segment
has its own coupling capacitor, its share of the gate bias resistance, and a switch at the
resistor's rail end that takes the segment's gates to vss when it is off. The replica sets the
current per unit width, so the quiescent current follows the cells on. An off cell's gate has
less capacitance than an on cell's, so each segment brings a small switched MIM pair across the
driver drains that is joined while the segment is off and keeps the driver tank centred.

The steps below are taken at the drive that gives 14 dBm at the top step on a settled continuous
wave, with compression and PAE at each step's nominal output
({named(self.whole, "steps", step_corners, self.core)}).

{table(header, rows)}

Small signal and bias at every step, the worst over the corners
({named(self.whole, "sparam", self.corners, self.core)}; quiescent current from the quiescent
bench, against the step's share of the nominal):

{table(["Code", "S11, highest in band", "mu_dd, lowest", "mu_cc, lowest", "Quiescent current error"], small)}

![PAE and gain against output at each step]({LINK}/steps.png)

PAE against output and gain against drive at each step come from the power bench's bursts at
each code at {pae_corner} (`make steps-pae`, recorded in `{STEPS_PAE.as_posix()}` with its generator named there).
The curve of code 3 is the top step's own back-off, so at a given output a lower step can be read
against it. The driver does not scale with the steps, so PAE at the lower steps falls with the
driver's share of the supply current.

The steps hold only up to a drive limit. An off segment keeps its coupling capacitor, so its gates
swing with the drive, and at high drive it conducts again. At {dbm(top_drive)} dBm available the
lower steps give {dbm(min(lower_at_top))} to {dbm(max(lower_at_top))} dBm against {dbm(at_top["3"])}
dBm at the top step. A hand-run drive staircase at code 0 on the extracted core with the earlier
7-cell base (recorded in the design notes) found the off segments drawing 1 % of their on share from about -15.5 dBm available
at ff_cold and -13.6 dBm at ff_hot, and 3.3 V gate to drain from about -14 dBm at ff_cold. At
ff_hot that lies under the top step's 14 dBm drive. Keeping the RF from the off gates is not built
yet, so no per-code drive limit is stated as held, and the off-segment rows stand in
`signoff/pending`.

{self.code_change_text()}"""

    def code_change_text(self):
        corner, figures = self.code_change
        return f"""### Code change

`make code-change` runs the code_change bench at {corner} (extracted core). It drives the top step
on a continuous wave at the drive for 14 dBm, switches all three segment pins low with 1 ns edges,
and raises them again 1200 cycles (492 ns) later. The output counts as settled once every later cycle is
within 0.1 dB of its final level, and the spectrum is taken over the last 256 cycles at each code
(recorded in `{CODE_CHANGE.as_posix()}` with its generator named there).

{table(["Figure", "Value"], [
    ["Output at code 3 before the change", f"{fmt(figures['pout_top_dbm'], 3)} dBm"],
    ["Output at code 0, settled", f"{fmt(figures['pout_code0_dbm'], 3)} dBm"],
    ["Step", f"{fmt(figures['step_db'], 3)} dB"],
    ["Settling, code 3 to 0", f"{fmt(figures['settle_down_ns'], 3)} ns"],
    ["Settling, code 0 to 3", f"{fmt(figures['settle_up_ns'], 3)} ns"],
    ["Output at code 3 after the change back", f"{fmt(figures['pout_final_dbm'], 3)} dBm"],
    ["Peak gate to drain of the lower devices, every segment", f"{fmt(figures['lower_vgd_max_v'], 3)} V"],
    ["Peak gate to drain of the cascodes", f"{fmt(figures['cascode_vgd_max_v'], 3)} V"],
    ["Peak drain to source of the cascodes", f"{fmt(figures['cascode_vds_max_v'], 3)} V"],
    ["Largest component 0.1 to 10 GHz and 3 bins or more off a harmonic, code 0",
     f"{fmt(figures['spur_code0_dbc'], 3)} dBc at {fmt(figures['spur_code0_ghz'], 3)} GHz"],
    ["The same, code 3 after the change back",
     f"{fmt(figures['spur_top_dbc'], 3)} dBc at {fmt(figures['spur_top_ghz'], 3)} GHz"],
])}

The 256-cycle window gives bins of f0/256 (9.5 MHz). A component within a few tens of MHz of the
carrier comes from the output still creeping within the window, which the left plot shows cycle by
cycle.
The step here is at {corner}, where the step rows are not judged. This run does not read the off
segments' current, so how much of the difference from the nominal -9 dB they carry is not known.

![Output across the code change and the spectrum at each code]({LINK}/code_change.png)"""

    def drawn_cells(self):
        base = (self.root / DOCUMENT).parent
        figures = self.cells.report["figures"]
        rows = []
        for cell in ("driver", "output_stage", "replica"):
            try:
                area, wiring = figures[f"{cell}.area_um2"], figures[f"{cell}.wiring_fF"]
            except KeyError as error:
                raise DatasheetError(f"{self.cells.folder}/report.json: no figure "
                                     f"{error}") from None
            rows.append([f"`{cell}`", f"{fmt(area)} um2", f"{fmt(wiring, 3)} fF"])
        checks = self.cells.report["checks"]
        verdicts = {name: checks.get(name, {}).get("status") for name in ("drc", "lvs")}
        if verdicts != {"drc": "pass", "lvs": "pass"}:
            raise DatasheetError(f"{self.cells.folder}/report.json: DRC and LVS are {verdicts}")
        layouts = "\n\n".join(f"![Layout of {path.stem}]({path.relative_to(base).as_posix()})"
                              for path in self.layouts)
        schematics = "\n\n".join(f"![Schematic of {path.stem}]({path.relative_to(base).as_posix()})"
                                 for path in self.schematics)
        return f"""## Drawn cells

The drawn core holds `driver`, `output_stage` and `replica`, each half mirrored about the centre
line, with `Mr` on that line in the output stage's lower row. DRC and LVS pass on all three, and
the wiring capacitance below is what the whole-amplifier benches carry (`signoff run {CELLS}`).

{table(["Cell", "Area", "Wiring capacitance, all nets"], rows)}

The floorplan, then each drawn cell (`make layout-pictures`):

{layouts}

The schematics of the six leaf cells (`make schematics`):

{schematics}"""

    def ledger(self):
        corner = self.least_pae_corner()
        sweep = next(sweep for sweep in self.sweeps if sweep.corner == corner)
        figures = sweep.figures
        vdd = self.whole.corner(corner).vdd
        pae_row = self.whole.row("power", "pae_pct")
        pout_w = 10 ** (power.TARGET_DBM / 10) * 1e-3
        pav_w = 10 ** (figures["pav_dbm_14"] / 10) * 1e-3
        allowed_ma = 1e3 * (pout_w - pav_w) / (pae_row.minimum / 100) / vdd
        rows = [["Output stage", fmt(figures["iout_idle_ma"]), fmt(figures["iout_ma_14"])],
                ["Driver", fmt(figures["idrv_idle_ma"]), fmt(figures["idrv_ma_14"])],
                ["Bias cell, replica and op-amp", fmt(figures["ibias_idle_ma"], 3),
                 fmt(figures["ibias_ma_14"], 3)],
                ["Total", fmt(figures["isup_idle_ma"]), fmt(figures["idc_ma_14"])],
                [f"Allowed by {pae_row.minimum:g} % PAE", "", fmt(allowed_ma, 3)]]
        continuous = ""
        folder = self.whole.bench_folder("power_cw", corner)
        if folder.is_dir():
            total = printed(printed_figures(folder), "idc_ma_14", folder)
            continuous = (f" A continuous wave at 14 dBm draws {fmt(total, 3)} mA in all "
                          f"({named(self.whole, 'power_cw', [corner], self.core)}).")
        return f"""## Supply current

Supply current by branch at {vdd:g} V on {corner}, the corner with the least PAE, in mA, from
{named(self.whole, "power", [corner], self.core)}.

{table(["Branch", "No drive", "At 14 dBm output"], rows)}

The output stage's and the driver's currents are read from the DC drop across their windings' loss
resistance, and the bias branch is the rest of the supply current. No drive is the operating point
each level starts from, and 14 dBm is interpolated between the two levels that bracket it. With
{fmt(figures["pav_dbm_14"], 3)} dBm available for 14 dBm out, {pae_row.minimum:g} % PAE allows
{fmt(allowed_ma, 3)} mA at {vdd:g} V, which leaves {fmt(allowed_ma - figures["idc_ma_14"], 2)} mA.
{continuous.strip()}

During start-up, until the replica loop settles, the output stage's current peaks far above its
quiescent value, and the supply must carry that peak."""

    def least_pae_corner(self):
        row = self.whole.row("power", "pae_pct")
        result = next(result for result in self.whole_results if result.row is row)
        if result.worst is None:
            raise DatasheetError(f"row {row.name} has no values")
        return result.worst[0]

    def stress(self):
        highest = max(corner.vdd for corner in self.whole.corners)
        corners = [corner.name for corner in self.whole.corners if corner.vdd == highest]
        sweeps = [sweep for sweep in self.sweeps if sweep.corner in corners]

        def rows(suffix):
            for device, label in DEVICE_NAMES.items():
                for sweep in sweeps:
                    cells = []
                    for quantity in power.QUANTITIES:
                        value = sweep.figures[f"{device}_{quantity}_v_{suffix}"]
                        text = fmt(value, 3)
                        cells.append(f"**{text}**" if value > RATINGS[quantity] else text)
                    yield [label, sweep.corner] + cells

        top = " and ".join(sorted({dbm(sweep.levels[-1]["pav_dbm"]) for sweep in sweeps}))
        header = ["Device", "Corner", "abs(Vds)", "abs(Vgs)", "abs(Vgd)", "Vdb"]
        return f"""## Device stress

Peak voltages in V of the output and driver devices at {highest:g} V, each the larger of the two
halves, from {named(self.whole, "power", corners, self.core)}. The body of every device is vss.
The SG13G2 Process Specification (section 2.4, HV-NMOS) rates sg13_hv_nmos at a Vgs of at most
{GATE_RATING_V:g} V, at 27 C and for gate lengths of 0.6 um and more, and gives a BVDSS of at least
{BVDSS_MIN_V:g} V ({BVDSS_TYPICAL_V:g} V typical) and {JUNCTION_RATING_V:g} V for the n+ to p-well
junction. The devices here are 0.45 um long, for which the specification states no gate rating, so
we hold abs(Vgs) and abs(Vgd) to {GATE_RATING_V:g} V, and abs(Vds) and Vdb to the minimum BVDSS.
Values beyond these are in bold.

At 14 dBm output, interpolated between the levels that bracket it:

{table(header, rows("14"))}

At the highest drive level of the sweep ({top} dBm available):

{table(header, rows("top"))}

The burst sweep has no level between the 14 dBm drive and its top level, so the drive at which a
rating is first reached is placed by the continuous-wave staircase of the next section."""

    def output_network(self):
        wave = next(wave for wave in self.waves if wave.corner == SPECTRUM_CORNER)
        run = named(self.whole, "power_cw", self.corners, self.core)
        plots.spectrum_plot(self.root / PLOTS / "spectrum.png", wave,
                            named(self.whole, "power_cw", [wave.corner], self.core).replace("`", ""))
        rows = []
        for wave in self.waves:
            figures = wave.figures
            rows.append([wave.corner, f"{fmt(figures['h2_dbc'], 3)} dBc",
                         f"{fmt(figures['h3_dbc'], 3)} dBc", f"{fmt(figures['cm2f0_dbc'], 3)} dBc",
                         f"{fmt(figures['pae_pct'], 3)} %", f"{fmt(figures['compression_db'], 3)} dB",
                         f"{dbm(figures['pav_dbm_14'])} dBm",
                         f"{fmt(abs(figures['isup_drift_ma']), 2)} mA"])
        parts = table(["Part", "Where", "Value", "Q assumed", "Purpose"], FILTER_PARTS)
        spectrum = next(wave for wave in self.waves if wave.corner == SPECTRUM_CORNER)
        return f"""## Output network and harmonics

{OUTPUT_NETWORK}

{parts}

{FILTER_COST}

![Output spectrum at 14 dBm]({LINK}/spectrum.png)

Differential output power into 100 ohm and common-mode power in the two 50 ohm legs at each
harmonic of the continuous-wave level nearest 14 dBm ({dbm(spectrum.spectrum_pout_dbm)} dBm out)
at {spectrum.corner}, over its last {power.CYCLES} cycles. The dotted line is 40 dB under the
fundamental. {self.beyond_the_rows(spectrum)}

{table(["Corner", "H2", "H3", "Common-mode 2f0", "PAE", "Gain change", "Drive for 14 dBm",
        "Supply-current drift"], rows)}

Figures at 14 dBm output on a continuous wave, from {run}. Each corner runs a short small-signal
level, then two levels of 300 cycles placed 1 dB either side of the drive for 14 dBm, and the
figures are interpolated between them. H2 and H3 are the differential harmonics at the load
against the fundamental, and the common mode is the 2f0 power in the two 50 ohm legs against the
differential fundamental in the load. The drift is the change of the mean supply current between
the last two 50-cycle windows of a level, the larger of the two levels, which must stay within
{fmt(power.SETTLE_DRIFT_MA, 2)} mA for the level to count as settled."""

    @staticmethod
    def beyond_the_rows(wave):
        """A sentence on the strongest product that no harmonic row judges."""
        fundamental = wave.spectrum[0, 1]
        judged = {(2, "differential"), (3, "differential"), (2, "common mode")}
        products = [(float(value) - fundamental, int(row[0]), mode)
                    for row in wave.spectrum
                    for mode, value in (("differential", row[1]), ("common mode", row[2]))
                    if int(row[0]) > 1 and (int(row[0]), mode) not in judged]
        dbc, order, mode = max(products)
        return (f"The strongest product that no row judges is the {mode} at {order}f0, "
                f"{fmt(dbc, 3)} dBc.")

    def safe_operating_area(self):
        rows = []
        limits = {}
        for entry in self.soa:
            within = f"{dbm(entry['pav_dbm'])} dBm in, {dbm(entry['pout_dbm'])} dBm out"
            if entry["limiting_device"] == data.WITHIN_TO_THE_TOP:
                beyond, what = "none up to the top of the sweep", ""
            else:
                beyond = f"{dbm(entry['next_pav_dbm'])} dBm in, {dbm(entry['next_pout_dbm'])} dBm out"
                what = (f"{DEVICE_NAMES[entry['limiting_device']].split(' (')[0].lower()} "
                        f"{QUANTITY_NAMES[entry['limiting_quantity']]} {fmt(entry['limiting_v'], 3)} V")
            rows.append([entry["corner"], f"{entry['vdd_v']:.1f} V", f"{entry['temp_c']:g} C", within,
                         beyond, what])
            corner = self.whole.corner(entry["corner"])
            if abs(entry["vdd_v"] - corner.vdd) < 1e-6:
                limits[entry["corner"]] = entry["pout_dbm"]
        missing = [corner for corner in self.corners if corner not in limits]
        if missing:
            raise DatasheetError(f"{SOA}: no entry at the own supply of {', '.join(missing)}")
        needed = {wave.corner: power.TARGET_DBM for wave in self.waves}
        short = [corner for corner in self.corners if limits[corner] < needed[corner]]
        lowest = min(limits.values())
        inside = ("The limit of every corner lies above its 14 dBm point." if not short else
                  f"At {', '.join(short)} the limit lies below 14 dBm, so the part can't be held "
                  f"within the ratings at its specified output there.")
        return f"""## Safe operating area

A continuous-wave staircase in 0.5 dB steps of available drive, from 0.5 dB under each corner's
14 dBm drive towards 0 dBm, with every step's settling checked (`make soa`, bench soa, extracted
core, recorded in `{SOA.as_posix()}` with its generator named there). Each row gives the last step at
which every output and driver device stays within the ratings of the device-stress section, and
the first step beyond them.

{table(["Corner", "Supply", "Temperature", "Last step within the ratings", "Next step",
        "Beyond the ratings there"], rows)}

Held to the ratings, the output must stay at or below the output of the last step within them at
each corner, {dbm(lowest)} dBm at the least, or the drive at or below that step's available power.
{inside} The limit lies within 0.5 dB above the stated step."""

    def supply_and_disabled(self):
        def value_rows(names):
            for result in self.whole_results:
                if result.row.name in names:
                    row, unit = result.row, f" {result.row.unit}" if result.row.unit else ""
                    worst = "none" if result.worst is None else fmt(result.worst[1]) + unit
                    where = "" if result.worst is None else result.worst[0]
                    yield [row.about, limit_text(row), worst, where, result.status]

        loop = self.whole.row("power_loop", "compression_db")
        if f"{SUPPLY_LOOP_NH:g} nH" not in loop.about or f"{SUPPLY_DECAP_PF:g} pF" not in loop.about:
            raise DatasheetError(f"row {loop.name} is about '{loop.about}', not the "
                                 f"{SUPPLY_LOOP_NH:g} nH and {SUPPLY_DECAP_PF:g} pF stated here")
        corners = sorted({where for where, _ in loop.values})
        header = ["Row", "Limit", "Worst", "At", "Status"]
        return f"""## Supply loop and disabled state

The balun's tap and the output stage's sources must reach the on-die decoupling through at most
{SUPPLY_LOOP_NH:g} nH of loop inductance, with at least {SUPPLY_DECAP_PF:g} pF of decoupling between
vdd and vss beside them. The benches of the other sections carry the drawn core's 30 pF on one
shared node. The power sweep run with that loop and that decoupling
({named(self.whole, "power_loop", corners, self.core)}) still meets the compression and PAE limits:

{table(header, value_rows({"compression_supply_loop", "pae_supply_loop"}))}

With en low every bias branch is off and only leakage flows. The disabled bench holds en low for
the whole run with no drive ({named(self.whole, "disabled", self.corners, self.core)}):

{table(header, value_rows({"disabled_supply_current", "disabled_gate_stress",
                           "disabled_gate_stress_rf", "disabled_junction_stress"}))}

The supply current is taken through the vdd bond wires, without the bench's reference current."""

    def changes(self):
        return """## Changes from the 0.25 um original

enkamp carries the two-stage, fully differential cascode PA of *A 2.4 GHz high-output-power CMOS
power amplifier using MOS devices with positive substrate bias* to SG13G2. The original was designed
in 0.25 um CMOS at 3.3 V for 29 dBm (section 3.2.1) and measured 25.3 dBm at 1.9 GHz
(section 4.4.5).
enkamp is a 14 dBm driver. It keeps the class-A cascode driver on an inductive load, the class-AB
cascode output stage sized by its load line, and the input stability network, with these changes.

- **sg13_hv devices.** The drains swing to about twice the supply, so every device of the RF path
  is a thick-oxide sg13_hv NMOS, 0.45 um long. At the driver's current density their gm/Id is only
  about 6 per volt, so the driver takes its gain from a high-Q tank rather than from gm.
- **Replica loop instead of positive body bias.** The original raised its output devices' current
  with 0.4 V on their substrate, which let it shrink them (sections 3.2.1 and 4.4.3). Every NMOS
  body here ties to the shared substrate, so a replica of one output half, a twentieth of its
  width and held at the output devices' drain voltage by a Miller op-amp, sets their gate rail and
  holds the quiescent current against process, supply and temperature instead.
- **Place of the stability network.** The original's 10 ohm resistor with its series LC sat at the
  input port (section 3.2.3). Here one network sits in each leg on the 50 ohm side of the input
  match, where 10 ohm is a fifth of the impedance. It is placed outside the core, so that the same
  circuit runs with and without it, and its LC is 1.0 nH and 4.25 pF, resonant at 2.44 GHz.
- **Centre-tapped windings.** The original loaded its driver with separate spiral inductors
  (section 3.2.2) and matched its output with an L-network on a bond wire (section 3.2.1). With
  separate driver loads the common mode had the full driver gain, and in the first cut mu_cc fell
  to 0.78 at ff_cold. The driver load and the output balun are now centre-tapped windings with
  k = 0.8 and their tap on vdd, so the common mode sees only L(1-k). At the output that also gives
  the class-AB second harmonic, which is common mode, a low impedance at the drains.
- **Q7 lumped parts.** The original's spiral inductors had a Q of about 7 (section 3.2.2). Here
  every inductor, the balun and the input legs' capacitors are lumped models with a Q of 7 at
  2.44 GHz outside the drawn core, and the stability network's inductor has the same Q.
- **Harmonic filter and pads.** The original's output L-match was a bond wire and a capacitor. Here
  the output legs are low-pass, with a blocker at the second harmonic, traps at the drains for the
  third harmonic and the common mode, and the output pins face pads with ESD devices."""

