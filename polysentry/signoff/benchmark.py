"""`make benchmark`: wall time of every build step and gate from nothing, in build/benchmark/.
Speed is reported here, never asserted in a test."""
from __future__ import annotations

import shutil
import time

from . import steps


def main() -> int:
    build = steps.ROOT / "build" / "benchmark"
    shutil.rmtree(build, ignore_errors=True)
    rows = []
    for name, work in [*steps.BUILDS.items(), *steps.GATES.items()]:
        t0 = time.monotonic()
        result = work(build)
        rows.append((name, time.monotonic() - t0, "" if not isinstance(result, list) else f"{len(result)} problems"))
    width = max(len(name) for name, *_ in rows)
    for name, seconds, note in rows:
        print(f"{name:<{width}}  {seconds:7.1f} s  {note}")
    print(f"{'total':<{width}}  {sum(s for _, s, _ in rows):7.1f} s")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
