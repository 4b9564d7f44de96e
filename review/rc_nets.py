"""Noise figure of alolin with each net's extracted resistance in alolin_rfcore shorted"""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

NF = re.compile(r"nf_db\s*=\s*(\S+)")
SCALE = 1e-3


def core_resistors(lines):
    inside = False
    for number, line in enumerate(lines):
        if line.startswith(".subckt alolin_rfcore"):
            inside = True
        elif line.startswith(".ends"):
            inside = False
        elif inside and line[:1] in "Rr":
            yield number, line.split()


def node_net(node):
    return node.split("__")[0]


def variant(run_folder, spiceinit, out_folder, lines, deck, net):
    folder = os.path.join(out_folder, net)
    os.makedirs(folder, exist_ok=True)

    # Scale the chosen net's resistors
    lines = list(lines)
    count = 0
    if net != "none":
        for number, fields in core_resistors(lines):
            if net == "all" or net in (node_net(fields[1]), node_net(fields[2])):
                fields[3] = repr(float(fields[3]) * SCALE)
                lines[number] = " ".join(fields)
                count += 1
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    if spiceinit:
        shutil.copy(spiceinit, os.path.join(folder, ".spiceinit"))

    # Run ngspice and read the figure
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    found = NF.search(result.stdout)
    if result.returncode != 0 or not found:
        return net, count, None
    return net, count, float(found.group(1))


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: rc_nets.py RUN_FOLDER NETS OUT_FOLDER")
    run_folder, nets, out_folder = sys.argv[1], sys.argv[2].split(","), sys.argv[3]
    with open(os.path.join(run_folder, "cells.spice")) as handle:
        lines = handle.read().splitlines()
    with open(os.path.join(run_folder, "run.sp")) as handle:
        deck = handle.read()
    if not any(True for _ in core_resistors(lines)):
        sys.exit(f"rc_nets: no resistors in alolin_rfcore of {run_folder}")

    # Use the run's own ngspice settings
    spiceinit = os.path.join(run_folder, "..", "..", "..", "spice", ".spiceinit")
    spiceinit = spiceinit if os.path.exists(spiceinit) else None

    # Run every net, two at a time
    print(f"rc_nets: NF with one net's resistors in alolin_rfcore scaled by {SCALE:g}")
    failed = 0
    baseline = None
    with ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(variant, run_folder, spiceinit, out_folder, lines, deck, net) for net in nets]
        for job in jobs:
            net, count, nf = job.result()
            if nf is None:
                failed += 1
                print(f"{net:6s} {count:6d} resistors  failed")
                continue
            if net == "none":
                baseline = nf
            shift = f"{nf - baseline:+.2f} dB" if baseline is not None and net != "none" else ""
            print(f"{net:6s} {count:6d} resistors  NF {nf:.3f} dB  {shift}", flush=True)
    if failed:
        sys.exit(f"rc_nets: {failed} runs failed")


if __name__ == "__main__":
    main()
