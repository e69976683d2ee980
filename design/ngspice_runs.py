"""Kit set-up, ngspice runs and plot saving shared by the sizing-table scripts."""

import io
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

CORNERS = {
    "typical": ("tt", 1.20, 25),
    "slow": ("ss", 1.08, 105),
    "fast": ("ff", 1.32, 105),
    "sf": ("sf", 1.08, -40),
    "fs": ("fs", 1.32, -40),
}
WORKERS = 2
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
LOG_MARKERS = ("Error", "error:", "Timestep too small", "singular matrix", "failed")


class SimulationError(Exception):
    pass


def report(message):
    """Print one whole line, so that the two workers' lines do not interleave."""
    sys.stdout.write(f"{message}\n")
    sys.stdout.flush()


def spiceinit():
    """ngspice start-up file with the kit's paths written out."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    needed = [kit / "models" / "cornerMOSlv.lib"] + [kit / "osdi" / name for name in OSDI_MODELS]
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        raise SimulationError(f"the kit lacks {', '.join(missing)} (check PDK_ROOT)")
    lines = [f"setcs sourcepath = ( $sourcepath {kit / 'models'} )"]
    lines += [f"osdi '{kit / 'osdi' / name}'" for name in OSDI_MODELS]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, text, outputs=()):
    """Run one deck in batch mode in its own folder; raise on any failure."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(text)

    # Clear the last run's results, so that a failed run cannot leave them behind.
    for name in ("run.log",) + tuple(outputs):
        (folder / name).unlink(missing_ok=True)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(folder / "run.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, env=environment)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on the PATH") from None
    text = (folder / "run.log").read_text()
    if result.returncode != 0:
        raise SimulationError(f"{folder}: ngspice exited with {result.returncode}, see run.log")
    for marker in LOG_MARKERS:
        if marker in text:
            raise SimulationError(f"{folder}: run.log holds '{marker}'")
    return text


def run_all(name, jobs, function, noun="runs"):
    """function(*job) for every job, WORKERS at a time; results by job, or SimulationError."""
    results = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {pool.submit(function, *job): job for job in jobs}
        try:
            for future in as_completed(futures):
                results[futures[future]] = future.result()
                report(f"{name}: {len(results)} of {len(jobs)} {noun} done")
        except SimulationError:
            pool.shutdown(cancel_futures=True)
            raise
    return results


def save_png(figure, path):
    """Save with a palette of 128 colours to keep the committed image small."""
    from PIL import Image
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    path.parent.mkdir(parents=True, exist_ok=True)
    Image.open(buffer).convert("RGB").quantize(colors=128).save(path, optimize=True)
