"""Datasheet figures and plots"""

import argparse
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


def budget(kit, vov_mv, aeff, measured_mv):
    """Terms of the offset budget in mV; the latch term is what the run leaves."""
    sigma_vt = kit["avt_lvt"] * 1e3 / math.sqrt(PAIR["W"] * PAIR["L"]) * math.sqrt(2)
    sigma_r = resistor_sigma(kit, LOAD["W"], LOAD["L"]) * math.sqrt(2)
    term_r = vov_mv / 2 * sigma_r
    term_budget_latch = LATCH_SIGMA_MV / aeff
    rest = measured_mv ** 2 - sigma_vt ** 2 - term_r ** 2
    return {
        "dvt_mv": sigma_vt,
        "dr_over_r_pct": sigma_r * 100,
        "r_term_mv": term_r,
        "wl_term_mv": 0.0,
        "latch_budget_mv": term_budget_latch,
        "budget_total_mv": math.sqrt(sigma_vt ** 2 + term_r ** 2 + term_budget_latch ** 2),
        "latch_left_mv": math.sqrt(rest) if rest > 0 else float("nan"),
        "latch_sigma_left_mv": math.sqrt(rest) * aeff if rest > 0 else float("nan"),
        "measured_mv": measured_mv,
    }


def offset_samples(run):
    """vos_mv of every sample of an offset run folder."""
    logs = sorted(Path(run).glob("spec/offset/*/command.log"))
    if not logs:
        raise DatasheetError(f"{run}: no offset samples")
    return np.array([figure(log, "vos_mv") for log in logs])


def plot_offset(samples, terms, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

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
    axes.set_xlabel("Input-referred offset at SL, SLB (mV)")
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


class ModelReads:
    """Reads of one cell of each value in the column model, at a chosen t_WS and offset."""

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
        self.pins = {pin: index for index, pin in enumerate(stimulus.CONTROLS)}

    def events(self, t_ws):
        """A precharge, then a read of r5c0 (1) and of r5c1 (0), 10 ns each."""
        pins = self.pins
        edges = [(0.0, index, int(pin.startswith("RSEL_B"))) for pin, index in pins.items()]
        edges = [edge for edge in edges if edge[1] != pins["PRE_B"]] + [(0.0, pins["PRE_B"], 0)]
        for cycle, column in ((1, 0), (2, 1)):
            start = cycle * 10.0
            edges += [(start, pins["PRE_B"], 0), (start, pins[f"RSEL_B{column}"], 0),
                      (start, pins[f"RSEL_B{1 - column}"], 1), (start + 5.0, pins["PRE_B"], 1),
                      (start + 5.2, pins["WL5"], 1), (start + 5.2 + t_ws, pins["SAE"], 1),
                      (start + 6.2 + t_ws, pins["SAE"], 0), (start + 6.7, pins["WL5"], 0)]
        return edges

    def reads_right(self, parameters, t_ws, offset_mv):
        events = self.folder / "events.txt"
        edges = self.events(t_ws)
        events.write_text("".join(f"{instant:.4f} {pin} {level}\n" for instant, pin, level in edges))
        arguments = [f"+{name}={value:.6g}" for name, value in parameters.items() if name != "v_os_mv"]
        result = subprocess.run(["vvp", "-n", str(self.binary), f"+cells={self.cells}",
                                 f"+events={events}", "+stop_ns=30", f"+v_os_mv={offset_mv:.6g}"]
                                + arguments, capture_output=True, text=True, timeout=60)
        if result.returncode != 0:
            raise DatasheetError(f"vvp: {(result.stdout + result.stderr).strip()[-300:]}")
        changes = self.model.parse_dout(result.stdout)
        levels = [level for instant, level in changes if instant > 10.0]
        return levels == ["1", "0"]


def offset_margin(reads, parameters, t_ws, mean_mv, sigma_mv, most=12.0):
    """Largest offset from the mean, in sigma, against either read, that the model reads through."""
    worst = most
    for sign in (-1.0, 1.0):
        low, high = 0.0, most
        if reads.reads_right(parameters, t_ws, mean_mv + sign * high * sigma_mv):
            continue
        if not reads.reads_right(parameters, t_ws, mean_mv + sign * low * sigma_mv):
            return 0.0
        while high - low > 0.02:
            middle = (low + high) / 2
            if reads.reads_right(parameters, t_ws, mean_mv + sign * middle * sigma_mv):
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
        for temp, colour in (("-40.0", "#27a"), ("25.0", "#393"), ("105.0", "#a33")):
            supplies, delays = [], []
            for log in sorted(Path(sweep).glob(f"spec/model/*_temp_{temp}_vdd_*/command.log")):
                supplies.append(float(log.parent.name.rsplit("_", 1)[1]))
                delays.append(figure(log, "t_wl_dout_model_ns"))
            if not supplies:
                raise DatasheetError(f"{sweep}: no model runs at {temp} C")
            order = np.argsort(supplies)
            right.plot(np.array(supplies)[order], np.array(delays)[order], style, color=colour,
                       label=f"{process}, {float(temp):g} C")
    right.set_xlabel("VDD (V)")
    right.set_ylabel("WL to DOUT, model (ns)")
    right.legend(fontsize=7, ncol=2)
    for axes in (left, right):
        axes.grid(alpha=0.3)
    figure_.tight_layout()
    figure_.savefig(png)
    print(f"datasheet: wrote {png}")


def plot_margin(reads, points, mean_mv, sigma_mv, png):
    """Offset margin in sigma against t_WS, from the model at chosen points."""
    plt = plot_setup()
    figure_, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    steps = np.linspace(0.0, 0.35, 8)
    for label, parameters in points:
        margins = [offset_margin(reads, parameters, t_ws, mean_mv, sigma_mv, most=400.0)
                   for t_ws in steps]
        axes.plot(steps, margins, "o-", label=label, markersize=3)
        print(f"datasheet: {label}: margin {margins[0]:.1f} sigma at t_WS = 0, "
              f"{margins[-1]:.1f} sigma at 0.35 ns")
    axes.axhline(6.0, color="#a33", linestyle="--", linewidth=1, label="6 sigma")
    axes.set_xlabel("t_WS, WL to SAE at the pins (ns)")
    axes.set_ylabel("Offset margin (sigma)")
    axes.set_yscale("log")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    figure_.tight_layout()
    figure_.savefig(png)
    print(f"datasheet: wrote {png}")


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
    import csv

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
        limit = (f"at most {row['max']:g}" if "max" in row else f"at least {row['min']:g}") + (f" {unit}" if unit else "")
        if row.get("stretch"):
            limit += " (stretch)"
        cells = []
        for corner in CORNERS:
            found = table[name].get(corner)
            if not found:
                cells.append("")
                continue
            worst = max(found) if "max" in row else min(found)
            cells.append(f"{worst:.4g}")
        bench = row["figure"].split(".")[0]
        lines += [f"   * - {row['about']}", f"     - {limit}"] + [f"     - {cell}".rstrip() for cell in cells]
        lines.append(f"     - {SOURCES.get(bench, 'extracted core')}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--offset-run", default="build/offset300", help="offset run folder")
    parser.add_argument("--runs", default="build/datasheet", help="folder of make datasheet-runs")
    parser.add_argument("--plots", default="doc", help="folder for the PNG plots")
    parser.add_argument("--rows", nargs=2, metavar=("VALUES_CSV", "RUN"),
                        help="only write doc/datasheet_rows.rst from a CI run's values.csv, named RUN")
    args = parser.parse_args()
    if args.rows:
        out = Path(args.plots) / "datasheet_rows.rst"
        out.write_text(rows_table(*args.rows))
        print(f"datasheet: wrote {out}")
        return
    runs = Path(args.runs)

    # Read the offset run and the pair's operating point
    samples = offset_samples(args.offset_run)
    print(f"datasheet: {len(samples)} offset samples from {args.offset_run}")
    vov = figure(runs / "ceiling/spec/ceiling/tt/run.log", "vov_gm_mv")
    aeff = figure(runs / "sense/spec/sense/tt/run.log", "aeff_first")
    kit = kit_mismatch(os.environ.get("PDK_ROOT", "/opt/pdk"))

    # Set the run beside the budget
    measured = float(np.std(samples, ddof=1))
    mean = float(np.mean(samples))
    terms = budget(kit, vov, aeff, measured)
    print(f"V_OV = 2 I_D / g_m = {vov:.1f} mV, A_eff at the strobe = {aeff:.2f}, "
          f"mean offset = {mean:.2f} mV")
    for name, value in terms.items():
        print(f"{name} = {value:.3f}")

    # Print the ceiling at every corner
    for corner in CORNERS:
        values = figures(runs / f"ceiling/spec/ceiling/{corner}/run.log")
        print(f"ceiling {corner}: (I/2) R_D = {values['load_drop_mv']:.0f} mV, "
              f"Vt = {values['vth_mv']:.0f} mV, ratio {values['ceiling_ratio']:.2f}")

    # Plot
    plots = Path(args.plots)
    plots.mkdir(parents=True, exist_ok=True)
    plot_offset(samples, terms, plots / "offset_histogram.png")
    from assaysense.waveform import read_wrdata
    plot_read(read_wrdata(runs / "model/spec/model/tt/access.txt"), plots / "read_tt.png")
    sweeps = [(runs / "sweep_tt", "o-", "tt"), (runs / "sweep_ss", "s--", "ss, high R and C")]
    plot_access(runs / "model", sweeps, plots / "access_corners.png")
    reads = ModelReads(runs / "margin")
    points = [(corner, model_parameters(runs / f"model/spec/model/{corner}/command.log"))
              for corner in CORNERS]
    points.append(("ss, 1.62 V, 105 C", model_parameters(
        runs / "sweep_ss/spec/model/ss_cold_temp_105.0_vdd_1.62/command.log")))
    plot_margin(reads, points, mean, measured, plots / "offset_margin.png")


if __name__ == "__main__":
    main()
