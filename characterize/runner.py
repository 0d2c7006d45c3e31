"""Parallel ngspice runner: one directory per bench, optional cache, strict parsing."""
import hashlib
import json
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from functools import lru_cache
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
TIMEOUT_S = 300   # the slowest bench takes a few seconds; a stalled transient is an error
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CharError(RuntimeError):
    pass


class Job:
    def __init__(self, label, corner, netlist_text, text, names, dirname):
        self.label, self.corner, self.netlist_text = label, corner, netlist_text
        self.text, self.names, self.dirname = text, names, dirname
        self.result = None

    def key(self):
        """Cache key: corner, netlist, bench text, the hash of every model file the bench pulls in
        (.lib/.include followed through, the OSDI files of the kit's .spiceinit) and ngspice's
        version; a kit or simulator update then re-simulates instead of reusing stale results."""
        h = hashlib.sha256()
        for part in (repr(self.corner), self.netlist_text, self.text, models_digest(self.text),
                     ngspice_version()):
            h.update(part.encode())
            h.update(b"\0")
        return h.hexdigest()


def includes(text):
    """Files named by ".include FILE" / ".inc FILE" / ".lib FILE SECTION" (a one-word
    ".lib NAME" opens a section of a library file: not a file)."""
    out = []
    for ln in text.splitlines():
        f = ln.replace('"', " ").replace("'", " ").split()
        if len(f) >= 2 and f[0].lower() in (".include", ".inc"):
            out.append(f[1])
        elif len(f) >= 3 and f[0].lower() == ".lib":
            out.append(f[1])
    return out


OSDI = re.compile(r"""^\s*osdi\s+['"]?([^\s'"]+)""", re.M)


def _resolve(name, base):
    name = name.replace("$PDK_ROOT", str(PDK_ROOT)).replace("$PDK", "ihp-sg13g2")
    p = Path(name)
    return p if p.is_absolute() else Path(base) / p


@lru_cache(maxsize=None)
def _file_digest(path):
    """sha256 of a model file and, in order, of every file it includes (sections not told
    apart: a change anywhere in an included file counts)."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"model file {path} (included by a bench) not found")
    data = path.read_bytes()
    h = hashlib.sha256(data)
    for name in includes(data.decode(errors="replace")):
        inc = _resolve(name, path.parent)
        if inc.resolve() != path.resolve():
            h.update(_file_digest(str(inc.resolve())).encode())
    return h.hexdigest()


def models_digest(bench_text):
    """Digest of every model file a bench includes, and of the .spiceinit and its OSDI files."""
    h = hashlib.sha256(SPICEINIT.read_bytes())
    for name in OSDI.findall(SPICEINIT.read_text()):
        h.update(_file_digest(str(_resolve(name, SPICEINIT.parent))).encode())
    for name in includes(bench_text):
        h.update(_file_digest(str(_resolve(name, SPICEINIT.parent / "models"))).encode())
    return h.hexdigest()


@lru_cache(maxsize=None)
def ngspice_version():
    r = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    v = [ln.strip("* ") for ln in r.stdout.splitlines() if "ngspice-" in ln]
    if r.returncode or not v:
        raise CharError(f"ngspice -v gave no version (exit {r.returncode})")
    return v[0]


def parse(stdout, names):
    """{name: float} for every expected name; missing or failed ones are reported by name."""
    vals = {}
    for m in re.finditer(rf"^\s*(m_\w+)\s*=\s*({NUM})", stdout, re.M):
        vals[m.group(1).lower()] = float(m.group(2))
    missing = [n for n in names if n not in vals]
    return vals, missing


def write_spiceinit(d):
    """The kit's .spiceinit (it loads the PSP OSDI models) plus one model-evaluation thread:
    ngspice otherwise starts a thread per core in every process, and with one process per core
    they fight (measured: one bench 0.17 s alone, 21 s inside a parallel run)."""
    (Path(d) / ".spiceinit").write_text(SPICEINIT.read_text() + "\nset num_threads=1\n")


def run_one(job, workdir, cache, cache_dir=None):
    cpath = Path(cache_dir or Path(workdir) / "cache") / f"{job.key()}.json"
    if cache and cpath.exists():
        job.result = json.loads(cpath.read_text())
        return job
    d = Path(workdir) / "runs" / job.dirname
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    write_spiceinit(d)
    (d / "bench.sp").write_text(job.text)
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    try:
        r = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=d, env=env, capture_output=True,
                           text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CharError(f"{job.label}: ngspice did not finish in {TIMEOUT_S} s ({d})") from None
    log = r.stdout + r.stderr
    (d / "bench.log").write_text(log)
    errs = [ln for ln in log.splitlines()
            if re.search(r"\berror\b|timestep too small|singular matrix|no convergence|failed", ln, re.I)]
    # ngspice's operating point tries dynamic gmin, true gmin, then source stepping, each after
    # the last failed: a stepping that failed is no error when a later one completed (a DC
    # solution); a "transient op" (every stepping failed) stays an error.
    if re.search(r"^Note: (True gmin|Source) stepping completed", log, re.M | re.I) and \
            not re.search(r"transient op", log, re.I):
        errs = [ln for ln in errs if not re.match(r"Warning: Dynamic gmin stepping failed$", ln.strip())]
    vals, missing = parse(r.stdout, job.names)
    if r.returncode or errs or missing:
        raise CharError(f"{job.label}: ngspice rc={r.returncode}; missing {missing}; "
                        f"{'; '.join(errs[:3])} (see {d / 'bench.log'})")
    job.result = vals
    if cache:
        cpath.parent.mkdir(parents=True, exist_ok=True)
        cpath.write_text(json.dumps(vals))
    return job


def run_all(jobs, workdir, cache=True, workers=None, cache_dir=None):
    """Run every job (threads each waiting on one ngspice process). All failures are collected
    and raised together so one run names every bad cell/arc/corner."""
    workers = workers or len(os.sched_getaffinity(0))
    errors = []
    with ThreadPoolExecutor(max_workers=workers) as ex:
        futs = [ex.submit(run_one, j, workdir, cache, cache_dir) for j in jobs]
        for f in futs:
            try:
                f.result()
            except CharError as e:
                errors.append(str(e))
            except Exception as e:  # noqa: BLE001 - report timeouts and OS errors by bench too
                errors.append(repr(e))
    if errors:
        raise CharError(f"{len(errors)} bench(es) failed:\n" + "\n".join(errors))
    return jobs
