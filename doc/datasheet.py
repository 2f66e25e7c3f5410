import argparse
import csv
import dataclasses
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import power  # noqa: E402

TRANSISTORS = "transistors, extracted array"
SOURCES = {
    "ramp": TRANSISTORS,
    "function": TRANSISTORS,
    "power_ppg": TRANSISTORS,
    "power_ecg": TRANSISTORS,
    "settling": TRANSISTORS,
    "droop": TRANSISTORS,
    "cdac": TRANSISTORS,
    "agreement": TRANSISTORS,
    "bootstrap": "schematic",
    "comparator": "schematic",
    "comparator_offset": "schematic",
    "model": "model, parameters from block runs on the extracted array",
    "logic": "RTL",
    "logic_reset": "RTL",
    "flow": "routed netlist",
}
DRAWN = "extracted layout"          # every row of a configuration of kind analog
WHOLE_CIRCUIT = "transistors with the extracted array, whole-circuit run"
ROUTED = "routed netlist with gate-level activity, report_power at the typical Liberty"
MODEL_AT_TT = "model, parameters from block runs on the extracted array, tt with no mismatch sample"

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# signoff keeps what a command prints in command.log and what a deck's post script prints in
# post.log. A deck's run.log holds only ngspice's output.
COMMAND_LOG = "command.log"
POST_LOG = "post.log"

# Records that the model bench leaves in its run folder
INL_RECORDS = {"shuffled": "inl_dem.txt", "fixed": "inl_fixed.txt"}
INL_COLUMNS = ["code", "inl_lsb"]
SPECTRUM_RECORD = "spectrum_nyquist.txt"
SPECTRUM_COLUMNS = ["frequency_hz", "power_dbfs"]
MODEL_LOG = COMMAND_LOG
FLOW_RUN = Path("spec") / "flow" / "tt"


@dataclasses.dataclass(frozen=True)
class Mode:
    rate: float              # conversions per second
    heading: str
    log: str                 # where its power bench prints
    unit: str                # of that bench's power figures
    scale: float             # that unit per W
    sndr: str                # the model's SNDR figure at this rate


MODES = {
    "ppg": Mode(250e3, "250 kS/s (PPG)", COMMAND_LOG, "uw", 1e6, "sndr_nyquist_db"),
    "ecg": Mode(2e3, "2 kS/s (ECG)", POST_LOG, "nw", 1e9, "sndr_ecg_db"),
}

FIGURE_SIZE = (6.0, 4.0)           # inches at 100 dpi
DPI = 100


class DatasheetError(Exception):
    pass


# CONFIGURATIONS
@dataclasses.dataclass
class Row:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    about: str = ""
    stretch: bool = False
    locked: bool = False

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    def margin(self, value):
        bars = [value - self.minimum if self.minimum is not None else math.inf,
                self.maximum - value if self.maximum is not None else math.inf]
        return min(bars)

    def limit(self):
        parts = []
        if self.minimum is not None:
            parts.append(f"≥ {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"≤ {self.maximum:g}")
        return with_unit(", ".join(parts), self.unit)


@dataclasses.dataclass
class Configuration:
    name: str
    kind: str
    corners: dict            # name to supply in volts
    rows: list


def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_configuration(path, root=ROOT):
    """A signoff configuration with its included files. Rows of an included file count as locked."""
    path = Path(path)
    top = load_toml(path)
    included = top.get("include", [])
    parts = [(top, False)] + [(load_toml(root / name), True) for name in ([included] if isinstance(included, str) else included)]

    kinds = {part["kind"] for part, _ in parts if "kind" in part}
    if len(kinds) != 1:
        raise DatasheetError(f"{path}: kind is {sorted(kinds) or 'not given'}")
    corners, rows = {}, []
    for part, locked in parts:
        for corner in part.get("corner", []):
            corners[corner["name"]] = float(corner["vdd"])
        for entry in part.get("spec", []):
            if "figure" not in entry or ("min" not in entry and "max" not in entry):
                raise DatasheetError(f"{path}: row {entry.get('name')} needs a figure and a limit")
            rows.append(Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"), entry.get("unit", ""),
                            entry.get("about", ""), entry.get("stretch", False), locked))
    if not rows:
        raise DatasheetError(f"{path}: no [[spec]] row")
    return Configuration(path.stem, kinds.pop(), corners, rows)


def source_of(configuration, row):
    if configuration.kind == "analog":
        return DRAWN
    if row.bench not in SOURCES:
        raise DatasheetError(f"row {row.name}: no source is known for bench {row.bench}")
    return SOURCES[row.bench]


# RUN FOLDERS
def read_values(path):
    """Figures of spec/values.csv as {row: [(value, where), ...]} in the order written."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as handle:
        table = csv.reader(handle)
        header = next(table, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}: header {header}, expected {VALUES_HEADER}")
        for number, fields in enumerate(table, start=2):
            if len(fields) != len(VALUES_HEADER):
                raise DatasheetError(f"{path}, line {number}: {len(fields)} fields")
            name, where, text = fields[:3]
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}, line {number}: value {text!r} is not a number") from None
            if not math.isfinite(value) or not name or not where:
                raise DatasheetError(f"{path}, line {number}: {fields}")
            values.setdefault(name, []).append((value, where))
    return values


def worst(row, values):
    """The value with the least margin to the row's limit, and where it was found. The first wins a tie."""
    if not values:
        raise DatasheetError(f"row {row.name} has no value")
    return min(values, key=lambda pair: row.margin(pair[0]))


@dataclasses.dataclass
class Report:
    name: str
    verdict: str
    items: dict              # binding row to (passed, text)
    stretch: dict            # stretch row to signoff's status words


def read_report(path):
    path = Path(path)
    try:
        report = json.loads(path.read_text())
        name, verdict = report["name"], report["verdict"]
        spec = report["checks"]["spec"]
        items = {item["name"]: (item["status"] == "pass", item["text"]) for item in spec["items"]}
        notes = spec["notes"]
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: not a signoff report ({type(error).__name__}: {error})") from None
    stretch = dict(re.findall(r"^stretch row (\w+), ([\w ]+):", "\n".join(notes), re.M))
    return Report(name, verdict, items, stretch)


@dataclasses.dataclass
class Line:
    row: Row
    limit: str
    worst: str
    where: str
    source: str
    status: str


def status_of(row, report, measured):
    if row.stretch:
        words = report.stretch.get(row.name)
        if words is None:
            raise DatasheetError(f"the report says nothing of stretch row {row.name}")
        if not measured:
            return "not run (stretch)"
        if not words.startswith(("met", "missed")):
            raise DatasheetError(f"stretch row {row.name} has figures, but the report calls it {words}")
        return ("met" if words.startswith("met") else "not met") + " (stretch)"

    item = report.items.get(row.name)
    if not measured:
        if item is None or item[1].startswith("there is no [[bench]]"):
            return "not run"
        return "run failed"
    if item is None:
        raise DatasheetError(f"row {row.name} has figures, but the report has no item for it")
    return "met" if item[0] else "not met"


def result_lines(configuration, folder):
    """One table line for each row of the configuration, from one run folder."""
    folder = Path(folder)
    values = read_values(folder / "spec" / "values.csv")
    report = read_report(folder / "report.json")
    unknown = sorted(set(values) - {row.name for row in configuration.rows})
    if unknown:
        raise DatasheetError(f"{folder}: rows {', '.join(unknown)} are not in the configuration {configuration.name}")

    lines = []
    for row in configuration.rows:
        found = values.get(row.name, [])
        value, where = worst(row, found) if found else (None, "")
        figure = with_unit(f"{value:.4g}", row.unit) if found else ""
        lines.append(Line(row, row.limit(), figure, where, source_of(configuration, row),
                          status_of(row, report, bool(found))))
    return report.verdict, lines


def with_unit(text, unit):
    return f"{text} {unit}" if unit and text else text


# RECORDS
def read_columns(path, names, infinite=False):
    """Named columns of a whitespace table, with any remark after the names on its first line.

    The first line may start with '#', as numpy writes it. A power of exactly zero reads as
    -inf dB, which only callers that pass infinite accept.
    """
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with open(path) as handle:
        first = handle.readline()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise DatasheetError(f"{path}: {error}") from None
    words = re.split(r"[\s,]+", first.lstrip("#").strip())
    header, remark = words[:data.shape[1]], " ".join(words[data.shape[1]:])
    if data.shape[0] < 2 or len(header) != data.shape[1]:
        raise DatasheetError(f"{path}: {len(header)} names for {data.shape[1]} columns and {data.shape[0]} rows")
    if np.any(np.isnan(data)) or not infinite and not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path}: a value is not a number")
    missing = [name for name in names if name not in header]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)}")
    return {name: data[:, header.index(name)] for name in names}, remark


def read_printed(path, name):
    """The last value printed as 'name = number' in a log, and the step of its last printed digit."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text(errors="replace"), re.M)
    if not found:
        raise DatasheetError(f"{path}: no figure {name}")
    text = found[-1]
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{path}: {name} is {text!r}") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}: {name} is {text!r}")
    digits = re.fullmatch(r"[+-]?\d*\.?(\d*)", text)
    return value, 10.0 ** -len(digits[1]) if digits else 0.0


def read_figure(path, name):
    """The last value printed as 'name = number' in a log."""
    return read_printed(path, name)[0]


def ramp_record(folder, corner, vdd):
    """Inputs, codes, residuals after the offset and gain fit, and the full scale in Vpp of one ramp run."""
    record = measure.Record(Path(folder) / "spec" / "ramp" / corner / "ramp.txt", vdd)
    inputs = np.array(record.inputs())
    codes = np.array([code for _, code, _ in record.frames])
    _, (offset, gain) = measure.line_fit_error(inputs, codes)
    return inputs, codes, codes - (offset + gain * inputs), 1024 / gain


def power_record(folder, mode, vdd):
    """VDDA, VREF and VDDD power in W over the window that benches/power.py averages, checked against its log."""
    run = Path(folder) / "spec" / f"power_{mode}" / "tt"
    try:
        time, columns = measure.read_table(run / f"power_{mode}.txt", ["v(xmacro.track_b)", *power.SUPPLIES])
        starts = measure.crossings(time, columns["v(xmacro.track_b)"], vdd / 2, rising=False)
        if starts.size < 3:
            raise DatasheetError(f"{run}: {starts.size} frame starts")
        start, stop = (starts[1], starts[-1]) if mode == "ppg" else (starts[-2], starts[-1])
        vdda, vref = power.analog_power(time, columns, start, stop)
        vddd = power.interface_power(time, columns, start, stop)
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None

    # The bench rounds its figures, so a figure may differ by one printed digit as well.
    setting = MODES[mode]
    log = run / setting.log
    for supply, watts in (("vdda", vdda), ("vref", vref), ("analog", vdda + vref), ("vddd", vddd)):
        name = f"{supply}_power_{setting.unit}"
        logged, step = read_printed(log, name)
        if abs(watts * setting.scale - logged) > 0.002 * abs(logged) + step:
            raise DatasheetError(f"{run}: {watts * setting.scale:.4g} from the record against {name} = {logged:g}")
        if watts <= 0:
            raise DatasheetError(f"{run}: {name} is {logged:g}, not a power drawn")
    return vdda, vref, vddd


def logic_power(folder):
    """The routed logic's power in W for each mode, as the flow bench prints it from report_power."""
    log = Path(folder) / FLOW_RUN / COMMAND_LOG
    powers = {mode: read_figure(log, f"logic_power_{mode}_uw") * 1e-6 for mode in MODES}
    for mode, watts in powers.items():
        if watts <= 0:
            raise DatasheetError(f"{log}: logic_power_{mode}_uw is {watts * 1e6:g}, not a power drawn")
    return powers


def model_sndr(model):
    """The model's SNDR in dB for each mode."""
    return {mode: read_figure(Path(model) / MODEL_LOG, setting.sndr) for mode, setting in MODES.items()}


def enob(sndr):
    return (sndr - 1.76) / 6.02


def walden(watts, sndr, rate):
    """Walden figure of merit P/(2^ENOB fs) in J per conversion step."""
    return watts / (2 ** enob(sndr) * rate)


@dataclasses.dataclass
class MacroPower:
    analog: dict             # mode to W, VDDA and VREF
    interface: dict          # mode to W, the interface cells on VDDD
    logic: dict              # mode to W, stock report_power
    sndr: dict               # mode to dB, the model's at tt

    def total(self, mode, logic=True):
        return self.analog[mode] + self.interface[mode] + (self.logic[mode] if logic else 0.0)

    def merit(self, mode, logic=True):
        return walden(self.total(mode, logic), self.sndr[mode], MODES[mode].rate)


def macro_power(folder, model, vdd):
    records = {mode: power_record(folder, mode, vdd) for mode in MODES}
    return MacroPower({mode: vdda + vref for mode, (vdda, vref, _) in records.items()},
                      {mode: vddd for mode, (_, _, vddd) in records.items()},
                      logic_power(folder), model_sndr(model))


# PLOTS
def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "axes.grid": True, "grid.alpha": 0.3,
                         "legend.fontsize": 7, "figure.dpi": DPI})
    return plt


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


def plot_ramp(folder, corners, path):
    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True, height_ratios=[3, 2])
    scales = {}
    for corner, vdd in corners.items():
        inputs, codes, residual, scales[corner] = ramp_record(folder, corner, vdd)
        upper.plot(inputs, codes, "o", markersize=3, label=corner)
        lower.plot(inputs, residual, "o-", markersize=3, linewidth=0.8, label=corner)
    span = np.array([-1.0, 1.0])
    upper.plot(span, 511.5 + span / measure.LSB, "k--", linewidth=0.8, label="ideal")
    upper.set_ylabel("code")
    upper.set_ylim(0, 1023)
    upper.legend(loc="upper left")
    upper.set_title("16-point ramp on transistors, extracted array")
    for bar in (-2, 2):
        lower.axhline(bar, color="red", linestyle=":", linewidth=0.8)
    lower.set_ylim(-2.5, 2.5)
    lower.set_xlim(-0.95, 0.95)
    lower.set_xlabel("differential input (V)")
    lower.set_ylabel("error after fit (LSB)")
    save(plt, figure, path)
    return scales


def supply_bars(vdda, vref, vddd, scale):
    """Labels and heights of the power plot's bars. The analog limit applies to the last bar alone."""
    return ["VDDA", "VREF", "VDDD", "VDDA + VREF"], [vdda * scale, vref * scale, vddd * scale, (vdda + vref) * scale]


def plot_power(folder, vdd, path):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    for axis, mode, unit, bar in ((axes[0], "ppg", "uW", 6), (axes[1], "ecg", "nW", 150)):
        labels, heights = supply_bars(*power_record(folder, mode, vdd), MODES[mode].scale)
        axis.bar(labels, heights, color=["tab:blue", "tab:orange", "tab:green", "tab:gray"])
        for index, height in enumerate(heights):
            axis.annotate(f"{height:.3g}", (index, height), ha="center", va="bottom", fontsize=7)
        axis.axhline(bar, color="red", linestyle=":", linewidth=1.0)
        axis.annotate("analog limit", (3.4, bar), ha="right", va="bottom", fontsize=7, color="red")
        axis.set_ylim(0, bar * 1.1)
        axis.set_title(MODES[mode].heading)
        axis.set_ylabel(f"mean power ({unit})")
        axis.tick_params(axis="x", labelsize=7)
        axis.grid(axis="x", visible=False)
    figure.suptitle("Power by supply at tt, 27 C, transistors with the extracted array", fontsize=9)
    save(plt, figure, path)


def inl_curves(model):
    """Codes and INL in LSB of the first seed, with the units shuffled and fixed, and that seed's number."""
    curves, seeds = {}, {}
    for label, name in INL_RECORDS.items():
        curves[label], remark = read_columns(Path(model) / name, INL_COLUMNS)
        found = re.search(r"_(\d+)\.txt", remark)
        seeds[label] = int(found[1]) if found else None
    if None in seeds.values() or len(set(seeds.values())) != 1:
        raise DatasheetError(f"{model}: the INL curves are not of one named seed ({seeds})")
    return curves, seeds["shuffled"]


def plot_inl(model, path):
    curves, seed = inl_curves(model)
    plt = pyplot()
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.plot(curves["fixed"]["code"], curves["fixed"]["inl_lsb"], linewidth=0.7, color="tab:orange",
              label="DEM_EN = 0, units fixed")
    axis.plot(curves["shuffled"]["code"], curves["shuffled"]["inl_lsb"], linewidth=0.7, color="tab:blue",
              label="DEM_EN = 1, MSBs shuffled")
    axis.set_xlim(0, 1023)
    axis.set_xlabel("code")
    axis.set_ylabel("INL (LSB)")
    axis.set_title(f"Model INL from code density, mismatch seed {seed} of 1 % unit sigma")
    axis.legend(loc="upper right")
    save(plt, figure, path)


def plot_spectrum(model, path):
    columns, _ = read_columns(Path(model) / SPECTRUM_RECORD, SPECTRUM_COLUMNS, infinite=True)
    sndr = read_figure(Path(model) / MODEL_LOG, "sndr_nyquist_db")
    frequency, level = columns["frequency_hz"][1:], columns["power_dbfs"][1:]
    shown = level[np.isfinite(level)]
    if shown.size < 2:
        raise DatasheetError(f"{model}: the spectrum holds no finite bin")
    plt = pyplot()
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.plot(frequency / 1e3, level, linewidth=0.6)
    tone = frequency[np.argmax(level)]
    axis.set_xlim(0, frequency[-1] / 1e3)
    axis.set_ylim(max(shown.min(), -160) - 5, 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_title(f"Model spectrum at 250 kS/s, {tone / 1e3:.2f} kHz input, SNDR {sndr:.1f} dB")
    save(plt, figure, path)


# RESULTS PAGE
def list_table(title, header, rows, widths):
    text = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *rows]:
        text.append(f"   * - {cells[0]}")
        text.extend(f"     - {cell}" for cell in cells[1:])
    return text + [""]


def row_table(title, lines):
    cells = [[f"{sentence(line.row.about)} (``{line.row.name}``)" if line.row.about else f"``{line.row.name}``",
              line.limit, line.worst, line.where, line.source, line.status] for line in lines]
    return list_table(title, ["Row", "Limit", "Worst", "Corner", "Source", "Status"], cells, [40, 10, 10, 12, 16, 12])


def sentence(text):
    return text[:1].upper() + text[1:]


def significant(value, digits=3):
    """The value to the given significant digits, never in exponent form."""
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    rounded = float(f"{value:.{digits}g}")
    places = max(digits - 1 - math.floor(math.log10(abs(rounded))), 0)
    return f"{rounded:.{places}f}"


def power_text(watts, mode):
    if mode == "ecg" and float(f"{watts * 1e9:.3g}") < 1000:
        return f"{significant(watts * 1e9)} nW"
    return f"{significant(watts * 1e6)} uW"


def power_tables(label, macro):
    def across(text):
        return [text(mode) for mode in MODES]

    def watts(part):
        return across(lambda mode: power_text(part[mode], mode))

    def merit(logic):
        return across(lambda mode: f"{significant(macro.merit(mode, logic) * 1e15)} fJ/step")

    benches = f"power_ppg and power_ecg at tt, {label}"
    totals = {mode: macro.total(mode) for mode in MODES}
    parts = [
        ["Analog (VDDA and VREF)", *watts(macro.analog), WHOLE_CIRCUIT, benches],
        ["Interface cells (VDDD)", *watts(macro.interface), WHOLE_CIRCUIT, benches],
        ["Logic (stock report_power, errs high)", *watts(macro.logic), ROUTED, f"flow, {label}"],
        ["Total", *watts(totals), "sum of the rows above", label],
    ]
    merits = [
        ["SNDR, -1 dBFS near Nyquist", *across(lambda mode: f"{macro.sndr[mode]:.2f} dB"), MODEL_AT_TT,
         f"model at tt, {label}"],
        ["ENOB, (SNDR - 1.76)/6.02", *across(lambda mode: f"{enob(macro.sndr[mode]):.2f} bits"), "from the SNDR",
         label],
        ["Without the logic", *merit(False), "analog and interface cells", label],
        ["With the logic", *merit(True), "total, with the stock logic figure", label],
    ]
    headings = [setting.heading for setting in MODES.values()]
    text = [
        "The macro's power is the sum of the analog supplies (VDDA and VREF), the interface cells on VDDD "
        "and the logic. The logic's figure is OpenROAD's stock report_power, which adds each flip-flop's "
        "default internal power group to the group of its state, so it errs high.",
        "",
    ]
    text += list_table("Macro power at tt, 27 C", ["Part", *headings, "Source", "Run"], parts, [22, 12, 12, 30, 24])
    text += [
        "The Walden figure of merit is P/(2^ENOB fs) with ENOB = (SNDR - 1.76)/6.02, in fJ per conversion step. "
        "The SNDR is the model's at tt with no mismatch sample, for a -1 dBFS tone near Nyquist at each rate, "
        "and P is the total above with or without the logic.",
        "",
    ]
    text += list_table("Walden figure of merit at tt, 27 C", ["Figure", *headings, "Source", "Run"], merits,
                       [22, 12, 12, 30, 24])
    return text


def figure_block(name, caption):
    return [f".. figure:: {name}", "   :width: 600px", "", f"   {caption}", ""]


def results_page(label, verdicts, specification, budgets, scales, macro, figures, missing):
    text = [
        ".. Generated by doc/datasheet.py (make datasheet) from the sign-off run folders. Edits are overwritten.",
        "",
    ]
    if scales:
        text += [f".. |full_scale| replace:: {min(scales.values()):.3f} to {max(scales.values()):.3f} Vpp", ""]
    else:
        text += [".. |full_scale| replace:: not measured (no ramp record)", ""]
    ended = ", ".join(f"{name} {verdict}" for name, verdict in verdicts.items())
    text += [
        f"Every figure in this section comes from the {label}. signoff ended its configurations as follows: {ended}.",
        "Worst is the value with the least margin over the corners and samples that the row names.",
        "",
    ]
    text += row_table("Specification rows", specification)
    text += row_table("Block budgets and bench checks", budgets)
    if scales:
        text += list_table("Input full scale from the ramp's offset and gain fit, transistors, extracted array",
                           ["Corner", "Full scale (Vpp differential)"],
                           [[corner, f"{scale:.3f}"] for corner, scale in scales.items()], [20, 30])
    if macro:
        text += power_tables(label, macro)
    else:
        text += ["The macro power and figure of merit tables are not given, because this run holds no usable "
                 "figure for them.", ""]
    for name, caption in figures:
        text += figure_block(name, f"{caption} From the {label}.")
    for title in missing:
        text += [f"{title} is not drawn, because this run holds no usable record for it.", ""]
    return "\n".join(text)


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet tables and plots from signoff run folders.")
    parser.add_argument("--label", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--converter", default="build/signoff/clearshuffle")
    parser.add_argument("--array", default="build/signoff/cdac_side")
    parser.add_argument("--comparator", default="build/signoff/comparator_low_supply")
    parser.add_argument("--extremes", default="build/signoff/function_corners")
    parser.add_argument("--model", help="the model bench's run folder (default: spec/model/tt of the converter's run)")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    label = " ".join(args.label.split())
    if not label:
        raise DatasheetError("the run label is empty: name the run (RUN_LABEL=...)")
    out = Path(args.out)
    model = Path(args.model) if args.model else Path(args.converter) / "spec" / "model" / "tt"

    verdicts, specification, budgets, configurations = {}, [], [], []
    for folder in (args.converter, args.array, args.comparator, args.extremes):
        name = read_report(Path(folder) / "report.json").name
        configurations.append(read_configuration(ROOT / "signoff" / f"{name}.toml"))
        verdicts[name], lines = result_lines(configurations[-1], folder)
        specification += [line for line in lines if line.row.locked]
        budgets += [line for line in lines if not line.row.locked]
    corners = configurations[0].corners

    failures, figures, missing, scales, macro = [], [], [], {}, None
    try:
        macro = macro_power(args.converter, model, corners["tt"])
    except DatasheetError as error:
        failures.append(f"macro power: {error}")

    plots = [
        ("datasheet_ramp.png", "The ramp plot",
         "Codes of the 16-point ramp at each corner against the ideal transfer, and the error left after the "
         "offset and gain fit, on transistors with the extracted array.",
         lambda path: scales.update(plot_ramp(args.converter, corners, path))),
        ("datasheet_power.png", "The power plot",
         "Mean power by supply at 250 kS/s and 2 kS/s at tt and 27 C, on transistors with the extracted "
         "array. The specification's limits apply to VDDA and VREF together, and VDDD feeds the interface cells.",
         lambda path: plot_power(args.converter, corners["tt"], path)),
        ("datasheet_inl.png", "The model's INL plot",
         "INL of one model seed with 1 % unit mismatch, with the five MSBs shuffled and with the units fixed "
         f"(model, parameters from block runs on the extracted array at {model.name}).",
         lambda path: plot_inl(model, path)),
        ("datasheet_spectrum.png", "The model's spectrum plot",
         "Output spectrum of the model near Nyquist at 250 kS/s and -1 dBFS (model, parameters from block runs "
         f"on the extracted array at {model.name}).",
         lambda path: plot_spectrum(model, path)),
    ]
    for name, title, caption, draw in plots:
        path = out / name
        path.unlink(missing_ok=True)
        try:
            draw(path)
            figures.append((name, caption))
        except (DatasheetError, measure.MeasureError) as error:
            path.unlink(missing_ok=True)
            failures.append(f"{name}: {error}")
            missing.append(title)

    page = results_page(label, verdicts, specification, budgets, scales, macro, figures, missing)
    (out / "datasheet_results.rst").write_text(page + "\n")
    for line in specification + budgets:
        print(f"{line.row.name:40s} {line.worst:>14s} {line.where:24s} {line.status}")
    if macro:
        for mode, setting in MODES.items():
            print(f"{setting.heading}: total {power_text(macro.total(mode), mode)}, "
                  f"{significant(macro.merit(mode, logic=False) * 1e15)} fJ/step without the logic, "
                  f"{significant(macro.merit(mode) * 1e15)} fJ/step with it")
    for name, _ in figures:
        print(f"wrote {out / name}")
    if failures:
        for failure in failures:
            print(f"datasheet: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DatasheetError, measure.MeasureError) as error:
        sys.exit(f"datasheet: {error}")
