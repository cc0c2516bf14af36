"""The marks file beside each GDS: the kit line and the checks the recipe asks for."""

import math
import re

from .kits import KITS

NET_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")

# tap kinds a guard mark may name; body is a p-tap ring inside deep n-well
TAP_KINDS = ("ptap", "ntap", "body")


class Mark:
    def __init__(self, kind, arguments):
        self.kind = kind
        self.arguments = arguments

    @property
    def label(self):
        if self.kind == "guard":
            tap, rectangle, pin = self.arguments
            # A p-tap label names no tap, whether or not the mark did: fault
            # entries and the built-cell tests match that form.
            words = ([tap] if tap != "ptap" else []) + [f"{value:.3f}" for value in rectangle]
            return "guard ring " + " ".join(words + ([pin] if pin else []))
        return " ".join([self.kind, *self.arguments])


def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def parse_guard(words):
    """guard [ptap|ntap|body] x0 y0 x1 y1 [PIN]; a mark without a tap kind is a p-tap mark."""
    tap = "ptap"
    if words and not is_number(words[0]):
        if words[0] not in TAP_KINDS:
            raise ValueError(f"guard tap kind '{words[0]}' is not {', '.join(TAP_KINDS[:-1])} or {TAP_KINDS[-1]}")
        tap, words = words[0], words[1:]
    if len(words) not in (4, 5):
        raise ValueError(f"guard needs x0 y0 x1 y1 and an optional pin, got {len(words)} value(s)")
    corners = words[:4]
    try:
        x0, y0, x1, y1 = (float(word) for word in corners)
    except ValueError:
        raise ValueError(f"guard coordinates {' '.join(corners)} are not all numbers") from None
    if not all(math.isfinite(value) for value in (x0, y0, x1, y1)):
        raise ValueError(f"guard coordinates {' '.join(corners)} are not all finite")
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"guard rectangle {' '.join(corners)} is empty or reversed")
    pin = words[4] if len(words) == 5 else None
    if pin is not None and not NET_NAME.fullmatch(pin):
        raise ValueError(f"guard pin '{pin}' is not a net name")
    return tap, [x0, y0, x1, y1], pin


def parse_centroid(words):
    if len(words) < 2:
        raise ValueError("centroid needs at least two nets")
    if len(set(words)) != len(words):
        raise ValueError(f"centroid names a net twice: {' '.join(words)}")
    return words


def parse_dummies(words):
    if len(words) != 1:
        raise ValueError(f"dummies needs exactly one net, got {len(words)}")
    return words


def parse_resistor_dummies(words):
    if words:
        raise ValueError(f"resistor_dummies takes no arguments, got {len(words)}")
    return words


def parse_resistor_heads(words):
    if words:
        raise ValueError(f"resistor_heads takes no arguments, got {len(words)}")
    return words


def parse_mim_centroid(words):
    """mim_centroid NET [NET ...]"""
    if not words:
        raise ValueError("mim_centroid needs at least one net")
    for word in words:
        if not NET_NAME.fullmatch(word):
            raise ValueError(f"mim_centroid net '{word}' is not a net name")
    if len(set(words)) != len(words):
        raise ValueError(f"mim_centroid names a net twice: {' '.join(words)}")
    return words


def parse_mim_dummies(words):
    """mim_dummies NET"""
    if len(words) != 1:
        raise ValueError(f"mim_dummies needs exactly one net, got {len(words)}")
    if not NET_NAME.fullmatch(words[0]):
        raise ValueError(f"mim_dummies net '{words[0]}' is not a net name")
    return words


def parse_implants(words):
    if words:
        raise ValueError(f"implants takes no arguments, got {len(words)}")
    return words


PARSERS = {"guard": parse_guard, "centroid": parse_centroid, "dummies": parse_dummies,
           "resistor_dummies": parse_resistor_dummies, "resistor_heads": parse_resistor_heads,
           "mim_centroid": parse_mim_centroid,
           "mim_dummies": parse_mim_dummies, "implants": parse_implants}


def read_marks(path):
    """Returns the marks, the kit named by the kit line (None without a usable one),
    and a list of (line number, problem) for lines that did not parse; a problem
    of the whole file has no line number."""
    marks = []
    problems = []
    kit = None
    kit_lines = 0
    with open(path, encoding="utf-8", errors="replace") as stream:
        for number, text in enumerate(stream, 1):
            words = text.split()
            if not words or words[0].startswith("#"):
                continue
            kind = words[0]
            if kind == "kit":
                kit_lines += 1
                if len(words) != 2:
                    problems.append((number, f"kit needs exactly one name, got {len(words) - 1} in '{text.strip()}'"))
                elif kit is not None:
                    problems.append((number, f"a second kit line '{text.strip()}'"))
                elif words[1] not in KITS:
                    problems.append((number, f"kit '{words[1]}' has no layer table (known: {', '.join(KITS)})"))
                else:
                    kit = KITS[words[1]]
                continue
            if kind not in PARSERS:
                problems.append((number, f"unknown mark kind '{kind}' in '{text.strip()}'"))
                continue
            try:
                marks.append(Mark(kind, PARSERS[kind](words[1:])))
            except ValueError as error:
                problems.append((number, f"cannot parse '{text.strip()}': {error}"))
    if not kit_lines:
        problems.append((None, "no kit line, so the layer table is unknown"))
    return marks, kit, problems
