import shutil
import subprocess
from pathlib import Path


class IcarusError(RuntimeError):
    pass


def run(top, sources, folder, library=None, options=(), minutes=30):
    """Compile top with Icarus and run it in folder; the run's output is returned and kept, with its errors, in
    folder/top.log. Modules not in sources are taken from library, one module a file named after it, and options
    (parameter overrides) go to iverilog."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise IcarusError(f"{tool} is not on PATH")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image), *options]
    if library is not None:
        command += ["-y", str(library), "-Y", ".sv"]
    command += [str(path) for path in sources]
    built = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(" ".join(command) + "\n" + built.stdout + built.stderr)
    if built.returncode != 0 or not image.exists():
        raise IcarusError(f"iverilog failed on {top}; see {folder / (top + '.compile.log')}")
    try:
        finished = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder,
                                  timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise IcarusError(f"{top} had not finished after {minutes} minutes") from None
    (folder / f"{top}.log").write_text(finished.stdout + finished.stderr)
    if finished.returncode != 0:
        raise IcarusError(f"vvp exit {finished.returncode} on {top}; see {folder / (top + '.log')}")
    return finished.stdout
