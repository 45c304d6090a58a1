"""Model bench: the model's parameters from block decks at the corner, then the whole pulser on transistors."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import pulser as model  # noqa: E402

DECKS = HERE / "decks"
RANGE = {"vh": (9.0, 10.0), "vdd5": (4.5, 5.5), "vdd": (1.62, 1.98), "temp": (0.0, 70.0)}

# block decks and the terms that each one times
BLOCKS = {
    "input_shifter": ("shift_rise", "shift_fall"),
    "nonoverlap": ("dead_rise", "off_lag", "ls_floor"),
    "floating_shifter": ("float_fall", "float_restore"),
    "high_predriver": ("pg_fall", "pg_rise", "pgback_rise"),
    "low_predriver": ("ng_rise",),
}
MISMATCH_SAMPLES = 10

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


class SimulationError(RuntimeError):
    pass


def corner_point(environ):
    try:
        return model.operating_point(environ["SIGNOFF_VH"], environ["SIGNOFF_VDD5"],
                                     environ["SIGNOFF_VDD"], environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        raise SimulationError(f"signoff did not set {missing}") from None


def step(point, name):
    """Half the range, toward the other end of it."""
    low, high = RANGE[name]
    middle = (low + high) / 2
    half = (high - low) / 2
    return {**point, name: point[name] + (half if point[name] <= middle else -half)}


def exponent(value, value0, x, x0, where):
    if value == value0:
        return 0.0
    if value * value0 <= 0:
        raise SimulationError(f"{where} changes sign between the corner and its step")
    return math.log(value / value0) / math.log(x / x0)


def absolute(name, x):
    return x + model.KELVIN if name == "temp" else x


def parse_figures(text, names, where):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    figures = {}
    for name in names:
        if name not in found:
            raise SimulationError(f"{where} printed no {name}")
        try:
            figures[name] = float(found[name])
        except ValueError:
            raise SimulationError(f"{where} printed {name} = {found[name]}") from None
        if not math.isfinite(figures[name]):
            raise SimulationError(f"{where} printed {name} = {found[name]}")
    return figures


class Runner:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"missing {path}")

    def ngspice(self, label, lines, names):
        folder = self.folder / label
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "run.sp"
        deck.write_text("\n".join(lines) + "\n")
        # the benches' includes name the project's root as $ROOT
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                env={**os.environ, "ROOT": str(ROOT)})
        log = result.stdout + result.stderr
        (folder / "run.log").write_text(log)
        where = f"{label} ({folder / 'run.log'})"
        if result.returncode != 0:
            raise SimulationError(f"{where} exited with {result.returncode}")
        errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
        if errors:
            raise SimulationError(f"{where}: {errors[0].strip()}")
        return folder, parse_figures(log, names, where)

    def block(self, deck, label, at, v5, rail, names, header=None):
        title, *body = (DECKS / f"{deck}.sp").read_text().splitlines()
        lines = [
            title,
            f".include {header or self.header}",
            f".temp {at['temp']:g}",
            f".param vh={at['vh']:g} vdd5={at['vdd5']:g} vdd={at['vdd']:g}",
            f".param v5={v5:.4f} vrail={rail:.4f}",
            f".include {self.netlist}",
            *body,
        ]
        return self.ngspice(label, lines, names)

    def pulse(self):
        """The pulse bench's own deck, on this netlist at the corner."""
        title, *body = (ROOT / "benches" / "pulse.sp").read_text().splitlines()
        lines = [title, f".include {self.header}", f".include {self.netlist}", *body]
        names = ("delay_ns", "rise_ns", "fall_ns", "width_ns", "trig_width_ns")
        folder, figures = self.ngspice("pulse", lines, names)
        (folder / "limits.raw").unlink(missing_ok=True)
        return figures


def seeded_header(header, seed, folder):
    """The corner's header with mismatch on. ngspice takes only the first seed option, so it is replaced."""
    text = Path(header).read_text()
    text, switched = re.subn(r"(?m)^\.param MC_MM_SWITCH=0$", ".param MC_MM_SWITCH=1", text)
    text, seeded = re.subn(r"(?m)^(\.option.*\bseed=)\d+", rf"\g<1>{seed}", text)
    if switched != 1 or seeded != 1:
        raise SimulationError(f"{header} has no mismatch switch or seed to set")
    path = Path(folder) / f"header_seed_{seed}.spice"
    path.write_text(text)
    return path


def pair_table(folder, name, vh, reverse):
    path = folder / f"{name}.txt"
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 10:
        raise SimulationError(f"{path} is not a sweep of one current")
    v_out, amps = data[:, 0], data[:, 1]
    vds = vh - v_out if reverse else v_out
    order = np.argsort(vds)
    return vds[order], amps[order]


def simulate_point(runner, label, at, header=None, decks=BLOCKS, pair=True):
    """Every block term at one operating point, and the output pair's currents."""
    _, rail = runner.block("rail", f"{label}/rail", at, 0.0, 0.0, ("rail_v", "v5_v"), header)
    v5, vrail = rail["v5_v"], rail["rail_v"]
    terms = {}
    for deck, names in decks.items():
        _, figures = runner.block(deck, f"{label}/{deck}", at, v5, vrail, [f"{n}_ns" for n in names], header)
        terms.update({name: figures[f"{name}_ns"] for name in names})
    if not pair:
        return terms, None
    folder, figures = runner.block("output_stage", f"{label}/output_stage", at, v5, vrail, ("c_out_pf",))
    currents = {
        "mp": pair_table(folder, "mp", at["vh"], reverse=True),
        "mn": pair_table(folder, "mn", at["vh"], reverse=False),
        "pair_pf": figures["c_out_pf"],
    }
    return terms, currents


def exponents(point, value0, stepped_value, where):
    """Power-law exponent in each variable, from the value at the corner and at that variable's step."""
    fitted = {}
    for variable in model.VARIABLES:
        x = absolute(variable, step(point, variable)[variable])
        x0 = absolute(variable, point[variable])
        fitted[variable] = exponent(stepped_value(variable), value0, x, x0, f"{where} in {variable}")
    return fitted


def fit(corner, point, results, sigma):
    """Values at the corner, and each term's exponents from its step in each variable."""
    terms0, pair0 = results["corner"]
    terms = {}
    for name in model.TERMS:
        fitted = exponents(point, terms0[name], lambda variable: results[variable][0][name], name)
        terms[name] = {"ns": terms0[name], "exponents": fitted}

    # each device's current at half of vh across it
    probe = point["vh"] / 2
    pairs = {}
    for device in ("mp", "mn"):
        vds0, amps0 = pair0[device]
        current = lambda variable: float(np.interp(probe, *results[variable][1][device]))  # noqa: E731
        fitted = exponents(point, float(np.interp(probe, vds0, amps0)), current, f"{device} current")
        pairs[device] = {"vds": vds0.tolist(), "amps": amps0.tolist(), "exponents": fitted}

    return model.from_dict({"corner": corner, "point": point, "terms": terms, **pairs,
                            "pair_pf": pair0["pair_pf"], "sigma": sigma})


def mismatch(runner, point, folder):
    """Spread of each rising term over seeded mismatch samples."""
    rising = {deck: tuple(n for n in names if n in model.RISING) for deck, names in BLOCKS.items()}
    rising = {deck: names for deck, names in rising.items() if names}
    samples = {name: [] for name in model.RISING}
    for seed in range(1, MISMATCH_SAMPLES + 1):
        header = seeded_header(runner.header, seed, folder)
        terms, _ = simulate_point(runner, f"sample_{seed}", point, header, rising, pair=False)
        for name in model.RISING:
            samples[name].append(terms[name])
    return {name: float(np.std(values, ddof=1)) for name, values in samples.items()}


def main():
    environ = os.environ
    try:
        folder = Path(environ["SIGNOFF_DIR"])
        runner = Runner(folder, environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"])
        corner = environ["SIGNOFF_CORNER"]
        process = environ["SIGNOFF_PROCESS"]
    except KeyError as missing:
        print(f"model bench: signoff did not set {missing}", file=sys.stderr)
        return 1

    try:
        point = corner_point(environ)
        results = {"corner": simulate_point(runner, "corner", point)}
        for variable in model.VARIABLES:
            results[variable] = simulate_point(runner, f"step_{variable}", step(point, variable))
        sigma = mismatch(runner, point, folder) if process == "tt" else {}
        parameters = fit(corner, point, results, sigma)
        model.save(parameters, folder / "parameters.json")
        predicted = model.figures(parameters)
        transistors = runner.pulse()
    except (SimulationError, model.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    measured = {
        "delay_ns": transistors["delay_ns"],
        "width_distortion_ns": transistors["width_ns"] - transistors["trig_width_ns"],
        "rise_ns": transistors["rise_ns"],
        "fall_ns": transistors["fall_ns"],
    }
    print(f"delay_error_ns = {abs(predicted['delay_ns'] - measured['delay_ns']):.4f}")
    for name in predicted:
        print(f"model_{name} = {predicted[name]:.4f}")
        print(f"transistor_{name} = {measured[name]:.4f}")
    if sigma:
        print(f"model_delay_sigma_ns = {model.delay_sigma_ns(parameters):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
