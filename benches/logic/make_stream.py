import argparse
import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from measure import fixed_point  # noqa: E402

CLOCKS = 4096
SEED = 1
HOLD_CLOCKS = 24
FULL_CODE = (1, 1, 1, 1)
EMPTY_CODE = (0, 0, 0, 0)


def extreme_window(taps, sign):
    """Five rows, oldest first, whose levels all push the last clock's sum the same way."""
    rows = []
    for k in reversed(range(len(taps["h1"]))):
        y1 = 1 if sign * taps["h1"][k] >= 0 else 0
        code = FULL_CODE if sign * taps["h2"][k] >= 0 else EMPTY_CODE
        rows.append((y1,) + code)
    return rows


def held_levels():
    """Every stage-one level against every stage-two level, each held long enough to settle."""
    rows = []
    for y1 in (0, 1):
        for ones in range(5):
            code = tuple(1 if bit < ones else 0 for bit in reversed(range(4)))
            rows += [(y1,) + code] * HOLD_CLOCKS
    return rows


def random_stream(clocks=CLOCKS, seed=SEED, taps=None):
    """Seeded stream: held levels, both extreme windows twice, then random bits with every y2 code."""
    taps = taps or fixed_point.load_taps()
    generator = random.Random(seed)
    rows = held_levels()
    for _ in range(2):
        rows += extreme_window(taps, +1) + extreme_window(taps, -1)
    while len(rows) < clocks:
        rows.append(tuple(generator.getrandbits(1) for _ in fixed_point.STREAM_COLUMNS))
    return rows[:clocks]


def write_stream(rows, path):
    Path(path).write_text("".join(" ".join(str(bit) for bit in row) + "\n" for row in rows))


def main():
    parser = argparse.ArgumentParser(description="Seeded test stream for the cancellation logic")
    parser.add_argument("--clocks", type=int, default=CLOCKS)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("output")
    args = parser.parse_args()
    write_stream(random_stream(args.clocks, args.seed), args.output)


if __name__ == "__main__":
    main()
