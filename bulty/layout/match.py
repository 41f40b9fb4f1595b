"""One-to-one mapping of layout transistors to netlist transistors.

Nets of the two netlists are named differently in general (extracted names
come from positions), so the mapping does not trust internal net names. It
colours the device/net graph (colour refinement, as netgen does): pins start
coloured by name, devices by (model, W, L); each round a device takes the
colours of its gate, its unordered source/drain pair and its bulk, and a net
takes the multiset of (device colour, role) around it. Classes that stay
ambiguous are split by pairing one member of each side and refining again.
The final mapping is checked device by device through the induced net map.
"""
from __future__ import annotations

from collections import Counter

from bulty.errors import BultyError


class MappingError(BultyError):
    """Layout and netlist transistors do not map one to one."""


def _key(d):
    return (d.model, round(d.w_um, 4), round(d.l_um, 4))


def _refine(devs_a, devs_b, nets_a, nets_b, dcol_a, dcol_b, ncol_a, ncol_b, check):
    """Refine colours of both graphs jointly until the partition stops changing.

    ``check(dcol_a, dcol_b)`` runs on the colouring before and after each round, so
    a mismatch is reported at the round it first shows, naming the device nearest to it.
    """
    table: dict = {}
    check(dcol_a, dcol_b)

    def intern(sig):
        return table.setdefault(sig, len(table))

    while True:
        n_before = len(set(dcol_a.values()) | set(dcol_b.values())) + \
            len(set(ncol_a.values()) | set(ncol_b.values()))
        new_d = []
        for devs, dcol, ncol in ((devs_a, dcol_a, ncol_a), (devs_b, dcol_b, ncol_b)):
            nd = {}
            for i, d in enumerate(devs):
                sd = tuple(sorted((ncol[d.source], ncol[d.drain])))
                nd[i] = intern(("d", dcol[i], ncol[d.gate], sd, ncol[d.bulk]))
            new_d.append(nd)
        new_n = []
        for devs, nets, nd, ncol in ((devs_a, nets_a, new_d[0], ncol_a), (devs_b, nets_b, new_d[1], ncol_b)):
            around = {n: Counter() for n in nets}
            for i, d in enumerate(devs):
                around[d.gate][(nd[i], "g")] += 1
                around[d.source][(nd[i], "sd")] += 1
                around[d.drain][(nd[i], "sd")] += 1
                around[d.bulk][(nd[i], "b")] += 1
            new_n.append({n: intern(("n", ncol[n], tuple(sorted(around[n].items())))) for n in nets})
        dcol_a, dcol_b = new_d
        ncol_a, ncol_b = new_n
        check(dcol_a, dcol_b)
        n_after = len(set(dcol_a.values()) | set(dcol_b.values())) + \
            len(set(ncol_a.values()) | set(ncol_b.values()))
        if n_after == n_before:
            return dcol_a, dcol_b, ncol_a, ncol_b


def _nets(devs):
    out = []
    for d in devs:
        for n in (d.gate, d.source, d.drain, d.bulk):
            if n not in out:
                out.append(n)
    return out


def map_devices(layout, netlist, pins, cell: str = "") -> dict[int, int]:
    """{layout index: netlist index}, one to one, or MappingError naming the device."""
    where = f"{cell}: " if cell else ""
    nets_a, nets_b = _nets(layout), _nets(netlist)
    pins = set(pins)
    ncol_a = {n: ("pin", n) if n in pins else ("net",) for n in nets_a}
    ncol_b = {n: ("pin", n) if n in pins else ("net",) for n in nets_b}
    dcol_a = {i: _key(d) for i, d in enumerate(layout)}
    dcol_b = {i: _key(d) for i, d in enumerate(netlist)}
    mapping: dict[int, int] = {}
    tag = 0

    def classes(dcol):
        out: dict = {}
        for i, c in dcol.items():
            out.setdefault(c, []).append(i)
        return out

    def check(dcol_a, dcol_b):
        classes_a, classes_b = classes(dcol_a), classes(dcol_b)
        for c, members in classes_b.items():
            have = len(classes_a.get(c, []))
            if len(members) > have:
                d = netlist[members[0]]
                names = ", ".join(netlist[i].name for i in members)
                what = f"netlist device {names}" if len(members) == 1 else f"netlist devices {names} (alike)"
                raise MappingError(
                    f"{where}{what}: {d.model} w={d.w_um:g} l={d.l_um:g} g={d.gate} "
                    f"s/d={d.source}/{d.drain} b={d.bulk}: {have} layout counterpart(s) "
                    f"for {len(members)}")
        for c, members in classes_a.items():
            have = len(classes_b.get(c, []))
            if len(members) != have:
                d = layout[members[0]]
                at = ", ".join(f"#{layout[i].index} at x={layout[i].x_um:g} y={layout[i].y_um:g} um "
                               f"g={layout[i].gate}" for i in members)
                raise MappingError(
                    f"{where}layout device(s) {at}: {d.model} w={d.w_um:g} l={d.l_um:g}: "
                    f"{have} netlist counterpart(s) for {len(members)}")

    while True:
        dcol_a, dcol_b, ncol_a, ncol_b = _refine(layout, netlist, nets_a, nets_b,
                                                 dcol_a, dcol_b, ncol_a, ncol_b, check)
        classes_a, classes_b = classes(dcol_a), classes(dcol_b)
        ambiguous = [c for c, m in classes_a.items() if len(m) > 1]
        if not ambiguous:
            break
        # split the first ambiguous class: pair its first members, refine again
        c = min(ambiguous, key=str)
        a, b = classes_a[c][0], classes_b[c][0]
        tag += 1
        dcol_a = dict(dcol_a)
        dcol_b = dict(dcol_b)
        dcol_a[a] = dcol_b[b] = ("pick", tag)
    for c, (a,) in classes_a.items():
        mapping[a] = classes_b[c][0]
    netmap = {}
    nclass_b: dict = {}
    for n, c in ncol_b.items():
        nclass_b.setdefault(c, []).append(n)
    for n, c in ncol_a.items():
        if len(nclass_b.get(c, [])) == 1:
            netmap[n] = nclass_b[c][0]
    _check(layout, netlist, pins, mapping, netmap, where)
    return mapping


def _check(layout, netlist, pins, mapping, netmap, where):
    """Every terminal of every mapped pair must agree under the one-to-one net map."""
    if sorted(mapping.values()) != list(range(len(netlist))):
        raise MappingError(f"{where}device mapping is not one to one")
    if len(set(netmap.values())) != len(netmap):
        raise MappingError(f"{where}net mapping is not one to one")
    for n, m in netmap.items():
        if (n in pins or m in pins) and n != m:
            raise MappingError(f"{where}pin {m} maps to layout net {n}")
    for a, b in mapping.items():
        la, nb = layout[a], netlist[b]
        if _key(la) != _key(nb):
            raise MappingError(f"{where}netlist device {nb.name} has no layout device of its model, W and L")
        ok = (netmap.get(la.gate) == nb.gate and netmap.get(la.bulk) == nb.bulk
              and sorted(map(str, (netmap.get(la.source), netmap.get(la.drain))))
              == sorted((nb.source, nb.drain)))
        if not ok:
            raise MappingError(f"{where}netlist device {nb.name} ({nb.model} g={nb.gate} "
                               f"s/d={nb.source}/{nb.drain} b={nb.bulk}) does not match layout "
                               f"device #{la.index} (g={la.gate} s/d={la.source}/{la.drain} b={la.bulk})")
