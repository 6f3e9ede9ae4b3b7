import os
import re
import resource
import subprocess
import sys
import threading
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from dilrelax.errors import MeasurementError
from dilrelax.waveform import crossings, period_duty, period_window, read_table

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

TARGET_HZ = {0: 1.0e6, 1: 8.0e6}
# loop time constant 2 C_INT/G_M on each range, and the whole periods of a measurement window,
# an even count so that the chopper's long and short periods cancel inside it
TAU = {0: 2e-6, 1: 0.25e-6}
WINDOW_PERIODS = {0: 6, 1: 10}
# the bias and the first change-overs take about 1 us after EN before the loop starts to settle
SETTLE = {0: 0.2e-6 + 1e-6 + 5 * TAU[0], 1: 0.2e-6 + 1e-6 + 5 * TAU[1]}
STEP = 10e-9
# a 10 ns step in the smooth part of a period now and then took a Newton iterate to a NaN
# (see benches/options.spice)
MAX_STEP = 2e-9

EXTENSIONS = 4


class SimulationError(RuntimeError):
    pass


class ClockStopped(MeasurementError):
    """Fewer whole periods than a window needs; carries the record for a duty reading."""

    def __init__(self, message, table, level):
        super().__init__(message)
        self.table = table
        self.level = level


@dataclass
class Conditions:
    """Where one transient of the whole oscillator runs."""

    code: int = 64
    range_high: int = 0
    temp: float | None = None
    vdd: float | None = None
    vref: float | None = None
    enable_at: float = 0.2e-6
    ramp: float = 1e-9
    extra: list = field(default_factory=list)
    replace: dict = field(default_factory=dict)


def corner_header():
    """Header and cell netlist, from signoff or from a block-bench corner file."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        return Path(header), Path(netlist)
    corner = os.environ.get("DILRELAX_CORNER", "tt")
    return ROOT / "benches/models" / f"{corner}.spice", None


def corner_value(name, default):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        models = corner_header()[0].read_text()
        match = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", models)
        return float(match.group(1)) if match else default
    return float(value)


def replace_file(path, text):
    """Writes a file whole, so that an ngspice run started beside it never reads it half written."""
    partial = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}")
    partial.write_text(text)
    os.replace(partial, path)


class Bench:
    """Writes and runs ngspice decks around the top cell in one run folder."""

    def __init__(self, folder=None, overrides=None):
        self.folder = Path(folder or os.environ.get("SIGNOFF_DIR") or os.environ.get("DILRELAX_DIR")
                           or ROOT / "build/oscillator").resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        # cell netlists changed for a sensitivity run, written beside the decks
        self.overrides = {}
        for cell, text in (overrides or {}).items():
            path = self.folder / f"{cell}.override.spice"
            replace_file(path, text)
            self.overrides[cell] = path
        init = (KIT / "libs.tech/ngspice/.spiceinit").read_text()
        init = init.replace("$PDK_ROOT/$PDK", str(KIT))
        replace_file(self.folder / ".spiceinit", init + "\nset num_threads=1\n")
        self.header, self.netlist = corner_header()
        # mismatch corners outside signoff draw from a fixed seed, the same in every deck of the run
        self.seed = os.environ.get("DILRELAX_SEED")
        if self.netlist is None and "mismatch" in self.header.name and not self.seed:
            raise SimulationError(f"{self.header.name} needs DILRELAX_SEED")
        self.vdd_nominal = corner_value("vdd", 1.2)
        self.vref_nominal = corner_value("vref", 0.6)

    def includes(self):
        lines = [f".include {self.header}"]
        if self.netlist is None and self.seed:
            lines.append(f".option seed={int(self.seed)}")
        if self.netlist is not None:
            if self.overrides:
                raise SimulationError("cell overrides apply to block-bench corners only")
            lines.append(f".include {self.netlist}")
        else:
            for cell in sorted((ROOT / "build/netlist").glob("*.spice")):
                lines.append(f".include {self.overrides.get(cell.stem, cell)}")
        # the timing core as drawn and extracted where a run outside signoff names one, else its schematic
        core = os.environ.get("DILRELAX_CORE") if self.netlist is None else None
        lines.append(f".include {core or ROOT / 'spice/core.spice'}")
        return lines

    def stimulus(self, conditions):
        lines = []
        if conditions.temp is not None:
            lines.append(f".temp {conditions.temp}")
        if conditions.vdd is not None:
            lines.append(f".param vdd={conditions.vdd}")
        if conditions.vref is not None:
            lines.append(f".param vref={conditions.vref}")
        enable = conditions.enable_at if conditions.enable_at is not None else 0.0
        lines.append(f".param code={conditions.code} range_high={conditions.range_high} "
                     f"enable_at={enable:.6g} ramp={conditions.ramp:.6g}")
        text = (ROOT / "benches/stimulus.spice").read_text().replace("$ROOT", str(ROOT))
        stimulus = text.splitlines()
        for old, new in conditions.replace.items():
            hits = [number for number, line in enumerate(stimulus) if line.startswith(old)]
            if len(hits) != 1:
                raise SimulationError(f"stimulus has {len(hits)} lines starting with '{old}'")
            stimulus[hits[0]] = new
        return lines + stimulus + list(conditions.extra)

    def deck(self, name, conditions, saves):
        deck = [f"dilrelaxclock {name}"] + self.includes() + self.stimulus(conditions)
        deck += (ROOT / "benches/options.spice").read_text().splitlines()
        deck += [f".save {' '.join(saves)}", ".end"]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(deck) + "\n")
        return path

    def session(self, name, conditions, saves):
        return Session(self, name, conditions, saves)


class Session:
    """One ngspice process in pipe mode: a transient that stops, is altered and resumes."""

    MARK = "dilrelax_command_done"
    LENGTH = 500e-6

    def __init__(self, bench, name, conditions, saves):
        self.bench = bench
        self.name = name
        self.conditions = conditions
        self.saves = list(saves)
        self.time = 0.0
        self.parts = 0
        self.table = None
        deck = bench.deck(name, conditions, self.saves)
        self.log = open(bench.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)], cwd=bench.folder, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("set num_threads=1")
        self.command("set wr_singlescale")
        self.command("set wr_vecnames")
        # steps of a few femtoseconds occur at the edges, so time needs more than the default digits
        self.command("set numdgt=12")

    def command(self, text):
        self.process.stdin.write(f"{text}\necho {self.MARK}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.close()
                raise SimulationError(f"{self.name}: ngspice stopped during '{text}'")
            self.log.write(line)
            if line.strip() == self.MARK:
                break
            lines.append(line)
        output = "".join(lines)
        stalled = re.search(r"timestep too small.*", output, re.I)
        if stalled or re.search(r"^error|fatal", output, re.I | re.M):
            self.close()
            reason = stalled.group(0) if stalled else "error"
            raise SimulationError(f"{self.name}: ngspice failed during '{text}': {reason}")
        return output

    def run_until(self, stop, step):
        """Runs (or resumes) the transient to time stop."""
        self.command("delete all")
        self.command(f"stop when time > {stop:.6g}")
        if self.parts == 0:
            # the stop breakpoints end each part, so the analysis itself runs long
            output = self.command(f"tran {step:.4g} {self.LENGTH:.6g} 0 {MAX_STEP:.4g}")
            temp = self.conditions.temp
            if temp is not None and f"TEMP = {float(temp):.6f}" not in output:
                raise SimulationError(f"{self.name}: the log does not show a run at {temp} C")
        else:
            self.command("resume")
        self.parts += 1
        self.time = stop
        table = self.bench.folder / f"{self.name}.{self.parts}.txt"
        self.command(f"wrdata {table} {' '.join(self.saves)}")
        self.table = table
        return table

    def run_periods(self, start, count, level, period, clock="v(clk_out)"):
        """Runs on until count whole periods of the clock begin at or after start; returns the table.
        period is a first guess, which the edges seen so far correct."""
        stop = max(self.time, start) + (count + 1.2) * period
        for _ in range(EXTENSIONS):
            table = self.run_until(stop, STEP)
            data = read_table(table, [clock])
            rising, _ = crossings(data["time"], data[clock], level)
            edges = rising[rising >= start]
            if edges.size >= count + 1:
                return table
            if edges.size >= 2:
                period = max(period, float(np.mean(np.diff(edges))))
            stop = self.time + (count + 1.5 - edges.size) * period
        raise MeasurementError(
            f"{self.name}: {max(edges.size - 1, 0)} whole periods after {start:g} s by {self.time:g} s, "
            f"{count} were wanted")

    def set_code(self, old, new, vdd):
        """Moves the TRIM pins from one code to another, bit by bit, with 1 ns edges."""
        for bit in range(7):
            before = vdd if (old >> bit) & 1 else 0.0
            after = vdd if (new >> bit) & 1 else 0.0
            if before != after:
                self.set_source(f"vtrim{bit}", before, after)

    def set_source(self, name, old, new, edge=1e-9):
        """Moves a bench source from old to new with a 1 ns edge, starting now."""
        start = self.time + 1e-9
        self.command(f"alter @{name}[pwl] = [ 0 {old} {start:.6g} {old} {start + edge:.6g} {new} ]")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.wait(timeout=60)
        self.log.close()


def frequency(table, start, stop, level):
    data = read_table(table, ["v(clk_out)"])
    return period_duty(data["time"], data["v(clk_out)"], level, start, stop)


def error_pct(measured_hz, range_high):
    return 100.0 * (measured_hz / TARGET_HZ[range_high] - 1.0)


def settled_run(name, conditions, length, saves=("v(clk_out)",), folder=None, overrides=None):
    """One transient from power-up to length; returns the table it wrote and the bench."""
    def work(bench):
        session = bench.session(name, conditions, list(saves))
        try:
            return session.run_until(length, STEP), bench
        finally:
            session.close()
    return work(Bench(folder, overrides))


def windowed_run(name, conditions, settle, windows=1, saves=("v(clk_out)",), folder=None, overrides=None):
    """Settles to settle after power-up, then records windows of WINDOW_PERIODS whole periods back to
    back. Returns the data, the PeriodStats of each window, the start of each and the bench."""
    bench = Bench(folder, overrides)
    count = WINDOW_PERIODS[conditions.range_high]
    level = (conditions.vdd or bench.vdd_nominal) / 2
    session = bench.session(name, conditions, list(saves))
    try:
        progress(f"{name}: code {conditions.code}, settling to {settle * 1e6:.2f} us")
        table = session.run_until(settle, STEP)
        progress(f"{name}: {windows} window(s) of {count} periods")
        try:
            table = session.run_periods(settle, windows * count, level, 1.05 / TARGET_HZ[conditions.range_high])
        except MeasurementError as error:
            raise ClockStopped(str(error), session.table, level) from None
    finally:
        session.close()
    data = read_table(table, list(saves))
    rising, _ = crossings(data["time"], data["v(clk_out)"], level)
    edges = rising[rising >= settle]
    starts = [float(edges[index * count]) for index in range(windows)]
    stats = [period_window(data["time"], data["v(clk_out)"], level, start, count) for start in starts]
    return data, stats, starts, bench


def progress(text):
    """A line on standard error as each step starts, so that a long run shows where it is."""
    print(text, file=sys.stderr, flush=True)


POLL_S = 15


def in_parallel(*calls):
    """Runs independent transients, one ngspice process each, and returns their results in order.
    The first starts at once; each next one starts when the one before has ended or when the
    machine has an idle core, so that under signoff's eight benches at a time they run one after
    the other, and at the end of a run, when cores fall idle, side by side. The results are the
    same either way. Put the longest first. An error is raised after every started run has ended,
    and stops the runs not started yet."""
    results, errors, threads = [None] * len(calls), [], []

    def start(index):
        def work():
            try:
                results[index] = calls[index]()
            except BaseException as error:
                errors.append(error)
        thread = threading.Thread(target=work)
        thread.start()
        threads.append(thread)

    for index in range(len(calls)):
        while index and not errors:
            alive = [thread for thread in threads if thread.is_alive()]
            if not alive or (os.cpu_count() or 1) - os.getloadavg()[0] >= 1.5:
                break
            alive[0].join(POLL_S)
        if errors:
            break
        start(index)
    for thread in threads:
        thread.join()
    if errors:
        raise errors[0]
    return results


def run(main):
    """Runs a bench's main() and reports on standard error the CPU time its ngspice runs took."""
    status = main()
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu time of the simulations: {usage.ru_utime + usage.ru_stime:.1f} s", file=sys.stderr)
    return status
