from dataclasses import dataclass
from pathlib import Path

from ..errors import SpecError
from ..spec import KNOWN_PROCESSES, PASSIVE_CORNERS, Corner, entries, number, whole

# (table, key, kind) of every entry that the line's sizing reads
REQUIRED = [
    ("block", "name", str),
    ("block", "kit", str),
    ("supply", "vdd", float),
    ("frame", "period", float),
    ("frame", "taps", int),
    ("corners", "process", list),
    ("corners", "temperatures", list),
    ("corners", "nominal", float),
    ("corners", "passives", dict),
    ("line", "steep_max", float),
    ("line", "margin", float),
    ("mismatch", "leg_sigma", float),
    ("mismatch", "pullup_sigma", float),
    ("refine", "evaluations", int),
    ("refine", "seed", int),
]

TAPS_MAX = 64


@dataclass
class LineSpec:
    path: Path
    name: str
    kit: str
    vdd: float
    frame: float
    taps: int
    processes: list
    temperatures: list
    nominal: float
    passives: dict
    steep_max: float
    margin: float
    leg_sigma: float
    pullup_sigma: float
    evaluations: int
    seed: int

    @property
    def spacing(self):
        return self.frame / self.taps

    def corners(self):
        """tt at its nominal temperature, always, then every chosen process at every temperature with its paired passives."""
        found = [self.nominal_corner()]
        found += [Corner(p, self.passives[p], t) for p in self.processes for t in self.temperatures]
        return found

    def nominal_corner(self):
        return Corner("tt", self.passives["tt"], self.nominal)


def taps_value(raw, where):
    """A tap count from TOML or the command line."""
    if isinstance(raw, str):
        try:
            raw = int(raw.strip())
        except ValueError:
            raise SpecError(f"{where}: expected a whole number of taps, got {raw!r}") from None
    count = whole(raw, where)
    if not 1 <= count <= TAPS_MAX:
        raise SpecError(f"{where}: {count} taps; the line takes 1 to {TAPS_MAX}")
    return count


def frame_value(raw, where):
    """A frame period from TOML or engineering notation such as 20n."""
    period = number(raw, where)
    if not period > 0:
        raise SpecError(f"{where}: a frame of {period:g} s is not a positive period")
    return period


def load(path, taps=None, frame=None, vdd=None, processes=None):
    path = Path(path)
    values = {key: value for (_, key), value in entries(path, REQUIRED).items()}

    if values["kit"] != "sky130":
        raise SpecError(f"{path.name}: kit {values['kit']!r} is not supported, only sky130")
    supply = values["vdd"] if vdd is None else vdd
    if not 0.8 <= supply <= 1.95:
        raise SpecError(f"supply {supply} V is outside the 1.8 V devices' range")

    count = taps_value(values["taps"] if taps is None else taps, "--taps" if taps is not None else f"{path.name}: [frame] taps")
    period = frame_value(values["period"] if frame is None else frame,
                         "--frame" if frame is not None else f"{path.name}: [frame] period")

    chosen = values["process"] if processes is None else processes
    if not chosen:
        raise SpecError("no process corner given")
    for process in chosen:
        if process not in KNOWN_PROCESSES:
            raise SpecError(f"unknown corner {process!r}; known: {', '.join(KNOWN_PROCESSES)}")
    temperatures = [number(t, f"{path.name}: [corners] temperatures") for t in values["temperatures"]]
    if not temperatures:
        raise SpecError(f"{path.name}: [corners] temperatures is empty")
    passives = values["passives"]
    for process, value in passives.items():
        if process not in KNOWN_PROCESSES or value not in PASSIVE_CORNERS:
            raise SpecError(f"{path.name}: [corners] passives pairs {process!r} with {value!r}")
    for process in [*chosen, "tt"]:
        if process not in passives:
            raise SpecError(f"{path.name}: [corners] passives names no resistor corner for {process}")

    if not 1 < values["steep_max"] < 40:
        raise SpecError(f"{path.name}: [line] steep_max {values['steep_max']} /V is not a gm/Id")
    if not 0 < values["margin"] < 0.5:
        raise SpecError(f"{path.name}: [line] margin {values['margin']} must lie between 0 and 0.5")
    for key in ("leg_sigma", "pullup_sigma"):
        if not 0 < values[key] < 0.1:
            raise SpecError(f"{path.name}: [mismatch] {key} {values[key]} is not a fraction of a delay")
    if values["evaluations"] < 0:
        raise SpecError(f"{path.name}: [refine] evaluations must not be negative")

    return LineSpec(path=path, name=values["name"], kit=values["kit"], vdd=supply, frame=period, taps=count,
                    processes=list(chosen), temperatures=temperatures, nominal=values["nominal"], passives=passives,
                    steep_max=values["steep_max"], margin=values["margin"], leg_sigma=values["leg_sigma"],
                    pullup_sigma=values["pullup_sigma"], evaluations=values["evaluations"], seed=values["seed"])
