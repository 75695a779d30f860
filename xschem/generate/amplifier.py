"""Writes the annbuf_ota and annbuf_bias schematics and symbols. Sizes live in P; run it after changing one."""

import sys
from pathlib import Path

from sheet import Sheet, symbol

P = dict(
    tail_w='64u',
    tail_l='0.5u',
    tail_ng=8,
    pair_w='128u',
    pair_l='0.5u',
    pair_ng=16,
    fold_w='40u',
    fold_l='0.8u',
    fold_ng=4,
    ncas_w='64u',
    ncas_l='0.5u',
    ncas_ng=8,
    mir_w='16u',
    mir_l='0.5u',
    mir_ng=2,
    pcas_w='32u',
    pcas_l='0.5u',
    pcas_ng=4,
    cout='34u',
    ref_w='25.6u',
    ref_l='0.5u',
    ref_ng=4,
    big_w='102.4u',
    big_ng=16,
    r_l='24.5u',
    nm_w='8u',
    nm_l='4u',
    t_mult=2,
    f_mult=1,
    mu1_l='20u',
    mu2_w='4u',
    sw_tp='8u',
    sw_tn='4u',
    sw_fn='4u',
    ncr_ng=2,
    rc_l='36u',
    pcr_ng=1,
    pct_w='1u',
    pct_l='1u',
    rep_c_w='12.8u',
    rep_f_w='8.8u',
    ds_n_w='2.65u',
)
outdir = sys.argv[1] if len(sys.argv) > 1 else str(Path(__file__).resolve().parent.parent)


def um(v):
    return float(v.rstrip("u"))


def fmt(v):
    return f"{round(v, 3):g}u"


# replicas follow the core devices
P.setdefault("rep_t_w", fmt(um(P["tail_w"]) / 5))
P.setdefault("rep_p_w", fmt(um(P["ref_w"]) / 2))
P.setdefault("rep_f_w", fmt(um(P["fold_w"]) / 5))
P.setdefault("qs_n_w", fmt(um(P["fold_w"]) / 10))
P.setdefault("ds_n_w", "2u")
P.setdefault("ds_n_l", "8u")
P.setdefault("rep_c_w", fmt(um(P["ncas_w"]) / 10))
P.setdefault("ncr_w", fmt(um(P["ncas_w"]) / 5))
P.setdefault("pcr_w", fmt(um(P["pcas_w"]) / 5))
P.setdefault("cs_p_w", fmt(um(P["tail_w"]) / 10))

SW_N, SW_P = "0.5u", "1u"
MIN_L = "0.13u"


def gate_switches(s, x, y, tail, fold, nbias=False):
    """Local speed inverter and gate switches of the switched legs."""
    s.text(x, y - 80, "speed inverter and leg gate switches", 0.3)
    s.mos(x, y, "pmos", "MI1", "speedb", "speed", "vdd", "vdd", "1u", MIN_L, note="minimum size, drives gates only")
    s.mos(x, y + 200, "nmos", "MI2", "speedb", "speed", "vss", "vss", "0.5u", MIN_L, note="minimum size")
    x += 260
    if tail:
        s.mos(x, y, "pmos", "MS1", "tail_sw", "speedb", "vbp_tail", "vdd", P["sw_tp"], MIN_L,
              note="wide, a narrow switch left a 40 ns tail on every step")
        s.mos(x, y + 400, "nmos", "MS7", "tail_sw", "speed", "vbp_tail", "vss", P["sw_tn"], MIN_L,
              note="helps MS1 at ss cold")
        s.mos(x, y + 200, "pmos", "MS2", "tail_sw", "speed", "vdd", "vdd", SW_N, MIN_L, note="parks legs at vdd")
        x += 260
    if fold:
        s.mos(x, y, "nmos", "MS3", "fold_sw", "speed", "vbn_fold", "vss", P["sw_fn"], MIN_L, note="passes vbn_fold")
        s.mos(x, y + 200, "nmos", "MS4", "fold_sw", "speedb", "vss", "vss", SW_N, MIN_L, note="parks legs at vss")
        x += 260
    if nbias:
        s.mos(x, y, "nmos", "MS5", "nbias_sw", "speed", "nbias", "vss", P["sw_fn"], MIN_L, note="passes nbias")
        s.mos(x, y + 200, "nmos", "MS6", "nbias_sw", "speedb", "vss", "vss", SW_N, MIN_L, note="parks legs at vss")


def ota():
    s = Sheet("annbuf_ota")
    ports = [("vdd", "inout"), ("vss", "inout"), ("inp", "in"), ("inm", "in"), ("out", "out"), ("speed", "in"),
             ("vbp_tail", "in"), ("vbn_fold", "in"), ("vbn_casc", "in"), ("vbp_casc", "in"),
             ("foldl", "inout"), ("foldr", "inout")]
    for i, (name, d) in enumerate(ports):
        s.port(-400, -600 + 40 * i, {"in": "ipin", "out": "opin", "inout": "iopin"}[d], name)

    s.text(0, -700, "tail, 1 fixed leg and 3 switched legs", 0.3)
    for k in range(4):
        s.mos(260 * k, -600, "pmos", f"MT{k}", "tail", "vbp_tail" if k == 0 else "tail_sw", "vdd", "vdd",
              P["tail_w"], P["tail_l"], P["tail_ng"],
              note="25 uA leg at the pair density" if k == 0 else None)

    s.text(0, -420, "input pair, bulk on its own source", 0.3)
    s.mos(0, -330, "pmos", "M1", "foldl", "inp", "tail", "tail", P["pair_w"], P["pair_l"], P["pair_ng"],
          note="gm/ID 20 at 50 uA, near weak inversion for headroom")
    s.mos(260, -330, "pmos", "M2", "foldr", "inm", "tail", "tail", P["pair_w"], P["pair_l"], P["pair_ng"], note="same as M1")

    s.text(0, -150, "folding sources, 1 fixed leg and 3 switched legs a side", 0.3)
    for side, node, x0 in (("L", "foldl", 0), ("R", "foldr", 1100)):
        for k in range(4):
            s.mos(x0 + 260 * k, 0, "nmos", f"MF{side}{k}", node, "vbn_fold" if k == 0 else "fold_sw", "vss", "vss",
                  P["fold_w"], P["fold_l"], P["fold_ng"],
                  note={"L": "25 uA leg, area for about 1 mV input sigma", "R": "same as MFL0"}[side] if k == 0 else None)

    s.text(0, 170, "NMOS cascodes", 0.3)
    s.mos(0, 250, "nmos", "MCL", "mirg", "vbn_casc", "foldl", "vss", P["ncas_w"], P["ncas_l"], P["ncas_ng"],
          note="gm/ID 23, short L keeps the folding pole high")
    s.mos(260, 250, "nmos", "MCR", "out", "vbn_casc", "foldr", "vss", P["ncas_w"], P["ncas_l"], P["ncas_ng"], note="same as MCL")

    s.text(600, -700, "low-voltage cascode mirror", 0.3)
    s.mos(1100, -600, "pmos", "MML", "srcl", "mirg", "vdd", "vdd", P["mir_w"], P["mir_l"], P["mir_ng"],
          note="gm/ID 8 keeps the mirror pole high")
    s.mos(1360, -600, "pmos", "MMR", "srcr", "mirg", "vdd", "vdd", P["mir_w"], P["mir_l"], P["mir_ng"], note="same as MML")
    s.mos(1100, -330, "pmos", "MQL", "mirg", "vbp_casc", "srcl", "vdd", P["pcas_w"], P["pcas_l"], P["pcas_ng"],
          note="gm/ID 11 at 50 uA")
    s.mos(1360, -330, "pmos", "MQR", "out", "vbp_casc", "srcr", "vdd", P["pcas_w"], P["pcas_l"], P["pcas_ng"], note="same as MQL")

    s.text(1700, -420, "own output capacitor", 0.3)
    s.cmim(1800, -330, "C1", "out", "vss", P["cout"], P["cout"], note="1.7 pF, keeps 60 degrees with the switch open at ff 105 C")

    gate_switches(s, 0, 500, tail=True, fold=True)

    s.text(1100, 420, "wire-load estimates", 0.3)
    loads = [("CW1", "foldl", "5f"), ("CW2", "foldr", "5f"), ("CW3", "out", "10f"), ("CW4", "mirg", "5f"),
             ("CW5", "tail", "5f"), ("CW6", "inm", "5f"), ("CW7", "inp", "5f"), ("CW8", "srcl", "2f"),
             ("CW9", "srcr", "2f")]
    for i, (name, net, value) in enumerate(loads):
        s.wire_load(1100 + 160 * i, 520, name, net, value)
    s.write(f"{outdir}/annbuf_ota.sch")
    symbol(f"{outdir}/annbuf_ota.sym", ports)


def bias():
    s = Sheet("annbuf_bias")
    ports = [("vdd", "inout"), ("vss", "inout"), ("speed", "in"), ("vbp_tail", "out"), ("vbn_fold", "out"),
             ("vbn_casc", "out"), ("vbp_casc", "out"), ("vbp_dac", "out")]
    for i, (name, d) in enumerate(ports):
        s.port(-400, -600 + 40 * i, {"in": "ipin", "out": "opin", "inout": "iopin"}[d], name)

    s.text(0, -700, "beta multiplier, PMOS reference", 0.3)
    s.mos(0, -600, "pmos", "MP1", "pbias", "pbias", "vdd", "vdd", P["ref_w"], P["ref_l"], P["ref_ng"],
          note="10 uA at the pair density")
    s.rppd(260, -660, "R1", "vdd", "rsrc", "vss", "1u", P["r_l"], note="sets gm of the reference, about 6.4 kOhm")
    s.mos(260, -450, "pmos", "MP2", "nbias", "pbias", "rsrc", "rsrc", P["big_w"], P["ref_l"], P["big_ng"],
          note="K = 4, bulk on its source")
    s.mos(0, -100, "nmos", "MN1", "nmid", "nbias", "vss", "vss", P["nm_w"], P["nm_l"], note="long L for equal currents")
    s.mos(0, -300, "nmos", "MN3", "pbias", "ncg", "nmid", "vss", "8u", "0.5u",
          note="cascode, keeps vdd off the MN1 drain")
    s.mos(260, -100, "nmos", "MN2", "nbias", "nbias", "vss", "vss", P["nm_w"], P["nm_l"], note="same as MN1")
    s.mos(600, -100, "pmos", "MK1", "ncg", "pbias", "vdd", "vdd", fmt(um(P["ref_w"]) / 4), P["ref_l"], note="a quarter of MP1")
    s.mos(600, 100, "nmos", "MK2", "ncg", "ncg", "vss", "vss", "0.5u", "8u", note="strong inversion, 0.6 to 0.8 V")

    s.text(600, -700, "start-up", 0.3)
    s.mos(600, -600, "pmos", "MU1", "start", "vss", "vdd", "vdd", "0.3u", P["mu1_l"], note="weak pull-up, under 1 uA")
    s.mos(600, -350, "nmos", "MU2", "start", "nbias", "vss", "vss", P["mu2_w"], "0.5u", note="holds start low when running")
    s.mos(860, -350, "nmos", "MU3", "pbias", "start", "vss", "vss", "0.5u", "0.5u", note="kicks pbias down from zero current")

    s.text(1200, -700, "tail and folding gate lines", 0.3)
    s.mos(1200, -600, "pmos", "MBT", "vbp_tail", "vbp_tail", "vdd", "vdd", fmt(um(P["rep_t_w"]) * P["t_mult"]), P["tail_l"],
          ng=P["t_mult"], note=f"tail leg density, {5 * P['t_mult']} uA for a stiff line")
    s.mos(1200, -350, "nmos", "MNC", "vbp_tail", "ncg", "ntail", "vss", "8u", "0.5u", note="same as MN3")
    s.mos(1200, -100, "nmos", "MNT", "ntail", "nbias", "vss", "vss", fmt(um(P["nm_w"]) / 2 * P["t_mult"]), P["nm_l"],
          note="mirrors MN2 at 10 uA")
    s.mos(1460, -600, "pmos", "MPF", "vbn_fold", "vbp_tail", "vdd", "vdd", fmt(um(P["rep_t_w"]) * P["f_mult"]), P["tail_l"],
          ng=P["f_mult"], note="tail leg copy, so folding tracks the tail")
    s.mos(1460, -350, "nmos", "MBC", "vbn_fold", "vbn_casc", "nfold", "vss", fmt(um(P["rep_c_w"]) * P["f_mult"]), P["ncas_l"],
          ng=P["f_mult"], note="holds MBF at the folding VDS")
    s.mos(1460, -100, "nmos", "MBF", "nfold", "vbn_fold", "vss", "vss", fmt(um(P["rep_f_w"]) * P["f_mult"]), P["fold_l"],
          ng=P["f_mult"], note=f"folding leg density, {5 * P['f_mult']} uA")

    s.text(0, 200, "NMOS cascode line, replica at the cascode density", 0.3)
    for k in range(4):
        s.mos(260 * k, 300, "pmos", f"MCS{k}", "vbn_casc", "vbp_tail" if k == 0 else "tail_sw", "vdd", "vdd",
              P["cs_p_w"], P["tail_l"], note="2.5 uA leg" if k == 0 else None)
    s.mos(1100, 550, "nmos", "MCR", "vbn_casc", "vbn_casc", "ncas", "vss", P["ncr_w"], P["ncas_l"], P["ncr_ng"],
          note="NMOS cascode at 1/5 scale")
    s.rppd(1360, 580, "R2", "ncas", "nseg1", "vss", "1u", P["rc_l"], note="I R is PTAT like the saturation voltage")
    s.rppd(1560, 580, "R3", "nseg1", "nseg2", "vss", "1u", P["rc_l"])
    s.rppd(1760, 580, "R4", "nseg2", "nseg3", "vss", "1u", P["rc_l"])
    s.rppd(1960, 580, "R5", "nseg3", "vss", "vss", "1u", P["rc_l"])
    s.mos(1360, 850, "nmos", "MCB", "nseg1", "speed", "vss", "vss", "2u", MIN_L,
          note="fast range shorts R3 to R5, so I R stays put")

    s.text(0, 1000, "PMOS cascode line", 0.3)
    s.mos(1100, 1100, "pmos", "MQT", "pcas", "vbp_casc", "vdd", "vdd", P["pct_w"], P["pct_l"],
          note="sets VSD of the mirror")
    s.mos(1100, 1350, "pmos", "MQR", "vbp_casc", "vbp_casc", "pcas", "vdd", P["pcr_w"], P["pcas_l"], P["pcr_ng"],
          note="PMOS cascode at 1/5 scale")
    for k in range(4):
        s.mos(260 * k, 1350, "nmos", f"MQS{k}", "vbp_casc", "vbn_fold" if k == 0 else "fold_sw", "vss", "vss",
              P["qs_n_w"], P["fold_l"], note="2.5 uA leg" if k == 0 else None)

    s.text(0, 1550, "DAC reference, sixteen unit devices", 0.3)
    for k in range(16):
        s.mos(260 * (k % 8), 1650 + 250 * (k // 8), "pmos", f"MD{k}", "vbp_dac", "vbp_dac", "vdd", "vdd", "0.5u", "4u",
              note="DAC unit, 16 Iu" if k == 0 else None)
    for k in range(4):
        s.mos(260 * k, 2150, "nmos", f"MDS{k}", "vbp_dac", "nbias" if k == 0 else "nbias_sw", "vss", "vss",
              P["ds_n_w"], P["ds_n_l"], note="4 Iu leg, sets a 10 mV span at ss cold" if k == 0 else None)

    gate_switches(s, 0, 2500, tail=True, fold=True, nbias=True)

    s.text(1200, 2450, "wire-load estimates", 0.3)
    loads = [("CW1", "vbp_tail", "20f"), ("CW2", "vbn_fold", "20f"), ("CW3", "vbn_casc", "20f"),
             ("CW4", "vbp_casc", "20f"), ("CW5", "vbp_dac", "20f"), ("CW6", "pbias", "5f"), ("CW7", "nbias", "5f")]
    for i, (name, net, value) in enumerate(loads):
        s.wire_load(1200 + 160 * i, 2550, name, net, value)
    s.write(f"{outdir}/annbuf_bias.sch")
    symbol(f"{outdir}/annbuf_bias.sym", ports)


ota()
bias()
