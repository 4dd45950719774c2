#!/usr/bin/env python3
"""Copy a cell netlist with mm_ok=0 on every MOS and resistor instance."""
import re
import sys

MODELS = {
    "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos",
    "rppd", "rsil", "rhigh",
}


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1].append(line)
        else:
            lines.append([line])
    return lines


def model_of(first_line):
    words = [word for word in first_line.split() if "=" not in word]
    return words[-1].lower() if len(words) > 1 else None


def freeze(text):
    output = []
    frozen = 0
    for group in logical_lines(text):
        first = group[0]
        if first[:1] in ("x", "X") and model_of(first) in MODELS:
            # an mm_ok already given is overwritten rather than repeated
            group = [re.sub(r"\bmm_ok\s*=\s*\S+", "", line, flags=re.I) for line in group]
            group.append("+ mm_ok=0")
            frozen += 1
        output.extend(group)
    return "\n".join(output) + "\n", frozen


def main():
    if len(sys.argv) != 3:
        sys.exit(f"usage: {sys.argv[0]} INPUT.spice OUTPUT.spice")
    with open(sys.argv[1]) as source:
        text, frozen = freeze(source.read())
    if frozen == 0:
        sys.exit(f"{sys.argv[0]}: no MOS or resistor found in {sys.argv[1]}")
    with open(sys.argv[2], "w") as target:
        target.write(text)
    print(f"{sys.argv[2]}: mm_ok=0 on {frozen} instances")


if __name__ == "__main__":
    main()
