import math
import re
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*) = (\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|could not find a valid modelname|unknown subckt|no such vector|"
                   r"singular matrix|timestep too small|simulation\(s\) aborted|stepping failed", re.IGNORECASE)
SINGULAR = re.compile(r"singular matrix|dynamic gmin stepping failed", re.IGNORECASE)
RECOVERED = re.compile(r"^Note: (dynamic gmin|true gmin|source) stepping completed", re.IGNORECASE)
HANG_GUARD = 900        # seconds; a run this long has hung and fails


class SpiceError(RuntimeError):
    pass


def figures(text, expect=()):
    """Every 'name = number' line. A named line whose value is no finite number fails,
    and so does a name that appears twice or an expected name that is missing."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise SpiceError(f"{name}: {value!r} is not a number") from None
        if not math.isfinite(number):
            raise SpiceError(f"{name}: {value} is not a finite number")
        if name in found:
            raise SpiceError(f"{name} is printed twice")
        found[name] = number
    missing = [name for name in expect if name not in found]
    if missing:
        raise SpiceError("no result line for " + ", ".join(missing))
    return found


def problems(log):
    """Error lines of an ngspice log. A singular matrix or a failed dynamic gmin stepping on the way
    to an operating point is no error when a later stepping then completes, because ngspice found
    the point."""
    lines = log.splitlines()
    bad = []
    for index, line in enumerate(lines):
        if not ERROR.search(line):
            continue
        if SINGULAR.search(line) and any(RECOVERED.search(later) for later in lines[index + 1:index + 6]):
            continue
        bad.append(line)
    return bad


def run(deck, folder, expect=()):
    """One ngspice run on one thread in its own folder; returns its figures."""
    if not shutil.which("ngspice"):
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (folder / "run.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=HANG_GUARD)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{folder}: ngspice ran past {HANG_GUARD} s") from None
    log = result.stdout + result.stderr
    (folder / "run.out").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"{folder}: ngspice exited with {result.returncode}\n{log[-2000:]}")
    bad = problems(log)
    if bad:
        raise SpiceError(f"{folder}: " + "; ".join(bad[:5]))
    return figures(log, expect)


def job_folder(root, name):
    return Path(root) / name.replace(" ", "_")


def run_many(jobs, root, workers=8, progress=print, keep_logs=False):
    """Runs named decks, one folder per worker (or per job, to keep every log), and reports progress
    by run count. jobs: {name: (deck, expected names)}. Every failure is raised after the rest have run."""
    root = Path(root)
    names = list(jobs)
    total = len(names)
    lock = threading.Lock()
    free = list(range(workers))
    done = 0
    results, failures = {}, {}

    def work(name):
        with lock:
            slot = free.pop()
        try:
            deck, expect = jobs[name]
            return run(deck, job_folder(root, name) if keep_logs else root / f"worker_{slot}", expect)
        finally:
            with lock:
                free.append(slot)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(work, name): name for name in names}
        for future in as_completed(futures):
            name = futures[future]
            try:
                results[name] = future.result()
            except SpiceError as error:
                failures[name] = str(error)
            with lock:
                done += 1
                if progress:
                    progress(f"run {done} of {total}: {name}" + (" FAILED" if name in failures else ""))
    if failures:
        raise SpiceError(f"{len(failures)} of {total} runs failed:\n"
                         + "\n".join(f"{name}: {text}" for name, text in sorted(failures.items())))
    return results
