"""The adder bench of the lead paper's method ("Design of New High-Performance Full Adder Using Hybrid-CMOS
Logic Style for High-Speed Applications", Section 4): the deck and the analysis of its waveforms.

    python -m ubmorph.study.adder deck sh              writes the deck of one template to standard output
    python -m ubmorph.study.adder analyse [FOLDER]     reads FOLDER/adder56.txt (FOLDER: $SIGNOFF_DIR by
                                                       default) and prints the figures

Each adder's inputs come through two kit inv_1 in series and each output drives four kit inv_1. One transient
steps through 57 input states that hold all 56 ordered transitions between the 8 states once.
"""
import os
import re
import sys
from bisect import bisect_left, bisect_right
from dataclasses import dataclass
from pathlib import Path

PERIOD = 2.5e-9          # s per input state
SLOPE = 20e-12           # s, 0 to 100% of the ideal sources that feed the first buffers
WAVES = "adder56.txt"
LOG = "run.log"          # the deck's output, where ngspice's rusage gives the run's elapsed time

# cell -> (subcircuit, pin order after the three inputs and the supplies)
CELLS = {
    "sh": [("cx", "ubm_sh__fa_cx_1", ("SUM", "COUT")), ("fa", "sky130_fd_sc_hd__fa_1", ("COUT", "SUM"))],
}
INPUTS = ("A", "B", "CIN")
OUTPUTS = ("SUM", "COUT")


class BenchError(Exception):
    pass


# INPUT SEQUENCE

def sequence():
    """57 states, as (A, B, CIN) numbers 0..7, that hold every ordered pair of different states once: an Euler
    circuit of the complete directed graph on 8 states, from state 0 (Hierholzer)."""
    left = {state: [other for other in range(8) if other != state] for state in range(8)}
    stack, circuit = [0], []
    while stack:
        state = stack[-1]
        if left[state]:
            stack.append(left[state].pop(0))
        else:
            circuit.append(stack.pop())
    circuit.reverse()
    return circuit


def bits(state):
    return {"A": state >> 2 & 1, "B": state >> 1 & 1, "CIN": state & 1}


def expected(state):
    a, b, c = (bits(state)[name] for name in INPUTS)
    return {"SUM": a ^ b ^ c, "COUT": (a & b) | (c & (a ^ b))}


# DECK

def deck(template):
    states = sequence()
    lines = [f"* adder56 bench, {template}: written by `python -m ubmorph.study.adder deck {template}`, not to be edited",
             "* each adder with its inputs through two kit inv_1 and four kit inv_1 on each output, and its own",
             "* supplies for the adder, the input buffers and the loads; 57 input states hold the 56 ordered",
             "* transitions between the 8 input states once",
             f".param period = {PERIOD:g}",
             f".param slope = {SLOPE:g}"]
    for name in INPUTS:
        points = [f"0 {{{bits(states[0])[name]}*vdd}}"]
        for index in range(1, len(states)):
            before, after = bits(states[index - 1])[name], bits(states[index])[name]
            if before != after:
                start = index * PERIOD
                points.append(f"{start:.6g} {{{before}*vdd}} {start + SLOPE:.6g} {{{after}*vdd}}")
        lines.append(f"V{name.lower()}_src {name.lower()}_src 0 PWL({' '.join(points)})")
    probes = []
    for tag, subcircuit, order in CELLS[template]:
        for supply in ("dut", "buf", "load"):
            lines.append(f"V{supply}_{tag} v{supply}_{tag} 0 {{vdd}}")
        for name in INPUTS:
            low = name.lower()
            lines.append(f"X{low}1_{tag} {low}_src 0 0 vbuf_{tag} vbuf_{tag} {low}1_{tag} sky130_fd_sc_hd__inv_1")
            lines.append(f"X{low}2_{tag} {low}1_{tag} 0 0 vbuf_{tag} vbuf_{tag} {low}_{tag} sky130_fd_sc_hd__inv_1")
            probes.append(f"v({low}_{tag})")
        outputs = " ".join(f"{name.lower()}_{tag}" for name in order)
        lines.append(f"Xdut_{tag} a_{tag} b_{tag} cin_{tag} 0 0 vdut_{tag} vdut_{tag} {outputs} {subcircuit}")
        for name in OUTPUTS:
            low = name.lower()
            for k in range(4):
                lines.append(f"X{low}l{k}_{tag} {low}_{tag} 0 0 vload_{tag} vload_{tag} {low}l{k}_{tag} "
                             "sky130_fd_sc_hd__inv_1")
            probes.append(f"v({low}_{tag})")
        probes.extend([f"i(vdut_{tag})", f"i(vbuf_{tag})"])
    stop = len(states) * PERIOD
    lines += [f".tran 1p {stop:.6g} 0 10p",
              ".control",
              "set num_threads=1",
              "run",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=9",
              f"wrdata {WAVES} {' '.join(probes)}",
              "rusage all",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# WAVEFORMS

def read_waves(path):
    """Columns of a wrdata file with one time column and a header of vector names."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"no waveforms at {path}: {error.strerror}") from error
    rows = text.split("\n")
    names = rows[0].split()
    if not names or names[0] != "time":
        raise BenchError(f"{path}: the first line does not name the columns, starting with time")
    columns = {name: [] for name in names}
    for number, row in enumerate(rows[1:], start=2):
        if not row.strip():
            continue
        fields = row.split()
        if len(fields) != len(names):
            raise BenchError(f"{path}: line {number} has {len(fields)} values for {len(names)} columns")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise BenchError(f"{path}: line {number} does not read as numbers") from error
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise BenchError(f"{path}: fewer than two time points")
    return columns


def segments(times, values, start, stop):
    """The wave's straight pieces inside [start, stop], as (t0, v0, t1, v1), cut by linear interpolation
    where a piece runs past either end."""
    first = max(1, bisect_left(times, start))
    last = min(len(times), bisect_right(times, stop) + 1)
    for index in range(first, last):
        t0, t1 = max(times[index - 1], start), min(times[index], stop)
        if t1 <= t0:
            continue
        v0 = values[index - 1] if t0 == times[index - 1] else value_at(times, values, t0)
        v1 = values[index] if t1 == times[index] else value_at(times, values, t1)
        yield t0, v0, t1, v1


def crossings(times, values, level, start, stop):
    """Times in [start, stop) at which the wave crosses level, by linear interpolation, with their sense
    (+1 rising, -1 falling)."""
    found = []
    for t0, v0, t1, v1 in segments(times, values, start, stop):
        if (v0 - level) * (v1 - level) < 0 or (v1 == level and v0 != level):
            t = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if start <= t < stop:
                found.append((t, 1 if v1 > v0 else -1))
    return found


def value_at(times, values, t):
    """Linear interpolation of the wave at time t."""
    if t <= times[0]:
        return values[0]
    if t >= times[-1]:
        return values[-1]
    hi = bisect_right(times, t)
    lo = hi - 1
    t0, t1 = times[lo], times[hi]
    return values[lo] + (values[hi] - values[lo]) * (t - t0) / (t1 - t0) if t1 > t0 else values[hi]


def mean_power(times, currents, vdd, start, stop):
    """Average power over [start, stop) drawn from a supply at vdd whose source current is given in
    ngspice's sense (negative while it delivers), by the trapezoid rule."""
    total = sum((i0 + i1) / 2 * (t1 - t0) for t0, i0, t1, i1 in segments(times, currents, start, stop))
    return -vdd * total / (stop - start)


# FIGURES

@dataclass
class Figures:
    delay: float          # s, worst over transitions and changing outputs
    delay_at: str         # the transition and output that set it
    settle: float         # s, worst last crossing of either output after the last input
    settle_at: str
    power: float          # W, adder plus input buffers
    pulse: float          # V, largest excursion of an output that should stay steady
    pulse_width: float    # s, time that pulse spends past 50%
    pulse_at: str
    wrong: int            # settled outputs that differ from the function

    @property
    def pdp(self):
        return self.delay * self.power


def figures(waves, tag, vdd, states=None, period=PERIOD):
    """The figures of one adder from its waves: v(a_TAG) ... v(cout_TAG), i(vdut_TAG), i(vbuf_TAG)."""
    states = states or sequence()
    times = waves["time"]
    need = [f"v({name.lower()}_{tag})" for name in INPUTS + OUTPUTS] + [f"i(vdut_{tag})", f"i(vbuf_{tag})"]
    missing = [name for name in need if name not in waves]
    if missing:
        raise BenchError(f"the waveforms lack {', '.join(missing)}")
    if times[-1] < len(states) * period - 1e-12:
        raise BenchError(f"the waveforms end at {times[-1]:.4g} s, before the last state ends "
                         f"at {len(states) * period:.4g} s")
    half = vdd / 2
    worst_delay, delay_at = None, ""
    worst_settle, settle_at = None, ""
    pulse, pulse_width, pulse_at = 0.0, 0.0, ""
    wrong = 0
    for index in range(1, len(states)):
        start, stop = index * period, (index + 1) * period
        before, after = states[index - 1], states[index]
        label = f"{before:03b}->{after:03b}"
        changed = [name for name in INPUTS if bits(before)[name] != bits(after)[name]]
        last_input = None
        for name in changed:
            wave = waves[f"v({name.lower()}_{tag})"]
            found = crossings(times, wave, half, start, stop)
            if not found:
                raise BenchError(f"{tag}: input {name} does not cross 50% in {label}")
            last_input = found[-1][0] if last_input is None else max(last_input, found[-1][0])
        for name in OUTPUTS:
            wave = waves[f"v({name.lower()}_{tag})"]
            old, new = expected(before)[name], expected(after)[name]
            found = [t for t, sense in crossings(times, wave, half, start, stop) if t >= last_input]
            settled = value_at(times, wave, stop - 1e-12) > half
            if settled != bool(new):
                wrong += 1
            if found:
                settle = found[-1] - last_input
                if worst_settle is None or settle > worst_settle:
                    worst_settle, settle_at = settle, f"{label} {name}"
            if old != new:
                if not found:
                    continue
                delay = found[-1] - last_input
                if worst_delay is None or delay > worst_delay:
                    worst_delay, delay_at = delay, f"{label} {name}"
            else:
                rail = vdd * old
                height, width = 0.0, 0.0
                for t0, v0, t1, v1 in segments(times, wave, start, stop):
                    height = max(height, abs(v1 - rail))
                    past0, past1 = (v0 > half) != bool(old), (v1 > half) != bool(old)
                    if past0 and past1:
                        width += t1 - t0
                    elif past0 != past1:
                        cross = t0 + (half - v0) * (t1 - t0) / (v1 - v0)
                        width += (cross - t0) if past0 else (t1 - cross)
                if height > pulse:
                    pulse, pulse_width, pulse_at = height, width, f"{label} {name}"
    if worst_delay is None:
        raise BenchError(f"{tag}: no output changed in any transition")
    end = len(states) * period
    power = (mean_power(times, waves[f"i(vdut_{tag})"], vdd, period, end)
             + mean_power(times, waves[f"i(vbuf_{tag})"], vdd, period, end))
    return Figures(worst_delay, delay_at, worst_settle, settle_at, power, pulse, pulse_width, pulse_at, wrong)


def elapsed(path):
    """Seconds from ngspice's start to the end of the run, as its 'rusage all' prints them."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"no simulator log at {path}: {error.strerror}") from error
    found = re.findall(r"Total elapsed time \(seconds\) = *([0-9.eE+-]+)", text)
    if not found:
        raise BenchError(f"{path} gives no elapsed time")
    return float(found[-1])


def report(waves, vdd, template="sh"):
    """The printed figures of both adders, each as 'name = number', and their ratios to the kit's fa_1."""
    cells = CELLS[template]
    results = {tag: figures(waves, tag, vdd) for tag, _, _ in cells}
    lines = []
    for tag, subcircuit, _ in cells:
        result = results[tag]
        lines += [f"* {subcircuit}: delay set by {result.delay_at}, settling by {result.settle_at}, "
                  f"largest pulse on {result.pulse_at or 'no output'}",
                  f"{tag}_delay_ps = {result.delay * 1e12:.2f}",
                  f"{tag}_settle_ps = {result.settle * 1e12:.2f}",
                  f"{tag}_power_uw = {result.power * 1e6:.3f}",
                  f"{tag}_pdp_fj = {result.pdp * 1e15:.3f}",
                  f"{tag}_pulse_v = {result.pulse:.3f}",
                  f"{tag}_pulse_ps = {result.pulse_width * 1e12:.1f}",
                  f"{tag}_wrong = {result.wrong}"]
    return lines + ratios(results["cx"], results["fa"])


def ratios(ours, kit):
    """Our adder's figures over the kit's, each as 'name = number'. The pulse ratio compares the largest
    excursions of a steady output; a kit adder without one leaves it undefined, which is an error."""
    if kit.pulse <= 0:
        raise BenchError("the kit's adder has no pulse on a steady output, so the pulse ratio is undefined")
    return [f"delay_ratio = {ours.delay / kit.delay:.4f}",
            f"settle_ratio = {ours.settle / kit.settle:.4f}",
            f"power_ratio = {ours.power / kit.power:.4f}",
            f"pdp_ratio = {ours.pdp / kit.pdp:.4f}",
            f"pulse_ratio = {ours.pulse / kit.pulse:.4f}"]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 2 and argv[0] == "deck" and argv[1] in CELLS:
        sys.stdout.write(deck(argv[1]))
        return 0
    if argv[:1] == ["analyse"] and len(argv) <= 2:
        folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("error: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            print("error: SIGNOFF_VDD is not set to a number", file=sys.stderr)
            return 2
        try:
            lines = report(read_waves(Path(folder) / WAVES), vdd)
            lines.append(f"sim_seconds = {elapsed(Path(folder) / LOG):.1f}")
        except BenchError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        return 0
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
