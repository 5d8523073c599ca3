#!/usr/bin/env python3
"""Write the whole-column bench decks"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from assaysense import stimulus  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--t-ws-ns", type=float, default=stimulus.T_WS * 1e9,
                        help="WL pin to SAE pin at 50 %%, in ns (default %(default)g)")
    parser.add_argument("--out", default="benches", help="folder for the decks")
    parser.add_argument("--column", default="netlist/column.spice",
                        help="column netlist that the decks include")
    parser.add_argument("--sense-amp", default="build/xschem/sense_amp.spice",
                        help="sense amplifier netlist, a level above the drawn core")
    parser.add_argument("--gates", metavar="NETLIST",
                        help="SPICE netlist of column_ctrl that takes the place of d_cosim")
    parser.add_argument("benches", nargs="*", default=list(stimulus.BENCHES),
                        help="benches to write (default: all)")
    args = parser.parse_args()

    timing = stimulus.Timing(t_ws=args.t_ws_ns * 1e-9)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # Write one deck per bench
    for name in args.benches:
        if name not in stimulus.BENCHES:
            parser.error(f"unknown bench {name}")
        bench = stimulus.BENCHES[name]
        path = out / f"{name}.sp"
        path.write_text(stimulus.deck(bench, timing, column=args.column, sense_amp=args.sense_amp,
                                      gates=args.gates))
        logic = f", column_ctrl from {args.gates}" if args.gates and bench.logic != "sources" else ""
        print(f"gen_benches: wrote {path} ({len(bench.cycles)} cycles, t_WS {args.t_ws_ns} ns{logic})")


if __name__ == "__main__":
    main()
