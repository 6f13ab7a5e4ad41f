import hashlib
import json
import os
import re
import resource
import shutil
import signal
import subprocess
import tempfile
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

POINT_LINE = re.compile(r"^jeweller point (\d+)((?:\s+\w+=\S*)*)\s*$")
FIELD = re.compile(r"(\w+)=(\S*)")
ERROR_LINE = re.compile(r"^\s*(Error|ERROR)\b")
PID_FILE = "ngspice.pid"
STOP_FILE = "stop"
MEASURE_ERROR = re.compile(r"^(Error: measure\s|Error: &\w+: no such variable)")


class RunError(RuntimeError):
    pass


@dataclass
class Deck:
    name: str
    text: str
    points: dict[int, list[str]]
    description: dict[int, str] = field(default_factory=dict)
    transients: int = 0
    refused: tuple[str, ...] = ()

    def describe(self, point):
        return self.description.get(point, f"point {point}")


@dataclass
class Result:
    values: dict[int, dict[str, float]]
    failed: list[int]
    cached: bool = False
    seconds: float = 0.0


@lru_cache(maxsize=1)
def ngspice_version():
    try:
        out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise RunError("ngspice is not on PATH") from None
    for line in out.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise RunError(f"ngspice -v printed no version: {out.stdout[:200]!r}")


def _library_section(text, section):
    inside = False
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".lib" and words[1] == section and not inside:
            inside = True
            continue
        if inside and words[:1] and words[0].lower() == ".endl":
            return "\n".join(lines)
        if inside:
            lines.append(line)
    raise RunError(f"library section {section} not found")


def reached_files(text, base=None, seen=None):
    """Every file a deck text reaches through .lib and .include, in order, each once."""
    seen = [] if seen is None else seen
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].lower() not in (".lib", ".include", ".inc"):
            continue
        if words[0].lower() == ".lib" and len(words) < 3:
            continue
        path = Path(words[1].strip("'\""))
        if not path.is_absolute():
            if base is None:
                raise RunError(f"relative path {path} in a deck with no base folder")
            path = Path(base) / path
        if not path.is_file():
            raise RunError(f"{line.strip()}: {path} does not exist")
        if path in seen and words[0].lower() != ".lib":
            continue
        if path not in seen:
            seen.append(path)
        body = path.read_text(errors="replace")
        if words[0].lower() == ".lib":
            body = _library_section(body, words[2])
        reached_files(body, path.parent, seen)
    return seen


def cache_key(text):
    digest = hashlib.sha256()
    digest.update(ngspice_version().encode())
    digest.update(b"\0")
    digest.update(text.encode())
    for path in reached_files(text):
        digest.update(b"\0")
        digest.update(str(path).encode())
        digest.update(b"\0")
        digest.update(path.read_bytes())
    return digest.hexdigest()


def parse_output(deck, out):
    values = {}
    for line in out.splitlines():
        match = POINT_LINE.match(line.strip())
        if not match:
            continue
        point = int(match.group(1))
        fields = {}
        for name, text in FIELD.findall(match.group(2)):
            if text == "":
                continue
            try:
                fields[name] = float(text)
            except ValueError:
                raise RunError(f"{deck.name}: {deck.describe(point)}: {name}={text} is not a number") from None
        values.setdefault(point, {}).update(fields)
    failed = []
    for point, names in deck.points.items():
        got = values.get(point)
        if got is None or any(name not in got for name in names):
            failed.append(point)
    return {point: values[point] for point in deck.points if point not in failed}, failed


def _read_cache(path, deck):
    try:
        entry = json.loads(path.read_text())
        values = {int(point): {name: float(value) for name, value in fields.items()}
                  for point, fields in entry["values"].items()}
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise RunError(f"cache entry {path} for {deck.name} cannot be read: {error}") from None
    missing = [point for point, names in deck.points.items()
               if point not in values or any(name not in values[point] for name in names)]
    if missing:
        raise RunError(f"cache entry {path} for {deck.name} lacks {deck.describe(missing[0])}")
    return values


def run(deck, cache_dir, work_dir, keep=False):
    cache_dir = Path(cache_dir)
    key = cache_key(deck.text)
    entry = cache_dir / key[:2] / f"{key}.json"
    if entry.exists():
        return Result(_read_cache(entry, deck), [], cached=True)

    if (Path(work_dir) / STOP_FILE).exists():
        raise RunError(f"{deck.name}: not started, since the run was interrupted")
    Path(work_dir).mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{deck.name}.", dir=work_dir))
    (folder / "deck.sp").write_text(deck.text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    # ngspice runs in a session of its own so that Ctrl-C reaches only the caller, which ends the runs it has
    # started by the ids in their pid files
    before = _child_seconds()
    try:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.PIPE, text=True, errors="replace", env=environment,
                                   start_new_session=True)
    except FileNotFoundError:
        raise RunError("ngspice is not on PATH") from None
    pid_file = folder / PID_FILE
    pid_file.write_text(f"{process.pid}\n")
    try:
        stdout, stderr = process.communicate()
    finally:
        pid_file.unlink(missing_ok=True)
    seconds = _child_seconds() - before
    done = subprocess.CompletedProcess(process.args, process.returncode, stdout, stderr)
    out = done.stdout + "\n" + done.stderr
    (folder / "deck.log").write_text(out)

    errors = [line for line in out.splitlines()
              if (ERROR_LINE.match(line) and not MEASURE_ERROR.match(line.strip()))
              or any(warning in line for warning in deck.refused)]
    if done.returncode != 0 or errors:
        first = errors[0] if errors else f"exit status {done.returncode}"
        raise RunError(f"{deck.name}: ngspice failed ({first.strip()}); deck and log in {folder}")

    values, failed = parse_output(deck, out)
    if not failed:
        entry.parent.mkdir(parents=True, exist_ok=True)
        partial = entry.with_suffix(f".{os.getpid()}.tmp")
        partial.write_text(json.dumps({"deck": deck.name, "values": values}))
        os.replace(partial, entry)
    if not keep and not failed:
        shutil.rmtree(folder, ignore_errors=True)
    return Result(values, failed, seconds=seconds)


def _child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def running(work_dir):
    """Ids of the ngspice processes started under work_dir that are still alive."""
    found = []
    for pid_file in Path(work_dir).glob(f"*/{PID_FILE}"):
        try:
            pid = int(pid_file.read_text().split()[0])
            command = Path(f"/proc/{pid}/cmdline").read_bytes().split(b"\0")[0]
        except (OSError, ValueError, IndexError):
            continue
        if Path(command.decode(errors="replace")).name == "ngspice":
            found.append(pid)
    return found


def stop_running(work_dir):
    stopped = []
    for pid in running(work_dir):
        try:
            os.kill(pid, signal.SIGTERM)
            stopped.append(pid)
        except ProcessLookupError:
            pass
    return stopped
