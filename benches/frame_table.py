"""Frame table reader."""

import re
from pathlib import Path

TABLE = Path(__file__).resolve().parent / "frame.inc"

PARAM = re.compile(r"^\.param\s+([a-z_]+)=(\d+)\s*$")


def read(path=TABLE):
    """Return the frame table as {name: cycles}; fail on a line that is not a comment or a .param."""
    cycles = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        match = PARAM.match(text.lower())
        if not match:
            raise ValueError(f"{path}:{number}: not a frame table line: {text}")
        name, value = match.groups()
        if name in cycles:
            raise ValueError(f"{path}:{number}: {name} given twice")
        cycles[name] = int(value)
    for name in ("frame_cycles", "cycle_sample_off", "cycle_ramp_start", "cycle_count_start", "cycle_ramp_end"):
        if name not in cycles:
            raise ValueError(f"{path}: {name} missing")
    return cycles
