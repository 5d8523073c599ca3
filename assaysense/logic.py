"""Control logic benches in Icarus"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "assaysense.logic"

RTL = ROOT / "rtl/column_ctrl.sv"
MODEL = ROOT / "model/column_model.sv"
BENCH = ROOT / "tb/column_ctrl_tb.sv"
RESET_BENCH = ROOT / "tb/column_ctrl_reset_tb.sv"
NETLIST = ROOT / "build/logic/column_ctrl_synth.v"
TIMING_MODELS = ROOT / "build/logic/sky130_fd_sc_hd_timing.v"
KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# Simulation delays of the kit's cells. The RTL runs take the kit's functional
# models, which have zero delay, so they judge function only. The gate runs
# annotate the netlist with SDF that OpenSTA writes from the kit's Liberty
# tables at ff_100C_1v95 and ss_n40C_1v60 (make logic), and judge the pin
# order too.
SDF = {
    "fast": ROOT / "build/logic/column_ctrl_ff_100C_1v95.sdf",
    "slow": ROOT / "build/logic/column_ctrl_ss_n40C_1v60.sdf",
}

FIGURE = re.compile(r"^(\w+) = (-?\d+)$")
SEPARATION = re.compile(r"^least_pre_to_wl_ns = (-?[0-9.]+)$", re.MULTILINE)

# Icarus lines that void a run: a timescale warning, or an SDF entry not applied
COMPILE_FAULT = re.compile(r"timescale|error", re.IGNORECASE)
SDF_FAULT = re.compile(r"^(SDF ERROR|VPI error).*", re.MULTILINE)


class LogicError(Exception):
    pass


def parse_figures(text, names):
    """Integer figures printed as 'name = N', each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise LogicError(f"{match.group(1)} printed twice")
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"no {', '.join(missing)} in the output")
    return found


def parse_separation(text):
    """Least PRE_B rise to WL rise at the pins of an order run, in ns."""
    found = SEPARATION.findall(text)
    if len(found) != 1:
        raise LogicError("no single least_pre_to_wl_ns in the output")
    return float(found[0])


def check_run(text, returncode, label):
    """Raise where a run stopped early or an SDF entry was not applied."""
    if returncode != 0:
        raise LogicError(f"{label}: vvp exited with {returncode}")
    if SDF_FAULT.search(text):
        raise LogicError(f"{label}: SDF not applied: {SDF_FAULT.search(text).group(0)}")
    if "$finish called" not in text:
        raise LogicError(f"{label}: the bench did not finish")


def run(command, log, label):
    """Run one step to its end. No step has a wall-clock limit of its own, as a
    loaded or smaller machine runs it slower; signoff's limit on the whole
    bench is the one bound."""
    print(f"logic: {label}: {' '.join(str(part) for part in command)}", file=sys.stderr)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    return text, done.returncode


def compile_bench(folder, name, sources, options):
    out = folder / f"{name}.vvp"
    out.unlink(missing_ok=True)
    text, code = run(["iverilog", "-g2012", "-Wtimescale", *options, "-o", out, *sources],
                     folder / f"{name}.compile.log", f"compile {name}")
    faults = [line for line in text.splitlines()
              if COMPILE_FAULT.search(line) and "Timing checks are not supported" not in line]
    if code != 0 or faults or not out.is_file():
        raise LogicError(f"compile {name} failed: {faults[0] if faults else f'exit {code}'}")
    return out


def model_parameters(folder):
    """Run the model's block benches at this corner and return its plusargs."""
    out = folder / "model.plusargs"
    out.unlink(missing_ok=True)
    text, code = run([sys.executable, "-m", "assaysense.model", "--parameters-only",
                      "--out", out], folder / "model.log", "model parameters")
    if code != 0 or not out.is_file():
        raise LogicError(f"the model's parameters failed, see {folder / 'model.log'}")
    return read_plusargs(out)


def read_plusargs(path):
    lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or not all(re.fullmatch(r"\+\w+=\S+", line) for line in lines):
        raise LogicError(f"{path} is not one +name=value a line")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="column_ctrl benches")
    parser.add_argument("--parameters", help="model plusargs file to use instead of a new run")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/work/logic/run"))
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_VERILOG

    try:
        plusargs = (read_plusargs(arguments.parameters) if arguments.parameters
                    else model_parameters(folder))

        # Netlist, SDF and timing models, made afresh if the RTL moved
        text, code = run(["make", "-s", "logic"], folder / "make.log", "make logic")
        if code != 0:
            raise LogicError(f"make logic failed, see {folder / 'make.log'}")
        for path in (RTL, MODEL, BENCH, RESET_BENCH, NETLIST, TIMING_MODELS, *SDF.values()):
            if not path.is_file():
                raise LogicError(f"{path} does not exist")

        rtl_options = ["-DFUNCTIONAL", "-DUNIT_DELAY="]
        rtl_cells = [kit / "primitives.v", kit / "sky130_fd_sc_hd.v"]
        gate_options = ["-gspecify", "-ginterconnect"]
        gate_cells = [kit / "primitives.v", TIMING_MODELS]
        benches = {
            "rtl": compile_bench(folder, "bench_rtl", [*rtl_cells, RTL, MODEL, BENCH],
                                 rtl_options),
            "gate": compile_bench(folder, "bench_gate", [*gate_cells, NETLIST, MODEL, BENCH],
                                  gate_options),
            "reset_rtl": compile_bench(folder, "reset_rtl", [*rtl_cells, RTL, RESET_BENCH],
                                       rtl_options),
            "reset_gate": compile_bench(folder, "reset_gate",
                                        [*gate_cells, NETLIST, RESET_BENCH], gate_options),
        }

        # Function on the RTL, order too on the netlist at both corners, with
        # the word-line strobe ending inside the access phase and after it
        runs = [("rtl", benches["rtl"], ["+function_only"])]
        for strobe in ("", "long_strobe"):
            for corner, path in SDF.items():
                label = f"{corner}_{strobe}" if strobe else corner
                extra = [f"+sdf={path}"] + ([f"+{strobe}"] if strobe else [])
                runs.append((label, benches["gate"], extra))
        failures, separations = {}, {}
        for label, program, extra in runs:
            text, code = run(["vvp", "-n", program, *extra, *plusargs],
                             folder / f"bench_{label}.log", f"bench {label}")
            check_run(text, code, f"bench {label}")
            failures[label] = parse_figures(text, ["failures"])["failures"]
            if label != "rtl":
                separations[label] = parse_separation(text)
            for line in text.splitlines():
                if line.startswith("failure at"):
                    print(f"logic: {label}: {line}", file=sys.stderr)

        resets = [("rtl", benches["reset_rtl"], [])]
        resets += [(corner, benches["reset_gate"], [f"+sdf={path}"])
                   for corner, path in SDF.items()]
        unknown, reset_failures = {}, {}
        for label, program, extra in resets:
            text, code = run(["vvp", "-n", program, *extra], folder / f"reset_{label}.log",
                             f"reset {label}")
            check_run(text, code, f"reset {label}")
            figures = parse_figures(text, ["unknown_outputs", "reset_failures"])
            unknown[label] = figures["unknown_outputs"]
            reset_failures[label] = figures["reset_failures"]
            for line in text.splitlines():
                if line.startswith(("unknown:", "failure at")):
                    print(f"logic: reset {label}: {line}", file=sys.stderr)
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for label, count in failures.items():
        print(f"failures_{label} = {count}")
    for label, separation in separations.items():
        print(f"least_pre_to_wl_{label}_ns = {separation:.4f}")
    for label in unknown:
        print(f"unknown_outputs_{label} = {unknown[label]}")
        print(f"reset_failures_{label} = {reset_failures[label]}")
    print(f"unknown_outputs = {sum(unknown.values())}")
    print(f"failures = {sum(failures.values()) + sum(reset_failures.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
