import tomllib
from dataclasses import dataclass
from pathlib import Path

from quantiphy import Quantity, InvalidNumber

from .errors import SpecError

KNOWN_PROCESSES = ("tt", "ss", "ff")
PASSIVE_CORNERS = ("nom", "high", "low")

# (table, key, kind) of every entry that sizing reads
REQUIRED = [
    ("block", "name", str),
    ("block", "kit", str),
    ("supply", "vdd", float),
    ("supply", "shift", float),
    ("clock", "frequency", float),
    ("load", "resistance", float),
    ("load", "capacitance", float),
    ("corners", "process", list),
    ("corners", "temperatures", list),
    ("corners", "passives", dict),
    ("corners", "crossing", dict),
    ("width", "narrowest_max", float),
    ("width", "widest_min", float),
    ("width", "widest_budget", float),
    ("width", "trim_target", float),
    ("width", "trim_min", float),
    ("width", "trim_max", float),
    ("width", "trim_step_max", float),
    ("width", "trim_window_low", float),
    ("width", "trim_window_high", float),
    ("width", "narrowest_margin", float),
    ("mismatch", "sigma_narrowest", float),
    ("mismatch", "sigma_trim", float),
    ("peak", "min", float),
    ("current", "average_max", float),
    ("design", "unit_w", float),
    ("design", "unit_l", float),
    ("design", "unit_current", float),
    ("design", "diode_units", int),
    ("design", "trim_code", int),
    ("design", "vctrl_trim", float),
    ("design", "shift_budget", float),
    ("driver", "peak_aim", float),
    ("driver", "follower_finger", float),
    ("shaper", "tau", float),
    ("shaper", "hold_ratio", float),
    ("refine", "evaluations", int),
    ("refine", "seed", int),
]


def number(text, where):
    """A number from TOML, or from engineering notation such as 0.8n."""
    if isinstance(text, bool):
        raise SpecError(f"{where}: expected a number, got {text!r}")
    if isinstance(text, (int, float)):
        return float(text)
    if isinstance(text, str):
        try:
            quantity = Quantity(text)
        except (InvalidNumber, ValueError):
            quantity = None
        if quantity is not None and not quantity.units:
            return float(quantity)
    raise SpecError(f"{where}: expected a number, got {text!r}")


@dataclass(frozen=True)
class Corner:
    process: str
    passives: str
    temp: float
    crossing: bool = False

    @property
    def name(self):
        label = f"{self.process} {self.temp:g} C"
        return label if self.passives == "nom" else f"{label}, R and C {self.passives}"

    @property
    def tag(self):
        return f"{self.process}_{self.passives}_{self.temp:g}".replace("-", "m")


@dataclass
class Spec:
    path: Path
    name: str
    kit: str
    vdd: float
    vdd_shift: float
    clock_hz: float
    load_ohm: float
    load_f: float
    processes: list
    temperatures: list
    passives: dict
    crossing: dict
    width: dict
    mismatch: dict
    peak_min: float
    current_max: float
    design: dict
    driver: dict
    shaper: dict
    refine: dict

    def corners(self):
        """Sizing corners: every process at every temperature with its paired passives, then the
        crossing pairs at the extreme temperatures."""
        paired = [Corner(p, self.passives[p], t) for p in self.processes for t in self.temperatures]
        extremes = [min(self.temperatures), max(self.temperatures)] if len(self.temperatures) > 1 else []
        crossing = [
            Corner(p, self.crossing[p], t, True) for p in self.processes if p in self.crossing for t in extremes
        ]
        return paired + crossing

    def corner(self, process, temp, passives=None):
        """The sizing corner of a process and temperature, paired as at sign-off unless told."""
        passives = self.passives[process] if passives is None else passives
        for corner in self.corners():
            if (corner.process, corner.temp, corner.passives) == (process, float(temp), passives):
                return corner
        raise SpecError(f"no sizing corner {process} at {temp} C with {passives} passives")

    def budgets(self):
        """Width budgets in s, each with its mismatch allowance taken off."""
        width, sigma = self.width, self.mismatch
        return {
            "narrowest": width["narrowest_max"] - 3 * sigma["sigma_narrowest"] - width["narrowest_margin"],
            "widest": width["widest_budget"],
            "trim": width["trim_target"],
            "trim_low": width["trim_window_low"] - 3 * sigma["sigma_trim"],
            "trim_high": width["trim_window_high"] + 3 * sigma["sigma_trim"],
            "step": width["trim_step_max"],
        }


def whole(raw, where):
    if isinstance(raw, bool) or not isinstance(raw, int):
        raise SpecError(f"{where}: expected a whole number, got {raw!r}")
    return raw


def entries(path, required):
    """{(table, key): value} of every (table, key, kind) that a specification file must hold."""
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"specification {path} not found")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"specification {path} is not valid TOML: {error}") from None

    values = {}
    for table, key, kind in required:
        where = f"{path.name}: [{table}] {key}"
        section = data.get(table)
        if not isinstance(section, dict) or key not in section:
            raise SpecError(f"{where} is missing")
        raw = section[key]
        if kind is float:
            values[(table, key)] = number(raw, where)
        elif kind is int:
            values[(table, key)] = whole(raw, where)
        elif not isinstance(raw, kind):
            raise SpecError(f"{where}: expected {kind.__name__}, got {raw!r}")
        else:
            values[(table, key)] = raw
    return values


def load(path, vdd=None, processes=None):
    path = Path(path)
    values = entries(path, REQUIRED)

    if values[("block", "kit")] != "sky130":
        raise SpecError(f"{path.name}: kit {values[('block', 'kit')]!r} is not supported, only sky130")

    supply = values[("supply", "vdd")] if vdd is None else vdd
    if not 0.8 <= supply <= 1.95:
        raise SpecError(f"supply {supply} V is outside the 1.8 V devices' range")

    chosen = values[("corners", "process")] if processes is None else processes
    if not chosen:
        raise SpecError("no process corner given")
    for process in chosen:
        if process not in KNOWN_PROCESSES:
            raise SpecError(f"unknown corner {process!r}; known: {', '.join(KNOWN_PROCESSES)}")
    temperatures = [number(t, f"{path.name}: [corners] temperatures") for t in values[("corners", "temperatures")]]
    if not temperatures:
        raise SpecError(f"{path.name}: [corners] temperatures is empty")
    passives = values[("corners", "passives")]
    crossing = values[("corners", "crossing")]
    for table, pairs in (("passives", passives), ("crossing", crossing)):
        for process, value in pairs.items():
            if process not in KNOWN_PROCESSES or value not in PASSIVE_CORNERS:
                raise SpecError(f"{path.name}: [corners] {table} pairs {process!r} with {value!r}")
    for process in chosen:
        if process not in passives:
            raise SpecError(f"{path.name}: [corners] passives names no resistor corner for {process}")

    width = {key: values[("width", key)] for table, key, _ in REQUIRED if table == "width"}
    for key, value in width.items():
        if not 0 < value < 10e-9:
            raise SpecError(f"{path.name}: [width] {key} = {value} s is not a width in the ns range")
    if not width["trim_min"] < width["trim_target"] < width["trim_max"]:
        raise SpecError(f"{path.name}: trim target lies outside its window")
    if not width["widest_budget"] >= width["widest_min"]:
        raise SpecError(f"{path.name}: widest budget is looser than its limit")
    mismatch = {key: values[("mismatch", key)] for table, key, _ in REQUIRED if table == "mismatch"}
    design = {key: values[("design", key)] for table, key, _ in REQUIRED if table == "design"}
    if not 0 <= design["trim_code"] <= 15:
        raise SpecError(f"{path.name}: [design] trim_code {design['trim_code']} is not a 4-bit code")
    if not 0 <= design["vctrl_trim"] <= supply:
        raise SpecError(f"{path.name}: [design] vctrl_trim {design['vctrl_trim']} V lies outside 0 to VDD")
    driver = {key: values[("driver", key)] for table, key, _ in REQUIRED if table == "driver"}
    if not values[("peak", "min")] <= driver["peak_aim"] < supply:
        raise SpecError(f"{path.name}: [driver] peak_aim {driver['peak_aim']} V lies outside the peak limit to VDD")
    shaper = {key: values[("shaper", key)] for table, key, _ in REQUIRED if table == "shaper"}
    if not shaper["tau"] > values[("load", "resistance")] * values[("load", "capacitance")]:
        raise SpecError(f"{path.name}: [shaper] tau {shaper['tau']} s is not above the load's own time constant")
    refine = {key: values[("refine", key)] for table, key, _ in REQUIRED if table == "refine"}
    if refine["evaluations"] < 0:
        raise SpecError(f"{path.name}: [refine] evaluations must not be negative")

    block = Spec(
        path=path,
        name=values[("block", "name")],
        kit=values[("block", "kit")],
        vdd=supply,
        vdd_shift=values[("supply", "shift")],
        clock_hz=values[("clock", "frequency")],
        load_ohm=values[("load", "resistance")],
        load_f=values[("load", "capacitance")],
        processes=list(chosen),
        temperatures=temperatures,
        passives=passives,
        crossing=crossing,
        width=width,
        mismatch=mismatch,
        peak_min=values[("peak", "min")],
        current_max=values[("current", "average_max")],
        design=design,
        driver=driver,
        shaper=shaper,
        refine=refine,
    )
    if block.budgets()["narrowest"] <= 0:
        raise SpecError(f"{path.name}: the mismatch allowance leaves no narrowest width")
    return block
