"""Sign-off run profile"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

# signoff's own marker, not a file of the run
SKIPPED = {".signoff"}


class ProfileError(Exception):
    pass


def progress(text):
    print(f"profile: {text}", file=sys.stderr, flush=True)


def run_folders(top):
    """Folders that hold one run: a plain deck (run.sp) or a command bench's decks."""
    for folder in sorted(path for path in top.rglob("*") if path.is_dir()):
        files = [path for path in folder.iterdir() if path.is_file() and path.name not in SKIPPED]
        if any(path.suffix == ".sp" for path in files):
            yield folder, files


def span(files):
    times = [path.stat().st_mtime for path in files]
    return max(times) - min(times)


def decks(files):
    """Seconds of each deck that left a log beside it, from the deck's and the log's times."""
    names = {path.name: path for path in files}
    result = []
    for path in files:
        if path.suffix != ".sp" or path.name == "run.sp":
            continue
        log = names.get(path.with_suffix(".log").name)
        if log is not None:
            result.append((path.stem, max(log.stat().st_mtime - path.stat().st_mtime, 0.0)))
    return result


def deck_kind(stem):
    """Deck name without a trailing index or tag, so that repeated decks group together."""
    parts = stem.split("_")
    while len(parts) > 1 and (parts[-1].isdigit() or (parts[-1].startswith("c") and parts[-1][1:].isdigit())):
        parts.pop()
    return "_".join(parts)


def bench_of(top, folder):
    """The bench a run folder belongs to: its path below the top less the corner folder."""
    relative = folder.relative_to(top).parts
    if len(relative) < 2:
        return "/".join(relative)
    return "/".join(relative[:-1])


def profile(top):
    top = Path(top)
    if not top.is_dir():
        raise ProfileError(f"{top} is not a folder")
    benches = defaultdict(list)
    inner = defaultdict(list)
    for folder, files in run_folders(top):
        bench = bench_of(top, folder)
        benches[bench].append(span(files))
        for stem, seconds in decks(files):
            inner[(bench, deck_kind(stem))].append(seconds)
    if not benches:
        raise ProfileError(f"no run folder under {top}")
    return benches, inner


def tables(benches, inner):
    total = sum(sum(times) for times in benches.values())
    if total <= 0:
        raise ProfileError("the runs took no time; the folder's times were lost")
    rows = []
    for bench, times in sorted(benches.items(), key=lambda item: -sum(item[1])):
        rows.append([bench, str(len(times)), f"{sum(times) / 60:.1f}", f"{100 * sum(times) / total:.0f}",
                     f"{sum(times) / len(times):.0f}", f"{max(times):.0f}"])
    lines = ["| Bench | Runs | Run-minutes | Share % | Mean s | Longest s |", "|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    lines.append(f"| all | {sum(len(times) for times in benches.values())} | {total / 60:.1f} | 100 | | |")
    if inner:
        lines += ["", "| Bench | Deck | Runs | Mean s | Longest s | Run-minutes |", "|---|---|---|---|---|---|"]
        for (bench, deck), times in sorted(inner.items(), key=lambda item: -sum(item[1])):
            lines.append(f"| {bench} | {deck} | {len(times)} | {sum(times) / len(times):.1f} | "
                         f"{max(times):.1f} | {sum(times) / 60:.1f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="time of each bench and deck of a sign-off run, "
                                                 "from the times of the files it wrote")
    parser.add_argument("run", help="a run folder, such as build/signoff/alolin")
    options = parser.parse_args(argv)
    try:
        progress(f"reading {options.run}")
        benches, inner = profile(options.run)
        print("\n".join(tables(benches, inner)))
    except (ProfileError, OSError) as error:
        print(f"profile: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
