#!/usr/bin/env python3
"""Run a converter bench in two ngspice passes, for the kit's noisy res_xhigh_po.

With enable_noisy_r the resistor body takes the square root of its own resistance, which
goes negative beyond about 50 V, and gmin stepping drives some bodies that far. So the deck
first runs without the flag and writes every settled operating point (set seed_write). The
deck then runs again with the flag, from .nodeset values on every node (set seeded), and
Newton settles each point at once. Only the second pass is printed.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|^Warning(: (upper|lower) limit| : IC on non-existent node| from checkvalid)")
FALLBACK = re.compile(r"Starting dynamic gmin stepping|Starting true gmin stepping|Transient op started")


def start_up(source, folder, drop, add):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [line for line in source.read_text().split("\n") if line.strip() and not drop.search(line)]
    (folder / ".spiceinit").write_text("\n".join(lines + add) + "\n")
    return folder


def deck(title, parts, body):
    return "\n".join([title, *(f'.include "{part}"' for part in parts), body, ".end", ""])


def ngspice(folder, text, init):
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, env=dict(os.environ, SPICE_USERINIT_DIR=str(init)))
    (folder / "run.log").write_text(done.stdout)
    return done


def operating_point(raw):
    """Node voltages of an ASCII raw file that holds one op plot."""
    lines = raw.read_text().split("\n")
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [lines[start + n].split()[1:3] for n in range(count)]
    first = lines.index("Values:") + 1
    values = [float(lines[first].split()[-1])] + [float(line.split()[-1]) for line in lines[first + 1:first + count]]
    nodes = {re.sub(r"^v\((.*)\)$", r"\1", name): value for (name, kind), value in zip(names, values) if kind == "voltage"}
    return {name: value for name, value in nodes.items() if "#" not in name}


def seeds(points):
    """A .nodeset on every node, its value chosen by the parameter seed_point (0 with no seed)."""
    lines = [".param seed_point = -1"]
    # nodes that rest at 0 V at every point need no seed, and a bench's idle side stays as it was
    for node in [node for node in points[0] if any(abs(point.get(node, 0)) > 1e-9 for point in points)]:
        choice = "".join(f"seed_point == {index} ? {point.get(node, 0):.9g} : " for index, point in enumerate(points))
        lines.append(f".nodeset v({node}) = {{{choice}0}}")
    return "\n".join(lines) + "\n"


def first_pass(title, parts, body, run, shift, top):
    """One pass without the flag; returns a problem, or None and the settled points."""
    init = Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit"
    add = ["set seed_write", "set filetype=ascii"] + ([f"set attempt_shift={shift}"] if shift else [])
    plain = start_up(init, run / ("plain" if not shift else f"plain_{shift}"), re.compile(r"enable_noisy_r"), add)
    done = ngspice(plain, deck(title, parts, body), plain)
    errors = [line for line in done.stdout.split("\n") if ERROR.search(line)]
    found = sorted(plain.glob("seed_*.raw"), key=lambda path: int(path.stem.split("_")[1]))
    if done.returncode or errors or not found:
        return f"{errors[0] if errors else 'no operating point written'}; see {plain}/run.log", None
    points = [operating_point(path) for path in found]
    for index, point in enumerate(points):
        far = {node: volts for node, volts in point.items() if not -0.1 < volts < top}
        if far:
            node = max(far, key=lambda name: abs(far[name]))
            return (f"settled point {index} with {len(far)} nodes past the rails ({node} at {far[node]:.4g} V); "
                    f"see {plain}/run.log"), None
    if [int(path.stem.split("_")[1]) for path in found] != list(range(len(found))):
        return f"settled only the points {[path.stem for path in found]}; see {plain}/run.log", None
    return None, points


def main():
    source = Path(sys.argv[1])
    title, body = source.read_text().split("\n", 1)
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    run = Path(os.environ["SIGNOFF_DIR"])
    parts = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    init = Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit"

    # pass 1, without the flag; a point that settles on a state past the rails is
    # solved again from the deck's next setting, up to once per setting
    top = float(os.environ.get("SIGNOFF_VDD", "3")) + 0.1
    for shift in range(5):
        problem, points = first_pass(title, parts, body, run, shift, top)
        if problem is None:
            break
        print(f"the pass without enable_noisy_r, shift {shift}: {problem}")
    if problem is not None:
        print("the pass without enable_noisy_r failed at every setting")
        return 1
    add = [f"set attempt_shift={shift}"] if shift else []
    (run / "seeds.spice").write_text(seeds(points))

    # pass 2, with the start-up file as given
    flagged = start_up(init, run / "flagged", re.compile(r"^$"), ["set seeded"] + add)
    done = ngspice(flagged, deck(title, parts + [run / "seeds.spice"], body), flagged)
    print(done.stdout, end="")
    fallback = FALLBACK.findall(done.stdout)
    if fallback:
        print(f"the seeded pass did not settle by Newton alone ({fallback[0]}); see {flagged}/run.log")
        return 1
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
