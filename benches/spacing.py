#!/usr/bin/env python3
import json
import queue
import resource
import sys
import threading
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import divider  # noqa: E402
from waiquad import bench, digest, measure, mismatch, spacing, spice  # noqa: E402
from waiquad.spacing import MODULUS, PERIOD, PRESCALE, SWITCHED  # noqa: E402

STEPS = 96           # time points an input period
SEEDS = 30
FREQUENCY = 1 / PERIOD
LEAD = 1.0           # input periods the closing window runs before the edge it measures
OPENING_LEAD = 0.75  # and the opening window
TAIL = 0.15          # input periods a window runs after it
SETTLE = 0.25        # input periods the opening window runs after the select step
FIRST = MODULUS + 8  # input periods by which fdiv must have risen once
EARLY = 24           # input periods by which fdiv has risen in the runs so far (20.4 at tt)
STOP = (FIRST + PRESCALE * MODULUS + SWITCHED + 1) * PERIOD
SHORT_STOP = (EARLY + PRESCALE * MODULUS + SWITCHED + 1) * PERIOD
TOLERANCE = 0.03e-12  # windows against the whole run, and against windows started a period earlier
SELECT = ["00", "10", "11", "01"]  # phase select {x1, x0} in the order it steps

# A sample does not rerun the whole deck. Each of its four switched periods is taken from two
# windows of the flat deck, each started from the nominal run's node voltages before the edge it
# measures. The opening window holds the edge that opens the period, the fdiv edge and the select
# step, and the closing window the edge five input periods later. The bench fails unless the
# nominal windows reproduce the whole run and the worst sample's windows started one period
# earlier reproduce its own. The closing window needs a whole input period of lead, since at 0.75
# of a period it missed a nominal window at ff by 0.054 ps. The opening window at 0.75 of a period
# matched a whole period to 0.0001 ps at tt, ss, ss with wires doubled and ff, but at half a period
# it moved the worst sample by 0.027 ps at ss with wires doubled.
#
# The step is a whole fraction of the input period and every window starts on a time point of
# the whole run, so all runs share one grid locked to the input and the step error of a phase
# path is the same for the four phases. Hand runs of the worst sample (schematic) matched T/256
# within 0.014 ps at T/96 at tt, ss with wires doubled and ff, where T/64 was 0.2 ps off at ff and
# a 2 ps step off the input's grid missed a nominal window at 0.25 ps by 0.1 ps at tt.


def source(shift=0.0):
    sharpness = 2 * np.arctanh(0.8) / (2 * np.pi * FREQUENCY * divider.EDGE)
    return (f"bck ckin 0 v={{vdd}}/2*(1-tanh({sharpness:.6g}*cos({2 * np.pi * FREQUENCY:.9g}"
            f"*(time+{shift:.15g}))))")


def deck(c, title, lines, stop, step, control, initial=None, shift=0.0):
    netlist = "\n".join(lines)
    conditions = "\n".join(f".ic v({name})={value:.6g}" for name, value in (initial or {}).items())
    return f"""* spacing, {title}
.include {spice.header(c)}
vsup vsup 0 {{vdd}}
vdiv vdiv 0 {{vdd}}
{source(shift)}
{netlist}
{conditions}
.tran {step:.15g} {stop:.15g} 0 {step:.15g}
.meas tran vlast find v(xdiv.mux) at={0.999 * stop:.6g}
{control}
"""


def flat_netlist(c):
    """Bench lines and divider lines of the flat deck at N = 29 and DIV = 1, bits tied to rails."""
    texts = [Path(spice.netlist(c, divider.leaf_cells())).read_text()]
    texts += [(divider.SPICE / name).read_text() for name in ("prescaler.spice", "div.spice")]
    library = mismatch.subcircuits("\n".join(texts) + divider.DRIVER)
    top = divider.modulus_lines([MODULUS], [], c.vdd)
    if len(top) != 1:
        raise spice.SimulationError("modulus bits of a held N are not all tied to rails")
    bench_lines = mismatch.flatten(library, [line.strip() for line in divider.BENCH.strip().splitlines()])
    return bench_lines, mismatch.flatten(library, top)


class Runner:
    def __init__(self, c, bench_lines, divider_lines, steps=STEPS):
        self.c = c
        self.bench_lines = bench_lines
        self.divider_lines = divider_lines
        self.names = spacing.nodes(bench_lines + divider_lines)
        self.steps = steps
        self.step = PERIOD / steps
        self.level = c.vdd / 2
        self.windows = 0
        self.counting = threading.Lock()
        # Windows run in threads, each in a folder taken from this queue and put back when done
        self.folders = queue.SimpleQueue()
        for slot in range(1, spice.WORKERS + 1):
            self.folders.put(c.folder / "windows" / str(slot))

    def nominal(self, stop):
        saves = "\n".join("save " + " ".join(f"v({name})" for name in self.names[index:index + 20])
                          for index in range(0, len(self.names), 20))
        control = f""".control
set filetype=binary
{saves}
run
write nominal.raw
.endc
"""
        # Phase 2 of each divide-by-2 is held high and the others low for the operating point,
        # a state that holds with the input low at time zero. With the phases free the search
        # failed at ss once a slice's pull-up was weakened, and phase 1 high failed at ss with
        # wires doubled, since it fights the input.
        start = {f"xdiv.xpre.{name}{index}": self.c.vdd * (index == 2) for name in "ab" for index in range(1, 5)}
        folder = self.c.folder / "nominal"
        text = deck(self.c, "nominal", self.bench_lines + self.divider_lines, stop, self.step, control, start)
        spice.run(text, folder, "nominal", expected=["vlast"], minutes=20)
        wave = spacing.read_raw(folder / "nominal.raw", self.names)
        (folder / "nominal.raw").unlink()
        if wave["time"][-1] < 0.999 * stop:
            raise spacing.SpacingError(f"the whole run ended at {wave['time'][-1]:.4g} s")
        return wave

    def run_window(self, name, lines, initial, start, length, finer):
        with self.counting:
            self.windows += 1
        control = """.control
set wr_singlescale
set wr_vecnames
save v(xdiv.mux) v(fdiv) v(xdiv.xpre.x1) v(xdiv.xpre.x0)
run
wrdata wave.txt v(xdiv.mux) v(fdiv) v(xdiv.xpre.x1) v(xdiv.xpre.x0)
.endc
"""
        text = deck(self.c, name, self.bench_lines + lines, length, self.step / finer, control, initial, start)
        folder = self.folders.get()
        try:
            (folder / "wave.txt").unlink(missing_ok=True)
            spice.run(text, folder, "window", expected=["vlast"], minutes=5)
            wave = spice.read_wrdata(folder / "wave.txt", ["xdiv.mux", "fdiv", "xdiv.xpre.x1", "xdiv.xpre.x0"])
        finally:
            self.folders.put(folder)
        if wave["time"][-1] < 0.999 * length:
            raise spacing.SpacingError(f"{name} ended at {wave['time'][-1]:.4g} s of {length:.4g} s")
        wave["time"] = wave["time"] + start
        return wave

    def window(self, name, lines, initial, start, length, notes):
        """A window from a snapshot, on absolute time. One that stalls is run again at twice the
        points, with a line in notes."""
        try:
            return self.run_window(name, lines, initial, start, length, 1)
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error):
                raise
            notes.append(f"# {name} stalled, rerun at {2 * self.steps} points an input period")
            return self.run_window(name, lines, initial, start, length, 2)


def one_edge(wave, node, level, near, name):
    edges = spacing.crossings(wave["time"], wave[node], level)
    if edges.size != 1 or abs(edges[0] - near) > PERIOD / 4:
        raise spacing.SpacingError(f"{name}: {edges.size} rising edges of {node}, one near the whole run's expected")
    return edges[0]


def steps_taken(wave, level):
    """Select bits that cross level in the wave, as (bit, rising) pairs."""
    taken = []
    for bit in ("x1", "x0"):
        values = wave[f"xdiv.xpre.{bit}"]
        for rising in (True, False):
            taken += [(bit, rising)] * measure.crossings(wave["time"], values, level, rising).size
    return taken


def nominal_periods(runner, wave):
    """Four successive switched periods of the whole run after its first fdiv edge, ordered from
    the one that leaves select 00, each with the select step inside it and the spans and
    snapshots of its two windows."""
    time = wave["time"]
    fdiv = spacing.crossings(time, wave["fdiv"], runner.level)
    if fdiv.size == 0 or fdiv[0] > FIRST * PERIOD:
        raise spacing.SpacingError(f"fdiv has not risen within {FIRST} input periods")
    mux = spacing.crossings(time, wave["xdiv.mux"], runner.level)
    mux = mux[mux > fdiv[0]]
    starts = [index for index in spacing.switched_periods(mux, fdiv)
              if index + 1 < mux.size and mux[index + 1] + TAIL * PERIOD < time[-1]]
    if len(starts) < PRESCALE:
        raise spacing.SpacingError(f"{len(starts)} whole switched periods in the run, {PRESCALE} needed")

    periods = []
    for index in starts[:PRESCALE]:
        first, last = mux[index], mux[index + 1]
        state = "".join(str(int(np.interp(first, time, wave[f"xdiv.xpre.{bit}"]) > runner.level)) for bit in ("x1", "x0"))
        inside = (time > first) & (time < last)
        part = {name: values[inside] for name, values in wave.items()}
        taken = steps_taken(part, runner.level)
        if len(taken) != 1:
            raise spacing.SpacingError(f"phase select takes {len(taken)} steps in a switched period of the whole run")
        bit, rising = taken[0]
        values = part[f"xdiv.xpre.{bit}"]
        step = (measure.crossings(part["time"], values, runner.level, rising)[0] - first) / PERIOD
        opening = spacing.window_span(first, first, OPENING_LEAD, step + SETTLE, runner.step)
        closing = spacing.window_span(last, last, LEAD, TAIL, runner.step)
        clock = fdiv[(fdiv > first) & (fdiv < last)]
        if clock.size != 1:
            raise spacing.SpacingError(f"{clock.size} fdiv edges in a switched period of the whole run")
        period = {"select": state, "step": (bit, rising), "first": first, "last": last, "fdiv": clock[0],
                  "error": last - first - SWITCHED * PERIOD, "opening": opening, "closing": closing}
        for kind, (start, _) in (("opening", opening), ("closing", closing)):
            period[f"{kind}_initial"] = spacing.snapshot(wave, runner.names, start)
            period[f"{kind}_earlier"] = spacing.snapshot(wave, runner.names, start - PERIOD)
        periods.append(period)

    states = [period["select"] for period in periods]
    first = states.index("00") if "00" in states else -1
    if first < 0 or states[first:] + states[:first] != SELECT:
        raise spacing.SpacingError(f"phase select steps {' '.join(states)}, not {' '.join(SELECT)}")
    return periods[first:] + periods[:first]


def period_error(runner, period, name, lines, earlier):
    """Switched period minus five input periods. The opening window holds the edge that opens the
    period, fdiv and the select step, the closing window the edge that closes it. Also returns 1
    when the select stepped late and the notes of windows run again."""
    late = 0
    notes = []
    back = PERIOD if earlier else 0.0
    edges = []
    for kind, near in (("opening", period["first"]), ("closing", period["last"])):
        start, length = period[kind]
        initial = period[f"{kind}_earlier" if earlier else f"{kind}_initial"]
        wave = runner.window(f"{name} {kind}", lines, initial, start - back, length + back, notes)
        if kind == "opening" and not steps_taken(wave, runner.level):
            # The select register can miss its first safe window and step in the next one,
            # two input periods on, which still lies before the closing window starts.
            late += 1
            length = period["closing"][0] - start
            wave = runner.window(f"{name} {kind} to the closing window", lines, initial, start - back,
                                 length + back, notes)
        edges.append(one_edge(wave, "xdiv.mux", runner.level, near, f"{name} {kind}"))
        if kind == "opening":
            one_edge(wave, "fdiv", runner.level, period["fdiv"], f"{name} {kind}")
            taken = steps_taken(wave, runner.level)
            if taken != [period["step"]]:
                raise spacing.SpacingError(f"{name}: phase select steps {taken}, not {[period['step']]}")
    if spacing.counts(edges)[0] != SWITCHED:
        raise spacing.SpacingError(f"{name}: the switched period counts {spacing.counts(edges)[0]} input periods")
    return edges[1] - edges[0] - SWITCHED * PERIOD, late, notes


def sample(runner, periods, cases, earlier=False):
    """Errors of the four switched periods of each case (tag, lines), one array a case, and the
    periods whose select stepped late. Every period of every case is run in the thread pool; the
    notes are printed afterwards in the order of a serial run."""
    jobs = [(f"{tag} period {index}", lines, period)
            for tag, lines in cases for index, period in enumerate(periods, 1)]
    done = spice.each(lambda job: period_error(runner, job[2], job[0], job[1], earlier), jobs)
    for _, _, notes in done:
        for note in notes:
            print(note)
    errors = np.array([error for error, _, _ in done]).reshape(len(cases), len(periods))
    return list(errors), sum(late for _, late, _ in done)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    def options(parser):
        parser.add_argument("--samples", type=int, default=SEEDS, help="mismatch seeds, default 30")
        parser.add_argument("--record", help="JSON of the switched periods for the loop model")

    c, args = spice.bench_corner("spacing", "Divide-by-4 phase spacing of the Waiquad prescaler", options=options)
    if args.samples < 1:
        raise SystemExit("--samples must be 1 or more")
    if args.record:
        decks = digest.deck_paths(["prescaler.spice", "div.spice"])
        netlists = digest.digests(digest.cell_paths(divider.leaf_cells()) + decks)
    runner = Runner(c, *flat_netlist(c))

    # The whole run is first made for an early fdiv edge, and made again at full length only when
    # it lacks the four switched periods. Both have the same time points up to the shorter stop.
    stop = SHORT_STOP
    wave = runner.nominal(stop)
    try:
        periods = nominal_periods(runner, wave)
    except spacing.SpacingError as error:
        print(f"# whole run of {stop * 1e9:.2f} ns: {error}, run again to {STOP * 1e9:.2f} ns")
        stop = STOP
        wave = runner.nominal(stop)
        periods = nominal_periods(runner, wave)
    del wave
    whole_cpu = cpu_seconds()
    whole = np.array([period["error"] for period in periods])

    # NOMINAL WINDOWS
    (nominal,), _ = sample(runner, periods, [("nominal", runner.divider_lines)])
    reproduced = float(np.max(np.abs(nominal - whole)))
    if reproduced > TOLERANCE:
        raise spacing.SpacingError(f"nominal windows miss the whole run by {reproduced * 1e12:.3f} ps")

    # MISMATCH SAMPLES
    seeds = range(1, args.samples + 1)
    cases = [(f"seed {seed}", mismatch.with_offsets(runner.divider_lines, np.random.default_rng(seed))[0])
             for seed in seeds]
    errors, late = sample(runner, periods, cases)
    results = dict(zip(seeds, errors))
    worst_seed, error = spacing.worst_sample(results)
    worst = results[worst_seed]

    # SETTLING OF THE WORST SAMPLE
    lines, _ = mismatch.with_offsets(runner.divider_lines, np.random.default_rng(worst_seed))
    (earlier,), _ = sample(runner, periods, [(f"seed {worst_seed} earlier", lines)], earlier=True)
    settled = float(np.max(np.abs(earlier - worst)))
    if settled > TOLERANCE:
        raise spacing.SpacingError(f"windows started one input period earlier differ by {settled * 1e12:.3f} ps")

    spread = np.array(list(results.values()))
    cpu = cpu_seconds()
    print(f"# corner {c.name} ({c.process}, {c.vdd:g} V, {c.temp:g} C), wirex {c.wirex:g}, schematic, "
          f"{FREQUENCY / 1e9:g} GHz input, N = {MODULUS}, DIV = 1")
    print(f"# whole run {stop * 1e9:.2f} ns, step T/{STEPS} ({runner.step * 1e12:.3f} ps), windows on its grid")
    for kind, lead, span in (("opening", OPENING_LEAD, f"the switched period to {SETTLE:g} after the select step"),
                             ("closing", LEAD, f"its last edge to {TAIL:g} after it")):
        lengths = " ".join(f"{period[kind][1] / PERIOD:.2f}" for period in periods)
        print(f"# {kind} windows from {lead:g} input period before {span}, {lengths} input periods")
    print(f"# switched periods 1 to 4 leave phase select {', '.join(SELECT)}")
    print(f"# the select stepped in its second safe window in {late} of {PRESCALE * len(results)} sample periods")
    print(f"# nominal whole run {' '.join(f'{value * 1e12:+.3f}' for value in whole)} ps, "
          f"its windows {' '.join(f'{value * 1e12:+.3f}' for value in nominal)} ps")
    print(f"# seed {worst_seed} windows started one input period earlier: "
          f"{' '.join(f'{value * 1e12:+.3f}' for value in earlier)} ps")
    print(f"# sample sigma of each switched period: {' '.join(f'{value * 1e12:.3f}' for value in spread.std(axis=0, ddof=1))} ps"
          if len(results) > 1 else "# one sample")
    print(f"error_ps = {error * 1e12:.4f}")
    print(f"samples = {len(results)}")
    for index, value in enumerate(whole, 1):
        print(f"nominal_error_{index}_ps = {value * 1e12:.4f}")
    for index, value in enumerate(worst, 1):
        print(f"worst_error_{index}_ps = {value * 1e12:.4f}")
    print(f"worst_seed = {worst_seed}")
    print(f"window_error_ps = {reproduced * 1e12:.4f}")
    print(f"earlier_window_ps = {settled * 1e12:.4f}")
    print(f"sigma_one_fin_mv = {mismatch.SIGMA_ONE_FIN * 1e3:g}")
    print(f"# CPU: whole run {whole_cpu / 60:.2f} min, {runner.windows} windows {(cpu - whole_cpu) / 60:.2f} min")
    print(f"cpu_minutes = {cpu / 60:.2f}")

    # SAMPLES FOR THE HISTOGRAM (dev/spacing_histogram.py)
    samples = {"source": f"{' '.join(['python3', *sys.argv])}, corner {c.name}, wirex {c.wirex:g}, schematic",
               "nominal_ps": [float(value * 1e12) for value in whole],
               "samples_ps": {str(seed): [float(value * 1e12) for value in errors] for seed, errors in results.items()}}
    (Path(c.folder) / "samples.json").write_text(json.dumps(samples, indent=1) + "\n")

    if args.record:
        command = digest.command()
        spacing.Record(f"{command}, corner {c.name}, wirex {c.wirex:g}, schematic", c.name, c.wirex,
                       [float(value * 1e12) for value in whole], [float(value * 1e12) for value in worst],
                       int(worst_seed), error * 1e12, command, netlists).write(args.record)


if __name__ == "__main__":
    bench.run("spacing", main)
