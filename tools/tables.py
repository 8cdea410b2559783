#!/usr/bin/env python3
"""Sizing tables for hairzdac, simulated in ngspice on the SG13G2 models.

Writes tables/mos.csv (gm/ID, current density, Vdsat, ro and fT against
Vgs, per device, length and corner), tables/delay.csv (inverter and level
shifter delays per corner) and tables/mismatch.csv (unit-source sigma
against size, with the kit's W and L draws).
"""

import argparse
import csv
import math
import os
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

# name, process, temp, avdd, dvdd, vdrv estimate
CORNERS = [
    ("tt", "tt", 27, 3.3, 1.2, 2.4),
    ("slow", "ss", -40, 2.97, 1.08, 2.0),
    ("fast", "ff", 85, 3.63, 1.32, 2.8),
    ("slow_hot", "ss", 85, 2.97, 1.08, 1.8),
]

# device, polarity, lengths in um, drain-source bias for the sweep
DEVICES = [
    ("sg13_hv_nmos", 1, [0.45, 0.6, 1.0, 1.4, 2.0], 1.0),
    ("sg13_hv_pmos", -1, [0.4, 0.6, 1.0, 1.4, 2.0], 1.0),
    ("sg13_lv_nmos", 1, [0.13, 0.26, 0.5, 1.0], 0.6),
    ("sg13_lv_pmos", -1, [0.13, 0.26, 0.5, 1.0], 0.6),
]

WIDTH = 10.0  # um, every table entry is per um of this device
VGS_STEP = 0.05


def diffusion(w, extension=0.3):
    """Source and drain area and perimeter for one finger of width w (um)."""
    return f"as={w * extension:.4g}p ad={w * extension:.4g}p ps={2 * (w + extension):.4g}u pd={2 * (w + extension):.4g}u"


def header(process, temp):
    return "\n".join([
        f".lib cornerMOShv.lib mos_{process}",
        f".lib cornerMOSlv.lib mos_{process}",
        f".temp {temp}",
    ])


def ngspice(deck, folder):
    path = folder / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    failed = [line for line in done.stdout.splitlines() if line.startswith("Error") and "measure" not in line]
    if done.returncode != 0 or failed:
        raise RuntimeError(f"ngspice failed in {folder}:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
    return done.stdout


def prepare(folder):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(MODELS / ".spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("\nset num_threads=1\n")


# MOS TABLES

def sweep(corner, device, polarity, length, vds, folder):
    name, process, temp, avdd, _, _ = corner
    vmax = 3.3 if "hv" in device else 1.2
    inner = f"n.x1.n{device}"
    params = ["ids", "gm", "gds", "cgg", "vth", "vdss"]
    saves = " ".join(f"@{inner}[{p}]" for p in params)
    deck = f"""* {device} L={length} at {name}
{header(process, temp)}
vg g 0 0
vd d 0 {polarity * vds}
x1 d g 0 0 {device} w={WIDTH}u l={length}u {diffusion(WIDTH)}
.control
set num_threads=1
save {saves}
dc vg 0 {polarity * vmax} {polarity * VGS_STEP}
wrdata sweep.txt {saves}
.endc
.end
"""
    ngspice(deck, folder)
    data = np.loadtxt(folder / "sweep.txt")
    # wrdata writes the scale before every vector
    columns = {param: data[:, 2 * index + 1] for index, param in enumerate(params)}
    vgs = np.abs(data[:, 0])
    rows = []
    for index, v in enumerate(vgs):
        current = abs(columns["ids"][index])
        gm = abs(columns["gm"][index])
        gds = abs(columns["gds"][index])
        cgg = abs(columns["cgg"][index])
        if current < 1e-12:
            continue
        rows.append({
            "corner": name, "device": device, "l_um": length, "vgs": round(v, 4),
            "id_ua_per_um": current / WIDTH * 1e6,
            "gm_id": gm / current,
            "vth": abs(columns["vth"][index]),
            "vdsat": abs(columns["vdss"][index]),
            "gain": gm / gds if gds > 0 else math.inf,
            "va": current / gds if gds > 0 else math.inf,
            "ft_ghz": gm / (2 * math.pi * cgg) / 1e9 if cgg > 0 else 0.0,
        })
    return rows


# DELAY TABLES

def inverter(prefix, device_n, device_p, wn, wp, length, vdd, inp, out):
    return (f"x{prefix}n {out} {inp} 0 0 {device_n} w={wn}u l={length}u {diffusion(wn)}\n"
            f"x{prefix}p {out} {inp} {vdd} {vdd} {device_p} w={wp}u l={length}u {diffusion(wp)}\n")


def delay_runs(corner, folder):
    """Fanout-of-four inverter delays, the dvdd to vdrv level shifter and its clocked form.

    The clocked shifter's delay runs from its clock to the inverter on one output, for that output
    rising (rise) and falling (fall), each output loaded by a 4u/8u hv inverter. The first clock
    edge only sets the state, since the operating point leaves it open.
    """
    name, process, temp, avdd, dvdd, vdrv = corner
    rows = []
    chains = [
        ("lv_inverter_fo4", "sg13_lv_nmos", "sg13_lv_pmos", 0.5, 1.0, 0.13, dvdd),
        ("hv_inverter_fo4", "sg13_hv_nmos", "sg13_hv_pmos", 1.0, 2.0, 0.45, vdrv),
    ]
    for label, nmos, pmos, wn, wp, length, supply in chains:
        body = [f"vs sup 0 {supply}", f"vin in 0 pulse(0 {supply} 1n 50p 50p 2n 4n)"]
        stages, node = "", "in"
        for stage in range(4):
            scale = 4 ** stage
            stages += inverter(f"s{stage}", nmos, pmos, wn * scale, wp * scale, length, "sup", node, f"n{stage}")
            node = f"n{stage}"
        stages += inverter("load", nmos, pmos, wn * 256, wp * 256, length, "sup", node, "nload")
        deck = f"""* {label} at {name}
{header(process, temp)}
{chr(10).join(body)}
{stages}
.control
set num_threads=1
tran 2p 6n
meas tran rise trig v(n1) val={supply / 2} fall=1 targ v(n2) val={supply / 2} rise=1
meas tran fall trig v(n1) val={supply / 2} rise=1 targ v(n2) val={supply / 2} fall=1
.endc
.end
"""
        text = ngspice(deck, folder)
        for edge in ("rise", "fall"):
            rows.append({"corner": name, "cell": label, "size": f"wn={wn * 16}u", "supply": supply,
                         "edge": edge, "delay_ps": measured(text, edge) * 1e12})
    for wn in (2.0, 4.0, 8.0, 16.0):
        deck = f"""* level shifter wn={wn} at {name}
{header(process, temp)}
vd dv 0 {dvdd}
vh hv 0 {vdrv}
vin in 0 pulse(0 {dvdd} 1n 50p 50p 4n 10n)
{inverter("i", "sg13_lv_nmos", "sg13_lv_pmos", 0.5, 1.0, 0.13, "dv", "in", "inb")}
xn1 outb in 0 0 sg13_hv_nmos w={wn}u l=0.45u {diffusion(wn)}
xn2 out inb 0 0 sg13_hv_nmos w={wn}u l=0.45u {diffusion(wn)}
xp1 outb out hv hv sg13_hv_pmos w=0.5u l=0.4u {diffusion(0.5)}
xp2 out outb hv hv sg13_hv_pmos w=0.5u l=0.4u {diffusion(0.5)}
{inverter("o", "sg13_hv_nmos", "sg13_hv_pmos", 1.0, 2.0, 0.45, "hv", "out", "y")}
.control
set num_threads=1
tran 2p 10n
meas tran rise trig v(in) val={dvdd / 2} rise=1 targ v(y) val={vdrv / 2} fall=1
meas tran fall trig v(in) val={dvdd / 2} fall=1 targ v(y) val={vdrv / 2} rise=1
.endc
.end
"""
        text = ngspice(deck, folder)
        for edge in ("rise", "fall"):
            rows.append({"corner": name, "cell": "level_shifter", "size": f"wn={wn}u wp=0.5u", "supply": vdrv,
                         "edge": edge, "delay_ps": measured(text, edge) * 1e12})
    for wn, wp in ((8.0, 1.5), (16.0, 1.5), (16.0, 3.0)):
        deck = f"""* clocked level shifter wn={wn} wp={wp} at {name}
{header(process, temp)}
vd dv 0 {dvdd}
vh hv 0 {vdrv}
vclk clk 0 pulse(0 {dvdd} 1n 50p 50p 4n 10n)
vin in 0 pulse(0 {dvdd} 5.5n 50p 50p 10n 20n)
{inverter("i", "sg13_lv_nmos", "sg13_lv_pmos", 0.5, 1.0, 0.13, "dv", "in", "inb")}
xn1 outb in tail 0 sg13_hv_nmos w={wn}u l=0.45u {diffusion(wn)}
xn2 out inb tail 0 sg13_hv_nmos w={wn}u l=0.45u {diffusion(wn)}
xc tail clk 0 0 sg13_lv_nmos w=4u l=0.13u {diffusion(4)}
xp1 outb out hv hv sg13_hv_pmos w={wp}u l=0.4u {diffusion(wp)}
xp2 out outb hv hv sg13_hv_pmos w={wp}u l=0.4u {diffusion(wp)}
{inverter("o", "sg13_hv_nmos", "sg13_hv_pmos", 4.0, 8.0, 0.45, "hv", "out", "y")}
{inverter("b", "sg13_hv_nmos", "sg13_hv_pmos", 4.0, 8.0, 0.45, "hv", "outb", "yb")}
.control
set num_threads=1
tran 2p 30n
meas tran rise trig v(clk) val={dvdd / 2} rise=2 targ v(y) val={vdrv / 2} fall=1 td=10n
meas tran fall trig v(clk) val={dvdd / 2} rise=3 targ v(y) val={vdrv / 2} rise=1 td=20n
.endc
.end
"""
        text = ngspice(deck, folder)
        for edge in ("rise", "fall"):
            rows.append({"corner": name, "cell": "clocked_level_shifter", "size": f"wn={wn}u wp={wp}u", "supply": vdrv,
                         "edge": edge, "delay_ps": measured(text, edge) * 1e12})
    return rows


def measured(text, name):
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    return math.nan  # the stage did not switch within the window


# MISMATCH

def mismatch_rows(tables):
    """Unit source sigma(I)/I from the kit's Pelgrom terms and its W and L draws."""
    avt, abeta, draw = 4.5e-3, 0.004, 3e-3  # sg13_hv_pmos: V um, um, um
    rows = []
    for length in (1.0, 1.4, 2.0):
        for vov in (0.4, 0.5, 0.6):
            density = density_at(tables, "tt", "sg13_hv_pmos", length, vov)
            width = 15.686 / density
            area = width * length
            gm_id = gm_id_at(tables, "tt", "sg13_hv_pmos", length, vov)
            sigma = math.sqrt((gm_id * avt / math.sqrt(area)) ** 2 + (abeta / math.sqrt(area)) ** 2
                              + (draw / length) ** 2 + (draw / width) ** 2)
            rows.append({"l_um": length, "vov": vov, "w_um": round(width, 3), "area_um2": round(area, 3),
                         "gm_id": round(gm_id, 3), "sigma_pct": round(100 * sigma, 3)})
    return rows


def pick(tables, corner, device, length):
    return [row for row in tables if row["corner"] == corner and row["device"] == device and row["l_um"] == length]


def at_overdrive(tables, corner, device, length, vov, column):
    """A column of the table at the overdrive vgs - vth."""
    rows = pick(tables, corner, device, length)
    overdrive = [row["vgs"] - row["vth"] for row in rows]
    return float(np.interp(vov, overdrive, [row[column] for row in rows]))


def density_at(tables, corner, device, length, vov):
    return at_overdrive(tables, corner, device, length, vov, "id_ua_per_um")


def gm_id_at(tables, corner, device, length, vov):
    return at_overdrive(tables, corner, device, length, vov, "gm_id")


def write(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as out:
        out.write("# generated by tools/tables.py\n")
        writer = csv.DictWriter(out, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.5g}" if isinstance(value, float) else value for key, value in row.items()})


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "tables"))
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    os.environ["PDK"] = "ihp-sg13g2"
    work = Path(tempfile.mkdtemp(prefix="tables_"))

    jobs = []
    for corner in CORNERS:
        for device, polarity, lengths, vds in DEVICES:
            for length in lengths:
                jobs.append((corner, device, polarity, length, vds))

    def run(index_job):
        index, (corner, device, polarity, length, vds) = index_job
        folder = work / f"mos{index}"
        prepare(folder)
        return sweep(corner, device, polarity, length, vds, folder)

    def run_delay(index_corner):
        index, corner = index_corner
        folder = work / f"delay{index}"
        prepare(folder)
        return delay_runs(corner, folder)

    with ThreadPoolExecutor(args.jobs) as pool:
        tables = [row for rows in pool.map(run, enumerate(jobs)) for row in rows]
        delays = [row for rows in pool.map(run_delay, enumerate(CORNERS)) for row in rows]
    out = Path(args.out)
    write(out / "mos.csv", tables)
    write(out / "delay.csv", delays)
    write(out / "mismatch.csv", mismatch_rows(tables))
    shutil.rmtree(work)


if __name__ == "__main__":
    main()
