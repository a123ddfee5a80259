"""Bench measurement lines in synthetic decks"""

import math
import os
import re
import subprocess
from dataclasses import dataclass, field

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

BEGIN = "* measure: begin"
END = "* measure: end"
PLACE = "* measure"

# start-up settings of the sign-off runs
# A .spiceinit in the run folder is read in place of any in HOME, so no
# stray start-up file can change how a case deck parses or prints.
STARTUP = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

ANALYSIS = re.compile(r"^\s*(tran|dc|ac|op|noise)\b", re.IGNORECASE)
PROBE = re.compile(r"\bv\(([A-Za-z_][\w.]*)\)")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|^Undefined parameter|Unable to open input file")
FAILED = re.compile(r"^\s*(?:error: measure\s+(\w+)|\.?meas(?:ure)?\s+\w+\s+(\w+).*failed!)", re.IGNORECASE)


class CaseError(Exception):
    pass


def bench_text(name):
    with open(os.path.join(ROOT, "benches", name)) as handle:
        return handle.read()


def case_text(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def control_lines(text):
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise CaseError("the bench has no single .control block")
    return lines[starts[0] + 1:ends[0]]


def measure_blocks(name):
    # cut between marker lines, else everything after the last analysis
    lines = control_lines(bench_text(name))
    blocks, block = [], None
    for line in lines:
        if line.strip() == BEGIN:
            if block is not None:
                raise CaseError(f"{name}: nested measure markers")
            block = []
        elif line.strip() == END:
            if block is None:
                raise CaseError(f"{name}: measure end without a begin")
            blocks.append(block)
            block = None
        elif block is not None:
            block.append(line)
    if block is not None:
        raise CaseError(f"{name}: measure begin without an end")
    if blocks:
        return blocks
    analyses = [index for index, line in enumerate(lines) if ANALYSIS.match(line)]
    if not analyses or analyses[-1] == len(lines) - 1:
        raise CaseError(f"{name}: no measurement lines after an analysis")
    return [lines[analyses[-1] + 1:]]


def probes(blocks):
    nets = []
    for block in blocks:
        for line in block:
            nets += [net for net in PROBE.findall(line) if net not in nets]
    return nets


def roles(deck):
    # nets that the case deck drives at its top level
    driven, inside = set(), False
    for line in deck.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            inside = False
        elif not inside and keyword[0] in "veb" and len(words) > 2:
            driven.add(words[1])
    return driven


def role_of(net, driven):
    # the longest tail of the hierarchical name that the deck drives
    parts = net.split(".")
    for start in range(len(parts)):
        name = "_".join(parts[start:])
        if name in driven:
            return name
    raise CaseError(f"the case deck drives no net for {net}")


def hierarchy(nets, deck, omit=()):
    # copy each driven net onto the bench's inner name through instances
    driven = roles(deck)
    tree = {}
    for net in nets:
        parts = net.split(".")
        if len(parts) == 1:
            if net not in driven:
                raise CaseError(f"the case deck drives no net {net}")
            continue
        if any(not part.lower().startswith("x") for part in parts[:-1]):
            raise CaseError(f"{net} is not under instances")
        if net in omit:
            continue
        branch = tree
        for part in parts[:-1]:
            branch = branch.setdefault(part, {})
        branch.setdefault("", []).append((parts[-1], role_of(net, driven)))

    lines = []

    def needed(branch):
        found = [role for _, role in branch.get("", [])]
        for child, below in branch.items():
            if child:
                found += needed(below)
        return list(dict.fromkeys(found))

    def define(path, branch):
        name = "probe_" + "_".join(path)
        ports = needed(branch)
        lines.append(f".subckt {name} " + " ".join(f"r_{role}" for role in ports))
        for leaf, role in branch.get("", []):
            lines.append(f"e_{leaf} {leaf} 0 r_{role} 0 1")
        for child, below in branch.items():
            if child:
                lines.append(f"{child} " + " ".join(f"r_{role}" for role in needed(below))
                             + f" probe_{'_'.join(path + [child])}")
        lines.append(f".ends {name}")
        for child, below in branch.items():
            if child:
                define(path + [child], below)

    for top, branch in tree.items():
        define([top], branch)
        lines.append(f"{top} " + " ".join(needed(branch)) + f" probe_{top}")
    return lines


def with_params(deck, **values):
    # set the case deck's own .param defaults
    for name, value in values.items():
        pattern = re.compile(rf"(^\.param\b.*?\b{name}=)(\S+)", re.MULTILINE | re.IGNORECASE)
        deck, count = pattern.subn(lambda match: match.group(1) + str(value), deck)
        if count != 1:
            raise CaseError(f"the case deck has no single parameter {name}")
    return deck


def assemble(case, bench, omit=(), probed=True, **values):
    # case deck with the probe hierarchy and the bench's lines in place of its markers
    # A case that loads its plot from a file has no nets to probe.
    deck = with_params(case_text(case), **values)
    blocks = measure_blocks(bench)
    lines = deck.splitlines()
    places = [index for index, line in enumerate(lines) if line.strip() == PLACE]
    if len(places) != len(blocks):
        raise CaseError(f"{case} has {len(places)} measure places, {bench} has {len(blocks)} blocks")
    for index, block in zip(reversed(places), reversed(blocks)):
        lines[index:index + 1] = block
    if probed:
        control = next(index for index, line in enumerate(lines) if line.strip().lower() == ".control")
        lines[control:control] = hierarchy(probes(blocks), deck, omit) + [""]
    return "\n".join(lines) + "\n"


@dataclass
class Run:
    figures: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)
    log: str = ""

    @property
    def void(self):
        return bool(self.errors)

    def values(self, name):
        return self.figures.get(name, [])


def read_log(stdout, stderr, deck, returncode):
    # A run is void on an error line, on a non-zero exit, or on a failed
    # measure that another line of the deck uses, as in a sign-off run.
    run = Run(log=stdout + stderr)
    failed = set()
    for line in (stdout + "\n" + stderr).splitlines():
        match = FAILED.match(line)
        if match:
            failed.add((match.group(1) or match.group(2)).lower())
        elif ERROR.search(line):
            run.errors.append(line.strip())
    for name in sorted(failed):
        users = [line for line in control_lines(deck.lower())
                 if re.search(rf"\b{name}\b", line) and not re.match(rf"\s*\.?meas\w*\s+\w+\s+{name}\b", line)]
        if users:
            run.errors.append(f"measure {name} failed and is used by: {users[0].strip()}")
    if returncode != 0:
        run.errors.append(f"ngspice exited with {returncode}")
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if math.isfinite(value):
            run.figures.setdefault(match.group(1).lower(), []).append(value)
    return run


def simulate(deck, folder, files=None):
    # one batch run in its own folder, one thread, start-up settings as signed off
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(STARTUP) + "\n")
    for name, text in (files or {}).items():
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)
    path = os.path.join(folder, "case.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SPICE_")}
    environment["SPICE_USERINIT_DIR"] = str(folder)
    try:
        done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True,
                              env=environment, timeout=60)
    except FileNotFoundError:
        raise CaseError("ngspice is not installed") from None
    run = read_log(done.stdout, done.stderr, deck, done.returncode)
    print(f"{os.path.basename(str(folder))}: figures {run.figures}, errors {run.errors[:3]}")
    return run
