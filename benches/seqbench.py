#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

RTL = "rtl/curwake_seq.sv"
BENCHES = [
    ("seq_tb", "tests/seq/seq_tb.sv", "failures"),
    ("seq_reset_tb", "tests/seq/seq_reset_tb.sv", "unknown_outputs"),
]


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    log.write(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}\n")
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} exited with {result.returncode}: {result.stderr.strip()}")
    return result.stdout


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or "build/seq")
    work.mkdir(parents=True, exist_ok=True)
    figures = []

    with open(work / "seqbench.log", "w") as log:
        for top, source, figure in BENCHES:
            image = work / f"{top}.vvp"
            run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), RTL, source], log)
            output = run(["vvp", "-n", str(image)], log)

            # the bench must print its figure exactly once
            values = re.findall(rf"^{figure} = (\d+)$", output, re.MULTILINE)
            if len(values) != 1:
                raise RuntimeError(f"{top} printed {len(values)} '{figure}' lines")
            figures.append(f"{figure} = {values[0]}")

    print("\n".join(figures))


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError) as error:
        print(f"seqbench: {error}", file=sys.stderr)
        sys.exit(1)
