"""ngspice runs of the model's block testbenches on the netlists that signoff supplies."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# kit libraries that carry a mismatch section beside each corner
MISMATCH_LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)(?:\[(\d+)\])?\s+=\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


class SimulationError(RuntimeError):
    pass


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch sections and its own seed."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and words[1].endswith(MISMATCH_LIBRARIES):
            if not words[2].endswith("_mismatch"):
                line = f"{words[0]} {words[1]} {words[2]}_mismatch"
        elif words and words[0].lower() in (".option", ".options"):
            if "seed=" not in line:
                raise SimulationError("the header's option line has no seed")
            line = re.sub(r"seed=\d+", f"seed={seed}", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def with_excess(text, vex):
    """The header with another excess bias, for runs by hand."""
    if not re.search(r"^\.param vex=", text, flags=re.M):
        raise SimulationError("the header sets no vex")
    return re.sub(r"^\.param vex=.*$", f".param vex={vex}", text, flags=re.M)


def expand(text):
    """$ROOT set, and the project's own includes written out so that their $ROOT is set too."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            lines.append(expand((ROOT / words[1][len("$ROOT/"):]).read_text()))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def assemble(deck, header, netlist):
    """Title line, the corner's header and cells, then the deck's own lines."""
    title, _, body = deck.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{expand(body)}\n"


def figures(log):
    """Every 'name = number' and 'name[i] = number' line; indexed names become lists."""
    scalars, vectors = {}, {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, index, value = match.groups()
        if index is None:
            scalars[name] = float(value)
        else:
            vectors.setdefault(name, {})[int(index)] = float(value)
    for name, entries in vectors.items():
        if sorted(entries) != list(range(len(entries))):
            raise SimulationError(f"{name}: indices {sorted(entries)} are not 0 to {len(entries) - 1}")
        scalars[name] = [entries[index] for index in range(len(entries))]
    return scalars


def run(deck_path, folder, header, netlist, seed=None, timeout=1800):
    """Runs one deck in its own folder and returns its figures; any ngspice error fails the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header_text = Path(header).read_text()
    if seed is not None:
        header_text = mismatch_header(header_text, seed)
    (folder / "header.spice").write_text(header_text)
    deck = assemble(Path(deck_path).read_text(), "header.spice", Path(netlist).resolve())
    (folder / "run.sp").write_text(deck)

    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    shutil.copy(kit / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parent))
    with open(folder / "run.log", "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, env=environment, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{deck_path}: no result after {timeout} s") from None
    text = (folder / "run.log").read_text()
    problems = [line for line in text.splitlines()
                if line.startswith("Error") or "failed!" in line or "simulation(s) aborted" in line
                or "Unable to open" in line]
    if result.returncode != 0 or problems:
        shown = "; ".join(problems[:3]) or f"exit {result.returncode}"
        raise SimulationError(f"{deck_path}: {shown} (log in {folder / 'run.log'})")
    return figures(text)


def main():
    import argparse
    import tempfile

    parser = argparse.ArgumentParser(description="Run one model testbench deck by hand.")
    parser.add_argument("deck")
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--vex", type=float, help="excess bias in place of the header's")
    parser.add_argument("--seed", type=int, help="mismatch on, with this seed")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()

    header = Path(arguments.header)
    if arguments.vex is not None:
        changed = Path(tempfile.mkdtemp()) / "header.spice"
        changed.write_text(with_excess(header.read_text(), arguments.vex))
        header = changed
    found = run(arguments.deck, arguments.out, header, arguments.netlist, seed=arguments.seed)
    for name, value in found.items():
        if isinstance(value, list):
            for index, entry in enumerate(value):
                print(f"{name}[{index}] = {entry:.9g}")
        else:
            print(f"{name} = {value:.9g}")


if __name__ == "__main__":
    main()
