import os
import subprocess
import sys

import logic_figures


def simulate(name, folder):
    result = subprocess.run(["vvp", "-n", f"build/seq/{name}.vvp"], capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as file:
        file.write(log)
    if result.returncode != 0:
        raise RuntimeError(f"vvp {name} exited with {result.returncode}")
    return log


def main():
    folder = os.environ.get("SIGNOFF_DIR") or "build/seq"
    os.makedirs(folder, exist_ok=True)

    # make's own lines go to stderr, so that stdout holds the figures alone
    subprocess.run(["make", "-s", "seq-tb"], stdout=sys.stderr, check=True)

    # the channel's logic around the model, and the pair's outputs on its RTL and gates
    failures = sum(logic_figures.read_count(simulate(name, folder), "failures")
                   for name in ("hrd_seq_tb", "hrd_seq_pair_rtl", "hrd_seq_pair_gates"))
    unknown_outputs = sum(logic_figures.read_count(simulate(name, folder), "unknown_outputs")
                          for name in ("hrd_seq_reset_rtl", "hrd_seq_reset_gates",
                                       "hrd_seq_pair_reset_rtl", "hrd_seq_pair_reset_gates"))
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")


if __name__ == "__main__":
    main()
