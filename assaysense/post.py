"""Column bench figures"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, stimulus
from .measure import MeasureError
from .waveform import WaveformError, read_wrdata

# DOUT is sampled this long after each read cycle starts, and q this long
# after the start of the cycle that follows the read
SAMPLE_AT = 9.8e-9
Q_SAMPLE_AT = 5.0e-9

CPU_LINE = re.compile(r"^Total analysis time \(seconds\) = *([0-9.eE+-]+)", re.MULTILINE)
ANNOTATED = re.compile(r"^checkerboard_cosim: column_ctrl annotated with (\S+)$", re.MULTILINE)
# Icarus checks no timing, so it warns once for each flop's timing check
SDF_TROUBLE = re.compile(r"^SDF (?:WARNING|ERROR)(?!.*: TIMINGCHECK not supported\.$).*$", re.MULTILINE)


class PostError(Exception):
    pass


def supply(wave):
    return float(np.median(wave["vdd"]))


def cpu_seconds(log):
    """ngspice's analysis CPU time, as rusage prints it into the run log."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise PostError(f"{log}: cannot read ({error.strerror})") from error
    found = CPU_LINE.findall(text)
    if not found:
        raise PostError(f"{log}: no 'Total analysis time' line from rusage")
    return float(found[-1])


def check_annotation(log, vdd):
    """Raise unless the cosimulation annotated column_ctrl once, with the Liberty corner of its supply."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise PostError(f"{log}: cannot read ({error.strerror})") from error
    trouble = SDF_TROUBLE.findall(text)
    if trouble:
        raise PostError(f"{log}: {trouble[0]}")
    found = ANNOTATED.findall(text)
    if len(found) != 1:
        raise PostError(f"{log}: {len(found)} annotations of column_ctrl, expected one")
    want = stimulus.logic_corner(vdd)
    if not Path(found[0]).name.endswith(f"_{want}.sdf"):
        raise PostError(f"column_ctrl was annotated with {found[0]}, not the {want} corner of {vdd:.3g} V")
    return want


def cycle_window(index):
    start = index * stimulus.PERIOD
    return start, start + stimulus.PERIOD


def check_reads(wave, bench, reads):
    """Raise unless DOUT holds the expected bit at the end of each listed read."""
    instants = [index * stimulus.PERIOD + SAMPLE_AT for index, _ in reads]
    bits = measure.decode(wave.time, wave["dout"], instants, supply(wave) / 2)
    for (index, want), bit in zip(reads, bits):
        cycle = bench.cycles[index]
        if bit != want:
            raise PostError(
                f"read of r{cycle.row}c{cycle.column} in cycle {index} gave {bit}, expected {want}")


def access(wave, bench):
    half = supply(wave) / 2
    t = wave.time

    # Count the first read only where the deck starts DOUT at the opposite value
    reads = stimulus.expected_reads(bench.cycles, bench.state)
    if not bench.first_read_counts:
        reads = reads[1:]
    check_reads(wave, bench, reads)

    figures = {}
    delays = {}
    separations = []
    for index, bit in reads:
        start, end = cycle_window(index)
        word_line = f"wl{bench.cycles[index].row}"
        edge = "rise" if bit else "fall"
        rise = measure.cross(t, wave[word_line], half, "rise", start, end, name=word_line)
        dout = measure.cross(t, wave["dout"], half, edge, rise, end, name="DOUT")
        sae = measure.cross(t, wave["sae"], half, "rise", start, end, name="SAE")
        # Keep the slower of two reads of the same value
        name = f"t_wl_dout_read{bit}_ns"
        delays[name] = max(delays.get(name, 0.0), (dout - rise) * 1e9)
        separations.append((sae - rise) * 1e9)

    figures.update(delays)
    figures["t_wl_dout_ns"] = measure.worst(delays)[1]
    figures["t_ws_ns"] = min(separations)
    return figures


def energy(wave, bench):
    vdd = supply(wave)
    reads = stimulus.expected_reads(bench.cycles, bench.state)[1:]
    check_reads(wave, bench, reads)

    # Find R_D from the replica load, which has the whole supply across it
    replica = float(np.median(np.abs(wave[stimulus.LOAD_REPLICA])))
    if not replica > 0:
        raise PostError("the load replica carries no current")
    load_ohms = vdd / replica

    # Take whole cycles, so each holds the restore of the read before it. A
    # read costs the column's own supply and the charge its pins take.
    figures = {}
    pins = {}
    energies = {}
    sense = {}
    for index, bit in reads:
        start, end = cycle_window(index)
        supply_pj = measure.supply_energy(wave.time, wave["i(vvdd)"], vdd, start, end) * 1e12
        pins[bit] = {group: coulombs * vdd * 1e12
                     for group, coulombs in pin_charges(wave, start, end).items()}
        figures[f"e_supply_read{bit}_pj"] = supply_pj
        figures[f"e_pins_read{bit}_pj"] = sum(pins[bit].values())
        energies[f"e_read{bit}_pj"] = supply_pj + sum(pins[bit].values())

        # Split off the preamp and bias charge
        drawn = sum(vdd - wave[name] for name in stimulus.PREAMP_OUTPUTS) / load_ohms
        drawn = drawn + sum(np.abs(wave[name]) for name in stimulus.BIAS_CURRENTS)
        coulombs = measure.integrate(wave.time, drawn, start, end)
        sense[f"e_preamp_bias_read{bit}_pj"] = coulombs * vdd * 1e12

    figures.update(energies)
    figures.update(sense)
    worst_name, figures["e_read_pj"] = measure.worst(energies)
    worst_bit = next(bit for bit in pins if worst_name == f"e_read{bit}_pj")
    figures["e_pins_pj"] = figures[f"e_pins_read{worst_bit}_pj"]
    for group, picojoules in pins[worst_bit].items():
        figures[f"e_pin_{group.lower()}_pj"] = picojoules
    figures["e_preamp_bias_pj"] = measure.worst(sense)[1]
    figures["r_load_ohm"] = load_ohms
    return figures


# Pin groups whose charge the energy bench prints apart
PIN_GROUPS = ("PRE_B", "SAE", "RSEL_B", "WL", "WSEL", "WE", "DIN")


def pin_group(pin):
    return next(group for group in PIN_GROUPS if pin.startswith(group))


def pin_charges(wave, start, end):
    """Charge in coulombs that each pin group takes from its driver over a window.

    A driver draws from its supply only while it charges its pin, so only the
    current into the pin counts.
    """
    charges = dict.fromkeys(PIN_GROUPS, 0.0)
    for pin, name in zip(stimulus.CONTROLS, stimulus.PIN_CURRENTS):
        inward = np.clip(np.asarray(wave[name], dtype=float), 0.0, None)
        charges[pin_group(pin)] += measure.integrate(wave.time, inward, start, end)
    return charges


def checkerboard(wave, bench):
    half = supply(wave) / 2
    t = wave.time
    check_known(wave, bench)

    # Sample DOUT at the end of every read, and q once the next cycle has
    # registered it
    reads = stimulus.expected_reads(bench.cycles, bench.state)
    expected = [bit for _, bit in reads]
    instants = [bench.cycle_start(index) + SAMPLE_AT for index, _ in reads]
    bits = measure.decode(t, wave["dout"], instants, half)
    margin = measure.margins(t, wave["dout"], instants, expected, half)
    registered = [bench.cycle_start(index + 1) + Q_SAMPLE_AT for index, _ in reads]
    q_bits = measure.decode(t, wave["q"], registered, half)
    dout_errors = measure.bit_errors(bits, expected)
    q_errors = measure.bit_errors(q_bits, expected)

    # Find the closest PRE_B and word line edges of every cycle. A write's
    # word line falls after the clock has started the next cycle.
    separations = []
    for index, cycle in enumerate(bench.cycles):
        start = bench.cycle_start(index)
        end = start + stimulus.PERIOD
        word_line = f"wl{cycle.row}"
        pre_rise = measure.cross(t, wave["pre_b"], half, "rise", start, end, name="PRE_B")
        wl_rise = measure.cross(t, wave[word_line], half, "rise", start, end, name=word_line)
        wl_fall = measure.cross(t, wave[word_line], half, "fall", wl_rise,
                                end + stimulus.PERIOD / 2, name=word_line)
        pre_fall = measure.cross(t, wave["pre_b"], half, "fall", wl_fall,
                                 end + stimulus.PERIOD / 2, name="PRE_B")
        separations += [wl_rise - pre_rise, pre_fall - wl_fall]

    # Take WL to SAE at the pins in every read
    t_ws = []
    for index, _ in reads:
        start = bench.cycle_start(index)
        word_line = f"wl{bench.cycles[index].row}"
        wl_rise = measure.cross(t, wave[word_line], half, "rise", start, start + stimulus.PERIOD,
                                name=word_line)
        sae_rise = measure.cross(t, wave["sae"], half, "rise", start, start + stimulus.PERIOD,
                                 name="SAE")
        t_ws.append(sae_rise - wl_rise)

    return {
        "bit_errors": dout_errors + q_errors,
        "dout_errors": dout_errors,
        "q_errors": q_errors,
        "reads": len(reads),
        "dout_margin_mv": float(np.min(margin)) * 1e3,
        "t_pre_wl_min_ns": min(separations) * 1e9,
        "t_ws_min_ns": min(t_ws) * 1e9,
        "t_ws_max_ns": max(t_ws) * 1e9,
    }


def check_known(wave, bench):
    """Raise if any output of the logic is unknown once the first cycle has started."""
    after = wave.time >= bench.cycle_start(0)
    flag = wave["unknown"][after]
    if np.any(flag > supply(wave) / 2):
        first = wave.time[after][np.argmax(flag > supply(wave) / 2)]
        raise PostError(f"an output of column_ctrl is unknown at {first * 1e9:.3f} ns")


MEASURES = {"access": access, "energy": energy, "checkerboard": checkerboard}


def run(name, folder, gates=False):
    """Figures of a bench's run. gates says that column_ctrl ran as transistors, not in d_cosim."""
    if name not in MEASURES:
        raise PostError(f"unknown bench {name!r} (known: {', '.join(MEASURES)})")
    bench = stimulus.BENCHES[name]
    folder = Path(folder)
    wave = read_wrdata(folder / bench.output)
    if wave.end < bench.stop * 0.999:
        raise PostError(f"{wave.source} ends at {wave.end * 1e9:.3f} ns, "
                        f"before the bench's {bench.stop * 1e9:.3f} ns")
    if bench.logic == "cosim" and not gates:
        check_annotation(folder / "run.log", supply(wave))
    figures = MEASURES[name](wave, bench)
    figures["cpu_s"] = cpu_seconds(folder / "run.log")
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    gates = "--gates" in argv
    argv = [word for word in argv if word != "--gates"]
    if len(argv) != 1:
        print("usage: python3 -m assaysense.post BENCH [--gates]", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = run(argv[0], folder, gates)
    except (PostError, WaveformError, MeasureError) as error:
        print(f"post {argv[0]}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
