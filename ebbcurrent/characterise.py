# ==============================================================================
#  characterise.py  cell decks, arc measurements and grid refinement
# ==============================================================================

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from . import ccs, netlist, spice

ALLOWANCE     = (0.05, 2e-12)         # share and s, max(5%, 2 ps)
REFINE_SHARE  = 0.5                   # a centre misses past half the allowance
PASSES        = 3
START         = 10e-12                # s, input edge after the operating point
SETTLE_TAUS   = 5.0                   # output time constants allowed after the ramp
SETTLE_FLOOR  = 30e-12                # s, added to every hold
SETTLED_SHARE = 0.01                  # of VDD, output distance from its rail at an edge's end
HOLD_GROWTH   = 4.0                   # hold factor of a retry after an unsettled point
RETRY_SHARE   = 0.8                   # of the measured transition, for a retry's step
RETRIES       = 2
QUARTER       = 4                     # a deck holds at most a quarter of a stage's points
VECTOR_SPAN   = (0.01, 0.99)          # shares of the swing that a CCS vector covers
VECTOR_POINTS = (10, 20)              # least and most time points of a vector
VECTOR_CHARGE = 0.01                  # share, a vector's charge against C (V_last - V_first)
TURN_MARGIN   = 1e-4                  # share past a last turn where a late vector starts
VECTOR_MOVES  = 8                     # trial places of a point between its neighbours
VECTOR_ROUNDS = 3                     # passes of point moves over a vector
INDEX_SHARE   = 0.01                  # a vector's own rebuild against its run,
INDEX_FLOOR   = 0.5e-12               # s, max(1%, 0.5 ps)
RAILS         = {+1: "VGND", -1: "VPWR"}


class CharacteriseError(spice.SimulationError):
    pass


class NotSettled(CharacteriseError):
    pass


# ------------------------------------------------------------------------------
#  Loads and drive from the device fits
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Drive:
    """First-order electrical view of one cell, for time steps and holds."""
    cell: str
    net_capacitance: dict             # net -> F, gate and drain charge of the devices on it
    strongest: dict                   # (net, polarity) -> ohm, every device on the net in parallel
    weakest_path: dict                # (net, polarity) -> ohm, slowest channel path to the rail
    internal: tuple                   # nets that drive gates inside the cell

    def transition_floor(self, output, load, ramp):
        """Lower estimate of the output's 20% to 80% time, both edges.

        A slow input ramp passes the cell's high-gain region slowly, so the
        output slews over about the geometric mean of its RC time and the
        ramp; half of that stayed under every measured clkinv_8 transition.
        A point that turns out faster is run again with a finer step.
        """
        resistance = min(self.strongest[(output, polarity)] for polarity in (+1, -1))
        rc = 0.5 * math.log(4.0) * resistance * (load + self.net_capacitance[output])
        return max(rc, 0.5 * math.sqrt(rc * ramp))

    def hold(self, output, load, ramp):
        """Time after an input edge starts by which every node should have settled."""
        slowest = max(self.weakest_path[(output, polarity)] for polarity in (+1, -1))
        tau = slowest * (load + self.net_capacitance[output])
        for net in self.internal:
            tau += max(self.weakest_path[(net, polarity)] for polarity in (+1, -1)) \
                * self.net_capacitance[net]
        return ramp + SETTLE_TAUS * tau + SETTLE_FLOOR


@dataclass(frozen=True)
class Branch:
    """Devices of one polarity that share gate, drain and source, folded into one."""
    name: str
    drain: str
    source: str
    resistance: float                 # ohm, the fold's devices in parallel


def _channel_paths(branches, net, rail, seen=()):
    """Every simple channel path from net to rail, as lists of branches."""
    if net == rail:
        yield []
        return
    for branch in branches:
        if branch.name in seen:
            continue
        if branch.drain == net:
            other = branch.source
        elif branch.source == net:
            other = branch.drain
        else:
            continue
        for rest in _channel_paths(branches, other, rail, seen + (branch.name,)):
            yield [branch] + rest


def drive(cell, fits_by_key):
    """Drive of a cell from per-device fits keyed by DeviceKind.key."""
    def fit(device):
        key = netlist.kind_key(device.model, device.w_um, device.l_um)
        try:
            return fits_by_key[key]
        except KeyError:
            raise CharacteriseError(f"{cell.name}: no device fit for {key}") from None

    # charge on each net
    capacitance = {}
    for device in cell.devices:
        found = fit(device)
        capacitance[device.gate] = capacitance.get(device.gate, 0.0) + found.cg_per_um * device.w_um
        for terminal in (device.drain, device.source):
            capacitance[terminal] = capacitance.get(terminal, 0.0) + found.cd_per_um * device.w_um

    # Fingers of one device switch together, so they are folded into one branch
    # before the slowest path is sought.
    folds = {}
    for device in cell.devices:
        key = (netlist.polarity(device), device.gate, frozenset((device.drain, device.source)))
        folds.setdefault(key, []).append(device)
    branches = {+1: [], -1: []}
    for (polarity, gate, _), devices in folds.items():
        conductance = sum(1.0 / fit(device).r_differential for device in devices)
        first = devices[0]
        branches[polarity].append(Branch(f"{first.name}:{gate}", first.drain, first.source,
                                         1.0 / conductance))

    # outputs and the inner nets that drive gates, each pulled both ways
    gates = {device.gate for device in cell.devices}
    rails = set(RAILS.values())
    channels = {terminal for device in cell.devices for terminal in (device.drain, device.source)}
    driven = channels - rails
    internal = tuple(sorted((driven & gates) - set(cell.ports)))
    strongest, weakest = {}, {}
    for net in sorted((driven & set(cell.ports)) | set(internal)):
        for polarity, rail in RAILS.items():
            touching = [branch for branch in branches[polarity] if net in (branch.drain, branch.source)]
            paths = list(_channel_paths(branches[polarity], net, rail))
            if not touching or not paths:
                raise CharacteriseError(f"{cell.name}: net {net} has no "
                                        f"{'n' if polarity > 0 else 'p'} path to {rail}")
            strongest[(net, polarity)] = 1.0 / sum(1.0 / branch.resistance for branch in touching)
            weakest[(net, polarity)] = max(sum(branch.resistance for branch in path) for path in paths)
    return Drive(cell.name, capacitance, strongest, weakest, internal)


# ------------------------------------------------------------------------------
#  Grids
# ------------------------------------------------------------------------------

def six_digits(value):
    """A value as ngspice's $& substitution prints it, six significant digits."""
    return float(f"{value:.5e}")


@dataclass(frozen=True)
class Grid:
    slews: tuple                      # s, index_1
    loads: tuple                      # F, index_2

    def __post_init__(self):
        for name, axis in (("slews", self.slews), ("loads", self.loads)):
            if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
                raise CharacteriseError(f"grid {name} must rise strictly and hold two values")
            if any(value != six_digits(value) for value in axis):
                raise CharacteriseError(f"grid {name} hold a value of more than six digits")

    @classmethod
    def rounded(cls, slews, loads):
        return cls(tuple(six_digits(value) for value in slews),
                   tuple(six_digits(value) for value in loads))

    def points(self):
        return [(slew, load) for slew in self.slews for load in self.loads]

    def centres(self):
        """Midpoint of every grid cell in both axes at once, with its cell's indices."""
        return [((i, j), (six_digits(0.5 * (self.slews[i] + self.slews[i + 1])),
                          six_digits(0.5 * (self.loads[j] + self.loads[j + 1]))))
                for i in range(len(self.slews) - 1) for j in range(len(self.loads) - 1)]

    def split(self, cells):
        """Grid with both midpoints of each listed cell joined to the indices."""
        slews, loads = set(self.slews), set(self.loads)
        centres = dict(self.centres())
        for index in cells:
            slew, load = centres[index]
            slews.add(slew)
            loads.add(load)
        return Grid(tuple(sorted(slews)), tuple(sorted(loads)))


def interpolate(grid, values, slew, load):
    """Bilinear value of a table on its grid, as Liberty readers take it."""
    table = RegularGridInterpolator((np.asarray(grid.slews), np.asarray(grid.loads)),
                                    np.asarray(values, dtype=float), method="linear",
                                    bounds_error=True)
    return float(table([[slew, load]])[0])


def allowance(simulated):
    share, floor = ALLOWANCE
    return max(share * abs(simulated), floor)


def centre_ratio(table_value, simulated):
    """Error of an interpolated value over the allowance max(5%, 2 ps)."""
    if not (np.isfinite(table_value) and np.isfinite(simulated)):
        raise CharacteriseError(f"cannot judge {table_value} against {simulated}")
    return abs(table_value - simulated) / allowance(simulated)


# ------------------------------------------------------------------------------
#  Points and stimulus
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Stimulus:
    """One point: a transient for each input edge, each from its own operating point."""
    slew: float                       # s, 20% to 80% of the input
    load: float                       # F
    ramp: float                       # s, rail to rail
    hold: float                       # s, from the edge's start to the end of its transient
    tmax: float                       # s, transient step limit

    @property
    def start(self):
        return START

    @property
    def stop(self):
        return six_digits(START + self.hold)


@dataclass(frozen=True)
class Request:
    """A point to simulate, with what an earlier run of it taught."""
    slew: float
    load: float
    growth: float = 1.0               # hold over the estimate
    transition: float = None          # s, fastest output transition measured before


def stimulus(state, request, waveform, cell_drive):
    """Edge, hold and step of one point.

    The deck's loop hands values to ngspice through $&, which keeps six
    significant digits, so each value is rounded here and both sides use
    the same numbers.
    """
    ramp = six_digits(waveform.ramp_time(request.slew))
    hold = request.growth * cell_drive.hold(state.output, request.load, ramp)
    transition = request.transition or cell_drive.transition_floor(state.output, request.load, ramp)
    tmax = six_digits(spice.max_step(ramp, transition) * (1 - 1e-5))
    return Stimulus(request.slew, six_digits(request.load), ramp, six_digits(hold), tmax)


def step_too_coarse(item, edges):
    """The fastest output transition measured, if the step exceeded a twentieth of it."""
    fastest = min(edge.transition for edge in edges)
    if item.tmax > spice.max_step(item.ramp, fastest) * (1 + 1e-5):
        return fastest
    return None


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------

@dataclass
class Batch:
    """Arc points of one cell that share a deck, state by state."""
    cell: object                      # netlist.Cell
    logic: object                     # cells.CellLogic
    runs: list = field(default_factory=list)    # (state, [(Request, Stimulus), ...])

    @property
    def count(self):
        return sum(len(pairs) for _, pairs in self.runs)


def _vector_lines(name, values):
    # ngspice makes vector(1) a scalar, which cannot be indexed, so a deck of one
    # point gets a vector of two whose second entry is never read
    lines = [f"let {name} = vector({max(len(values), 2)})"]
    lines += [f"let {name}[{index}] = {value:.5e}" for index, value in enumerate(values)]
    return lines


def _sources(logic, load):
    """Inputs behind 0 V sources that give their charge, and every output into a load
    capacitor behind a 0 V source that gives its current."""
    inputs = []
    for pin in logic.inputs:
        inputs += [f"Vin_{pin:<6s} drive_{pin} 0 pulse(0 0 {START:.4e} 1e-12 1e-12 1e-9 4e-9)",
                   f"Vq_{pin:<7s} drive_{pin} {pin} 0"]
    outputs = []
    for pin in logic.outputs:
        outputs += [f"Vo_{pin:<7s} {pin} load_{pin} 0", f"Cl_{pin:<7s} load_{pin} 0 {load}"]
    return inputs, outputs


def arcs_job(batch, corner_name, header):
    vdd = spice.corner(corner_name).vdd
    cell, logic = batch.cell, batch.logic
    stimuli = [item for _, pairs in batch.runs for _, item in pairs]

    inputs, outputs = _sources(logic, "0")

    vectors = []
    for name, values in (("ramps", [item.ramp for item in stimuli]),
                         ("loads", [item.load for item in stimuli]),
                         ("stops", [item.stop for item in stimuli]),
                         ("steps", [item.tmax for item in stimuli])):
        vectors += _vector_lines(name, values)

    blocks = []
    begin = 0
    for state, pairs in batch.runs:
        end = begin + len(pairs)
        side = dict(state.side)
        pin, output = state.pin.lower(), state.output.lower()
        block = [f"* {state.label}"]
        for other in logic.inputs:
            if other != state.pin:
                level = vdd * side[other]
                block.append(f"alter @vin_{other.lower()}[pulse] = [ {level:g} {level:g} "
                             f"{START:.4e} 1e-12 1e-12 1e-9 4e-9 ]")
        for other in logic.outputs:
            if other != state.output:
                block.append(f"alter @cl_{other.lower()}[capacitance] = 0")
        block += [
            f"let index = {begin}",
            f"while index < {end}",
            "  let ramp = ramps[index]",
            "  let load = loads[index]",
            "  let stop = stops[index]",
            "  let step = steps[index]",
            "  let period = 4 * stop",
            f"  alter @cl_{output}[capacitance] = $&load",
        ]
        for low, high in ((0, vdd), (vdd, 0)):
            block += [
                f"  alter @vin_{pin}[pulse] = [ {low:g} {high:g} {START:.4e} $&ramp $&ramp "
                "$&stop $&period ]",
                "  tran $&step $&stop 0 $&step",
                f"  write arcs.raw time v({pin}) i(vq_{pin}) v({output}) i(vo_{output})",
                "  setplot const",
                "  destroy all",
            ]
        block += ["  let index = index + 1", "end"]
        blocks.append("\n".join(block))
        begin = end

    ports = " ".join(cell.ports)
    deck = spice.render(
        "cell_arcs.sp", cell=cell.name, corner=corner_name, model_header=header.rstrip(),
        netlist=netlist.subckt_text(cell).rstrip(), vdd=f"{vdd:g}",
        inputs="\n".join(inputs), outputs="\n".join(outputs), ports=ports,
        vectors="\n".join(vectors), states="\n\n".join(blocks))
    labels = ",".join(state.label for state, _ in batch.runs)
    return spice.Job(name=f"arcs {cell.name} {labels} {corner_name}", deck=deck,
                     outputs={"arcs.raw": 2 * batch.count}, points=2 * batch.count)


# ------------------------------------------------------------------------------
#  Measurement
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Thresholds:
    """Crossing levels as shares of VDD, and the slew derate."""
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    lower_rise: float
    lower_fall: float
    upper_rise: float
    upper_fall: float
    derate: float

    @classmethod
    def from_header(cls, header):
        kit = header.thresholds
        return cls(kit.input_rise / 100, kit.input_fall / 100, kit.output_rise / 100,
                   kit.output_fall / 100, kit.slew_lower_rise / 100, kit.slew_lower_fall / 100,
                   kit.slew_upper_rise / 100, kit.slew_upper_fall / 100, header.slew_derate)


@dataclass(frozen=True)
class EdgeResult:
    input_edge: str                   # "rise" or "fall"
    output_edge: str
    delay: float                      # s, input threshold to output threshold
    transition: float                 # s, lower to upper threshold over the derate
    charge: float                     # C, into the input pin over the whole edge
    charge_first: float               # C, up to the input's 50% crossing
    charge_second: float              # C, from there to the end of the ramp
    input_cross: float                # s, input threshold crossing
    times: tuple = ()                 # s, CCS vector time points, in the transient's frame
    currents: tuple = ()              # A, into the load at those times
    charge_error: float = 0.0         # share, the vector's charge against C (V_last - V_first)
    index_error: float = 0.0          # the vector's own rebuild against this run, of max(1%, 0.5 ps)


def crossing(time, values, level, rising, after, before, last=False):
    """First (or last) time in [after, before] at which values pass level in the given sense."""
    inside = np.nonzero((time >= after) & (time <= before))[0]
    if len(inside) < 2:
        return None
    segment = values[inside[0]:inside[-1] + 1]
    times = time[inside[0]:inside[-1] + 1]
    if rising:
        hits = np.nonzero((segment[:-1] < level) & (segment[1:] >= level))[0]
    else:
        hits = np.nonzero((segment[:-1] > level) & (segment[1:] <= level))[0]
    if len(hits) == 0:
        return None
    k = hits[-1] if last else hits[0]
    fraction = (level - segment[k]) / (segment[k + 1] - segment[k])
    return float(times[k] + fraction * (times[k + 1] - times[k]))


def integral(time, values, after, before):
    """Trapezoidal integral of values over [after, before], ends interpolated."""
    inside = (time > after) & (time < before)
    times = np.concatenate([[after], time[inside], [before]])
    samples = np.concatenate([[np.interp(after, time, values)], values[inside],
                              [np.interp(before, time, values)]])
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(times)))


def vector_shares(count):
    """Shares of the swing from 1% to 99%, denser at the tails."""
    steps = np.arange(count)
    return list(VECTOR_SPAN[0] + (VECTOR_SPAN[1] - VECTOR_SPAN[0])
                * (1 - np.cos(np.pi * steps / (count - 1))) / 2)


def index_tolerance(simulated):
    """What a vector's own rebuild may miss its run by, max(1%, 0.5 ps)."""
    return max(INDEX_SHARE * abs(simulated), INDEX_FLOOR)


def last_turn(time, v_out, origin, target, start, end):
    """Share of the swing at the output's last turn before its final 50% crossing.

    An output that glitches toward its target and comes back (xnor2_1 at a
    fast slew) can stay more than 1% from its rail until it switches, and a
    vector then starts at that turn, which is its last departure.
    """
    inside = (time >= start) & (time <= end)
    progress = (v_out[inside] - origin) / (target - origin)
    middle = np.nonzero((progress[:-1] < 0.5) & (progress[1:] >= 0.5))[0]
    if len(middle) == 0:
        return 0.0
    before = progress[:middle[-1] + 1]
    turns = np.nonzero((before[1:-1] <= before[:-2]) & (before[1:-1] <= before[2:]))[0]
    return float(before[turns[-1] + 1]) if len(turns) else float(before[0])


def _split_share(time, v_out, i_out, times, currents, shares, interval, origin, target):
    """Level that splits an interval where the current strays furthest from the line
    between its ends, or its middle where the output is not monotonic there."""
    inside = (time > times[interval]) & (time < times[interval + 1])
    if np.count_nonzero(inside) > 0:
        line = np.interp(time[inside], times[interval:interval + 2], currents[interval:interval + 2])
        farthest = int(np.argmax(np.abs(i_out[inside] - line)))
        share = (v_out[inside][farthest] - origin) / (target - origin)
        low, high = shares[interval], shares[interval + 1]
        if low + 1e-6 * (high - low) < share < high - 1e-6 * (high - low):
            return float(share)
    return 0.5 * (shares[interval] + shares[interval + 1])


@dataclass(frozen=True)
class VectorTrial:
    shares: list                      # of the swing, one a point
    times: np.ndarray                 # s
    currents: np.ndarray              # A
    pieces: np.ndarray                # C, trapezoid charge of each interval
    exact: np.ndarray                 # C, load charge of each interval
    error: float                      # share, whole charge against C (V_last - V_first)
    index_error: float                # own rebuild over max(1%, 0.5 ps)
    missed: list                      # threshold shares that the rebuild misses by half

    @property
    def carries(self):
        return abs(self.error) <= VECTOR_CHARGE


def _vector_trial(time, i_out, origin, target, load, measured, shares, cross):
    """Points of a vector at the given shares, its charge error and its own rebuild.

    cross(level) gives the last crossing of a level. Returns None where a
    level is never crossed or the crossings fall out of order, so a caller
    can reject the shares.
    """
    reference, delay, transition, shares_wanted, derate = measured
    rising = target > origin
    levels = [origin + share * (target - origin) for share in shares]
    times = [cross(level) for level in levels]
    if None in times:
        return None
    times = np.array(times)
    if np.any(np.diff(times) <= 0):
        return None
    currents = np.interp(times, time, i_out)
    pieces = 0.5 * (currents[1:] + currents[:-1]) * np.diff(times)
    exact = load * np.diff(levels)
    error = (pieces.sum() - load * (levels[-1] - levels[0])) / (load * (levels[-1] - levels[0]))

    # the vector's own rebuild against the run
    vector = ccs.Vector(load, reference, tuple(times), tuple(currents))
    rebuilt = ccs.rebuild([vector], [1.0], rising, abs(target - origin), shares_wanted, derate,
                          VECTOR_SPAN[0])
    if rebuilt.delay is None:
        index_error, missed = ccs.NEVER_CROSSES, [max(shares_wanted)]
    else:
        delay_ratio = abs(rebuilt.delay - delay) / index_tolerance(delay)
        transition_ratio = abs(rebuilt.transition - transition) / index_tolerance(transition)
        index_error = max(delay_ratio, transition_ratio)
        missed = ([shares_wanted[0]] if delay_ratio > 0.5 else []) + \
                 ([max(shares_wanted[1:])] if transition_ratio > 0.5 else [])
    return VectorTrial(list(shares), times, currents, pieces, exact, float(error),
                       float(index_error), missed)


def _move_points(trial, place):
    """Slide each inner point between its neighbours while the own rebuild improves.

    On a current that bends one way over much of the swing every trapezoid
    errs with the same sign, and further splits shrink the sum too slowly.
    Moving the points lets the interval errors offset one another at the
    thresholds, with the point count kept.
    """
    best = trial
    for _ in range(VECTOR_ROUNDS):
        moved = False
        for k in range(1, len(best.shares) - 1):
            low, high = best.shares[k - 1], best.shares[k + 1]
            for fraction in np.arange(1, VECTOR_MOVES + 1) / (VECTOR_MOVES + 1):
                shares = list(best.shares)
                shares[k] = low + fraction * (high - low)
                found = place(shares)
                if found is not None and found.carries and found.index_error < best.index_error:
                    best, moved = found, True
        if not moved or best.index_error <= 0.5:
            break
    return best


def ccs_vector(time, v_out, i_out, origin, target, load, start, end, measured, where):
    """Time points placed on the output voltage and the load current there.

    measured holds the input's threshold time, the delay, the transition, the
    threshold shares of the swing and the derate. A point is the last
    crossing of its level, because a fast input first kicks the output past
    its starting rail through the gate-drain overlap. A point is added where
    the current strays furthest from a straight line in the interval whose
    trapezoid carries the most charge error
    (once the whole charge is within 1%, among the intervals before the
    threshold that the vector's own rebuild misses) until the current, linear
    between points, carries C (V_last - V_first) within 1% and the rebuild
    returns the run's delay and transition within half of max(1%, 0.5 ps),
    or the vector holds 20 points; of the vectors tried that carry their
    charge, the one whose rebuild comes closest is kept, and where that one
    still misses by half its inner points are moved between their neighbours.
    """
    rising = target > origin
    crossings = {}

    def cross(level):
        if level not in crossings:
            crossings[level] = crossing(time, v_out, level, rising, start, end, last=True)
        return crossings[level]

    def place(shares):
        return _vector_trial(time, i_out, origin, target, load, measured, shares, cross)

    shares = vector_shares(VECTOR_POINTS[0])
    turn = last_turn(time, v_out, origin, target, start, end)
    if turn > shares[0]:
        shares = list(turn + (np.array(shares) - shares[0]) * (shares[-1] - turn)
                      / (shares[-1] - shares[0]))
        shares[0] += TURN_MARGIN

    # greedy splits
    best = None
    while True:
        trial = place(shares)
        if trial is None:
            for share in shares:
                level = origin + share * (target - origin)
                if cross(level) is None:
                    raise CharacteriseError(f"{where}: the output never crosses {level:.4f} V")
            raise CharacteriseError(f"{where}: the output crosses its CCS levels out of order")
        if trial.carries and (best is None or trial.index_error < best.index_error):
            best = trial
        if (trial.carries and not trial.missed) or len(shares) >= VECTOR_POINTS[1]:
            break
        reach = len(trial.pieces)
        if trial.missed and trial.carries:
            reach = max(1, int(np.searchsorted(shares, max(trial.missed))))
        worst = int(np.argmax(np.abs(trial.pieces - trial.exact)[:reach]))
        shares.insert(worst + 1, _split_share(time, v_out, i_out, trial.times, trial.currents,
                                              shares, worst, origin, target))
    if best is None:
        raise CharacteriseError(f"{where}: {len(shares)} CCS points carry the load charge only "
                                f"within {100 * trial.error:+.2f}%")

    # point moves
    if best.index_error > 0.5:
        best = _move_points(best, place)
    return tuple(best.times), tuple(best.currents), best.error, best.index_error


def measure_edge(plot, state, item, input_edge, vdd, thresholds, where):
    """One input edge at the item's start, from the operating point before it."""
    pin, output = state.pin.lower(), state.output.lower()
    label = f"{where}, input {input_edge}"
    try:
        time = plot["time"]
        v_in, i_in = plot[f"v({pin})"], plot[f"i(vq_{pin})"]
        v_out, i_out = plot[f"v({output})"], plot[f"i(vo_{output})"]
    except KeyError as error:
        raise CharacteriseError(f"{label}: waveform {error} is missing") from None
    if time[-1] < item.stop - 1e-3 * item.tmax:
        raise CharacteriseError(f"{label}: transient ends at {time[-1]:.4e} s, "
                                f"{item.stop:.4e} s expected")

    input_rises = input_edge == "rise"
    output_rises = input_rises != (state.sense == "negative_unate")
    start, end = item.start, item.stop

    # the output leaves one rail and settles at the other
    begin_level = float(np.interp(start, time, v_out))
    final_level = float(np.interp(end, time, v_out))
    target = vdd if output_rises else 0.0
    origin = 0.0 if output_rises else vdd
    if abs(begin_level - origin) > SETTLED_SHARE * vdd:
        raise CharacteriseError(f"{label}: output starts at {begin_level:.4f} V, not at {origin:g} V")
    if abs(final_level - target) > SETTLED_SHARE * vdd:
        raise NotSettled(f"{label}: output ends at {final_level:.4f} V, not within "
                         f"{SETTLED_SHARE:.0%} of {target:g} V")

    # crossings
    in_share = thresholds.input_rise if input_rises else thresholds.input_fall
    out_share = thresholds.output_rise if output_rises else thresholds.output_fall
    lower = thresholds.lower_rise if output_rises else thresholds.lower_fall
    upper = thresholds.upper_rise if output_rises else thresholds.upper_fall
    t_in = crossing(time, v_in, in_share * vdd, input_rises, start, end)
    t_out = crossing(time, v_out, out_share * vdd, output_rises, start, end)
    first, second = (lower, upper) if output_rises else (upper, lower)
    t_first = crossing(time, v_out, first * vdd, output_rises, start, end)
    t_second = crossing(time, v_out, second * vdd, output_rises, start, end)
    if None in (t_in, t_out, t_first, t_second):
        raise CharacteriseError(f"{label}: a threshold is never crossed")

    # input charge, whole edge and the two halves of the swing
    charge = integral(time, i_in, start, end)
    charge_first = integral(time, i_in, start, t_in)
    charge_second = integral(time, i_in, t_in, start + item.ramp)

    # output current vector
    delay, transition = t_out - t_in, (t_second - t_first) / thresholds.derate
    measured = (t_in, delay, transition, output_shares(thresholds, output_rises), thresholds.derate)
    times, currents, charge_error, index_error = ccs_vector(time, v_out, i_out, origin, target,
                                                            item.load, start, end, measured, label)
    return EdgeResult(input_edge, "rise" if output_rises else "fall", delay, transition, charge,
                      charge_first, charge_second, t_in, times, currents, charge_error,
                      index_error)


def measure(plots, state, item, vdd, thresholds, where):
    """Both edges of a point, from its rising and its falling transient."""
    rising, falling = plots
    return [measure_edge(rising, state, item, "rise", vdd, thresholds, where),
            measure_edge(falling, state, item, "fall", vdd, thresholds, where)]


# ------------------------------------------------------------------------------
#  Passes
# ------------------------------------------------------------------------------

def split_batches(cell, logic, states_points, total):
    """One batch per cell, split by arc state where it passes a quarter of the stage."""
    quarter = total / QUARTER
    batches = [Batch(cell, logic)]
    for state, pairs in states_points:
        if not pairs:
            continue
        current = batches[-1]
        if current.runs and current.count + len(pairs) > quarter:
            current = Batch(cell, logic)
            batches.append(current)
        current.runs.append((state, pairs))
    return [batch for batch in batches if batch.runs]


@dataclass
class CellPlan:
    """A cell's arc states, each on its own grid, which starts as the kit's."""
    cell: object                      # netlist.Cell
    logic: object                     # cells.CellLogic
    drive: Drive
    grid: Grid                                    # first-pass grid of every state
    grids: dict = field(default_factory=dict)     # label -> refined Grid of that state
    results: dict = field(default_factory=dict)   # (label, input edge, slew, load) -> EdgeResult
    passes: int = 0
    misses: list = field(default_factory=list)    # centres past half the allowance, last pass
    worst: tuple = None                           # worst centre of the last pass
    done: bool = False
    thresholds: object = None                     # Thresholds, for the CCS rebuild at centres
    vdd: float = None                             # V
    pin_point: object = None                      # PinPoint of the pin capacitance and receivers
    pins: list = field(default_factory=list)      # PinCharge of every pin, side state and edge


    def grid_of(self, state):
        return self.grids.get(state.label, self.grid)


def _wanted(plan, state):
    """Points and centres of a state's grid that have no result yet."""
    grid = plan.grid_of(state)
    fresh = []
    for point in grid.points() + [point for _, point in grid.centres()]:
        if (state.label, "rise") + point not in plan.results and point not in fresh:
            fresh.append(point)
    return fresh


def run_pass(plans, corner_name, header, waveform, thresholds, build):
    """Simulate every grid point and centre that a state of a plan lacks, so a state
    whose grid was not refined runs nothing."""
    todo = []
    for plan in plans:
        for state in plan.logic.states:
            points = _wanted(plan, state)
            if points:
                todo.append((plan, state, [Request(slew, load) for slew, load in points]))
    run_requests(todo, plans, corner_name, header, waveform, thresholds, build)


def run_requests(todo, plans, corner_name, header, waveform, thresholds, build):
    """Simulate (plan, state, [Request]) entries into their plans' results.

    A point whose output did not settle runs again with a longer hold, and
    one whose step was coarser than a twentieth of its measured transition
    runs again with a finer step, at most RETRIES times.
    """
    vdd = spice.corner(corner_name).vdd
    for attempt in range(RETRIES + 1):
        total = sum(len(requests) for _, _, requests in todo)
        if total == 0:
            return
        jobs, layout = [], []
        for plan in plans:
            mine = [(state, [(request, stimulus(state, request, waveform, plan.drive))
                             for request in requests])
                    for owner, state, requests in todo if owner is plan]
            for batch in split_batches(plan.cell, plan.logic, mine, total):
                jobs.append(arcs_job(batch, corner_name, header))
                layout.append((plan, batch))
        results = spice.run_jobs(jobs, header, build)

        retry = []
        for (plan, batch), result in zip(layout, results):
            plots = spice.read_raw(result.path("arcs.raw"))
            if len(plots) != 2 * batch.count:
                raise CharacteriseError(f"{result.path('arcs.raw')}: {len(plots)} transients, "
                                        f"{2 * batch.count} expected")
            position = 0
            for state, pairs in batch.runs:
                again = []
                for request, item in pairs:
                    where = (f"{plan.cell.name} {state.label} slew {item.slew * 1e12:.4g} ps "
                             f"load {item.load * 1e15:.4g} fF")
                    pair = plots[position:position + 2]
                    position += 2
                    try:
                        edges = measure(pair, state, item, vdd, thresholds, where)
                    except NotSettled:
                        if attempt == RETRIES:
                            raise
                        again.append(Request(request.slew, request.load,
                                             request.growth * HOLD_GROWTH, request.transition))
                        continue
                    fastest = step_too_coarse(item, edges)
                    if fastest is not None:
                        if attempt == RETRIES:
                            raise CharacteriseError(f"{where}: step {item.tmax:.4e} s is coarser "
                                                    f"than a twentieth of {fastest:.4e} s")
                        again.append(Request(request.slew, request.load, request.growth,
                                             RETRY_SHARE * fastest))
                        continue
                    for edge in edges:
                        plan.results[(state.label, edge.input_edge, item.slew, item.load)] = edge
                if again:
                    retry.append((plan, state, again))
        todo = retry


def vector_of(result, load):
    """The CCS vector of one measured edge."""
    return ccs.Vector(load, result.input_cross, result.times, result.currents)


def tables(plan, state, input_edge, what):
    """One quantity of one arc state and input edge on the state's grid."""
    grid = plan.grid_of(state)
    values = np.empty((len(grid.slews), len(grid.loads)))
    for i, slew in enumerate(grid.slews):
        for j, load in enumerate(grid.loads):
            try:
                values[i, j] = getattr(plan.results[(state.label, input_edge, slew, load)], what)
            except KeyError:
                raise CharacteriseError(f"{plan.cell.name} {state.label}: no result at slew "
                                        f"{slew:.4e} s, load {load:.4e} F") from None
    return values


def output_shares(thresholds, rising):
    """Output threshold and the slew thresholds in crossing order, as shares of the swing."""
    if rising:
        return thresholds.output_rise, thresholds.lower_rise, thresholds.upper_rise
    return 1 - thresholds.output_fall, 1 - thresholds.upper_fall, 1 - thresholds.lower_fall


def rebuilt_at(plan, state, input_edge, slew, load):
    """The CCS waveform rebuilt at a point from the state's vectors around it."""
    grid = plan.grid_of(state)
    result = plan.results[(state.label, input_edge, grid.slews[0], grid.loads[0])]
    rising = result.output_edge == "rise"
    corners, weights = ccs.bilinear_weights(grid.slews, grid.loads, slew, load)
    neighbours = [vector_of(plan.results[(state.label, input_edge, grid.slews[i],
                                          grid.loads[j])], grid.loads[j])
                  for i, j in corners]
    return ccs.rebuild(neighbours, weights, rising, plan.vdd,
                       output_shares(plan.thresholds, rising), plan.thresholds.derate)


def centre_misses(plan):
    """Every centre comparison, worst first: (ratio, label, edge, what, (i, j), model, simulated).

    The tables are interpolated at each centre and, where the plan has its
    thresholds, the CCS waveform is rebuilt there too; a plan without them
    is judged on its tables alone.
    """
    found = []
    for state in plan.logic.states:
        grid = plan.grid_of(state)
        for input_edge in ("rise", "fall"):
            for what in ("delay", "transition"):
                values = tables(plan, state, input_edge, what)
                for cell_index, (slew, load) in grid.centres():
                    simulated = getattr(plan.results[(state.label, input_edge, slew, load)], what)
                    table_value = interpolate(grid, values, slew, load)
                    found.append((centre_ratio(table_value, simulated), state.label, input_edge,
                                  what, cell_index, table_value, simulated))
            if plan.thresholds is None:
                continue
            for cell_index, (slew, load) in grid.centres():
                result = plan.results[(state.label, input_edge, slew, load)]
                rebuilt = rebuilt_at(plan, state, input_edge, slew, load)
                for what, value, simulated in (("rebuilt delay", rebuilt.delay, result.delay),
                                               ("rebuilt transition", rebuilt.transition,
                                                result.transition)):
                    ratio = ccs.NEVER_CROSSES if value is None else centre_ratio(value, simulated)
                    found.append((ratio, state.label, input_edge, what, cell_index,
                                  float("nan") if value is None else value, simulated))
    found.sort(key=lambda entry: -entry[0])
    return found


def refine(plans, simulate, passes=PASSES):
    """Passes until every centre is within half the allowance, at most passes of them.

    Each arc state that misses gets both midpoints of its missed grid cells in its
    own grid, and only such states run again. simulate(plans) fills each plan's
    results at the points that its states lack.
    """
    active = list(plans)
    while active:
        simulate(active)
        following = []
        for plan in active:
            plan.passes += 1
            compared = centre_misses(plan)
            plan.misses = [entry for entry in compared if entry[0] > REFINE_SHARE]
            plan.worst = compared[0] if compared else None
            if not plan.misses:
                plan.done = True
            elif plan.passes < passes:
                for state in plan.logic.states:
                    cells = {entry[4] for entry in plan.misses if entry[1] == state.label}
                    if cells:
                        plan.grids[state.label] = plan.grid_of(state).split(cells)
                following.append(plan)
        active = following
    return plans


# ------------------------------------------------------------------------------
#  Input charge between the slew thresholds
# ------------------------------------------------------------------------------

PIN_INDEX = 3                         # fourth slew of index_1 and fourth load of index_2


@dataclass(frozen=True)
class PinPoint:
    """Slew and load of the pin capacitance and of the receiver tables."""
    slew: float                       # s
    load: float                       # F, on every output


def kit_loads(kit_cell, outputs):
    """The kit's index_2 that reaches furthest, which a cell with outputs of
    different kit loads (fa_1) takes for its one grid."""
    widest = max(outputs, key=lambda output: kit_cell.index_2[output][-1])
    return kit_cell.index_2[widest]


def pin_point(kit_cell, outputs):
    """The fourth slew of the kit's index_1 and the fourth load of the kit cell's own
    index_2; a refined index never moves them."""
    loads = kit_loads(kit_cell, outputs)
    if len(kit_cell.index_1) <= PIN_INDEX or len(loads) <= PIN_INDEX:
        raise CharacteriseError(f"{kit_cell.name}: kit indices of {len(kit_cell.index_1)} and "
                                f"{len(loads)} points, {PIN_INDEX + 1} needed")
    return PinPoint(six_digits(kit_cell.index_1[PIN_INDEX]), six_digits(loads[PIN_INDEX]))


@dataclass(frozen=True)
class PinCharge:
    """Charge into one pin between its slew crossings, in one state of the others."""
    pin: str
    side: tuple                       # (name, level) of every other input, port order
    input_edge: str                   # "rise" or "fall"
    charge: float                     # C, between the input's two slew crossings
    share: float                      # of VDD, between those crossings

    @property
    def when(self):
        return "&".join(name if level else f"!{name}" for name, level in self.side) or "(none)"


def side_states(inputs, pin):
    """Every state of the inputs other than pin, in port order."""
    others = [name for name in inputs if name != pin]
    states = []
    for code in range(1 << len(others)):
        levels = [(code >> (len(others) - 1 - position)) & 1 for position in range(len(others))]
        states.append(tuple(zip(others, levels)))
    return states


def pins_job(plan, corner_name, header, waveform, point):
    """One deck of a cell: each pin's two edges in every state of the other inputs."""
    vdd = spice.corner(corner_name).vdd
    cell, logic = plan.cell, plan.logic
    ramp = six_digits(waveform.ramp_time(point.slew))
    stop = six_digits(START + ramp + SETTLE_FLOOR)
    transition = min(plan.drive.transition_floor(output, point.load, ramp)
                     for output in logic.outputs)
    tmax = six_digits(spice.max_step(ramp, transition) * (1 - 1e-5))

    inputs, outputs = _sources(logic, f"{point.load:.5e}")

    runs, count = [], 0
    for pin in logic.inputs:
        for side in side_states(logic.inputs, pin):
            block = [f"* {pin} with {' '.join(f'{name}={level}' for name, level in side) or 'no side'}"]
            for name, level in side:
                block.append(f"alter @vin_{name.lower()}[pulse] = [ {vdd * level:g} {vdd * level:g} "
                             f"{START:.4e} 1e-12 1e-12 1e-9 4e-9 ]")
            for low, high in ((0, vdd), (vdd, 0)):
                block += [
                    f"alter @vin_{pin.lower()}[pulse] = [ {low:g} {high:g} {START:.4e} {ramp:.5e} "
                    f"{ramp:.5e} {stop:.5e} {4 * stop:.5e} ]",
                    f"tran {tmax:.5e} {stop:.5e} 0 {tmax:.5e}",
                    f"write pins.raw time v({pin.lower()}) i(vq_{pin.lower()})",
                    "setplot const",
                    "destroy all",
                ]
                count += 1
            runs.append("\n".join(block))

    deck = spice.render(
        "cell_pins.sp", cell=cell.name, corner=corner_name, model_header=header.rstrip(),
        netlist=netlist.subckt_text(cell).rstrip(), vdd=f"{vdd:g}",
        inputs="\n".join(inputs), outputs="\n".join(outputs), ports=" ".join(cell.ports),
        runs="\n\n".join(runs))
    return spice.Job(name=f"pins {cell.name} {corner_name}", deck=deck,
                     outputs={"pins.raw": count}, points=count), ramp, stop


def measure_pins(plan, result, ramp, stop, vdd, thresholds):
    """Input charge of every run of a pins deck between the input's slew thresholds,
    lower then upper on a rising input and upper then lower on a falling one."""
    logic = plan.logic
    plots = spice.read_raw(result.path("pins.raw"))
    wanted = [(pin, side, edge) for pin in logic.inputs for side in side_states(logic.inputs, pin)
              for edge in ("rise", "fall")]
    if len(plots) != len(wanted):
        raise CharacteriseError(f"{result.path('pins.raw')}: {len(plots)} transients, "
                                f"{len(wanted)} expected")
    found = []
    for plot, (pin, side, edge) in zip(plots, wanted):
        rises = edge == "rise"
        lower = thresholds.lower_rise if rises else thresholds.lower_fall
        upper = thresholds.upper_rise if rises else thresholds.upper_fall
        where = (f"{logic.name} pin {pin} input {edge} with "
                 f"{PinCharge(pin, side, edge, 0.0, upper - lower).when}")
        try:
            time, v_in, i_in = plot["time"], plot[f"v({pin.lower()})"], plot[f"i(vq_{pin.lower()})"]
        except KeyError as error:
            raise CharacteriseError(f"{where}: waveform {error} is missing") from None
        if time[-1] < stop * (1 - 1e-6):
            raise CharacteriseError(f"{where}: transient ends at {time[-1]:.4e} s, "
                                    f"{stop:.4e} s expected")

        # slew crossings in the order the input passes them
        crossed = []
        for share in ((lower, upper) if rises else (upper, lower)):
            at = crossing(time, v_in, share * vdd, rises, START, START + ramp)
            if at is None:
                raise CharacteriseError(f"{where}: the input never crosses {share * vdd:.4f} V")
            crossed.append(at)
        found.append(PinCharge(pin, side, edge, integral(time, i_in, *crossed), upper - lower))
    return found


def run_pins(plans, corner_name, header, waveform, thresholds, build):
    """Input charge of every plan's pins at its pin point, into plan.pins."""
    jobs, layout = [], []
    for plan in plans:
        job, ramp, stop = pins_job(plan, corner_name, header, waveform, plan.pin_point)
        jobs.append(job)
        layout.append((plan, ramp, stop))
    vdd = spice.corner(corner_name).vdd
    for (plan, ramp, stop), result in zip(layout, spice.run_jobs(jobs, header, build)):
        plan.pins = measure_pins(plan, result, ramp, stop, vdd, thresholds)


def pin_capacitance(charges, vdd):
    """Rise and fall capacitance of each pin: the largest charge between the slew
    thresholds over every state of the other inputs, over (upper - lower) VDD, with
    the state that sets it.

    Returns {pin: {"rise": (F, PinCharge), "fall": (F, PinCharge)}}; a rising edge
    must draw charge into the pin and a falling one out of it.
    """
    found = {}
    for charge in charges:
        where = f"pin {charge.pin} input {charge.input_edge} with {charge.when}"
        if not (np.isfinite(charge.share) and 0 < charge.share <= 1):
            raise CharacteriseError(f"{where}: slew thresholds {charge.share} of VDD apart")
        sign = 1 if charge.input_edge == "rise" else -1
        if not (np.isfinite(charge.charge) and sign * charge.charge > 0):
            raise CharacteriseError(f"{where}: input charge {charge.charge:.4e} C has the "
                                    "wrong sign")
        value = sign * charge.charge / (charge.share * vdd)
        edges = found.setdefault(charge.pin, {})
        if charge.input_edge not in edges or value > edges[charge.input_edge][0]:
            edges[charge.input_edge] = (value, charge)
    for pin, edges in found.items():
        if set(edges) != {"rise", "fall"}:
            raise CharacteriseError(f"pin {pin}: no {({'rise', 'fall'} - set(edges)).pop()} edge")
    if not found:
        raise CharacteriseError("no input charge to judge")
    return found
