"""Writes doc/seed_run.md from `make seeds`: the out-of-window part under mismatch, every sample.

Reads build/signoff/seeds/SEED/spec/top/CORNER_badcap_1_sample_N/ for each seed given (signoff
numbers a seed's samples from SEED * 10000 + 1): the top
bench's printed verdict (run.log), FIRE and DONE (top.par) and VOUT after FIRE (top_plot.dat). A
sample with no verdict, or with a pass, is a miss and is listed as one; a run that left no log is
listed as not run, as is each sample short of SAMPLES at a corner. The script fails only where a
folder holds a garbled file.

    python3 doc/seed_run.py SAMPLES SEED [SEED ...]
"""

import re
import subprocess
import sys
import textwrap
from pathlib import Path

ROOT = Path("build/signoff/seeds")
CORNERS = ("tt", "ss_cold", "ff_hot")
LIMIT = 5


def printed(path):
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def vout_after(path, start):
    low = high = None
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 14:
            sys.exit(f"seed_run: {path} is not the top bench's seven-vector wrdata file")
        time, vout = float(words[0]), float(words[1])
        if time >= start:
            low = vout if low is None else min(low, vout)
            high = vout if high is None else max(high, vout)
    return low, high


def sample_row(seed, corner, folder):
    sample = folder.name.rsplit("_", 1)[1]
    log = folder / "run.log"
    if not log.is_file():
        return [str(seed), corner, sample, "not run", "", "", "", ""], False
    values = printed(log)
    settings = printed(folder / "top.par") if (folder / "top.par").is_file() else {}
    fire, done = settings.get("fire_s"), settings.get("done_s")
    count = values.get("sequencer_count")
    if values.get("failed") == 1:
        verdict = "fail latched"
    elif values.get("passed") == 1:
        verdict = "PASS (miss)"
    else:
        verdict = "no verdict (miss)"
    how = ""
    if values.get("failed") == 1 and count is not None:
        how = "count past LIMIT" if count > LIMIT else "monitor trip after FIRE"
    timing = f"{(done - fire) * 1e6:.1f}" if fire and done else ""
    swing = ""
    if fire and (folder / "top_plot.dat").is_file():
        low, high = vout_after(folder / "top_plot.dat", fire)
        if low is not None:
            swing = f"{low:.3f} to {high:.3f}"
    count_text = "" if count is None else str(int(count))
    return [str(seed), corner, sample, verdict, how, count_text, timing, swing], verdict == "fail latched"


def corner_rows(seed, corner, samples):
    """Every sample folder of the seed at the corner, by its number, and a row for each one missing."""
    folders = sorted((ROOT / str(seed) / "spec" / "top").glob(f"{corner}_badcap_1_sample_*"),
                     key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    rows = [sample_row(seed, corner, folder) for folder in folders]
    rows += [([str(seed), corner, "", "not run", "", "", "", ""], False)] * max(0, samples - len(folders))
    return rows


def main(samples, seeds):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    rows, latched = [], 0
    for seed in seeds:
        for corner in CORNERS:
            for row, good in corner_rows(seed, corner, samples):
                rows.append(row)
                latched += good
    intro = (
        "Written by doc/seed_run.py from `make seeds` (do not edit): signoff/ldo.toml's row "
        "bad_cap_mismatch_fails (the 40 nF, 0.15 ohm part, badcap = 1, with mismatch, TM at 60 us, "
        f"LIMIT = {LIMIT}) run with `signoff sim ... --samples {samples} --seed SEED` for each seed in "
        f"{', '.join(str(seed) for seed in seeds)}, at tt, ss_cold and ff_hot, on signoff/ldo.toml's "
        f"netlists (its drawn leaves extracted), at commit {commit or 'unknown'} (the tree may hold uncommitted edits). "
        "The row itself runs 5 samples of signoff's own draw in CI; these draws add to it and gate "
        "nothing. A miss, a sample with no latched fail, stays listed here. A fail is latched by the "
        "count passing LIMIT, or, with the count at LIMIT or below, by the VOUT monitor's trip after "
        "FIRE. VOUT after FIRE is its range from FIRE to the run's end, 2 us after DONE was read."
    )
    lines = ["# The out-of-window part under mismatch, over more draws", "", textwrap.fill(intro, 100), "",
             f"{latched} of {len(rows)} samples latched the fail.", "",
             "| seed | corner | sample | verdict | by | COUNT | DONE after FIRE (us) | VOUT after FIRE (V) |",
             "|---|---|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    Path("doc/seed_run.md").write_text("\n".join(lines) + "\n")
    print(f"seed_run: {latched} of {len(rows)} samples latched the fail; doc/seed_run.md written")


if __name__ == "__main__":
    if len(sys.argv) < 3 or not sys.argv[1].isdigit():
        sys.exit(__doc__)
    main(int(sys.argv[1]), [int(seed) for seed in sys.argv[2:]])
