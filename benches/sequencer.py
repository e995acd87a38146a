import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from model import MODEL_SOURCES  # noqa: E402

# Top module, printed figure and whether the model is driven
BENCHES = {
    "bench": dict(top="sequencer_bench", figure="failures", model=True),
    "reset": dict(top="sequencer_reset", figure="unknown_outputs", model=False),
}
SUMMARY = re.compile(r"DONE (\d+) checks (\d+) failures")


class BenchError(RuntimeError):
    pass


# ICARUS LOG
def read_log(text):
    """Checks made and failure lines of a testbench log.

    The log must end in exactly one 'DONE <checks> checks <failures> failures' line, whose count equals
    the FAIL lines above it, and must hold no fatal error.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError("the testbench printed nothing")
    fatal = [line for line in lines if "FATAL" in line or line.startswith("ERROR")]
    if fatal:
        raise BenchError(f"the testbench stopped: {fatal[0]}")
    summaries = [line for line in lines if line.startswith("DONE")]
    if len(summaries) != 1:
        raise BenchError(f"the testbench printed {len(summaries)} DONE lines, not one")
    found = SUMMARY.fullmatch(lines[-1])
    if not found:
        raise BenchError(f"the log does not end in a DONE line with its counts: {lines[-1]!r}")
    checks, count = int(found[1]), int(found[2])
    failures = [line for line in lines if line.startswith("FAIL")]
    if len(failures) != count:
        raise BenchError(f"the DONE line counts {count} failures but the log holds {len(failures)}")
    if checks == 0 or count > checks:
        raise BenchError(f"{checks} checks with {count} failures cannot be right")
    return checks, failures


# RUN
def model_parameters(folder, log):
    """This corner's block parameters at 12 GHz, from the model bench's own block runs."""
    with open(log, "w") as out:
        done = subprocess.run([sys.executable, str(ROOT / "benches/model.py"), "--parameters", str(folder)],
                              stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"benches/model.py --parameters failed, see {log}")
    if not (folder / "frequencies.txt").is_file():
        raise BenchError(f"benches/model.py wrote no parameters into {folder}")


def simulate(bench, work, parameters=None):
    sources = [ROOT / "rtl/beam_sequencer.sv", ROOT / f"benches/{bench['top']}.sv"]
    options = []
    if bench["model"]:
        sources = [ROOT / "model" / name for name in MODEL_SOURCES] + sources
        options = [f"-P{bench['top']}.FOLDER=\"{parameters}\""]
    simulation = work / f"{bench['top']}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "rtl"), "-s", bench["top"], *options,
                               "-o", str(simulation), *map(str, sources)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stderr[-2000:]}")
    done = subprocess.run(["vvp", "-n", str(simulation)], capture_output=True, text=True, cwd=work)
    text = done.stdout + done.stderr
    (work / f"{bench['top']}.log").write_text(text)
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode}:\n{text[-2000:]}")
    return text


def main():
    parser = argparse.ArgumentParser(description="Run a sequencer testbench in Icarus and print its figure")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args()
    bench = BENCHES[arguments.bench]
    work = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve() / "sequencer"
    work.mkdir(parents=True, exist_ok=True)

    try:
        parameters = None
        if bench["model"]:
            parameters = work / "parameters"
            model_parameters(parameters, work / "model_parameters.log")
        checks, failures = read_log(simulate(bench, work, parameters))
    except BenchError as error:
        print(f"sequencer bench: {error}", file=sys.stderr)
        sys.exit(1)

    for line in failures:
        print(line)
    print(f"{checks} checks made")
    print(f"{bench['figure']} = {len(failures)}")


if __name__ == "__main__":
    main()
