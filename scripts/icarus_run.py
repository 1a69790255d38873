"""Compiles and runs an Icarus Verilog bench and reads the lines that it prints."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
KIT_MODELS = [KIT_VERILOG / "sg13g2_udp.v", KIT_VERILOG / "sg13g2_stdcell.v"]
LOG_TAIL = 12


class BenchError(Exception):
    """A tool is missing or failed, or the bench's output is missing or garbled."""


def tail(text):
    return "\n".join(text.strip().splitlines()[-LOG_TAIL:])


def simulate(name, sources, top, folder):
    """Compile SOURCES with TOP as the root, run it in FOLDER and return what it printed."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    sources = [Path(source) for source in sources]
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        raise BenchError(f"missing source: {', '.join(missing)}")

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)

    # COMPILE
    # The kit's cell models make iverilog warn about their specify blocks,
    # which it ignores, so the compile log is kept but not shown.
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", top, *map(str, sources)],
                              capture_output=True, text=True, cwd=ROOT)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on {name} (exit {compiled.returncode}):\n{tail(compiled.stderr)}")

    # RUN
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp failed on {name} (exit {ran.returncode}):\n{tail(ran.stdout + ran.stderr)}")
    return ran.stdout


def summary(text, keys):
    """The bench's one line 'summary KEY=N ...', with exactly KEYS in that order, as {key: N}."""
    lines = [line.strip() for line in text.splitlines() if line.startswith("summary")]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} summary lines, not one")
    pattern = "summary " + " ".join(rf"{re.escape(key)}=(\d+)" for key in keys)
    match = re.fullmatch(pattern, lines[0])
    if match is None:
        raise BenchError(f"garbled summary line: {lines[0]!r}")
    return dict(zip(keys, (int(value) for value in match.groups())))


def tagged(text, tag, pattern):
    """Every line that starts with TAG, each matched whole against PATTERN."""
    found = []
    for line in text.splitlines():
        if line.split(" ", 1)[0] != tag:
            continue
        match = re.fullmatch(pattern, line.strip())
        if match is None:
            raise BenchError(f"garbled {tag} line: {line!r}")
        found.append(match)
    return found


def run_folder(default):
    """The folder that signoff runs the bench in, or DEFAULT under the project."""
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else ROOT / default
