# ==============================================================================
# logic_reset.py         reset test of sar_ctrl in Icarus
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "rtl" / "tb" / "sar_ctrl_reset_tb.sv"
CONTROLLER = ROOT / "rtl" / "sar_ctrl.sv"
SYNTHESIS = ROOT / "scripts" / "sar_ctrl_synth.tcl"
STDCELL = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell"

# two releases of rst_n, each followed by calibration and two conversions
EXPECTED = {"calibrations": 2, "conversions": 4}
COUNTS = ("checks", "calibrations", "conversions", "unknown_outputs")
COUNT_LINE = re.compile(r"^\s*([a-z_]+)\s*=\s*(.*?)\s*$")
IFNONE_PATH = re.compile(r"\bifnone\s*\([^;]*;")


class ResetError(Exception):
    """A reset run failed, or its summary is missing or garbled."""


def read_summary(text):
    """{name: count} of the testbench's summary; every count exactly once and whole."""
    found = {name: [] for name in COUNTS}
    for line in text.splitlines():
        match = COUNT_LINE.match(line)
        if match and match[1] in found:
            found[match[1]].append(match[2])
    counts = {}
    for name, values in found.items():
        if len(values) != 1:
            raise ResetError(f"{name} is printed {len(values)} times instead of once")
        if not re.fullmatch(r"\d+", values[0]):
            raise ResetError(f"{name} = {values[0]!r} is not a count")
        counts[name] = int(values[0])
    if counts["checks"] == 0:
        raise ResetError("the testbench checked no outputs")
    for name, expected in EXPECTED.items():
        if counts[name] != expected:
            raise ResetError(f"{counts[name]} {name} were seen instead of {expected}, so the test did not "
                             f"run through what it covers ({counts['unknown_outputs']} unknown outputs)")
    return counts


def functional_models(text):
    """The kit's cell models without their ifnone path delays.

    Icarus stops on an ifnone with an edge-sensitive path. Every path of the
    kit's models has zero delay, so dropping them leaves the function alone.
    """
    models, removed = IFNONE_PATH.subn("", text)
    if not removed or "module sg13g2_dfrbpq_1" not in models:
        raise ResetError("the kit's cell models do not look as expected")
    return models


def run(command, log, **options):
    with open(log, "w") as output:
        code = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, **options).returncode
    if code:
        raise ResetError(f"{Path(command[0]).name} exited with {code}; see {log}")
    return Path(log).read_text(errors="replace")


def gate_sources(folder):
    """Gate netlist synthesised afresh, and the kit's models for Icarus."""
    stdcell = Path(os.path.expandvars(STDCELL))
    if not stdcell.is_dir():
        raise ResetError(f"{stdcell} does not exist; PDK_ROOT must point to the kits")
    folder.mkdir(exist_ok=True)
    environment = os.environ | {
        "TMPDIR": "/tmp",
        "STDCELL_LIBERTY": str(stdcell / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"),
        "CONTROLLER_RTL": str(CONTROLLER),
        "GATES_DIR": str(folder),
    }
    run(["yosys", "-q", "-l", str(folder / "yosys.log"), "-c", str(SYNTHESIS)], folder / "yosys_run.log",
        cwd=ROOT, env=environment)
    models = folder / "sg13g2_stdcell.v"
    models.write_text(functional_models((stdcell / "verilog" / "sg13g2_stdcell.v").read_text()))
    return [folder / "sar_ctrl_gates.v", models, stdcell / "verilog" / "sg13g2_udp.v"]


def simulate(folder, name, sources):
    """Counts of one compile and run of the testbench on the given sources."""
    binary = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", str(binary), str(TESTBENCH), *map(str, sources)], folder / f"{name}_compile.log")
    log = folder / f"{name}.log"
    text = run(["vvp", "-n", str(binary)], log, cwd=folder)
    try:
        return read_summary(text)
    except ResetError as error:
        raise ResetError(f"{error}; see {log}") from None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not (os.environ.get("SIGNOFF_DIR") and folder.is_dir()):
        print("logic_reset: SIGNOFF_DIR must name the run folder", file=sys.stderr)
        return 1

    try:
        rtl = simulate(folder, "rtl", [CONTROLLER])
        gates = simulate(folder, "gates", gate_sources(folder / "gates"))
    except (ResetError, OSError) as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        return 1

    for name, counts in (("rtl", rtl), ("gates", gates)):
        if counts["unknown_outputs"]:
            print(f"logic_reset: unknown outputs of the {name} run are listed in {folder / name}.log",
                  file=sys.stderr)
    print(f"rtl_unknown_outputs = {rtl['unknown_outputs']}")
    print(f"gate_unknown_outputs = {gates['unknown_outputs']}")
    print(f"unknown_outputs = {rtl['unknown_outputs'] + gates['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
