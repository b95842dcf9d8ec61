import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = "benches/logic_tb.sv"
MODEL = "model/nakvel_sram.sv"
SEQUENCER = "rtl/sequencer.sv"
PARAMETERS = "model/typical.params"
KIT_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

SUMMARY = re.compile(r"^logic_tb: checks=(\d+) failures=(\d+) x_after_reset=(\d+)$")
PLANNED_CHECKS = 565       # every run of benches/logic_tb.sv makes exactly this many
TIMEOUT_S = 60


class LogicError(Exception):
    pass


def read_summary(text, planned=PLANNED_CHECKS):
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith("logic_tb: checks")]
    if not lines:
        raise LogicError("no summary line from the bench")
    if len(lines) > 1:
        raise LogicError(f"{len(lines)} summary lines from the bench")
    found = SUMMARY.match(lines[0])
    if not found:
        raise LogicError(f"garbled summary line: {lines[0]}")
    checks, failures, unknown = (int(value) for value in found.groups())
    if checks < planned:
        raise LogicError(f"only {checks} of the {planned} planned checks ran")
    return {"checks": checks, "failures": failures, "x_after_reset": unknown}


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on PATH")
    return path


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LogicError("PDK_ROOT is not set")
    folder = Path(root) / KIT_MODELS
    for name in ("primitives.v", "sky130_fd_sc_hd.v"):
        if not (folder / name).is_file():
            raise LogicError(f"kit model not found: {folder / name}")
    return folder


def simulate(folder, root=ROOT, model=MODEL, sequencer=SEQUENCER, parameters=PARAMETERS):
    """Compile and run the bench from root; the image and log go to folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models = kit_models()
    image = folder / "logic_tb.vvp"
    for source in (BENCH, model, sequencer, parameters):
        if not (Path(root) / source).is_file():
            raise LogicError(f"{source} not found under {root}")

    # COMPILE
    command = [tool("iverilog"), "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(image),
               str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v"), BENCH, str(model), str(sequencer)]
    try:
        compiled = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogicError(f"iverilog took more than {TIMEOUT_S} s") from None
    (folder / "iverilog.log").write_text(" ".join(command) + "\n" + compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or "sorry:" in compiled.stderr:
        raise LogicError(f"iverilog failed (exit {compiled.returncode}):\n{compiled.stderr.strip()}")

    # RUN
    # The model reads its parameters at time 0 and ends the run with $fatal on
    # a missing or unknown one, which vvp reports as exit status 1.
    command = [tool("vvp"), "-n", str(image), f"+params={parameters}"]
    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogicError(f"vvp took more than {TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (folder / "logic_tb.log").write_text(log)
    if result.returncode != 0:
        raise LogicError(f"vvp failed (exit {result.returncode}):\n{log[-2000:].strip()}")
    return log


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic bench around the model in Icarus, as a signoff command bench")
    parser.add_argument("--parameters", default=PARAMETERS, help="model parameter file, relative to the project's root")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        log = simulate(folder, parameters=args.parameters)
        figures = read_summary(log)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    if figures["failures"] or figures["x_after_reset"]:
        print(log[-3000:], file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
