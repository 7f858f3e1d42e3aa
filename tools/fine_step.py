# ============================================================================
# fine_step.py    jitter window of a lock run at a finer time step
# ============================================================================

import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hebedge import loopbench  # noqa: E402

TRAN = re.compile(r"^\.tran (\S+) (\S+) 0 (\S+)$", re.MULTILINE)


def finer_deck(text, step):
    """The locked run's deck with its maximum step and print step set to `step`, writing locked_fine.txt."""
    found = TRAN.findall(text)
    if len(found) != 1:
        raise ValueError(f"expected one .tran line in the locked run's deck, found {len(found)}")
    if text.count("wrdata locked.txt ") != 1:
        raise ValueError("the locked run's deck does not write locked.txt once")
    text = TRAN.sub(lambda match: f".tran {step:.3g} {match[2]} 0 {step:.3g}", text)
    return text.replace("wrdata locked.txt ", "wrdata locked_fine.txt ")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="run folder of the loop testbench at one corner")
    parser.add_argument("--step", type=float, default=5e-12)
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args()
    folder = Path(args.run)
    deck = folder / "locked.sp"
    if not deck.exists():
        raise ValueError(f"no locked run in {folder}")
    (folder / "locked_fine.sp").write_text(finer_deck(deck.read_text(), args.step))
    done = subprocess.run(["ngspice", "-b", "locked_fine.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "locked_fine.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (folder / "locked_fine.txt").exists():
        raise ValueError(f"ngspice failed on {folder / 'locked_fine.sp'}")
    print(f"max_step_ps = {args.step * 1e12:.1f}")
    failures, _, _, _ = loopbench.judge_lock({"folder": folder, "vdd": args.vdd}, "locked_fine", settling=False)
    for failure in failures:
        print(f"failure: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, loopbench.BenchError) as error:
        print(f"fine step failed: {error}", file=sys.stderr)
        sys.exit(1)
