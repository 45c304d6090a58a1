"""Timing model of the pulser: delay, width distortion, edge rates and mismatch spread as sums of block terms.

Each block term is its value at the corner where it was simulated, scaled by a power law in vh, vdd5, vdd
and absolute temperature. The output edges come from the output pair's on-current into the load.
"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

VARIABLES = ("vh", "vdd5", "vdd", "temp")
KELVIN = 273.15

# application load: transducer and bond pad
LOAD_FARAD = 41e-12
LOAD_OHM = 5e3

# trigger rising to output rising, and trigger falling to output falling
RISING = ("shift_rise", "dead_rise", "float_fall", "pg_fall")
FALLING = ("shift_fall", "off_lag", "float_restore", "pg_rise", "pgback_rise", "ls_floor", "ng_rise")
TERMS = RISING + FALLING


class ModelError(ValueError):
    pass


@dataclass
class Term:
    ns: float
    exponents: dict


@dataclass
class Pair:
    """On-current of one output device against its drain-source voltage, at the corner."""
    vds: np.ndarray
    amps: np.ndarray
    exponents: dict


@dataclass
class Parameters:
    corner: str
    point: dict
    terms: dict
    mp: Pair
    mn: Pair
    pair_farad: float
    sigma: dict


def operating_point(vh, vdd5, vdd, temp):
    return {"vh": float(vh), "vdd5": float(vdd5), "vdd": float(vdd), "temp": float(temp)}


def scale(exponents, point, at):
    """Power law about the corner; temperature counts from absolute zero."""
    factor = 1.0
    for name in VARIABLES:
        x0, x = point[name], at[name]
        if name == "temp":
            x0, x = x0 + KELVIN, x + KELVIN
        factor *= (x / x0) ** exponents[name]
    return factor


def term_ns(p, name, at):
    term = p.terms[name]
    return term.ns * scale(term.exponents, p.point, at)


# output pair

def load_farad(p):
    return LOAD_FARAD + p.pair_farad


def mp_amps(p, v_out, at):
    """MP with its cascode, gate at vfl, sourcing into the output."""
    table = np.interp(at["vh"] - v_out, p.mp.vds, p.mp.amps)
    return table * scale(p.mp.exponents, p.point, at)


def mn_amps(p, v_out, at):
    """MN with its gate at v5, sinking from the output."""
    table = np.interp(v_out, p.mn.vds, p.mn.amps)
    return table * scale(p.mn.exponents, p.point, at)


def charge_ns(farad, v_from, v_to, net_amps, points=2001):
    """Time for net_amps(v) to move farad from v_from to v_to: the integral of C dv / I."""
    v = np.linspace(v_from, v_to, points)
    amps = net_amps(v)
    if np.any(amps <= 0):
        raise ModelError(f"the output stalls between {v_from:.3g} V and {v_to:.3g} V")
    return float(np.trapezoid(farad / amps, v)) * 1e9


def pull_up(p, at):
    return lambda v: mp_amps(p, v, at) - v / LOAD_OHM


def pull_down(p, at):
    return lambda v: mn_amps(p, v, at) + v / LOAD_OHM


def high_level(p, at):
    """Output level where MP's current equals the load resistor's."""
    v = np.linspace(0.0, at["vh"], 4001)
    net = pull_up(p, at)(v)
    if net[0] <= 0:
        raise ModelError("MP carries no current")
    crossing = np.nonzero(net <= 0)[0]
    return at["vh"] if crossing.size == 0 else float(v[crossing[0]])


def out_rise_ns(p, at):
    """pg at its middle to the output at half of vh."""
    return charge_ns(load_farad(p), 0.0, at["vh"] / 2, pull_up(p, at))


def out_fall_ns(p, at):
    """ng at its middle to the output at half of vh, from the level that MP left."""
    return charge_ns(load_farad(p), at["vh"] / 2, high_level(p, at), pull_down(p, at))


def rise_ns(p, at):
    return charge_ns(load_farad(p), 0.1 * at["vh"], 0.9 * at["vh"], pull_up(p, at))


def fall_ns(p, at):
    return charge_ns(load_farad(p), 0.1 * at["vh"], 0.9 * at["vh"], pull_down(p, at))


# the whole path

def delay_ns(p, at):
    """Trigger rising at 50% to the output at half of vh."""
    return sum(term_ns(p, name, at) for name in RISING) + out_rise_ns(p, at)


def falling_delay_ns(p, at):
    return sum(term_ns(p, name, at) for name in FALLING) + out_fall_ns(p, at)


def width_distortion_ns(p, at):
    """Output width at 50% less the trigger's width."""
    return falling_delay_ns(p, at) - delay_ns(p, at)


def delay_sigma_ns(p):
    """Mismatch spread of the delay: the blocks' own spreads, added in quadrature."""
    if not p.sigma:
        raise ModelError(f"no mismatch spread was fitted at {p.corner}")
    return math.sqrt(sum(p.sigma[name] ** 2 for name in RISING))


def figures(p, at=None):
    at = at or p.point
    return {
        "delay_ns": delay_ns(p, at),
        "width_distortion_ns": width_distortion_ns(p, at),
        "rise_ns": rise_ns(p, at),
        "fall_ns": fall_ns(p, at),
    }


# parameter file

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where} is not a number: {value!r}")
    return float(value)


def _exponents(raw, where):
    if not isinstance(raw, dict) or set(raw) != set(VARIABLES):
        raise ModelError(f"{where} needs exponents for exactly {', '.join(VARIABLES)}")
    return {name: _number(raw[name], f"{where}.{name}") for name in VARIABLES}


def _pair(raw, where):
    try:
        vds = np.array([_number(x, f"{where}.vds") for x in raw["vds"]])
        amps = np.array([_number(x, f"{where}.amps") for x in raw["amps"]])
        exponents = _exponents(raw["exponents"], f"{where}.exponents")
    except (KeyError, TypeError) as missing:
        raise ModelError(f"{where} lacks {missing}") from None
    if len(vds) < 2 or len(vds) != len(amps) or np.any(np.diff(vds) <= 0):
        raise ModelError(f"{where} needs a table of rising vds with one current each")
    return Pair(vds, amps, exponents)


def from_dict(raw):
    if not isinstance(raw, dict):
        raise ModelError("the parameters are not a table")
    try:
        point = {name: _number(raw["point"][name], f"point.{name}") for name in VARIABLES}
        terms = {}
        for name in TERMS:
            entry = raw["terms"][name]
            terms[name] = Term(_number(entry["ns"], f"{name}.ns"), _exponents(entry["exponents"], name))
        mp = _pair(raw["mp"], "mp")
        mn = _pair(raw["mn"], "mn")
        pair_farad = _number(raw["pair_pf"], "pair_pf") * 1e-12
        sigma = {name: _number(raw["sigma"][name], f"sigma.{name}") for name in raw.get("sigma") or {}}
        corner = str(raw["corner"])
    except (KeyError, TypeError) as missing:
        raise ModelError(f"the parameters lack {missing}") from None
    if sigma and set(RISING) - set(sigma):
        raise ModelError("the mismatch spread needs every rising term")
    return Parameters(corner, point, terms, mp, mn, pair_farad, sigma)


def to_dict(p):
    def pair(x):
        return {"vds": x.vds.tolist(), "amps": x.amps.tolist(), "exponents": x.exponents}
    return {
        "corner": p.corner,
        "point": p.point,
        "terms": {name: {"ns": t.ns, "exponents": t.exponents} for name, t in p.terms.items()},
        "mp": pair(p.mp),
        "mn": pair(p.mn),
        "pair_pf": p.pair_farad * 1e12,
        "sigma": p.sigma,
    }


def load(path):
    try:
        raw = json.loads(Path(path).read_text())
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not JSON: {error.msg} at line {error.lineno}") from None
    return from_dict(raw)


def save(p, path):
    Path(path).write_text(json.dumps(to_dict(p), indent=1) + "\n")
