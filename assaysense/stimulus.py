"""Column bench stimulus"""

from dataclasses import dataclass

ROWS = 16
COLUMNS = 2
PERIOD = 10e-9

WORD_LINES = [f"WL{row}" for row in range(ROWS)]
PINS = WORD_LINES + ["PRE_B", "RSEL_B0", "RSEL_B1", "WE", "WSEL0", "WSEL1", "DIN", "SAE",
                     "DOUT", "VDD", "VSS"]
CONTROLS = PINS[:-3]

# Pin levels between accesses
IDLE = {pin: 0 for pin in CONTROLS}
IDLE.update(RSEL_B0=1, RSEL_B1=1)

# Source series resistance, about the output resistance of a sky130_fd_sc_hd__inv_4
SOURCE_OHMS = 1000

# Control drivers, each with the reason for its size
DRIVERS = {
    "PRE_B": ("sky130_fd_sc_hd__inv_4", "6.3 um of precharge PMOS gate, the 6 um bias foot switch and the flag"),
    "WL": ("sky130_fd_sc_hd__inv_2", "four pass gates and 3 fF of wire, a 60 ps edge at tt"),
    "SAE": ("sky130_fd_sc_hd__inv_4", "about 8 um of gate in the tail switch and strobe, close to the WL delay"),
    "RSEL_B": ("sky130_fd_sc_hd__inv_2", "two 2 um PMOS read mux gates"),
    "WE": ("sky130_fd_sc_hd__inv_1", "one 2 um write driver foot"),
    "WSEL": ("sky130_fd_sc_hd__inv_2", "two 2 um NMOS write mux gates"),
    "DIN": ("sky130_fd_sc_hd__inv_1", "data inverter and one 2 um write driver gate"),
}
DOUT_LOAD = ("sky130_fd_sc_hd__inv_4", "5f")

# Word line to sense enable at the pins, set from the split that a cell 3 sigma
# below its mean read current gives at the slowest crossing, and the word line's
# end after SAE, which bounds the read line's swing
T_WS = 0.2e-9
WL_AFTER_SAE = 0.2e-9


@dataclass(frozen=True)
class Cycle:
    kind: str
    row: int
    column: int
    data: int = 0

    def __post_init__(self):
        if self.kind not in ("read", "write"):
            raise ValueError(f"cycle kind {self.kind!r} is neither read nor write")
        if not 0 <= self.row < ROWS or not 0 <= self.column < COLUMNS:
            raise ValueError(f"no cell r{self.row}c{self.column}")
        if self.data not in (0, 1):
            raise ValueError(f"write data {self.data!r} is not a bit")


@dataclass(frozen=True)
class Timing:
    """Times in seconds between source edge midpoints.

    The SAE source fires sae_lead early, because its driver takes that much
    longer than the WL driver at tt, so that t_ws holds at the pins.
    """
    edge: float = 100e-12
    precharge: float = 5.0e-9
    pre_to_wl: float = 0.2e-9
    t_ws: float = T_WS
    sae_lead: float = 3e-12
    sae_width: float = 1.5e-9
    wl_after_sae: float = WL_AFTER_SAE
    write_wl_width: float = 3.6e-9
    write_hold: float = 0.3e-9

    @property
    def read_wl_width(self):
        return self.t_ws + self.wl_after_sae


def checkerboard_bit(row, column):
    return (row + column) % 2


def checkerboard_state(inverse=False):
    return {(row, column): checkerboard_bit(row, column) ^ int(inverse)
            for row in range(ROWS) for column in range(COLUMNS)}


def access_state():
    """Row 5 holds 1 in column 0 and 0 in column 1, every other cell the opposite."""
    state = {}
    for row in range(ROWS):
        state[(row, 0)] = int(row == 5)
        state[(row, 1)] = int(row != 5)
    return state


def access_cycles():
    return [Cycle("read", 5, 1), Cycle("read", 5, 0), Cycle("read", 5, 1)]


def checkerboard_cycles():
    cells = [(row, column) for row in range(ROWS) for column in range(COLUMNS)]
    cycles = []
    for inverse in (False, True):
        cycles += [Cycle("write", row, column, checkerboard_bit(row, column) ^ int(inverse))
                   for row, column in cells]
        cycles += [Cycle("read", row, column) for row, column in cells]
    return cycles


def expected_reads(cycles, state):
    """Index and expected bit of every read, following the writes before it."""
    memory = dict(state)
    reads = []
    for index, cycle in enumerate(cycles):
        if cycle.kind == "write":
            memory[(cycle.row, cycle.column)] = cycle.data
        else:
            reads.append((index, memory[(cycle.row, cycle.column)]))
    return reads


def pin_events(cycles, timing=Timing()):
    """Initial level and (time, level) changes of every control pin."""
    requests = []

    def request(time, pin, level):
        requests.append((time, pin, level))

    for index, cycle in enumerate(cycles):
        start = index * PERIOD
        wl_rise = start + timing.precharge + timing.pre_to_wl
        word_line = f"WL{cycle.row}"

        # Precharge in the first half
        request(start, "PRE_B", 0)
        request(start + timing.precharge, "PRE_B", 1)

        if cycle.kind == "read":
            for column in range(COLUMNS):
                request(start, f"RSEL_B{column}", int(column != cycle.column))
            request(wl_rise, word_line, 1)
            sae_rise = wl_rise + timing.t_ws - timing.sae_lead
            request(sae_rise, "SAE", 1)
            request(sae_rise + timing.sae_width, "SAE", 0)
            request(wl_rise + timing.read_wl_width, word_line, 0)
        else:
            for column in range(COLUMNS):
                request(start, f"RSEL_B{column}", 1)
            request(start, "DIN", cycle.data)
            wl_fall = wl_rise + timing.write_wl_width
            for pin in (word_line, "WE", f"WSEL{cycle.column}"):
                request(wl_rise, pin, 1)
            request(wl_fall, word_line, 0)
            for pin in ("WE", f"WSEL{cycle.column}"):
                request(wl_fall + timing.write_hold, pin, 0)

    # End with a precharge so that the last word line fall is followed by PRE_B
    request(len(cycles) * PERIOD, "PRE_B", 0)

    # Keep only real changes, and take requests at time zero as the start levels
    initial = dict(IDLE)
    changes = {pin: [] for pin in CONTROLS}
    for time, pin, level in sorted(requests, key=lambda item: item[0]):
        current = changes[pin][-1][1] if changes[pin] else initial[pin]
        if time <= 0:
            initial[pin] = level
        elif level != current:
            changes[pin].append((time, level))

    # Refuse edges that would overlap
    for pin, events in changes.items():
        times = [0.0] + [time for time, _ in events]
        for earlier, later in zip(times, times[1:]):
            if later - earlier < timing.edge:
                raise ValueError(f"{pin} changes twice within one edge near {later * 1e9:.2f} ns")
    return initial, changes


def pwl(initial, events, edge, high="{vdd}"):
    """PWL points of a source that is the complement of the pin."""
    def level(bit):
        return "0" if bit else high

    points = [("0", level(initial))]
    for time, bit in events:
        points.append((f"{(time - edge / 2) * 1e9:.4f}n", level(1 - bit)))
        points.append((f"{(time + edge / 2) * 1e9:.4f}n", level(bit)))
    return points


def driver_of(pin):
    for prefix in ("PRE_B", "RSEL_B", "WSEL", "WE", "WL", "DIN", "SAE"):
        if pin.startswith(prefix):
            return DRIVERS[prefix]
    raise KeyError(pin)


def format_pwl(name, node, points, per_line=4):
    if len(points) == 1:
        return [f"{name} {node} 0 {points[0][1]}"]
    pairs = [f"{time} {value}" for time, value in points]
    lines = [f"{name} {node} 0 PWL({' '.join(pairs[:per_line])}"]
    for first in range(per_line, len(pairs), per_line):
        lines.append("+ " + " ".join(pairs[first:first + per_line]))
    lines[-1] += ")"
    return lines


def driver_lines(cycles, timing=Timing(), ammeters=False):
    """Pin drivers from sources. With ammeters, a 0 V source between each
    driver's output and its pin measures the charge that the pin takes."""
    initial, changes = pin_events(cycles, timing)
    lines = []
    for pin in CONTROLS:
        node = pin.lower()
        cell, reason = driver_of(pin)
        output = f"drv_{node}" if ammeters else node
        lines.append(f"* {pin}, {cell.split('__')[1]} for {reason}")
        lines += format_pwl(f"Vsrc_{node}", f"src_{node}", pwl(initial[pin], changes[pin], timing.edge))
        lines.append(f"Rsrc_{node} src_{node} in_{node} {SOURCE_OHMS}")
        lines.append(f"Xdrv_{node} in_{node} 0 0 vdrv vdrv {output} {cell}")
        if ammeters:
            lines.append(f"Vpin_{node} {output} {node} 0")
    return lines


# Current from each driver into its column pin, positive into the pin
PIN_CURRENTS = tuple(f"i(vpin_{pin.lower()})" for pin in CONTROLS)


# The checkerboard driven by column_ctrl

COSIM_TOP = "tb/checkerboard_cosim.sv"
COSIM_BUILD = "$ROOT/build/cosim/checkerboard.vvp"

# Supply levels that the logic reads to choose its Liberty corner, and that
# corner for each range
SUPPLY_STEPS = (1.7, 1.9)
LOGIC_CORNERS = ("ss_n40C_1v60", "tt_025C_1v80", "ff_100C_1v95")


def logic_corner(vdd):
    """Liberty corner of the logic's SDF at a supply."""
    return LOGIC_CORNERS[sum(vdd > step for step in SUPPLY_STEPS)]


# d_cosim's output vector, in the order of the Verilog top's
LOGIC_PINS = (["PRE_B"] + WORD_LINES[::-1] + ["RSEL_B1", "RSEL_B0", "WE", "WSEL1", "WSEL0", "DIN", "SAE"])
LOGIC_FLAGS = ["q", "unknown"]

# column_ctrl's ports
LOGIC_INPUTS = ["clk", "rst_n", "cs", "we"] + [f"addr[{bit}]" for bit in range(4, -1, -1)] + [
    "din", "wl_in", "sae_in", "dout"]
LOGIC_OUTPUTS = {"PRE_B": "pre", "RSEL_B0": "rsel[0]", "RSEL_B1": "rsel[1]", "WE": "we_b",
                 "WSEL0": "wsel_b[0]", "WSEL1": "wsel_b[1]", "DIN": "din_b", "SAE": "sae_b",
                 **{line: f"wl_b[{row}]" for row, line in enumerate(WORD_LINES)}}


@dataclass(frozen=True)
class CosimTiming:
    """Times in seconds of the sequencer in the cosimulation top, which holds
    the same values in ns.

    Cycle 0 starts one period after time zero, and reset is held at first.
    wl_in follows the falling clock by wl_gap, longer than column_ctrl's guard
    chain at ss, so that WL is timed by wl_in at every corner. sae_in follows
    wl_in by t_ws less sae_lead, trimmed at tt so that t_ws holds at the pins.
    A write's wl_in lasts until after the clock rises, so that the logic ends
    WL. Each hand-off between the column and the logic takes handoff, because
    with a few ps ngspice accepts steps behind Icarus's time and the shim
    reports time reversal.

    d_cosim posts an output exactly logic_delay after Icarus made it only while
    ngspice's step is shorter than that delay. A longer step truncates the step
    and can post the output up to a step late, which moved one word-line edge
    142 ps at ss_cold, so logic_delay is twice the checkerboard's largest step.
    """
    reset_release: float = 2.0e-9
    command_setup: float = 2.5e-9
    wl_gap: float = 2.7e-9
    t_ws: float = T_WS
    sae_lead: float = 0.016e-9
    sae_width: float = 1.5e-9
    wl_after_sae: float = WL_AFTER_SAE
    write_wl_hold: float = 0.5e-9
    edge: float = 100e-12
    handoff: float = 100e-12
    logic_delay: float = 200e-12

    @property
    def read_wl_width(self):
        return self.t_ws + self.wl_after_sae


def logic_node(port):
    return port.replace("[", "_").replace("]", "")


def cosim_lines(timing=CosimTiming()):
    """d_cosim, its bridges and the pin drivers."""
    picoseconds = f"{timing.handoff * 1e12:g}p"
    edge = f"{timing.edge * 1e12:g}p"
    lines = [
        "* Control logic: column_ctrl and the checkerboard sequencer in Icarus. The",
        "* logic takes the SDF of the kit's Liberty corner nearest the supply, which",
        "* it reads from two bridges. fs_cold and sf_hot take the ss and ff Liberty,",
        "* the nearest that the kit has.",
        f'.model column_ctrl_logic d_cosim simulation="ivlng" sim_args=["{COSIM_BUILD}"]'
        f" delay={timing.logic_delay * 1e12:g}p",
    ]
    outputs = [f"d_{pin.lower()}" for pin in LOGIC_PINS] + [f"d_{flag}" for flag in LOGIC_FLAGS]
    steps = [f"d_supply_above_{step:g}".replace(".", "v") for step in SUPPLY_STEPS]
    lines += format_vector(f"Alogic [d_dout {' '.join(steps)}] [", outputs, "] column_ctrl_logic")
    for step, node in zip(SUPPLY_STEPS, steps):
        name = node[2:]
        lines += [f"A{name} [vdd] [{node}] {name}",
                  f".model {name} adc_bridge in_low={step:g} in_high={step:g}"
                  f" rise_delay={picoseconds} fall_delay={picoseconds}"]
    lines += [
        "",
        "* DOUT back into the logic",
        "Adout [dout] [d_dout] dout_bridge",
        f".model dout_bridge adc_bridge in_low={{vdd/2}} in_high={{vdd/2}}"
        f" rise_delay={picoseconds} fall_delay={picoseconds}",
        "",
        "* q and a flag that is high while any output of the logic is unknown",
        "Aflags [d_q d_unknown] [q unknown] flag_bridge",
        f".model flag_bridge dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}}"
        f" t_rise={edge} t_fall={edge}",
        "",
        f"* Control drivers, each fed through {SOURCE_OHMS} ohm (about an inv_4 output) from a bridge",
        "* that gives the complement of its pin. An unknown output gives an idle pin.",
        f".model pin_bridge dac_bridge out_low={{vdd}} out_high=0 out_undef={{vdd}}"
        f" t_rise={edge} t_fall={edge}",
    ]
    lines += format_vector("Apins [", [f"d_{pin.lower()}" for pin in LOGIC_PINS], "] [")
    lines += format_vector("+ ", [f"src_{pin.lower()}" for pin in LOGIC_PINS], "] pin_bridge")
    for pin in CONTROLS:
        node = pin.lower()
        cell, reason = driver_of(pin)
        lines.append(f"* {pin}, {cell.split('__')[1]} for {reason}")
        lines.append(f"Rsrc_{node} src_{node} in_{node} {SOURCE_OHMS}")
        lines.append(f"Xdrv_{node} in_{node} 0 0 vdrv vdrv {node} {cell}")
    return lines


def format_vector(head, nodes, tail, per_line=10):
    """Lines of a node list, continued with +."""
    groups = [" ".join(nodes[first:first + per_line]) for first in range(0, len(nodes), per_line)]
    lines = [head + groups[0]] + ["+ " + group for group in groups[1:]]
    lines[-1] += tail
    return lines


def sequence_events(cycles, timing=CosimTiming()):
    """Initial level and (time, level) changes of column_ctrl's inputs, as the
    cosimulation top's sequencer drives them, and the end of its last cycle."""
    requests = {port: [] for port in LOGIC_INPUTS if port != "dout"}
    initial = {port: 0 for port in requests}
    initial["clk"] = 1
    initial["rst_n"] = 0
    requests["rst_n"].append((timing.reset_release, 1))

    commands = [(1, int(cycle.kind == "write"), 2 * cycle.row + cycle.column, cycle.data)
                for cycle in cycles] + [(0, 0, 0, 0)]
    for index, (select, write, address, data) in enumerate(commands):
        start = (index + 1) * PERIOD
        for port, level in [("cs", select), ("we", write), ("din", data)] + [
                (f"addr[{bit}]", (address >> bit) & 1) for bit in range(5)]:
            requests[port].append((start - timing.command_setup, level))

    # Clock and strobes, from the lead-in cycle on
    sae_rise = timing.wl_gap + timing.t_ws - timing.sae_lead
    for index in range(len(commands) + 1):
        start = index * PERIOD
        fall = start + PERIOD / 2
        requests["clk"] += [(fall, 0), (start + PERIOD, 1)]
        writing = 0 < index <= len(cycles) and cycles[index - 1].kind == "write"
        if writing:
            wl_end = start + PERIOD + timing.write_wl_hold
        else:
            wl_end = fall + timing.wl_gap + timing.read_wl_width
        requests["wl_in"] += [(fall + timing.wl_gap, 1), (wl_end, 0)]
        requests["sae_in"] += [(fall + sae_rise, 1), (fall + sae_rise + timing.sae_width, 0)]

    changes = {}
    for port, events in requests.items():
        level, kept = initial[port], []
        for time, bit in sorted(events):
            if bit != level:
                kept.append((time, bit))
                level = bit
        changes[port] = kept
    return initial, changes, (len(commands) + 1) * PERIOD


def gates_node(port):
    """Deck node of a port of column_ctrl at transistor level. Its command
    inputs share names with column pins, so all but DOUT and q take a prefix."""
    return port if port in ("dout", "q") else f"logic_{logic_node(port)}"


def gates_lines(cycles, netlist, timing=CosimTiming()):
    """column_ctrl as transistors, its inputs from sources, its outputs into the pin drivers."""
    initial, changes, _ = sequence_events(cycles, timing)
    lines = [
        "* Control logic: column_ctrl as the kit's cells, on the driver supply",
        f".include {netlist}",
        "Xlogic " + " ".join(gates_node(port) for port in logic_ports()) + " vdrv 0 column_ctrl",
        "",
        "* Sequencer, the same as the cosimulation top's",
    ]
    for port, events in changes.items():
        node = gates_node(port)
        points = [("0", "{vdd}" if initial[port] else "0")]
        for time, bit in events:
            before, after = ("0", "{vdd}") if bit else ("{vdd}", "0")
            points.append((f"{(time - timing.edge / 2) * 1e9:.4f}n", before))
            points.append((f"{(time + timing.edge / 2) * 1e9:.4f}n", after))
        lines += format_pwl(f"Vseq_{logic_node(port)}", node, points)
    lines += ["", "* Control drivers, each an inverter fed by the logic's output cell"]
    for pin in CONTROLS:
        node = pin.lower()
        cell, reason = driver_of(pin)
        lines.append(f"* {pin}, {cell.split('__')[1]} for {reason}")
        lines.append(f"Xdrv_{node} {gates_node(LOGIC_OUTPUTS[pin])} 0 0 vdrv vdrv {node} {cell}")
    lines += ["", "* Unknown outputs cannot occur at transistor level",
              "Vunknown unknown 0 0"]
    return lines


def logic_ports():
    """column_ctrl's ports in the order of the converted subcircuit, less its supplies."""
    outputs = ["pre"] + [f"wl_b[{row}]" for row in range(ROWS - 1, -1, -1)] + [
        "rsel[1]", "rsel[0]", "we_b", "wsel_b[1]", "wsel_b[0]", "din_b", "sae_b", "q"]
    return LOGIC_INPUTS + outputs


def initial_conditions(state):
    lines = []
    for (row, column), bit in sorted(state.items()):
        cell = f"xcol.xr{row}c{column}"
        high, low = (f"{cell}.q", f"{cell}.qb") if bit else (f"{cell}.qb", f"{cell}.q")
        lines.append(f".ic v({high})={{vdd}} v({low})=0")
    return lines


@dataclass(frozen=True)
class Bench:
    """A whole-column bench. Its first cycle starts at start, and trailing idle
    cycles follow its last. logic is "sources", or "cosim" for column_ctrl in
    d_cosim."""
    name: str
    title: str
    cycles: tuple
    state: dict
    vectors: tuple
    max_step: float
    start: float = 0.0
    trailing: int = 0
    logic: str = "sources"
    pin_ammeters: bool = False
    first_read_counts: bool = False

    @property
    def output(self):
        return f"{self.name}.txt"

    @property
    def stop(self):
        return self.start + (len(self.cycles) + self.trailing) * PERIOD + 1e-9

    def cycle_start(self, index):
        return self.start + index * PERIOD


PIN_VECTORS = ("v(vdd)", "v(pre_b)", "v(dout)")

# The preamp's charge from VDD is what flows through its two loads, taken
# from the drop across them, because the drawn core's devices are renamed by
# the extraction. A replica of one load on a supply of its own gives R_D at
# the bench's corner.
PREAMP_OUTPUTS = ("v(xcol.xsa.xcore.po)", "v(xcol.xsa.xcore.pn)")
PREAMP_LOAD = {"W": 1.41, "L": 17.8}
LOAD_REPLICA = "i(vload_replica)"

# The bias string's head switch lies outside the drawn core
BIAS_CURRENTS = ("@m.xcol.xsa.xm34.msky130_fd_pr__pfet_01v8[id]",)

BENCHES = {
    "access": Bench("access", "assaysense access bench, whole column", tuple(access_cycles()),
                    access_state(), PIN_VECTORS + ("v(wl5)", "v(sae)"), 20e-12,
                    first_read_counts=True),
    "energy": Bench("energy", "assaysense read energy bench, whole column", tuple(access_cycles()),
                    access_state(),
                    PIN_VECTORS + ("v(wl5)", "i(vvdd)") + PREAMP_OUTPUTS + (LOAD_REPLICA,)
                    + BIAS_CURRENTS + PIN_CURRENTS, 20e-12, pin_ammeters=True),
    "checkerboard": Bench("checkerboard", "assaysense checkerboard bench, whole column, driven by column_ctrl",
                          tuple(checkerboard_cycles()), checkerboard_state(inverse=True),
                          PIN_VECTORS + tuple(f"v({line.lower()})" for line in WORD_LINES)
                          + ("v(sae)", "v(q)", "v(unknown)"),
                          100e-12, start=PERIOD, trailing=1, logic="cosim"),
}


def transient_lines(output, vectors, step, stop, max_step, rusage=False):
    """Closing lines of a deck: save the vectors, run the transient, write them out."""
    lines = ["", f".save {' '.join(vectors)}", "", ".control", "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames",
             f"tran {step} {stop} 0 {max_step * 1e12:.0f}p", f"wrdata {output} {' '.join(vectors)}"]
    if rusage:
        lines.append("rusage")
    return lines + [".endc", ".end"]


def deck(bench, timing=Timing(), column="netlist/column.spice",
         sense_amp="build/xschem/sense_amp.spice", generator="scripts/gen_benches.py",
         cosim_timing=CosimTiming(), gates=None):
    """Text of a whole-column deck. gates names a SPICE netlist of column_ctrl
    that takes the place of d_cosim in a bench driven by the logic."""
    title, cycles, state, vectors = bench.title, bench.cycles, bench.state, bench.vectors
    pins = " ".join(pin.lower() if pin != "VSS" else "0" for pin in PINS)
    lines = [
        title,
        f"* Generated by {generator}, do not edit",
        "",
        f".include {column}",
        f".include {sense_amp}",
        "",
        "* Supplies",
        "Vvdd vdd 0 {vdd}",
        "Vvdrv vdrv 0 {vdd}",
        "",
        "* Column",
        f"xcol {pins} column",
        "",
        "* DOUT load",
        f"Xload dout 0 0 vdrv vdrv dout_load {DOUT_LOAD[0]}",
        f"Cdout dout 0 {DOUT_LOAD[1]}",
        "",
    ]
    if bench.logic == "sources":
        lines += [f"* Control drivers, each fed through {SOURCE_OHMS} ohm (about an inv_4 output) from a source",
                  "* that is the complement of its pin"]
        lines += driver_lines(cycles, timing, ammeters=bench.pin_ammeters)
    elif gates:
        lines += gates_lines(cycles, gates, cosim_timing)
    else:
        lines += cosim_lines(cosim_timing)
    if LOAD_REPLICA in vectors:
        lines += [
            "",
            "* Replica of one preamp load, on a supply of its own",
            "Vload_replica load_replica 0 {vdd}",
            "Xload_replica load_replica 0 0 sky130_fd_pr__res_high_po"
            f" W={PREAMP_LOAD['W']} L={PREAMP_LOAD['L']}",
        ]
    lines += ["", "* Stored data"] + initial_conditions(state)
    if bench.first_read_counts:
        first = expected_reads(cycles, state)[0][1]
        lines += ["", "* DOUT starts opposite to the first read, so that the first read after",
                  "* power-up moves it and counts",
                  f".ic v(dout)={'0' if first else '{vdd}'}"]
    lines += transient_lines(bench.output, vectors, "10p", f"{bench.stop * 1e9:.1f}n",
                             bench.max_step, rusage=True)
    return "\n".join(lines) + "\n"
