# ==============================================================================
# flow.py                slack and violations of the routed controller
# ==============================================================================

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "run_flow.sh"
LOGS = Path("logs") / "ihp-sg13g2" / "sar_ctrl" / "base"

KIT_LIBRARIES = "libs.ref/sg13g2_stdcell/lib/"
CORNER_LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
READ_LIBERTY = re.compile(r"^read_liberty\s+-corner\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)

FIGURES = {
    "setup_slack_ns":   ("6_report.json", "finish__timing__setup__ws"),
    "hold_slack_ns":    ("6_report.json", "finish__timing__hold__ws"),
    "route_violations": ("5_2_route.json", "detailedroute__route__drc_errors"),
}


class FlowError(Exception):
    """The flow failed, or a report lacks a figure or a corner."""


def metric(path, key):
    """One number from a metrics file of the flow."""
    try:
        value = json.loads(Path(path).read_text())[key]
    except (OSError, ValueError) as error:
        raise FlowError(f"{path} cannot be read: {error}") from None
    except KeyError:
        raise FlowError(f"{path} has no {key}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{key} in {path} is {value!r}, not a number")
    return value


def check_corners(text):
    """Raises unless the report's session read the kit's slow and fast libraries."""
    loaded = {}
    for corner, library in READ_LIBERTY.findall(text):
        loaded.setdefault(corner, []).append(library)
    for corner, name in CORNER_LIBRARIES.items():
        if not any(library.endswith(KIT_LIBRARIES + name) for library in loaded.get(corner, [])):
            raise FlowError(f"the {corner} corner did not read the kit's {name}")


def figures(logs):
    """setup_slack_ns, hold_slack_ns and route_violations from the flow's logs."""
    logs = Path(logs)
    report = logs / "6_report.log"
    if not report.is_file():
        raise FlowError(f"{report} does not exist")
    check_corners(report.read_text(errors="replace"))
    values = {name: metric(logs / file, key) for name, (file, key) in FIGURES.items()}
    if values["route_violations"] != int(values["route_violations"]) or values["route_violations"] < 0:
        raise FlowError(f"route violations of {values['route_violations']} are no count")
    values["route_violations"] = int(values["route_violations"])
    return values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not (os.environ.get("SIGNOFF_DIR") and folder.is_dir()):
        print("flow: SIGNOFF_DIR must name the run folder", file=sys.stderr)
        return 1

    # A work folder left from an earlier run would let make skip the flow.
    work = folder / "flow"
    shutil.rmtree(work, ignore_errors=True)
    log = folder / "flow.log"
    try:
        with open(log, "w") as output:
            code = subprocess.run([str(SCRIPT), str(work)], cwd=ROOT, stdout=output,
                                  stderr=subprocess.STDOUT).returncode
        if code:
            raise FlowError(f"the flow exited with {code}; see {log}")
        values = figures(work / LOGS)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"route_violations = {values['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
