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
    t_ws: float = 0.35e-9
    sae_lead: float = 3e-12
    sae_width: float = 1.0e-9
    read_wl_width: float = 1.5e-9
    write_wl_width: float = 3.6e-9
    write_hold: float = 0.3e-9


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


def driver_lines(cycles, timing=Timing()):
    initial, changes = pin_events(cycles, timing)
    lines = []
    for pin in CONTROLS:
        node = pin.lower()
        cell, reason = driver_of(pin)
        lines.append(f"* {pin}, {cell.split('__')[1]} for {reason}")
        lines += format_pwl(f"Vsrc_{node}", f"src_{node}", pwl(initial[pin], changes[pin], timing.edge))
        lines.append(f"Rsrc_{node} src_{node} in_{node} {SOURCE_OHMS}")
        lines.append(f"Xdrv_{node} in_{node} 0 0 vdrv vdrv {node} {cell}")
    return lines


def initial_conditions(state):
    lines = []
    for (row, column), bit in sorted(state.items()):
        cell = f"xcol.xr{row}c{column}"
        high, low = (f"{cell}.q", f"{cell}.qb") if bit else (f"{cell}.qb", f"{cell}.q")
        lines.append(f".ic v({high})={{vdd}} v({low})=0")
    return lines


@dataclass(frozen=True)
class Bench:
    name: str
    title: str
    cycles: tuple
    state: dict
    vectors: tuple
    max_step: float

    @property
    def output(self):
        return f"{self.name}.txt"

    @property
    def stop(self):
        return len(self.cycles) * PERIOD + 1e-9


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
                    access_state(), PIN_VECTORS + ("v(wl5)", "v(sae)"), 20e-12),
    "energy": Bench("energy", "assaysense read energy bench, whole column", tuple(access_cycles()),
                    access_state(),
                    PIN_VECTORS + ("v(wl5)", "i(vvdd)") + PREAMP_OUTPUTS + (LOAD_REPLICA,)
                    + BIAS_CURRENTS, 20e-12),
    "checkerboard": Bench("checkerboard", "assaysense checkerboard bench, whole column",
                          tuple(checkerboard_cycles()), checkerboard_state(inverse=True),
                          PIN_VECTORS + tuple(f"v({line.lower()})" for line in WORD_LINES),
                          100e-12),
}


def deck(bench, timing=Timing(), column="netlist/column.spice",
         sense_amp="build/xschem/sense_amp.spice", generator="scripts/gen_benches.py"):
    """Text of a whole-column deck."""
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
        f"* Control drivers, each fed through {SOURCE_OHMS} ohm (about an inv_4 output) from a source",
        "* that is the complement of its pin",
    ]
    lines += driver_lines(cycles, timing)
    if LOAD_REPLICA in vectors:
        lines += [
            "",
            "* Replica of one preamp load, on a supply of its own",
            "Vload_replica load_replica 0 {vdd}",
            "Xload_replica load_replica 0 0 sky130_fd_pr__res_high_po"
            f" W={PREAMP_LOAD['W']} L={PREAMP_LOAD['L']}",
        ]
    lines += ["", "* Stored data"] + initial_conditions(state)
    lines += [
        "",
        f".save {' '.join(vectors)}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 10p {bench.stop * 1e9:.1f}n 0 {bench.max_step * 1e12:.0f}p",
        f"wrdata {bench.output} {' '.join(vectors)}",
        "rusage",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
