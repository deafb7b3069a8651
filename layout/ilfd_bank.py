import os
import sys

import klayout.db as db

kit = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout', 'python')
sys.path += [kit, os.path.join(kit, 'pycell4klayout-api', 'source', 'python')]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

layout = db.Layout()
layout.technology_name = 'sg13g2'
top = layout.create_cell('ilfd_bank')

numbers = dict(activ=(1, 0), poly=(5, 0), cont=(6, 0), nwell=(31, 0), m1=(8, 0), v1=(19, 0), m2=(10, 0),
               v2=(29, 0), m3=(30, 0), v3=(49, 0), m4=(50, 0), v4=(66, 0), m5=(67, 0), tv1=(125, 0), tm1=(126, 0))
layers = {name: layout.layer(*number) for name, number in numbers.items()}
metals = ['m1', 'm2', 'm3', 'm4', 'm5', 'tm1']
cuts = ['v1', 'v2', 'v3', 'v4', 'tv1']
for name in metals:
    layers[name + 'pin'] = layout.layer(numbers[name][0], 2)


# drawing primitives

def pcell(name, **params):
    return layout.create_cell(name, 'SG13_dev', {key: str(value) for key, value in params.items()})


def place(child, x, y, rotation=0, mirror=False, parent=top):
    parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(rotation, mirror, x, y)))


def box(layer, x1, y1, x2, y2, cell=top):
    cell.shapes(layers[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(layer, width, *points, cell=top):
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half, cell=cell)


def via(x, y, lower, upper, count=1, cell=top, enclosure_m1=0.105):
    for index in range(metals.index(lower), metals.index(upper)):
        below, above, cut = metals[index], metals[index + 1], cuts[index]
        size, space, enclosure = (0.42, 0.42, 0.1) if cut == 'tv1' else (0.19, 0.22, 0.105)
        if below == 'm1':
            enclosure = enclosure_m1
        span = count * size + (count - 1) * space
        for column in range(count):
            for row in range(count):
                left = x - span / 2 + column * (size + space)
                bottom = y - span / 2 + row * (size + space)
                box(cut, left, bottom, left + size, bottom + size, cell=cell)
        half = span / 2 + enclosure
        box(below, x - half, y - half, x + half, y + half, cell=cell)
        half = 0.82 if above == 'tm1' else span / 2 + 0.105
        box(above, x - half, y - half, x + half, y + half, cell=cell)


def label(layer, name, x1, y1, x2, y2):
    box(layer, x1, y1, x2, y2)
    box(layer + 'pin', x1, y1, x2, y2)
    top.shapes(layers[layer + 'pin']).insert(db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def extent(cell, layer):
    index = layout.find_layer(*numbers[layer])
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return sorted((shape.bbox().to_dtype(layout.dbu) for shape in region.each()), key=lambda b: b.left)


# bank switch: fingers joined by a poly ring, alternate strips to the two plates,
# drawn unrotated here and placed turned by 90 degrees so that the plates leave left and right
def switch_cell(name, width, fingers):
    cell = layout.create_cell(name)
    device = pcell('nmos', w=f'{width}u', l='0.13u', ng=fingers)
    place(device, 0, 0, parent=cell)
    finger = width / fingers
    active = extent(device, 'activ')[0]
    strips = extent(device, 'm1')
    gates = extent(device, 'poly')
    right = active.right
    box('poly', gates[0].left, finger + 0.10, right + 0.52, finger + 0.40, cell=cell)
    box('poly', gates[0].left, -0.40, right + 0.52, -0.10, cell=cell)
    box('poly', right + 0.20, -0.40, right + 0.52, finger + 0.40, cell=cell)
    box('cont', right + 0.28, finger / 2 - 0.08, right + 0.44, finger / 2 + 0.08, cell=cell)
    box('m1', right + 0.23, finger / 2 - 0.2, right + 0.80, finger / 2 + 0.2, cell=cell)
    via(right + 0.55, finger / 2, 'm1', 'm2', cell=cell)
    for index, strip in enumerate(strips):
        if index % 2 == 0:
            box('m1', strip.left, finger, strip.right, finger + 0.95, cell=cell)
        else:
            box('m1', strip.left, -0.95, strip.right, 0, cell=cell)
    box('m1', strips[0].left, finger + 0.55, strips[-1].right, finger + 0.95, cell=cell)
    box('m1', strips[0].left, -0.95, strips[-1].right, -0.55, cell=cell)
    return cell, finger, right


# varactor: gate contacted above, strips left long for the shared bias bar below
def varactor_cell(name, width):
    cell = layout.create_cell(name)
    device = pcell('nmos', w=f'{width}u', l='0.5u', ng=2)
    place(device, 0, 0, parent=cell)
    finger = width / 2
    gates = extent(device, 'poly')
    for strip in extent(device, 'm1'):
        box('m1', strip.left, -0.45, strip.right, 0, cell=cell)
    box('poly', gates[0].left, finger + 0.10, gates[-1].right, finger + 0.62, cell=cell)
    for gate in gates:
        centre = (gate.left + gate.right) / 2
        box('cont', centre - 0.08, finger + 0.28, centre + 0.08, finger + 0.44, cell=cell)
    box('m1', gates[0].left, finger + 0.18, gates[-1].right, finger + 0.58, cell=cell)
    return cell, finger


# pull-down and pull-up of one plate, gate pads above, drain pad on the plate wire
def pulldown_cell():
    cell = layout.create_cell('pulldown')
    place(pcell('nmos', w='0.5u', l='0.13u', ng=1), 0, 0, parent=cell)
    box('poly', 0.255, 0.62, 0.555, 1.03, cell=cell)
    box('cont', 0.325, 0.76, 0.485, 0.92, cell=cell)
    box('m1', 0.20, 0.69, 0.61, 0.99, cell=cell)
    via(0.405, 0.84, 'm1', 'm2', cell=cell, enclosure_m1=0.05)
    box('m1', 0.58, -1.6, 0.74, 0, cell=cell)
    via(0.66, -1.6, 'm1', 'm2', cell=cell)
    box('m1', 0.07, -0.7, 0.23, 0, cell=cell)
    box('m1', -1.2, -0.9, 0.35, -0.5, cell=cell)
    place(pcell('ptap1', w='0.8u', l='0.8u'), -1.6, -1.1, parent=cell)
    via(-1.2, -0.7, 'm1', 'm3', cell=cell)
    return cell


def pullup_cell():
    cell = layout.create_cell('pullup')
    place(pcell('pmos', w='0.15u', l='1u', ng=1), 0, 0, parent=cell)
    box('poly', 0.57, 0.38, 1.17, 0.83, cell=cell)
    box('cont', 0.79, 0.54, 0.95, 0.70, cell=cell)
    box('m1', 0.67, 0.475, 1.07, 0.765, cell=cell)
    via(0.87, 0.62, 'm1', 'm2', cell=cell, enclosure_m1=0.05)
    box('m1', 1.51, -1.82, 1.67, 0.28, cell=cell)
    via(1.59, -1.82, 'm1', 'm2', cell=cell)
    box('m1', 0.07, -0.92, 0.23, 0.28, cell=cell)
    via(0.15, -0.92, 'm1', 'm3', cell=cell)
    return cell


# floorplan: the axis is x = 0, outp on the left and outn on the right, the core above
edge = 20.0              # inner edge of the capacitor columns
gap = 2.6                # between capacitors of a column
y = 2.0
rows = {}
for name, size in [('cap0', 3.77), ('cap1', 5.09), ('cap2', 7.1), ('cap3', 9.95), ('coupleb', 9.1),
                   ('couplea', 9.1)]:
    rows[name] = (y, y + size, size)
    y += size + gap

# The fixed capacitor keeps the top of its 19.24 um slot, so that the vss plane,
# the bypass capacitors and the supply spines stay where they are at any size.
FIXED = 17.46
rows['fixed'] = (y + 19.24 - FIXED, y + 19.24, FIXED)
top_edge = rows['fixed'][1] + 1.65

# capacitor columns, top plates on the tank
for side in (-1, 1):
    for name, (bottom, _, size) in rows.items():
        cap = pcell('cmim', w=f'{size}u', l=f'{size}u')
        left = -edge - size if side < 0 else edge
        place(cap, left, bottom)
    trunk = (-edge - 3.08, -edge + 0.22) if side < 0 else (edge - 0.22, edge + 3.08)
    box('tm1', trunk[0], rows['cap0'][0] + 0.22, trunk[1], top_edge)

label('tm1', 'outp', -edge - 3.08, top_edge - 1.0, -edge + 0.22, top_edge)
label('tm1', 'outn', edge - 0.22, top_edge - 1.0, edge + 3.08, top_edge)

# bank switches on the axis
bits = []
for bit, (width, fingers) in enumerate([(3.6, 1), (6.4, 1), (12.8, 5), (25.6, 5)]):
    bottom, ceiling, _ = rows[f'cap{bit}']
    row = (bottom + ceiling) / 2
    cell, finger, length = switch_cell(f'switch{bit}', width, fingers)
    place(cell, finger / 2, row - length / 2, rotation=1)
    gate_y = row + length / 2 + 0.55
    band_y = row + 2.44
    plate_x = finger / 2 + 0.75
    bits.append((bit, row, gate_y, band_y, plate_x))


# plate pull-downs and pull-ups beside each switch, mirrored for the n side
pulldown = pulldown_cell()
pullup = pullup_cell()
band_x = [-1.4, -0.7, 0.7, 1.4]
pulldown_x = 12.0
pullup_x = 17.6
vss_x = 13.2
vdd_x = 17.45
plate_stack_x = edge - 0.8

for bit, row, gate_y, band_y, plate_x in bits:
    wire('m2', 0.4, (0, gate_y), (0, band_y))
    wire('m2', 0.4, (-pullup_x + 0.6, band_y), (pullup_x - 0.6, band_y))
    via(band_x[bit], band_y, 'm2', 'm4')
    wire('m4', 0.3, (band_x[bit], 0), (band_x[bit], band_y))
    for side in (-1, 1):
        via(side * plate_x, row, 'm1', 'm2')
        wire('m2', 0.4, (side * plate_x, row), (side * plate_stack_x, row))
        via(side * plate_stack_x, row, 'm2', 'm5')
        place(pulldown, side * pulldown_x, row + 1.6, rotation=0 if side < 0 else 2, mirror=side > 0)
        place(pullup, side * pullup_x, row + 1.82, rotation=0 if side < 0 else 2, mirror=side > 0)

# n wells of the pull-ups with their taps
well_bottom = bits[0][1] + 1.3
well_top = bits[3][1] + 2.9
for side in (-1, 1):
    box('nwell', side * 18.3, well_bottom, side * 15.2, well_top)
    for tap_y in (bits[0][1] + 4.2, bits[2][1] + 5.8):
        place(pcell('ntap1', w='1u', l='1u'), side * 17.45 - 0.5, tap_y)
        via(side * vdd_x, tap_y + 0.5, 'm1', 'm3')

# isolated p-well of the varactors, ring on vdd, bulk tie on varbias
well_x = 9.8
well_y = 39.5
well_height = 5.9
place(pcell('isolbox', l=f'{2 * well_x + 2.1:.2f}u', w=f'{well_height + 2.1:.2f}u', cont_ring='O'),
      -well_x, well_y)
place(pcell('ptap1', w=f'{2 * (well_x - 0.7):.2f}u', l='0.5u'), -well_x + 0.7, well_y + 0.7)
bar_y = well_y + 1.7
box('m1', -well_x + 0.8, well_y + 0.82, well_x - 0.8, well_y + 1.9)
device_y = well_y + 2.35

varactors = {}
for name, width, centre in [('dir', 4.9, 2.0), ('offa', 3.1, 5.0), ('offb', 3.1, 8.0)]:
    cell, finger = varactor_cell(f'var{name}', width)
    pad_y = device_y + finger + 0.38
    for side in (-1, 1):
        place(cell, side * centre - 1.03, device_y)
    varactors[name] = (centre, pad_y)

# gate of the direct varactor from the tank's top metal
dir_x, dir_y = varactors['dir']
branch_y = rows['couplea'][0] + 1.62
for side in (-1, 1):
    via(side * dir_x, dir_y, 'm1', 'tm1', enclosure_m1=0.05)
    wire('tm1', 1.64, (side * (edge - 0.22), branch_y), (side * dir_x, branch_y), (side * dir_x, dir_y))

# offset varactor gates from the couplers' bottom plates
offa_x, offa_y = varactors['offa']
offb_x, offb_y = varactors['offb']
tab_a = rows['couplea'][0] - 0.3
for side in (-1, 1):
    via(side * offa_x, offa_y, 'm1', 'm5', enclosure_m1=0.05)
    via(side * offb_x, offb_y, 'm1', 'm5', enclosure_m1=0.05)
    wire('m5', 0.6, (side * (edge - 0.6), tab_a), (side * offa_x, tab_a), (side * offa_x, offa_y))
    wire('m5', 0.6, (side * (edge - 0.6), offb_y), (side * offb_x, offb_y))

# resistor block: feeds in mirrored triples, the ladder and the bias resistor between them
pitch = 1.35
resistor_y = 47.8
feed = [12.665, 12.665, 12.67]


def resistor(x, length):
    place(pcell('rppd', w='0.5u', l=f'{length}u', b=0), x - 0.25, resistor_y)
    return resistor_y - 0.28, resistor_y + length + 0.28


def join(x1, x2, head_y):
    box('m1', min(x1, x2) - 0.23, head_y - 0.15, max(x1, x2) + 0.23, head_y + 0.15)


middle = [-10.125 + pitch * index for index in range(16)]
lower_bus = 68.1
upper_bus = 68.9

for side in (-1, 1):
    for start, bus in ((11.475, upper_bus), (15.525, lower_bus)):
        xs = [side * (start + pitch * index) for index in range(3)]
        heads = [resistor(x, length) for x, length in zip(xs, feed)]
        join(xs[0], xs[1], heads[0][1])
        join(xs[1], xs[2], heads[1][0])
        box('m1', xs[2] - 0.23, heads[2][1], xs[2] + 0.23, bus)
        via(xs[2], bus, 'm1', 'm2', enclosure_m1=0.05)
        via(xs[0], heads[0][0], 'm1', 'm2')

# gate feeds to the offset varactors
for side in (-1, 1):
    wire('m2', 0.4, (side * 11.475, resistor_y - 0.28), (side * 11.475, 46.2), (side * offa_x, 46.2),
         (side * offa_x, offa_y))
    wire('m2', 0.4, (side * 15.525, resistor_y - 0.28), (side * 15.525, 45.3), (side * offb_x, 45.3),
         (side * offb_x, offb_y))

# ladder: vdd, 54 um to gatebiasa, 52 um to gatebiasb, 126 um to vss
ladder = [(middle[index], 18.0) for index in range(3)] + [(middle[index], 13.0) for index in range(3, 7)] \
    + [(middle[index], 15.75) for index in range(8, 16)]
heads = [resistor(x, length) for x, length in ladder]
xs = [x for x, length in ladder]
for first in range(len(ladder) - 1):
    second = first + 1
    if first in (2, 6):
        continue
    if first in (0, 4, 8, 10, 12):
        level = max(heads[first][1], heads[second][1])
        box('m1', xs[first] - 0.23, heads[first][1], xs[first] + 0.23, level)
        box('m1', xs[second] - 0.23, heads[second][1], xs[second] + 0.23, level)
        join(xs[first], xs[second], level)
    else:
        join(xs[first], xs[second], heads[first][0])
for first, bus in ((2, upper_bus), (6, lower_bus)):
    second = first + 1
    level = max(heads[first][1], heads[second][1])
    box('m1', xs[first] - 0.23, heads[first][1], xs[first] + 0.23, level)
    box('m1', xs[second] - 0.23, heads[second][1], xs[second] + 0.23, level)
    join(xs[first], xs[second], level)
    box('m1', xs[first] - 0.23, level, xs[first] + 0.23, bus)
    via(xs[first], bus, 'm1', 'm2', enclosure_m1=0.05)
wire('m2', 0.4, (-14.175, upper_bus), (14.175, upper_bus))
wire('m2', 0.4, (-18.225, lower_bus), (18.225, lower_bus))

# ladder ends: vdd to the well ring, vss up to the capacitor plane
box('m1', xs[0] - 0.23, well_y + well_height + 0.4, xs[0] + 0.23, heads[0][0])
via(xs[-1], heads[-1][1], 'm1', 'm4')
wire('m4', 0.4, (xs[-1], heads[-1][1]), (xs[-1], 70.9))
via(xs[-1], 70.9, 'm4', 'm5')

# varactor bias resistor, vtune below and varbias above
isolate_x = middle[7]
bias_head, tune_head = resistor(isolate_x, 3.8)
via(isolate_x, bias_head, 'm1', 'm3')
wire('m2', 0.4, (isolate_x, bias_head), (isolate_x, bar_y))
via(isolate_x, bar_y, 'm1', 'm2')
via(isolate_x, tune_head, 'm1', 'm4')
wire('m4', 0.3, (isolate_x, tune_head), (isolate_x, 37.5), (0, 37.5), (0, 0))
label('m4', 'vtune', -0.15, 0, 0.15, 0.6)

# bypass capacitors on one vss plane that also takes the fixed capacitors' bottom plates
plane_bottom = rows['fixed'][1] - 10.6
box('m5', -16.6, plane_bottom, 16.6, rows['fixed'][1] + 0.6)
for side in (-1, 1):
    box('m5', side * (edge - 0.6), plane_bottom + 1.6, side * 16.6, rows['fixed'][1] - 0.4)
bypass_top = rows['fixed'][1]
for x, size in ((-11.0, 10.0), (0.0, 8.0), (11.0, 10.0)):
    place(pcell('cmim', w=f'{size}u', l=f'{size}u'), x - size / 2, bypass_top - size)
    box('tm1', x - 0.82, upper_bus, x + 0.82, bypass_top - size + 0.5)
via(-11.0, upper_bus, 'm2', 'tm1')
via(11.0, upper_bus + 0.1, 'm3', 'tm1')
wire('m3', 0.4, (11.0, upper_bus + 0.1), (11.0, lower_bus))
via(11.0, lower_bus, 'm2', 'm3')
via(0.0, upper_bus + 0.1, 'm3', 'tm1')
wire('m3', 0.4, (0.0, upper_bus + 0.1), (0.0, bias_head), (isolate_x, bias_head))

# supply spines
for side in (-1, 1):
    wire('m3', 0.6, (side * vss_x, 0), (side * vss_x, 70.9))
    via(side * vss_x, 70.9, 'm3', 'm5')
    wire('m3', 0.6, (side * vdd_x, 0), (side * vdd_x, 42.0))
    via(side * vdd_x, 42.0, 'm2', 'm3')
    wire('m2', 0.4, (side * vdd_x, 42.0), (side * (well_x + 0.54), 42.0))
    via(side * (well_x + 0.54), 42.0, 'm1', 'm2', enclosure_m1=0.05)

label('m3', 'vss', -vss_x - 0.3, 0, -vss_x + 0.3, 0.6)
label('m3', 'vdd', -vdd_x - 0.3, 0, -vdd_x + 0.3, 0.6)
for bit, x in enumerate(band_x):
    label('m4', f'band{bit}', x - 0.15, 0, x + 0.15, 0.6)

layout.write(sys.argv[1])
