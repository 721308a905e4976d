"""CPU seconds per bench of a sign-off run, from the simulator logs that it left."""
import re
import sys
from collections import defaultdict
from pathlib import Path

TIME = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def per_bench(spec):
    """{bench: (runs, seconds)} from every log below spec/BENCH/; each simulation counts once."""
    spec = Path(spec)
    if not spec.is_dir():
        raise FileNotFoundError(f"{spec}: no sign-off run here")
    found = defaultdict(lambda: [0, 0.0])
    for log in sorted(spec.glob("*/**/*.log")):
        bench = log.relative_to(spec).parts[0]
        for value in TIME.findall(log.read_text(errors="replace")):
            found[bench][0] += 1
            found[bench][1] += float(value)
    if not found:
        raise ValueError(f"{spec}: no simulator log names its analysis time")
    return {bench: tuple(counts) for bench, counts in sorted(found.items())}


def main(argv):
    table = per_bench(argv[1] if len(argv) > 1 else "build/signoff/cuemix/spec")
    total = sum(seconds for _, seconds in table.values())
    print(f"{'bench':<20} {'runs':>5} {'CPU min':>8}")
    for bench, (runs, seconds) in sorted(table.items(), key=lambda item: -item[1][1]):
        print(f"{bench:<20} {runs:>5} {seconds / 60:8.1f}")
    print(f"{'all':<20} {sum(r for r, _ in table.values()):>5} {total / 60:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
