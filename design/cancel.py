#!/usr/bin/env python3
"""Noise-cancelling sizing of lna_core from the gm/ID tables.

Finger counts follow from gm/ID targets at the nominal currents, R_cg from
the headroom at y at the top of the calibration range, R_deg from the headroom
of M_src there, and R_cs from the cancelling condition, solved on the
low-frequency small-signal network of the core. The M_sink count is swept
against gain and noise factor.
"""

import argparse
import math
import os

import numpy as np

FINGER_W = 4.0          # um, every signal device
SOURCE_R = 50.0
LOAD_R = 50.0
SLOW_SUPPLY = 1.62
SLOW_RES = 1.175        # res_high_po at slow_hot against tt

# currents at the calibrated code, A
I_CG = 2.0e-3
I_CS = 6.0e-3
I_COMB = 3.6e-3
# top of the calibration range
CAL_TOP = 1.35

V_X = 0.6
# R_cg C_y limit: at 40 ps the tt S21 falls to about 10 dB, so the pole is
# allowed up to 2 GHz and the roll-off is taken in the band instead
Y_POLE = 80e-12
# least M_cg V_DS at slow_hot and the top code; x falls about 40 mV there
# because vb_cg is held
CG_HEADROOM = 0.2
X_DROP = 0.04

# M_src is fixed by the calibration mirrors: 40 fingers of 1.6/0.5, over R_deg
SRC_GM = 9.6e-3
SRC_GMB = 2.0e-3
SRC_GDS_OWN = 0.39e-3
# M_src V_dsat at slow_hot and the top code, from the kit's cards
SRC_VDSAT_TOP = 0.40
R_DEG_UNIT = 450.0
R_DEG_UNITS = 10


# gm/ID targets, 1/V; M_cg is held below the size that gives 45 ohm at 2.0 mA
# because its source capacitance counts against C_x. M_cs runs at a lower gm/ID
# than its noise asks for, since its gate and Miller charge are half of C_x.
GMID_CG = 13.0
GMID_CS = 10.2
GMID_SF = 8.7
SINK = 36
SINK_FINGERS = range(24, 49, 4)

# coupling networks: capacitor, gate-side bias resistor
C_CS, R_B1 = 10.0e-12, 1.4e3
C_SF, R_B3 = 1.0e-12, 12.5e3
C_SK, R_B2 = 1.5e-12, 8.33e3

# estimated wire load and drain capacitance per um of M_cg at y
C_WIRE = 20e-15
C_DRAIN_W = 0.55e-15

# res_high_po of 5.73 um width at tt: R = UNIT_HEAD + UNIT_SLOPE * l
UNIT_HEAD = 73.0
UNIT_SLOPE = 56.6
# R_cg and R_cs share one array unit
ARRAY_UNIT = 540.0

# excess channel noise of the kit's cards at these biases, fitted to .noise
GAMMA = 1.6
GAMMA_SRC = 1.9


class Table:
    def __init__(self, path):
        data = np.loadtxt(path, delimiter=",", comments="#")
        order = np.argsort(data[:, 2])
        self.data = data[order]
        with open(path) as handle:
            handle.readline()
            self.columns = handle.readline().lstrip("# ").strip().split(",")

    def at_density(self, id_w):
        """All columns at a drain current density in uA/um."""
        return {name: float(np.interp(id_w, self.data[:, 2], self.data[:, index]))
                for index, name in enumerate(self.columns)}

    def at_gmid(self, gm_id):
        """Strong-inversion side of the curve, where gm/ID falls with V_GS."""
        rows = self.data[self.data[:, 2] > 1.0]
        return self.at_density(float(np.interp(-gm_id, -rows[:, 3], rows[:, 2])))


def device(table, current, fingers, vsb=0.0):
    point = table.at_density(current / (fingers * FINGER_W) * 1e6)
    gm = point["gm_id"] * current
    # the tables hold V_SB = 0; scale gmb for a raised source
    gmb = gm * point["gmb_gm"] * math.sqrt(0.8 / (0.8 + vsb))
    return dict(fingers=fingers, gm=gm, gmb=gmb, gds=gm / point["gm_gds"],
                cgg=point["cgg_w"] * 1e-15 * fingers * FINGER_W,
                vdsat=point["vdsat"], gm_id=point["gm_id"], ft=point["ft_ghz"])


R_DEG = R_DEG_UNIT / R_DEG_UNITS
SRC_GDS = SRC_GDS_OWN / (1 + (SRC_GM + SRC_GMB + SRC_GDS_OWN) * R_DEG)


def source_noise():
    """M_src drain noise over 4kT, channel and R_deg, with the degeneration."""
    loop = 1 + SRC_GM * R_DEG
    return GAMMA_SRC * SRC_GM / loop ** 2 + (SRC_GM * R_DEG / loop) ** 2 / R_DEG


def input_resistance(cg, r_cg):
    conductance = cg["gm"] + cg["gmb"]
    return 1.0 / ((1 + conductance / cg["gds"]) / (1 / cg["gds"] + r_cg) + SRC_GDS)


def cg_nodes(cg, r_cg, source, noise, y_current=0.0):
    """v_x, v_y for a source voltage, a CG channel noise current (drain to
    source) and a current injected at y."""
    gt = cg["gm"] + cg["gmb"] + cg["gds"]
    matrix = np.array([[-1 / SOURCE_R - SRC_GDS - gt, cg["gds"]],
                       [gt, -1 / r_cg - 1 / R_B2 - cg["gds"]]])
    rhs = np.array([-source / SOURCE_R - noise, noise - y_current])
    return np.linalg.solve(matrix, rhs)


def divider(coupling, load):
    return coupling / (coupling + load)


def solve(nfet, sink_fingers, cg_fingers, cs_fingers, sf_fingers):
    cg = device(nfet, I_CG, cg_fingers, vsb=V_X)
    cs = device(nfet, I_CS, cs_fingers)
    cas = device(nfet, I_CS, cs_fingers, vsb=0.4)
    sf = device(nfet, I_COMB, sf_fingers, vsb=0.5)
    sink = device(nfet, I_COMB, sink_fingers)

    c_y = sink["cgg"] + C_DRAIN_W * cg_fingers * FINGER_W + C_WIRE
    r_cg = min(Y_POLE / c_y,
               (SLOW_SUPPLY - V_X + X_DROP - CG_HEADROOM) / (CAL_TOP * I_CG * SLOW_RES))

    a_cs = divider(C_CS, cs["cgg"])
    a_sk = divider(C_SK, sink["cgg"])
    # the follower bootstraps most of its own gate capacitance
    a_sf = divider(C_SF, sf["cgg"] * 0.3)
    g_out = sf["gm"] + sf["gmb"] + sf["gds"] + sink["gds"] + 1 / LOAD_R
    r_out_cas = (cas["gm"] + cas["gmb"]) / (cas["gds"] * cs["gds"])

    x_noise, y_noise = cg_nodes(cg, r_cg, 0.0, 1.0)
    r_z = -sink["gm"] * a_sk * y_noise / (sf["gm"] * a_sf * cs["gm"] * a_cs * x_noise)
    r_cs = 1 / (1 / r_z - 1 / R_B3 - 1 / r_out_cas)

    def output(v_x, v_y):
        v_z = -cs["gm"] * a_cs * r_z * v_x
        return (sf["gm"] * a_sf * v_z - sink["gm"] * a_sk * v_y) / g_out

    x_signal, y_signal = cg_nodes(cg, r_cg, 1.0, 0.0)
    out = output(x_signal, y_signal)
    cs_path = -sf["gm"] * a_sf * cs["gm"] * a_cs * r_z * x_signal / g_out
    s21 = 2 * out

    # output noise densities over 4kT, referred to the source's own
    source = SOURCE_R * out ** 2
    # M_src noise enters x like the source's Norton current
    terms = {"M_src": source_noise() * (SOURCE_R * out) ** 2 / source}
    terms["M_cs"] = GAMMA * cs["gm"] * (sf["gm"] * a_sf * r_z / g_out) ** 2 / source
    terms["R_cs"] = (1 / r_cs) * (sf["gm"] * a_sf * r_z / g_out) ** 2 / source
    # R_cg noise current injected at y
    x_r, y_r = cg_nodes(cg, r_cg, 0.0, 0.0, y_current=1.0)
    terms["R_cg"] = (1 / r_cg) * output(x_r, y_r) ** 2 / source
    terms["M_sf"] = GAMMA * sf["gm"] / g_out ** 2 / source
    terms["M_sink"] = GAMMA * sink["gm"] / g_out ** 2 / source
    excess = sum(terms.values())

    return dict(cg=cg, cs=cs, cas=cas, sf=sf, sink=sink, r_cg=r_cg, r_cs=r_cs,
                c_y=c_y, s21=s21, cs_path=cs_path, out=out, terms=terms,
                nf=10 * math.log10(1 + excess), r_in=input_resistance(cg, r_cg),
                alpha=sink["gm"] / sf["gm"], y_gain=y_signal / x_signal)


def fingers_for(table, current, gm_id, multiple=1):
    point = table.at_gmid(gm_id)
    count = current * 1e6 / (point["id_w"] * FINGER_W)
    return max(multiple, int(round(count / multiple)) * multiple)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--tables", default="build/gmid")
    parser.add_argument("--corner", default="tt_27c")
    args = parser.parse_args()

    path = os.path.join(args.tables, f"nfet_01v8_l0.15_{args.corner}.csv")
    if not os.path.exists(path):
        raise SystemExit(f"no table {path}, run design/gmid.py first")
    nfet = Table(path)

    cg_fingers = fingers_for(nfet, I_CG, GMID_CG, multiple=4)
    cs_fingers = fingers_for(nfet, I_CS, GMID_CS)
    sf_fingers = fingers_for(nfet, I_COMB, GMID_SF, multiple=2)

    designs = [solve(nfet, n, cg_fingers, cs_fingers, sf_fingers) for n in SINK_FINGERS]
    best = solve(nfet, SINK, cg_fingers, cs_fingers, sf_fingers)

    print(f"corner {args.corner}")
    print(f"{'device':8s}{'fingers':>8s}{'gm mS':>8s}{'gm/ID':>7s}{'Vdsat':>7s}{'fT GHz':>8s}{'Cgg fF':>8s}")
    for name in ("cg", "cs", "cas", "sf", "sink"):
        part = best[name]
        print(f"M_{name:6s}{part['fingers']:8d}{part['gm'] * 1e3:8.1f}{part['gm_id']:7.1f}"
              f"{part['vdsat']:7.3f}{part['ft']:8.1f}{part['cgg'] * 1e15:8.0f}")
    unit = ARRAY_UNIT
    if unit / 2 > best["r_cg"]:
        raise SystemExit(f"array unit {unit:.0f} ohm gives R_cg over the {best['r_cg']:.0f} ohm limit")
    # fewer units than the solution asks for: the simulated noise optimum
    # sits on the side of a larger R_cs
    cs_units = max(1, math.floor(unit / best["r_cs"]))
    print(f"resistor array: unit {unit:.0f} ohm (res_high_po w=5.73 l={(unit - UNIT_HEAD) / UNIT_SLOPE:.2f}), "
          f"R_cg 2 units {unit / 2:.0f} ohm, R_cs {cs_units} units {unit / cs_units:.0f} ohm")
    top = CAL_TOP * I_CG * SLOW_RES
    print(f"R_deg {R_DEG:.0f} ohm as {R_DEG_UNITS} units of {R_DEG_UNIT:.0f} ohm "
          f"(res_high_po w=5.73 l={(R_DEG_UNIT - UNIT_HEAD) / UNIT_SLOPE:.2f}), "
          f"x needs {SRC_VDSAT_TOP + top * R_DEG:.3f} V at slow_hot and {CAL_TOP * I_CG * 1e3:.1f} mA")
    print(f"R_cg {best['r_cg']:.0f} ohm, C_y {best['c_y'] * 1e15:.0f} fF, "
          f"R_cg C_y {best['r_cg'] * best['c_y'] * 1e12:.1f} ps")
    print(f"R_cs {best['r_cs']:.1f} ohm, alpha {best['alpha']:.3f}, "
          f"y/x {best['y_gain']:.2f}, R_in {best['r_in']:.1f} ohm")
    print(f"S21 {20 * math.log10(abs(best['s21'])):.2f} dB "
          f"(CS path {abs(best['cs_path']) / abs(best['out']) * 100:.0f} % of the output)")
    print("noise F - 1: " + ", ".join(f"{name} {value:.2f}" for name, value in best["terms"].items())
          + f", NF {best['nf']:.2f} dB without bias resistors and residue")
    print("\nM_sink fingers against S21 and NF")
    for design in designs:
        print(f"  {design['sink']['fingers']:3d}  R_cg {design['r_cg']:5.0f}  R_cs {design['r_cs']:6.1f}"
              f"  S21 {20 * math.log10(abs(design['s21'])):5.2f} dB  NF {design['nf']:4.2f} dB")


if __name__ == "__main__":
    main()
