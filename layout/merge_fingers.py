"""Merges the parallel MOS fingers of a flat Magic extraction into one instance each."""

import argparse
import re
import sys
from pathlib import Path

MAGIC_TITLE = re.compile(r"\* \S+, extracted by Magic\s*$")
MOS_MODEL = re.compile(r"sg13_(lv|hv)_[np]mos")

# Outer gate fringe on each side, per metre of finger width (cfrw in sg13g2_moslv_parm.lib,
# 0.6 fF for a 3 um NMOS finger). The kit's model divides it by ng, so a merged device carries the
# fringe of one finger; the other fingers' share is put back as capacitors to keep the flat
# extraction's gate load.
FRINGE_F_PER_M = {"sg13_lv_nmos": 2e-10, "sg13_lv_pmos": 1e-10}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
SCALE = {
    None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
}
SIZES = ("w", "l", "as", "ad", "ps", "pd")
SWAPPED = {"w": "w", "l": "l", "as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}

# Widths and lengths are compared in whole picometres, far under the 5 nm grid.
KEY_RESOLUTION = 1e-12


class MergeError(Exception):
    pass


def value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2) and match.group(2).lower()]


def statements(lines):
    """Yields (line number, text), with continuation lines joined to their statement."""
    number, text = None, None
    for index, line in enumerate(lines, 1):
        if line.startswith("+"):
            if text is None:
                raise MergeError(f"line {index}: continuation with nothing to continue")
            text += " " + line[1:].strip()
            continue
        if text is not None:
            yield number, text
        number, text = index, line.rstrip()
    if text is not None:
        yield number, text


class Finger:
    def __init__(self, name, nets, model, params):
        self.name = name
        self.drain, self.gate, self.source, self.bulk = nets
        self.model = model
        self.sizes = {key: value(params.pop(key)) for key in SIZES}
        ng = value(params.pop("ng", "1"))
        if ng < 1 or ng != int(ng):
            raise ValueError(f"ng={ng:g}")
        self.ng = int(ng)
        self.others = params

    def key(self):
        finger_width = round(self.sizes["w"] / self.ng / KEY_RESOLUTION)
        length = round(self.sizes["l"] / KEY_RESOLUTION)
        pair = frozenset((self.drain, self.source))
        return self.model, self.gate, self.bulk, pair, length, finger_width, tuple(self.others.items())


def parse_instance(tokens):
    """Splits an X line into name, nets, model and its key=value parameters."""
    first_param = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    if first_param < 3:
        raise ValueError("too few nodes")
    params = {}
    for token in tokens[first_param:]:
        key, separator, text = token.partition("=")
        if not separator or not key or not text or key.lower() in params:
            raise ValueError(f"bad parameter {token}")
        params[key.lower()] = text
    return tokens[0], tokens[1:first_param - 1], tokens[first_param - 1], params


def parse(lines):
    """Returns the netlist as a list of kept lines and Finger groups, and the cell's name."""
    items, groups, cell = [], {}, None
    for number, text in statements(lines):
        tokens = text.split()
        try:
            if not tokens or tokens[0].startswith("*"):
                items.append(text)
                continue

            head = tokens[0].lower()
            if head == ".subckt":
                if len(tokens) < 2:
                    raise ValueError("no cell name")
                cell = tokens[1]
                groups = {}
                items.append(text)
            elif head in (".ends", ".end"):
                groups = {}
                items.append(text)
            elif head[0] in "cr":
                if len(tokens) < 4:
                    raise ValueError("too few fields")
                value(tokens[3])
                items.append(text)
            elif head[0] == "x":
                name, nets, model, params = parse_instance(tokens)
                if not MOS_MODEL.fullmatch(model):
                    items.append(text)
                    continue
                if model not in FRINGE_F_PER_M:
                    raise ValueError(f"no gate fringe known for {model}")
                if len(nets) != 4:
                    raise ValueError(f"{len(nets)} nodes on a MOS")
                missing = [key for key in SIZES if key not in params]
                if missing:
                    raise ValueError(f"no {', '.join(missing)}")
                finger = Finger(name, nets, model, params)
                group = groups.get(finger.key())
                if group is None:
                    group = groups[finger.key()] = []
                    items.append(group)
                group.append(finger)
            else:
                raise ValueError("unknown element")
        except (ValueError, KeyError) as error:
            raise MergeError(f"line {number}: {error}: {text}") from None

    if cell is None:
        raise MergeError("no .subckt")
    return items, cell


def length_text(metres):
    return f"{metres / 1e-6:.9g}u"


def area_text(square_metres):
    return f"{square_metres / 1e-12:.9g}p"


def merged_line(group):
    """One instance for a group, oriented as its first finger."""
    first = group[0]
    total = dict.fromkeys(SIZES, 0.0)
    for finger in group:
        reversed_finger = finger.drain != first.drain
        for key in SIZES:
            total[SWAPPED[key] if reversed_finger else key] += finger.sizes[key]
    ng = sum(finger.ng for finger in group)

    # The kit's model drops all four junction sizes and estimates its own when as is zero, so a
    # device whose areas Magic gave to the drain side alone is turned round.
    drain, source = first.drain, first.source
    if total["as"] <= 1e-50 < total["ad"]:
        drain, source = source, drain
        total["as"], total["ad"], total["ps"], total["pd"] = total["ad"], total["as"], total["pd"], total["ps"]

    nets = f"{drain} {first.gate} {source} {first.bulk}"
    sizes = (
        f"w={length_text(total['w'])} l={length_text(first.sizes['l'])} ng={ng} "
        f"as={area_text(total['as'])} ad={area_text(total['ad'])} "
        f"ps={length_text(total['ps'])} pd={length_text(total['pd'])}"
    )
    others = "".join(f" {key}={text}" for key, text in first.others.items())
    lines = [f"{first.name} {nets} {first.model} {sizes}{others}"]
    if len(group) > 1:
        fringe = (ng - first.ng) * FRINGE_F_PER_M[first.model] * first.sizes["w"] / first.ng
        for side, net in (("d", drain), ("s", source)):
            lines.append(f"Cfringe_{first.name}_{side} {first.gate} {net} {fringe / 1e-15:.9g}f")
    return "\n".join(lines)


def merge(source_path, text):
    # signoff extract writes a configuration's own netlist in place of Magic's when one is set,
    # so anything else is refused rather than merged again
    title = text.partition("\n")[0]
    if not MAGIC_TITLE.match(title):
        raise MergeError(f"line 1 is not the title of Magic's extraction: {title}")
    items, cell = parse(text.splitlines())

    lines = [f"* {cell}, extracted by Magic, fingers merged by layout/merge_fingers.py from {source_path}"]
    items = items[1:]
    fingers = devices = 0
    for item in items:
        if isinstance(item, list):
            lines.append(merged_line(item))
            fingers += len(item)
            devices += 1
        else:
            lines.append(item)
    return "\n".join(lines) + "\n", fingers, devices


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merges parallel MOS fingers of a flat Magic extraction.")
    parser.add_argument("extraction", help="Magic's flat netlist (signoff extract)")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)

    # A failed run removes the old output, so that no bench simulates an older layout.
    output = Path(arguments.output)
    try:
        text = Path(arguments.extraction).read_text()
        merged, fingers, devices = merge(arguments.extraction, text)
    except (OSError, MergeError) as error:
        reason = error.strerror if isinstance(error, OSError) else error
        print(f"error: {arguments.extraction}: {reason}", file=sys.stderr)
        output.unlink(missing_ok=True)
        return 1

    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(merged)
    print(f"{output}: {fingers} MOS fingers merged into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
