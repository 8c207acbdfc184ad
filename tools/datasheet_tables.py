#!/usr/bin/env python3
import argparse
import csv
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CONFIGS = ("dac", "crossed", "trim_corners")
HEADER = ["row", "where", "value", "unit", "netlist"]
TYPICAL = "tt"
LOCKED_SUFFIX = ".limits.toml"
OUTPUT = Path("doc/datasheet_tables.rst")
CONDITION_UNITS = {"iref": (1e6, "uA"), "temp": (1, "C"), "vdd": (1, "V"), "vddio": (1, "V")}


class TableError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    unit: str
    about: str
    minimum: float | None
    maximum: float | None
    stretch: bool
    samples: int
    corners: list
    at: dict
    locked: bool

    @property
    def bench(self):
        return self.figure.split(".")[0]


@dataclass
class Config:
    name: str
    path: Path
    corners: dict
    benches: dict
    rows: dict

    def expected(self):
        """rows whose bench this configuration runs"""
        return [row for row in self.rows.values() if row.bench in self.benches]

    def corners_of(self, row):
        return row.corners or list(self.corners)


@dataclass
class Record:
    config: str
    row: str
    corner: str
    sample: int
    point: tuple
    value: float
    netlist: str

    def place(self, swept=()):
        text = self.corner
        if self.sample:
            text += f" sample {self.sample}"
        shown = [(name, value) for name, value in self.point if name in swept]
        if shown:
            text += ", " + ", ".join(condition_text(name, value) for name, value in shown)
        return f"{text} ({self.config})"


@dataclass
class Run:
    config: str
    folder: Path
    records: list = field(default_factory=list)


# configurations
def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise TableError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None


def number_or_none(value, where):
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TableError(f"{where}: limit {value!r} is not a number")
    return float(value)


def load_config(root, name):
    """corners, benches and rows of one configuration, each included file ahead of the one including it"""
    path = root / "signoff" / f"{name}.toml"
    corners, benches, rows = {}, {}, {}
    seen = set()

    def load(current):
        if current in seen:
            return
        seen.add(current)
        data = read_toml(current)
        include = data.get("include", [])
        for item in [include] if isinstance(include, str) else include:
            load(root / item)
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
        for bench in data.get("bench", []):
            benches[bench["name"]] = bench
        for spec in data.get("spec", []):
            where = f"{current.relative_to(root)}: row {spec.get('name')}"
            if "name" not in spec or "figure" not in spec:
                raise TableError(f"{where}: needs a name and a figure")
            rows[spec["name"]] = Row(
                name=spec["name"], figure=spec["figure"], unit=spec.get("unit", ""),
                about=spec.get("about", spec["name"]),
                minimum=number_or_none(spec.get("min"), where), maximum=number_or_none(spec.get("max"), where),
                stretch=bool(spec.get("stretch", False)), samples=int(spec.get("samples", 0)),
                corners=list(spec.get("corners", [])), at=dict(spec.get("at", {})),
                locked=current.name.endswith(LOCKED_SUFFIX))

    load(path)
    if not corners:
        raise TableError(f"{path}: no corners")
    return Config(name, path, corners, benches, rows)


# records of a run
def parse_where(where, config):
    """corner, sample number and at-point of one values.csv place, such as 'ss_cold sample 3' or
    'tt iref=4.5e-05 temp=27 vdd=1.8 vddio=3.3'"""
    corner, *tokens = where.split(" ")
    if corner not in config.corners:
        raise TableError(f"place '{where}' starts with no corner of {config.name}")

    sample, point = 0, []
    while tokens:
        token = tokens.pop(0)
        if token == "sample" and not sample:
            number = tokens.pop(0) if tokens else ""
            if not number.isdigit() or int(number) == 0:
                raise TableError(f"place '{where}' has no sample number")
            sample = int(number)
            continue
        name, equals, value = token.partition("=")
        if not (name and equals and value):
            raise TableError(f"place '{where}' is unparsed at '{token}'")
        try:
            point.append((name, float(value)))
        except ValueError:
            raise TableError(f"place '{where}': {name} is '{value}'") from None
    return corner, sample, tuple(point)


def read_values(path, config):
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"{path}: cannot read ({error.strerror})") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or [name.strip() for name in lines[0]] != HEADER:
        raise TableError(f"{path}: header is not {','.join(HEADER)}")

    records = []
    for number, fields in enumerate(lines[1:], start=2):
        where_in_file = f"{path}:{number}"
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise TableError(f"{where_in_file}: {len(fields)} fields, expected {len(HEADER)}")
        name, where, value, unit, netlist = (item.strip() for item in fields)
        if name not in config.rows:
            raise TableError(f"{where_in_file}: row '{name}' is not a row of {config.name}")
        row = config.rows[name]
        try:
            number_value = float(value)
        except ValueError:
            raise TableError(f"{where_in_file}: value '{value}' is not a number") from None
        if not math.isfinite(number_value):
            raise TableError(f"{where_in_file}: value is {value}")
        if unit != row.unit:
            raise TableError(f"{where_in_file}: unit '{unit}', the row's is '{row.unit}'")
        if not netlist:
            raise TableError(f"{where_in_file}: no netlist")
        try:
            corner, sample, point = parse_where(where, config)
        except TableError as error:
            raise TableError(f"{where_in_file}: {error}") from None
        records.append(Record(config.name, name, corner, sample, point, number_value, netlist))
    if not records:
        raise TableError(f"{path}: no values")
    return records


def check_complete(config, row, records):
    """every corner of the row, each with its samples, or each at-point once"""
    if not records:
        raise TableError(f"{config.name}: no value of row {row.name}")
    for corner in config.corners_of(row):
        here = [record for record in records if record.corner == corner]
        if not here:
            raise TableError(f"{config.name}: row {row.name} has no value at {corner}")
        if row.samples:
            found = {record.sample for record in here if record.sample}
            if found != set(range(1, row.samples + 1)):
                raise TableError(f"{config.name}: row {row.name} has {len(found)} of its {row.samples} samples at {corner}")
        if row.at:
            points = math.prod(len(value) if isinstance(value, list) else 1 for value in row.at.values())
            found = {record.point for record in here}
            if len(found) != points:
                raise TableError(f"{config.name}: row {row.name} has {len(found)} of its {points} at-points at {corner}")


# figures
def typical(row, records, config):
    """the value at the typical corner without mismatch, at its own conditions where the row has at-points"""
    nominal = config.corners.get(TYPICAL)
    if nominal is None:
        return None
    conditions = {"vdd": nominal.get("vdd"), "temp": nominal.get("temp"), **nominal.get("params", {})}
    found = []
    for record in records:
        if record.corner != TYPICAL or record.sample:
            continue
        if all(name in conditions and math.isclose(value, conditions[name], rel_tol=1e-9)
               for name, value in record.point):
            found.append(record)
    if len(found) > 1:
        raise TableError(f"row {row.name}: {len(found)} typical values")
    return found[0] if found else None


def condition_text(name, value):
    scale, unit = CONDITION_UNITS.get(name, (1, ""))
    return f"{name} {format_number(value * scale)} {unit}".rstrip()


def format_number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        digits = f"{abs(round(value)):,}".replace(",", " ")
        return ("-" if value < 0 else "") + digits
    text = f"{value:.4g}"
    if "e" in text:
        return f"{value:.3e}"
    return text


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        text = f"{format_number(row.minimum)} to {format_number(row.maximum)}"
    elif row.minimum is not None:
        text = f"at least {format_number(row.minimum)}"
    elif row.maximum is not None:
        text = f"at most {format_number(row.maximum)}"
    else:
        text = "printed only"
    return text + (", stretch" if row.stretch else "")


@dataclass
class Line:
    row: Row
    lowest: Record
    typ: Record | None
    highest: Record
    samples: dict
    netlists: list
    count: int


def summarize(row, records, dac):
    lowest = min(records, key=lambda record: record.value)
    highest = max(records, key=lambda record: record.value)
    samples = {}
    for record in records:
        if record.sample:
            samples[record.corner] = max(samples.get(record.corner, 0), record.sample)
    netlists = sorted({record.netlist for record in records})
    return Line(row, lowest, typical(row, [r for r in records if r.config == dac.name], dac), highest,
                samples, netlists, len(records))


# the generated document
def cell(text):
    return f"     - {text}".rstrip()


def run_text(line):
    swept = [name for name, value in line.row.at.items() if isinstance(value, list)]
    lowest, highest = line.lowest.place(swept), line.highest.place(swept)
    if line.lowest.value == line.highest.value:
        parts = [lowest if line.count == 1 else f"the same at all {line.count} places"]
    else:
        parts = [f"min {lowest}", f"max {highest}"]
    if line.samples:
        counts = sorted(set(line.samples.values()))
        parts.append(f"{'/'.join(map(str, counts))} samples at each of {', '.join(line.samples)}")
    parts.append(", ".join(line.netlists))
    row = line.row
    if (row.minimum is not None and line.lowest.value < row.minimum) or \
            (row.maximum is not None and line.highest.value > row.maximum):
        parts.insert(0, "misses its limit")
    return "; ".join(parts)


def table(title, lines):
    out = [title, "~" * len(title), "", ".. list-table::", "   :header-rows: 1",
           "   :widths: 32 14 9 9 9 8 19", ""]
    out += ["   * - Row", cell("Limit"), cell("Min"), cell("Typ"), cell("Max"), cell("Unit"), cell("Run")]
    for line in lines:
        row = line.row
        out.append(f"   * - {row.about} ({row.name})")
        out += [cell(limit_text(row)), cell(format_number(line.lowest.value)),
                cell(format_number(line.typ.value) if line.typ else ""),
                cell(format_number(line.highest.value)), cell(row.unit), cell(run_text(line))]
    return out + [""]


def document(groups, runs, commit, command, left_out=()):
    out = [".. generated by tools/datasheet_tables.py from the spec/values.csv files of signoff runs; do not edit",
           f".. {command}", ""]
    for title, lines in groups:
        if lines:
            out += table(title, lines)
    out += [f"The values come from these runs, all at commit {commit}:", ""]
    for config in CONFIGS:
        found = [record for run in runs if run.config == config for record in run.records]
        corners = list(dict.fromkeys(record.corner for record in found))
        out.append(f"* {config}: signoff/{config}.toml, {len(found)} values at {', '.join(corners)}")
    if left_out:
        out += ["", "These rows of signoff/dac.toml are left out of this file: " + ", ".join(left_out) + "."]
    return "\n".join(out).rstrip() + "\n"


def build(root, runs, commit, only=None, command=""):
    configs = {name: load_config(root, name) for name in CONFIGS}
    for run in runs:
        if run.config not in configs:
            raise TableError(f"unknown configuration {run.config}")
        run.records = read_values(run.folder / "spec" / "values.csv", configs[run.config])
    for name in CONFIGS:
        if not any(run.config == name for run in runs):
            raise TableError(f"no run of signoff/{name}.toml")

    dac = configs["dac"]
    wanted = dac.expected()
    left_out = []
    if only is not None:
        unknown = sorted(set(only) - {row.name for row in wanted})
        if unknown:
            raise TableError(f"not rows of dac: {', '.join(unknown)}")
        left_out = [row.name for row in wanted if row.name not in only]
        wanted = [row for row in wanted if row.name in only]

    lines = []
    for row in wanted:
        records = []
        for name in CONFIGS:
            config = configs[name]
            if row.name not in {expected.name for expected in config.expected()}:
                continue
            found = [record for run in runs if run.config == name for record in run.records if record.row == row.name]
            check_complete(config, config.rows[row.name], found)
            records += found
        lines.append(summarize(row, records, dac))

    groups = [("Rows of the specification", [line for line in lines if line.row.locked
                                              and "no_corners" not in dac.benches[line.row.bench]]),
              ("Decoder rows", [line for line in lines if "no_corners" in dac.benches[line.row.bench]]),
              ("Rows of the design", [line for line in lines if not line.row.locked])]
    return document(groups, runs, commit, command, left_out)


def parse_run(text):
    config, _, folder = text.partition("=")
    if not folder:
        raise argparse.ArgumentTypeError(f"'{text}' is not CONFIG=FOLDER")
    return Run(config, Path(folder))


def main(argv=None):
    parser = argparse.ArgumentParser(description="The datasheet's tables of sign-off rows from signoff runs.")
    parser.add_argument("--runs", type=Path, help="folder holding one run folder per configuration, such as build/signoff")
    parser.add_argument("--run", type=parse_run, action="append", default=[], metavar="CONFIG=FOLDER",
                        help="one run folder of a configuration; repeat to merge runs of single benches")
    parser.add_argument("--root", type=Path, default=Path("."), help="project whose signoff/ configurations were run")
    parser.add_argument("--commit", required=True, help="commit of the runs")
    parser.add_argument("--rows", help="only these rows of signoff/dac.toml, with commas between them")
    parser.add_argument("--out", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)

    runs = list(args.run)
    if args.runs:
        runs += [Run(name, args.runs / name) for name in CONFIGS]
    if not runs:
        parser.error("give --runs or --run")
    only = args.rows.split(",") if args.rows else None
    command = "tools/datasheet_tables.py " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        text = build(args.root, runs, args.commit, only, command)
    except TableError as error:
        print(f"datasheet_tables: error: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"datasheet_tables: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
