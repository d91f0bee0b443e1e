# ----------------------------------------------------------------------------
# conditions.py : corners and cell areas from the project's views
# ----------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

from shade.characterise.deck import Corner

CONFIG = "signoff/shade33.toml"
LEF    = "build/lef/shade33.lef"


class ConditionsError(Exception):
    pass


def _toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConditionsError(f"cannot read {path}: {error}") from error


def corners(config=CONFIG):
    """Corners of the locked specification, each with the Liberty file it names."""
    project = _toml(config)
    if "include" not in project:
        raise ConditionsError(f"{config} includes no limits file")
    limits = _toml(Path(config).parent.parent / project["include"])
    files = {entry["name"]: entry.get("lib", []) for entry in project.get("corner", [])}
    found = []
    for entry in limits.get("corner", []):
        name = entry["name"]
        if len(files.get(name, [])) != 1:
            raise ConditionsError(f"{config}: corner {name} must name exactly one Liberty file")
        library = Path(files[name][0]).stem
        found.append(Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]), library))
    if not found:
        raise ConditionsError(f"{config}: no corners")
    return found


def liberty_files(config=CONFIG):
    """The Liberty file that the configuration names for each corner."""
    project = _toml(config)
    found = {}
    for entry in project.get("corner", []):
        files = entry.get("lib", [])
        if len(files) != 1:
            raise ConditionsError(f"{config}: corner {entry.get('name')} must name exactly one Liberty file")
        found[entry["name"]] = Path(files[0])
    if not found:
        raise ConditionsError(f"{config}: no corners")
    return found


MACRO = re.compile(r"^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$", re.M | re.S)
SIZE  = re.compile(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", re.M)


def areas(lef=LEF):
    """Cell areas in um2 from the SIZE of each MACRO."""
    try:
        text = Path(lef).read_text()
    except OSError as error:
        raise ConditionsError(f"cannot read {lef}: {error}") from error
    found = {}
    for match in MACRO.finditer(text):
        size = SIZE.search(match.group(2))
        if not size:
            raise ConditionsError(f"{lef}: MACRO {match.group(1)} has no SIZE")
        found[match.group(1)] = float(size.group(1)) * float(size.group(2))
    if not found:
        raise ConditionsError(f"{lef} holds no MACRO")
    return found
