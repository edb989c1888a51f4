"""Counts how the benches' DC solves end over several extractions of one layout, with three option sets."""

import argparse
import hashlib
import os
import random
import sys
import time
import tomllib
from collections import defaultdict
from concurrent.futures import ProcessPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

from urban_sizer import limits, sim
from urban_sizer.bench import deck as bench_deck
from urban_sizer.limits import Corner

BENCHES = Path("benches")
LIMITS = Path("signoff/ldo.limits.toml")
CONFIGURATION = Path("signoff/ldo.toml")
FOLDER = Path("build/solve_study")
HIGH_LINE, LOW_LINE = 3.6, 1.5
LOOP_LOADS = ["0.1m", "0.5m", "2m", "8m", "20m"]
SEQUENCE_END = "set solve_last = 2\n"
FIRST_RELTOL = "reltol=1e-4"
SETS = ["today", "none", "sequence"]
COUNTS = ["solves", "solve_fallbacks", "solve_failures"]


class StudyError(Exception):
    pass


def corners() -> list[Corner]:
    """The locked corners and the project's own, as the sign-off runs them."""
    entries = tomllib.loads(LIMITS.read_text()).get("corner", [])
    entries += tomllib.loads(CONFIGURATION.read_text()).get("corner", [])
    return [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                   entry.get("res", "typ"), entry.get("cap", "typ"), dict(entry.get("params", {}))) for entry in entries]


def option_set(text: str, name: str) -> str:
    """today: the first solve alone, as the benches solved before the sequence; none: that without the
    nodeset and with ngspice's own reltol of 1e-3; sequence: the benches as they are."""
    if name == "sequence":
        return text
    if SEQUENCE_END not in text:
        raise StudyError(f"the deck has no '{SEQUENCE_END.strip()}' line to cut the sequence at")
    text = text.replace(SEQUENCE_END, "set solve_last = 0\n")
    if name == "today":
        return text
    if name != "none":
        raise StudyError(f"no option set named {name}")
    lines = [line for line in text.splitlines() if not line.lower().startswith(".nodeset")]
    if len(lines) == len(text.splitlines()) or FIRST_RELTOL not in text:
        raise StudyError("the deck has no nodeset or no reltol of 1e-4 to take out")
    return "\n".join(lines).replace(FIRST_RELTOL, "reltol=1e-3") + "\n"


def deck(bench_name: str, netlist: Path, corner: Corner, params: dict, name: str) -> str:
    """The bench with its includes written out, so that the option sets can edit them."""
    return option_set(bench_deck(BENCHES / f"{bench_name}.sp", netlist, corner, params, inline=True), name)


def element_lines(netlist: Path) -> tuple[list[str], int, int]:
    lines = netlist.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise StudyError(f"{netlist}: not one .subckt with its .ends")
    if any(line.startswith("+") for line in lines):
        raise StudyError(f"{netlist}: continuation lines are not read")
    return lines, starts[0], ends[0]


def node_positions(line: str) -> list[int]:
    words = line.split()
    plain = [index for index, word in enumerate(words) if "=" not in word]
    return plain[1:-1] if line[0] in "Xx" else plain[1:3]


def renamed(body: list[str]) -> list[str]:
    """Every piece of a net that Magic numbers gets a new name in the order of its name's SHA-1 digest;
    ports and labelled nets keep theirs."""
    pieces = set()
    for line in body:
        if line[:1] in "XxCcRr":
            words = line.split()
            pieces.update(words[index] for index in node_positions(line)
                          if "__" in words[index] or words[index].startswith("net_"))
    order = sorted(pieces, key=lambda name: hashlib.sha1(name.encode()).hexdigest())
    names = {name: f"piece_{index}" for index, name in enumerate(order)}
    lines = []
    for line in body:
        if line[:1] in "XxCcRr":
            words = line.split()
            for index in node_positions(line):
                words[index] = names.get(words[index], words[index])
            line = " ".join(words)
        lines.append(line)
    return lines


def permutations(netlist: Path, folder: Path) -> list[Path]:
    """Three fixed net orders of one extraction: elements reversed, elements shuffled, pieces renamed."""
    lines, start, end = element_lines(netlist)
    head, body, tail = lines[:start + 1], lines[start + 1:end], lines[end:]
    shuffled = body[:]
    random.Random(2).shuffle(shuffled)
    orders = {
        "reversed": list(reversed(body)),
        "shuffled": shuffled,
        "renamed": renamed(body),
    }
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, order in orders.items():
        path = folder / f"{netlist.parent.name}_{name}.spice"
        path.write_text("\n".join(head + order + tail) + "\n")
        paths.append(path)
    return paths


def label(netlist: Path) -> str:
    """An extraction by the folder that signoff extract wrote it to, a net order by its file."""
    return netlist.stem if netlist.parent.name == "permutations" else netlist.parent.name


def points(supply: float) -> list[tuple[str, dict]]:
    """The DC and AC benches at one end of the line; the line and dropout benches sweep VIN themselves."""
    swept = [("line_load", {}), ("dropout", {})] if supply == HIGH_LINE else []
    return swept + [("quiescent", {"vdd": supply}), ("psrr", {"vdd": supply, "iload": "20m"})] + \
        [("loop", {"vdd": supply, "iload": load}) for load in LOOP_LOADS]


def run(job: tuple[str, str]) -> tuple[dict[str, float], float]:
    name, text = job
    started = time.perf_counter()
    try:
        figures = sim.run(name, text, [*COUNTS, "op_fault"])
    except sim.SimulationError as error:
        figures = {"error": str(error)}
    return figures, time.perf_counter() - started


def outcome(figures: dict[str, float]) -> tuple[int, int, int, int]:
    """Solves that converged at once, needed a fallback and passed, or failed, and runs that broke."""
    if "error" in figures:
        return 0, 0, 0, 1
    solves, fallbacks, failures = (int(figures[key]) for key in COUNTS)
    late = max(fallbacks - failures, 0)
    return solves - late - failures, late, failures, 0


def report(netlists: list[Path], source: str, started: datetime, jobs: list[dict], results: list, elapsed: float,
           workers: int) -> str:
    totals = defaultdict(lambda: [0, 0, 0, 0, 0])
    times = defaultdict(list)
    misses = []
    for job, (figures, seconds) in zip(jobs, results):
        key = (job["set"], job["supply"])
        counts = outcome(figures)
        totals[key][0] += 1
        for index, count in enumerate(counts):
            totals[key][index + 1] += count
        if job["set"] == "sequence":
            times[job["bench"]].append(seconds)
        if counts[1] or counts[2] or counts[3]:
            state = "broke" if counts[3] else "failed" if counts[2] else "fallback"
            misses.append((job["set"], job["netlist"], job["bench"], job["corner"], job["supply"],
                           job["params"].get("iload", ""), state, seconds))

    lines = [
        f"<!-- Generated by studies/solve_study.py on {source}, run {started.day} {started:%B %Y, %H:%M} UTC; "
        "do not edit. -->",
        "# Bench solves over extractions",
        "",
        "We ran the DC and AC benches of the regulator on "
        f"{len(netlists)} netlists: " + ", ".join(label(path) for path in netlists) + ". "
        "The reversed, shuffled and renamed ones are fixed net orders of the first extraction. Each bench "
        "ran at every corner of the sign-off, the loop at its five loads, with three option sets. Today's is "
        "the first solve of the sequence alone (the nodeset at the regulated point and reltol 1e-4), none is "
        "that without the nodeset and with ngspice's reltol of 1e-3, and the sequence adds reltol 1e-3 and "
        "then a 2 ms transient operating point, each result held to the bench's operating-point check.",
        "",
        "| Option set | VIN (V) | Runs | Solves | At once | After a fallback | Failed | Runs that broke |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for name in SETS:
        for supply in (HIGH_LINE, LOW_LINE):
            if (name, supply) in totals:
                runs, early, late, failed, broke = totals[(name, supply)]
                lines.append(f"| {name} | {supply:g} | {runs} | {early + late + failed} | {early} | {late} "
                             f"| {failed} | {broke} |")
    lines += ["", "Each solve that did not converge at once:", "",
              "| Option set | Netlist | Bench | Corner | VIN (V) | Load | Outcome | Run (s) |",
              "|---|---|---|---|---|---|---|---|"]
    lines += [f"| {name} | {netlist} | {bench} | {corner} | {supply:g} | {load} | {state} | {seconds:.0f} |"
              for name, netlist, bench, corner, supply, load, state, seconds in sorted(misses)]
    if not misses:
        lines.append("| none | | | | | | | |")
    lines += ["", "Time per run with the sequence, on one ngspice thread:", "",
              "| Bench | Runs | Least (s) | Median (s) | Greatest (s) |", "|---|---|---|---|---|"]
    for bench in sorted(times):
        values = sorted(times[bench])
        lines.append(f"| {bench} | {len(values)} | {values[0]:.1f} | {values[len(values) // 2]:.1f} "
                     f"| {values[-1]:.1f} |")
    lines += ["", f"The study ran {len(jobs)} decks in {elapsed / 60:.0f} min on {workers} workers.", ""]
    return "\n".join(lines)


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+", type=Path, help="fresh extractions of one layout")
    parser.add_argument("--report", type=Path, required=True)
    parser.add_argument("--source", required=True, help="where the netlists came from, for the report")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    arguments = parser.parse_args()
    if arguments.workers < 1:
        parser.error("--workers must be at least 1")
    missing = [str(path) for path in arguments.netlists if not path.is_file()]
    if missing:
        print(f"solve_study: no such netlist: {', '.join(missing)}", file=sys.stderr)
        return 1

    try:
        netlists = arguments.netlists + permutations(arguments.netlists[0], FOLDER / "permutations")
        jobs = []
        for netlist in netlists:
            name_of_netlist = label(netlist)
            for corner in corners():
                for name in SETS:
                    supplies = (HIGH_LINE, LOW_LINE) if name == "sequence" else (HIGH_LINE,)
                    for supply in supplies:
                        for bench, params in points(supply):
                            tag = "_".join(str(value) for value in params.values())
                            jobs.append({"set": name, "netlist": name_of_netlist, "bench": bench,
                                         "corner": corner.name,
                                         "supply": supply, "params": params,
                                         "name": f"solve_study/{name_of_netlist}/{name}/{bench}_{corner.name}_{tag}",
                                         "deck": deck(bench, netlist, corner, params, name)})
    except (StudyError, sim.SimulationError, limits.LimitsError, KeyError, ValueError) as error:
        print(f"solve_study: {error}", file=sys.stderr)
        return 1

    started = datetime.now(timezone.utc)
    clock = time.perf_counter()
    with ProcessPoolExecutor(max_workers=arguments.workers) as pool:
        results = list(pool.map(run, [(job["name"], job["deck"]) for job in jobs]))
    elapsed = time.perf_counter() - clock

    arguments.report.parent.mkdir(parents=True, exist_ok=True)
    arguments.report.write_text(report(netlists, arguments.source, started, jobs, results, elapsed,
                                       arguments.workers))
    print(f"wrote {arguments.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
