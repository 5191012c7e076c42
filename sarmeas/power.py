# ==============================================================================
# power.py               total power from the analog and gate-level runs
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

from .ngspice_log import LogError, checked_values

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"""^\s*\.include\s+['"]?([^'"\s]+)['"]?\s*$""", re.IGNORECASE)
KIT_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
GATES = ROOT / "build" / "gates" / "sar_ctrl_gates.sp"


class RunError(Exception):
    """A simulation of the power bench failed or printed no figure."""


def inline(path, root=ROOT, seen=(), drop=()):
    """Text of a deck with the project's relative includes read in and $ROOT replaced.

    Files of the project, the built controller's model card among them, are
    read in, except those in drop. An include outside the project (the kit's
    files) stays a line.
    """
    path = Path(path)
    if path in seen:
        return ""
    dropped = {Path(name).resolve() for name in drop}
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            target = os.path.expandvars(match[1].replace("$ROOT", str(root)))
            target = path.parent / target
            if target.resolve() in dropped:
                continue
            if Path(root).resolve() in target.resolve().parents:
                lines.append(inline(target, root, (*seen, path), drop))
            else:
                lines.append(f".include {target}")
        elif line.strip().lower() != ".end":
            lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines)


def command_environment(bench, *names):
    """(run folder, header, netlist) of a command bench, or None after a message.

    names are further SIGNOFF_ variables that the bench needs.
    """
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    missing = [name for name in names if name not in os.environ]
    if not (header and netlist and folder.is_dir()) or missing:
        wanted = ", ".join(["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", *names])
        print(f"{bench}: {wanted} must be set", file=sys.stderr)
        return None
    return folder, header, netlist


def deck_text(bench, includes, drop=()):
    """A runnable deck: title, the given includes, then the bench body without the files in drop."""
    body = inline(bench, drop=drop).split("\n", 1)[1]
    head = [f"* {Path(bench).stem}"] + [f".include {os.path.expandvars(str(name))}" for name in includes]
    return "\n".join(head) + "\n" + body + "\n.end\n"


def check_log(text, names):
    """The named figures of one run; a failed run or a missing figure raises RunError."""
    try:
        return dict(zip(names, checked_values(text, *names)))
    except LogError as error:
        raise RunError(str(error)) from None


def total(figures):
    return figures["analog_uw"] + figures["reference_uw"] + figures["logic_uw"]


def main():
    if not (environment := command_environment("power")):
        return 1
    folder, header, netlist = environment
    if not GATES.is_file():
        print(f"power: {GATES} is missing; run make gates", file=sys.stderr)
        return 1

    runs = {
        "analog": (ROOT / "benches" / "power_analog.sp", [header, netlist],
                   ["cal_done_s", "second_valid_s", "analog_uw", "reference_uw"]),
        "logic": (ROOT / "benches" / "power_logic.sp", [header, KIT_CELLS, GATES], ["logic_uw"]),
    }
    started = {}
    for name, (bench, includes, _) in runs.items():
        deck = folder / f"{name}.sp"
        deck.write_text(deck_text(bench, includes))
        log = open(folder / f"{name}.log", "w")
        started[name] = (subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=log,
                                          stderr=subprocess.STDOUT), log)

    figures = {}
    try:
        for name, (process, log) in started.items():
            code = process.wait()
            log.close()
            text = (folder / f"{name}.log").read_text(errors="replace")
            if code:
                raise RunError(f"ngspice exited with {code}")
            figures |= check_log(text, runs[name][2])
    except RunError as error:
        print(f"power: the {name} run failed: {error}; see {folder / (name + '.log')}", file=sys.stderr)
        return 1
    finally:
        for process, _ in started.values():
            if process.poll() is None:
                process.kill()

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"total_uw = {total(figures):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
