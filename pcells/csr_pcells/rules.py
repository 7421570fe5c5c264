"""Python reader of the rule table (tech/<kit>/rules.tsv), the same file the engine reads."""
from dataclasses import dataclass
from pathlib import Path

from .abi import DEFAULT_TECH

KINDS = ("min", "max", "exact", "row")


class RuleTableError(ValueError):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    value: int
    unit: str
    kind: str
    rules: tuple   # kit deck rule names
    source: str

    def um(self) -> float:
        return self.value / 1000.0


def read_rules(directory=DEFAULT_TECH) -> dict:
    """{name: Rule}; a malformed line raises RuleTableError naming the file, line and field."""
    path = Path(directory) / "rules.tsv"
    if not path.exists():
        raise RuleTableError(f"{path}: cannot open the file")
    out = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line or line.startswith("#"):
            continue
        f = line.split("\t")
        if len(f) != 6:
            raise RuleTableError(f"{path}:{n}: field 'columns': expected 6 tab-separated fields, got {len(f)}")
        try:
            value = int(f[1])
        except ValueError:
            raise RuleTableError(f"{path}:{n}: field 'value': '{f[1]}' is not an integer") from None
        if f[3] not in KINDS:
            raise RuleTableError(f"{path}:{n}: field 'kind': '{f[3]}' is not one of {', '.join(KINDS)}")
        out[f[0]] = Rule(f[0], value, f[2], f[3], tuple(f[4].split("+")), f[5])
    return out
