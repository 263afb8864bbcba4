# ==============================================================================
#  verify.py  playback, pin and CCS checks against direct runs
# ==============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ccs, characterise, devices, netlist, opensta, spice, tables

PLAYBACK_SEED = 1                     # seed of the drawn bias points
DRAWN_POINTS = 200
ION_SHARE = 0.01                      # error floor, as a share of Ion


# ------------------------------------------------------------------------------
#  Bias points
# ------------------------------------------------------------------------------

def half_step_axis(vdd, step=devices.STEP):
    axis = devices.grid(vdd, step)
    return 0.5 * (axis[1:] + axis[:-1])


def drawn_points(vdd, count=DRAWN_POINTS, seed=PLAYBACK_SEED, step=devices.STEP):
    """Uniform (Vgs, Vds) draws over the grid that miss every grid line by a tenth of a step."""
    axis = devices.grid(vdd, step)
    generator = np.random.default_rng(seed)
    points = []
    while len(points) < count:
        vgs, vds = generator.uniform(axis[0], axis[-1], 2)
        offsets = [abs(value / step - round(value / step)) for value in (vgs, vds)]
        if min(offsets) > 0.1:
            points.append((vgs, vds))
    return np.array(points)


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------

def _pair(suffix, gate, drain, kind):
    if kind.polarity > 0:
        return (f"Vsense_{suffix} {drain} {drain}_m 0\n"
                f"X{suffix} {drain}_m {gate} s s {kind.model} {kind.params}\n"
                f"Vtable_{suffix} {drain} {drain}_t 0\n"
                f"A{suffix} %vd({drain} s) %vd({gate} s) %id({drain}_t s) ids_table")
    return (f"Vsense_{suffix} {drain}_m {drain} 0\n"
            f"X{suffix} {drain}_m {gate} s s {kind.model} {kind.params}\n"
            f"Vtable_{suffix} {drain}_t {drain} 0\n"
            f"A{suffix} %vd(s {drain}) %vd(s {gate}) %id(s {drain}_t) ids_table")


def _pwl_of_index(values):
    pairs = [f"{index}, {value:.6f}" for index, value in enumerate(values)]
    return "\n".join("+ " + ", ".join(pairs[start:start + 8]) + ("," if start + 8 < len(pairs) else "")
                     for start in range(0, len(pairs), 8))


def playback_dc_job(kind, table, corner_name, header):
    vdd = spice.corner(corner_name).vdd
    half = half_step_axis(vdd)
    drawn = np.vstack([drawn_points(vdd), [[vdd, vdd]]])
    rail, gate_nodes, drain_nodes = devices.orientation(kind, vdd)
    _, drawn_gate_nodes, drawn_drain_nodes = devices.orientation(kind, vdd, "gx", "dx")
    deck = spice.render(
        "playback_dc.sp",
        model=kind.model, params=kind.params, corner=corner_name,
        model_header=header.rstrip(), rail=rail,
        gate_nodes=gate_nodes, drain_nodes=drain_nodes,
        grid_pair=_pair("grid", "g", "d", kind),
        drawn_gate_nodes=drawn_gate_nodes, drawn_drain_nodes=drawn_drain_nodes,
        drawn_gate=_pwl_of_index(drawn[:, 0]), drawn_drain=_pwl_of_index(drawn[:, 1]),
        drawn_pair=_pair("drawn", "gx", "dx", kind),
        half_start=f"{half[0]:.6g}", half_stop=f"{half[-1]:.6g}", step=f"{devices.STEP:g}",
        last_index=len(drawn) - 1)
    return spice.Job(name=f"playback dc {kind.key} {corner_name}", deck=deck,
                     outputs={"half.dat": len(half) ** 2, "drawn.dat": len(drawn)},
                     inputs={"ids.table": tables.table2d_text(table, "ids")})


# ------------------------------------------------------------------------------
#  Figure
# ------------------------------------------------------------------------------

@dataclass
class PlaybackPoint:
    device: str
    vgs: float
    vds: float
    spice_a: float
    table_a: float
    error_pct: float


def current_error_pct(table_current, spice_current, ion):
    """abs(I_table - I_spice) / max(abs(I_spice), 0.01 Ion), in percent."""
    table_current = np.asarray(table_current, dtype=float)
    spice_current = np.asarray(spice_current, dtype=float)
    if not (np.all(np.isfinite(table_current)) and np.all(np.isfinite(spice_current))):
        raise ValueError("a playback current is not finite")
    if not np.isfinite(ion) or ion <= 0:
        raise ValueError(f"Ion must be positive, got {ion}")
    floor = np.maximum(np.abs(spice_current), ION_SHARE * ion)
    return 100.0 * np.abs(table_current - spice_current) / floor


def worst_point(points):
    if not points:
        raise ValueError("no playback point to judge")
    return max(points, key=lambda point: point.error_pct)


def _read(path, rows):
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"{path}: unreadable data file ({error})") from None
    if data.shape != (rows, 3):
        raise spice.SimulationError(f"{path}: {data.shape} values, ({rows}, 3) expected")
    return data


def playback_dc_points(kind, corner_name, result):
    vdd = spice.corner(corner_name).vdd
    half = half_step_axis(vdd)
    drawn = np.vstack([drawn_points(vdd), [[vdd, vdd]]])

    grid_data = _read(result.path("half.dat"), len(half) ** 2)
    if not np.allclose(grid_data[:len(half), 0], half, rtol=0, atol=1e-9):
        raise spice.SimulationError(f"{result.path('half.dat')}: sweep axis is off the half steps")
    drawn_data = _read(result.path("drawn.dat"), len(drawn))

    ion = drawn_data[-1, 1]
    vds_grid, vgs_grid = np.meshgrid(half, half)
    vgs = np.concatenate([vgs_grid.ravel(), drawn[:-1, 0]])
    vds = np.concatenate([vds_grid.ravel(), drawn[:-1, 1]])
    spice_current = np.concatenate([grid_data[:, 1], drawn_data[:-1, 1]])
    table_current = np.concatenate([grid_data[:, 2], drawn_data[:-1, 2]])
    errors = current_error_pct(table_current, spice_current, ion)
    return [PlaybackPoint(kind.key, float(g), float(d), float(s), float(t), float(e))
            for g, d, s, t, e in zip(vgs, vds, spice_current, table_current, errors)]


# ------------------------------------------------------------------------------
#  Test inverters
# ------------------------------------------------------------------------------

STEP_LOAD = 10e-15                    # F, fixed load of the step comparison
STEP_RAMP = 1e-12                     # s, input edge of the step
PLAYBACK_SLEWS = (17e-12, 77e-12, 330e-12)    # s, 20% to 80%, on no kit index
PLAYBACK_LOADS = (2.1e-15, 9.3e-15, 27e-15)   # F, on no kit index
SLEW_SPAN = 0.6                       # share of the swing between 20% and 80%
PLAYBACK_ALLOWANCE = (0.05, 2e-12)    # share and s, max(5%, 2 ps)


def pairings(kinds):
    """Every nfet with every pfet, so that each device drives one edge or more."""
    nfets = [kind for kind in kinds if kind.polarity > 0]
    pfets = [kind for kind in kinds if kind.polarity < 0]
    if not nfets or not pfets:
        raise ValueError("test inverters need an nfet and a pfet")
    return [(nfet, pfet) for nfet in nfets for pfet in pfets]


def expected_transition(resistance, capacitance):
    """Lower estimate of the 20% to 80% output time, RC ln 4 over 2."""
    return 0.5 * math.log(4.0) * resistance * capacitance


def _delay_measures(name, output, half, inverting=True):
    """Fall and rise delays of one output, input 50% to output 50%."""
    into_fall, into_rise = ("rise", "fall") if inverting else ("fall", "rise")
    return [f"meas tran fall_{name} trig v(in) val={half:g} {into_fall}=1 "
            f"targ v({output}) val={half:g} fall=1",
            f"meas tran rise_{name} trig v(in) val={half:g} {into_rise}=1 "
            f"targ v({output}) val={half:g} rise=1"]


def echo_lines(names, path, append=False):
    """Control lines that write each measure as "name value" to a data file."""
    return [f'echo "{name} $&{name}" {">" if position == 0 and not append else ">>"} {path}'
            for position, name in enumerate(names)]


def inverter_step_job(pairs, corner_name, header, settle):
    """Step responses of each pairing into STEP_LOAD, both edges, one deck."""
    vdd = spice.corner(corner_name).vdd
    inverters = []
    for index, (nfet, pfet) in enumerate(pairs):
        inverters += [f"Xn{index} out{index} in 0 0 {nfet.model} {nfet.params}",
                      f"Xp{index} out{index} in vdd vdd {pfet.model} {pfet.params}",
                      f"Cload{index} out{index} 0 {STEP_LOAD:.6g}"]
    measures = []
    for index in range(len(pairs)):
        measures += _delay_measures(str(index), f"out{index}", vdd / 2)
    measures += echo_lines([line.split()[2] for line in measures], "step.dat")
    rise_start = 20e-12
    fall_start = rise_start + settle
    tmax = spice.max_step(STEP_RAMP, STEP_RAMP)
    deck = spice.render(
        "inverter_step.sp", corner=corner_name, model_header=header.rstrip(), vdd=f"{vdd:g}",
        rise_start=f"{rise_start:.4e}", rise_stop=f"{rise_start + STEP_RAMP:.4e}",
        fall_start=f"{fall_start:.4e}", fall_stop=f"{fall_start + STEP_RAMP:.4e}",
        inverters="\n".join(inverters), tstep=f"{tmax:.4e}",
        tstop=f"{fall_start + settle:.4e}", tmax=f"{tmax:.4e}", measures="\n".join(measures))
    return spice.Job(name=f"inverter steps {corner_name}", deck=deck,
                     outputs={"step.dat": 0})


def read_named_values(path, names):
    values = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise spice.SimulationError(f"{path}: data file is missing ({error})") from None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            name, value = words
            values[name] = float(value)
        except ValueError:
            raise spice.SimulationError(f"{path}:{number}: unparsed line {line!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise spice.SimulationError(f"{path}: no value for {', '.join(missing)}")
    return values


def step_delays(pairs, result):
    names = [f"{edge}_{index}" for index in range(len(pairs)) for edge in ("fall", "rise")]
    values = read_named_values(result.path("step.dat"), names)
    delays = []
    for index in range(len(pairs)):
        delays.append({"fall": values[f"fall_{index}"], "rise": values[f"rise_{index}"]})
        for edge, delay in delays[-1].items():
            if not delay > 0:
                raise spice.SimulationError(f"{result.path('step.dat')}: {edge}_{index} is {delay}")
    return delays


# ------------------------------------------------------------------------------
#  Model cards
# ------------------------------------------------------------------------------

CARD_NAMES = ("toxe", "dlc", "cgso", "cgdo")


def model_card_job(kinds, corner_name, header):
    devices_text = "\n".join(f"Xdev{index} 0 0 0 0 {kind.model} {kind.params}"
                             for index, kind in enumerate(kinds))
    queries = "\n".join(f"showmod m.xdev{index}.m{kind.model} : {' '.join(CARD_NAMES)} > card{index}.txt"
                        for index, kind in enumerate(kinds))
    deck = spice.render("model_card.sp", corner=corner_name, model_header=header.rstrip(),
                        devices=devices_text, queries=queries)
    return spice.Job(name=f"model cards {corner_name}", deck=deck,
                     outputs={f"card{index}.txt": 0 for index in range(len(kinds))})


def read_card(path):
    values = {}
    text = Path(path).read_text()
    for name in CARD_NAMES:
        match = re.search(rf"^\s*{name}\s+(\S+)\s*$", text, re.MULTILINE)
        if match is None:
            raise spice.SimulationError(f"{path}: no {name} in the model card")
        try:
            values[name] = float(match.group(1))
        except ValueError:
            raise spice.SimulationError(f"{path}: {name} is {match.group(1)!r}") from None
    return values


def worst_ratio(ratios):
    """The ratio farthest from 1, on a log scale."""
    ratios = [float(ratio) for ratio in ratios]
    if not ratios or not all(np.isfinite(ratio) and ratio > 0 for ratio in ratios):
        raise ValueError("ratios must be positive and finite")
    return max(ratios, key=lambda ratio: abs(math.log(ratio)))


# ------------------------------------------------------------------------------
#  Transient playback
# ------------------------------------------------------------------------------

CHARGE_SCALE = 1e15                   # table volts per coulomb, so 1 V is 1 fC


def _table_device(prefix, model_index, gate, drain, polarity):
    source = "0" if polarity > 0 else "vdd"
    if polarity > 0:
        control = f"%vd({drain} {source}) %vd({gate} {source})"
        current, into_gate, into_drain = f"%id({drain} {source})", f"{gate} {source}", f"{drain} {source}"
    else:
        control = f"%vd({source} {drain}) %vd({source} {gate})"
        current, into_gate, into_drain = f"%id({source} {drain})", f"{source} {gate}", f"{source} {drain}"
    lines = [f"A{prefix}i {control} {current} ids_d{model_index}"]
    for terminal, nodes in (("g", into_gate), ("d", into_drain)):
        lines += [f"A{prefix}{terminal} {control} %v({prefix}q{terminal}) q{terminal}_d{model_index}",
                  f"C{prefix}{terminal} {prefix}q{terminal} {prefix}x{terminal} {1 / CHARGE_SCALE:g}",
                  f"V{prefix}{terminal} {prefix}x{terminal} 0 0",
                  f"F{prefix}{terminal} {nodes} V{prefix}{terminal} 1"]
    return lines


def playback_tran_job(pairs, loaded, corner_name, header, resistance, driver):
    """Table inverters beside transistor inverters, each behind a clkinv_1 driver.

    The driver makes the gate charge of the inverter under test part of the
    delay; resistance bounds the settling time.
    """
    vdd = spice.corner(corner_name).vdd
    kinds = []
    for pair in pairs:
        kinds += [kind for kind in pair if kind.key not in [known.key for known in kinds]]
    index_of = {kind.key: index for index, kind in enumerate(kinds)}

    inputs, models = {}, []
    for kind in kinds:
        index = index_of[kind.key]
        table = loaded[kind.key]
        inputs[f"d{index}_ids.table"] = tables.table2d_text(table, "ids")
        inputs[f"d{index}_qg.table"] = tables.table2d_text(table, "qg", CHARGE_SCALE)
        inputs[f"d{index}_qd.table"] = tables.table2d_text(table, "qd", CHARGE_SCALE)
        for name in ("ids", "qg", "qd"):
            models.append(f".model {name}_d{index} table2d (offset=0 gain=1 order=2 "
                          f'file="d{index}_{name}.table")')

    inverters = []
    for index, (nfet, pfet) in enumerate(pairs):
        inverters += [f"* pair {index}: {nfet.key} with {pfet.key}",
                      f"Xds{index} in 0 0 vdd vdd ins{index} {driver.name}",
                      f"Vgs{index} ins{index} gs{index} 0",
                      f"Xn{index} outs{index} gs{index} 0 0 {nfet.model} {nfet.params}",
                      f"Xp{index} outs{index} gs{index} vdd vdd {pfet.model} {pfet.params}",
                      f"Cs{index} outs{index} 0 1f",
                      f"Xdt{index} in 0 0 vdd vdd int{index} {driver.name}",
                      f"Vgt{index} int{index} gt{index} 0"]
        inverters += _table_device(f"n{index}", index_of[nfet.key], f"gt{index}", f"outt{index}", +1)
        inverters += _table_device(f"p{index}", index_of[pfet.key], f"gt{index}", f"outt{index}", -1)
        inverters.append(f"Ct{index} outt{index} 0 1f")

    points, names = [], []
    delay = 20e-12
    for number, (slew, load) in enumerate(playback_grid()):
        ramp = slew / SLEW_SPAN
        width = 12 * resistance * (load + 5e-15) + ramp
        period = 2 * (width + ramp)
        tmax = spice.max_step(ramp, expected_transition(resistance / 8, load))
        points.append(f"* slew {slew:.4g} s, load {load:.4g} F")
        points.append(f"alter @vin[pulse] = [ 0 {vdd:g} {delay:.4e} {ramp:.4e} {ramp:.4e} "
                      f"{width:.4e} {period:.4e} ]")
        points += [f"alter @{cap}{index}[capacitance] = {load:.6g}"
                   for index in range(len(pairs)) for cap in ("cs", "ct")]
        points.append(f"tran {tmax:.4e} {delay + period:.4e} 0 {tmax:.4e}")
        # the inverter gate falls while the input is high, and rises after
        falling = (delay, delay + ramp + width)
        rising = (delay + ramp + width, delay + period)
        measures = []
        for index in range(len(pairs)):
            for circuit in ("s", "t"):
                measures += _delay_measures(f"{circuit}{index}_p{number}", f"out{circuit}{index}",
                                            vdd / 2, inverting=False)
                for edge, (begin, end) in (("fall", falling), ("rise", rising)):
                    measures.append(f"meas tran charge_{edge}_{circuit}{index}_p{number} "
                                    f"integ i(Vg{circuit}{index}) from={begin:.6e} to={end:.6e}")
            for node in (f"gt{index}", f"outt{index}"):
                measures += [f"meas tran high_{node}_p{number} max v({node})",
                             f"meas tran low_{node}_p{number} min v({node})"]
        points += measures

        # measures live in the plot of their own transient, so write them now
        written = [line.split()[2] for line in measures]
        points += echo_lines(written, "playback.dat", append=bool(names))
        names += written

    deck = spice.render("playback_tran.sp", corner=corner_name, model_header=header.rstrip(),
                        driver=netlist.subckt_text(driver).rstrip(),
                        table_models="\n".join(models), vdd=f"{vdd:g}",
                        delay=f"{delay:.4e}", ramp="1e-11", width="1e-9", period="2e-9",
                        inverters="\n".join(inverters), points="\n".join(points))
    return spice.Job(name=f"playback transient {corner_name}", deck=deck,
                     outputs={"playback.dat": 0}, inputs=inputs), names


def worst_of_bound(table_delay, spice_delay, allowance=PLAYBACK_ALLOWANCE):
    share, floor = allowance
    if not (np.isfinite(table_delay) and np.isfinite(spice_delay)) or spice_delay <= 0:
        raise ValueError(f"cannot judge a delay of {table_delay} against {spice_delay}")
    return abs(table_delay - spice_delay) / max(share * spice_delay, floor)


OFF_GRID_RATIO = 1000.0               # a point whose table node leaves the grid fails


@dataclass
class TransientPoint:
    pair: int
    edge: str
    slew: float
    load: float
    spice_value: float                # s for a delay, C for a gate charge
    table_value: float
    ratio: float
    off_grid: str = ""


def playback_grid():
    return [(slew, load) for slew in PLAYBACK_SLEWS for load in PLAYBACK_LOADS]


def off_grid(values, node_names, low, high):
    """The first table node that left [low, high], with its extreme, or an empty text."""
    for node, name in node_names:
        peak, trough = values[f"high_{name}"], values[f"low_{name}"]
        if peak > high or trough < low:
            extreme = peak if peak > high else trough
            return f"{node} reached {extreme:.4f} V, grid {low:.4f} to {high:.4f} V"
    return ""


def playback_tran_points(pairs, result, names, corner_name):
    """Delay points and input-charge points of every pair, edge and stimulus."""
    values = read_named_values(result.path("playback.dat"), names)
    axis = devices.grid(spice.corner(corner_name).vdd)
    delays, charges = [], []
    for number, (slew, load) in enumerate(playback_grid()):
        for index in range(len(pairs)):
            nodes = [(node, f"{node}_p{number}") for node in (f"gt{index}", f"outt{index}")]
            outside = off_grid(values, nodes, axis[0], axis[-1])
            for edge in ("fall", "rise"):
                spice_delay = values[f"{edge}_s{index}_p{number}"]
                table_delay = values[f"{edge}_t{index}_p{number}"]
                ratio = OFF_GRID_RATIO if outside else worst_of_bound(table_delay, spice_delay)
                delays.append(TransientPoint(index, edge, slew, load, spice_delay, table_delay,
                                             ratio, outside))

                spice_charge = abs(values[f"charge_{edge}_s{index}_p{number}"])
                table_charge = abs(values[f"charge_{edge}_t{index}_p{number}"])
                ratio = OFF_GRID_RATIO if outside else charge_of_bound(table_charge, spice_charge)
                charges.append(TransientPoint(index, edge, slew, load, spice_charge, table_charge,
                                              ratio, outside))
    return delays, charges


def charge_of_bound(table_charge, spice_charge, share=PLAYBACK_ALLOWANCE[0]):
    """Input charge error over 5% of the transistor's, for one gate edge."""
    if not (np.isfinite(table_charge) and np.isfinite(spice_charge)) or spice_charge <= 0:
        raise ValueError(f"cannot judge a charge of {table_charge} against {spice_charge}")
    return abs(table_charge - spice_charge) / (share * spice_charge)


# ------------------------------------------------------------------------------
#  Pin capacitance against the devices
# ------------------------------------------------------------------------------

@dataclass
class PinRatio:
    cell: str
    pin: str
    swing: float                      # F, whole charge over the swing at the slowest slew
    devices: float                    # F, sum of Cg W of the gates on the pin
    ratio: float


def swing_capacitance(pin):
    """Whole input charge over the swing at the slowest slew, from a read pin's receiver
    tables: the mean over both edges of (C1 + C2) / 2 at the last index_1 point."""
    values = []
    for edge in ("rise", "fall"):
        for half in ("1", "2"):
            group = f"receiver_capacitance{half}_{edge}"
            table = pin.receiver.get(group, ())
            if not table:
                raise ValueError(f"{pin.cell} pin {pin.pin}: {group} is missing")
            values.append(float(table[-1]))
    if not all(np.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"{pin.cell} pin {pin.pin}: receiver capacitances {values} F at the "
                         "slowest slew are not all positive")
    return sum(values) / len(values)


def pin_device_ratios(capacitances, cells, fits_by_key):
    """Each pin's whole charge over the swing, as a capacitance, over the sum of Cg W of
    the devices that it drives.

    capacitances maps (cell, pin) to F; cells maps names to netlist cells; the
    fits give Cg per um by device kind.
    """
    ratios = []
    for (cell_name, pin), capacitance in sorted(capacitances.items()):
        if cell_name not in cells:
            raise ValueError(f"{cell_name} is in the Liberty but not in the netlist")
        gates = [device for device in cells[cell_name].devices if device.gate == pin]
        if not gates:
            raise ValueError(f"{cell_name} pin {pin} drives no device gate")
        total = 0.0
        for device in gates:
            key = netlist.kind_key(device.model, device.w_um, device.l_um)
            if key not in fits_by_key:
                raise ValueError(f"{cell_name} pin {pin}: no fit for {key}")
            total += fits_by_key[key].cg_per_um * device.w_um
        if not (np.isfinite(capacitance) and capacitance > 0):
            raise ValueError(f"{cell_name} pin {pin}: capacitance {capacitance} is not positive")
        ratios.append(PinRatio(cell_name, pin, capacitance, total, capacitance / total))
    if not ratios:
        raise ValueError("no pin to compare")
    return ratios


# ------------------------------------------------------------------------------
#  Pin capacitance under a constant current
# ------------------------------------------------------------------------------

CURRENT_TURN     = 1e-12              # s, the sources' turn from pulling to pushing
CURRENT_CLAMP    = 1e-3               # V, from a rail, over which a source lets go
CURRENT_SPAN     = 3.0                # capacitor rail-to-rail times from the turn to the stop
HELD_CONDUCTANCE = 1e3                # S, from each held input to its level


def drive_current(capacitance, share, vdd, slew):
    """I that takes the capacitance alone across share of VDD in slew, C share VDD / slew."""
    if not all(np.isfinite(value) and value > 0 for value in (capacitance, share, vdd, slew)):
        raise ValueError(f"no current for {capacitance} F across {share} of {vdd} V in {slew} s")
    return capacitance * share * vdd / slew


@dataclass(frozen=True)
class CurrentRun:
    """One transient: a pin's edge under the current in one state of the others."""
    cell: str
    pin: str
    side: tuple                       # (name, level) of every other input, port order
    input_edge: str                   # "rise" or "fall"
    capacitance: float                # F, the written value of the edge
    current: float                    # A, into the pin and into the capacitor
    setting: bool                     # the state of the largest charge between the thresholds

    @property
    def when(self):
        return "&".join(name if level else f"!{name}" for name, level in self.side) or "(none)"


@dataclass(frozen=True)
class CurrentMatch:
    run: CurrentRun
    pin_slew: float                   # s, between the pin's slew crossings
    capacitor_slew: float             # s, between the capacitor's
    pin_delay: float                  # s, from the turn to the pin's 50% crossing
    capacitor_delay: float            # s, from the turn to the capacitor's
    slew_ratio: float
    delay_ratio: float


def slew_shares(thresholds, rising):
    """The slew thresholds of an input edge in the order it crosses them, as shares of VDD."""
    if rising:
        return thresholds.lower_rise, thresholds.upper_rise
    return thresholds.upper_fall, thresholds.lower_fall


def current_runs(cell_name, inputs, written, setting, slew, vdd, thresholds):
    """The runs of one cell in deck order: pin, state of the others, rise then fall.

    written maps (cell, pin) to {"rise": F, "fall": F}; setting maps (pin, edge)
    to the side state of the largest charge between the slew thresholds.
    """
    pins = {pin for cell, pin in written if cell == cell_name}
    if pins != set(inputs):
        raise ValueError(f"{cell_name}: the Liberty gives input pins {sorted(pins)}, the netlist "
                         f"{sorted(inputs)}")
    runs = []
    for pin in inputs:
        for side in characterise.side_states(inputs, pin):
            for edge in ("rise", "fall"):
                if (pin, edge) not in setting:
                    raise ValueError(f"{cell_name} pin {pin}: no setting state of the {edge} edge")
                first, second = slew_shares(thresholds, edge == "rise")
                capacitance = written[(cell_name, pin)][edge]
                runs.append(CurrentRun(cell_name, pin, side, edge, capacitance,
                                       drive_current(capacitance, abs(second - first), vdd, slew),
                                       setting[(pin, edge)] == side))
    return runs


def current_stop(runs, vdd):
    """End of every transient: CURRENT_SPAN rail-to-rail times of the slowest capacitor
    after the turn."""
    if not runs:
        raise ValueError("no run to time")
    return characterise.six_digits(characterise.START + CURRENT_TURN + CURRENT_SPAN * max(
        run.capacitance * vdd / run.current for run in runs))


def _pushed(node, vdd):
    """Current of a source into node: the amplitude pushing away from the starting rail
    after the turn and pulling toward it before, eased off within CURRENT_CLAMP of the
    rail that it drives toward."""
    direction = "v(sense) * v(turn)"
    return (f"v(amp) * (max({direction}, 0) * min(1, ({vdd:g} - v({node})) / {CURRENT_CLAMP:g})"
            f" - max(-{direction}, 0) * min(1, v({node}) / {CURRENT_CLAMP:g}))")


def current_job(plan, runs, corner_name, header):
    """One deck of a cell: every run's pin and the reference capacitor under the same
    current, every output at the pin point's load."""
    vdd = spice.corner(corner_name).vdd
    cell, outputs, load = plan.cell, plan.logic.outputs, plan.pin_point.load
    inputs = list(plan.logic.inputs)
    start = characterise.START
    stop = current_stop(runs, vdd)
    fastest = min(run.capacitance * vdd / run.current for run in runs)
    transition = min(plan.drive.transition_floor(output, load, fastest) for output in outputs)
    tmax = characterise.six_digits(spice.max_step(plan.pin_point.slew, transition) * (1 - 1e-5))

    # Each clamp eases its source off over the last CURRENT_CLAMP before a rail and
    # reverses it past the rail, so a node pushed beyond a rail comes back and the
    # operating point has one solution. The selector zeroes the current source of a
    # held input and the hold of the driven one exactly.
    lines = []
    for pin in inputs:
        node = pin.lower()
        lines += [f"Vdrive_{pin:<5s} drive_{pin} 0 0",
                  f"Vlevel_{pin:<5s} level_{pin} 0 0",
                  f"Bin_{pin:<8s} 0 {pin} I = v(drive_{node}) * {_pushed(node, vdd)}",
                  f"Bhold_{pin:<6s} 0 {pin} I = (1 - v(drive_{node})) * {HELD_CONDUCTANCE:g} * "
                  f"(v(level_{node}) - v({node}))"]
    reference = [f"Bref    0 reference I = {_pushed('reference', vdd)}",
                 "Cref    reference 0 1e-15"]
    loads = [f"Cl_{output:<5s} {output} 0 {load:.5e}" for output in outputs]

    blocks = []
    for run in runs:
        levels = dict(run.side)
        block = [f"* {run.pin} {run.input_edge} with {run.when}"]
        for other in inputs:
            driven = other == run.pin
            block += [f"alter @vdrive_{other.lower()}[dc] = {int(driven)}",
                      f"alter @vlevel_{other.lower()}[dc] = "
                      f"{0 if driven else vdd * levels[other]:g}"]
        block += [f"alter @vsense[dc] = {1 if run.input_edge == 'rise' else -1}",
                  f"alter @vamp[dc] = {run.current:.6e}",
                  f"alter @cref[capacitance] = {run.capacitance:.6e}",
                  f"tran {tmax:.5e} {stop:.5e} 0 {tmax:.5e}",
                  f"write current.raw time v({run.pin.lower()}) v(reference)",
                  "setplot const",
                  "destroy all"]
        blocks.append("\n".join(block))

    deck = spice.render(
        "pin_current.sp", cell=cell.name, corner=corner_name, model_header=header.rstrip(),
        netlist=netlist.subckt_text(cell).rstrip(), vdd=f"{vdd:g}", start=f"{start:.4e}",
        end=f"{start + CURRENT_TURN:.4e}", inputs="\n".join(lines),
        reference="\n".join(reference), outputs="\n".join(loads), ports=" ".join(cell.ports),
        runs="\n\n".join(blocks))
    return spice.Job(name=f"pin current {cell.name} {corner_name}", deck=deck,
                     outputs={"current.raw": len(runs)}, points=len(runs))


def match_ratio(pin_time, capacitor_time, setting):
    """Pin time against the capacitor's over max(5%, 2 ps) of the capacitor's: both
    ways in the setting state, elsewhere only a slower pin counts."""
    if not (np.isfinite(pin_time) and np.isfinite(capacitor_time)) or capacitor_time <= 0:
        raise ValueError(f"cannot judge a pin time of {pin_time} s against {capacitor_time} s")
    error = pin_time - capacitor_time
    if setting:
        error = abs(error)
    return max(0.0, error) / characterise.allowance(capacitor_time)


def node_times(plot, node, run, vdd, thresholds, stop):
    """A node's time between its slew crossings and from the turn to its 50% crossing."""
    where = f"{run.cell} pin {run.pin} input {run.input_edge} with {run.when}"
    try:
        time, volts = plot["time"], plot[f"v({node})"]
    except KeyError as error:
        raise spice.SimulationError(f"{where}: waveform {error} is missing") from None
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise spice.SimulationError(f"{where}: v({node}) holds a value that is not finite")
    if time[-1] < stop * (1 - 1e-6):
        raise spice.SimulationError(f"{where}: transient ends at {time[-1]:.4e} s, "
                                    f"{stop:.4e} s expected")
    rising = run.input_edge == "rise"
    middle = thresholds.input_rise if rising else thresholds.input_fall
    crossed = []
    for share in slew_shares(thresholds, rising) + (middle,):
        at = characterise.crossing(time, volts, share * vdd, rising, characterise.START, stop)
        if at is None:
            raise spice.SimulationError(f"{where}: v({node}) never crosses {share * vdd:.4f} V "
                                        f"by {stop:.4e} s")
        crossed.append(at)
    first, second, half = crossed
    return second - first, half - (characterise.START + CURRENT_TURN / 2)


def current_times(plots, runs, vdd, thresholds):
    """Each run's pin and capacitor times and their ratios, in deck order."""
    if len(plots) != len(runs):
        raise spice.SimulationError(f"{len(plots)} current transients, {len(runs)} expected")
    stop = current_stop(runs, vdd)
    found = []
    for plot, run in zip(plots, runs):
        pin_slew, pin_delay = node_times(plot, run.pin.lower(), run, vdd, thresholds, stop)
        capacitor_slew, capacitor_delay = node_times(plot, "reference", run, vdd, thresholds, stop)
        found.append(CurrentMatch(run, pin_slew, capacitor_slew, pin_delay, capacitor_delay,
                                  match_ratio(pin_slew, capacitor_slew, run.setting),
                                  match_ratio(pin_delay, capacitor_delay, run.setting)))
    return found


def current_worst(matches, figure):
    """The match farthest past its bound by figure, "slew" or "delay"."""
    if not matches:
        raise ValueError("no pin to judge under a current")
    ratios = [getattr(match, f"{figure}_ratio") for match in matches]
    if not all(np.isfinite(ratio) for ratio in ratios):
        raise ValueError(f"a {figure} ratio is not finite")
    return matches[int(np.argmax(ratios))]


def slew_spread(matches):
    """Largest over least and largest less least of the pin's slew-window time over the
    states, by (cell, pin, edge)."""
    if not matches:
        raise ValueError("no pin time to spread")
    times = {}
    for match in matches:
        run = match.run
        times.setdefault((run.cell, run.pin, run.input_edge), []).append(match.pin_slew)
    if not all(np.all(np.isfinite(found)) and min(found) > 0 for found in times.values()):
        raise ValueError("a pin time is not positive")
    return {key: (max(found) / min(found), max(found) - min(found)) for key, found in times.items()}


# ------------------------------------------------------------------------------
#  CCS rebuild
# ------------------------------------------------------------------------------

def rebuild_ratio(rebuilt, simulated):
    """Error over max(5%, 2 ps); a threshold never crossed scores 1000 whatever the sign."""
    if rebuilt is None:
        return ccs.NEVER_CROSSES
    return characterise.centre_ratio(rebuilt, simulated)


# ------------------------------------------------------------------------------
#  Receiver capacitance against direct runs
# ------------------------------------------------------------------------------

SMALL_PIN = 10e-15                    # F, pins under it form the small class


@dataclass(frozen=True)
class ReceiverError:
    cell: str
    pin: str
    capacitance: float                # F, the pin's written capacitance
    group: str                        # receiver_capacitance1_rise ...
    slew: float                       # s
    written: float                    # F, interpolated at the slew
    direct: float                     # F, from the direct run there

    @property
    def error(self):
        return abs(self.written - self.direct)

    @property
    def kind(self):
        return "small" if self.capacitance < SMALL_PIN else "large"


def receiver_worst(errors):
    """The worst error of each pin class; a class with no pin cannot be judged."""
    worst = {}
    for kind in ("small", "large"):
        members = [entry for entry in errors if entry.kind == kind]
        if not members:
            raise ValueError(f"no {kind} pin to judge")
        if not all(np.isfinite(entry.error) for entry in members):
            raise ValueError(f"a {kind} pin's receiver capacitance is not finite")
        worst[kind] = max(members, key=lambda entry: entry.error)
    return worst


# ------------------------------------------------------------------------------
#  OpenSTA's ccs_ceff delays
# ------------------------------------------------------------------------------

STA_SCRIPT = Path(__file__).parents[1] / "sta" / "ccs_ceff.tcl"


def opensta_ceff(lib, cell, pin, output, points, folder, units):
    """Output rise and fall arrivals of one cell instance at each (slew, load), in s.

    The instance is driven by an ideal input with the point's slew and loads
    its output with the point's capacitance, so the arrivals are its delays.
    units are the library's time and capacitance units, in s and F.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    time_unit, capacitance_unit = units
    netlist_path = folder / "ccs_ceff.v"
    netlist_path.write_text(f"module top (in, out);\n  input in;\n  output out;\n"
                            f"  {cell} dut (.{pin}(in), .{output}(out));\nendmodule\n")
    points_path = folder / "ccs_ceff.points"
    points_path.write_text("".join(f"{slew / time_unit:.9g} {load / capacitance_unit:.9g}\n"
                                   for slew, load in points))
    delays_path = folder / "ccs_ceff.delays"
    delays_path.unlink(missing_ok=True)
    settings = dict(EBBCURRENT_LIB=str(Path(lib).resolve()),
                    EBBCURRENT_NETLIST=str(netlist_path), EBBCURRENT_POINTS=str(points_path),
                    EBBCURRENT_DELAYS=str(delays_path), EBBCURRENT_OUTPUT=output)
    try:
        opensta.run(STA_SCRIPT, settings, folder / "ccs_ceff.log")
    except opensta.OpenStaError as error:
        raise spice.SimulationError(str(error)) from None

    found = []
    lines = delays_path.read_text().splitlines() if delays_path.is_file() else []
    if len(lines) != len(points):
        raise spice.SimulationError(f"{delays_path}: {len(lines)} lines for {len(points)} points")
    for number, line in enumerate(lines, start=1):
        try:
            _, _, rise, fall = (float(word) for word in line.split())
        except ValueError:
            raise spice.SimulationError(f"{delays_path}:{number}: unparsed line {line!r}") from None
        found.append((rise * time_unit, fall * time_unit))
    return found
