import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def device_lines(cell):
    text = (ROOT / "ip" / f"{cell}.spice").read_text()
    return [line.split(";")[0].split() for line in text.splitlines() if line.startswith("x")]


def parameters(fields):
    return dict(field.split("=", 1) for field in fields if "=" in field)


def test_trim_dac_groups_are_weighted_units():
    for side in ("n", "p"):
        lines = device_lines("trim_dac")
        binary = sorted(fields for fields in lines if re.fullmatch(f"x{side}u\\d", fields[0]))
        thermometer = [fields for fields in lines if re.fullmatch(f"x{side}t\\d", fields[0])]
        assert len(binary) == 2
        assert len(thermometer) == 7
        weights = [(fields, 2**index) for index, fields in enumerate(binary)]
        weights += [(fields, 4) for fields in thermometer]
        shapes = set()
        for fields, weight in weights:
            values = parameters(fields)
            assert int(values.get("m", 1)) == weight
            assert int(values.get("mult", 1)) == weight
            shapes.add((values["w"], values["l"]))
        assert len(shapes) == 1
