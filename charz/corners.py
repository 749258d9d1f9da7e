"""Corners from the locked limits"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "crawl.limits.toml"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SPREADS = ("typ", "bcs", "wcs")


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str = "typ"
    res: str = "typ"

    def models(self):
        """Model sections of the kit for this corner"""
        return "\n".join([
            f".lib cornerMOShv.lib mos_{self.process}",
            f".lib cornerMOSlv.lib mos_{self.process}",
            f".lib cornerCAP.lib cap_{self.cap}",
            f".lib cornerRES.lib res_{self.res}",
        ])

    def preamble(self, netlist):
        """Deck lines that set the models, the cell's netlist, the temperature and vdd"""
        return [self.models(), f".include {Path(netlist).resolve()}", f".temp {self.temp:g}",
                f".param vdd={self.vdd:g}"]

    def label(self):
        return f"{self.name}_{self.vdd:.2f}V_{self.temp:g}C".replace(".", "p").replace("-", "m")


def corner(entry):
    try:
        found = Corner(name=entry["name"], process=entry["process"], vdd=entry["vdd"],
                       temp=entry["temp"], cap=entry.get("cap", "typ"), res=entry.get("res", "typ"))
    except KeyError as missing:
        raise CornerError(f"corner {entry.get('name', '?')} has no {missing}") from None
    for value in (found.vdd, found.temp):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CornerError(f"corner {found.name} has a vdd or temp that is not a number")
    if found.process not in PROCESSES:
        raise CornerError(f"corner {found.name} has an unknown process {found.process}")
    for spread in (found.cap, found.res):
        if spread not in SPREADS:
            raise CornerError(f"corner {found.name} has an unknown spread {spread}")
    if not 0 < found.vdd <= 3.3:
        raise CornerError(f"corner {found.name} runs at {found.vdd} V, outside 0 to 3.3 V")
    return found


def load(path=LIMITS):
    """Every [[corner]] of a limits file, by name"""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CornerError(f"there is no limits file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path} is not TOML: {error}") from None
    entries = data.get("corner", [])
    if not entries:
        raise CornerError(f"{path} has no [[corner]]")
    found = {}
    for entry in entries:
        item = corner(entry)
        if item.name in found:
            raise CornerError(f"{path} gives corner {item.name} twice")
        found[item.name] = item
    return found
