import tomllib
from dataclasses import dataclass
from pathlib import Path

from quantiphy import Quantity, InvalidNumber

from .errors import SpecError

KNOWN_PROCESSES = ("tt", "ss", "ff")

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
    ("width", "narrowest_max", float),
    ("width", "widest_min", float),
    ("width", "narrowest_budget", float),
    ("width", "widest_budget", float),
    ("width", "trim_target", float),
    ("width", "trim_min", float),
    ("width", "trim_max", float),
    ("width", "trim_step_max", float),
    ("peak", "min", float),
    ("current", "average_max", float),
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
    width: dict
    peak_min: float
    current_max: float

    def corners(self):
        """Every (process, temperature) pair, processes outermost."""
        return [(p, t) for p in self.processes for t in self.temperatures]


def load(path, vdd=None, processes=None):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"specification {path} not found")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"specification {path} is not valid TOML: {error}") from None

    values = {}
    for table, key, kind in REQUIRED:
        where = f"{path.name}: [{table}] {key}"
        section = data.get(table)
        if not isinstance(section, dict) or key not in section:
            raise SpecError(f"{where} is missing")
        raw = section[key]
        if kind is float:
            values[(table, key)] = number(raw, where)
        elif not isinstance(raw, kind):
            raise SpecError(f"{where}: expected {kind.__name__}, got {raw!r}")
        else:
            values[(table, key)] = raw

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

    width = {key: values[("width", key)] for table, key, _ in REQUIRED if table == "width"}
    for key, value in width.items():
        if not 0 < value < 10e-9:
            raise SpecError(f"{path.name}: [width] {key} = {value} s is not a width in the ns range")
    if not width["trim_min"] < width["trim_target"] < width["trim_max"]:
        raise SpecError(f"{path.name}: trim target lies outside its window")
    if not width["narrowest_budget"] <= width["narrowest_max"]:
        raise SpecError(f"{path.name}: narrowest budget is looser than its limit")
    if not width["widest_budget"] >= width["widest_min"]:
        raise SpecError(f"{path.name}: widest budget is looser than its limit")

    return Spec(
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
        width=width,
        peak_min=values[("peak", "min")],
        current_max=values[("current", "average_max")],
    )
