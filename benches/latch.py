#!/usr/bin/env python3
"""Trip latch from either start state and after a reset in mid-discharge"""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = {
    "typical": ("tt", "typ", "tt", 27, 1.20),
    "slow": ("ss", "wcs", "ss", -20, 1.14),
    "fast": ("ff", "bcs", "ff", 85, 1.26),
}
CASES = {"tripped": (1, 0), "armed": (0, 0), "reset": (0, 1)}
RESET_END = 33e-6


def prepare(folder, corner, tripped, reset):
    """Write the run folder: start-up file, top with the sequencer linked in, deck and its case."""
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    process, passives, diodes, temp, vdd = CORNERS[corner]
    folder.mkdir(parents=True, exist_ok=True)
    init = (kit / "libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    link = folder / "sequencer.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build/rtl/sequencer.vvp")
    top = (ROOT / "ip/larch_pile.sp").read_text().replace("$ROOT/build/rtl/sequencer.vvp", "sequencer.vvp")
    top = re.sub(r"(?m)^\.include (\S+)", lambda match: f".include {ROOT / 'ip' / match[1]}", top)
    (folder / "larch_pile.sp").write_text(top)
    deck = (ROOT / "benches/latch.sp").read_text().replace("$PDK_ROOT", str(kit.parent))
    for library, section in (("MOSlv", f"mos_{process}"), ("RES", f"res_{passives}"), ("CAP", f"cap_{passives}"), ("DIO", f"dio_{diodes}")):
        deck = re.sub(rf"(corner{library}\.lib) \w+", rf"\1 {section}", deck)
    deck = deck.replace(".param vdd=1.2", f".param vdd={vdd}\n.temp {temp}")
    (folder / "latch.sp").write_text(deck)
    (folder / "latch_case.inc").write_text(f"* latch case\n.param tripped_start={tripped} reset_mid={reset}\n")


def start(folder):
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder))
    # The child keeps its own copy of the log's descriptor, so this one closes at once.
    with open(folder / "run.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", "latch.sp"], cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT)


def result(folder, process):
    """DOUT of a finished run, or an error for a run that failed."""
    code = process.wait()
    text = (folder / "run.log").read_text(errors="replace")
    broken = [line for line in text.splitlines() if re.match(r"\s*(Error|ERROR)\b|.*aborted|.*[Tt]imestep too small", line)]
    if code or broken or not (folder / "latch.txt").exists():
        raise measure.MeasureError(f"ngspice failed in {folder}: {broken[0] if broken else f'exit {code}'}")
    columns = measure.read_table(folder / "latch.txt")
    return columns["scale"], measure.signal(columns, "v(dout)")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=CORNERS, default="typical")
    parser.add_argument("--out", default=str(ROOT / "build/latch"))
    args = parser.parse_args()
    runs, processes = {}, {}
    try:
        for name, (tripped, reset) in CASES.items():
            print(f"latch: {args.corner}, starting the {name} run", flush=True)
            folder = pathlib.Path(args.out) / args.corner / name
            prepare(folder, args.corner, tripped, reset)
            processes[name] = (folder, start(folder))
        for name, (folder, process) in processes.items():
            runs[name] = result(folder, process)
            print(f"latch: {args.corner}, {name} run done", flush=True)
        level = CORNERS[args.corner][4] / 2
        spread, shift, first, after = measure.latch_shifts([runs["tripped"], runs["armed"]], runs["reset"], RESET_END, level)
    except measure.MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"latch: {args.corner}: Toff {first[0] * 1e6:.4f} us from a tripped latch, {first[1] * 1e6:.4f} us from an armed one, "
          f"{after * 1e6:.4f} us after a reset in mid-discharge")
    print(f"start_spread_ns = {spread * 1e9:.4g}")
    print(f"reset_shift_ns = {shift * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
