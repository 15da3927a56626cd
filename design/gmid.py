#!/usr/bin/env python3
"""gm/ID tables of the SKY130 core devices, simulated with ngspice.

One CSV is written per device, channel length and corner. Each row is one
point of a V_GS sweep at fixed V_DS with the source tied to the bulk; pfet
rows give magnitudes, so both polarities read alike.
"""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import numpy as np

DEVICES = {
    "nfet_01v8": (+1, [0.15, 0.25, 0.5, 1.0]),
    "pfet_01v8": (-1, [0.15, 0.25, 0.5, 1.0]),
    "nfet_01v8_lvt": (+1, [0.35, 0.5, 1.0]),
}

CORNERS = [("tt", 27), ("ss", -40), ("ss", 85), ("ff", 85)]

QUANTITIES = ["id", "gm", "gds", "gmbs", "vth", "vdsat"]

# gate capacitance is taken from an AC probe, because the cgg operating-point
# value of the kit's BSIM4 cards leaves out the overlap capacitance
PROBE_HZ = 1e8

COLUMNS = ["vgs", "vov", "id_w", "gm_id", "gm_gds", "ft_ghz", "cgg_w",
           "gmb_gm", "vdsat", "vth"]

HEADER_UNITS = ("vgs [V], vov [V], id_w [uA/um], gm_id [1/V], gm_gds, "
                "ft_ghz [GHz], cgg_w [fF/um], gmb_gm, vdsat [V], vth [V]")


def table_name(device, length, corner, temp):
    return f"{device}_l{length:g}_{corner}_{temp}c.csv".replace("-", "m")


def model_vector(index, device, quantity):
    return f"@m.xm{index}.msky130_fd_pr__{device}[{quantity}]"


def deck(device, lengths, corner, temp, args):
    sign = DEVICES[device][0]
    lib = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech",
                       "combined", "sky130.lib.spice")
    ad = args.width * 0.29
    pd = 2 * (args.width + 0.29)
    lines = [f"* gm/ID sweep {device} {corner} {temp} C",
             f".lib {lib} {corner}",
             f".temp {temp}",
             f"vd d 0 {sign * args.vds}",
             "vg g 0 0 ac 1"]
    for index, length in enumerate(lengths):
        lines.append(f"vm{index} g g{index} 0")
        lines.append(f"xm{index} d g{index} 0 0 sky130_fd_pr__{device} w={args.width:g} "
                     f"l={length:g} nf=1 ad={ad:.4g} as={ad:.4g} pd={pd:.4g} ps={pd:.4g}")
    vectors = ["v(g)"] + [model_vector(index, device, quantity)
                          for index in range(len(lengths)) for quantity in QUANTITIES]
    probes = " ".join(f"abs(imag(i(vm{index})))/(2*pi*{PROBE_HZ:g})"
                      for index in range(len(lengths)))
    points = " ".join(f"{sign * value:.4f}" for value in sweep_points(args))
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "save " + " ".join(vectors),
              f"dc vg 0 {sign * args.vmax} {sign * args.step}",
              "wrdata sweep.txt " + " ".join(vectors),
              "destroy all",
              "save " + " ".join(f"i(vm{index})" for index in range(len(lengths))),
              "set appendwrite",
              f"foreach vgs {points}",
              "alter vg dc = $vgs",
              f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
              f"wrdata cgg.txt {probes}",
              "destroy",
              "end",
              "quit 0",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def sweep_points(args):
    count = int(round(args.vmax / args.step)) + 1
    return np.linspace(0.0, args.vmax, count)


def reduce(raw, cgg, index, width):
    """Per-micron columns from one device's raw vectors, width in um."""
    count = len(QUANTITIES)
    block = np.abs(raw[:, 2 + index * count: 2 + (index + 1) * count])
    values = dict(zip(QUANTITIES, block.T))
    vgs = np.abs(raw[:, 1])
    with np.errstate(divide="ignore", invalid="ignore"):
        table = np.column_stack([
            vgs,
            vgs - values["vth"],
            values["id"] / width * 1e6,
            values["gm"] / values["id"],
            values["gm"] / values["gds"],
            values["gm"] / (2 * np.pi * cgg) * 1e-9,
            cgg / width * 1e15,
            values["gmbs"] / values["gm"],
            values["vdsat"],
            values["vth"],
        ])
    # the first points sit below the leakage floor
    keep = values["id"] > 1e-9 * width
    return table[keep]


def run(job, args, run_root):
    device, corner, temp = job
    lengths = DEVICES[device][1]
    folder = tempfile.mkdtemp(prefix=f"{device}_{corner}_{temp}_".replace("-", "m"),
                              dir=run_root)
    with open(os.path.join(folder, ".spiceinit"), "w") as init:
        init.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    with open(os.path.join(folder, "sweep.sp"), "w") as handle:
        handle.write(deck(device, lengths, corner, temp, args))
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder,
                            capture_output=True, text=True)
    with open(os.path.join(folder, "ngspice.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    data_path = os.path.join(folder, "sweep.txt")
    cgg_path = os.path.join(folder, "cgg.txt")
    points = len(sweep_points(args))
    if result.returncode != 0 or not (os.path.exists(data_path) and os.path.exists(cgg_path)):
        return f"{device} {corner} {temp}: ngspice failed, see {folder}/ngspice.log"
    raw = np.loadtxt(data_path, ndmin=2)
    cgg = np.loadtxt(cgg_path, ndmin=2)
    if (raw.shape != (points, 2 + len(lengths) * len(QUANTITIES))
            or cgg.shape != (points, 1 + len(lengths))
            or not (np.all(np.isfinite(raw)) and np.all(np.isfinite(cgg)))):
        return f"{device} {corner} {temp}: incomplete sweep in {folder}"

    for index, length in enumerate(lengths):
        table = reduce(raw, cgg[:, 1 + index], index, args.width)
        path = os.path.join(args.out, table_name(device, length, corner, temp))
        header = (f"{device} L={length:g} um W={args.width:g} um nf=1 "
                  f"VDS={args.vds:g} V VSB=0 {corner} {temp} C\n" + ",".join(COLUMNS)
                  + "\n" + HEADER_UNITS)
        np.savetxt(path, table, delimiter=",", fmt="%.6g", header=header)
    shutil.rmtree(folder)
    return None


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--vds", type=float, default=0.6)
    parser.add_argument("--width", type=float, default=4.0, help="finger width in um")
    parser.add_argument("--vmax", type=float, default=1.8)
    parser.add_argument("--step", type=float, default=0.01)
    args = parser.parse_args()

    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")
    os.makedirs(args.out, exist_ok=True)
    run_root = os.path.join(os.path.dirname(os.path.abspath(args.out)), "gmid_runs")
    os.makedirs(run_root, exist_ok=True)

    jobs = [(device, corner, temp) for device in DEVICES for corner, temp in CORNERS]
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        errors = [error for error in pool.map(lambda job: run(job, args, run_root), jobs)
                  if error]
    for error in errors:
        print(error, file=sys.stderr)
    if errors:
        sys.exit(1)
    print(f"{len(jobs)} sweeps written to {args.out}")


if __name__ == "__main__":
    main()
