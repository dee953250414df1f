import argparse
import math
import re
import sys
from pathlib import Path

import paper

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "transitions.sp"
WAVEFORM = "transitions.txt"

STATE_S = 50e-9
EDGE_S = 0.25e-9
SHOWN = 10

USAGE = """\
Under signoff, as a command bench (corner, seed, models, netlist and folder come from SIGNOFF_*):
  python3 benches/transitions.py sumplace__fa_hybrid26t_1

On any netlist that defines the cell, with the kit's models from $PDK_ROOT, and with
the kit's mismatch models and one seed:
  python3 benches/transitions.py sumplace__fa_hybrid26t_1 --netlist build/extracted/sumplace__fa_hybrid26t_1.spice \\
      --corner ss_100C_1v60 --seed 7 --out build/transitions/sumplace__fa_hybrid26t_1/ss_100C_1v60/7

Figures go to stdout as 'name = number'.
"""


def state_sequence(count=8):
    """Input states from 0 back to 0 that take each ordered pair of different states once."""
    unused = {state: [other for other in range(count) if other != state] for state in range(count)}
    stack, walk = [0], []
    while stack:
        state = stack[-1]
        if unused[state]:
            stack.append(unused[state].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


def bits(state):
    """The levels of A, B and CIN in a state, A as its highest bit."""
    return tuple((state >> shift) & 1 for shift in (2, 1, 0))


def label(state):
    return "".join(str(bit) for bit in bits(state))


def source_lines(states, vdd):
    """One PWL source per input; each changes at the start of a state and holds to its end."""
    lines = []
    for position, name in enumerate(paper.INPUTS):
        levels = [bits(state)[position] for state in states]
        points = [(0.0, levels[0])]
        for k in range(1, len(levels)):
            if levels[k] != levels[k - 1]:
                start = k * STATE_S
                points += [(start, levels[k - 1]), (start + EDGE_S, levels[k])]
        points.append((len(states) * STATE_S, levels[-1]))
        pairs = " ".join(f"{when * 1e9:.4f}n {level * vdd:g}" for when, level in points)
        lines.append(f"v{name} {name}_source 0 pwl({pairs})")
    return lines


def write_deck(cell, preamble, folder, states, vdd):
    title, *body = DECK.read_text().splitlines(keepends=True)
    text = "".join(body)
    for mark, value in (("ADDER", paper.adder_block()), ("CELL", cell),
                        ("SOURCES", "\n".join(source_lines(states, vdd))),
                        ("STOP", f"{len(states) * STATE_S * 1e9:g}n")):
        text, count = re.subn(rf"\b{mark}\b", lambda _: value, text)
        if count != 1:
            raise paper.BenchError(f"{DECK} names {mark} {count} times, not once")
    return paper.write_run_deck(Path(folder) / DECK.name, title, preamble, text)


def judge(record, states, vdd):
    """Wrong outputs at the end of each state, each output's lowest 1 and highest 0, and the latest crossing."""
    times = record["time"]
    half = vdd / 2
    latest = 0.0
    for name in paper.OUTPUTS:
        for when, _ in paper.crossings(times, record[name], half):
            latest = max(latest, when - math.floor(when / STATE_S) * STATE_S)
    # Each state is judged by the levels applied to it, not by those at the
    # pins, which a fighting cell can pull part of the way.
    ends = [((k + 1) * STATE_S, bits(state)) for k, state in enumerate(states)]
    misses, lowest_one, highest_zero = paper.sample_outputs(record, half, ends)
    wrong = []
    for name, when, value in misses:
        k = round(when / STATE_S) - 1
        wrong.append((name, label(states[k - 1]) if k else "start", label(states[k]), when, value))

    figures = {"wrong_outputs": len(wrong), "latest_crossing_ns": latest * 1e9}
    for name in paper.OUTPUTS:
        figures[f"{name}_lowest_one_pct"] = 100 * lowest_one[name] / vdd
        figures[f"{name}_highest_zero_pct"] = 100 * highest_zero[name] / vdd
    return figures, wrong


def arguments(argv):
    parser = argparse.ArgumentParser(
        description="One full adder through every ordered pair of its input states, at one corner.",
        epilog=USAGE, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("cell", help="subcircuit name of the adder")
    parser.add_argument("--netlist", help="netlist that defines the cell, for a run outside signoff")
    parser.add_argument("--corner", help="with --netlist: a corner of the limits file, such as ss_100C_1v60")
    parser.add_argument("--seed", type=int, help="with --netlist: the kit's mismatch models, with this seed")
    parser.add_argument("--limits", default=str(paper.LIMITS), help="with --netlist: the corners")
    parser.add_argument("--models", help="with --netlist: the kit's sky130.lib.spice (default: under $PDK_ROOT)")
    parser.add_argument("--out", help="with --netlist: run folder")
    return parser.parse_args(argv)


def main(argv=None, ngspice="ngspice"):
    options = arguments(argv)
    states = state_sequence()
    try:
        if options.seed is not None and options.netlist is None:
            raise paper.BenchError("--seed is for runs outside signoff, which set their own")
        folder, vdd, preamble = paper.setup(options, options.seed)
        deck = write_deck(options.cell, preamble, folder, states, vdd)
        log = paper.run_ngspice(deck, folder, [WAVEFORM], ngspice)
        paper.check_log(log, f"{deck.stem}.log")
        record = paper.read_run(Path(folder) / WAVEFORM, len(states) * STATE_S)
        figures, wrong = judge(record, states, vdd)
    except (paper.BenchError, OSError, ValueError) as error:
        print(f"transitions.py: {options.cell}: {error}", file=sys.stderr)
        return 1

    for name, previous, state, when, value in wrong[:SHOWN]:
        print(f"wrong output: {name} at {value:.3f} V after {previous} to {state}, at {when * 1e9:.1f} ns")
    paper.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
