# ============================================================================
# conditions.py               the benches' conditions file, read in Python
# ============================================================================
import os
import re
from pathlib import Path

# FLASH4_CONDITIONS names another file for runs at other ends of the pin ranges
FILE = Path(os.environ.get("FLASH4_CONDITIONS",
                           Path(__file__).resolve().parent / "conditions.spice")).resolve()
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
            "g": 1e9}
LINE = re.compile(r"^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)(meg|[fpnumkg])?\s*(\$.*)?$", re.I)


class ConditionsError(Exception):
    pass


def read(path=FILE):
    """Every .param of the conditions file as a number in SI units."""
    path = Path(path)
    if not path.is_file():
        raise ConditionsError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = LINE.match(line)
        if not match:
            raise ConditionsError(f"{path}:{number}: cannot read '{line}'")
        name, value, suffix = match.group(1).lower(), match.group(2), match.group(3)
        try:
            number_value = float(value) * SUFFIXES.get((suffix or "").lower(), 1.0)
        except ValueError:
            raise ConditionsError(f"{path}:{number}: bad number '{value}'") from None
        if name in values:
            raise ConditionsError(f"{path}:{number}: {name} given twice")
        values[name] = number_value
    return values
