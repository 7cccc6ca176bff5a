#!/usr/bin/env python3
"""Histograms of our timing errors by arc class.

Each input (signoff's kit comparison and arcs check, our unseen-point report and
the playback results) is read in full and every entry becomes a signed percent
error against its reference. The entry is put in a class by its arc's timing
type, sense and output edge, taken from our Liberty, and the classes are counted
in fixed bins for the summary markdown and drawn as PNG histograms.
"""

import argparse
import bisect
import csv
import json
import math
import os
import re
import shlex
import statistics
import sys

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as pyplot
from matplotlib.ticker import MaxNLocator
import numpy
from liberty.parser import LibertyParserError, parse_liberty

REFERENCE_HEADER = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
UNSEEN_HEADER = ["cell", "arc", "edge", "point", "cell", "slew", "load", "delay", "ngspice",
                 "error", "allowed", "transition", "ngspice", "error", "allowed", "share"]
PLAYBACK_HEADER = ["cell", "arc", "timing_type", "timing_sense", "table", "i", "j", "slew_ps",
                   "load_ff", "way", "what", "reference_ps", "playback_ps", "error_pct", "share"]
TABLE_EDGES = {"cell_rise": "rise", "cell_fall": "fall",
               "rise_transition": "rise", "fall_transition": "fall"}
OTHER_EDGE = {"rise": "fall", "fall": "rise"}

BIN_LABELS = ["<-20", "-20..-10", "-10..-5", "-5..-2", "-2..0",
              "0..2", "2..5", "5..10", "10..20", ">20"]
BIN_LIMITS = [2.0, 5.0, 10.0, 20.0]
PLOT_LIMIT = 25.0


class InputError(Exception):
    """A problem with one input, located by file and line or item."""

    def __init__(self, where, problem):
        super().__init__(f"{where}: {problem}")


def at(path, line):
    return f"{path}:{line}"


# reading helpers

def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except FileNotFoundError:
        raise InputError(path, "no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(path, f"cannot be read ({error})") from None


def number(where, text, what):
    try:
        value = float(text)
    except ValueError:
        raise InputError(where, f"{what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise InputError(where, f"{what} {text!r} is not a finite number")
    return value


def integer(where, text, what):
    if not re.fullmatch(r"\d+", text):
        raise InputError(where, f"{what} {text!r} is not a table index")
    return int(text)


def json_number(where, value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(where, f"{what} {value!r} is not a number")
    return float(value)


def percent(where, value, reference):
    # Divide by the size of the reference so that a positive error always
    # means our figure is the larger, even for a negative reference.
    if reference == 0:
        raise InputError(where, "the reference is zero, so the error has no percent")
    return 100.0 * (value - reference) / abs(reference)


# our Liberty

class Arc:
    def __init__(self, cell, label, timing_type, timing_sense, tables):
        self.cell = cell
        self.label = label
        self.timing_type = timing_type
        self.timing_sense = timing_sense
        self.tables = tables


def plain(value):
    return value.value if hasattr(value, "value") else str(value)


class Library:
    def __init__(self, path):
        self.path = path
        self.arcs = {}
        text = read_text(path)
        try:
            library = parse_liberty(text)
        except LibertyParserError as error:
            line = getattr(error, "line_num", None)
            where = at(path, line + 1) if line is not None else path
            raise InputError(where, f"does not parse as Liberty ({getattr(error, 'e', error)})") from None
        # liberty-parser asserts when an attribute it is asked for comes twice
        try:
            for cell in library.get_groups("cell"):
                for pin in cell.get_groups("pin"):
                    for timing in pin.get_groups("timing"):
                        self.add(cell, pin, timing)
        except AssertionError as error:
            raise InputError(path, f"has a group it cannot read ({error})") from None
        if not self.arcs:
            raise InputError(path, "has no timing groups")

    def add(self, cell, pin, timing):
        cell_name = plain(cell.args[0])
        output = plain(pin.args[0])
        where = f"{self.path}: cell {cell_name} pin {output}"
        related = timing.get("related_pin")
        timing_type = plain(timing.get("timing_type", "combinational"))
        if related is None:
            raise InputError(where, "has a timing group without related_pin")
        label = f"{plain(related)}-{output}"
        when = timing.get("when")
        if when is not None:
            label += f"@{plain(when)}"
        sense = timing.get("timing_sense")
        if sense is None and timing_type == "combinational":
            raise InputError(where, f"arc {label} has no timing_sense")
        tables = {group.group_name for group in timing.groups}
        arc = Arc(cell_name, label, timing_type, plain(sense) if sense else None, tables)
        self.arcs.setdefault((cell_name, label), []).append(arc)

    def senses(self):
        return {arc.timing_sense for arcs in self.arcs.values() for arc in arcs
                if arc.timing_type == "combinational"}

    def find(self, where, cell, label, keep, wanted):
        found = [arc for arc in self.arcs.get((cell, label), []) if keep(arc)]
        if len(found) != 1:
            how = "no" if not found else f"{len(found)}"
            raise InputError(where, f"{self.path} has {how} arcs {cell} {label} {wanted}")
        return found[0]

    def by_type(self, where, cell, label, timing_type):
        return self.find(where, cell, label, lambda arc: arc.timing_type == timing_type,
                         f"of type {timing_type}")

    def by_full_label(self, where, cell, full_label):
        label, _, timing_type = full_label.partition("~")
        return self.by_type(where, cell, label, timing_type or "combinational")

    def by_table(self, where, cell, label, table):
        return self.find(where, cell, label, lambda arc: table in arc.tables, f"with a {table} table")


def arc_class(arc, output_edge):
    if arc.timing_type == "combinational":
        return f"combinational {arc.timing_sense} {output_edge}"
    return arc.timing_type


def class_order(library, sources):
    senses = ["positive_unate", "negative_unate"]
    if "non_unate" in library.senses():
        senses.append("non_unate")
    order = [f"combinational {sense} {edge}" for sense in senses for edge in ("rise", "fall")]
    order += ["three_state_enable", "three_state_disable"]
    seen = {entry[0] for source in sources for entry in source["entries"]}
    return order + sorted(seen - set(order))


# the inputs

def read_reference(path, library):
    lines = read_text(path).splitlines()
    if not lines or next(csv.reader([lines[0]])) != REFERENCE_HEADER:
        raise InputError(at(path, 1), "the header is not " + ",".join(REFERENCE_HEADER))
    entries = []
    for line_number, line in enumerate(lines[1:], start=2):
        where = at(path, line_number)
        fields = next(csv.reader([line]), [])
        if len(fields) != len(REFERENCE_HEADER):
            raise InputError(where, f"has {len(fields)} columns, not {len(REFERENCE_HEADER)}")
        cell, label, timing_type, table, index, own, kit = fields
        if table not in TABLE_EDGES:
            raise InputError(where, f"table {table!r} is not a delay or transition table")
        indices = index.split()
        if len(indices) != 2:
            raise InputError(where, f"index {index!r} is not two table indices")
        i, j = (integer(where, text, "index") for text in indices)
        error = percent(where, number(where, own, "own_ps"), number(where, kit, "kit_ps"))
        arc = library.by_type(where, cell, label, timing_type)
        entries.append((arc_class(arc, TABLE_EDGES[table]), error, f"{cell} {label} {table} {i},{j}"))
    if not entries:
        raise InputError(path, "has no rows")
    return entries


def read_signoff(path, library, corner):
    text = read_text(path)
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise InputError(at(path, error.lineno), f"is not JSON ({error.msg})") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    arcs = checks.get("arcs") if isinstance(checks, dict) else None
    items = arcs.get("items") if isinstance(arcs, dict) else None
    if not isinstance(items, list):
        raise InputError(path, "has no arcs check (checks.arcs.items)")
    entries = []
    pending = 0
    for position, item in enumerate(items):
        where = f"{path}: checks.arcs.items[{position}]"
        if not isinstance(item, dict) or not isinstance(item.get("name"), str):
            raise InputError(where, "has no name")
        # capacitance and other items without table_ps are no timing errors
        if "table_ps" not in item:
            continue
        name = item["name"]
        where += f" ({name})"
        parts = name.split("/")
        if parts[-1] == "between":
            parts = parts[:-1]
        if len(parts) < 5 or parts[2] not in ("delay", "slew") or parts[-1] not in OTHER_EDGE:
            raise InputError(where, "the name does not read as CELL/CORNER/delay|slew/ARC/EDGE")
        cell, item_corner, kind, edge = parts[0], parts[1], parts[2], parts[-1]
        if item_corner != corner:
            continue
        label = "/".join(parts[3:-1])
        table = f"cell_{edge}" if kind == "delay" else f"{edge}_transition"
        figure = json_number(where, item["table_ps"], "table_ps")
        ngspice = item.get("ngspice_ps")
        if not isinstance(ngspice, list) or len(ngspice) != 2:
            raise InputError(where, f"ngspice_ps {ngspice!r} is not a list of two numbers")
        # Signoff's text prints the first of the two ngspice figures and works its
        # percent error from it, so the first one is the figure it compared.
        compared = json_number(where, ngspice[0], "ngspice_ps")
        json_number(where, ngspice[1], "ngspice_ps")
        arc = library.by_table(where, cell, label, table)
        entries.append((arc_class(arc, edge), percent(where, figure, compared), name))
        pending += "pending" in item
    if not entries:
        raise InputError(path, f"has no timing items of corner {corner}")
    return entries, pending


def split_row(line):
    cells = re.split(r"(?<!\\)\|", line.strip()[1:-1])
    return [cell.strip().replace("\\|", "|") for cell in cells]


def is_row(line):
    text = line.strip()
    return len(text) > 1 and text.startswith("|") and text.endswith("|")


def read_unseen(path, library):
    lines = read_text(path).splitlines()
    starts = [index for index, line in enumerate(lines)
              if is_row(line) and split_row(line) == UNSEEN_HEADER]
    if not starts:
        raise InputError(path, "has no table with the header | " + " | ".join(UNSEEN_HEADER) + " |")
    if len(starts) > 1:
        raise InputError(at(path, starts[1] + 1), "repeats the header of the points table")
    start = starts[0]
    if start + 1 >= len(lines) or not all(re.fullmatch(r":?-+:?", cell)
                                          for cell in split_row(lines[start + 1])):
        raise InputError(at(path, start + 2), "the points table has no separator line")
    entries = []
    for position in range(start + 2, len(lines)):
        line = lines[position]
        if not line.strip():
            break
        where = at(path, position + 1)
        if not is_row(line):
            raise InputError(where, "does not read as a row of the points table")
        fields = split_row(line)
        if len(fields) != len(UNSEEN_HEADER):
            raise InputError(where, f"has {len(fields)} columns, not {len(UNSEEN_HEADER)}")
        cell, full_label, edge, point, grid_cell = fields[:5]
        if edge not in OTHER_EDGE:
            raise InputError(where, f"edge {edge!r} is neither rise nor fall")
        for column in (5, 6, 9, 10, 13, 14, 15):
            number(where, fields[column], UNSEEN_HEADER[column])
        delay = percent(where, number(where, fields[7], "delay"), number(where, fields[8], "ngspice"))
        transition = percent(where, number(where, fields[11], "transition"),
                             number(where, fields[12], "ngspice"))
        arc = library.by_full_label(where, cell, full_label)
        # the report names the input edge, and the sense turns it into the output edge
        output_edge = edge
        if arc.timing_type == "combinational":
            if arc.timing_sense == "negative_unate":
                output_edge = OTHER_EDGE[edge]
            elif arc.timing_sense != "positive_unate":
                raise InputError(where, f"arc {full_label} is {arc.timing_sense}, so its input "
                                 "edge does not give the output edge")
        name = f"{cell} {full_label} {edge} input, {point} of cell {grid_cell}"
        group = arc_class(arc, output_edge)
        entries.append((group, delay, name + ", delay"))
        entries.append((group, transition, name + ", transition"))
    if not entries:
        raise InputError(at(path, start + 1), "the points table has no rows")
    return entries


def read_playback(path, library):
    lines = read_text(path).splitlines()
    if not lines or lines[0].split("\t") != PLAYBACK_HEADER:
        raise InputError(at(path, 1), "the header is not " + " ".join(PLAYBACK_HEADER)
                         + " (tab-separated)")
    if len(lines) < 2:
        raise InputError(path, "has no rows")
    ways = {"sampled": [], "chain": []}
    for line_number, line in enumerate(lines[1:], start=2):
        where = at(path, line_number)
        fields = line.split("\t")
        if len(fields) != len(PLAYBACK_HEADER):
            raise InputError(where, f"has {len(fields)} columns, not {len(PLAYBACK_HEADER)}")
        row = dict(zip(PLAYBACK_HEADER, fields))
        if row["table"] not in ("rise_transition", "fall_transition"):
            raise InputError(where, f"table {row['table']!r} is not a transition table")
        if row["way"] not in ways:
            raise InputError(where, f"way {row['way']!r} is neither sampled nor chain")
        if row["what"] not in ("delay", "transition"):
            raise InputError(where, f"what {row['what']!r} is neither delay nor transition")
        i = integer(where, row["i"], "i")
        j = integer(where, row["j"], "j")
        for column in ("slew_ps", "load_ff", "reference_ps", "playback_ps", "share"):
            number(where, row[column], column)
        error = number(where, row["error_pct"], "error_pct")
        label, _, suffix = row["arc"].partition("~")
        if suffix and suffix != row["timing_type"]:
            raise InputError(where, f"arc {row['arc']} does not match timing_type {row['timing_type']}")
        arc = library.by_type(where, row["cell"], label, row["timing_type"])
        if arc.timing_sense != row["timing_sense"]:
            raise InputError(where, f"timing_sense {row['timing_sense']} differs from "
                             f"{library.path}, which gives {arc.timing_sense}")
        name = f"{row['cell']} {row['arc']} {row['table']} {i},{j} {row['what']}"
        ways[row["way"]].append((arc_class(arc, TABLE_EDGES[row["table"]]), error, name))
    return ways


# counting and drawing

def bin_index(error):
    # A value on a bin edge is counted in the bin nearer zero, and zero in 0..2.
    if error >= 0:
        return 5 + bisect.bisect_left(BIN_LIMITS, error)
    return 4 - bisect.bisect_left(BIN_LIMITS, -error)


def class_figures(entries):
    errors = [error for _, error, _ in entries]
    counts = [0] * len(BIN_LABELS)
    worst = None
    for entry in entries:
        counts[bin_index(entry[1])] += 1
        if worst is None or abs(entry[1]) > abs(worst[1]):
            worst = entry
    if not errors:
        return {"count": 0, "bins": counts}
    return {"count": len(errors), "median": statistics.median(errors),
            "mean_size": sum(abs(error) for error in errors) / len(errors),
            "worst": worst[1], "worst_name": worst[2], "bins": counts}


def markdown_cell(text):
    return text.replace("|", "\\|")


def source_table(source, classes):
    header = ["class", "count", "median %", "mean of size %", "worst %", "worst entry"] + BIN_LABELS
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for group in classes:
        figures = class_figures([entry for entry in source["entries"] if entry[0] == group])
        if figures["count"]:
            middle = [f"{figures['median']:.2f}", f"{figures['mean_size']:.2f}",
                      f"{figures['worst']:.2f}", f"`{markdown_cell(figures['worst_name'])}`"]
        else:
            middle = ["", "", "", ""]
        cells = [group, str(figures["count"])] + middle + [str(count) for count in figures["bins"]]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def draw(source, classes, corner, path):
    columns = 2
    rows = (len(classes) + columns - 1) // columns
    figure, axes = pyplot.subplots(rows, columns, figsize=(11, 0.6 + 2.4 * rows), sharex=True,
                                   squeeze=False)
    figure.subplots_adjust(left=0.06, right=0.98, bottom=0.9 / figure.get_figheight(),
                           top=1 - 0.8 / figure.get_figheight(), hspace=0.75, wspace=0.15)
    edges = numpy.arange(-PLOT_LIMIT, PLOT_LIMIT + 0.5, 1.0)
    for position, axis in enumerate(axes.flat):
        if position >= len(classes):
            axis.set_visible(False)
            continue
        group = classes[position]
        errors = numpy.array([error for entry_class, error, _ in source["entries"]
                              if entry_class == group])
        outside = int(numpy.count_nonzero(numpy.abs(errors) > PLOT_LIMIT))
        counts, _ = numpy.histogram(numpy.clip(errors, -PLOT_LIMIT, PLOT_LIMIT), bins=edges)
        axis.stairs(counts, edges, fill=True, color="tab:blue")
        note = f"{len(errors)} entries" if len(errors) != 1 else "1 entry"
        if outside:
            note += f", {outside} beyond ±{PLOT_LIMIT:g}% drawn at the ends"
        axis.set_title(f"{group}\n{note}", fontsize=9)
        axis.axvline(0.0, color="black", linewidth=0.6)
        axis.set_xlim(-PLOT_LIMIT, PLOT_LIMIT)
        axis.set_ylim(0, max(1, int(counts.max(initial=0))) * 1.05)
        axis.yaxis.set_major_locator(MaxNLocator(integer=True))
        axis.tick_params(labelsize=8)
        axis.tick_params(labelbottom=True)
        axis.set_xlabel("error (%)", fontsize=8)
    figure.suptitle(f"{source['title']}, {corner}")
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


def write_summary(arguments, sources, classes, plots):
    command = shlex.join(["scripts/histograms.py"] + sys.argv[1:])
    lines = [f"# Timing errors by arc class ({arguments.corner})", "",
             f"These errors come from the run {arguments.run}, and `{command}` wrote this page.",
             "The inputs are signoff's kit comparison "
             f"`{arguments.reference}`, signoff's report `{arguments.signoff_report}`, our library "
             f"`{arguments.liberty}`, our unseen-point report `{arguments.unseen}` and our playback "
             f"results `{arguments.playback}`.",
             "Every error is signed and in percent of its reference, so a positive error means our "
             "figure is the larger.",
             "The median is of the signed errors and the mean is of their sizes.",
             "A value on a bin edge is counted in the bin nearer zero, and zero itself in 0..2.",
             "The histograms are " + ", ".join(f"`{plot}`" for plot in plots) + ".", ""]
    for source in sources:
        lines += [f"## {source['title']}", "", source["text"], ""]
        lines += source_table(source, classes) + [""]
    folder = os.path.dirname(arguments.summary)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(arguments.summary, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description="Histograms of timing errors by arc class.")
    parser.add_argument("--reference", required=True, help="signoff's reference.CORNER.csv")
    parser.add_argument("--signoff-report", required=True, help="signoff's report.json")
    parser.add_argument("--liberty", required=True, help="our Liberty of the corner")
    parser.add_argument("--unseen", required=True, help="our unseen-point report (markdown)")
    parser.add_argument("--playback", required=True, help="our playback results (tsv)")
    parser.add_argument("--out", required=True, help="folder for the PNG histograms")
    parser.add_argument("--summary", required=True, help="markdown summary to write")
    parser.add_argument("--run", required=True, help="text naming the run that made the inputs")
    parser.add_argument("--corner", required=True, help="corner of the inputs, such as tt")
    arguments = parser.parse_args()

    try:
        library = Library(arguments.liberty)
        reference = read_reference(arguments.reference, library)
        signoff, pending = read_signoff(arguments.signoff_report, library, arguments.corner)
        unseen = read_unseen(arguments.unseen, library)
        playback = read_playback(arguments.playback, library)
    except InputError as error:
        print(f"histograms: {error}", file=sys.stderr)
        return 1

    pending_text = f", {pending} of them with a pending note" if pending else ""
    sources = [
        {"key": "kit", "title": "Kit tables", "entries": reference,
         "text": f"Our tables against the kit's, {len(reference)} entries of delay and transition "
                 "tables from signoff's kit comparison."},
        {"key": "ngspice", "title": "Signoff's ngspice", "entries": signoff,
         "text": f"The table figure signoff looked up against its own ngspice run, {len(signoff)} "
                 f"delay and slew items of corner {arguments.corner}{pending_text}."},
        {"key": "unseen", "title": "Unseen points", "entries": unseen,
         "text": f"Our tables looked up between grid points against ngspice there, "
                 f"{len(unseen) // 2} points with a delay and a transition error each."},
        {"key": "playback_sampled", "title": "Playback, sampled", "entries": playback["sampled"],
         "text": f"The 13-point waveform against the full-resolution one, {len(playback['sampled'])} "
                 "delays and transitions of the receiving inverter."},
        {"key": "playback_chain", "title": "Playback, chain", "entries": playback["chain"],
         "text": f"The 13-point waveform against the transistor chain, {len(playback['chain'])} "
                 "delays and transitions of the receiving inverter."},
    ]
    classes = class_order(library, sources)

    os.makedirs(arguments.out, exist_ok=True)
    plots = []
    for source in sources:
        path = os.path.join(arguments.out, f"{source['key']}_{arguments.corner}.png")
        draw(source, classes, arguments.corner, path)
        plots.append(path)
    write_summary(arguments, sources, classes, plots)
    return 0


if __name__ == "__main__":
    sys.exit(main())
