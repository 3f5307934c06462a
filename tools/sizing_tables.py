#!/usr/bin/env python3
"""Build the gm/ID and inverter-delay sizing tables from ngspice sweeps of the kit's 1.8 V devices.

Writes tables/gmid_<device>_<corner>.csv and tables/inverter_delay_<corner>.csv. The tables are
generated files: rerun `make tables` rather than editing them.
"""

import argparse
import csv
import os
import subprocess
import sys
import tempfile

import numpy as np

CORNERS = {
    # name: (process, temperature C, supply V, resistor/capacitor corner)
    "tt": ("tt", 27.0, 1.80, "nom"),
    "ss": ("ss", 125.0, 1.71, "high"),
    "ff": ("ff", -40.0, 1.89, "low"),
}
DEVICES = ["nfet_01v8", "pfet_01v8"]
LENGTHS_UM = [0.15, 0.3, 0.5, 1.0, 2.0]
WIDTH_UM = 5.0
VDS_V = 0.9
VGS_STEP_V = 0.025

INVERTER_LENGTHS_UM = [0.15, 0.3]
INVERTER_WN_UM = [0.42, 1.0, 2.0]
INVERTER_P_TO_N = 2.0
FANOUTS = [1, 4]
RING_SUPPLY_V = 1.3


def header(corner):
    process, temp, vdd, rc = CORNERS[corner]
    kit = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined")
    rc_name = {"nom": "typical", "high": "high", "low": "low"}[rc]
    lines = [
        f"* sizing sweep at {corner}",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {kit}/continuous/parameters_fet_{process}.spice",
        f".include {kit}/continuous/parameters_res_{rc}.spice",
        f".include {kit}/continuous/parameters_cap_{rc}.spice",
        f".include {kit}/continuous/models_global.spice",
        f".include {kit}/continuous/models_fet.spice",
        f".include {kit}/corners/{process}.spice",
        f".include {kit}/rescap/res_{rc_name}__cap_{rc_name}.spice",
        f".temp {temp}",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(deck, workdir):
    path = os.path.join(workdir, "deck.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0 or "Error" in result.stdout:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise RuntimeError("ngspice failed")
    return result.stdout


def read_columns(path):
    data = np.loadtxt(path)
    return data if data.ndim == 2 else data[np.newaxis, :]


def gmid_table(corner, device, workdir):
    sign = 1.0 if device.startswith("n") else -1.0
    instance = f"@m.xm1.msky130_fd_pr__{device}"
    rows = []
    for length in LENGTHS_UM:
        deck = header(corner) + f"""
XM1 d g 0 0 sky130_fd_pr__{device} W={WIDTH_UM} L={length} ad={WIDTH_UM * 0.29} as={WIDTH_UM * 0.29} pd={2 * WIDTH_UM + 0.58} ps={2 * WIDTH_UM + 0.58}
vd d 0 {sign * VDS_V}
vg g 0 0
.control
set num_threads=1
save {instance}[gm] {instance}[gds] {instance}[id] {instance}[vth] {instance}[cgg]
dc vg 0 {sign * 1.8} {sign * VGS_STEP_V}
wrdata sweep.txt {instance}[gm] {instance}[gds] {instance}[id] {instance}[vth] {instance}[cgg]
.endc
.end
"""
        run_ngspice(deck, workdir)
        data = read_columns(os.path.join(workdir, "sweep.txt"))
        vgs = np.abs(data[:, 0])
        gm, gds, drain, vth, cgg = (np.abs(data[:, k]) for k in (1, 3, 5, 7, 9))
        for k in range(len(vgs)):
            if drain[k] <= 1e-12 or vgs[k] < 0.1:
                continue
            rows.append([
                length, round(vgs[k], 4), VDS_V,
                drain[k] / WIDTH_UM,
                gm[k] / drain[k],
                gm[k] / gds[k] if gds[k] > 0 else float("inf"),
                gm[k] / (2 * np.pi * cgg[k]) / 1e9 if cgg[k] > 0 else float("nan"),
                vth[k],
            ])
    return rows


def inverter_table(corner, workdir):
    _, _, vdd, _ = CORNERS[corner]
    rows = []
    for supply in (vdd, RING_SUPPLY_V):
        for length in INVERTER_LENGTHS_UM:
            for wn in INVERTER_WN_UM:
                wp = INVERTER_P_TO_N * wn
                for fanout in FANOUTS:
                    rows.append([length, wn, wp, fanout, supply]
                                + inverter_delay(corner, supply, length, wn, wp, fanout, workdir))
    return rows


def inverter_delay(corner, supply, length, wn, wp, fanout, workdir):
    # A shaping inverter feeds the one under test, which drives `fanout` copies of itself.
    def inv(name, inp, out, mult=1):
        return (f"XN{name} {out} {inp} 0 0 sky130_fd_pr__nfet_01v8 W={wn} L={length} m={mult} "
                f"ad={wn * 0.29} as={wn * 0.29} pd={2 * wn + 0.58} ps={2 * wn + 0.58}\n"
                f"XP{name} {out} {inp} vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L={length} m={mult} "
                f"ad={wp * 0.29} as={wp * 0.29} pd={2 * wp + 0.58} ps={2 * wp + 0.58}\n")

    deck = header(corner) + f"vdd vdd 0 {supply}\n"
    deck += f"vin in 0 pulse(0 {supply} 0.2n 50p 50p 1.9n 4n)\n"
    deck += inv("a", "in", "x")
    deck += inv("b", "x", "y")
    deck += inv("c", "y", "z", fanout)
    deck += inv("d", "z", "w", fanout * fanout)
    half = supply / 2
    deck += f"""
.control
set num_threads=1
tran 1p 8n
meas tran tphl trig v(x) val={half} rise=1 targ v(y) val={half} fall=1
meas tran tplh trig v(x) val={half} fall=1 targ v(y) val={half} rise=1
meas tran trise trig v(y) val={0.1 * supply} rise=1 targ v(y) val={0.9 * supply} rise=1
meas tran tfall trig v(y) val={0.9 * supply} fall=1 targ v(y) val={0.1 * supply} fall=1
echo "RESULT $&tphl $&tplh $&trise $&tfall"
.endc
.end
"""
    out = run_ngspice(deck, workdir)
    for line in out.splitlines():
        if line.startswith("RESULT"):
            tphl, tplh, trise, tfall = (float(v) for v in line.split()[1:])
            return [round((tphl + tplh) / 2 * 1e12, 2), round(trise * 1e12, 2), round(tfall * 1e12, 2)]
    raise RuntimeError("inverter measurement missing")


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        handle.write("# generated by tools/sizing_tables.py from ngspice sweeps; do not edit\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([f"{v:.6g}" if isinstance(v, float) else v for v in row])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="tables")
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    with tempfile.TemporaryDirectory() as workdir:
        for corner in args.corners:
            for device in DEVICES:
                write_csv(os.path.join(args.out, f"gmid_{device}_{corner}.csv"),
                          ["l_um", "vgs_v", "vds_v", "id_per_w_a_per_um", "gm_over_id",
                           "gm_over_gds", "ft_ghz", "vth_v"],
                          gmid_table(corner, device, workdir))
            write_csv(os.path.join(args.out, f"inverter_delay_{corner}.csv"),
                      ["l_um", "wn_um", "wp_um", "fanout", "vdd_v", "tpd_ps", "tr_ps", "tf_ps"],
                      inverter_table(corner, workdir))


if __name__ == "__main__":
    main()
