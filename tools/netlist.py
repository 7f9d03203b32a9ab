# ==============================================================================
# netlist.py  shared helpers of the netlist generators
# ==============================================================================
"""Line wrapping and writing of generated SPICE files."""

import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def wrap(words, first, indent="+ ", width=100):
    """Words after a first line, continued with SPICE '+' lines."""
    lines, line = [], first
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = indent + word
        else:
            line += " " + word
    lines.append(line)
    return lines


def write(relative, text):
    path = ROOT / relative
    path.write_text(text)
    print(f"wrote {relative}")
    return 0
