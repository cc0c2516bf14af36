"""Layout checks of ragcell cells, driven by the marks file written beside each GDS."""

import argparse
import sys
from pathlib import Path

from layoutcheck.devices import Extraction, check_centroid, check_dummies
from layoutcheck.geometry import load_layout
from layoutcheck.guard import check_guard
from layoutcheck.heads import check_resistor_heads
from layoutcheck.implants import check_implants
from layoutcheck.marks import read_marks
from layoutcheck.mim import MimArray, check_mim_centroid, check_mim_dummies
from layoutcheck.resistors import check_resistor_dummies


class Report:
    def __init__(self):
        self.passed = 0
        self.failed = 0

    def add(self, ok, cell, check, message):
        if ok:
            self.passed += 1
        else:
            self.failed += 1
        print(f"{'pass' if ok else 'FAIL'} {cell} {check}: {message}", flush=True)


class Cell:
    """One cell's layout, with the extractions its marks share."""

    def __init__(self, layout, top, kit):
        self.layout = layout
        self.top = top
        self.kit = kit
        self.extraction = None
        self.mims = None

    def check(self, mark):
        layout, top, kit = self.layout, self.top, self.kit
        if mark.kind == "guard":
            return check_guard(layout, top, kit, *mark.arguments)
        if mark.kind == "implants":
            return check_implants(layout, top, kit)
        if mark.kind == "resistor_dummies":
            return check_resistor_dummies(layout, top, kit)
        if mark.kind == "resistor_heads":
            return check_resistor_heads(layout, top, kit)
        if mark.kind in ("mim_centroid", "mim_dummies"):
            if self.mims is None:
                self.mims = MimArray(layout, top, kit)
            if mark.kind == "mim_centroid":
                return check_mim_centroid(self.mims, mark.arguments)
            return check_mim_dummies(self.mims, mark.arguments[0])
        if self.extraction is None:
            self.extraction = Extraction(layout, top, kit)
        if mark.kind == "centroid":
            return check_centroid(self.extraction, mark.arguments)
        return check_dummies(self.extraction, mark.arguments[0])


def check_cell(report, cell, gds_path, marks_path):
    marks = []
    kit = None
    if not marks_path.is_file():
        report.add(False, cell, "marks", f"no marks file {marks_path}, so nothing drives the checks")
    else:
        try:
            marks, kit, problems = read_marks(marks_path)
        except OSError as error:
            problems = [(0, f"cannot read {marks_path}: {error}")]
        for number, problem in problems:
            report.add(False, cell, "marks", problem if number is None else f"line {number}: {problem}")
        if not marks and not problems:
            report.add(False, cell, "marks", f"{marks_path} holds no checks")

    layout, top, problem = load_layout(gds_path, cell)
    if problem:
        report.add(False, cell, "gds", problem)

    drawn = Cell(layout, top, kit) if layout is not None and kit is not None else None
    for mark in marks:
        if layout is None:
            report.add(False, cell, mark.label, "not checked: no usable layout")
            continue
        if kit is None:
            report.add(False, cell, mark.label, "not checked: no kit")
            continue
        try:
            ok, message = drawn.check(mark)
        except Exception as error:
            ok, message = False, f"check stopped: {type(error).__name__}: {error}"
        report.add(ok, cell, mark.label, message)


def main():
    parser = argparse.ArgumentParser(description="Checks ragcell layouts against their marks files.")
    parser.add_argument("build", nargs="?", type=Path, help="build folder holding gds/ and marks/")
    parser.add_argument("--gds", type=Path, help="GDS of one cell")
    parser.add_argument("--marks", type=Path, help="marks file of that cell")
    options = parser.parse_args()
    single = options.gds is not None or options.marks is not None
    if single and (options.gds is None or options.marks is None):
        parser.error("--gds and --marks go together")
    if single == (options.build is not None):
        parser.error("give either a build folder or --gds and --marks")

    report = Report()
    if single:
        cells = [(options.gds.stem, options.gds, options.marks)]
    else:
        gds_folder = options.build / "gds"
        marks_folder = options.build / "marks"
        names = {path.stem for path in gds_folder.glob("*.gds")}
        names |= {path.stem for path in marks_folder.glob("*.marks")}
        cells = [(name, gds_folder / f"{name}.gds", marks_folder / f"{name}.marks") for name in sorted(names)]
        if not cells:
            report.add(False, str(options.build), "cells", f"no GDS or marks files under {options.build}")

    for cell, gds_path, marks_path in cells:
        check_cell(report, cell, gds_path, marks_path)

    print(f"layout checks: {report.passed} passed, {report.failed} failed, {len(cells)} cell(s)")
    return 1 if report.failed else 0


if __name__ == "__main__":
    sys.exit(main())
