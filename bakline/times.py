"""Wall time of each bench run of the sign-off runs"""
import os
import sys


STARTS = ("run.log.cmd", "command.log.cmd")


def run_seconds(folder):
    """Seconds from a run's command file, a deck's or a command bench's, to its newest file."""
    starts = [os.path.join(folder, name) for name in STARTS
              if os.path.isfile(os.path.join(folder, name))]
    if not starts:
        return None
    begin = min(os.path.getmtime(path) for path in starts)
    end = max(os.path.getmtime(os.path.join(folder, name)) for name in os.listdir(folder))
    return end - begin


def tree_seconds(folder):
    """Seconds from the oldest to the newest file below folder."""
    stamps = [os.path.getmtime(os.path.join(path, name))
              for path, _, files in os.walk(folder) for name in files]
    return max(stamps) - min(stamps) if stamps else None


def bench_times(root):
    """Map (configuration, bench) to the wall time of each of its runs under root."""
    times = {}
    for config in sorted(os.listdir(root)):
        spec = os.path.join(root, config, "spec")
        if not os.path.isdir(spec):
            continue
        for bench in sorted(os.listdir(spec)):
            for folder, _, files in os.walk(os.path.join(spec, bench)):
                if any(name in files for name in STARTS):
                    seconds = run_seconds(folder)
                    times.setdefault((config, bench), []).append(seconds)

        # Time each planted fault from its patch to its last report
        faults = os.path.join(root, config, "faults")
        if os.path.isdir(faults):
            for fault in sorted(os.listdir(faults)):
                seconds = tree_seconds(os.path.join(faults, fault))
                times.setdefault((config, f"fault {fault}"), []).append(seconds)
    return times


def main():
    root = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "signoff")
    if not os.path.isdir(root):
        print(f"times: no sign-off runs in {root}")
        return 1
    times = bench_times(root)
    if not times:
        print(f"times: no bench runs in {root}")
        return 1

    # Print one line a bench, with its runs' count, longest and sum
    print(f"{'configuration':<16} {'bench':<28} {'runs':>4} {'longest s':>10} {'sum s':>9}")
    broken = 0
    for (config, bench), runs in sorted(times.items()):
        if None in runs:
            print(f"{config:<16} {bench:<28} a run left no files to time")
            broken += 1
            continue
        print(f"{config:<16} {bench:<28} {len(runs):>4} {max(runs):>10.1f} {sum(runs):>9.1f}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
