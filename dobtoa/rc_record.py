"""Frontend figures of RC-extracted runs, as a Markdown table."""

import csv
import pathlib
import sys

CORNERS = ("typical", "slow_cold", "fast_hot")
TEMPERATURES = (-20, 27, 70)
ROWS = (
    ("rise_time", "Rise time (ns)", "{:.3f}"),
    ("jitter_10fc", "Jitter at 10 fC (ps)", "{:.1f}"),
    ("noise", "Noise (fC)", "{:.3f}"),
)
USAGE = "usage: python3 -m dobtoa.rc_record LABEL=FOLDER [LABEL=FOLDER ...]"


def read_values(folder):
    """Figures of one signoff sim folder, keyed by (row, corner, temperature)."""
    path = pathlib.Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        sys.exit(f"rc_record: no {path}, run signoff sim on benches/rc.toml first")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            sys.exit(f"rc_record: {path} has no row, where and value columns")
        for record in reader:
            corner, _, temperature = record["where"].partition(" temp=")
            try:
                values[record["row"], corner, round(float(temperature))] = float(record["value"])
            except ValueError:
                sys.exit(f"rc_record: {path} has an unreadable line: {record}")
    return values


def table(runs):
    """One line per corner and temperature, each figure from every run side by side."""
    header = ["Corner", "Temperature (C)"]
    for _, title, _ in ROWS:
        header += [f"{title}, {label}" for label, _ in runs]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for corner in CORNERS:
        for temperature in TEMPERATURES:
            cells = [corner, str(temperature)]
            for row, _, form in ROWS:
                for _, values in runs:
                    value = values.get((row, corner, temperature))
                    cells.append("no value" if value is None else form.format(value))
            lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(arguments):
    if not arguments or any("=" not in argument for argument in arguments):
        sys.exit(USAGE)
    runs = []
    for argument in arguments:
        label, folder = argument.split("=", 1)
        print(f"rc_record: reading {label} from {folder}", file=sys.stderr)
        runs.append((label, read_values(folder)))
    print(table(runs))


if __name__ == "__main__":
    main(sys.argv[1:])
