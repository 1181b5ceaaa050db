# lacvt device arrays

# A unit is (name, PCell, W, L, drain, gate, source) in um; every unit is one finger.
# Dummies have every terminal on the well or substrate net.


def nmos(name, w, l, drain, gate, source):
    return (name, "nmos", w, l, drain, gate, source)


def pmos(name, w, l, drain, gate, source):
    return (name, "pmos", w, l, drain, gate, source)


def dummy(kind, w, l, net):
    return ("dummy", kind, w, l, net, net, net)


BUFFER = {
    "name": "vt0_buffer",
    "ports": ["vdd", "vss", "vbp", "inp", "inn", "out"],
    "reach": "bottom",
    "trunks": ["vdd", "vss", "vbp", "inp", "inn", "out", "cs", "mir"],
    "rows": [
        # Mirror MB3 and MB4 side by side
        {"kind": "n", "tie": "vss", "units": [
            dummy("nmos", 3, 10, "vss"),
            nmos("MB3", 3, 10, "mir", "mir", "vss"),
            nmos("MB4", 3, 10, "out", "mir", "vss"),
            dummy("nmos", 3, 10, "vss"),
        ]},
        # Input pair in its own well on cs, ABBA
        {"kind": "p", "tie": "cs", "units": [
            dummy("pmos", 10, 2, "cs"),
            pmos("MB1", 10, 2, "mir", "inp", "cs"),
            pmos("MB2", 10, 2, "out", "inn", "cs"),
            pmos("MB2", 10, 2, "out", "inn", "cs"),
            pmos("MB1", 10, 2, "mir", "inp", "cs"),
            dummy("pmos", 10, 2, "cs"),
        ]},
        # Tail, four mirror units
        {"kind": "p", "tie": "vdd", "units": [
            dummy("pmos", 6, 30, "vdd"),
            *[pmos("MB5", 6, 30, "cs", "vbp", "vdd") for _ in range(4)],
            dummy("pmos", 6, 30, "vdd"),
        ]},
    ],
}



def row(kind, tie, units):
    return {"kind": kind, "tie": tie, "units": units}


def framed(units, kind="nmos", net="vss"):
    # Put one dummy of the neighbouring unit's size at each end
    first, last = units[0], units[-1]
    return [dummy(kind, first[2], first[3], net), *units, dummy(kind, last[2], last[3], net)]


def stack(prefix, suffixes, gate, top, bottom, inner, w, fingers):
    """Series devices of a stack, top first, one suffix each, each of parallel fingers."""
    nodes = [top, *inner, bottom]
    return [[nmos(f"{prefix}{suffix}", w, 20, nodes[position], gate, nodes[position + 1]) for _ in range(fingers)]
            for position, suffix in enumerate(suffixes)]


def abba(first, second):
    """Interleave two equal lists of units as A B B A groups."""
    out = []
    for index in range(0, len(first), 2):
        out += [first[index], second[index], second[index + 1], first[index + 1]]
    return out


M1 = nmos("M1", 6, 20, "vx1", "vt0", "vss")
M2 = nmos("M2", 6, 20, "t2", "vt0", "vx1")
D1 = nmos("D1", 6, 20, "vt0", "vt0", "vss")
D2 = nmos("D2", 6, 20, "vg2", "vg2", "vss")
M3 = nmos("M3", 6, 20, "vx2", "vg2", "vss")
M4 = nmos("M4", 6, 20, "t4", "vg2", "vx2")
M4T = nmos("M4t", 4.5, 20, "t4", "vg2", "vx2")
MC1 = nmos("Mc1", 6, 20, "ncl1", "ncl1", "vx1")
MC2 = nmos("Mc2", 6, 20, "ncl2", "ncl1", "vx2")


def cell2_row(m3_slots, trim_slot=None):
    # Fourteen slots, M3 where given, the trim finger where given, M4 elsewhere
    units = [M3 if slot in m3_slots else M4T if slot == trim_slot else M4 for slot in range(14)]
    return row("n", "vss", framed(units))


amplifier_a = stack("Ma", "1234", "ncl1", "nma", "vss", ["nsa1", "nsa2", "nsa3"], 6, 4)
amplifier_b = stack("Mb", "1234", "ncl2", "nmb", "vss", ["nsb1", "nsb2", "nsb3"], 6, 4)
diodes_1 = stack("Dn1", "abcd", "ncl1", "ncl1", "vss", ["nda1", "nda2", "nda3"], 4, 4)
diodes_2 = stack("Dn2", "abcd", "ncl2", "ncl2", "vss", ["ndb1", "ndb2", "ndb3"], 4, 4)


def mirror_pair(name, drain, gate="vbp"):
    return pmos(f"{name}a", 6, 30, drain, gate, "vdd"), pmos(f"{name}b", 6, 30, drain, gate, "vdd")


P2, PC1, PC2, P4 = (mirror_pair(name, drain) for name, drain in (("P2", "nd2"), ("Pc1", "ncl1"), ("Pc2", "ncl2"), ("P4", "nd4")))
PA, PB = mirror_pair("Pa", "na", "na"), mirror_pair("Pb", "vbp_amp", "na")

CORE = {
    "name": "vt0_core",
    "ports": ["vdd", "vss", "vt0", "vbp", "vbp_amp"],
    "reach": "top",
    # vt0 sits between vss and vx1, away from vdd and vbp
    "trunks": ["vbp", "vbp_amp", "vdd", "vss", "vt0", "vx1", "vx2", "t2", "t4", "nd2", "nd4", "vg2",
               "ncl1", "ncl2", "na", "nma", "nmb", "nsa1", "nsa2", "nsa3", "nsb1", "nsb2", "nsb3",
               "nda1", "nda2", "nda3", "ndb1", "ndb2", "ndb3", "ncs", "nsu"],
    "rows": [
        # Cell 1 with M1 at the centre, then the follower diodes
        row("n", "vss", framed([M2, M2, M2, M1, M1, M2, M2, M2]) + framed([D2, D2, D1, D2, D2, D2])),
        # Clamp pair, common centroid
        row("n", "vss", framed([MC1, MC2, MC1, MC2, MC1, MC2, MC2, MC1, MC2, MC1, MC2, MC1])),
        # Cell 2 in five rows, M3 placed so that its centroid is the array's
        cell2_row({3, 10}),
        cell2_row({2, 6, 11}),
        cell2_row({3, 10}, trim_slot=6),
        cell2_row({2, 7, 11}),
        cell2_row({3, 10}),
        # Amplifier stacks, A B B A
        row("n", "vss", framed(abba(amplifier_a[0], amplifier_b[0]) + abba(amplifier_a[1], amplifier_b[1]))),
        row("n", "vss", framed(abba(amplifier_a[2], amplifier_b[2]) + abba(amplifier_a[3], amplifier_b[3]))),
        # Clamp drain diode stacks, A B B A
        row("n", "vss", framed(abba(diodes_1[0], diodes_2[0]) + abba(diodes_1[1], diodes_2[1]))),
        row("n", "vss", framed(abba(diodes_1[2], diodes_2[2]) + abba(diodes_1[3], diodes_2[3]))),
        # Cascodes, followers, current limit and start-up devices
        row("n", "vss", [
            dummy("nmos", 10, 20, "vss"),
            nmos("Mk", 10, 20, "nsu", "vt0", "vss"), nmos("Mk", 10, 20, "nsu", "vt0", "vss"),
            nmos("K2", 1, 4, "nd2", "nd2", "t2"), nmos("K4", 1, 4, "nd4", "nd2", "t4"),
            nmos("Ka", 0.5, 10, "na", "nd2", "nma"), nmos("Kb", 0.5, 10, "vbp_amp", "nd2", "nmb"),
            nmos("F1", 0.3, 10, "vdd", "nd2", "vt0"), nmos("F2", 0.3, 30, "vdd", "nd4", "vg2"),
            nmos("Mal", 1, 2, "vdd", "nd2", "vbp_amp"), nmos("Mdn", 1, 1, "ncs", "nsu", "vss"),
            nmos("Msu", 0.3, 10, "vbp_amp", "nsu", "vss"),
            dummy("nmos", 0.3, 10, "vss"),
        ]),
        # PMOS mirror, every pair symmetric about the centre
        row("p", "vdd", framed([P2[0], PC1[0], PC2[0], P4[0], PA[0], PB[0], PB[1], PA[1], P4[1], PC2[1], PC1[1], P2[1]],
                               "pmos", "vdd")),
        # Start-up PMOS
        row("p", "vdd", [
            dummy("pmos", 1, 30, "vdd"),
            pmos("Pch", 1, 30, "ncs", "vbp", "vdd"), pmos("Pk", 0.3, 20, "nsu", "ncs", "vdd"),
            pmos("Mdis", 0.5, 1, "vss", "vdd", "ncs"),
            dummy("pmos", 0.5, 1, "vdd"),
        ]),
    ],
    # (name, side in um, top plate, bottom plate)
    # Cb has its top plate on vbp: a bottom plate on vbp put 0.2 pF from vbp to the substrate
    "caps": [("Cba", 66.4, "vbp", "vdd"), ("Cbb", 66.4, "vbp", "vdd"), ("Cbc", 66.4, "vbp", "vdd"),
             ("Cs", 30, "ncs", "vss"), ("Cc1", 30, "nd2", "vt0"), ("Cc2", 30, "nd4", "vg2")],
}

PLANS = {"vt0_buffer": BUFFER, "vt0_core": CORE}
