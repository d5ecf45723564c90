#!/usr/bin/env python3
"""Run report of a study outside CI"""
import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
MESSAGE = re.compile(r"^([a-z][a-z0-9_]*): (.+)$")

# Zero-current bench
ZERO_BENCH = "zero_state"
START_FIGURES = ["vr1_start_mv", "gate_start_v"]
LAST_FIGURE = "fout_rises"
JUDGED_FIGURE = "settle_us"

# The deck ends each start-state miss with these words and then withholds its figures
WITHHELD = "no figures"


def fail(text):
    print(f"study_report: {text}", file=sys.stderr)
    sys.exit(1)


def some(names, count=6):
    shown = ", ".join(names[:count])
    return f"{shown} and {len(names) - count} more" if len(names) > count else shown


def commit_name():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no commit (not a git checkout)"
    return f"{commit} with uncommitted changes" if changed else commit


def corner_names(spec_dir, bench):
    runs = spec_dir / bench
    if not runs.is_dir():
        fail(f"{runs} is missing")
    corners = sorted(path.name for path in runs.iterdir() if path.is_dir())
    if not corners:
        fail(f"{runs} holds no run")
    return corners


def read_logs(spec_dir, bench, corners):
    """The last value of each figure, every value printed under each name, and the bench's messages, by corner."""
    figures = {}
    printed = {}
    messages = {}
    for corner in corners:
        log = spec_dir / bench / corner / "run.log"
        if not log.is_file():
            fail(f"{log} is missing")
        figures[corner] = {}
        printed[corner] = {}
        messages[corner] = []
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                figures[corner][match.group(1)] = match.group(2)
                printed[corner].setdefault(match.group(1), []).append(match.group(2))
                continue
            match = MESSAGE.match(line)
            if match and match.group(1) == bench:
                messages[corner].append(match.group(2))
    return figures, printed, messages


def zero_start(corner, figures, messages):
    """yes where the zero-current run started at zero current, no where the deck withheld its figures."""
    for name, value in figures.items():
        try:
            float(value)
        except ValueError:
            fail(f"{corner}: {name} = {value} is not a number")
    missing = [name for name in START_FIGURES + [LAST_FIGURE] if name not in figures]
    if missing:
        fail(f"{corner}: the {ZERO_BENCH} log holds no {', '.join(missing)}, so the run did not reach its end")
    withheld = any(text.rstrip().endswith(WITHHELD) for text in messages)
    if withheld and JUDGED_FIGURE in figures:
        fail(f"{corner}: the {ZERO_BENCH} log withholds its figures and still prints {JUDGED_FIGURE}")
    if not withheld and JUDGED_FIGURE not in figures:
        fail(f"{corner}: the {ZERO_BENCH} log withholds nothing and prints no {JUDGED_FIGURE}")
    return "no" if withheld else "yes"


def load_config(path, seen=()):
    """Corner names and spec rows of a configuration, with those of every file it includes."""
    if path in seen:
        fail(f"{path} includes itself")
    try:
        table = tomllib.loads(Path(path).read_text())
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    except tomllib.TOMLDecodeError as error:
        fail(f"{path} is not TOML: {error}")
    included = table.get("include", [])
    if isinstance(included, str):
        included = [included]
    corners, rows = [], []
    for name in included:
        more_corners, more_rows = load_config(name, (*seen, path))
        corners += more_corners
        rows += more_rows
    corners += [corner.get("name") for corner in table.get("corner", [])]
    rows += table.get("spec", [])
    if None in corners:
        fail(f"{path}: a corner has no name")
    return list(dict.fromkeys(corners)), rows


def bench_rows(rows, bench):
    """The binding rows that read the bench's figures, once each."""
    found = {}
    for row in rows:
        if not str(row.get("figure", "")).startswith(f"{bench}.") or row.get("stretch"):
            continue
        for key in ("at", "samples", "corners"):
            if key in row:
                fail(f"row {row.get('name')} has {key}, which this report cannot judge by point")
        if "min" not in row and "max" not in row:
            fail(f"row {row.get('name')} has no bound")
        found[row["name"]] = row
    return list(found.values())


def unprinted(rows, printed):
    """The rows whose figure the point's log did not print; the rows' limits are signoff sim's to judge."""
    return [row["name"] for row in rows if not printed.get(row["figure"].split(".", 1)[1])]


def figure_table(bench, corners, figures, columns):
    names = []
    for corner in corners:
        for name in figures[corner]:
            if name not in names:
                names.append(name)
    if not names:
        fail(f"the {bench} runs printed no figure")
    lines = []
    if len(corners) <= 6:
        lines.append("| Figure | " + " | ".join(corners) + " |")
        lines.append("|---|" + "---:|" * len(corners))
        for title, cells in columns:
            lines.append(f"| {title} | " + " | ".join(cells[corner] for corner in corners) + " |")
        for name in names:
            lines.append(f"| {name} | " + " | ".join(figures[corner].get(name, "none") for corner in corners) + " |")
    else:
        titles = [title for title, _ in columns]
        lines.append("| Corner | " + " | ".join(titles + names) + " |")
        lines.append("|---|" + "---|" * len(titles) + "---:|" * len(names))
        for corner in corners:
            cells = [cells[corner] for _, cells in columns] + [figures[corner].get(name, "none") for name in names]
            lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


def expected_corners(config_corners, chosen):
    if not chosen:
        return config_corners
    names = chosen.split(",")
    unknown = [name for name in names if name not in config_corners]
    if unknown:
        fail(f"the configuration has no corner {some(unknown)}")
    return names


def main():
    parser = argparse.ArgumentParser(description="Write the run report of signoff sim runs")
    parser.add_argument("--title", required=True)
    parser.add_argument("--command", required=True, help="the make target or command that ran the benches")
    parser.add_argument("--run", action="append", required=True, metavar="SPEC_DIR:BENCH", help="a spec folder of signoff sim and the bench it ran")
    parser.add_argument("--config", help="the configuration of the runs; every corner must have a run, and each point's missed rows are listed")
    parser.add_argument("--corner", help="the corners given to signoff sim, with commas between them, in place of the configuration's")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    if args.corner and not args.config:
        fail("--corner needs --config")

    # Configuration's corners and rows
    config_corners, config_rows = load_config(args.config) if args.config else ([], [])
    wanted = expected_corners(config_corners, args.corner) if args.config else []

    lines = [f"# {args.title}", ""]
    lines.append(f"Generated by scripts/study_report.py after `{args.command}` at {commit_name()}, from the runs' tables and logs. Nothing here is part of the sign-off.")
    lines.append("")

    for run in args.run:
        if ":" not in run:
            fail(f"--run {run} is not SPEC_DIR:BENCH")
        spec_text, bench = run.rsplit(":", 1)
        spec_dir = Path(spec_text)
        print(f"study_report: reading {bench} in {spec_dir}")
        corners = corner_names(spec_dir, bench)

        # Require a run at every wanted corner, and none besides
        if args.config:
            absent = [corner for corner in wanted if corner not in corners]
            if absent:
                fail(f"{spec_dir / bench} has no run at {some(absent)}")
            extra = [corner for corner in corners if corner not in wanted]
            if extra:
                fail(f"{spec_dir / bench} holds runs at {some(extra)}, which the configuration or --corner does not name")

        figures, printed, messages = read_logs(spec_dir, bench, corners)
        lines.append(f"## Bench {bench}")
        lines.append("")

        # Rows judged by signoff sim, where the configuration has any for this bench
        table = spec_dir / "table.md"
        if not table.is_file():
            fail(f"{table} is missing")
        table_lines = [line for line in table.read_text().splitlines() if line.strip()]
        if len(table_lines) > 2:
            lines.append("Rows as signoff sim judged them:")
            lines.append("")
            lines.extend(table_lines)
            lines.append("")
        else:
            lines.append("No row of the configuration reads this bench, so signoff sim judged nothing here.")
            lines.append("")

        # Start state of each zero-current run
        columns = []
        if bench == ZERO_BENCH:
            started = {corner: zero_start(corner, figures[corner], messages[corner]) for corner in corners}
            columns.append(("started at zero current", started))
            stuck = [corner for corner in corners if started[corner] == "no"]
            lines.append(f"{len(corners) - len(stuck)} of {len(corners)} runs started at zero current.")
            if stuck:
                lines.append(f"These did not, so the bench withheld their figures: {', '.join(stuck)}.")
            lines.append("")

        # Rows whose figure a point did not print, which signoff sim reports only as a count
        rows = bench_rows(config_rows, bench) if args.config else []
        if rows:
            absent = {corner: unprinted(rows, printed[corner]) for corner in corners}
            columns.append(("row figures not printed", {corner: ", ".join(absent[corner]) or "none" for corner in corners}))
            without = [corner for corner in corners if absent[corner]]
            if without:
                lines.append(f"Points whose log printed no figure for a row of {', '.join(row['name'] for row in rows)}:")
                lines.append("")
                for corner in without:
                    lines.append(f"- {corner}: {', '.join(absent[corner])}")
            else:
                lines.append(f"Every point printed a figure for {', '.join(row['name'] for row in rows)}.")
            lines.append("The limits of these rows are judged by signoff sim alone, in its table above.")
            lines.append("")

        # Every printed figure by corner
        lines.append(f"Figures the bench printed at {len(corners)} corners:")
        lines.append("")
        lines.extend(figure_table(bench, corners, figures, columns))
        lines.append("")

        # The bench's own messages, such as withheld figures
        if any(messages.values()):
            lines.append("Messages of the bench:")
            lines.append("")
            for corner in corners:
                for text in messages[corner]:
                    lines.append(f"- {corner}: {text}")
        else:
            lines.append("The bench printed no message at any corner.")
        lines.append("")

    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(lines))
    print(f"study_report: wrote {args.out}")


if __name__ == "__main__":
    main()
