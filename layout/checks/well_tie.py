import sys

import klayout.db as db

NWELL = (31, 0)
NBURIED = (32, 0)
ACTIVE = (1, 0)
PIMPLANT = (14, 0)
CONTACT = (6, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
CUTS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]


# magic extracts no isolbox device, so lvs never sees the net of the ring
def well_ties(path):
    """Return one sorted list of label names for each isolated p-well's ring."""
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f'{path}: expected one top cell, found {len(tops)}')
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, tops[0], []))

    def drawn(number):
        return l2n.make_polygon_layer(layout.layer(*number))

    nwell = drawn(NWELL)
    buried = drawn(NBURIED)
    tap = drawn(ACTIVE) & nwell - drawn(PIMPLANT)
    l2n.register(tap, 'tap')
    contact = drawn(CONTACT)
    metals = [drawn(number) for number in METALS]
    cuts = [drawn(number) for number in CUTS]
    l2n.connect(tap)
    l2n.connect(contact)
    l2n.connect(tap, contact)
    for index, metal in enumerate(metals):
        l2n.connect(metal)
        for purpose in (2, 25):
            text = l2n.make_text_layer(layout.layer(METALS[index][0], purpose))
            l2n.connect(metal, text)
    l2n.connect(contact, metals[0])
    for index, cut in enumerate(cuts):
        l2n.connect(cut)
        l2n.connect(metals[index], cut)
        l2n.connect(cut, metals[index + 1])
    l2n.extract_netlist()

    # an isolated well is the hole of an n-well ring over the buried layer
    rings = [db.Region(polygon) for polygon in nwell.merged().each() if polygon.holes() > 0]
    rings = [ring for ring in rings if not (ring.holes() & buried).is_empty()]
    circuit = next(l2n.netlist().each_circuit_top_down(), None)
    if circuit is None:
        raise ValueError(f'{path}: nothing to extract')
    ties = []
    for ring in rings:
        names = set()
        for net in circuit.each_net():
            shapes = l2n.shapes_of_net(net, tap, True)
            if not (shapes & ring).is_empty():
                names.add(net.name or '')
        ties.append(sorted(names))
    return ties


def main(argv):
    if len(argv) != 3:
        print('usage: well_tie.py GDS NET', file=sys.stderr)
        return 2
    path, expected = argv[1], argv[2]
    try:
        ties = well_ties(path)
    except (OSError, RuntimeError, ValueError) as error:
        print(f'well_tie: {error}', file=sys.stderr)
        return 1
    if not ties:
        print(f'well_tie: {path} holds no isolated p-well', file=sys.stderr)
        return 1
    failed = [names for names in ties if names != [expected]]
    for names in ties:
        print(f'isolated well ring on {", ".join(name or "(unlabelled)" for name in names) or "(no tap)"}')
    return 1 if failed else 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
