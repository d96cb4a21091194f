import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def device_lines(cell):
    text = (ROOT / "ip" / f"{cell}.spice").read_text()
    return [line.split(";")[0].split() for line in text.splitlines() if line.startswith("x")]


def parameters(fields):
    return dict(field.split("=", 1) for field in fields if "=" in field)


def test_trim_dac_groups_are_binary_weighted_units():
    for prefix in ("xnu", "xpu"):
        groups = [fields for fields in device_lines("trim_dac") if re.fullmatch(prefix + r"\d", fields[0])]
        assert len(groups) == 5
        shapes = set()
        for index, fields in enumerate(sorted(groups)):
            values = parameters(fields)
            weight = 2**index
            assert int(values.get("m", 1)) == weight
            assert int(values.get("mult", 1)) == weight
            shapes.add((values["w"], values["l"]))
        assert len(shapes) == 1
