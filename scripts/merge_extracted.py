#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# merge_extracted.py  extracted core with parallel fingers merged
# ------------------------------------------------------------------------------
"""Reads Magic's flat extraction of a cell, as signoff extract writes it, and
writes the same .subckt with each set of parallel MOS fingers as one device
and the shorted dummies removed. Wire capacitors, resistors and every other
element are written as extracted."""

import argparse
import dataclasses
import pathlib
import re
import sys

GENERATOR = "scripts/merge_extracted.py"
MOS_MODEL = re.compile(r"sg13_lv_(nmos|pmos)", re.I)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.I)
JUNCTIONS = ("m", "as", "ad", "ps", "pd")
MARGIN = 0.1e-6          # beyond the kit's effective width, which is within 30 nm of w
WRITTEN = (("", 1.0), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))


class MergeError(RuntimeError):
    pass


# ------------------------------------------------------------------ numbers
def value(text):
    """A plain SPICE number with its scale suffix; anything else is refused."""
    found = NUMBER.fullmatch(text.strip())
    if not found:
        raise ValueError(f"'{text}' is not a number")
    return float(found[1]) * SCALES.get((found[2] or "").lower(), 1.0)


def written(number):
    """A number with the largest scale suffix that leaves it at 1 or more."""
    if number == 0:
        return "0"
    suffix, scale = next(((suffix, scale) for suffix, scale in WRITTEN if abs(number) >= scale * (1 - 1e-12)), WRITTEN[-1])
    return f"{number / scale:.9g}{suffix}"


# ------------------------------------------------------------------ reading
@dataclasses.dataclass
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    keys: list          # parameter names in the order written
    values: dict        # parameter name (lower case): text as written

    def number(self, key, default=None):
        text = self.values.get(key)
        if text is None:
            if default is None:
                raise MergeError(f"{self.name} has no {key}")
            return default
        try:
            return value(text)
        except ValueError as error:
            raise MergeError(f"{self.name}: {error}") from None

    @property
    def dummy(self):
        return self.drain == self.gate == self.source

    @property
    def kept_apart(self):
        """A device whose junctions the kit's model would compute otherwise if it
        were merged. The model recomputes as and ad from w and ng when as is 0,
        and clips each finger's STI perimeter (ps/ng less its width) at zero, so
        a device with ps or pd close to its finger width stays as extracted."""
        if self.number("as", 0.0) <= 1e-50:
            return True
        finger = self.number("w") / self.number("ng", 1.0)
        return min(self.number(key) / self.number("ng", 1.0) for key in ("ps", "pd")) < finger + MARGIN

    def text(self):
        fields = " ".join(f"{key}={self.values[key.lower()]}" for key in self.keys)
        return f"{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {self.model} {fields}"


def logical_lines(text):
    """(line number, line) with continuations joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines:
                raise MergeError(f"line {number}: a continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        elif line.strip():
            lines.append((number, line.strip()))
    return lines


def read_mos(number, line):
    words = line.split()
    nodes = [word for word in words[1:] if "=" not in word]
    pairs = [word.split("=", 1) for word in words[1:] if "=" in word]
    if len(nodes) != 5 or any(not key or not text for key, text in pairs):
        raise MergeError(f"line {number}: cannot read the MOS device '{line[:80]}'")
    if words.index(nodes[-1]) != 5:
        raise MergeError(f"line {number}: a parameter stands among the nodes of '{line[:80]}'")
    device = Mos(words[0], *nodes[:4], nodes[4], [key for key, _ in pairs],
                 {key.lower(): text for key, text in pairs})
    for key in ("w", "l"):
        device.number(key)
    return device


def wire(words):
    """A wire capacitor or resistor: two nodes and a plain value."""
    try:
        return len(words) >= 4 and value(words[3]) >= 0
    except ValueError:
        return False


def read_cell(path, cell):
    """(cards ahead of the .subckt, its .subckt line, its body as MOS devices and
    plain lines in the order written)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MergeError(f"{path} is missing: Magic's extraction must come first")
    lines = logical_lines(path.read_text(errors="replace"))
    cards, head, body, closed = [], None, [], False
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if head is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
                head = line
            elif keyword == ".global":
                cards.append(line)
            continue
        if keyword == ".ends":
            closed = True
            break
        if keyword == ".subckt":
            raise MergeError(f"line {number}: a .subckt inside .subckt {cell}, which must be flat")
        if keyword[0] == "x" and MOS_MODEL.fullmatch(next((word for word in reversed(words) if "=" not in word), "")):
            body.append(read_mos(number, line))
        elif keyword[0] in "*." or keyword[0] == "x" and len(words) >= 3 or keyword[0] in "cr" and wire(words):
            body.append(line)
        else:
            raise MergeError(f"line {number}: cannot read '{line[:80]}'")
    if head is None:
        raise MergeError(f"{path} has no .subckt {cell}")
    if not closed:
        raise MergeError(f"{path}: .subckt {cell} has no .ends")
    return cards, head, body


# ------------------------------------------------------------------ merging
def parallel_key(device):
    """Fingers in parallel: one model, gate and bulk, one pair of drain and source
    nets in either order, and the same l, w, ng and other parameters."""
    sizes = tuple(round(device.number(key, 1.0) * scale) for key, scale in (("w", 1e12), ("l", 1e12), ("ng", 1)))
    others = tuple(sorted((key, text.lower()) for key, text in device.values.items()
                          if key not in (*JUNCTIONS, "w", "l", "ng")))
    return device.model.lower(), device.gate, device.bulk, tuple(sorted((device.drain, device.source))), sizes, others


def merged(fingers):
    """One device for a set of parallel fingers: m is their count, and as, ad, ps
    and pd are their sums over m, taken from the side that faces each terminal.
    The kit's card divides the outer fringe capacitance by ng and scales the
    gate current with the instance's w, so the fingers must not become one
    device of a larger w and ng. The kit's mismatch sigma goes as
    1/sqrt(m l w), so the merged device keeps the spread of its fingers, but
    draws one value for all of them where each finger drew its own."""
    first = fingers[0]
    copies = sum(finger.number("m", 1.0) for finger in fingers)
    totals = dict.fromkeys(("as", "ad", "ps", "pd"), 0.0)
    for finger in fingers:
        swapped = finger.drain != first.drain
        for key in totals:
            side = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}[key] if swapped else key
            totals[key] += finger.number("m", 1.0) * finger.number(side)
    keys = list(first.keys)
    if "m" not in first.values:
        keys.insert(next((n + 1 for n, key in enumerate(keys) if key.lower() in ("l", "ng")), len(keys)), "m")
    values = dict(first.values) | {key: written(total / copies) for key, total in totals.items()}
    values["m"] = f"{copies:.9g}"
    return dataclasses.replace(first, keys=keys, values=values)


def merge(body):
    """The body with parallel fingers merged and shorted dummies dropped, and the
    counts (MOS devices before, after, dummies dropped)."""
    devices = [item for item in body if isinstance(item, Mos)]
    groups = {}
    for device in devices:
        if not device.dummy and not device.kept_apart:
            groups.setdefault(parallel_key(device), []).append(device)
    leader = {id(group[0]): group for group in groups.values()}
    out, kept = [], 0
    for item in body:
        if not isinstance(item, Mos):
            out.append(item)
        elif item.dummy:
            continue
        elif item.kept_apart:
            out.append(item.text())
            kept += 1
        elif id(item) in leader:
            group = leader[id(item)]
            out.append((merged(group) if len(group) > 1 else item).text())
            kept += 1
    return out, (len(devices), kept, sum(device.dummy for device in devices))


def netlist(source, cell):
    cards, head, body = read_cell(source, cell)
    lines, counts = merge(body)
    title = f"* {cell}, generated by {GENERATOR} from Magic's extraction, not edited by hand"
    return "\n".join([title, *cards, head, *lines, f".ends {cell}", ""]), counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=pathlib.Path, help="Magic's flat extraction (signoff extract)")
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("--cell", default="imtick_core")
    args = parser.parse_args(argv)
    try:
        text, (before, after, dummies) = netlist(args.source, args.cell)
    except MergeError as error:
        print(f"merge_extracted.py: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"wrote {args.output}: {before} MOS devices, {after} after merging, {dummies} shorted dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
