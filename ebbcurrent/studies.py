# ==============================================================================
#  studies.py  ring oscillator and tapered buffer chain
# ==============================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from . import spice, verify

RING_CELL = "sky130_fd_sc_hd__clkinv_1"
RING_STAGES = 11
RING_FIRST_RISE = 3                   # periods are counted after the first two
RING_PERIODS = 5
CHAIN_RAMP = 40e-12                   # s, input edge of the chains
LOAD_RATIO = 100                      # CLOAD over the first stage's Cin
TAPER_RATIOS = tuple(2.0 + 0.25 * step for step in range(25))
SLIDE_CD_OVER_CG = 2.0
SLIDE_AOPT = 4.35                     # read from the graph of slide 62
FIRST_ORDER = math.log(2)             # 0.69 of the lecture


class StudyError(ValueError):
    pass


# ------------------------------------------------------------------------------
#  Inverter cell from the fits
# ------------------------------------------------------------------------------

@dataclass
class InverterRC:
    r_fall: dict                      # method -> ohm, nfets in parallel
    r_rise: dict                      # method -> ohm, pfets in parallel
    cd: float                         # F, drain charge of every device over VDD
    cg: float                         # F, gate charge of every device over VDD


def inverter_rc(cell, fit_by_key):
    """First-order R and C of an inverter cell whose devices all meet at Y."""
    conductance = {"fall": {"average": 0.0, "differential": 0.0},
                   "rise": {"average": 0.0, "differential": 0.0}}
    cd = cg = 0.0
    for device in cell.devices:
        fit = fit_by_key[f"{device.model}_w{device.w_um:.4g}_l{device.l_um:.4g}"]
        edge = "fall" if fit.edge == "fall" else "rise"
        conductance[edge]["average"] += 1.0 / fit.r_average
        conductance[edge]["differential"] += 1.0 / fit.r_differential
        cd += fit.cd_per_um * device.w_um
        cg += fit.cg_per_um * device.w_um
    if not all(value > 0 for edge in conductance.values() for value in edge.values()):
        raise StudyError(f"{cell.name} lacks a pull-down or a pull-up device")
    return InverterRC({method: 1.0 / value for method, value in conductance["fall"].items()},
                      {method: 1.0 / value for method, value in conductance["rise"].items()},
                      cd, cg)


def mean_resistance(rc, method):
    return 0.5 * (rc.r_fall[method] + rc.r_rise[method])


def first_order_tau(rc, method, load):
    """0.69 R_eff C, with R_eff the mean of the pull-down and pull-up."""
    return FIRST_ORDER * mean_resistance(rc, method) * load


# ------------------------------------------------------------------------------
#  Ring and one loaded stage
# ------------------------------------------------------------------------------

def ring_job(cell, cell_text, corner_name, header, tau_guess):
    vdd = spice.corner(corner_name).vdd
    ring = [f"Xr{index} n{index} 0 0 vdd vdd n{(index + 1) % RING_STAGES} {cell.name}"
            for index in range(RING_STAGES)]
    chain = [f"Xc{index} c{index} 0 0 vdd vdd c{index + 1} {cell.name}" for index in range(5)]
    if list(cell.ports) != ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]:
        raise StudyError(f"{cell.name} has ports {' '.join(cell.ports)}, not A VGND VNB VPB VPWR Y")

    # The period guess only sets the run length; the span is measured.
    period = 2 * RING_STAGES * tau_guess
    stop = (RING_FIRST_RISE + RING_PERIODS + 4) * period * 3
    tmax = spice.max_step(CHAIN_RAMP, 2 * tau_guess)
    deck = spice.render(
        "ring.sp", corner=corner_name, model_header=header.rstrip(), netlist=cell_text.rstrip(),
        vdd=f"{vdd:g}", ring="\n".join(ring), chain="\n".join(chain),
        delay="100p", ramp=f"{CHAIN_RAMP:.4e}", width=f"{stop / 6:.4e}", period=f"{stop / 3:.4e}",
        tstep=f"{tmax:.4e}", tstop=f"{stop:.4e}", tmax=f"{tmax:.4e}", half=f"{vdd / 2:g}",
        first=RING_FIRST_RISE, last=RING_FIRST_RISE + RING_PERIODS)
    return spice.Job(name=f"ring {corner_name}", deck=deck, outputs={"ring.dat": 0})


@dataclass
class RingResult:
    tau_p: float                      # s, 1 / (2 n f)
    stage_fall: float                 # s
    stage_rise: float                 # s

    @property
    def stage_tau(self):
        return 0.5 * (self.stage_fall + self.stage_rise)


def ring_result(result):
    values = verify.read_named_values(result.path("ring.dat"), ["span", "stage_fall", "stage_rise"])
    for name, value in values.items():
        if not value > 0:
            raise StudyError(f"{result.path('ring.dat')}: {name} is {value}")
    frequency = RING_PERIODS / values["span"]
    return RingResult(1.0 / (2 * RING_STAGES * frequency), values["stage_fall"], values["stage_rise"])


# ------------------------------------------------------------------------------
#  Optimum stage ratio
# ------------------------------------------------------------------------------

def optimum_ratio(cd_over_cg):
    """Root of a (ln a - 1) = Cd / Cg, which lies above e for Cd / Cg > 0."""
    if not cd_over_cg > 0 or not math.isfinite(cd_over_cg):
        raise StudyError(f"Cd / Cg must be positive, got {cd_over_cg}")
    return brentq(lambda ratio: ratio * (math.log(ratio) - 1) - cd_over_cg, math.e, 1e3, xtol=1e-12)


def slide_stages(ratio, load_ratio=LOAD_RATIO):
    """N = ln(CLOAD / Cg) / ln a - 1, rounded up."""
    return math.ceil(math.log(load_ratio) / math.log(ratio) - 1 - 1e-12)


def stage_count(ratio, load_ratio=LOAD_RATIO):
    """Stages of a swept chain: the whole fanout at the ratio, to the nearest."""
    return max(1, round(math.log(load_ratio) / math.log(ratio)))


# ------------------------------------------------------------------------------
#  Chains
# ------------------------------------------------------------------------------

def _scaled_stage(prefix, node_in, node_out, cell, scale):
    lines = []
    for device in cell.devices:
        rail = "0" if device.body == "VNB" else "vdd"
        lines.append(f"X{prefix}{device.name} {node_out} {node_in} {rail} {rail} {device.model} "
                     f"w={device.w_um * scale:.6g} l={device.l_um:.6g}")
    return lines


def cin_job(cell, corner_name, header):
    vdd = spice.corner(corner_name).vdd
    stages = _scaled_stage("s", "in", "mid", cell, 1.0) + _scaled_stage("l", "mid", "out", cell, 1.0)
    tmax = spice.max_step(CHAIN_RAMP, CHAIN_RAMP)
    times = {"rise_start": 100e-12, "fall_start": 1100e-12}
    deck = spice.render(
        "chain_cin.sp", corner=corner_name, model_header=header.rstrip(), vdd=f"{vdd:g}",
        stages="\n".join(stages),
        rise_start=f"{times['rise_start']:.4e}", rise_stop=f"{times['rise_start'] + CHAIN_RAMP:.4e}",
        fall_start=f"{times['fall_start']:.4e}", fall_stop=f"{times['fall_start'] + CHAIN_RAMP:.4e}",
        rise_from=f"{times['rise_start'] - 50e-12:.4e}", rise_to=f"{times['fall_start'] - 50e-12:.4e}",
        fall_from=f"{times['fall_start'] - 50e-12:.4e}", fall_to="2.05e-9",
        tstep=f"{tmax:.4e}", tstop="2.1e-9", tmax=f"{tmax:.4e}")
    return spice.Job(name=f"chain input capacitance {corner_name}", deck=deck,
                     outputs={"cin.dat": 0})


def input_capacitance(result, vdd):
    values = verify.read_named_values(result.path("cin.dat"), ["charge_rise", "charge_fall"])
    rise, fall = values["charge_rise"], values["charge_fall"]
    if not (rise > 0 > fall):
        raise StudyError(f"{result.path('cin.dat')}: input charge {rise} and {fall} have the wrong signs")
    return 0.5 * (rise - fall) / vdd


def taper_job(cell, corner_name, header, cin, ratios, resistance):
    """One chain for each ratio, sized a^i, into LOAD_RATIO times Cin."""
    vdd = spice.corner(corner_name).vdd
    load = LOAD_RATIO * cin
    chains, measures, names = [], [], []
    for index, ratio in enumerate(ratios):
        count = stage_count(ratio)
        chains.append(f"* chain {index}: a = {ratio:.6g}, {count} stages")
        for stage in range(count):
            node_in = "in" if stage == 0 else f"t{index}_{stage}"
            chains += _scaled_stage(f"{index}_{stage}_", node_in, f"t{index}_{stage + 1}", cell,
                                    ratio ** stage)
        chains.append(f"Cload{index} t{index}_{count} 0 {load:.6g}")
        output = f"t{index}_{count}"
        measures += [f"meas tran first{index} trig v(in) val={vdd / 2:g} rise=1 "
                     f"targ v({output}) val={vdd / 2:g} cross=1",
                     f"meas tran second{index} trig v(in) val={vdd / 2:g} fall=1 "
                     f"targ v({output}) val={vdd / 2:g} cross=2"]
        names += [f"first{index}", f"second{index}"]
    measures += verify.echo_lines(names, "taper.dat")

    # the slowest edge is a chain's last stage into the whole load
    settle = 10 * resistance * load / 2 + 20 * CHAIN_RAMP
    tmax = spice.max_step(CHAIN_RAMP, verify.expected_transition(resistance, cin))
    deck = spice.render(
        "taper_sweep.sp", corner=corner_name, model_header=header.rstrip(), vdd=f"{vdd:g}",
        delay="50p", ramp=f"{CHAIN_RAMP:.4e}", width=f"{settle:.4e}",
        period=f"{2 * settle + 2 * CHAIN_RAMP:.4e}", chains="\n".join(chains),
        tstep=f"{tmax:.4e}", tstop=f"{50e-12 + 2 * settle + 2 * CHAIN_RAMP:.4e}",
        tmax=f"{tmax:.4e}", measures="\n".join(measures))
    return spice.Job(name=f"taper sweep {corner_name}", deck=deck, outputs={"taper.dat": 0}), names


def chain_delays(result, ratios):
    names = [f"{edge}{index}" for index in range(len(ratios)) for edge in ("first", "second")]
    values = verify.read_named_values(result.path("taper.dat"), names)
    delays = []
    for index in range(len(ratios)):
        pair = (values[f"first{index}"], values[f"second{index}"])
        if not all(value > 0 for value in pair):
            raise StudyError(f"{result.path('taper.dat')}: chain {index} delays {pair}")
        delays.append(0.5 * sum(pair))
    return delays


def chain_estimate(rc, ratio, cin, method):
    """First-order chain delay: each stage 0.69 R (Cd + next load), scaled by a^i."""
    count = stage_count(ratio)
    resistance = mean_resistance(rc, method)
    total = 0.0
    for stage in range(count):
        scale = ratio ** stage
        following = LOAD_RATIO * cin if stage == count - 1 else rc.cg * ratio ** (stage + 1)
        total += FIRST_ORDER * (resistance / scale) * (rc.cd * scale + following)
    return total


def penalty_pct(delay_at_optimum, swept):
    """Chain delay at a_opt over the best delay of all chains, in percent."""
    delays = [float(value) for value in list(swept) + [delay_at_optimum]]
    if not all(np.isfinite(value) and value > 0 for value in delays):
        raise StudyError("chain delays must be positive")
    best = min(delays)
    return 100.0 * (delay_at_optimum - best) / best
