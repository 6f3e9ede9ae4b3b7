"""Copies a cell's netlist with one transistor's gate moved onto a new port, to break a loop there."""
import re
import sys
from pathlib import Path


def break_gate(text, cell, device, port):
    lines = text.splitlines()
    header = [number for number, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line, re.I)]
    if len(header) != 1:
        raise ValueError(f"{len(header)} definitions of {cell}")
    start = header[0]
    end = next((number for number in range(start, len(lines)) if re.match(r"\.ends\b", lines[number], re.I)), None)
    if end is None:
        raise ValueError(f"{cell} has no .ends")

    # the header may run on over continuation lines
    last = start
    while last + 1 < end and lines[last + 1].startswith("+"):
        last += 1
    lines[last] += f" {port}"
    lines[start] = re.sub(rf"^(\.subckt\s+){cell}\b", rf"\g<1>{cell}_probe", lines[start], flags=re.I)

    hits = [number for number in range(last + 1, end) if lines[number].split()[:1] == [device]]
    if len(hits) != 1:
        raise ValueError(f"{len(hits)} devices named {device} in {cell}")
    fields = lines[hits[0]].split()
    if len(fields) < 5 or "=" in fields[2]:
        raise ValueError(f"{device} is not a four-terminal transistor: {lines[hits[0]]}")
    fields[2] = port
    lines[hits[0]] = " ".join(fields)
    return "\n".join(lines[start:end + 1]) + "\n"


def main(argv):
    if len(argv) != 6:
        sys.exit("usage: loop_break.py SOURCE DEST CELL DEVICE PORT")
    source, dest, cell, device, port = argv[1:]
    try:
        text = break_gate(Path(source).read_text(), cell, device, port)
    except ValueError as error:
        sys.exit(f"loop_break: {source}: {error}")
    Path(dest).parent.mkdir(parents=True, exist_ok=True)
    Path(dest).write_text(text)


if __name__ == "__main__":
    main(sys.argv)
