"""Block simulations that set the model's parameters"""

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from model import transitions
from model.netlist import read_subcircuits
from model.perturb import SWEEP_NODE

FRONT_END_CELLS = ("fe_core", "fe_bias", "fe_ota", "fe_startup", "ctat_source")
RANGE_ENDS_C = (-20.0, 27.0, 110.0)
NOISE_HOT_LIMIT_C = 95.0
TEMPERATURE_STEP_C = 9.0
CONTINUATION_STEP_C = 3.0
CONTINUATION_TRIES = 3
NOISE_TRIES = 3
RUNNING_CURRENT_A = 0.2e-6
D2_OFFSET_LIMIT_V = 0.01
RESISTOR_SAMPLES = 2000
# Bits of the transition deck that are measured, after the modulator's start and before its end
TRANSITION_BITS = (20, 103)
# At most two ngspice processes at once; MODEL_WORKERS=1 runs one at a time
WORKERS = int(os.environ.get("MODEL_WORKERS", "2"))
CHARGE_FIGURE = re.compile(r"^(ptat|ctat)_charge_error_pct = (\S+)\s*$", re.MULTILINE)
D2_OFFSET = re.compile(r"^d2_offset_v = (\S+)\s*$", re.MULTILINE)
PERTURBATION_NODE = re.compile(r"pert_sweep|\.p[gder]_x")
NAN_OR_ERROR = re.compile(r"^(Error|.*\bnan\b|.*simulation\(s\) aborted|.*Unable to open input file|.*Timestep too small)",
                          re.MULTILINE | re.IGNORECASE)


class SimulationError(Exception):
    pass


@dataclass
class Setup:
    """What signoff hands a command bench: the corner's header, the netlist and a folder to work in."""
    header: Path
    netlist: Path
    folder: Path
    root: Path
    userinit: Path
    corner: str
    vdd: float
    temperature: float
    vddd: float
    header_text: str = field(init=False)
    netlist_text: str = field(init=False)

    def __post_init__(self):
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"no file at {path}")
        self.header_text = self.header.read_text()
        self.netlist_text = self.netlist.read_text()
        self.cells = read_subcircuits(self.netlist_text)

    @classmethod
    def from_environment(cls, root=None):
        environment = os.environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not environment.get(name)]
        if missing:
            raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
        folder = Path(environment["SIGNOFF_DIR"])
        userinit = find_userinit(folder)
        return cls(Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"]), folder,
                   Path(root or os.getcwd()).resolve(), userinit, environment.get("SIGNOFF_CORNER", "unknown"),
                   float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"]),
                   float(environment.get("SIGNOFF_VDDD", "1.2")))

    def header_at(self, temperature, extra_options=""):
        """The corner's header at another die temperature."""
        text, count = re.subn(r"^\.temp\s+\S+", f".temp {temperature:g}", self.header_text, flags=re.MULTILINE)
        if count != 1:
            raise SimulationError("the header does not set .temp exactly once")
        if extra_options:
            text += f"\n.option {extra_options}\n"
        return text

    def library(self, name):
        """The .lib section that the header selects from one of the kit's corner files."""
        match = re.search(rf"^\.lib\s+(\S*{name})\s+(\S+)", self.header_text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise SimulationError(f"the header loads no {name}")
        return Path(match.group(1)), match.group(2)


def find_userinit(folder):
    """The .spiceinit that signoff writes for its runs, which loads the kit's OSDI models."""
    for parent in [folder] + list(folder.parents):
        candidate = parent / "spice" / ".spiceinit"
        if candidate.is_file():
            return candidate.parent
    raise SimulationError(f"no spice/.spiceinit above {folder}")


def run_deck(setup, name, text, outputs=()):
    """Run one deck in batch mode and return its log; fail on an error, a NaN or a missing output."""
    folder = setup.folder / "model"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    # ngspice lowers the case of a deck, so $ROOT in an included file is looked up as root
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(setup.userinit), ROOT=str(setup.root), root=str(setup.root))
    print(f"model: simulating {name}", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=environment)
    log_text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode} (see {log})")
    problem = NAN_OR_ERROR.search(log_text)
    if problem:
        raise SimulationError(f"{name}: {problem.group(0).strip()} (see {log})")
    for output in outputs:
        if not (folder / output).is_file():
            raise SimulationError(f"{name}: wrote no {output} (see {log})")
    return log_text


LOADED_FRONT_END = """
.include {root}/spice/frontend.spice
.include {root}/benches/frontend_loads.inc
vvdda vdda 0 {{vdd}}
ven en 0 {{vdd}}
venb en_b 0 0
xfront vdda en en_b vbp vcm vbe iptat ictat frontend_loaded
"""

# Fall back on a power-up transient where Newton fails, as the loop bench does
POWER_UP = "optran 1 0 0 10n 150u 20u"

# Take Newton alone, with no gmin or source stepping and no transient, where a neighbouring
# solution is known. Source stepping from a failed sweep point lands in the high-current state.
NEWTON_ONLY = "optran 1 0 0 0 10u 0"

OUTPUT_VECTORS = ("v.xfront.vsum#branch v.xfront.vctat#branch v(vbe) v(xfront.xfe.xcore.q1) "
                  "v(xfront.xfe.xcore.q8) v(xfront.xfe.xcore.rtop) v(xfront.xfe.rctat) v(vcm) "
                  "v(xfront.xfe.d2) v(xfront.xfe.vref_filtered)")
OUTPUT_COLUMNS = ("iptat", "ictat", "vbe", "q1", "q8", "rtop", "rctat", "vcm", "d2", "vref")
RAW_VECTORS = {"iptat": "i(v.xfront.vsum)", "d2": "v(xfront.xfe.d2)", "vref": "v(xfront.xfe.vref_filtered)"}
LOAD_NODES = {"sum_mid", "dump_mid", "dump_ref", "dump_gate", "bias_sink"}


def corner_guesses(root):
    """Operating-point guesses of the loaded front end for the three corners: the guess table's
    lines for this instance, and the loop bench's guesses of its own load stand-ins."""
    generated = root / "build" / "guess" / "model.inc"
    if not generated.is_file():
        raise SimulationError(f"no node guesses at {generated}; run make guesses")
    text = (root / "benches" / "loop.inc").read_text()
    try:
        block = text[text.index(".include $ROOT/build/guess/loop.inc"):text.index(".control")]
    except ValueError:
        raise SimulationError("benches/loop.inc has no corner guesses") from None

    def rename(match):
        name = match.group(1)
        head = name.split(".")[0]
        if name in LOAD_NODES or head in ("xsum_top", "xsum_bottom", "xdump_top", "xdump_bottom"):
            return f"v(xfront.{name})"
        return ""

    lines = [line for line in generated.read_text().splitlines() if not line.startswith("*")]
    for line in block.splitlines()[1:]:
        if line.startswith("*"):
            continue
        line = re.sub(r"v\(([^)]+)\)=(\{[^}]*\}|\S+)", lambda match: (rename(match) + "=" + match.group(2))
                      if rename(match) else "", line)
        lines.append(line)
    return "\n".join(lines)


def saved_nodes(path, temperature=None):
    """A .nodeset of every circuit node of an operating point that a deck wrote, at one
    temperature of a temperature sweep, or its last point."""
    vectors = read_ascii_raw(path)
    row = -1
    if temperature is not None:
        # An operating point on its own holds one point, at the temperature of its deck
        scale = vectors.get("temp-sweep", numpy.array([temperature]) if len(next(iter(vectors.values()))) == 1 else None)
        found = [] if scale is None else numpy.flatnonzero(numpy.abs(scale - temperature) < 1e-6)
        if len(found) != 1:
            raise SimulationError(f"{path} holds no operating point at {temperature:g} C")
        row = int(found[0])
    lines = [f"+ {name}={values[row]:.10g}" for name, values in vectors.items()
             if name.startswith("v(") and "#" not in name]
    if not lines:
        raise SimulationError(f"{path} holds no node voltages")
    return ".nodeset\n" + "\n".join(lines)


def temperature_grid(start, end, refinement=1):
    """Continuation temperatures from start to end, and every how many of them a result is kept.
    Kept temperatures lie at most TEMPERATURE_STEP_C apart and end exactly on end; between them
    the sweep moves in steps of at most CONTINUATION_STEP_C, halved at every refinement."""
    span = abs(end - start)
    kept = max(1, math.ceil(span / TEMPERATURE_STEP_C - 1e-9))
    between = max(1, math.ceil(span / kept / CONTINUATION_STEP_C - 1e-9)) * 2 ** (refinement - 1)
    count = kept * between
    return [start + (end - start) * index / count for index in range(count + 1)], between


def start_deck(setup, guesses):
    """The unperturbed operating point at the corner's own temperature, from the guesses."""
    name = f"start_{setup.temperature:g}"
    return name, "\n".join([
        f"Front-end operating point at {setup.temperature:g} C",
        setup.header_at(setup.temperature),
        ".include perturbed.spice",
        LOADED_FRONT_END.format(root=setup.root),
        f"vsweep {SWEEP_NODE} 0 0",
        guesses,
        ".control",
        "set num_threads=1",
        POWER_UP,
        "op",
        "set filetype=ascii",
        f"write {name}.raw",
        ".endc",
        ".end",
        "",
    ])


def check_running(vectors, where):
    """Refuse the zero-current state and the high-current one, where d2 falls far below V_REF."""
    iptat = numpy.atleast_1d(vectors["iptat"])
    offset = numpy.atleast_1d(vectors["d2"] - vectors["vref"])
    if numpy.any(iptat < RUNNING_CURRENT_A):
        raise SimulationError(f"{where}: I_PTAT of {iptat.min():.3g} A, the front end is not running")
    if numpy.any(numpy.abs(offset) > D2_OFFSET_LIMIT_V):
        worst = offset[numpy.argmax(numpy.abs(offset))]
        raise SimulationError(f"{where}: d2 sits {worst * 1e3:.1f} mV from V_REF at I_PTAT up to "
                              f"{iptat.max():.3g} A, so the front end is not in its running state")


def start_point(setup):
    """Solve the corner's own temperature and return its node voltages as a .nodeset."""
    folder = setup.folder / "model"
    name, text = start_deck(setup, corner_guesses(setup.root))
    run_deck(setup, name, text, [f"{name}.raw"])
    raw = read_ascii_raw(folder / f"{name}.raw")
    try:
        vectors = {column: raw[vector] for column, vector in RAW_VECTORS.items()}
    except KeyError as missing:
        raise SimulationError(f"{name}.raw holds no {missing}") from None
    check_running(vectors, f"{setup.temperature:g} C")
    return saved_nodes(folder / f"{name}.raw")


def segment_deck(setup, perturbation, start, end, nodes, refinement):
    """Every mismatch step is solved at the corner's own temperature and carried by a DC sweep of
    the temperature to the end of the segment. The sweep must never restart anywhere else: ngspice
    solves the first point after every wrap of a nested sweep from its junction guesses again, and
    with typical or slow npn13G2 that fails above about 90 C even from the exact node voltages."""
    temperatures, between = temperature_grid(start, end, refinement)
    step = (end - start) / (len(temperatures) - 1)
    # Shorten the step by a part in 1e9, or rounding can leave the last temperature out
    sweep = f"temp {start:.12g} {end:.12g} {step * (1 - 1e-9):.12g}"
    name = f"segment_{end:g}"
    return name, temperatures, between, "\n".join([
        f"Front-end operating points with mismatch steps from {start:g} to {end:g} C",
        setup.header_at(start),
        ".include perturbed.spice",
        LOADED_FRONT_END.format(root=setup.root),
        f"vsweep {SWEEP_NODE} 0 0",
        nodes,
        ".control",
        "set num_threads=1",
        NEWTON_ONLY,
        f"dc {sweep}",
        "set filetype=ascii",
        f"write {name}.raw",
        f"save {OUTPUT_VECTORS}",
        f"dc {sweep} vsweep 0 {perturbation.last_index} 1",
        f"wrdata {name}.txt {OUTPUT_VECTORS}",
        ".endc",
        ".end",
        "",
    ])


def read_segment(path, names, temperatures, steps):
    """Columns at each temperature of a segment. wrdata writes a scale column before every vector,
    and the temperature is the inner sweep, so the rows run through the temperatures at each step."""
    data = numpy.atleast_2d(numpy.loadtxt(path))
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)}")
    if data.shape[0] != steps * len(temperatures):
        raise SimulationError(f"{path}: {data.shape[0]} rows, expected {steps * len(temperatures)}")
    data = data.reshape(steps, len(temperatures), data.shape[1])
    if numpy.any(numpy.abs(data[:, :, 0] - numpy.asarray(temperatures)[None, :]) > 1e-6):
        raise SimulationError(f"{path}: the temperatures do not repeat at every step")
    return {round(float(temperature), 6): {name: data[:, index, 2 * column + 1] for column, name in enumerate(names)}
            for index, temperature in enumerate(temperatures)}


@dataclass
class SweepResult:
    temperature: float
    columns: dict
    nodes: Path = None

    def base(self, name):
        return float(self.columns[name][1])

    def value(self, name, index):
        return float(self.columns[name][index])


def check_sweep(result, perturbation):
    columns = result.columns
    count = len(columns["iptat"])
    if count != perturbation.last_index + 1:
        raise SimulationError(f"{result.temperature:g} C: {count} sweep points, expected {perturbation.last_index + 1}")
    if result.base("iptat") < RUNNING_CURRENT_A or result.base("ictat") < RUNNING_CURRENT_A:
        raise SimulationError(f"{result.temperature:g} C: the front end sits at {result.base('iptat'):.3g} A "
                              f"and the CTAT source at {result.base('ictat'):.3g} A, not running")
    check_running(columns, f"{result.temperature:g} C")
    for name in ("iptat", "ictat"):
        first, second, last = columns[name][0], columns[name][1], columns[name][-1]
        if max(abs(first - second), abs(last - second)) > 2e-6 * abs(second):
            raise SimulationError(f"{result.temperature:g} C: {name} returns to {last:.9g} A after the steps, "
                                  f"not {second:.9g} A, so the sweep did not hold one operating point")


def sweep_segment(setup, perturbation, start, end, nodes):
    """Operating points and mismatch steps from start to end, with a finer continuation after a
    failure, and only the kept temperatures returned."""
    folder = setup.folder / "model"
    for refinement in range(1, CONTINUATION_TRIES + 1):
        name, temperatures, between, text = segment_deck(setup, perturbation, start, end, nodes, refinement)
        try:
            run_deck(setup, name, text, [f"{name}.txt", f"{name}.raw"])
            raw = read_ascii_raw(folder / f"{name}.raw")
            scale = raw.get("temp-sweep")
            if scale is None or len(scale) != len(temperatures):
                raise SimulationError(f"{name}.raw holds {0 if scale is None else len(scale)} temperatures, "
                                      f"expected {len(temperatures)}")
            columns = read_segment(folder / f"{name}.txt", OUTPUT_COLUMNS, scale, perturbation.last_index + 1)
            results = {}
            for index in range(0, len(temperatures), between):
                key = round(temperatures[index], 6)
                result = SweepResult(key, columns[round(float(scale[index]), 6)], folder / f"{name}.raw")
                check_sweep(result, perturbation)
                results[key] = result
            return results
        except SimulationError as problem:
            if refinement == CONTINUATION_TRIES:
                raise
            print(f"model: {problem}; sweeping again in steps half as long", flush=True)


def front_end_sweeps(setup, perturbation, ends=RANGE_ENDS_C):
    """Operating point and every mismatch step from the corner's own temperature to 27 C and to
    both ends of the range, kept at most TEMPERATURE_STEP_C apart."""
    folder = setup.folder / "model"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "perturbed.spice").write_text(perturbation.netlist_text())
    start = setup.temperature
    targets = [end for end in ends if abs(end - start) > 1e-9]
    if not targets:
        raise SimulationError("no temperature to sweep to")
    nodes = start_point(setup)

    # Sweep to each end
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        parts = list(pool.map(lambda end: sweep_segment(setup, perturbation, start, end, nodes), targets))
    return merge_segments(start, targets, parts)


def merge_segments(start, ends, parts):
    """Results of every segment in order of temperature. Where segments overlap, the one to the
    nearer end is kept, because its temperatures are closer together."""
    results = {}
    for end, part in sorted(zip(ends, parts), key=lambda pair: abs(pair[0] - start)):
        covered = (min(results), max(results)) if results else None
        for key, value in part.items():
            if covered is None or not covered[0] - 1e-6 <= key <= covered[1] + 1e-6:
                results[key] = value
    return [results[temperature] for temperature in sorted(results)]


def resistor_deck(setup, width, length):
    """Independent rppd units with the kit's mismatch, each fed by 1 uA."""
    path, section = setup.library("cornerRES.lib")
    lines = [f"rppd mismatch at w {width * 1e6:g} um, l {length * 1e6:g} um",
             f".lib {path} {section}_mismatch", ".option seed=11", ".temp 27"]
    for index in range(RESISTOR_SAMPLES):
        lines.append(f"i{index} 0 n{index} 1u")
        lines.append(f"xr{index} n{index} 0 0 rppd w={width:.6g} l={length:.6g} m=1 b=0")
    lines += [".control", "set num_threads=1", "op", "wrdata resistors.txt " +
              " ".join(f"v(n{index})" for index in range(RESISTOR_SAMPLES)), ".endc", ".end", ""]
    return "\n".join(lines)


def resistor_sigma(setup, width, length):
    """Relative sigma of one rppd unit, drawn by the kit's own mismatch model."""
    run_deck(setup, "rppd_mismatch", resistor_deck(setup, width, length), ["resistors.txt"])
    data = numpy.loadtxt(setup.folder / "model" / "resistors.txt")
    values = numpy.atleast_1d(data)[1::2]
    if len(values) != RESISTOR_SAMPLES or numpy.any(values <= 0):
        raise SimulationError("the rppd mismatch run returned no usable resistances")
    return float(numpy.std(values) / numpy.mean(values))


NOISE_DECK = """Front-end noise at {temperature:g} C
{header}
.include {netlist}
{loads}
{guesses}
* Output: the bitstream mean's deviation, a noiseless combination of both output currents
bmu mu_out 0 v={ictat:.9e}/{total2:.9e}*i(v.xfront.vsum)-{iptat:.9e}/{total2:.9e}*i(v.xfront.vctat)
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1
.control
set num_threads=1
{newton}
op
let d2_offset = v(xfront.xfe.d2) - v(xfront.xfe.vref_filtered)
echo "d2_offset_v = $&d2_offset"
noise v(mu_out) vnoise_input dec 10 0.1 10meg 1
setplot noise1
set filetype=ascii
write noise_{temperature:g}.raw all
setplot noise2
print all
.endc
.end
"""


def noise_candidates(setup, sweeps):
    """Both ends and 27 C, each with the temperatures to fall back on. Noise needs its own
    operating point, which Newton does not reach at 110 C unless the corner itself is hot, so
    elsewhere the hot end is the highest temperature of the sweeps up to 95 C, or the next
    lower ones where Newton fails there too."""
    temperatures = sorted(sweep.temperature for sweep in sweeps)
    by_temperature = {sweep.temperature: sweep for sweep in sweeps}
    hot = [value for value in temperatures if value <= NOISE_HOT_LIMIT_C + 1e-9 or setup.temperature >= value]
    hot = sorted(hot, reverse=True)[:NOISE_TRIES]
    return [[by_temperature[min(temperatures)]], [by_temperature[27.0]], [by_temperature[value] for value in hot]]


def noise_deck(setup, sweep):
    temperature, iptat, ictat = sweep.temperature, sweep.base("iptat"), sweep.base("ictat")
    guesses = saved_nodes(sweep.nodes, temperature)
    guesses = "\n".join(line for line in guesses.splitlines() if not PERTURBATION_NODE.search(line))
    return NOISE_DECK.format(temperature=temperature, header=setup.header_at(temperature), netlist=setup.netlist,
                             guesses=guesses,
                             loads=LOADED_FRONT_END.format(root=setup.root), ictat=ictat, iptat=iptat,
                             total2=(iptat + ictat) ** 2, newton=NEWTON_ONLY)


def noise_offset(log, where):
    """d2 less V_REF at the noise run's operating point, as the deck prints it."""
    found = D2_OFFSET.search(log)
    if not found:
        raise SimulationError(f"{where}: the noise deck printed no d2 offset")
    offset = float(found.group(1))
    if not abs(offset) <= D2_OFFSET_LIMIT_V:
        raise SimulationError(f"{where}: d2 sits {offset * 1e3:.1f} mV from V_REF at the noise run's "
                              f"operating point, so the front end is not in its running state")
    return offset


def read_ascii_raw(path):
    """Vectors of an ngspice ascii raw file, by name."""
    lines = Path(path).read_text(errors="replace").splitlines()
    try:
        variables_at = lines.index("Variables:")
        values_at = lines.index("Values:")
    except ValueError:
        raise SimulationError(f"{path} is not an ascii raw file") from None
    names = [line.split("\t")[2] for line in lines[variables_at + 1:values_at]]
    numbers = []
    for line in lines[values_at + 1:]:
        fields = line.split()
        if not fields:
            continue
        numbers.append(float(fields[-1]))
    if len(numbers) % len(names):
        raise SimulationError(f"{path}: {len(numbers)} values for {len(names)} vectors")
    table = numpy.array(numbers).reshape(-1, len(names))
    return {name: table[:, index] for index, name in enumerate(names)}


def front_end_noise(setup, groups):
    """Noise at the operating point of the first sweep result of each group that Newton solves.
    Returns {temperature: raw vectors}."""
    folder = setup.folder / "model"

    def solve(candidates):
        for index, sweep in enumerate(candidates):
            name = f"noise_{sweep.temperature:g}"
            try:
                log = run_deck(setup, name, noise_deck(setup, sweep), [f"{name}.raw"])
                noise_offset(log, name)
                return sweep.temperature, read_ascii_raw(folder / f"{name}.raw")
            except SimulationError as problem:
                if index == len(candidates) - 1:
                    raise
                print(f"model: {problem}; taking the noise at {candidates[index + 1].temperature:g} C instead",
                      flush=True)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return dict(pool.map(solve, groups))


def bench_deck(setup, name):
    """A deck of benches/ with the corner's header and the netlist after its title."""
    deck = (setup.root / "benches" / f"{name}.sp").read_text().replace("$ROOT", str(setup.root))
    title, rest = deck.split("\n", 1)
    return f"{title}\n{setup.header_text}\n.include {setup.netlist}\n{rest}"


def charge_per_bit(setup):
    """Charge of a bit 0 and a bit 1 against I T, from the charge bench's deck at the corner's own temperature."""
    log = run_deck(setup, "charge", bench_deck(setup, "charge"))
    found = {"ptat": [], "ctat": []}
    for name, value in CHARGE_FIGURE.findall(log):
        found[name].append(float(value))
    if not found["ptat"] or not found["ctat"]:
        raise SimulationError("the charge deck printed no charge errors")
    return {name: float(numpy.mean(values)) / 100 for name, values in found.items()}


def transition_charge(setup):
    """Charge of a pair of bit transitions in the running modulator at the corner's own temperature."""
    run_deck(setup, "transition", bench_deck(setup, "transition"), outputs=("transition.raw",))
    vectors = read_ascii_raw(setup.folder / "model" / "transition.raw")
    try:
        found = transitions.measure(vectors["time"], vectors["i(vmeter_sum)"], vectors["i(vmeter_ptat)"],
                                    vectors["i(vmeter_ctat)"], vectors["v(bs)"], float(numpy.mean(vectors["v(vdda)"])) / 2,
                                    *TRANSITION_BITS)
    except KeyError as missing:
        raise SimulationError(f"the transition deck wrote no {missing}") from None
    except transitions.TransitionError as problem:
        raise SimulationError(f"transition: {problem}") from None
    return found
