import dataclasses
import functools
import hashlib
import os
import re
import resource
import shutil
import string
import subprocess
import tempfile
from pathlib import Path

from . import kit

DECKS = Path(__file__).parent / "decks"
NGSPICE = "ngspice"


class SpiceError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Deck:
    template: str
    values: tuple  # sorted (name, value) pairs
    includes: tuple  # (name, path) pairs, each placed in the deck as ${name}
    runs: str = "build/runs"
    kit: str | None = "asap7"  # None for a deck of linear elements only
    optional: tuple = ()  # measures whose failure is an outcome of the run, read as NaN

    @property
    def source(self):
        # a template is a name in gull_trace/decks or a path to a .sp file
        template = str(self.template)
        path = Path(template) if template.endswith(".sp") else DECKS / f"{template}.sp"
        if not path.is_file():
            raise SpiceError(f"deck template {path} is missing")
        return path

    @property
    def stem(self):
        return Path(self.template).stem

    def text(self, places=None):
        source = self.source.read_text()
        fill = {name: str(value) for name, value in self.values}
        fill |= {name: str(places.get(name, path) if places else path) for name, path in self.includes}
        try:
            return string.Template(source).substitute(fill)
        except (KeyError, ValueError) as error:
            raise SpiceError(f"deck template {self.source}: no value for {error}") from None

    def key(self):
        digest = hashlib.sha256(toolchain(self.kit).encode())
        for name, path in self.includes:
            digest.update(name.encode() + Path(path).read_bytes())
        digest.update(self.text({name: name for name, _ in self.includes}).encode())
        return digest.hexdigest()[:24]

    def folder(self):
        return Path(self.runs) / f"{self.stem}-{self.key()}"


@functools.cache
def toolchain(kit_name):
    """The simulator's version and the device model's bytes, which the deck text does not show."""
    try:
        version = subprocess.run([NGSPICE, "-v"], capture_output=True, text=True).stdout.strip()
    except FileNotFoundError:
        raise SpiceError(f"{NGSPICE} is not installed") from None
    if kit_name is None:
        return version
    return version + hashlib.sha256(kit.osdi(kit_name).read_bytes()).hexdigest()


def deck(template, includes, runs="build/runs", kit_name="asap7", optional=(), **values):
    return Deck(str(template), tuple(sorted(values.items())), tuple(sorted(includes.items())), str(runs), kit_name,
                tuple(optional))


def format_number(value):
    return f"{value:.6g}"


# MEASURE PARSING
def measure_names(text):
    return [match[1].lower() for match in re.finditer(r"^\s*\.meas(?:ure)?\s+\w+\s+(\w+)", text, re.M | re.I)]


def failed_measure(line):
    """The name of the measure that a failure line of the log names, or None."""
    match = re.match(r"^\s*(?:\.meas(?:ure)?\s+\w+|Error: measure)\s+(\w+)", line, re.I)
    return match[1].lower() if match else None


def parse_measures(log, names, optional=()):
    found, failed = {}, []
    for line in log.split("\n"):
        match = re.match(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)", line)
        if match and match[1].lower() in names:
            found[match[1].lower()] = float(match[2])
        elif "failed!" in line or line.startswith("Error: measure"):
            if failed_measure(line) in optional:
                found[failed_measure(line)] = float("nan")
            else:
                failed.append(line.strip())
    missing = [name for name in names if name not in found]
    return found, failed, missing


def errors(log):
    """The lines that void a run, the ones that ended it first, each once."""
    fatal = re.compile(r"timestep too small|simulation\(s\) aborted|no simulations run|^error|unknown subckt|too many parameters|could not find", re.I)
    doubtful = re.compile(r"singular matrix", re.I)
    lines = [line.strip() for line in log.split("\n") if not line.startswith("Error: measure")]
    found = [line for line in lines if fatal.search(line)] + [line for line in lines if doubtful.search(line)]
    return list(dict.fromkeys(found))


# RUNNER
@dataclasses.dataclass
class Result:
    values: dict
    folder: Path
    cached: bool
    seconds: float | None = None  # processor time of the ngspice run that made the folder, where recorded


def seconds_of(folder):
    path = folder / "seconds"
    if not path.is_file():
        return None
    try:
        return float(path.read_text())
    except ValueError:
        raise SpiceError(f"{path}: not a time in seconds") from None


def read(folder, text, returncode=0, optional=()):
    log = (folder / "deck.log").read_text()
    names = measure_names(text)
    found, failed, missing = parse_measures(log, names, optional)
    trouble = errors(log)
    if returncode != 0 or trouble:
        raise SpiceError(f"{folder / 'deck.sp'}: ngspice failed (exit {returncode}): " + " | ".join(trouble[:4] or log.strip().split("\n")[-3:]))
    if failed or missing:
        raise SpiceError(f"{folder / 'deck.sp'}: measure failed: " + " | ".join(failed[:4] or [f"{name} not printed" for name in missing]))
    return found


def run(item):
    # the log is kept and read again on a cache hit, so that measures are never taken from a stale parse
    folder = item.folder()
    finished = folder / "finished"
    if finished.is_file():
        return Result(read(folder, (folder / "deck.sp").read_text(), optional=item.optional), folder, True, seconds_of(folder))

    # private run folder, so that two processes given the same deck never share its files
    folder.parent.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix=f".{folder.name}-", dir=folder.parent))
    text = item.text({name: Path(path).resolve() for name, path in item.includes})
    (work / "deck.sp").write_text(text)
    kit.write_spiceinit(work, item.kit)

    # simulate
    # a worker runs one deck at a time, so the growth of its children's processor time is that of this run
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run([NGSPICE, "-b", "deck.sp"], cwd=work, env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        shutil.rmtree(work, ignore_errors=True)
        raise SpiceError(f"{folder / 'deck.sp'}: {NGSPICE} is not installed") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    (work / "deck.log").write_text(done.stdout + done.stderr)

    # check, place and read
    try:
        found = read(work, text, done.returncode, item.optional)
    except SpiceError as error:
        place(work, folder)
        raise SpiceError(str(error).replace(str(work), str(folder))) from None
    (work / "seconds").write_text(f"{seconds:.3f}\n")
    (work / "finished").write_text("")
    place(work, folder)
    return Result(found, folder, False, seconds)


def place(work, folder):
    """Moves a private run folder to its deck's folder; a finished folder that another process placed first stands."""
    if folder.is_dir() and not (folder / "finished").is_file():
        shutil.rmtree(folder, ignore_errors=True)
    try:
        work.rename(folder)
    except OSError:
        shutil.rmtree(work, ignore_errors=True)
