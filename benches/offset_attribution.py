#!/usr/bin/env python3
"""Offset attribution by device group."""
import argparse
import concurrent.futures
import dataclasses
import datetime
import fnmatch
import math
import os
import re
import shlex
import shutil
import statistics
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/glasense.toml"
RUNS = Path("build/attribution")
CORNERS = ["tt", "ss", "sf"]
FIGURES = ("offset_mv", "bypass_offset_mv")
# The kit scales each device's mismatch by 1/sqrt(l*w*mult) and uses mult for nothing else, so this
# value on a device removes its mismatch and leaves its current and capacitance as they were.
SILENCED = "1e6"
MINUTES = 30

# device groups: key, label, then (subcircuit, instance patterns) where the group's devices are placed
# An instance of one of the project's own subcircuits (a gate cell of the control block, say) takes
# its group from the place where it is instanced, and so do the kit devices inside it.
GROUPS = [
    ("pair", "cross-coupled pair", [("glasense_senseamp", "XM1* XM2*")]),
    ("cross", "cross switches", [("glasense_senseamp", "XXE*")]),
    ("offset", "offset switches", [("glasense_senseamp", "XOC*")]),
    ("bypass", "bypass switches", [("glasense_senseamp", "XBY*")]),
    ("precharge", "precharge, equalizer and drain preset", [("glasense_precharge", "*"), ("glasense_senseamp", "XPS*")]),
    ("tail", "footer and tail", [("glasense_senseamp", "XMF* XMT*")]),
    ("capacitors", "gate capacitors CL and CR", [("glasense_senseamp", "XCL* XCR*")]),
    ("latch", "output latch", [("glasense_outlatch", "*")]),
    ("control", "control", [("glasense_control", "*")]),
    ("injector", "margin injector", [("glasense_injector", "*")]),
    ("cells", "bitcells, row and write drivers",
     [("glasense_bitcell", "*"), ("glasense_rowdrv", "*"), ("glasense_wrdrv", "*")]),
]
TOP_CELL = "glasense_column"
DECK = "run.sp"
BENCH = "testbench"

KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+", re.I)
WORD = re.compile(r"""(?:'[^']*'|"[^"]*"|\{[^}]*\}|\S)+""")
COMMENT = re.compile(r"\s[$;]")
MULT = re.compile(r"(?i)(?<!\S)mult\s*=\s*(\{[^}]*\}|'[^']*'|\S+)")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|"
                   r"^Too (few|many) parameters for subcircuit|^Warning(?: from checkvalid|: (?:upper|lower) limit| : IC on)")


class NetlistError(Exception):
    pass


class RunError(Exception):
    pass


@dataclasses.dataclass
class Card:
    file: str
    name: str
    model: str
    subcircuit: str
    first: int
    last: int

    @property
    def kit(self):
        return self.name[:1] in "Xx" and bool(KIT_DEVICE.fullmatch(self.model))

    @property
    def place(self):
        return f"{self.name} in {self.subcircuit}" if self.subcircuit else f"{self.name} at the top of {self.file}"


# netlist reading

def code_of(line):
    return COMMENT.split(line, maxsplit=1)[0]


def read_cards(file, text):
    """Element cards of one netlist, with the subcircuit that holds each, and the files it includes."""
    cards, includes, inside, card, control = [], [], [], None, False
    for index, line in enumerate(text.split("\n")):
        stripped = line.strip()
        lower = stripped.lower()
        if control:
            control = not lower.startswith(".endc")
            continue
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if card is not None:
                card["words"] += WORD.findall(re.sub(r"\s*=\s*", "=", code_of(stripped[1:])))
                card["last"] = index
            continue
        card = None
        if lower.startswith("."):
            words = lower.split()
            if words[0] == ".subckt" and len(words) > 1:
                inside.append(stripped.split()[1])
            elif words[0] == ".ends" and inside:
                inside.pop()
            elif words[0] == ".control":
                control = True
            elif words[0] in (".include", ".inc", ".lib") and len(words) > 1:
                includes.append(stripped.split(None, 1)[1].strip("\"'"))
            continue
        card = {"words": WORD.findall(re.sub(r"\s*=\s*", "=", code_of(stripped))), "first": index, "last": index,
                "subcircuit": inside[-1] if inside else ""}
        cards.append(card)
    found = []
    for card in cards:
        bare = [word for word in card["words"][1:] if "=" not in word and word.lower() != "params:"]
        found.append(Card(file, card["words"][0], bare[-1] if bare else "", card["subcircuit"], card["first"], card["last"]))
    return found, includes


def attribute(texts, groups=GROUPS, top=None):
    """Group key of every kit device card, as {(file, first line): key}, or NetlistError naming every misfit.

    texts maps a file name to its text. Kit devices at the top level of the deck are the testbench's own.
    top names the top subcircuit where no file instances one at the top level.
    """
    cards, problems = [], []
    kit_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    for file, text in texts.items():
        found, includes = read_cards(file, text)
        cards += found
        problems += [f"{file} includes {name}, whose devices cannot be attributed" for name in includes
                     if Path(name).name not in texts and not name.startswith(kit_root)]
    defined = {card.subcircuit.lower() for card in cards if card.subcircuit}
    calls = {}
    for card in cards:
        if card.name[:1] in "Xx" and card.model.lower() in defined:
            calls.setdefault(card.model.lower(), []).append(card)
    table = {}
    for key, _, places in groups:
        for subcircuit, patterns in places:
            table.setdefault(subcircuit.lower(), []).append((key, patterns.split()))

    # find the subcircuits that are simulated
    roots = [card.model.lower() for card in cards if not card.subcircuit and card.model.lower() in defined]
    roots = roots or ([top.lower()] if top else [])
    reached, waiting = set(), list(roots)
    while waiting:
        name = waiting.pop()
        if name not in reached:
            reached.add(name)
            waiting += [card.model.lower() for card in cards if card.subcircuit.lower() == name and card.model.lower() in defined]

    def owners(card, seen=()):
        """(path, matched keys) for each way the card is reached from the top."""
        holder = card.subcircuit.lower()
        if holder in table:
            matched = {key for key, patterns in table[holder]
                       if any(fnmatch.fnmatchcase(card.name.lower(), pattern.lower()) for pattern in patterns)}
            return [(card.place, matched)]
        callers = [caller for caller in calls.get(holder, []) if caller.subcircuit.lower() in reached or not caller.subcircuit]
        if not callers or holder in seen:
            return [(card.place, set())]
        return [(f"{card.place}, through {path}", matched) for caller in callers for path, matched in owners(caller, (*seen, holder))]

    # place every kit device
    assigned = {}
    for card in cards:
        if not card.kit:
            continue
        if not card.subcircuit:
            if card.file == DECK:
                assigned[(card.file, card.first)] = BENCH
            else:
                problems.append(f"{card.place} is outside every subcircuit, so it falls in no group")
            continue
        if card.subcircuit.lower() not in reached:
            continue
        paths = owners(card)
        for path, matched in paths:
            if not matched:
                problems.append(f"{path} falls in no group")
            elif len(matched) > 1:
                problems.append(f"{path} falls in the groups {', '.join(sorted(matched))}")
        keys = {key for _, matched in paths if len(matched) == 1 for key in matched}
        if len(keys) > 1:
            problems.append(f"{card.place} is one definition shared by the groups {', '.join(sorted(keys))}, "
                            "so its mismatch cannot be removed for one of them alone")
        elif keys:
            assigned[(card.file, card.first)] = keys.pop()
    if problems:
        raise NetlistError("\n".join(dict.fromkeys(problems)))
    return assigned


def raise_mult(text, file, keep, assigned):
    """The text with mult raised on every kit device card that is placed outside the group keep."""
    lines = text.split("\n")
    cards, _ = read_cards(file, text)
    for card in cards:
        if not card.kit or assigned.get((file, card.first)) in (keep, None):
            continue
        spans = range(card.first, card.last + 1)
        if any(MULT.search(code_of(lines[index])) for index in spans):
            for index in spans:
                code = code_of(lines[index])
                lines[index] = MULT.sub(lambda match: f"mult={{({match[1].strip('{}')})*{SILENCED}}}", code) + lines[index][len(code):]
        else:
            code = code_of(lines[card.last]).rstrip()
            lines[card.last] = f"{code} mult={SILENCED}" + lines[card.last][len(code_of(lines[card.last])):]
    return "\n".join(lines)


def silence_others(texts, key, groups=GROUPS, top=None):
    """Every text, with mult raised on each kit device outside the group key."""
    assigned = attribute(texts, groups, top)
    return {file: raise_mult(text, file, key, assigned) for file, text in texts.items()}


# log reading

def read_log(text):
    """(offset_mv, bypass_offset_mv) of one offset run; RunError if the run cannot be trusted."""
    errors = [line.strip()[:160] for line in text.split("\n") if ERROR.search(line)]
    if errors:
        raise RunError(errors[0])
    found = {name: [] for name in FIGURES}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if match and match[1] in found:
            found[match[1]].append(match[2])
    for name in FIGURES:
        if len(found[name]) != 1:
            raise RunError(f"{name} printed {len(found[name])} times")
    values = []
    for name in FIGURES:
        try:
            value = float(found[name][0])
        except ValueError:
            raise RunError(f"{name} = {found[name][0]} is not a number") from None
        if not math.isfinite(value):
            raise RunError(f"{name} = {found[name][0]} is not a number")
        values.append(value)
    return tuple(values)


# statistics

def sigma(values):
    return statistics.stdev(values)


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))


# runs

@dataclasses.dataclass
class Run:
    group: str
    corner: str
    sample: str
    folder: Path
    values: tuple = None
    problem: str = ""


RUNNING = set()
LOCK = threading.Lock()


def signoff_command(corner, samples, seed, cores):
    return ["signoff", "sim", CONFIG, "offset", "--schematic", "--corner", corner, "--samples", str(samples),
            "--seed", str(seed), "-j", str(cores), "--out", str(RUNS / f"base-{corner}")]


def sample_folders(base, corner):
    folders = [folder for folder in (base / "spec" / "offset").glob(f"{corner}_sample_*")
               if folder.name.rsplit("_", 1)[1].isdigit()]
    return sorted(folders, key=lambda folder: int(folder.name.rsplit("_", 1)[1]))


def check_spiceinit(base):
    path = base / "spice" / ".spiceinit"
    if not path.is_file():
        raise RunError(f"{path} is missing")
    if not re.search(r"(?m)^set num_threads=1$", path.read_text()):
        raise RunError(f"{path} does not hold ngspice to one thread")
    return path.parent


def simulate(run, spice_folder):
    """Run ngspice on a prepared folder as signoff runs it, and read its log."""
    command = ["stdbuf", "-oL", "ngspice", "-b", DECK]
    environment = os.environ | {"SPICE_USERINIT_DIR": str(spice_folder), "PDK": "sky130A", "OMP_NUM_THREADS": "1"}
    log = run.folder / "run.log"
    (run.folder / "run.log.cmd").write_text(f"cd {shlex.quote(str(run.folder))} && "
                                            f"SPICE_USERINIT_DIR={shlex.quote(str(spice_folder))} {shlex.join(command)}\n")
    with open(log, "wb") as stream:
        process = subprocess.Popen(command, cwd=run.folder, env=environment, stdin=subprocess.DEVNULL,
                                   stdout=stream, stderr=subprocess.STDOUT)
        with LOCK:
            RUNNING.add(process)
        try:
            code = process.wait(MINUTES * 60)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            code = None
        finally:
            with LOCK:
                RUNNING.discard(process)
    if code is None:
        run.problem = f"ngspice had not finished after {MINUTES} minutes"
        return run
    try:
        run.values = read_log(log.read_text(errors="replace"))
        if code:
            run.values, run.problem = None, f"ngspice exited with {code}"
    except RunError as error:
        run.problem = str(error)
    return run


def prepare(base_sample, folder, key):
    """Copy one base sample to folder with mult raised on every kit device outside the group."""
    if not (base_sample / "cells.spice").is_file() or not (base_sample / DECK).is_file():
        raise RunError(f"{base_sample} holds no cells.spice and {DECK}")
    shutil.copytree(base_sample, folder, ignore=shutil.ignore_patterns("run.log", "run.log.cmd"))
    texts = {name: (base_sample / name).read_text() for name in ("cells.spice", DECK)}
    for name, text in silence_others(texts, key).items():
        (folder / name).write_text(text)


def members(texts, key, top=None):
    """The places of the group's devices, one a line."""
    assigned = attribute(texts, top=top)
    lines = []
    for file, text in texts.items():
        cards, _ = read_cards(file, text)
        lines += [f"{card.subcircuit or file} {card.name}" for card in cards if assigned.get((file, card.first)) == key]
    return lines


def source_netlists():
    return {path.name: path.read_text() for path in sorted((ROOT / "cells").glob("glasense_*.spice"))}


def commit_text():
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True).stdout

    commit = git("rev-parse", "--short", "HEAD").strip() or "unknown"
    # Keep the status's leading blanks, which are part of its two-letter code.
    changed = [line[3:] for line in git("status", "--porcelain", "--", "cells", "benches/offset.sp").split("\n") if line]
    return f"{commit} plus uncommitted changes ({', '.join(changed)})" if changed else commit


# record

def summary(values, samples):
    """Sigma and mean texts of one set of runs; failed where a run gave no figure."""
    good = [value for value in values if value is not None]
    if len(good) < samples:
        text = f"failed ({samples - len(good)} of {samples} runs)"
        return text, text
    return f"{sigma(good):.2f}", f"{statistics.mean(good):.2f}"


def corner_table(corner, groups, runs, samples):
    lines = ["| Group | Sigma, cancellation on (mV) | Mean, cancellation on (mV) | Sigma, bypassed (mV) | Mean, bypassed (mV) |",
             "|---|---|---|---|---|"]
    sigmas = [[], []]
    for key, label in [(key, label) for key, label, _ in GROUPS if key in groups] + [("base", "whole (every device)")]:
        chosen = runs.get((key, corner), [])
        cells = []
        for mode in range(2):
            values = [run.values[mode] if run.values else None for run in chosen] + [None] * (samples - len(chosen))
            cells += summary(values, samples)
            if key != "base":
                sigmas[mode].append(sigma(values) if None not in values else None)
        if key == "base":
            whole = cells
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    totals = [f"{root_sum_square(column):.2f}" if None not in column else "failed" for column in sigmas]
    lines.append(f"| root sum of squares of the groups | {totals[0]} | | {totals[1]} | |")
    ratios = []
    for mode, name in ((0, "with cancellation on"), (1, "bypassed")):
        if None not in sigmas[mode] and not whole[2 * mode].startswith("failed") and float(whole[2 * mode]) > 0:
            ratios.append(f"{100 * root_sum_square(sigmas[mode]) / float(whole[2 * mode]):.0f} % of the whole's sigma {name}")
    if ratios:
        lines += ["", f"The groups' root sum of squares is {' and '.join(ratios)}."]
    return lines


def conditions(base, corner):
    folders = sample_folders(base, corner)
    if folders and (folders[0] / DECK).is_file():
        first = (folders[0] / DECK).read_text().split("\n", 1)[0]
        if first.startswith("* run at "):
            return first[len("* run at "):]
    return corner


def write_record(path, command, commit, args, groups, runs, failed):
    subset = "" if len(groups) == len(GROUPS) else " Only the groups in this table were run, so their root sum of squares covers them alone."
    lines = ["# Offset attribution", "",
             f"This record is generated by `{command}` on {datetime.date.today().isoformat()} from commit {commit}. "
             "You can run the command again to refresh it, and you should not edit it by hand.", "",
             f"The whole row is the offset testbench with the schematic core on {args.samples} fixed-seed mismatch samples "
             f"(seed {args.seed}) at each corner ({', '.join(args.corners)}). A group's row repeats the same samples with "
             f"mult={SILENCED} on every kit device outside the group. The kit scales a device's mismatch by "
             "1/sqrt(l*w*mult) and uses mult for nothing else, so only the group's own mismatch is left. "
             "The testbench's load inverter on DOUT has its mismatch removed in every group run as well. "
             "If the groups act independently, their root sum of squares equals the whole's sigma. "
             f"With {args.samples} samples, each sigma has a standard error of about "
             f"{100 / math.sqrt(2 * (args.samples - 1)):.0f} %.{subset}"]
    for corner in args.corners:
        lines += ["", f"## {conditions(ROOT / RUNS / f'base-{corner}', corner)}", ""]
        lines += corner_table(corner, groups, runs, args.samples)
    if failed:
        lines += ["", "## Failed runs", "", "These runs gave no figure, so their rows are marked failed.", ""]
        lines += [f"- {item}" for item in failed]
    text = "\n".join(lines) + "\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(text, end="")
    print(f"attribution: wrote {path}", flush=True)


# command line

def parse(argv):
    parser = argparse.ArgumentParser(description="Attribute the offset sigma of the sense amplifier to device groups.")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas between them")
    parser.add_argument("--samples", type=int, default=8)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--cores", type=int, default=2, help="simulations at once")
    parser.add_argument("--output", type=Path, default=RUNS / "offset-attribution.md")
    parser.add_argument("--dry-run", action="store_true", help="print the runs and make none")
    parser.add_argument("--groups", default=",".join(key for key, _, _ in GROUPS),
                        help="groups, with commas between them: " + ", ".join(key for key, _, _ in GROUPS))
    args = parser.parse_args(argv)
    args.corners = [word for word in args.corners.split(",") if word]
    args.groups = [word for word in args.groups.split(",") if word]
    if unknown := [word for word in args.groups if word not in [key for key, _, _ in GROUPS]]:
        parser.error(f"no group {', '.join(unknown)}; the groups are {', '.join(key for key, _, _ in GROUPS)}")
    if args.samples < 2 or args.cores < 1 or not args.corners or not args.groups:
        parser.error("--samples must be 2 or more, --cores 1 or more, and --corners and --groups must name something")
    return args


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    args = parse(argv)
    command = shlex.join(["benches/offset_attribution.py", *argv])
    output = args.output if args.output.is_absolute() else ROOT / args.output

    # check the group table against the schematics
    try:
        sources = source_netlists()
        attribute(sources, top=TOP_CELL)
    except NetlistError as error:
        print(f"attribution: the groups do not fit cells/*.spice:\n{error}", file=sys.stderr)
        return 2
    for key in args.groups:
        print(f"attribution: group {key}: {len(members(sources, key, TOP_CELL))} device lines in cells/*.spice")

    if args.dry_run:
        for corner in args.corners:
            print("attribution: " + shlex.join(signoff_command(corner, args.samples, args.seed, args.cores)))
            for key in args.groups:
                print(f"attribution: {args.samples} runs of ngspice -b {DECK} in {RUNS}/{key}-{corner}/{corner}_sample_*, "
                      f"SPICE_USERINIT_DIR={RUNS}/base-{corner}/spice")
        print(f"attribution: would write {args.output}, {args.cores} simulations at once")
        return 0

    # simulate the whole at each corner
    commit = commit_text()
    runs, failed, pending = {}, [], []
    for corner in args.corners:
        base = ROOT / RUNS / f"base-{corner}"
        print("attribution: " + shlex.join(signoff_command(corner, args.samples, args.seed, args.cores)), flush=True)
        done = subprocess.run(signoff_command(corner, args.samples, args.seed, args.cores), cwd=ROOT)
        print(f"attribution: signoff sim at {corner} ended with {done.returncode}; its samples are judged by their logs",
              flush=True)
        folders = sample_folders(base, corner)
        runs[("base", corner)] = []
        for folder in folders:
            run = Run("base", corner, folder.name, folder)
            try:
                run.values = read_log((folder / "run.log").read_text(errors="replace"))
            except (RunError, OSError) as error:
                run.problem = str(error)
            runs[("base", corner)].append(run)
        if len(folders) != args.samples:
            failed.append(f"base-{corner}: signoff left {len(folders)} of {args.samples} sample folders")
        try:
            spice_folder = check_spiceinit(base)
        except RunError as error:
            failed.append(f"base-{corner}: {error}")
            continue

        # prepare each group's copies
        for key in args.groups:
            group_folder = ROOT / RUNS / f"{key}-{corner}"
            shutil.rmtree(group_folder, ignore_errors=True)
            group_folder.mkdir(parents=True)
            runs[(key, corner)] = []
            for folder in folders:
                run = Run(key, corner, folder.name, group_folder / folder.name)
                runs[(key, corner)].append(run)
                try:
                    prepare(folder, run.folder, key)
                except NetlistError as error:
                    print(f"attribution: the groups do not fit {folder}:\n{error}", file=sys.stderr)
                    return 2
                except RunError as error:
                    run.problem = str(error)
                    continue
                pending.append((run, spice_folder))
            if folders:
                texts = {name: (folders[0] / name).read_text() for name in ("cells.spice", DECK)}
                (group_folder / "members.txt").write_text("\n".join(members(texts, key)) + "\n")

    # simulate every group
    print(f"attribution: {len(pending)} group runs, {args.cores} at once", flush=True)
    pool = concurrent.futures.ThreadPoolExecutor(args.cores)
    try:
        futures = [pool.submit(simulate, run, spice_folder) for run, spice_folder in pending]
        for count, future in enumerate(concurrent.futures.as_completed(futures), start=1):
            run = future.result()
            result = (f"offset_mv {run.values[0]:.3f}, bypass_offset_mv {run.values[1]:.3f}" if run.values
                      else f"failed: {run.problem}")
            print(f"attribution: [{count}/{len(pending)}] {run.group}-{run.corner}/{run.sample}: {result}", flush=True)
    except KeyboardInterrupt:
        pool.shutdown(wait=False, cancel_futures=True)
        with LOCK:
            for process in RUNNING:
                process.kill()
        raise
    pool.shutdown()

    # write the record
    for chosen in runs.values():
        failed += [f"{run.group}-{run.corner}/{run.sample}: {run.problem}" for run in chosen if run.values is None]
    write_record(output, command, commit, args, args.groups, runs, failed)
    if failed:
        print(f"attribution: {len(failed)} runs failed:", file=sys.stderr)
        for item in failed:
            print(f"  {item}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
