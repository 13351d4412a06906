"""Q2 switching order of the MSB sources"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import placement  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SVH = ROOT / "rtl" / "q2_map.svh"
RECORD = ROOT / "doc" / "runs" / "q2_order.txt"

SWITCHED = 15
SEED = 20240613
RANDOM_ORDERS = 20000
SWAP_PASSES = 40
GRADIENT = 0.02
ANGLES_DEG = list(range(0, 181, 15))
LINEAR_LIMIT_LSB = 0.05
TIE_WEIGHT = 0.01

# centre-to-corner distance in pitches: the gradients reach 2 % there
CORNER = math.hypot((placement.COLUMNS - 1) / 2, (placement.ROWS - 1) / 2)


def unit_positions():
    """Centres of the switched MSB sources' units and of the LSB units."""
    msb = {source: [] for source in range(SWITCHED)}
    lsb = [None] * SWITCHED
    for row, column, kind, index in placement.unit_map():
        x, y = placement.centre(row, column)
        if kind == "D" and index < SWITCHED:
            msb[index].append((x, y))
        elif kind == "L":
            lsb[index] = (x, y)
    return [np.array(msb[source]) for source in range(SWITCHED)], np.array(lsb)


def cases():
    """Error maps g(x, y) as (label, function): linear at each angle, bowl, and their sums."""
    def linear(angle):
        c, s = math.cos(math.radians(angle)), math.sin(math.radians(angle))
        return lambda x, y: GRADIENT * (x * c + y * s) / CORNER

    def bowl(x, y):
        return GRADIENT * (x * x + y * y) / CORNER ** 2

    found = [(f"linear {angle:3d} deg", linear(angle)) for angle in ANGLES_DEG]
    found.append(("bowl", bowl))
    found += [(f"linear {angle:3d} deg + bowl", (lambda f: lambda x, y: f(x, y) + bowl(x, y))(linear(angle)))
              for angle in ANGLES_DEG]
    return found


def currents(labels_and_maps=None):
    """Per case: MSB source currents (cases x 15) and LSB unit currents (cases x 15), in units."""
    msb, lsb = unit_positions()
    maps = labels_and_maps or cases()
    source = np.array([[np.sum(1 + g(units[:, 0], units[:, 1])) for units in msb] for _, g in maps])
    single = np.array([1 + g(lsb[:, 0], lsb[:, 1]) for _, g in maps])
    return [label for label, _ in maps], source, single


def inl(orders, source, single):
    """INL in LSB at every code, end-point line through codes 0 and 255: (n orders, cases, 16 m, 16 l).

    orders: (n, 15) thermometer index -> source; code = 16 m + l."""
    orders = np.atleast_2d(orders)
    lsb = (source.sum(axis=1) + single.sum(axis=1)) / 255
    steps = np.arange(16)
    # LSB part: code l within a segment, the same for every order
    lsb_cumulative = np.concatenate([np.zeros((len(single), 1)), np.cumsum(single, axis=1)], axis=1)
    lsb_error = (lsb_cumulative - steps * lsb[:, None]) / lsb[:, None]
    # MSB part: segment m, summed in switching order
    ordered = source[:, orders]
    msb_cumulative = np.concatenate([np.zeros(ordered.shape[:2] + (1,)), np.cumsum(ordered, axis=2)], axis=2)
    msb_error = (msb_cumulative - 16 * steps * lsb[:, None, None]) / lsb[:, None, None]
    return msb_error.transpose(1, 0, 2)[..., None] + lsb_error[None, :, None, :]


def worst_inl(orders, source, single, every_code=True):
    """Worst |INL| in LSB for each order and case (n, cases): every code, or the MSB codes 16 m."""
    values = np.abs(inl(orders, source, single))
    return values.max(axis=(2, 3)) if every_code else values[..., 0].max(axis=2)


def cost(orders, source, single):
    """Worst |INL| over every code and case; the MSB codes' RMS breaks ties at the LSB row's floor."""
    values = inl(orders, source, single)
    spread = np.sqrt(np.mean(values[..., 0] ** 2, axis=(1, 2)))
    return np.abs(values).max(axis=(1, 2, 3)) + TIE_WEIGHT * spread


def search():
    """Fixed-seed random orders, then pairwise swaps while one lowers the cost."""
    _, source, single = currents()
    rng = np.random.default_rng(SEED)
    orders = np.array([rng.permutation(SWITCHED) for _ in range(RANDOM_ORDERS)])
    costs = np.concatenate([cost(orders[k:k + 2000], source, single) for k in range(0, RANDOM_ORDERS, 2000)])
    best = orders[np.argmin(costs)].copy()
    best_cost = costs.min()
    random_cost = best_cost
    pairs = [(a, b) for a in range(SWITCHED) for b in range(a + 1, SWITCHED)]
    passes = 0
    for passes in range(1, SWAP_PASSES + 1):
        trials = np.repeat(best[None, :], len(pairs), axis=0)
        for k, (a, b) in enumerate(pairs):
            trials[k, [a, b]] = trials[k, [b, a]]
        trial_costs = cost(trials, source, single)
        if trial_costs.min() >= best_cost - 1e-12:
            break
        best, best_cost = trials[np.argmin(trial_costs)].copy(), trial_costs.min()
    return [int(v) for v in best], {"random_cost": float(random_cost), "cost": float(best_cost), "passes": passes}


def figures(order, every_code=True):
    """Worst |INL| in LSB per kind of case for one order."""
    labels, source, single = currents()
    worst = worst_inl(np.array(order), source, single, every_code)[0]
    kinds = {"linear": [], "bowl": [], "sum": []}
    for label, value in zip(labels, worst):
        kinds["sum" if "+" in label else "bowl" if label == "bowl" else "linear"].append(value)
    return {kind: max(values) for kind, values in kinds.items()} | {"all": float(worst.max())}


def render_svh(order):
    lines = [
        "// Generated by design/q2_order.py: do not edit; rerun the script to change it.",
        "// Q2 switching order: thermometer index i of the MSBs drives MSB source q2_source(i).",
        "function automatic logic [3:0] q2_source(input logic [3:0] index);",
        "  case (index)",
    ]
    lines += [f"    4'd{index}: q2_source = 4'd{source};" for index, source in enumerate(order)]
    lines += [
        "    default: q2_source = 4'd15;",
        "  endcase",
        "endfunction",
        "",
    ]
    return "\n".join(lines)


def render_record(order, stats):
    plain, found = list(range(SWITCHED)), order
    rows = [
        "Q2 switching order of the MSB sources (design/q2_order.py)",
        "",
        f"search: seed {SEED}, {RANDOM_ORDERS} random orders, then pairwise swaps "
        f"({stats['passes']} passes of at most {SWAP_PASSES})",
        f"errors: linear {GRADIENT:.0%} centre to corner at {ANGLES_DEG[0]}..{ANGLES_DEG[-1]} deg "
        f"in 15 deg steps, quadratic bowl {GRADIENT:.0%} centre to corner, and their sums",
        "cost: worst |INL| over every code (the MSB codes among them) and every case, end-point line through",
        f"codes 0 and 255, LSB units at their positions; plus {TIE_WEIGHT} x the RMS INL at the MSB codes 16 m,",
        "which breaks ties where the LSB row's own part (the same for every order) sets the worst code",
        "",
        "order p (thermometer index 0..14 -> MSB source): " + " ".join(str(v) for v in order),
        f"cost, best of the random orders: {stats['random_cost']:.5f}; after swaps: {stats['cost']:.5f}",
        "",
    ]
    for title, every_code in (("all 256 codes", True), ("MSB codes 16 m", False)):
        rows.append(f"worst |INL| in LSB, {title:15s} linear  bowl    sum     all")
        for name, one in (("plain order p(i) = i", plain), ("Q2 order", found)):
            values = figures(one, every_code)
            rows.append(f"{name:38s}" + "  ".join(f"{values[k]:.4f}" for k in ("linear", "bowl", "sum", "all")))
        rows.append("")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="choose the Q2 switching order and write rtl/q2_map.svh")
    parser.add_argument("--check", action="store_true", help="only compare the written files with a fresh search")
    args = parser.parse_args(argv)
    order, stats = search()
    svh, record = render_svh(order), render_record(order, stats)
    if args.check:
        stale = [str(path) for path, text in ((SVH, svh), (RECORD, record)) if not path.exists() or path.read_text() != text]
        print("stale: " + ", ".join(stale) if stale else "q2 map up to date")
        return 1 if stale else 0
    SVH.write_text(svh)
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text(record)
    print(record)
    return 0


if __name__ == "__main__":
    sys.exit(main())
