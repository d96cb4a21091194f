"""Share of each device group in the core's gain spread.

Reruns a schematic sample of the gain bench (run.sp and cells.spice from signoff
sim) with mismatch on one device group at a time. mult=1e12 on an instance takes
it out of mismatch, because the kit's FET models use mult only to scale the
threshold mismatch. Every device still draws its number, so a seed gives each
device the same draw in every group.
"""

import argparse
import concurrent.futures
import csv
import os
import re
import shutil
import statistics
import subprocess

GROUPS = {
    "bias xpm0": [r"bias\.xpm0"],
    "bias xpn1": [r"bias\.xpn1"],
    "bias xnm0": [r"bias\.xnm0"],
    "bias xnm1": [r"bias\.xnm1"],
    "bias xnm2": [r"bias\.xnm2"],
    "bias cascodes": [r"bias\.(xpc0|xpcn1|xnc\d|xpcd|xncd|xnpc)"],
    "bias vref": [r"bias\.(xpref1|xpcref1|xnrt|xnrb|xpnc1|xpcnc1)"],
    "bias other branches": [r"bias\.(xposc\d+|xpcosc\d+|xpcmp\d+|xpccmp\d+|xpdac1|xpcdac1|xpsteer1|xpcsteer1|xpst|xnsr|xnsp)"],
    "amp xpio": [r"amp\.xpio"],
    "amp go inputs": [r"amp\.go\.(xma|xmb|xmc|xmd)"],
    "amp go xpa xpc": [r"amp\.go\.(xpa|xpc)"],
    "amp go mirror": [r"amp\.go\.(xpm|xpo)"],
    "amp go other": [r"amp\.go\.(xmf|xmg|xmk|xmj)"],
    "amp ga gb inputs": [r"amp\.g[ab]\.(xma|xmb|xmc|xmd)"],
    "amp ga gb bias": [r"amp\.g[ab]\.(xpa|xpc)", r"amp\.xpi[ab]"],
    "amp ga gb mirror": [r"amp\.g[ab]\.(xpm|xpo)"],
    "amp ga gb other": [r"amp\.g[ab]\.(xmf|xmg|xmk|xmj)"],
    "splitter inputs": [r"splitter\.xm[ab]\d"],
    "splitter reference": [r"splitter\.xm[cd]\d"],
    "splitter k copies": [r"splitter\.xk[ab]"],
    "splitter mirror": [r"splitter\.xp[mo]c?"],
    "splitter other": [r"splitter\.(xpio|xpa|xpc|xmf|xmg|xmj|xkj|xpcs|xnrt|xnrb|xpck)"],
    "steer": [r"steer\..*"],
}


def expand(cells):
    """The cells with amp_sinh copied once per instance (go, ga, gb), and a tag per FET line."""
    lines, sinh, inside = [], [], False
    for line in cells:
        if line.startswith(".subckt amp_sinh "):
            inside, sinh = True, [line]
            continue
        if inside:
            sinh.append(line)
            if line.startswith(".ends"):
                inside = False
                for instance in ("go", "ga", "gb"):
                    lines += [text.replace("amp_sinh", "amp_sinh_" + instance) for text in sinh]
            continue
        match = re.match(r"^(x(go|ga|gb) .*) amp_sinh$", line)
        lines.append(match.group(1) + " amp_sinh_" + match.group(2) if match else line)

    tags, cell = {}, None
    for index, line in enumerate(lines):
        if line.startswith(".subckt"):
            cell = line.split()[1].replace("amp_sinh_", "amp.")
        if re.match(r"^x\S+ .*sky130_fd_pr__[np]fet", line):
            tags[index] = cell + "." + line.split()[0]
    return lines, tags


def netlist(lines, tags, patterns):
    out = list(lines)
    for index, tag in tags.items():
        if not any(re.fullmatch(pattern, tag) for pattern in patterns):
            out[index] += " mult=1e12"
    return "\n".join(out) + "\n"


def simulate(folder, deck, cells, spiceinit, seed):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(cells)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(re.sub(r"seed=\d+", f"seed={seed}", deck))
    shutil.copy(spiceinit, folder)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    match = re.search(r"^gain_per_na = (\S+)", result.stdout, re.M)
    if not match:
        raise RuntimeError(f"no gain in {folder}/run.log")
    return float(match.group(1))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("sample", help="a schematic sample folder of the gain bench from signoff sim")
    parser.add_argument("out")
    parser.add_argument("--seeds", type=int, default=20)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    with open(os.path.join(args.sample, "run.sp")) as handle:
        deck = handle.read()
    with open(os.path.join(args.sample, "cells.spice")) as handle:
        lines, tags = expand(handle.read().splitlines())
    spiceinit = os.path.join(args.sample, "..", "..", "..", "spice", ".spiceinit")

    groups = {"all": [r".*"], "none": []} | GROUPS
    jobs = [(name, seed) for name in groups for seed in range(1, args.seeds + 1)]

    def run(job):
        name, seed = job
        folder = os.path.join(args.out, name.replace(" ", "_"), str(seed))
        return name, seed, simulate(folder, deck, netlist(lines, tags, groups[name]), spiceinit, seed)

    gains = {name: {} for name in groups}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for name, seed, gain in pool.map(run, jobs):
            gains[name][seed] = gain

    with open(os.path.join(args.out, "gain.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["group", "seed", "gain_per_na"])
        for name, values in gains.items():
            for seed, gain in sorted(values.items()):
                writer.writerow([name, seed, gain])

    # shares of the sum of group variances; cross terms between groups are sampling noise
    nominal = gains["none"][1]
    seeds = sorted(gains["all"])
    sigma = {name: statistics.stdev(gains[name][seed] for seed in seeds) for name in GROUPS}
    total = sum(value ** 2 for value in sigma.values())
    deviation = [sum(gains[name][seed] - nominal for name in GROUPS) for seed in seeds]
    residual = max(abs(gains["all"][seed] - nominal - sum_) for seed, sum_ in zip(seeds, deviation))
    print(f"nominal {nominal:.5f} per nA, {len(seeds)} seeds")
    print(f"all devices: sigma {statistics.stdev(gains['all'].values()):.5f} per nA, "
          f"root sum of group variances {total ** 0.5:.5f}, largest residual of the group sum {residual:.5f}")
    print(f"{'group':24} {'sigma':>8} {'% of nominal':>13} {'share %':>8}")
    for name in sorted(GROUPS, key=lambda name: -sigma[name]):
        print(f"{name:24} {sigma[name]:8.5f} {100 * sigma[name] / nominal:13.2f} {100 * sigma[name] ** 2 / total:8.1f}")


if __name__ == "__main__":
    main()
