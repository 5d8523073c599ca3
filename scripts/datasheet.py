"""Datasheet figures and plots"""

import argparse
import csv
import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
KIT_PARAMETER = r"^\+?\s*{name}\s*=\s*([-+0-9.eE]+)"

# Pair and load geometry of the preamp schematic, in um
PAIR = {"W": 24.0, "L": 0.3}
LOAD = {"W": 1.41, "L": 17.8}

# Latch offset line of the plan's offset budget, in mV
LATCH_SIGMA_MV = 10.0


class DatasheetError(Exception):
    pass


def figures(path):
    """Every 'name = number' line of a log, the last value of each name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from error
    found = {name: float(value) for name, value in FIGURE.findall(text)}
    if not found:
        raise DatasheetError(f"{path}: no figures")
    return found


def figure(path, name):
    values = figures(path)
    if name not in values:
        raise DatasheetError(f"{path}: no figure {name}")
    return values[name]


def kit_parameter(text, name, source):
    match = re.search(KIT_PARAMETER.format(name=re.escape(name)), text, re.MULTILINE)
    if not match:
        raise DatasheetError(f"{source}: no parameter {name}")
    return float(match.group(1))


def kit_mismatch(pdk_root):
    """Mismatch coefficients of the kit's continuous models."""
    models = Path(pdk_root) / "sky130A/libs.tech/combined/continuous"
    global_file = models / "models_global.spice"
    nominal_file = models / "parameters_res_nom.spice"
    try:
        global_text = global_file.read_text()
        nominal_text = nominal_file.read_text()
    except OSError as error:
        raise DatasheetError(f"kit model file: {error}") from error
    sheet = re.search(r"sw_sky130_fd_pr__res_high_po_rs = \{([0-9.]+)", nominal_text)
    if not sheet:
        raise DatasheetError(f"{nominal_file}: no res_high_po sheet resistance")
    return {
        "avt_lvt": kit_parameter(global_text, "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt", global_file),
        "ar_body": kit_parameter(global_text, "sw_mm_sky130_fd_pr__res_high_po", global_file),
        "ar_head": kit_parameter(global_text, "sw_mm_sky130_fd_pr__res_generic_po_head", global_file),
        "rsh_body": float(sheet.group(1)),
    }


def resistor_sigma(kit, width, length):
    """Relative sigma of one res_high_po, body and two-contact head as in the kit's subcircuit."""
    head_sheet = 345.8312
    weff = width - 0.001
    body = kit["rsh_body"] * (length + 0.247) / weff
    head = head_sheet / (weff + 0.1558)
    sigma_body = body * kit["ar_body"] / math.sqrt(weff * (length + 0.247))
    sigma_head = head * kit["ar_head"] / math.sqrt(weff + 0.1558)
    return math.hypot(sigma_body, sigma_head) / (body + head)


def budget(kit, vov_mv, aeff, kept, measured_mv):
    """Terms of the offset budget in mV, referred to the split at SAE. The latch
    sees the split at SAE times A_eff times the share of it kept at the strobe,
    so its term is divided by that product. The latch term left is what the run
    leaves once the pair's terms are taken out."""
    gain = aeff * kept
    sigma_vt = kit["avt_lvt"] * 1e3 / math.sqrt(PAIR["W"] * PAIR["L"]) * math.sqrt(2)
    sigma_r = resistor_sigma(kit, LOAD["W"], LOAD["L"]) * math.sqrt(2)
    term_r = vov_mv / 2 * sigma_r
    term_budget_latch = LATCH_SIGMA_MV / gain
    rest = measured_mv ** 2 - sigma_vt ** 2 - term_r ** 2
    return {
        "gain": gain,
        "dvt_mv": sigma_vt,
        "dr_over_r_pct": sigma_r * 100,
        "r_term_mv": term_r,
        "wl_term_mv": 0.0,
        "latch_budget_mv": term_budget_latch,
        "budget_total_mv": math.sqrt(sigma_vt ** 2 + term_r ** 2 + term_budget_latch ** 2),
        "latch_left_mv": math.sqrt(rest) if rest > 0 else float("nan"),
        "latch_sigma_left_mv": math.sqrt(rest) * gain if rest > 0 else float("nan"),
        "measured_mv": measured_mv,
    }


def strobe_gain(log):
    """A_eff and the share of the split at SAE kept at the strobe, on the first
    read after power-up, the state from which every offset sample starts."""
    values = figures(log)
    found = {}
    for key, name in (("aeff", "aeff_first"), ("kept", "split_kept_first")):
        if name not in values:
            raise DatasheetError(f"{log}: no figure {name}")
        found[key] = values[name]
    if not found["aeff"] > 0:
        raise DatasheetError(f"{log}: A_eff of {found['aeff']:g} is not a gain")
    if not 0 < found["kept"] <= 1.0:
        raise DatasheetError(f"{log}: a share kept of {found['kept']:g} is not in (0, 1]")
    return found


# The heading that signoff gives sense_core in a run's cells
CORE_HEADINGS = {"* sense_core, extracted by Magic": "extracted core", "* sense_core": "schematic"}


def core_source(folder):
    """Whether a run simulated the extracted core or its schematic, from the run's cells."""
    path = Path(folder) / "cells.spice"
    try:
        lines = [line.strip() for line in path.read_text().splitlines()]
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from error
    found = {CORE_HEADINGS[line] for line in lines if line in CORE_HEADINGS}
    if len(found) != 1:
        raise DatasheetError(f"{path}: {len(found)} kinds of sense_core, not one")
    return found.pop()


OFFSET_FIGURES = ("vos_mv", "metastable_window_mv", "cm_drop_mv", "split_kept")
SAMPLES_WHERE = re.compile(r"^(\w+), sigma of (\d+) samples$")


def offset_run(run):
    """Every sample's figures of an offset run, checked against the sigma and
    count that signoff wrote for the offset_sigma row, its corner and its core."""
    logs = sorted(Path(run).glob("spec/offset/*_sample_*/command.log"))
    if not logs:
        raise DatasheetError(f"{run}: no offset samples")
    samples = {name: [] for name in OFFSET_FIGURES}
    for log in logs:
        values = figures(log)
        for name in OFFSET_FIGURES:
            if name not in values:
                raise DatasheetError(f"{log}: no figure {name}")
            samples[name].append(values[name])
    samples = {name: np.array(values) for name, values in samples.items()}

    # Match signoff's own row
    values_csv = Path(run) / "spec/values.csv"
    try:
        with open(values_csv, newline="") as handle:
            rows = [record for record in csv.DictReader(handle) if record["row"] == "offset_sigma"]
    except (OSError, KeyError) as error:
        raise DatasheetError(f"{values_csv}: {error}") from error
    if len(rows) != 1:
        raise DatasheetError(f"{values_csv}: {len(rows)} offset_sigma values, not one")
    where = SAMPLES_WHERE.match(rows[0]["where"])
    if not where:
        raise DatasheetError(f"{values_csv}: unreadable place {rows[0]['where']!r}")
    count = int(where.group(2))
    if count != len(logs):
        raise DatasheetError(f"{values_csv}: sigma of {count} samples, against {len(logs)} logs")
    sigma = float(np.std(samples["vos_mv"], ddof=1))
    try:
        recorded = float(rows[0]["value"])
    except ValueError:
        raise DatasheetError(f"{values_csv}: unreadable sigma {rows[0]['value']!r}") from None
    if not math.isclose(recorded, sigma, rel_tol=1e-4):
        raise DatasheetError(f"{values_csv}: sigma {recorded:g} mV, against {sigma:g} mV from "
                             "the samples")

    # Every sample must hold the same core
    sources = {core_source(log.parent) for log in logs}
    if len(sources) != 1:
        raise DatasheetError(f"{run}: samples of both the extracted core and its schematic")
    return samples, where.group(1), sources.pop()


def nominal_flip(run, corner):
    """The flip point with no mismatch, from the run's sample-free offset run."""
    log = Path(run) / f"spec/offset/{corner}/command.log"
    return figure(log, "vos_mv"), core_source(log.parent)


def plot_offset(samples, terms, png):
    plt = plot_setup()
    sigma = float(np.std(samples, ddof=1))
    mean = float(np.mean(samples))
    figure_, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.hist(samples, bins=30, density=True, color="#9ab", edgecolor="#567",
              label=f"{len(samples)} samples, sigma {sigma:.2f} mV")
    x = np.linspace(min(samples.min(), -4 * sigma), max(samples.max(), 4 * sigma), 300)
    for width, style, label in ((sigma, "-", "Gaussian of the samples"),
                                (terms["budget_total_mv"], "--",
                                 f"budget, sigma {terms['budget_total_mv']:.2f} mV")):
        axes.plot(x, np.exp(-0.5 * ((x - mean) / width) ** 2) / (width * math.sqrt(2 * math.pi)),
                  style, color="#a33" if style == "--" else "#234", label=label)
    axes.set_xlabel("Flip point, split at SAE on floating SL, SLB (mV)")
    axes.set_ylabel("Density (1/mV)")
    axes.legend(fontsize=8, loc="upper left")
    axes.grid(alpha=0.3)
    figure_.tight_layout()
    figure_.savefig(png)
    print(f"datasheet: wrote {png}")


def model_parameters(log):
    """The model's parameters from a model bench log."""
    from assaysense import model

    values = figures(log)
    missing = [name for name in model.PARAMETERS if name not in values]
    if missing:
        raise DatasheetError(f"{log}: no {', '.join(missing)}")
    return {name: values[name] for name in model.PARAMETERS}


# Reads of the margin runs, after one idle precharge cycle
MARGIN_READS = (("read", 5, 0), ("read", 5, 1))


def read_events(t_ws_ns):
    """(time in ns, pin index, level) of a precharge cycle and the margin reads,
    with the column's read timing at a chosen t_WS. The model's pins have no
    drivers, so SAE rises exactly t_WS after WL."""
    from assaysense import stimulus

    timing = dataclasses.replace(stimulus.Timing(), t_ws=t_ws_ns * 1e-9, sae_lead=0.0)
    cycles = [stimulus.Cycle(*read) for read in MARGIN_READS]
    initial, changes = stimulus.pin_events(cycles, timing)
    index = {pin: number for number, pin in enumerate(stimulus.CONTROLS)}

    # Precharge with no column selected, then the reads one cycle later
    idle = dict(stimulus.IDLE, PRE_B=0)
    edges = [(0.0, index[pin], idle[pin]) for pin in stimulus.CONTROLS]
    start = stimulus.PERIOD * 1e9
    edges += [(start, index[pin], initial[pin]) for pin in stimulus.CONTROLS
              if initial[pin] != idle[pin]]
    for pin, events in changes.items():
        edges += [(start + time * 1e9, index[pin], level) for time, level in events]
    return sorted(edges, key=lambda edge: (edge[0], edge[1]))


def model_arguments(parameters, flip_mv):
    """The model's plusargs with its offset set for a flip point. The model adds
    its offset to SL - SLB, so the offset is the flip point's negative."""
    arguments = [f"+{name}={value:.6g}" for name, value in parameters.items() if name != "v_os_mv"]
    return arguments + [f"+v_os_mv={-flip_mv:.6g}"]


class ModelReads:
    """Reads of one cell of each value in the column model, at a chosen t_WS and flip point."""

    def __init__(self, folder):
        from assaysense import model, stimulus

        self.model = model
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.binary = self.folder / "reads.vvp"
        built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(self.binary),
                                str(model.MODEL), str(model.REPLAY)], capture_output=True, text=True)
        if built.returncode != 0 or built.stderr.strip():
            raise DatasheetError(f"iverilog: {built.stderr.strip()[:300]}")
        self.cells = self.folder / "cells.txt"
        self.cells.write_text("# access state, written by scripts/datasheet.py\n" + "".join(
            f"{row} {column} {bit}\n" for (row, column), bit in sorted(stimulus.access_state().items())))
        self.start_ns = stimulus.PERIOD * 1e9
        self.stop_ns = (len(MARGIN_READS) + 1) * stimulus.PERIOD * 1e9

    def reads_right(self, parameters, t_ws_ns, flip_mv):
        """Whether both reads come out right with the sense path flipping at flip_mv."""
        events = self.folder / "events.txt"
        edges = read_events(t_ws_ns)
        events.write_text("".join(f"{instant:.4f} {pin} {level}\n" for instant, pin, level in edges))
        result = subprocess.run(["vvp", "-n", str(self.binary), f"+cells={self.cells}",
                                 f"+events={events}", f"+stop_ns={self.stop_ns:g}"]
                                + model_arguments(parameters, flip_mv),
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise DatasheetError(f"vvp: {(result.stdout + result.stderr).strip()[-300:]}")
        if f"events {len(edges)}" not in result.stdout:
            raise DatasheetError(f"vvp: the replay bench did not apply all {len(edges)} pin edges")
        changes = self.model.parse_dout(result.stdout)
        levels = [level for instant, level in changes if instant > self.start_ns]
        return levels == ["1", "0"]


def offset_margin(reads, parameters, t_ws, mean_mv, sigma_mv, most=12.0):
    """Largest flip point's distance from the mean, in sigma, on either side, that
    the model still reads through."""
    worst = most
    for sign in (-1.0, 1.0):
        def right(distance):
            return reads.reads_right(parameters, t_ws, mean_mv + sign * distance * sigma_mv)

        low, high = 0.0, most
        if right(high):
            continue
        if not right(low):
            return 0.0
        while high - low > 0.02:
            middle = (low + high) / 2
            if right(middle):
                low = middle
            else:
                high = middle
        worst = min(worst, low)
    return worst


def plot_setup():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_read(wave, png, start_ns=15.0, end_ns=17.5):
    """SL, SLB, the preamp outputs and DOUT of the read of 1 that follows a read of 0."""
    plt = plot_setup()
    time = wave.time * 1e9
    window = (time >= start_ns) & (time <= end_ns)
    figure_, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.6), dpi=100)
    for name, label, colour in (("v(wl5)", "WL5", "#888"), ("v(sae)", "SAE", "#c80"),
                                ("v(xcol.xsa.clk)", "strobe", "#a3a"),
                                ("v(dout)", "DOUT", "#234")):
        lower.plot(time[window], wave[name][window], label=label, color=colour)
    for name, label, colour in (("v(xcol.sl)", "SL", "#27a"), ("v(xcol.slb)", "SLB", "#a33"),
                                ("v(xcol.xsa.xcore.po)", "preamp PO", "#7ad"),
                                ("v(xcol.xsa.xcore.pn)", "preamp PN", "#e99")):
        upper.plot(time[window], wave[name][window], label=label, color=colour)
    upper.set_ylabel("V")
    lower.set_ylabel("V")
    lower.set_xlabel("Time (ns)")
    upper.legend(fontsize=7, loc="lower left", ncol=2)
    lower.legend(fontsize=7, loc="center right")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    figure_.tight_layout()
    figure_.savefig(png)
    print(f"datasheet: wrote {png}")


CORNERS = ("tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot")


SWEEP_POINT = re.compile(r"_temp_(-?[0-9.]+)_vdd_([0-9.]+)$")


def sweep_logs(sweep):
    """{(temp in C, VDD in V): log} of a model run over supply and temperature."""
    logs = {}
    for log in Path(sweep).glob("spec/model/*/command.log"):
        point = SWEEP_POINT.search(log.parent.name)
        if not point:
            raise DatasheetError(f"{log.parent}: no temperature and supply in its name")
        logs[(float(point.group(1)), float(point.group(2)))] = log
    if not logs:
        raise DatasheetError(f"{sweep}: no model runs")
    return logs


def plot_access(corner_run, sweeps, png):
    """WL to DOUT at the corners, transistors and model, and the model over supply and temperature."""
    plt = plot_setup()
    figure_, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100,
                                          gridspec_kw={"width_ratios": [1, 1.2]})
    spice, model = [], []
    for corner in CORNERS:
        log = Path(corner_run) / f"spec/model/{corner}/command.log"
        spice.append(figure(log, "t_wl_dout_spice_ns"))
        model.append(figure(log, "t_wl_dout_model_ns"))
    x = np.arange(len(CORNERS))
    left.bar(x - 0.2, spice, 0.4, label="transistors", color="#678")
    left.bar(x + 0.2, model, 0.4, label="model", color="#c96")
    left.axhline(2.0, color="#a33", linestyle="--", linewidth=1, label="limit, every corner")
    left.axhline(1.2, color="#a33", linestyle=":", linewidth=1, label="limit, tt")
    left.set_xticks(x, CORNERS, fontsize=8)
    left.set_ylabel("WL to DOUT (ns)")
    left.set_ylim(0, 2.2)
    left.legend(fontsize=7)

    for sweep, style, process in sweeps:
        logs = sweep_logs(sweep)
        for temp, colour in ((-40.0, "#27a"), (25.0, "#393"), (105.0, "#a33")):
            supplies = sorted(vdd for point, vdd in logs if point == temp)
            if not supplies:
                raise DatasheetError(f"{sweep}: no model runs at {temp:g} C")
            delays = [figure(logs[(temp, vdd)], "t_wl_dout_model_ns") for vdd in supplies]
            right.plot(supplies, delays, style, color=colour, label=f"{process}, {temp:g} C")
    right.set_xlabel("VDD (V)")
    right.set_ylabel("WL to DOUT, model (ns)")
    right.legend(fontsize=7, ncol=2)
    for axes in (left, right):
        axes.grid(alpha=0.3)
    figure_.tight_layout()
    figure_.savefig(png)
    print(f"datasheet: wrote {png}")


def plot_margin(reads, points, mean_mv, sigma_mv, png, t_ws_ns):
    """Offset margin in sigma against t_WS, from the model at chosen points."""
    plt = plot_setup()
    figure_, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    steps = np.linspace(0.0, 0.4, 9)
    if not np.any(np.isclose(steps, t_ws_ns)):
        steps = np.sort(np.append(steps, t_ws_ns))
    at_t_ws = int(np.argmin(abs(steps - t_ws_ns)))
    least = {}
    for label, parameters in points:
        margins = [offset_margin(reads, parameters, t_ws, mean_mv, sigma_mv, most=400.0)
                   for t_ws in steps]
        axes.plot(steps, margins, "o-", label=label, markersize=3)
        print(f"datasheet: {label}: margin {margins[0]:.1f} sigma at t_WS = 0, "
              f"{margins[at_t_ws]:.1f} sigma at {t_ws_ns:g} ns (model)")
        least[label] = (margins[0], margins[at_t_ws])
    axes.axhline(6.0, color="#a33", linestyle="--", linewidth=1, label="6 sigma")
    axes.axvline(t_ws_ns, color="#888", linestyle=":", linewidth=1, label=f"t_WS = {t_ws_ns:g} ns")
    axes.set_xlabel("t_WS, WL to SAE at the pins (ns)")
    axes.set_ylabel("Offset margin (sigma)")
    axes.set_yscale("log")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    figure_.tight_layout()
    figure_.savefig(png)
    print(f"datasheet: wrote {png}")
    return least


# The model's comparisons with the transistors
MODEL_ERRORS = ("access_error_pct", "split_error_pct", "small_split_error_pct")


def model_errors(log):
    """The model's three errors against the transistors from a model bench log."""
    values = figures(log)
    missing = [name for name in MODEL_ERRORS if name not in values]
    if missing:
        raise DatasheetError(f"{log}: no {', '.join(missing)}")
    return {name: values[name] for name in MODEL_ERRORS}


def worst_errors(errors):
    """The largest of each error over a set of runs, with the run that gave it."""
    if not errors:
        raise DatasheetError("no model runs to compare")
    worst = {}
    for name in MODEL_ERRORS:
        place = max(errors, key=lambda where: abs(errors[where][name]))
        worst[name] = (errors[place][name], place)
    return worst


# Energy: the pin groups of the energy bench
PIN_GROUPS = ("pre_b", "sae", "rsel_b", "wl", "wsel", "we", "din")


def energy_split(log):
    """The worse read's energy at the supply and the pins, the pins by group, and
    the preamp's share of the supply, in pJ."""
    values = figures(log)
    names = ["e_read_pj", "e_pins_pj"] + [f"e_pin_{group}_pj" for group in PIN_GROUPS]
    for bit in (0, 1):
        names += [f"e_read{bit}_pj"]
        names += [f"e_{part}_read{bit}_pj" for part in ("supply", "pins", "preamp_bias")]
    missing = [name for name in names if name not in values]
    if missing:
        raise DatasheetError(f"{log}: no {', '.join(missing)}")

    # Take the worse read, as the read_energy row does
    bit = max((0, 1), key=lambda read: values[f"e_read{read}_pj"])
    split = {"read": bit, "total": values[f"e_read{bit}_pj"],
             "supply": values[f"e_supply_read{bit}_pj"],
             "pins": values[f"e_pins_read{bit}_pj"],
             "preamp_bias": values[f"e_preamp_bias_read{bit}_pj"]}
    split["supply_rest"] = split["supply"] - split["preamp_bias"]
    split.update({group: values[f"e_pin_{group}_pj"] for group in PIN_GROUPS})

    # Refuse parts that do not add up
    checks = (("e_read_pj", values["e_read_pj"], split["total"]),
              ("the supply and the pins", split["supply"] + split["pins"], split["total"]),
              ("e_pins_pj", values["e_pins_pj"], split["pins"]),
              ("the pin groups", sum(split[group] for group in PIN_GROUPS), split["pins"]))
    for name, value, expected in checks:
        if not math.isclose(value, expected, rel_tol=1e-3, abs_tol=1e-5):
            raise DatasheetError(f"{log}: {name} gives {value:g} pJ against {expected:g} pJ "
                                 f"for the read of {bit}")
    if not 0 < split["preamp_bias"] < split["supply"]:
        raise DatasheetError(f"{log}: the preamp's {split['preamp_bias']:g} pJ is not a share "
                             f"of the supply's {split['supply']:g} pJ")
    return split


# Where each bench's figures come from
SOURCES = {
    "bitcell": "schematic", "capture": "schematic",
    "model": "model against the extracted core",
    "logic": "RTL and gate netlist", "flow": "routed netlist",
}
SPEC_FILES = ("signoff/assaysense.limits.toml", "signoff/assaysense.toml")


def spec_rows():
    import tomllib

    rows = []
    for path in SPEC_FILES:
        try:
            rows += tomllib.loads(Path(path).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{path}: {error}") from error
    return rows


def row_values(values_csv):
    """Values of each row at each corner, from signoff's values.csv."""
    table = {}
    try:
        with open(values_csv, newline="") as handle:
            for record in csv.DictReader(handle):
                corner = record["where"].split(",")[0].split(" ")[0]
                table.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    except (OSError, KeyError, ValueError) as error:
        raise DatasheetError(f"{values_csv}: {error}") from error
    if not table:
        raise DatasheetError(f"{values_csv}: no values")
    return table


def row_margin(row, value):
    """How far a value lies inside a row's limits, negative outside."""
    margins = []
    if "max" in row:
        margins.append(row["max"] - value)
    if "min" in row:
        margins.append(value - row["min"])
    return min(margins)


def rows_table(values_csv, run):
    """The rows of the specification and the project's own, at each corner, as reStructuredText."""
    table = row_values(values_csv)
    lines = [f".. Generated by scripts/datasheet.py --rows from {run}, do not edit", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit"]
    lines += [f"     - {corner}" for corner in CORNERS] + ["     - From"]
    for row in spec_rows():
        name = row["name"]
        if name not in table:
            raise DatasheetError(f"{values_csv}: no value of row {name}")
        unit = row.get("unit", "")
        if "max" in row and "min" in row:
            limit = f"{row['min']:g} to {row['max']:g}"
        elif "max" in row:
            limit = f"at most {row['max']:g}"
        else:
            limit = f"at least {row['min']:g}"
        limit += f" {unit}" if unit else ""
        if row.get("stretch"):
            limit += " (stretch)"
        cells = []
        for corner in CORNERS:
            found = table[name].get(corner)
            if not found:
                cells.append("")
                continue
            worst = min(found, key=lambda value: row_margin(row, value))
            cells.append(f"{worst:.4g}")
        bench = row["figure"].split(".")[0]
        lines += [f"   * - {row['about']}", f"     - {limit}"] + [f"     - {cell}".rstrip() for cell in cells]
        lines.append(f"     - {SOURCES.get(bench, 'extracted core')}")
    return "\n".join(lines) + "\n"


def print_offset(run, runs, kit):
    """The offset run, its budget and the gain that divides the latch's term."""
    samples, corner, source = offset_run(run)
    offsets = samples["vos_mv"]
    sigma = float(np.std(offsets, ddof=1))
    mean = float(np.mean(offsets))
    print(f"offset: {len(offsets)} samples at {corner}, {source}, from {run}: "
          f"sigma {sigma:.3f} mV, mean {mean:+.3f} mV, from {offsets.min():+.2f} to "
          f"{offsets.max():+.2f} mV")
    print(f"offset: common-mode drop to the strobe {np.mean(samples['cm_drop_mv']):.1f} mV "
          f"(from {samples['cm_drop_mv'].min():.1f} to {samples['cm_drop_mv'].max():.1f}), "
          f"split kept at the strobe {np.mean(samples['split_kept']):.3f} (from "
          f"{samples['split_kept'].min():.3f} to {samples['split_kept'].max():.3f})")
    flip, flip_source = nominal_flip(run, corner)
    print(f"offset: flip point with no mismatch {flip:+.3f} mV at {corner}, {flip_source}")
    windows = samples["metastable_window_mv"]
    print(f"offset: {np.count_nonzero(windows > 0)} samples still resolving near the flip point, "
          f"widest window {windows.max():.3f} mV")

    # Take the pair's operating point and the gain at the strobe
    ceiling_log = runs / "ceiling/spec/ceiling/tt/run.log"
    sense_log = runs / "sense/spec/sense/tt/run.log"
    vov = figure(ceiling_log, "vov_gm_mv")
    gain = strobe_gain(sense_log)
    terms = budget(kit, vov, gain["aeff"], gain["kept"], sigma)
    print(f"budget: V_OV = 2 I_D / g_m = {vov:.1f} mV at tt (schematic, {ceiling_log})")
    print(f"budget: A = A_eff x split kept = {gain['aeff']:.3f} x {gain['kept']:.3f} = "
          f"{terms['gain']:.3f}, first read after power-up at tt "
          f"({core_source(sense_log.parent)}, {sense_log})")
    print(f"budget: dVt of the pair {terms['dvt_mv']:.3f} mV")
    print(f"budget: dR/R of the pair {terms['dr_over_r_pct']:.3f} %, V_OV/2 x dR/R "
          f"{terms['r_term_mv']:.3f} mV")
    print(f"budget: V_OV/2 x d(W/L)/(W/L) {terms['wl_term_mv']:.3f} mV (no term in the lvt model)")
    print(f"budget: sigma_latch / A {terms['latch_budget_mv']:.3f} mV at a {LATCH_SIGMA_MV:g} mV "
          "latch")
    print(f"budget: total {terms['budget_total_mv']:.3f} mV against {sigma:.3f} mV measured")
    print(f"budget: the run leaves {terms['latch_left_mv']:.3f} mV for the latch's term, a latch "
          f"sigma of {terms['latch_sigma_left_mv']:.2f} mV")
    return offsets, terms


def print_sense(runs):
    """The sense bench's gain and line figures, and the noise estimate, at tt."""
    sense_log = runs / "sense/spec/sense/tt/run.log"
    values = figures(sense_log)
    names = ("aeff_first", "aeff_read0", "aeff_read1", "split_kept_first", "split_kept",
             "cm_drop_first_mv", "cm_drop_mv", "load_fraction_first", "t_sae_dout_ns")
    missing = [name for name in names if name not in values]
    if missing:
        raise DatasheetError(f"{sense_log}: no {', '.join(missing)}")
    print(f"sense tt ({core_source(sense_log.parent)}): "
          + ", ".join(f"{name} {values[name]:.4g}" for name in names))

    noise_log = runs / "sense/spec/noise/tt/run.log"
    noise = figures(noise_log)
    names = ("preamp_gain", "preamp_tau_ps", "out_noise_uv", "in_noise_uv")
    missing = [name for name in names if name not in noise]
    if missing:
        raise DatasheetError(f"{noise_log}: no {', '.join(missing)}")
    print(f"noise tt (estimate from .noise, {core_source(noise_log.parent)}): gain {noise['preamp_gain']:.3f}, time constant "
          f"{noise['preamp_tau_ps']:.1f} ps, output {noise['out_noise_uv'] / 1e3:.3f} mV rms, "
          f"input {noise['in_noise_uv'] / 1e3:.3f} mV rms")


def print_model(runs):
    """The model's three errors at each corner and over each sweep, and its write figures at tt."""
    for corner in CORNERS:
        log = runs / f"model/spec/model/{corner}/command.log"
        errors = model_errors(log)
        print(f"model {corner} (against the {core_source(log.parent)}): "
              + ", ".join(f"{name} {errors[name]:.2f}" for name in MODEL_ERRORS))
    for sweep in ("sweep_tt", "sweep_ss"):
        logs = sweep_logs(runs / sweep)
        errors = {point: model_errors(log) for point, log in sorted(logs.items())}
        sources = {core_source(log.parent) for log in logs.values()}
        print(f"model {sweep}: against the {', '.join(sorted(sources))}")
        for (temp, vdd), found in errors.items():
            print(f"model {sweep} {vdd:g} V {temp:g} C: "
                  + ", ".join(f"{name} {found[name]:.2f}" for name in MODEL_ERRORS))
        for name, (value, (temp, vdd)) in worst_errors(errors).items():
            print(f"model {sweep}: worst {name} {value:.2f} at {vdd:g} V, {temp:g} C")
    parameters = model_parameters(runs / "model/spec/model/tt/command.log")
    print("model tt: " + ", ".join(f"{name} {value:.4g}" for name, value in parameters.items()))


def print_energy(runs):
    log = runs / "energy/spec/energy/tt/post.log"
    split = energy_split(log)
    print(f"energy tt, read of {split['read']} ({core_source(log.parent)}, {log}): total {split['total']:.4f} pJ, supply "
          f"{split['supply']:.4f} pJ (preamp and bias {split['preamp_bias']:.4f}, the rest "
          f"{split['supply_rest']:.4f}), pins {split['pins']:.4f} pJ")
    print("energy tt pins: " + ", ".join(f"{group.upper()} {split[group]:.4f}"
                                         for group in PIN_GROUPS) + " pJ")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--offset-run", default="build/offset300", help="offset run folder")
    parser.add_argument("--runs", default="build/datasheet", help="folder of make datasheet-runs")
    parser.add_argument("--plots", default="doc", help="folder for the PNG plots")
    parser.add_argument("--rows", nargs=2, metavar=("VALUES_CSV", "RUN"),
                        help="only write doc/datasheet_rows.rst from a CI run's values.csv, named RUN")
    args = parser.parse_args()
    try:
        if args.rows:
            out = Path(args.plots) / "datasheet_rows.rst"
            out.write_text(rows_table(*args.rows))
            print(f"datasheet: wrote {out}")
            return 0
        figures_and_plots(Path(args.offset_run), Path(args.runs), Path(args.plots))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


def figures_and_plots(offset, runs, plots):
    from assaysense import stimulus
    from assaysense.waveform import WaveformError, read_wrdata

    # Print the figures
    if "PDK_ROOT" not in os.environ:
        raise DatasheetError("PDK_ROOT is not set")
    kit = kit_mismatch(os.environ["PDK_ROOT"])
    offsets, terms = print_offset(offset, runs, kit)
    print_sense(runs)
    for corner in CORNERS:
        values = figures(runs / f"ceiling/spec/ceiling/{corner}/run.log")
        print(f"ceiling {corner} (schematic): (I/2) R_D = {values['load_drop_mv']:.0f} mV, "
              f"Vt = {values['vth_mv']:.0f} mV, ratio {values['ceiling_ratio']:.2f}")
    print_model(runs)
    print_energy(runs)

    # Plot
    plots.mkdir(parents=True, exist_ok=True)
    plot_offset(offsets, terms, plots / "offset_histogram.png")
    try:
        plot_read(read_wrdata(runs / "model/spec/model/tt/access.txt"), plots / "read_tt.png")
    except WaveformError as error:
        raise DatasheetError(str(error)) from None
    sweeps = [(runs / "sweep_tt", "o-", "tt"), (runs / "sweep_ss", "s--", "ss, high R and C")]
    plot_access(runs / "model", sweeps, plots / "access_corners.png")
    reads = ModelReads(runs / "margin")
    points = [(corner, model_parameters(runs / f"model/spec/model/{corner}/command.log"))
              for corner in CORNERS]
    slowest = sweep_logs(runs / "sweep_ss").get((105.0, 1.62))
    if slowest is None:
        raise DatasheetError(f"{runs / 'sweep_ss'}: no model run at 1.62 V, 105 C")
    points.append(("ss, 1.62 V, 105 C", model_parameters(slowest)))
    plot_margin(reads, points, float(np.mean(offsets)), float(np.std(offsets, ddof=1)),
                plots / "offset_margin.png", stimulus.T_WS * 1e9)


if __name__ == "__main__":
    sys.exit(main())
