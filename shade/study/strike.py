# ----------------------------------------------------------------------------
# strike.py : particle strikes on a held latch
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from shade.characterise import deck
from shade.characterise.measure import MeasureError, read_waveforms
from shade.characterise.run import RunError, Task, ngspice_seconds, run
from shade.study import production
from shade.study.defects import OPEN_NET

RISE_S            = 5e-12
FALL_S            = 20e-12
PULSE_SPAN_S      = 200e-12    # tail beyond it holds e^-10 of the charge
FINE_POINTS       = 200
COARSE_TIMES_PS   = (0, 1, 2.5, 4.5, 7, 10, 14, 19, 25, 33, 43, 56, 72, 92, 118, 150, 200)
CHARGE_TOLERANCE  = 0.02
EARLY_NS          = 2.0
LITERAL_SETTLE_NS = 1000.0
LITERAL_WINDOW_NS = 1000.0
FAST_WINDOW_NS    = 100.0
OPEN_WINDOW_NS    = 1000.0
LEAD_NS           = 1.0        # quiet time before a strike from the settled state
END_MARGIN_NS     = 0.01
LITERAL_STEP_NS   = 1.0        # largest time step of the literal method
FAST_STEP_NS      = 50.0       # PWL corners still force steps at every edge and strike point
SETTLE_OPTIONS    = "trtol=7"  # ngspice's default truncation factor, against 1 in the characteriser
POLARITIES        = ("positive", "negative")
SETTLED           = "settled.txt"
RAMP_NS           = 200.0
RAMP              = re.compile(r"^ramp (\S+) (\S+)\s*$", re.M)

# What ngspice writes when one transient of a control block stops short and the
# measurements after it find no data; the block then goes on with the next run.
STALL_LINES = re.compile(r"^\s*(doAnalyses: TRAN:\s+Timestep too small.*"
                         r"|tran simulation\(s\) aborted"
                         r"|Error: measure\s+(early|final)\s+find\(AT\) : out of interval"
                         r"|Error: &(early|final|injected): no such variable\.)\s*$", re.I)


class StrikeError(MeasureError):
    pass


class Stalled(StrikeError):
    pass


# ---------------------------------------------------------------- methods

@dataclass(frozen=True)
class Method:
    """ngspice options over the characteriser's, pulse and largest step of the strike runs."""
    name:    str
    options: object         # str, or None for the characteriser's options alone
    points:  str
    step_ns: float


# A strike that drives a net more than 1 V past a rail stalled ngspice now and
# then at trtol=7 alone, and the repeat at the characteriser's options stalled
# too. reltol=1e-3 on top of trtol=7 stalled neither (doc/study.rst, section 11.2).
FAST     = Method("fast",      "trtol=7 reltol=1e-3", "coarse", FAST_STEP_NS)
REPEAT   = Method("repeat",    "trtol=7 reltol=1e-3", "fine",   LITERAL_STEP_NS)


# ---------------------------------------------------------------- pulse

def double_exponential(charge, time):
    """Current of the double-exponential strike at a time after its start."""
    scale = charge / (FALL_S - RISE_S)
    return scale * (math.exp(-time / FALL_S) - math.exp(-time / RISE_S))


def pulse_times(points):
    if points == "fine":
        return [PULSE_SPAN_S * index / (FINE_POINTS - 1) for index in range(FINE_POINTS)]
    if points == "coarse":
        return [value * 1e-12 for value in COARSE_TIMES_PS]
    raise StrikeError(f"no pulse named {points}")


def pulse(charge, start_s, points="fine"):
    """PWL points (time, current) whose trapezoid integral is exactly the charge."""
    offsets = pulse_times(points)
    currents = [double_exponential(1.0, offset) for offset in offsets]
    currents[-1] = 0.0
    area = math.fsum((currents[k] + currents[k + 1]) / 2 * (offsets[k + 1] - offsets[k])
                     for k in range(len(offsets) - 1))
    return [(start_s + offset, charge * current / area) for offset, current in zip(offsets, currents)]


def pwl_text(points):
    """PWL values at full double precision; seven digits leave a 1 ps grid at 1 us and merge points from 10 us."""
    return " ".join(f"{time!r} {current!r}" for time, current in [(0.0, 0.0)] + points)


def charge_error(measured, charge):
    """Relative error of the injected charge; beyond the tolerance the run fails."""
    if not charge:
        raise StrikeError("a strike needs a charge")
    error = abs(measured - charge) / abs(charge)
    if not math.isfinite(error) or error > CHARGE_TOLERANCE:
        raise StrikeError(f"the strike injected {measured * 1e15:.3f} fC against {charge * 1e15:.3f} fC")
    return error


# ---------------------------------------------------------------- faults

@dataclass(frozen=True)
class Fault:
    net:      str
    polarity: str

    @property
    def name(self):
        return f"{self.net}:{self.polarity}"

    @property
    def sign(self):
        return 1 if self.polarity == "positive" else -1


def faults_of(nets):
    return [Fault(net, polarity) for net in nets for polarity in POLARITIES]


def struck_nets(netlist, strike_q=False):
    """The internal nets, and Q of a hardened latch, where Q is a storage node."""
    return list(netlist.internal) + (["Q"] if strike_q else [])


def node(net):
    return "q" if net == "Q" else f"xdut.{net}"


# ---------------------------------------------------------------- decks

def common(netlist, netlist_path, corner, title, options=None):
    production.check_ports(netlist)
    return [
        deck.header(title, corner, netlist_path),
        *([f".option {options}"] if options else []),
        *production.seed_lines(corner),
        f"vsupply supply 0 {corner.vdd:g}",
        f"rsupply supply vdd {production.RAIL_OHMS:g}",
        f"rground vss 0 {production.RAIL_OHMS:g}",
        f"cload q 0 {production.LOAD_F:g}",
        f"xdut {' '.join(port.lower() for port in netlist.ports)} {netlist.name}",
    ]


def history(stored):
    """The values written through GATE before the hold: the opposite, then the stored one."""
    return (1 - stored, stored)


def write_sources(written, vdd):
    """GATE high for the first half of each period, D changing while it is high.

    D starts at the first value from the operating point, takes each later value
    2 ns after GATE rises, and turns opposite 0.3 ns after GATE last falls.
    """
    period, half = production.PERIOD_NS, production.PERIOD_NS / 2
    edge = production.EDGE_NS
    gate, data = [f"0 {vdd:g}"], [f"0 {written[0] * vdd:g}"]
    for cycle, value in enumerate(written):
        start = cycle * period
        if cycle:
            gate += [f"{start!r}n 0", f"{start + edge!r}n {vdd:g}"]
        if cycle and value != written[cycle - 1]:
            change = start + production.WRITE_NS
            data += [f"{change!r}n {written[cycle - 1] * vdd:g}", f"{change + edge!r}n {value * vdd:g}"]
        gate += [f"{start + half!r}n {vdd:g}", f"{start + half + edge!r}n 0"]
    away = hold_from(written) + production.AWAY_NS
    data += [f"{away!r}n {written[-1] * vdd:g}", f"{away + edge!r}n {(1 - written[-1]) * vdd:g}"]
    return [f"vgate gate 0 pwl({' '.join(gate)})", f"vd d 0 pwl({' '.join(data)})"]


def hold_from(written):
    """GATE's last fall, where the hold begins."""
    return (len(written) - 1) * production.PERIOD_NS + production.PERIOD_NS / 2


def strike_sources(nets):
    # The strike is a voltage PWL through a transconductance of 1 A/V. ngspice 45 drops
    # every later corner of a current source's PWL once a free step ends just short of
    # one, which gave a strike up to 5.9% more charge. A voltage source keeps them all.
    lines = []
    for index, net in enumerate(nets):
        lines += [f"vshape{index} shape{index} 0 pwl(0 0 1 0)",
                  f"gstrike{index} 0 strike{index} shape{index} 0 1",
                  f"vsense{index} strike{index} {node(net)} 0"]
    return lines


def measure_lines(label, index, strike_ns, stop_ns):
    # ngspice finds some stop times themselves out of interval, so Q is read just before
    end = stop_ns - END_MARGIN_NS
    charge = f"meas tran injected integ i(vsense{index}) from=0 to={end!r}n" if index is not None \
        else "let injected = 0"
    return [
        charge,
        f"meas tran early find v(q) at={strike_ns + EARLY_NS!r}n",
        f"meas tran final find v(q) at={end!r}n",
        f'echo "result {label} $&injected $&early $&final"',
    ]


def transient(stop_ns, step_ns):
    return f"tran {step_ns / 10!r}n {stop_ns!r}n 0 {step_ns!r}n"


def unstruck_run(strike_ns, stop_ns, step_ns):
    return [transient(stop_ns, step_ns)] + measure_lines("none none 0", None, strike_ns, stop_ns)


def struck_run(nets, fault, charge, strike_ns, stop_ns, points, step_ns):
    """One fault's run, with its strike source live and put back to zero after."""
    if fault.net not in nets:
        raise StrikeError(f"{fault.net} is not a struck net")
    index = nets.index(fault.net)
    values = pwl_text(pulse(fault.sign * charge, strike_ns * 1e-9, points))
    return ([f"alter @vshape{index}[pwl] = [ {values} ]", transient(stop_ns, step_ns)] +
            measure_lines(f"{fault.net} {fault.polarity} {charge!r}", index, strike_ns, stop_ns) +
            [f"alter @vshape{index}[pwl] = [ 0 0 1 0 ]"])


def literal_deck(netlist, netlist_path, corner, written, nets, fault, charge, points="fine"):
    """One strike, or none, after a full write and a 1 us settle, judged 1 us later."""
    strike_ns = hold_from(written) + LITERAL_SETTLE_NS
    stop_ns = strike_ns + LITERAL_WINDOW_NS
    if fault:
        control = struck_run(nets, fault, charge, strike_ns, stop_ns, points, LITERAL_STEP_NS)
    else:
        control = unstruck_run(strike_ns, stop_ns, LITERAL_STEP_NS)
    return "\n".join(common(netlist, netlist_path, corner, f"{netlist.name} literal strike") +
                     write_sources(written, corner.vdd) + strike_sources(nets) +
                     [".control"] + control + ["quit", ".endc", ".end", ""])


def settle_deck(netlist, netlist_path, corner, written, nets_saved, settle_ns):
    """The write and the settle, saving every net's last voltage."""
    stop_ns = hold_from(written) + settle_ns
    vectors = " ".join(f"v({node(net)})" for net in nets_saved)
    return "\n".join(common(netlist, netlist_path, corner, f"{netlist.name} write and settle", SETTLE_OPTIONS) +
                     write_sources(written, corner.vdd) + [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        transient(stop_ns, FAST_STEP_NS),
        f"wrdata {SETTLED} {vectors}",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def fast_deck(netlist, netlist_path, corner, stored, nets, faults, charge, settled, window_ns, method=FAST,
              lead_ns=LEAD_NS):
    """Every strike of one stored value from the settled voltages, after an unstruck run."""
    opposite = 1 - stored
    start = " ".join(f"v({node(net)})={voltage!r}" for net, voltage in settled.items())
    strike_ns = lead_ns
    stop_ns = lead_ns + window_ns
    saved = " ".join(["v(q)"] + [f"i(vsense{index})" for index in range(len(nets))])
    return "\n".join(common(netlist, netlist_path, corner, f"{netlist.name} strikes from the settled state",
                             method.options) + [
        "vgate gate 0 0",
        f"vd d 0 {opposite * corner.vdd:g}",
    ] + strike_sources(nets) + [
        f".ic {start}",
        ".control",
        f"save {saved}",
    ] + unstruck_run(strike_ns, stop_ns, method.step_ns) +
        [line for fault in faults
         for line in struck_run(nets, fault, charge, strike_ns, stop_ns, method.points, method.step_ns)] +
        ["quit", ".endc", ".end", ""])


def ramp_deck(netlist, netlist_path, corner, stored, net, settled, ramp_ns):
    """A slow ramp forced onto a held node, from its settled voltage across the rails."""
    opposite = 1 - stored
    start = " ".join(f"v({node(other)})={voltage!r}" for other, voltage in settled.items() if other != net)
    begin = settled[net]
    end = 0.0 if begin > corner.vdd / 2 else corner.vdd
    title = f"{netlist.name} charge of {net} to the switching point"
    return "\n".join(common(netlist, netlist_path, corner, title) + [
        "vgate gate 0 0",
        f"vd d 0 {opposite * corner.vdd:g}",
        f"vramp ramp 0 pwl(0 {begin!r} {ramp_ns!r}n {end!r})",
        f"vforce ramp {node(net)} 0",
        f".ic {start}",
        ".control",
        "save v(q) v(ramp) i(vforce)",
        transient(ramp_ns, ramp_ns / 200),
        f"meas tran switch when v(q)={corner.vdd / 2!r}",
        "meas tran pushed integ i(vforce) from=0 to=switch",
        "meas tran threshold find v(ramp) at=switch",
        'echo "ramp $&pushed $&threshold"',
        "quit",
        ".endc",
        ".end",
        "",
    ])


def switching_charge(task, program, net, settled=None):
    """Charge that a slow ramp pushes into an undriven net up to Q's switching point.

    Returns (charge, node voltage at the switching point); the charge is C times
    the voltage step, with C taken over the step.
    """
    settled = task.settle(program) if settled is None else settled
    folder = Path(task.folder).resolve() / "ramp"
    log = run(Task(folder, ramp_deck(task.netlist, Path(task.folder).resolve() / "latch.spice", task.corner,
                                     task.stored, net, settled, RAMP_NS)), program)
    found = RAMP.findall(log)
    if len(found) != 1:
        raise StrikeError(f"{folder}: no ramp result")
    try:
        charge, threshold = (float(text) for text in found[0])
    except ValueError as error:
        raise StrikeError(f"{folder}: unreadable ramp result: {error}") from error
    return abs(charge), threshold


# ---------------------------------------------------------------- verdicts

@dataclass
class Strike:
    fault:    object        # Fault, or None for the unstruck run
    injected: float
    early:    float
    final:    float


def results(log, where, stalls=False):
    """The result lines of a run's log; with stalls, also the faults whose transient stopped short.

    A stalled run leaves its result line without the readings of Q. Any
    other short line, and a short line of the unstruck run, fails.
    """
    found, stalled = [], []
    for line in re.findall(r"^result .*$", log, re.M):
        fields = line.split()[1:]
        if len(fields) < 3:
            raise StrikeError(f"{where}: unreadable result line: {line}")
        net, polarity = fields[:2]
        if net != "none" and polarity not in POLARITIES:
            raise StrikeError(f"{where}: unknown polarity {polarity}")
        fault = None if net == "none" else Fault(net, polarity)
        if len(fields) != 6:
            if not stalls or fault is None or len(fields) > 5:
                raise StrikeError(f"{where}: unreadable result line: {line}")
            stalled.append(fault)
            continue
        try:
            charge, injected, early, final = (float(text) for text in fields[2:])
        except ValueError as error:
            raise StrikeError(f"{where}: unreadable result line: {error}") from error
        if not all(math.isfinite(value) for value in (charge, injected, early, final)):
            raise StrikeError(f"{where}: result line with a value that is not finite: {line}")
        if fault:
            charge_error(injected, fault.sign * charge)
        found.append(Strike(fault, injected, early, final))
    return (found, stalled) if stalls else found


def stall_only(error):
    """True when the failure lines of a run's log come from transients that stopped short.

    The operating point's fallback may stand beside them, when it finished.
    """
    lines = production.failure_lines(error.log)
    stalls = [line for line in lines if STALL_LINES.match(line)]
    rest = [line for line in lines if not STALL_LINES.match(line)]
    return bool(stalls) and (not rest or production.fallback_only(error.log, rest))


@dataclass
class Judged:
    fault:   object
    early:   bool           # Q wrong 2 ns after the strike against the unstruck run
    upset:   bool           # Q settled wrong against the unstruck run


@dataclass
class StateOutcome:
    stored:   int
    lost:     bool          # the unstruck run ends wrong
    judged:   list
    repeated: list = field(default_factory=list)    # stalled strikes made again by the repeat method
    settled:  dict = field(default_factory=dict)    # net voltages before the strikes, from the fast method
    stalled:  list = field(default_factory=list)    # stalled strikes left without a verdict, with no repeat


def judge(stored, strikes, vdd):
    """Compares each struck run with the unstruck run of the same stored value."""
    unstruck = [strike for strike in strikes if strike.fault is None]
    if len(unstruck) != 1:
        raise StrikeError(f"{len(unstruck)} unstruck runs for stored {stored}, expected 1")
    twin = unstruck[0]
    level = lambda volts: int(volts > vdd / 2)
    lost = level(twin.final) != stored
    judged = [Judged(strike.fault, level(strike.early) != level(twin.early),
                     level(strike.final) != level(twin.final))
              for strike in strikes if strike.fault is not None]
    return StateOutcome(stored, lost, judged)


def vulnerable(states, faults):
    """v(c, f): a fault counts when either stored value is upset by it."""
    upset = {fault: False for fault in faults}
    for state in states:
        struck = [judged.fault for judged in state.judged]
        if sorted(struck, key=str) != sorted(faults, key=str):
            raise StrikeError(f"stored {state.stored} was struck by other faults than the fault list")
        for judged in state.judged:
            upset[judged.fault] = upset[judged.fault] or judged.upset
    return upset


def critical_bracket(upsets_at, low, high, steps):
    """Bisection on a fixed step count; returns (largest charge held, smallest upsetting)."""
    # a zero charge is the unstruck run itself, which cannot differ from itself
    if low > 0 and upsets_at(low):
        raise StrikeError(f"{low * 1e15:g} fC already upsets, so the search has no lower bound")
    if not upsets_at(high):
        raise StrikeError(f"{high * 1e15:g} fC does not upset, so the search has no upper bound")
    for _ in range(steps):
        middle = (low + high) / 2
        if upsets_at(middle):
            high = middle
        else:
            low = middle
    return low, high


def strike_charge(critical_charges):
    """Twice the largest critical charge of the plain latch's storage nodes."""
    if not critical_charges or any(not charge > 0 for charge in critical_charges):
        raise StrikeError("the strike charge needs positive critical charges")
    return 2 * max(critical_charges)


# ---------------------------------------------------------------- runs

def settled_voltages(folder, nets):
    names = [f"v({node(net)})" for net in nets]
    waves = read_waveforms(Path(folder) / SETTLED, names)
    return {net: float(waves[name][-1]) for net, name in zip(nets, names)}


def saved_nets(netlist, defect):
    nets = ["Q"] + list(netlist.internal)
    if defect is not None and defect.kind == "open":
        nets.append(OPEN_NET)
    return nets


def window_of(defect):
    """The verdict window: 1 us where an open settles, 100 ns elsewhere."""
    return OPEN_WINDOW_NS if defect is not None and defect.kind == "open" else FAST_WINDOW_NS


@dataclass
class FastTask:
    """Write, settle and every strike of one stored value: two ngspice runs in one folder."""
    folder:    Path
    netlist:   object
    text:      str          # the injected netlist
    defect:    object
    corner:    object
    written:   tuple
    nets:      list
    faults:    list
    charge:    float
    settle_ns: float = LITERAL_SETTLE_NS
    method:    Method = FAST
    window_ns: float = None
    repeat:    object = REPEAT      # Method of a stalled strike's second run; None leaves it stalled
    lead_ns:   float = LEAD_NS

    @property
    def stored(self):
        return self.written[-1]

    def place(self):
        """The run folder with the task's netlist in it."""
        folder = Path(self.folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "latch.spice").write_text(self.text)
        return folder

    def settle(self, program):
        folder = self.place()
        nets = saved_nets(self.netlist, self.defect)
        settle = folder / "settle"
        production.run_study(Task(settle, settle_deck(self.netlist, folder / "latch.spice", self.corner,
                                                      self.written, nets, self.settle_ns)), program, run)
        return settled_voltages(settle, nets)

    def deck(self, settled, faults, charge, method):
        folder = Path(self.folder).resolve()
        return fast_deck(self.netlist, folder / "latch.spice", self.corner, self.stored, self.nets, faults, charge,
                         settled, self.window_ns or window_of(self.defect), method, self.lead_ns)

    def strike(self, program, settled, faults, charge, name="strikes"):
        """Every fault from the settled state; a stalled strike is made again by the repeat method."""
        strikes = Path(self.folder).resolve() / name
        try:
            log = run(Task(strikes, self.deck(settled, faults, charge, self.method)), program)
        except RunError as error:
            if not (stall_only(error) or production.fallback_only(error.log)):
                raise
            log = error.log
        found, stalled = results(log, strikes, stalls=True)
        aborted = len(re.findall(r"^\s*tran simulation\(s\) aborted", log, re.M))
        if aborted != len(stalled):
            raise StrikeError(f"{strikes}: {aborted} transients stopped short and {len(stalled)} results lack Q")
        repeated, left = (stalled, []) if self.repeat is not None else ([], stalled)
        for number, fault in enumerate(repeated):
            again = strikes.parent / f"{name}_again{number:02d}"
            retry = self.deck(settled, [fault], charge, self.repeat)
            found.append(results(production.run_study(Task(again, retry), program, run), again)[1])
        if len(found) + len(left) != len(faults) + 1:
            raise StrikeError(f"{strikes}: {len(found) + len(left)} results for {len(faults) + 1} runs")
        outcome = judge(self.stored, found, self.corner.vdd)
        outcome.repeated = [fault.name for fault in repeated]
        outcome.stalled = left
        return outcome

    def perform(self, program):
        settled = self.settle(program)
        outcome = self.strike(program, settled, self.faults, self.charge)
        outcome.settled = settled
        return outcome


@dataclass
class LiteralTask:
    """One strike, or the unstruck run, as its own ngspice process."""
    folder:  Path
    netlist: object
    text:    str
    corner:  object
    written: tuple
    nets:    list
    fault:   object
    charge:  float
    points:  str = "fine"

    @property
    def stored(self):
        return self.written[-1]

    def perform(self, program):
        folder = Path(self.folder).resolve()
        bench = literal_deck(self.netlist, folder / "latch.spice", self.corner, self.written, self.nets,
                             self.fault, self.charge, self.points)
        log = production.run_study(Task(folder, bench, files={"latch.spice": self.text}), program, run)
        found = results(log, folder)
        if len(found) != 1:
            raise StrikeError(f"{folder}: {len(found)} results for one run")
        return found[0]


def critical_charge(task, program, fault, low, high, steps, settled=None, progress=None):
    """The bracket of a fault's critical charge on one settled state, by bisection.

    A progress given hears of each strike, steps + 1 of them, or steps + 2 when
    the lower bound is above zero and needs a run of its own.
    """
    settled = task.settle(program) if settled is None else settled
    count = iter(range(steps + 2))

    def upsets_at(charge):
        number = next(count)
        before = ngspice_seconds()
        outcome = task.strike(program, settled, [fault], charge, name=f"search{number:02d}")
        if progress is not None:
            progress.finished(number, ngspice_seconds() - before)
        if outcome.stalled:
            raise Stalled(f"{task.folder}: the strike of {charge * 1e15:g} fC stalled")
        if outcome.lost:
            raise StrikeError(f"{task.folder}: the cell loses stored {task.stored} unstruck")
        return outcome.judged[0].upset

    return critical_bracket(upsets_at, low, high, steps)
