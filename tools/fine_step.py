# ============================================================================
# fine_step.py    lock run of the loop testbench at a finer time step
# ============================================================================

import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hebedge import blocks, loopbench, measure  # noqa: E402

TRAN  = re.compile(r"^\.tran (\S+) (\S+) 0 (\S+)$", re.MULTILINE)
VCTRL = re.compile(r"^\.ic v\(xdut\.vctrl\)=(\S+)$", re.MULTILINE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SHIFT = re.compile(rf"(\(time-{NUMBER}-)({NUMBER})(\*min\(max\(\(time-)")


def finer_deck(text, step, name):
    """A run's deck with its maximum step and print step set to `step`, writing NAME_fine.txt."""
    found = TRAN.findall(text)
    if len(found) != 1:
        raise ValueError(f"expected one .tran line in the {name} run's deck, found {len(found)}")
    if text.count(f"wrdata {name}.txt ") != 1:
        raise ValueError(f"the {name} run's deck does not write {name}.txt once")
    text = TRAN.sub(lambda match: f".tran {step:.3g} {match[2]} 0 {step:.3g}", text)
    return text.replace(f"wrdata {name}.txt ", f"wrdata {name}_fine.txt ")


def restarted(text, vctrl, shift):
    """The locked run's deck started at another control voltage and reference shift."""
    if len(VCTRL.findall(text)) != 1 or len(SHIFT.findall(text)) != 1:
        raise ValueError("the locked run's deck has no single control voltage start and reference shift")
    text = VCTRL.sub(f".ic v(xdut.vctrl)={vctrl:.6f}", text)
    return SHIFT.sub(lambda match: f"{match[1]}{shift:.6g}{match[3]}", text)


def simulate(folder, deck):
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    (folder / deck.replace(".sp", ".log")).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ValueError(f"ngspice failed on {folder / deck}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="run folder of the loop testbench at one corner")
    parser.add_argument("--step", type=float, default=5e-12)
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args()
    folder = Path(args.run)
    names = ("start_vctrl_v", "start_frequency_mhz", "locked_vctrl_start_v", "release_after_ref0_ns")
    coarse = blocks.read_values((folder / "command.log").read_text(), names)

    # Start run at the finer step: frequency and restart error there
    (folder / "start_fine.sp").write_text(finer_deck((folder / "start.sp").read_text(), args.step, "start"))
    simulate(folder, "start_fine.sp")
    table = measure.read_table(folder / "start_fine.txt", loopbench.lock_probes()[1])
    clock = measure.edge_times(table["time"], table["clkout"], args.vdd / 2, "rise")
    frequency = measure.mean_frequency(clock, loopbench.SINE_START, loopbench.START_STOP)
    capture, margin = loopbench.capture_margin(table, args.vdd, "start_fine")
    release = capture + coarse["release_after_ref0_ns"] * 1e-9
    error, at, _ = loopbench.restart_figures(table, args.vdd, "start_fine", release, capture, margin)

    # Locked run at the finer step, started as the testbench starts it from its own start run
    moved = coarse["locked_vctrl_start_v"] - coarse["start_vctrl_v"]
    if abs(moved) < 1e-4:
        raise ValueError("the coarse runs moved the control voltage too little to give the oscillator's gain")
    gain = (loopbench.OUTPUT_HZ - coarse["start_frequency_mhz"] * 1e6) / moved
    vctrl = coarse["start_vctrl_v"] + (loopbench.OUTPUT_HZ - frequency) / gain
    shift = error - at * (1 - frequency / loopbench.OUTPUT_HZ)
    print(f"max_step_ps = {args.step * 1e12:.1f}")
    print(f"start_fine_frequency_mhz = {frequency / 1e6:.4f}")
    print(f"locked_fine_vctrl_start_v = {vctrl:.5f}")
    text = restarted((folder / "locked.sp").read_text(), vctrl, shift)
    (folder / "locked_fine.sp").write_text(finer_deck(text, args.step, "locked"))
    simulate(folder, "locked_fine.sp")
    failures, _, _, _ = loopbench.judge_lock({"folder": folder, "vdd": args.vdd}, "locked_fine", settling=False)
    for failure in failures:
        print(f"failure: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError, loopbench.BenchError) as error:
        print(f"fine step failed: {error}", file=sys.stderr)
        sys.exit(1)
