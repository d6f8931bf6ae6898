import argparse
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from xml.etree import ElementTree


class CannotRun(Exception):
    pass


def rules_of(deck):
    """The categories that the deck writes, each of which its report must hold."""
    rules = set(re.findall(r"\.output\(\s*[\"']([^\"']+)[\"']", deck.read_text()))
    if not rules:
        raise CannotRun(f"{deck} writes no category with .output")
    return rules


def run(deck, rules, gds, folder):
    """Markers by rule of one GDS, and the seconds the run took."""
    if not gds.is_file():
        raise CannotRun(f"{gds} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / "report.lyrdb"
    report.unlink(missing_ok=True)
    start = time.monotonic()
    result = subprocess.run(["klayout", "-b", "-rd", f"input={gds.resolve()}", "-rd", f"report={report}",
                             "-r", str(deck.resolve())], capture_output=True, text=True)
    seconds = time.monotonic() - start
    (folder / "klayout.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        lines = (result.stdout + result.stderr).strip().splitlines() or ["no output"]
        raise CannotRun(f"klayout exited with {result.returncode}: {lines[0]}")
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise CannotRun(f"no readable report {report}: {error}") from None
    if root.tag != "report-database" or root.find("items") is None:
        raise CannotRun(f"{report} is no klayout report database")
    missing = rules - {entry.findtext("name") for entry in root.iterfind("categories/category")}
    if missing:
        raise CannotRun(f"{report} lacks the categories {', '.join(sorted(missing))}, so the deck did not run them")

    markers = dict.fromkeys(sorted(rules), 0)
    for item in root.iterfind("items/item"):
        rule = item.findtext("category", "").strip("'\"")
        markers[rule] = markers.get(rule, 0) + 1
    return markers, seconds


def check(deck, gds_files, workers=2, out=None):
    """Prints one line per cell and rule, and returns the exit status."""
    deck = Path(deck)
    name = f"own/{deck.stem}"
    if not deck.is_file():
        print(f"{name}: deck {deck} is missing", file=sys.stderr)
        return 1
    if not gds_files:
        print(f"{name}: no GDS given", file=sys.stderr)
        return 1
    if not shutil.which("klayout"):
        print(f"{name}: klayout is not on PATH", file=sys.stderr)
        return 1
    try:
        rules = rules_of(deck)
    except CannotRun as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    with tempfile.TemporaryDirectory() as scratch:
        root = Path(out or scratch)

        def one(index, gds):
            try:
                return run(deck, rules, gds, root / f"{index:03d}_{gds.stem}")
            except CannotRun as error:
                return error

        with ThreadPoolExecutor(max_workers=workers) as pool:
            results = list(pool.map(one, range(len(gds_files)), [Path(gds) for gds in gds_files]))

    # VERDICTS
    passed = failed = broken = total = 0
    for gds, result in zip(gds_files, results):
        cell = Path(gds).stem
        if isinstance(result, CannotRun):
            broken += 1
            print(f"{name} {cell}: cannot run: {result}")
            continue
        markers, seconds = result
        found = {rule: count for rule, count in markers.items() if count}
        for rule, count in found.items():
            print(f"{name}/{rule} {cell}: {count} marker{'s' if count > 1 else ''} ({seconds:.1f} s)")
        if found:
            failed += 1
            total += sum(found.values())
        else:
            passed += 1
            print(f"{name} {cell}: pass ({seconds:.1f} s)")
    verdict = "PASS" if failed == broken == 0 else "FAIL"
    print(f"{name}: {verdict}, {len(gds_files)} cells, {passed} pass, {failed} fail with {total} markers in all, "
          f"{broken} not run")
    return 0 if verdict == "PASS" else 1


def main():
    parser = argparse.ArgumentParser(description="Run an own KLayout DRC deck on every GDS given.")
    parser.add_argument("deck")
    parser.add_argument("gds", nargs="*")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--out", help="folder of the reports, one subfolder per GDS; a temporary one by default")
    arguments = parser.parse_args()
    if arguments.workers < 1:
        parser.error("--workers must be 1 or more")
    sys.exit(check(arguments.deck, arguments.gds, arguments.workers, arguments.out))


if __name__ == "__main__":
    main()
