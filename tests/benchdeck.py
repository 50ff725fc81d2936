"""Run the control section of a bench deck on a stand-in circuit with a known answer."""
import os
import re
import subprocess
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def execute(text):
    with tempfile.TemporaryDirectory(prefix="benchdeck_") as folder:
        path = os.path.join(folder, "run.sp")
        with open(path, "w") as handle:
            handle.write(text)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("set ngbehavior=hsa\nset numdgt=10\nset num_threads=1\n")
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True,
                                text=True, timeout=300)
    log = result.stdout + result.stderr

    # ngspice goes on after an error in a control script, so an error line fails the run
    code = result.returncode
    if any(line.startswith("Error") for line in log.splitlines()):
        code = code or 1
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return code, figures, log


def control_section(bench):
    text = open(os.path.join(ROOT, "benches", bench)).read()
    start = text.index(".control")
    stop = text.index(".endc") + len(".endc")
    return text[start:stop]


def run(bench, circuit, params=None, edits=()):
    control = control_section(bench)
    for old, new in edits:
        if old not in control:
            raise ValueError(f"{old!r} is not in the control section of {bench}")
        control = control.replace(old, new)
    deck = open(os.path.join(ROOT, "tests", "cases", circuit)).read()
    lines = [deck]
    for name, value in (params or {}).items():
        lines.append(f".param {name}={value}")
    lines += [control, ".end", ""]
    return execute("\n".join(lines))


def run_with_channel(bench, standin, params=None, edits=()):
    """Run a whole channel bench with the channel and its load replaced by a stand-in."""
    text = open(os.path.join(ROOT, "benches", bench)).read()
    channel = ".include benches/channel.inc"
    if channel not in text:
        raise ValueError(f"{bench} does not include the channel")
    text = text.replace(channel, open(os.path.join(ROOT, "tests", "cases", standin)).read())
    text = text.replace(".include benches/transfer.inc", ".include tests/cases/transfer_standin.inc")
    text = re.sub(r"^\.include ((?:benches|tests/cases)/\S+)", lambda match: f".include {os.path.join(ROOT, match.group(1))}",
                  text, flags=re.M)
    for old, new in edits:
        if old not in text:
            raise ValueError(f"{old!r} is not in {bench}")
        text = text.replace(old, new)
    for name, value in (params or {}).items():
        text = text.replace(".control", f".param {name}={value}\n.control", 1)
    return execute(text)
