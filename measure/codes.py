from pathlib import Path

FIELDS = ("bit", "steer", "vref_even", "vref_odd", "deskew_even", "deskew_odd", "strobe_sel", "flags")
LIMITS = {"steer": 2, "vref_even": 127, "vref_odd": 127, "deskew_even": 63, "deskew_odd": 63, "strobe_sel": 1}


def read_codes(path, bits=16):
    """Trained codes that the logic writes, one line a bit: {bit: {field: value}}."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    codes = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != len(FIELDS) or not all(field.isdigit() for field in fields):
            raise ValueError(f"{path}:{number}: expected {len(FIELDS)} unsigned integers, got '{line.strip()}'")
        row = dict(zip(FIELDS, map(int, fields)))
        for name, largest in LIMITS.items():
            if row[name] > largest:
                raise ValueError(f"{path}:{number}: {name} {row[name]} is above {largest}")
        if row["bit"] in codes or not row["bit"] < bits:
            raise ValueError(f"{path}:{number}: bit {row['bit']} repeated or out of range")
        codes[row["bit"]] = row
    if sorted(codes) != list(range(bits)):
        raise ValueError(f"{path}: codes for bits {sorted(codes)}, expected 0 to {bits - 1}")
    return codes


def enables(position):
    """Segment enables of a steering position: four contiguous segments from the position."""
    if position not in (0, 1, 2):
        raise ValueError(f"steering position {position} is not 0, 1 or 2")
    return [int(position <= segment < position + 4) for segment in range(6)]
