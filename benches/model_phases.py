# ==============================================================================
# model_phases.py    Model wake-up over the phase of enable against the clock
# ==============================================================================

import json
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = model.ROOT
CORNERS = ["typ", "slow_cold", "fast_hot"]
PHASES = 25
PERIOD_NS = 100.0
T_EN_NS = 3030.0
OUT = ROOT / "build/model_phases"
DOC = ROOT / "doc/model_phases.rst"


def fit_corner(corner):
    """Run the model bench at corner and return its fit and figures."""
    folder = OUT / corner
    result = subprocess.run(["signoff", "sim", "signoff/licora.toml", "model", "--corner", corner,
                             "--out", str(folder.relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{corner}.log").write_text(result.stdout + result.stderr)
    fit = folder / "spec/model" / corner / "fit.json"
    if result.returncode != 0 or not fit.is_file():
        raise MeasureError(f"the model bench failed at {corner} (see {OUT / f'{corner}.log'})")
    return json.loads(fit.read_text())


def sweep(corner, fit, vvp):
    rows = []
    for phase in range(PHASES):
        offset = phase * PERIOD_NS / PHASES
        folder = OUT / "phases" / corner / f"{phase:02d}"
        figures = model.run_model(vvp, folder, fit["parameters"], fit["vdd"], fit["vlogic"],
                                  extra=[f"+t_en={T_EN_NS + offset}"])
        rows.append((offset, figures["ss_run_us"], figures["wake_us"], figures["ready_us"]))
    return rows


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError("git rev-parse failed")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")


def table(rows):
    lines = ["=========  ==========  ==========  ==========",
             "en phase   ss_run      wake-up     ready",
             "=========  ==========  ==========  =========="]
    for offset, ss_run, wake, ready in rows:
        lines.append(f"{offset:5.1f} ns   {ss_run:6.3f} us   {wake:6.3f} us   {ready:6.3f} us")
    lines.append(lines[0])
    return lines


def fill(text):
    return textwrap.fill(text, width=78)


def document(fits, results, revision):
    title = "Licora model wake-up over the enable phase"
    text = [title, "=" * len(title), "",
            ".. This file is written by make model-phases (benches/model_phases.py). Do not edit it.", "",
            fill(f"The real-number model wakes the regulator with the sequencer RTL in Icarus, "
                 f"with en placed at {PHASES} phases {PERIOD_NS / PHASES:g} ns apart across one 100 ns "
                 f"clock period from 3.03 us, into 240 Ohm. Every figure below comes from the model, with "
                 f"the parameters that the model bench fitted from the schematic block decks (the core "
                 f"extracted) at each corner, in the run of ``make model-phases`` on commit {revision}. "
                 f"Wake-up is timed from en to VOUT within 2% of its final value, as the transistor "
                 f"wake-up bench times it. The synchroniser takes en at the next rising clock edge, so "
                 f"the wake-up moves by one clock period over the phases."), ""]

    section = 1
    title = f"{section} Summary"
    text += [title, "-" * len(title), "",
             fill("The following table gives the spread of the wake-up over the phases, and the "
                  "transistor wake-up of the same model bench run at the fixture's own phase."), "",
             "=========  ==========  ==========  ==========  =============",
             "Corner     Shortest    Longest     Spread      Transistors",
             "=========  ==========  ==========  ==========  ============="]
    for corner in CORNERS:
        wakes = [row[2] for row in results[corner]]
        spice = fits[corner]["figures"]["wake_spice_us"]
        text.append(f"{corner:<9}  {min(wakes):6.3f} us   {max(wakes):6.3f} us   "
                    f"{max(wakes) - min(wakes):6.3f} us   {spice:6.3f} us")
    text += ["=========  ==========  ==========  ==========  =============", ""]

    for corner in CORNERS:
        section += 1
        title = f"{section} {corner}"
        text += [title, "-" * len(title), "",
                 fill(f"The following table gives the model's wake-up at {corner} for each phase of en "
                      f"after 3.03 us."), ""]
        text += table(results[corner]) + [""]
    return "\n".join(text)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        revision = commit()
        with ThreadPoolExecutor(max_workers=3) as pool:
            fits = dict(zip(CORNERS, pool.map(fit_corner, CORNERS)))
        vvp = model.compile_model(OUT)
        results = {corner: sweep(corner, fits[corner], vvp) for corner in CORNERS}
    except MeasureError as error:
        print(f"model_phases.py: {error}", file=sys.stderr)
        return 1
    DOC.write_text(document(fits, results, revision) + "\n")
    for corner in CORNERS:
        wakes = [row[2] for row in results[corner]]
        print(f"{corner}: model wake-up {min(wakes):.3f} to {max(wakes):.3f} us over {PHASES} phases")
    return 0


if __name__ == "__main__":
    sys.exit(main())
