# ----------------------------------------------------------------------------
# uniform_compensation.py : string copy with equal compensation resistors
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

GENERATED = re.compile(r"^(XRC\d+\s.*\sl=)([\d.]+)", re.M)


def main(source, target):
    text = Path(source).read_text()
    lengths = [float(length) for _, length in GENERATED.findall(text)]
    if len(lengths) != 65:
        sys.exit(f"{source}: found {len(lengths)} compensation resistors, expected 65")
    mean = sum(lengths) / len(lengths)
    Path(target).write_text(GENERATED.sub(lambda match: f"{match[1]}{mean:.2f}", text))
    print(f"every compensation resistor at l = {mean:.2f} um")


if __name__ == "__main__":
    main(*sys.argv[1:])
