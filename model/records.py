"""Records from the model that are too long for CI: the cut-off margin over
mismatch samples, retention against temperature and supply, and keeper energy
against the number of mismatching trits."""

import json
import math
import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import parameters  # noqa: E402
import search  # noqa: E402

SAMPLES = 300
SEED = 1


def margin(path=parameters.COMMITTED, samples=SAMPLES, seed=SEED):
    """Lowest and mean margin at the default code over fixed-seed draws of the
    single-trit crossing against the replica, at every corner."""
    generator = random.Random(seed)
    rows = []
    for name, p in parameters.load(path).items():
        sigma = search.crossing_spread(p)
        offsets = [generator.gauss(0.0, sigma) for _ in range(samples)]
        late = [search.margin(p, search.DEFAULT_CODE, offset_s=offset) for offset in offsets]
        early = [search.margin(p, search.DEFAULT_CODE, early=True, offset_s=offset) for offset in offsets]
        rows.append({"corner": name, "samples": samples, "sigma_ps": sigma * 1e12,
                     "mean_ps": sum(late) / samples * 1e12, "lowest_ps": min(late) * 1e12,
                     "lowest_early_ps": min(early) * 1e12})
    return rows


def retention(runs):
    """Retention of each model run (one per temperature and supply)."""
    rows = []
    for run in runs:
        p = search.Parameters.from_dict(json.loads(Path(run).read_text()))
        rows.append({"corner": p.corner, "vdd": p.vdd, "temp_c": p.temp_c,
                     "droop_v_per_us": search.droop_rate(p) * 1e-6,
                     "kt_over_c_mv": search.kt_over_c_v(p) * 1e3,
                     "retention_us": search.retention(p) * 1e6})
    return rows


def energy(path=parameters.COMMITTED, corner="tt"):
    """Keeper energy of a search where 15 rows mismatch in n trits each."""
    p = parameters.load(path)[corner]
    return [{"corner": corner, "trits": n, "keeper_pj": search.keeper_energy(p, [n] * 15) * 1e12}
            for n in range(1, 17)]


def table(rows):
    names = list(rows[0])
    text = [" ".join(f"{name:>16}" for name in names)]
    for row in rows:
        text.append(" ".join(f"{row[name]:>16.4g}" if isinstance(row[name], float) and math.isfinite(row[name])
                             else f"{row[name]!s:>16}" for name in names))
    return "\n".join(text)


def main():
    if len(sys.argv) < 2 or sys.argv[1] not in ("margin", "retention", "energy"):
        raise SystemExit("usage: records.py margin | energy | retention RUN/parameters.json ...")
    record = sys.argv[1]
    if record == "retention":
        if len(sys.argv) < 3:
            raise SystemExit("records.py retention: no runs given")
        rows = retention(sys.argv[2:])
    else:
        rows = margin() if record == "margin" else energy()
    print(table(rows))


if __name__ == "__main__":
    main()
